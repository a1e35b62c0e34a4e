# ============================================================================
# test_pll.py    known-answer tests of the phase-domain loop model
# ============================================================================

import math

import numpy as np
import pytest
from scipy.special import jv

from model import mash, pll

R1, C1, C2, R3, C3 = 4.5e3, 160e-12, 4e-12, 10e3, 0.6e-12
ICP   = 46e-6                # A
KVCO  = 1.5e9                # Hz/V
N     = 24
F_REF = 250e6                # Hz

# A linear pump must leave a bin that its error does not hold at least 200 dB
# under the largest line. Rounding in a 512-point transform sits near -300 dB.
FLOOR_DB = -200


def approx(expected, rel=1e-9):
    """Relative comparison with no absolute floor, for densities and charges near 1e-20."""
    return pytest.approx(expected, rel=rel, abs=0)


def nominal_impedance(freq):
    return pll.filter_impedance(freq, R1, C1, C2, R3, C3)


def nominal_loop(division=N, icp=ICP):
    return pll.Loop(icp=icp, kvco=KVCO, division=division, impedance=nominal_impedance)


def channel_division(integer, fraction):
    return 2 * (9 + integer + fraction / 64)


def undithered_mash(fraction, cycles):
    """6-bit MASH 1-1 from reset, the modulator's structure with its dither at zero."""
    first = second = carry_before = 0
    values = []
    for _ in range(cycles):
        first += fraction
        carry_first, first = divmod(first, 64)
        second += first
        carry_second, second = divmod(second, 64)
        values.append(carry_first + carry_second - carry_before)
        carry_before = carry_second
    return np.array(values)


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def rational_fit(freq, impedance):
    """Levy fit of s Z = (b0 + b1 s) / (1 + a1 s + a2 s^2), s in rad/us."""
    s = 2j * np.pi * freq * 1e-6
    sz = s * impedance
    columns = np.column_stack([np.ones_like(s), s, -s * sz, -s * s * sz])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([sz.real, sz.imag])
    b0, b1, a1, a2 = np.linalg.lstsq(matrix, target, rcond=None)[0]
    zero = b0 / b1 / (2 * np.pi) * 1e6
    poles = np.sort(-np.roots([a2, a1, 1]).real) / (2 * np.pi) * 1e6
    return zero, poles


def analytic_poles(r1, c1, c2, r3, c3):
    total = c1 + c2 + c3
    linear = r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2)
    square = c1 * c2 * c3 * r1 * r3
    return np.sort(-np.roots([square, linear, total]).real) / (2 * np.pi)


FIT_GRID = np.logspace(3, 9, 25)


def test_filter_zero_and_poles():
    zero, poles = rational_fit(FIT_GRID, nominal_impedance(FIT_GRID))
    expected = analytic_poles(R1, C1, C2, R3, C3)
    assert zero == approx(0.221e6, rel=0.01)
    assert zero == approx(1 / (2 * np.pi * R1 * C1), rel=0.01)
    assert poles == approx(expected, rel=0.01), f"poles {poles / 1e6} MHz"
    assert expected == approx([7.53e6, 32.0e6], rel=0.01)


def test_swapped_capacitors_move_the_poles():
    _, poles = rational_fit(FIT_GRID, pll.filter_impedance(FIT_GRID, R1, C1, C3, R3, C2))
    expected = analytic_poles(R1, C1, C2, R3, C3)
    assert np.max(np.abs(poles / expected - 1)) > 0.1


def test_filter_integrates_at_low_frequency():
    freq = 10.0
    expected = 1 / (2j * np.pi * freq * (C1 + C2 + C3))
    assert nominal_impedance(freq) == approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Second-order loop against its closed forms
# ----------------------------------------------------------------------------

def second_order(damping):
    capacitance = 160e-12
    natural = math.sqrt(ICP * KVCO / (N * capacitance))
    resistance = 2 * damping / (natural * capacitance)
    impedance = lambda freq: resistance + 1 / (2j * np.pi * np.asarray(freq) * capacitance)
    return pll.Loop(ICP, KVCO, N, impedance), natural / (2 * np.pi)


@pytest.mark.parametrize("damping", [0.5, 0.8, 1.5])
def test_second_order_closed_forms(damping):
    loop, natural = second_order(damping)
    square = 2 * damping ** 2
    bandwidth = natural * math.sqrt(1 + square + math.sqrt((1 + square) ** 2 + 1))
    crossover = natural * math.sqrt(square + math.sqrt(square ** 2 + 1))
    margin = math.degrees(math.atan(2 * damping * crossover / natural))
    a = 4 * damping ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    peaking = 10 * math.log10((1 + a * x) / ((1 - x) ** 2 + a * x))

    assert loop.bandwidth() == approx(bandwidth, rel=1e-6)
    assert loop.crossover() == approx(crossover, rel=1e-6)
    assert loop.phase_margin() == pytest.approx(margin, abs=1e-4)
    assert loop.peaking_db() == pytest.approx(peaking, abs=1e-6)


def test_closed_loop_tends_to_the_division():
    loop, _ = second_order(0.8)
    assert loop.closed_loop(1e3) == approx(N, rel=1e-3)
    assert abs(loop.closed_loop(1e9)) < 0.1


# ----------------------------------------------------------------------------
# Nominal third-order loop
# ----------------------------------------------------------------------------

def test_nominal_loop():
    loop = nominal_loop()
    bandwidth, peaking = loop.bandwidth(), loop.peaking_db()
    crossover, margin = loop.crossover(), loop.phase_margin()
    figures = (f"bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB, "
               f"crossover {crossover / 1e6:.3f} MHz, phase margin {margin:.2f} degrees")
    assert 2e6 <= bandwidth <= 4e6, figures
    assert peaking < 1.5, figures
    assert 0 < peaking, figures
    assert bandwidth > crossover, figures


def test_loop_refuses_bad_values():
    with pytest.raises(ValueError, match="icp"):
        pll.Loop(-ICP, KVCO, N, nominal_impedance)
    with pytest.raises(ValueError, match="kvco"):
        pll.Loop(ICP, float("nan"), N, nominal_impedance)
    with pytest.raises(ValueError, match="callable"):
        pll.Loop(ICP, KVCO, N, None)
    with pytest.raises(ValueError, match="freq"):
        nominal_loop().open_loop([1e6, float("nan")])
    with pytest.raises(ValueError, match="freq"):
        nominal_loop().open_loop([])


def test_loop_without_crossing_refused():
    loop = pll.Loop(1e-15, KVCO, N, nominal_impedance)
    with pytest.raises(ValueError, match="-3 dB"):
        loop.bandwidth()


# ----------------------------------------------------------------------------
# Measured impedance
# ----------------------------------------------------------------------------

TABLE = np.logspace(2, 10, 401)


def test_measured_table_matches_network():
    measured = pll.MeasuredImpedance(TABLE, nominal_impedance(TABLE))
    between = np.sqrt(TABLE[:-1] * TABLE[1:])
    exact = nominal_impedance(between)
    assert np.max(np.abs(measured(between) / exact - 1)) < 2e-3
    loop = pll.Loop(ICP, KVCO, N, measured)
    assert loop.bandwidth() == approx(nominal_loop().bandwidth(), rel=1e-3)
    assert loop.peaking_db() == pytest.approx(nominal_loop().peaking_db(), abs=0.01)


def test_measured_table_refuses_bad_input():
    z = nominal_impedance(TABLE)
    measured = pll.MeasuredImpedance(TABLE, z)
    with pytest.raises(ValueError, match="outside"):
        measured(50.0)
    with pytest.raises(ValueError, match="outside"):
        measured([1e6, 2e10])
    with pytest.raises(ValueError, match="rise"):
        pll.MeasuredImpedance(TABLE[::-1], z)
    broken = z.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError, match="finite"):
        pll.MeasuredImpedance(TABLE, broken)
    with pytest.raises(ValueError, match="shape"):
        pll.MeasuredImpedance(TABLE, z[:-1])
    with pytest.raises(ValueError):
        pll.MeasuredImpedance([], [])


# ----------------------------------------------------------------------------
# Noise transfers
# ----------------------------------------------------------------------------

def test_transfer_limits():
    loop = nominal_loop()
    low, high = 1e3, 1e9
    assert pll.pump_transfer(loop, low) == approx(2 * np.pi * N / ICP, rel=1e-3)
    assert pll.reference_transfer(loop, low) == approx(N, rel=1e-3)
    assert abs(pll.vco_transfer(loop, low)) < 1e-3
    assert pll.vco_transfer(loop, high) == approx(1, rel=1e-3)
    assert pll.control_transfer(loop, high) == approx(KVCO / (1j * high), rel=1e-3)
    margin = math.radians(loop.phase_margin())
    assert abs(pll.vco_transfer(loop, loop.crossover())) == approx(1 / (2 * math.sin(margin / 2)),
                                                                          rel=1e-6)
    assert pll.control_transfer(loop, low) == approx(
        N / nominal_impedance(low) * 2 * np.pi / ICP, rel=1e-3)


def test_resistor_noise_low_frequency_and_total():
    kelvin = 298.15
    total = C1 + C2 + C3
    thermal = 4 * pll.BOLTZMANN * kelvin
    expected = thermal * (R1 * (C1 / total) ** 2 + R3 * ((C1 + C2) / total) ** 2)
    assert pll.resistor_noise(1.0, 25, R1, C1, C2, R3, C3) == approx(expected, rel=1e-6)

    # equipartition: no resistor reaches the mode of the whole charge
    freq = np.logspace(-1, 13, 14001)
    density = pll.resistor_noise(freq, 25, R1, C1, C2, R3, C3)
    integral = np.trapezoid(density, freq)
    assert integral == approx(pll.BOLTZMANN * kelvin * (1 / C3 - 1 / total), rel=1e-3)


def test_resistor_noise_follows_temperature():
    hot = pll.resistor_noise(1e6, 105, R1, C1, C2, R3, C3)
    cool = pll.resistor_noise(1e6, 25, R1, C1, C2, R3, C3)
    assert hot / cool == approx(378.15 / 298.15, rel=1e-9)
    with pytest.raises(ValueError, match="r3"):
        pll.resistor_noise(1e6, 25, R1, C1, C2, -R3, C3)


def test_output_noise_by_source():
    loop = nominal_loop()
    freq = np.logspace(4, 8, 41)
    pump, vco = 1e-22, 1e-10 * (1e6 / freq) ** 2
    noise = pll.output_noise(loop, freq, pump=pump, vco=vco, reference=1e-15)
    assert set(noise) == {"pump", "vco", "reference", "total"}
    assert noise["pump"] == approx(pump * np.abs(pll.pump_transfer(loop, freq)) ** 2)
    assert noise["vco"] == approx(vco * np.abs(pll.vco_transfer(loop, freq)) ** 2)
    assert noise["reference"][0] == approx(1e-15 * N ** 2, rel=0.05)
    assert noise["total"] == approx(noise["pump"] + noise["vco"] + noise["reference"])

    control = pll.resistor_noise(freq, 25, R1, C1, C2, R3, C3)
    alone = pll.output_noise(loop, freq, control=control)
    assert alone["total"] == approx(control * np.abs(pll.control_transfer(loop, freq)) ** 2)


def test_output_noise_refuses_bad_input():
    loop = nominal_loop()
    freq = np.logspace(4, 8, 41)
    with pytest.raises(ValueError, match="no noise"):
        pll.output_noise(loop, freq)
    with pytest.raises(ValueError, match="vco"):
        pll.output_noise(loop, freq, vco=np.ones(40))
    with pytest.raises(ValueError, match="pump"):
        pll.output_noise(loop, freq, pump=-1e-22)
    with pytest.raises(ValueError, match="control"):
        pll.output_noise(loop, freq, control=float("nan"))


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

JITTER_GRID = np.logspace(3, 9, 223)
F_OUT = 6e9


def test_flat_jitter():
    density = np.full(JITTER_GRID.shape, 1e-14)
    expected = math.sqrt(1e-14 * (100e6 - 10e3)) / (2 * np.pi * F_OUT) * 1e12
    assert pll.jitter_ps(JITTER_GRID, density, F_OUT) == approx(expected, rel=1e-9)


def test_falling_jitter():
    density = 1e-2 / JITTER_GRID ** 2
    expected = math.sqrt(1e-2 * (1 / 10e3 - 1 / 100e6)) / (2 * np.pi * F_OUT) * 1e12
    assert pll.jitter_ps(JITTER_GRID, density, F_OUT) == approx(expected, rel=1e-9)
    narrow = math.sqrt(1e-2 * (1 / 1e6 - 1 / 10e6)) / (2 * np.pi * F_OUT) * 1e12
    assert pll.jitter_ps(JITTER_GRID, density, F_OUT, 1e6, 10e6) == approx(narrow, rel=1e-9)


def test_jitter_refuses_bad_input():
    density = np.full(JITTER_GRID.shape, 1e-14)
    with pytest.raises(ValueError, match="cover"):
        pll.jitter_ps(JITTER_GRID[JITTER_GRID > 20e3], density[JITTER_GRID > 20e3], F_OUT)
    with pytest.raises(ValueError, match="cover"):
        pll.jitter_ps(JITTER_GRID[JITTER_GRID < 50e6], density[JITTER_GRID < 50e6], F_OUT)
    with pytest.raises(ValueError, match="rise"):
        pll.jitter_ps(JITTER_GRID[::-1], density, F_OUT)
    with pytest.raises(ValueError):
        pll.jitter_ps([], [], F_OUT)
    broken = density.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pll.jitter_ps(JITTER_GRID, broken, F_OUT)
    with pytest.raises(ValueError, match="shape"):
        pll.jitter_ps(JITTER_GRID, density[1:], F_OUT)


# ----------------------------------------------------------------------------
# Tones
# ----------------------------------------------------------------------------

def test_ripple_tone():
    assert pll.tone_dbc(4.4e-3, 2e9, 250e6) == pytest.approx(-35.09, abs=0.01)
    assert pll.tone_dbc(8.8e-3, 2e9, 250e6) - pll.tone_dbc(4.4e-3, 2e9, 250e6) == \
        pytest.approx(20 * math.log10(2), abs=1e-9)
    index = 2e9 * 4.4e-3 / 250e6
    bessel = 20 * math.log10(jv(1, index) / jv(0, index))
    assert pll.tone_dbc(4.4e-3, 2e9, 250e6) == pytest.approx(bessel, abs=0.01)
    with pytest.raises(ValueError, match="amplitude"):
        pll.tone_dbc(-1e-3, 2e9, 250e6)


# ----------------------------------------------------------------------------
# Modulator noise
# ----------------------------------------------------------------------------

def test_modulator_noise_of_a_differenced_white_sequence():
    # c[n] = w[n] - w[n-1] with w a fair bit, so e is white at 2 pi STEP_CYCLES w / N
    random = np.random.default_rng(7)
    bits = random.integers(0, 2, 32 * pll.SEGMENT + 1)
    sequence = np.diff(bits)
    freq = np.logspace(4, 8, 81)
    density = pll.modulator_phase_noise(sequence, 0, freq, division=N)
    expected = 2 * 0.25 * (2 * np.pi * pll.STEP_CYCLES / N) ** 2 / F_REF
    assert np.mean(density) == approx(expected, rel=0.03)
    assert np.all(np.abs(density / expected - 1) < 0.5)


@pytest.mark.parametrize("fraction", [0, 22, 32, 63])
def test_channel_division_accepted(fraction):
    sequence = undithered_mash(fraction, pll.SEGMENT)
    density = pll.modulator_phase_noise(sequence, fraction, np.logspace(4, 8, 41),
                                        division=channel_division(3, fraction))
    assert np.all(density >= 0)
    assert np.any(density > 0) == (fraction > 0)


def test_modulator_noise_refuses_bad_input():
    sequence = undithered_mash(22, 2 * pll.SEGMENT)
    freq = np.logspace(4, 8, 9)
    with pytest.raises(ValueError, match="does not belong"):
        pll.modulator_phase_noise(sequence, 22, freq, division=N)
    with pytest.raises(ValueError, match="at least"):
        pll.modulator_phase_noise(sequence[:1000], 22, freq, division=channel_division(3, 22))
    with pytest.raises(ValueError, match="-1 to 2"):
        pll.modulator_phase_noise(sequence + 2, 22, freq, division=channel_division(3, 22))
    with pytest.raises(ValueError, match="within"):
        pll.modulator_phase_noise(sequence, 22, [1e3, 1e6], division=channel_division(3, 22))
    broken = sequence.astype(float)
    broken[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pll.modulator_phase_noise(broken, 22, freq, division=channel_division(3, 22))


# ----------------------------------------------------------------------------
# Pump law and fractional spurs
# ----------------------------------------------------------------------------

def test_pump_law():
    error = np.array([-2e-12, 1e-12])
    charge = pll.pump_charge(error, ICP, 0.02, (1e5,))
    assert charge[0] == approx(-ICP * 2e-12 * 0.99 + 1e5 * 4e-24, rel=1e-12)
    assert charge[1] == approx(ICP * 1e-12 * 1.01 + 1e5 * 1e-24, rel=1e-12)
    with pytest.raises(ValueError, match="icp"):
        pll.pump_charge(error, -ICP, 0.02)


# e[n] is a triangle of period 8 steps (1, 2, 1, 0, -1, -2, -1, 0), whose
# even harmonics vanish, so only the pump's departure from a line gives a
# tone at f_ref / 4.
TRIANGLE = np.tile([1, 1, -1, -1, -1, -1, 1, 1], 64)
STEP = pll.STEP_CYCLES / (N * F_REF)


def tone_at(freq, dbc, where):
    return dbc[np.argmin(np.abs(freq - where))]


def expected_dbc(loop, current):
    return 20 * math.log10(abs(pll.pump_transfer(loop, F_REF / 4)) * current / 2)


def test_linear_pump_adds_no_tone():
    loop = nominal_loop()
    freq, dbc = pll.spur_spectrum(loop, TRIANGLE, 0, 0.0)
    largest = pll.fractional_spur(loop, TRIANGLE, 0, 0.0)
    assert largest[1] == approx(F_REF / 8)
    assert tone_at(freq, dbc, F_REF / 4) < largest[0] + FLOOR_DB


def test_mismatch_tone():
    loop, mismatch = nominal_loop(), 0.02
    freq, dbc = pll.spur_spectrum(loop, TRIANGLE, 0, mismatch)
    current = ICP * mismatch * STEP * (16 - 6 * mismatch) / (4 * (8 - mismatch)) * F_REF
    assert tone_at(freq, dbc, F_REF / 4) == pytest.approx(expected_dbc(loop, current), abs=0.01)
    flipped = pll.spur_spectrum(loop, TRIANGLE, 0, -mismatch)[1]
    assert tone_at(freq, flipped, F_REF / 4) == pytest.approx(tone_at(freq, dbc, F_REF / 4), abs=1e-6)


def test_square_law_tone():
    loop = nominal_loop()
    square = 1e-2                                        # C/s^2
    freq, dbc = pll.spur_spectrum(loop, TRIANGLE, 0, 0.0, (square,))
    current = 2 * square * STEP ** 2 * F_REF
    assert tone_at(freq, dbc, F_REF / 4) == pytest.approx(expected_dbc(loop, current), abs=0.01)


@pytest.mark.parametrize("levels, worst", [((-60.0, -40.0), 50e6), ((-40.0, -60.0), 1e6)])
def test_worst_tone_inside_the_window(monkeypatch, levels, worst):
    freq = np.array([5e3, 1e6, 50e6, 125e6])
    dbc = np.array([-20.0, levels[0], levels[1], -90.0])
    monkeypatch.setattr(pll, "spur_spectrum", lambda *arguments: (freq, dbc))
    assert pll.fractional_spur(nominal_loop(), TRIANGLE, 0, 0.0) == (-40.0, worst)


def test_undithered_fraction_22():
    # pump trimmed to hold ICP KVCO / N
    division = channel_division(3, 22)
    loop = nominal_loop(division, icp=ICP * division / N)
    sequence = undithered_mash(22, 64 * 32)
    dbc, where = pll.fractional_spur(loop, sequence, 22, 0.01)
    assert dbc == pytest.approx(-24, abs=3), f"{dbc:.2f} dBc at {where / 1e6:.4f} MHz"
    assert where == approx(F_REF / 64), f"{dbc:.2f} dBc at {where / 1e6:.4f} MHz"


def test_dither_breaks_the_fraction_22_tones():
    division = channel_division(3, 22)
    loop = nominal_loop(division, icp=ICP * division / N)
    plain = pll.fractional_spur(loop, undithered_mash(22, 64 * 32), 22, 0.01)
    dithered = pll.fractional_spur(loop, mash.sequence(3, 22, mash.DITHER_PERIOD), 22, 0.01)
    assert dithered[0] < plain[0] - 15, f"dithered {dithered[0]:.2f} dBc, undithered {plain[0]:.2f} dBc"


# A measured table: the analytic law sampled at the table's own code, a
# current twice the loop's, with a point at zero so the kink is held exactly
TABLE_ERRORS = np.linspace(-1e-9, 1e-9, 41)
TABLE_ICP    = 2 * ICP


def table_of(mismatch, icp=TABLE_ICP, errors=TABLE_ERRORS):
    return pll.ChargeTable(errors, pll.pump_charge(errors, TABLE_ICP, mismatch), icp)


def test_charge_table_scales_and_interpolates():
    table = table_of(0.04)
    error = np.array([-0.3e-9, 0.0125e-9, 0.75e-9])
    assert table(error, ICP) == pytest.approx(pll.pump_charge(error, ICP, 0.04), rel=1e-12)
    assert table(error, TABLE_ICP) == pytest.approx(pll.pump_charge(error, TABLE_ICP, 0.04), rel=1e-12)
    assert table.span == (-1e-9, 1e-9)


def test_straight_table_adds_no_tone():
    loop = nominal_loop()
    freq, dbc = pll.spur_spectrum(loop, TRIANGLE, 0, table_of(0.0))
    largest = pll.fractional_spur(loop, TRIANGLE, 0, table_of(0.0))
    assert largest[1] == approx(F_REF / 8)
    assert tone_at(freq, dbc, F_REF / 4) < largest[0] + FLOOR_DB
    assert dbc == pytest.approx(pll.spur_spectrum(loop, TRIANGLE, 0, 0.0)[1], abs=1e-6)


@pytest.mark.parametrize("mismatch", [0.02, -0.05])
def test_table_tone_matches_the_mismatch_law(mismatch):
    loop = nominal_loop()
    freq, dbc = pll.spur_spectrum(loop, TRIANGLE, 0, table_of(mismatch))
    size = abs(mismatch)
    current = ICP * size * STEP * (16 - 6 * size) / (4 * (8 - size)) * F_REF
    assert tone_at(freq, dbc, F_REF / 4) == pytest.approx(expected_dbc(loop, current), abs=0.01)
    analytic = pll.spur_spectrum(loop, TRIANGLE, 0, mismatch)[1]
    audible = analytic > analytic.max() - 120
    assert dbc[audible] == pytest.approx(analytic[audible], abs=1e-6)


def test_table_code_current_scales_the_tone():
    # a table that claims the loop's own current for charges taken at twice it reads 6 dB high
    loop = nominal_loop()
    right = pll.fractional_spur(loop, TRIANGLE, 0, table_of(0.02))
    wrong = pll.fractional_spur(loop, TRIANGLE, 0, table_of(0.02, icp=ICP))
    assert wrong[0] - right[0] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_table_refuses_errors_outside_its_span():
    loop = nominal_loop()
    narrow = np.linspace(-0.5e-9, 0.5e-9, 21)
    with pytest.raises(ValueError, match="swings over .* measured law"):
        pll.fractional_spur(loop, TRIANGLE, 0, table_of(0.02, errors=narrow))
    # the swing fits, but only with an offset that the law does not reach
    shifted = np.linspace(0.2e-9, 1.8e-9, 33)
    with pytest.raises(ValueError, match="no phase offset"):
        pll.fractional_spur(loop, TRIANGLE, 0, pll.ChargeTable(shifted, ICP * shifted, ICP))
    with pytest.raises(ValueError, match="outside the measured law"):
        table_of(0.0)(np.array([0.0, 1.01e-9]), ICP)


def test_table_refuses_a_falling_law():
    loop = nominal_loop()
    table = pll.ChargeTable(TABLE_ERRORS, -pll.pump_charge(TABLE_ERRORS, TABLE_ICP, 0.02), TABLE_ICP)
    with pytest.raises(ValueError, match="no phase offset"):
        pll.fractional_spur(loop, TRIANGLE, 0, table)
    backwards = pll.ChargeTable(TABLE_ERRORS, pll.pump_charge(-TABLE_ERRORS, TABLE_ICP, 0.02), TABLE_ICP)
    with pytest.raises(ValueError, match="no phase offset"):
        pll.fractional_spur(loop, TRIANGLE, 0, backwards)


def test_charge_table_refuses_bad_input():
    charges = pll.pump_charge(TABLE_ERRORS, TABLE_ICP, 0.0)
    with pytest.raises(ValueError, match="NaN"):
        pll.ChargeTable(TABLE_ERRORS, np.where(TABLE_ERRORS == 0, np.nan, charges), TABLE_ICP)
    with pytest.raises(ValueError, match="39 values but errors has 40"):
        pll.ChargeTable(TABLE_ERRORS[:-1], charges[:-2], TABLE_ICP)
    with pytest.raises(ValueError, match="rise strictly"):
        pll.ChargeTable(TABLE_ERRORS[::-1], charges, TABLE_ICP)
    with pytest.raises(ValueError, match="three"):
        pll.ChargeTable(TABLE_ERRORS[:2], charges[:2], TABLE_ICP)
    with pytest.raises(ValueError, match="icp"):
        pll.ChargeTable(TABLE_ERRORS, charges, 0.0)
    with pytest.raises(ValueError, match="no fitted terms"):
        pll.fractional_spur(nominal_loop(), TRIANGLE, 0, table_of(0.0), (1e-2,))
    with pytest.raises(ValueError, match="ChargeTable or a side mismatch"):
        pll.fractional_spur(nominal_loop(), TRIANGLE, 0, "0.02")


def test_spur_refuses_bad_input():
    loop = nominal_loop()
    with pytest.raises(ValueError, match="does not belong"):
        pll.fractional_spur(loop, TRIANGLE, 22, 0.01)
    with pytest.raises(ValueError, match="-1 to 2"):
        pll.fractional_spur(loop, TRIANGLE * 3, 0, 0.01)
    with pytest.raises(ValueError):
        pll.fractional_spur(loop, [], 0, 0.01)
    with pytest.raises(ValueError, match="finite"):
        pll.fractional_spur(loop, TRIANGLE, 0, float("nan"))


# ----------------------------------------------------------------------------
# Noise inputs from block runs
# ----------------------------------------------------------------------------

def test_pump_noise_takes_the_on_share_and_the_current():
    run_freq = np.logspace(4, 9, 51)
    density = pll.pump_noise([1e5, 1e6], run_freq, np.full(51, 1e-24), 50e-12, 60e-6, 30e-6)
    assert np.allclose(density, 1e-24 * 50e-12 / 4e-9 * 2, rtol=1e-12)


def test_pump_noise_refuses_bad_input():
    run_freq = np.logspace(4, 9, 51)
    for on_time, icp, density in ((4e-9, 30e-6, 1e-24), (0, 30e-6, 1e-24), (50e-12, -30e-6, 1e-24),
                                  (50e-12, 30e-6, -1e-24)):
        with pytest.raises(ValueError):
            pll.pump_noise([1e6], run_freq, np.full(51, density), on_time, icp, 30e-6)


def test_ring_noise_scales_with_frequency_squared():
    run_freq = np.logspace(4, 9, 51)
    s_phi = 1e-8 * (1e6 / run_freq) ** 2
    scaled = pll.ring_noise([1e6, 1e7], run_freq, s_phi, 3e9, 6e9)
    assert np.allclose(scaled, [4e-8, 4e-10], rtol=1e-9)
    with pytest.raises(ValueError):
        pll.ring_noise([1e6], run_freq, s_phi, 0, 6e9)
    with pytest.raises(ValueError):
        pll.ring_noise([1e6], run_freq, s_phi[:-1], 3e9, 6e9)


def test_offset_noise_flows_for_the_whole_period():
    run_freq = np.logspace(4, 9, 51)
    density = pll.offset_noise([1e5, 1e6], run_freq, np.full(51, 1e-24), 60e-6, 30e-6)
    assert np.allclose(density, 2e-24, rtol=1e-12)
    with pytest.raises(ValueError):
        pll.offset_noise([1e6], run_freq, np.full(51, 1e-24), -60e-6, 30e-6)


def test_offset_reference_tone_of_a_known_pulse_train():
    # 40 uA for 0.5 ns a 4 ns period: fundamental 2/T * 40 uA * sin(pi/8) / (pi f), into 100 Ohm
    flat = pll.MeasuredImpedance(np.array([1e3, 1e9]), np.array([100.0, 100.0]))
    current = 2 * 250e6 * 40e-6 * math.sin(math.pi / 8) / (math.pi * 250e6)
    expected = 20 * math.log10(2e9 * current * 100 / (2 * 250e6))
    assert pll.offset_reference_tone(40e-6, 0.5e-9, flat, 2e9) == pytest.approx(expected, abs=1e-9)
    assert pll.offset_reference_tone(40e-6, 0.25e-9, flat, 2e9) < expected - 5
    with pytest.raises(ValueError, match="period"):
        pll.offset_reference_tone(40e-6, 4e-9, flat, 2e9)
