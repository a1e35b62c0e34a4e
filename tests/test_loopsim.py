# ============================================================================
# test_loopsim.py    known-answer tests of the time-domain loop model
# ============================================================================

import dataclasses
import math
import time

import numpy as np
import pytest
from scipy.linalg import expm

from model import loopsim, mash
from sim import tuning_cases
from model.loopsim import CaseError, Controls

CASES = loopsim.CASES

# settling run at 6.0 GHz integer
INTEGER      = 3
START_ERROR  = 0.5e-9        # s
SETTLE_BAND  = 20e-12        # s
SETTLE_LIMIT = 2e-6          # s
PRESET_WAIT  = 200           # cycles of preset from 0 V before the release
RUN          = 1000          # cycles after the release


def open_controls(band=16, icp=10, code=128, k=4, frac=False):
    return Controls(band=band, icp=icp, code=code, div_rst=True, pfd_rst=True,
                    cp_en=False, frac=frac, preset=True, k=k)


def closed_controls(band=16, icp=10, code=128, k=4, cp_en=True, preset=False, frac=False):
    return Controls(band=band, icp=icp, code=code, div_rst=False, pfd_rst=False,
                    cp_en=cp_en, frac=frac, preset=preset, k=k)


def run(loop, controls, cycles):
    return [loop.cycle(controls) for _ in range(cycles)]


def settle_time(cycles, release, band):
    """Time from the release to the first cycle after which every comparison is within band."""
    last = None
    for index, cycle in enumerate(cycles):
        if cycle.error is None or abs(cycle.error) > band:
            last = index
    if last is None:
        return 0.0
    if last == len(cycles) - 1:
        return math.inf
    return cycles[last + 1].start - release


def lock_run(name, integer=INTEGER, cycles=RUN):
    corner = loopsim.CornerData.load(name)
    trim = loopsim.model_trim(corner, integer, 0, False)
    loop = loopsim.Loop(corner, seed=1, start_error=START_ERROR)
    run(loop, open_controls(trim.band, trim.icp, trim.code, 1 + integer), PRESET_WAIT)
    closed = closed_controls(trim.band, trim.icp, trim.code, 1 + integer)
    return trim, run(loop, closed, cycles)


# ----------------------------------------------------------------------------
# Tuning cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["typical", "slow"])
def test_case_files_load(name):
    corner = loopsim.CornerData.load(name)
    assert corner.hertz.shape == (32, 7)
    assert (corner.vdd, corner.rscale, corner.cscale) == tuning_cases.CORNERS[name]
    assert np.allclose(corner.volts, tuning_cases.LEVELS)


def test_curve_is_extended_by_end_slopes():
    corner = loopsim.CornerData.load("typical")
    curve = corner.hertz[16]
    assert corner.frequency(16, 0.35) == pytest.approx(curve[3], rel=1e-12)
    assert corner.frequency(16, 0.325) == pytest.approx((curve[2] + curve[3]) / 2, rel=1e-12)
    assert corner.frequency(16, 0.1) == pytest.approx(curve[0] - 2 * (curve[1] - curve[0]), rel=1e-12)
    assert corner.frequency(16, 0.6) == pytest.approx(curve[6] + 2 * (curve[6] - curve[5]), rel=1e-12)
    for volts in (0.1, 0.22, 0.35, 0.49, 0.6):
        hertz, _ = corner.point(16, volts)
        assert hertz == pytest.approx(float(corner.frequency(16, volts)), rel=1e-12)


def test_missing_case_fails(tmp_path):
    with pytest.raises(CaseError, match="cannot read"):
        loopsim.CornerData.load("typical", tmp_path / "tuning_typical.csv")


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="nokit"):
        loopsim.CornerData.load("nokit")


def garble(lines, kind):
    rows = [index for index, line in enumerate(lines) if line[:1].isdigit()]
    if kind == "nan":
        lines[rows[5]] = "5," + ",".join(["nan"] * 7)
    elif kind == "short row":
        lines[rows[7]] = lines[rows[7]].rsplit(",", 1)[0]
    elif kind == "band missing":
        del lines[rows[31]]
    elif kind == "band out of order":
        lines[rows[3]], lines[rows[4]] = lines[rows[4]], lines[rows[3]]
    elif kind == "falling curve":
        words = lines[rows[9]].split(",")
        words[3], words[4] = words[4], words[3]
        lines[rows[9]] = ",".join(words)
    elif kind == "bands not rising":
        lines[rows[12]] = "12," + lines[rows[11]].split(",", 1)[1]
    elif kind == "no vdd":
        lines[:] = [line for line in lines if not line.startswith("# vdd")]
    elif kind == "text":
        lines[rows[2]] = "2,fast,2.959,3.041,3.107,3.154,3.188,3.212"
    elif kind == "no header":
        lines[:] = [line for line in lines if not line.startswith("band")]
    return lines


@pytest.mark.parametrize("kind", ["nan", "short row", "band missing", "band out of order",
                                  "falling curve", "bands not rising", "no vdd", "text", "no header"])
def test_garbled_case_fails(tmp_path, kind):
    lines = (CASES / "tuning_typical.csv").read_text().splitlines()
    path = tmp_path / "tuning_typical.csv"
    path.write_text("\n".join(garble(lines, kind)) + "\n")
    with pytest.raises(CaseError):
        loopsim.CornerData.load("typical", path)


def bench_log(table, name="typical"):
    """The vco bench's printed table for `table` (GHz), in benches/vco.py's format."""
    lines = [f"vco tuning at the {name} corner: schematic transistor runs, one a band, in runs",
             "band  " + "".join(f"{volts:8.2f}" for volts in tuning_cases.LEVELS)
             + "   GHz/V least  most   mW at 0.5 V"]
    for band, row in enumerate(table):
        lines.append(f"{band:4d}  " + "".join(f"{value:8.3f}" for value in row)
                     + f"   {0.5:11.2f} {1.5:5.2f}   {1.44:6.2f}")
    lines += ["least overlap between bands 30 and 31", "fmin_ghz = 1.0"]
    return lines


def test_log_round_trip(tmp_path):
    table = [[3.0 + 0.1 * band + 0.05 * level for level in range(7)] for band in range(32)]
    log = tmp_path / "command.log"
    log.write_text("\n".join(bench_log(table)) + "\n")
    read = tuning_cases.read_table(log, "typical")
    assert np.allclose(read, table, atol=5e-4)
    case = tmp_path / "tuning_typical.csv"
    tuning_cases.write_case("typical", read, log, True, case)
    assert case.read_text().startswith("# tuning_typical.csv: generated by sim/tuning_cases.py")
    corner = loopsim.CornerData.load("typical", case)
    assert corner.hertz[31, 6] == pytest.approx(table[31][6] * 1e9, rel=1e-6)


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines.__setitem__(7, lines[7].replace("3.", "nan", 1)), "line 8"),
    (lambda lines: lines.__delitem__(33), "line 34"),
    (lambda lines: lines.__setitem__(12, lines[11].replace("   9  ", "  10  ", 1)), "line 13"),
    (lambda lines: lines.__setitem__(0, lines[0].replace("typical", "slow")), "line 1"),
    (lambda lines: lines.__setitem__(1, lines[1].replace("0.35", "0.36")), "line 2"),
])
def test_garbled_log_names_its_line(tmp_path, change, words):
    table = [[3.0 + 0.1 * band + 0.05 * level for level in range(7)] for band in range(32)]
    lines = bench_log(table)
    change(lines)
    log = tmp_path / "command.log"
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(tuning_cases.CaseError, match=f"command.log, {words}"):
        tuning_cases.read_table(log, "typical")


def test_missing_log_fails(tmp_path):
    with pytest.raises(tuning_cases.CaseError, match="cannot read"):
        tuning_cases.read_table(tmp_path / "command.log", "typical")


# ----------------------------------------------------------------------------
# Ring and pcount
# ----------------------------------------------------------------------------

def test_free_ring_gives_pclk_at_a_quarter():
    corner = loopsim.CornerData.load("typical")
    loop = loopsim.Loop(corner, seed=3)
    run(loop, open_controls(), 150)
    edges = np.concatenate([cycle.pclk for cycle in run(loop, open_controls(), 500)])
    measured = (len(edges) - 1) / (edges[-1] - edges[0])
    expected = corner.hertz[16, 3] / 4                  # band 16 at 0.35 V, code 128
    print(f"\nfree ring: pclk {measured / 1e6:.3f} MHz against {expected / 1e6:.3f} MHz, "
          f"{(measured / expected - 1) * 100:+.5f} %")
    assert measured == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("k", [1, 4, 7])
def test_released_fb_period_is_exact(k):
    corner = loopsim.CornerData.load("typical")
    loop = loopsim.Loop(corner, seed=2)
    run(loop, open_controls(k=k), 400)
    released = Controls(band=16, icp=10, code=128, div_rst=False, pfd_rst=True, cp_en=False,
                        frac=False, preset=True, k=k)
    cycles = run(loop, released, 200)
    assert all(len(cycle.pclk) == 0 for cycle in cycles)
    edges = np.concatenate([cycle.fb for cycle in cycles])
    ring = corner.hertz[16, 3]
    counts = np.diff(edges) * ring
    first = (edges[0] - cycles[0].start) * ring
    print(f"\nk = {k}: fb every {counts.mean():.9f} ring cycles (expected {2 * (8 + k)}), "
          f"first edge after {first:.9f}")
    assert np.allclose(counts, 2 * (8 + k), rtol=0, atol=1e-6)
    assert first == pytest.approx(2 * (8 + k), abs=1e-6)


def test_words_set_each_period():
    corner = loopsim.CornerData.load("typical")
    words = [int(word) for word in np.random.default_rng(5).integers(0, 8, 400)]
    loop = loopsim.Loop(corner, seed=2, words=words)
    run(loop, open_controls(k=7), 400)
    released = Controls(band=16, icp=10, code=128, div_rst=False, pfd_rst=True, cp_en=False,
                        frac=False, preset=True, k=7)
    cycles = run(loop, released, 300)
    edges = np.concatenate([cycle.fb for cycle in cycles])
    counts = np.diff(np.concatenate([[cycles[0].start], edges])) * corner.hertz[16, 3]
    expected = [2 * (8 + word) for word in words[:len(counts)]]
    assert np.allclose(counts, expected, rtol=0, atol=1e-6)


def test_pclk_follows_the_control_while_it_slews():
    # code 96 to 128 is 0.30 to 0.35 V, one segment of the curve; the DAC slews
    # at 0.8 V/us for its first 32.5 ns, so the ring phase is f0 s + K 0.4e6 s^2
    corner = loopsim.CornerData.load("typical")
    loop = loopsim.Loop(corner, seed=4)
    run(loop, open_controls(code=96), 400)
    step = loop.count * loopsim.REFERENCE
    edges = np.concatenate([cycle.pclk for cycle in run(loop, open_controls(code=128), 8)]) - step
    edges = edges[(edges > 1e-9) & (edges < 30e-9)]
    low, high = corner.hertz[16, 2], corner.hertz[16, 3]
    gain = (high - low) / 0.05

    def phase(time):
        return low * time + gain * 0.4e6 * time ** 2

    turned = phase(edges[-1]) - phase(edges[0])
    print(f"\nslewing control: {len(edges) - 1} pclk cycles against {turned / 4:.5f} from the ramp")
    assert abs(turned - 4 * (len(edges) - 1)) < 1e-3


def test_fb_low_under_div_rst():
    corner = loopsim.CornerData.load("typical")
    loop = loopsim.Loop(corner, seed=2)
    cycles = run(loop, open_controls(), 50)
    assert all(len(cycle.fb) == 0 for cycle in cycles)


# ----------------------------------------------------------------------------
# Filter, pump and preset
# ----------------------------------------------------------------------------

def test_filter_piece_matches_matrix_exponential():
    corner = loopsim.CornerData.load("slow")
    flt = loopsim.Filter(corner.rscale, corner.cscale)
    c1, c2, c3 = loopsim.C1 * 1.15, loopsim.C2 * 1.15, loopsim.C3 * 1.15
    g1, g3 = 1 / (loopsim.R1 * 1.2), 1 / (loopsim.R3 * 1.2)
    system = np.zeros((4, 4))
    system[:3, :3] = [[-(g1 + g3) / c2, g1 / c2, g3 / c2], [g1 / c1, -g1 / c1, 0], [g3 / c3, 0, -g3 / c3]]
    system[0, 3] = 1 / c2
    nodes, current, span = np.array([0.31, 0.30, 0.33]), 37e-6, 1.3e-9
    expected = expm(system * span) @ np.append(nodes, current)
    moved = flt.nodes(flt.advance(flt.modes(nodes), current, span))
    assert np.allclose(moved, expected[:3], rtol=0, atol=1e-9)
    level, _ = flt.path(flt.modes(nodes), current, span)
    assert level == pytest.approx(expected[2], abs=1e-9)


def test_control_holds_with_pump_off_and_preset_open():
    corner = loopsim.CornerData.load("typical")
    loop = loopsim.Loop(corner, seed=1)
    run(loop, open_controls(code=160), 200)
    cycles = run(loop, closed_controls(code=160, cp_en=False), 500)
    drift = max(abs(cycle.vctrl - cycles[0].vctrl) for cycle in cycles)
    print(f"\nhold: vctrl {cycles[0].vctrl:.6f} V, drift {drift * 1e6:.4f} uV over 500 cycles")
    assert cycles[0].vctrl == pytest.approx(corner.preset_level(160), abs=1e-6)
    assert drift < 1e-7


def preset_settling(name, first, second, band):
    corner = loopsim.CornerData.load(name)
    loop = loopsim.Loop(corner, seed=1)
    run(loop, open_controls(code=first), 300)
    step = loop.count * loopsim.REFERENCE
    cycles = run(loop, open_controls(code=second), 100)
    target = corner.preset_level(second)
    late = [index for index, cycle in enumerate(cycles) if abs(cycle.vctrl - target) > band]
    return (cycles[late[-1] + 1].start + loopsim.REFERENCE - step) if late else 0.0


@pytest.mark.parametrize("first, second", [(96, 128), (208, 240), (240, 208)])
def test_preset_settles_a_50_mv_step(first, second):
    # slew 26 mV at 0.8 V/us, then 24 mV decaying with 30 ns to 1 mV: 127.8 ns
    settled = preset_settling("typical", first, second, 1e-3)
    print(f"\npreset {first} to {second}: within 1 mV after {settled * 1e9:.0f} ns")
    assert 124e-9 <= settled <= 132e-9
    assert settled <= 150e-9


def test_preset_settles_a_one_code_step():
    # 1.5625 mV decaying with 30 ns to 0.156 mV: 69.1 ns
    corner = loopsim.CornerData.load("typical")
    tenth = corner.vdd / loopsim.CODE_SPAN / 10
    settled = preset_settling("typical", 127, 128, tenth)
    print(f"\npreset 127 to 128: within a tenth of a code after {settled * 1e9:.0f} ns")
    assert 68e-9 <= settled <= 76e-9


# icp 10 is 40 uA at 0.7 V, times (vdd / 0.7) / rscale; C1 + C2 + C3 is 164.6 pF times cscale
PUMPED = {"typical": (40e-6, 164.6e-12), "slow": (40e-6 * 0.95 / 1.2, 164.6e-12 * 1.15)}


@pytest.mark.parametrize("name", ["typical", "slow"])
def test_pump_charge_and_sign(name):
    # one comparison with the pump on, then the charge spreads over C1 + C2 + C3
    corner = loopsim.CornerData.load(name)
    current, capacitance = PUMPED[name]
    trim = loopsim.model_trim(corner, INTEGER, 0, False)
    for start_error in (START_ERROR, -START_ERROR):
        loop = loopsim.Loop(corner, seed=1, start_error=start_error)
        run(loop, open_controls(band=trim.band, code=trim.code), PRESET_WAIT)
        before = loop.vctrl_now()
        # an early fb pulses the pump in the release cycle, a late one in the next
        pumped = 2 if start_error > 0 else 1
        cycles = run(loop, closed_controls(band=trim.band, code=trim.code), pumped)
        cycles += run(loop, closed_controls(band=trim.band, code=trim.code, cp_en=False), 102 - pumped)
        error = cycles[1].error
        expected = current * error / capacitance
        moved = cycles[-1].vctrl - before
        print(f"\n{name}, start error {start_error * 1e9:+.1f} ns: comparison {error * 1e12:+.1f} ps, "
              f"vctrl {moved * 1e6:+.3f} uV against {expected * 1e6:+.3f} uV")
        assert cycles[0].error is None
        assert math.copysign(1, error) == math.copysign(1, start_error)
        assert abs(error - start_error) < 20e-12
        assert moved == pytest.approx(expected, rel=1e-3)


# reset pulse and near window, from the datasheet's detector figures
DETECTOR = {"typical": (41e-12, 210e-12), "slow": (57e-12, 320e-12)}


def swept(name, above, start_error, count, frac=False):
    """(corner, compared cycles) of a loop held on the preset `above` codes over the lock voltage.

    The ring then runs fast, so the error sweeps down from `start_error`
    through zero."""
    corner = loopsim.CornerData.load(name)
    trim = loopsim.model_trim(corner, INTEGER, 0, False)
    code = math.ceil(trim.voltage * loopsim.CODE_SPAN / corner.vdd - loopsim.CODE_BASE) + above
    loop = loopsim.Loop(corner, seed=1, start_error=start_error)
    run(loop, open_controls(trim.band, trim.icp, code, 4), PRESET_WAIT)
    held = closed_controls(trim.band, trim.icp, code, 4, cp_en=False, preset=True, frac=frac)
    return corner, [cycle for cycle in run(loop, held, count) if cycle.error is not None]


@pytest.mark.parametrize("name", ["typical", "slow"])
def test_near_against_the_window(name):
    # one code up, from +0.45 ns to about -0.5 ns
    reset, window = DETECTOR[name]
    _, cycles = swept(name, 1, 0.45e-9, 300)
    expected = [abs(cycle.error) + reset <= window for cycle in cycles]
    assert [cycle.near for cycle in cycles] == expected
    assert any(expected) and not all(expected)


def test_late_fb_raises_vctrl():
    trim, cycles = lock_run("typical", cycles=20)
    assert cycles[1].error > 0.4e-9
    assert cycles[10].vctrl > cycles[0].vctrl + 5e-3


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["typical", "slow"])
def test_integer_lock_from_model_trim(name):
    trim, cycles = lock_run(name)
    release = cycles[0].start
    settled = settle_time(cycles, release, SETTLE_BAND)
    after = [cycle for cycle in cycles if cycle.start - release >= settled]
    print(f"\n{name}: band {trim.band}, pump code {trim.icp}, preset code {trim.code} "
          f"(lock voltage {trim.voltage:.4f} V, {trim.kvco / 1e9:.2f} GHz/V); "
          f"within 20 ps {settled * 1e6:.3f} us after the release")
    assert settled < SETTLE_LIMIT
    assert after and all(cycle.near for cycle in after)
    assert cycles[-1].frequency == pytest.approx(6.0e9, abs=0.5e6)


def test_offset_moves_the_lock_voltage():
    # a +30 MHz push is taken back by the loop along the band's local gain
    corner = loopsim.CornerData.load("typical")
    trim = loopsim.model_trim(corner, INTEGER, 0, False)
    loop = loopsim.Loop(corner, seed=1, start_error=START_ERROR)
    run(loop, open_controls(trim.band, trim.icp, trim.code, 4), PRESET_WAIT)
    closed = closed_controls(trim.band, trim.icp, trim.code, 4)
    locked = run(loop, closed, 1000)[-1]
    loop.offset(30e6)
    pushed = run(loop, closed, 1500)
    moved = pushed[-1].vctrl - locked.vctrl
    missed = sum(not cycle.near for cycle in pushed[:100])
    print(f"\noffset +30 MHz: vctrl {moved * 1e3:+.3f} mV against {-30e6 / trim.kvco * 1e3:+.3f} mV, "
          f"near low in {missed} of the first 100 cycles")
    assert moved == pytest.approx(-30e6 / trim.kvco, rel=2e-2)
    assert missed > 0
    assert pushed[-1].frequency == pytest.approx(6.0e9, abs=0.5e6)


def fractional_run(words, frac=False):
    integer, fraction = 1, 40
    corner = loopsim.CornerData.load("typical")
    trim = loopsim.model_trim(corner, integer, fraction, True)
    loop = loopsim.Loop(corner, seed=1, start_error=START_ERROR, words=words)
    run(loop, open_controls(trim.band, trim.icp, trim.code, 1 + integer, frac), PRESET_WAIT)
    closed = closed_controls(trim.band, trim.icp, trim.code, 1 + integer, frac=frac)
    return trim, [loop.cycle(closed) for _ in range(5000)]


def mash_words(integer, fraction, count):
    steps = mash.sequence(integer, fraction, count)
    return [1 + integer] * 2 + [1 + integer + int(step) for step in steps]


def test_fractional_lock_mean_division():
    # period j after the release takes c[j - 2], and periods 0 and 1 take c = 0
    integer, fraction = 1, 40
    words = mash_words(integer, fraction, 6000)
    _, cycles = fractional_run(words)
    window = cycles[1000:]

    times = np.concatenate([cycle.fb for cycle in window])
    done = sum(len(cycle.fb) for cycle in cycles[:1000])
    first = done + 1
    ring_cycles = sum(2 * (8 + words[number]) for number in range(first, first + len(times) - 1))
    division = ring_cycles / (times[-1] - times[0]) / loopsim.F_REF
    errors = np.array([cycle.error for cycle in window if cycle.error is not None])
    doubled = sum(len(cycle.fb) == 2 for cycle in window)
    expected = 2 * (9 + integer + fraction / 64)
    print(f"\nfractional I = 1, F = 40: mean division {division:.6f} against {expected:.6f}, "
          f"phase error {errors.min() * 1e12:.0f} to {errors.max() * 1e12:.0f} ps, "
          f"near in {np.mean([cycle.near for cycle in window]) * 100:.1f} % of cycles, "
          f"{doubled} of {len(window)} cycles hold two fb edges")
    assert len(times) >= len(window) - 2
    assert division == pytest.approx(expected, abs=1e-4 * expected)
    assert np.max(np.abs(errors)) < 1e-9


# ----------------------------------------------------------------------------
# Fractional offset
# ----------------------------------------------------------------------------

def with_offset(name, bleed=0.125, pump=None):
    corner = loopsim.CornerData.load(name)
    return dataclasses.replace(corner, bleed=bleed, pump=pump)


@pytest.mark.parametrize("name, bleed", [("typical", 0.125), ("slow", 0.125), ("typical", 0.0625)])
def test_offset_locks_late_by_bleed_times_the_period(name, bleed):
    # the offset drains bleed I T a cycle, which the up pulse returns in the
    # error alone, so the loop settles with fb late by bleed T
    corner = with_offset(name, bleed)
    trim = loopsim.model_trim(corner, INTEGER, 0, False)
    errors = {}
    for frac in (False, True):
        loop = loopsim.Loop(corner, seed=1, start_error=START_ERROR)
        run(loop, open_controls(trim.band, trim.icp, trim.code, 4, frac), PRESET_WAIT)
        cycles = run(loop, closed_controls(trim.band, trim.icp, trim.code, 4, frac=frac), 2 * RUN)
        errors[frac] = np.array([cycle.error for cycle in cycles[-200:]])
        assert all(cycle.near for cycle in cycles[-200:])
    expected = bleed * loopsim.REFERENCE
    print(f"\n{name}, bleed {bleed}: lock error {errors[True].mean() * 1e12:.3f} ps with frac, "
          f"{errors[False].mean() * 1e12:.3f} ps without, against {expected * 1e12:.1f} ps")
    assert errors[True] == pytest.approx(expected, abs=1e-12)
    assert np.max(np.abs(errors[False])) < 1e-12


def test_offset_in_fractional_lock_keeps_to_the_up_side():
    integer, fraction = 1, 40
    trim, cycles = fractional_run(mash_words(integer, fraction, 6000), frac=True)
    window = cycles[1000:]
    errors = np.array([cycle.error for cycle in window if cycle.error is not None])
    mean = np.mean([cycle.mean_frequency for cycle in window])
    sampled = np.mean([cycle.frequency for cycle in window])
    print(f"\nfractional I = 1, F = 40 with frac: phase error {errors.min() * 1e12:.0f} to "
          f"{errors.max() * 1e12:.0f} ps, mean {errors.mean() * 1e12:.1f} ps; mean frequency "
          f"{(mean - trim.target) / 1e3:+.2f} kHz off, end-of-cycle sample {(sampled - trim.target) / 1e3:+.1f} kHz")
    assert errors.mean() == pytest.approx(loopsim.FRACTIONAL["typical"][0] * loopsim.REFERENCE, abs=5e-12)
    assert errors.min() > 0 and errors.max() < 1.1e-9
    assert all(cycle.near for cycle in window)
    assert mean == pytest.approx(trim.target, abs=5e3)


def filter_charge(loop):
    corner = loop.corner
    nodes = loop.filter.nodes(loop.modes)
    capacitance = np.array([loopsim.C2, loopsim.C1, loopsim.C3]) * corner.cscale
    return float(capacitance @ nodes)


# measured pump table: code 10 at 60 uA, 1.33 times the nominal 45 uA
PUMP_TABLE = tuple(5e-6 * (2 + code) for code in range(loopsim.PUMP_CODES))


@pytest.mark.parametrize("cp_en, frac, drawn", [(True, True, 0.125 * 60e-6), (True, False, 0.0),
                                                 (False, True, 0.0)])
def test_offset_charge_without_pulses(cp_en, frac, drawn):
    # pfd_rst holds both pulses off, so only the offset moves the filter's charge
    corner = with_offset("typical", pump=PUMP_TABLE)
    loop = loopsim.Loop(corner, seed=1)
    run(loop, open_controls(code=160), PRESET_WAIT)
    held = Controls(band=16, icp=10, code=160, div_rst=True, pfd_rst=True, cp_en=cp_en, frac=frac,
                    preset=False, k=4)
    loop.cycle(held)
    before = filter_charge(loop)
    run(loop, held, 50)
    moved = filter_charge(loop) - before
    assert moved == pytest.approx(-drawn * 50 * loopsim.REFERENCE, rel=1e-6, abs=1e-19)


def test_offset_off_while_preset():
    corner = with_offset("typical")
    loop = loopsim.Loop(corner, seed=1)
    pumped = Controls(band=16, icp=10, code=160, div_rst=True, pfd_rst=True, cp_en=True, frac=True,
                      preset=True, k=4)
    cycles = run(loop, pumped, 300)
    assert cycles[-1].vctrl == pytest.approx(corner.preset_level(160), abs=1e-6)


@pytest.mark.parametrize("name", ["typical", "slow"])
def test_near_per_side_with_frac(name):
    # two codes up, from +2.1 ns to below -0.5 ns
    reset, window = DETECTOR[name]
    seen = {}
    for frac in (False, True):
        corner, cycles = swept(name, 2, 2.1e-9, 1000, frac)
        seen[frac] = [(cycle.error, cycle.near) for cycle in cycles]

    def up_side(error):
        return error + reset <= corner.window_frac

    def down_side(error):
        return -error + reset <= window

    assert [near for _, near in seen[True]] == [
        up_side(error) if error >= 0 else down_side(error) for error, _ in seen[True]]
    assert [near for _, near in seen[False]] == [
        abs(error) + reset <= window for error, _ in seen[False]]

    regions = {(error > 0, abs(error) + reset > window, near) for error, near in seen[True]}
    late_wide = [near for error, near in seen[True] if window < error + reset <= corner.window_frac]
    assert late_wide and all(late_wide)
    assert (True, True, False) in regions and (False, True, False) in regions
    assert (False, False, True) in regions


def test_offset_figures_of_the_corner_data():
    loaded = loopsim.CornerData.load("typical")
    table_bleed, table_window = loopsim.FRACTIONAL["typical"]
    assert (loaded.window_frac, loaded.bleed) == (table_window, table_bleed)
    dac = [0.15 + code * 0.7 / 448 for code in range(256)]
    curves = {20: [6e9 + (volts - 0.35) * 1.5e9 for volts in VOLTS]}
    default = loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, curves, dac)
    assert (default.window_frac, default.bleed) == (table_window, table_bleed)
    given = loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, curves, dac,
                                        window_frac=0.9e-9, bleed=0.11)
    assert (given.window_frac, given.bleed) == (0.9e-9, 0.11)
    for window_frac, bleed in ((float("nan"), 0.125), (30e-12, 0.125), (4e-9, 0.125),
                               (1e-9, -0.01), (1e-9, 1.0), (1e-9, float("nan")), (1e-9, "one")):
        with pytest.raises(ValueError):
            loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, curves, dac,
                                        window_frac=window_frac, bleed=bleed)


def test_mean_frequency_of_a_held_ring():
    corner = loopsim.CornerData.load("typical")
    loop = loopsim.Loop(corner, seed=3)
    cycles = run(loop, open_controls(code=128), 400)
    expected = float(corner.frequency(16, corner.preset_level(128)))
    assert cycles[-1].mean_frequency == pytest.approx(expected, rel=1e-9)
    assert cycles[-1].frequency == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Model's own trim
# ----------------------------------------------------------------------------

def test_model_trim_at_six_gigahertz():
    corner = loopsim.CornerData.load("typical")
    trim = loopsim.model_trim(corner, 3, 0, False)
    curve = corner.hertz[trim.band]
    assert corner.preset_level(128) == pytest.approx(0.35, abs=1e-12)
    assert corner.preset_level(255) == pytest.approx(0.5484375, abs=1e-12)
    assert abs(corner.frequency(trim.band, 0.35) - 6e9) == min(
        abs(corner.frequency(band, 0.35) - 6e9) for band in range(32))
    assert corner.frequency(trim.band, trim.voltage) == pytest.approx(6e9, rel=1e-9)
    assert abs(corner.preset_level(trim.code) - trim.voltage) <= corner.vdd / 448 / 2
    assert trim.kvco == pytest.approx((curve[3] - curve[2]) / 0.05 if trim.voltage < 0.35
                                      else (curve[4] - curve[3]) / 0.05, rel=1e-9)
    wanted = loopsim.INT_GAIN * 24 / trim.kvco
    assert abs(loopsim.PUMP_UNIT * (loopsim.PUMP_BASE + trim.icp) - wanted) <= loopsim.PUMP_UNIT / 2


@pytest.mark.parametrize("name", ["typical", "slow"])
def test_every_channel_trims_inside_the_window(name):
    corner = loopsim.CornerData.load(name)
    level = corner.preset_level(128)
    for integer in range(5):
        for fraction in range(64):
            trim = loopsim.model_trim(corner, integer, fraction, True)
            nearest = min(range(32), key=lambda band: abs(corner.point(band, level)[0] - trim.target))
            assert trim.band == nearest
            assert 0.2 <= trim.voltage <= 0.5 and 32 <= trim.code <= 224, (integer, fraction, trim)


# ----------------------------------------------------------------------------
# Judged codes on a given band
# ----------------------------------------------------------------------------

VOLTS = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]


def bent_corner(lower=2.0e9, upper=1.0e9, missing=False):
    """One band at 6 GHz and 0.35 V, `lower` Hz/V below that sample and `upper` above."""
    row = [6e9 + (volts - 0.35) * (lower if volts < 0.35 else upper) for volts in VOLTS]
    curves = {} if missing else {20: row}
    curves[21] = [hertz + 0.3e9 for hertz in row]
    return loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, curves,
                                       [0.15 + code * 0.7 / 448 for code in range(256)])


def pump_for(kvco, target):
    wanted = loopsim.LOOP_GAIN * (target / loopsim.F_REF) / kvco
    return int(round(wanted / loopsim.PUMP_UNIT - loopsim.PUMP_BASE))


def test_integer_mode_trims_to_its_own_loop_gain():
    fractional = loopsim.band_trim(bent_corner(), 20, 6e9, True)
    integer = loopsim.band_trim(bent_corner(), 20, 6e9, False)
    assert (integer.voltage, integer.code, integer.kvco) == (fractional.voltage, fractional.code, fractional.kvco)
    # 40 uA wanted, at code 10, against 46 uA at code 12 in fractional mode
    assert integer.icp == 10 and fractional.icp == 12
    model = loopsim.model_trim(loopsim.CornerData.load("typical"), 3, 0, False)
    assert model.icp == loopsim.pump_code(model.kvco, 6e9, False) < loopsim.pump_code(model.kvco, 6e9, True)


def test_band_trim_takes_both_segments_at_a_sample():
    trim = loopsim.band_trim(bent_corner(), 20, 6e9, True)
    assert trim.voltage == pytest.approx(0.35, abs=1e-12)
    assert trim.kvco == pytest.approx(1.5e9, rel=1e-9)
    assert trim.code == 128
    assert trim.icp == pump_for(1.5e9, 6e9) == 12        # 46 uA wanted, 45 uA at code 12


@pytest.mark.parametrize("target, voltage, kvco", [
    (6e9 - 0.05 * 2e9, 0.30, 2.0e9),        # inside the lower segment, 50 mV from both samples
    (6e9 + 0.03 * 1e9, 0.38, 1.0e9),        # inside the upper segment
])
def test_band_trim_takes_the_segment_inside_it(target, voltage, kvco):
    trim = loopsim.band_trim(bent_corner(), 20, target, True)
    assert trim.voltage == pytest.approx(voltage, abs=1e-9)
    assert trim.kvco == pytest.approx(kvco, rel=1e-9)
    assert trim.icp == pump_for(kvco, target)


def test_band_trim_follows_the_bend_in_both_orders():
    steep_below = loopsim.band_trim(bent_corner(2.0e9, 1.0e9), 20, 6e9 + 0.005 * 1e9, True)
    steep_above = loopsim.band_trim(bent_corner(1.0e9, 2.0e9), 20, 6e9 + 0.005 * 2e9, True)
    assert steep_below.kvco == pytest.approx(1.25e9, rel=1e-9)
    assert steep_above.kvco == pytest.approx(1.75e9, rel=1e-9)
    assert steep_below.icp > steep_above.icp


def test_band_trim_off_the_curve_or_on_a_missing_band():
    corner = bent_corner()
    assert loopsim.band_trim(corner, 20, 5.0e9, True) is None
    assert loopsim.band_trim(corner, 20, 6.3e9, False) is None
    with pytest.raises(loopsim.MissingBand):
        loopsim.band_trim(bent_corner(missing=True), 20, 6e9, True)


def test_band_trim_keeps_model_trims_preset_code():
    corner = loopsim.CornerData.load("slow")
    for integer, fraction in ((0, 1), (1, 40), (3, 0), (4, 63)):
        trim = loopsim.model_trim(corner, integer, fraction, True)
        judged = loopsim.band_trim(corner, trim.band, trim.target, True)
        assert (judged.code, judged.voltage) == (trim.code, trim.voltage)


@pytest.mark.parametrize("integer, fraction, fractional", [
    (5, 0, False), (-1, 0, False), (0, 64, True), (0, -1, True), (1.0, 0, False), (True, 0, False),
    (1, 0, 1),
])
def test_wrong_channel_is_refused(integer, fraction, fractional):
    corner = loopsim.CornerData.load("typical")
    with pytest.raises(ValueError, match="I |F |fractional"):
        loopsim.model_trim(corner, integer, fraction, fractional)


def test_bad_controls_are_refused():
    with pytest.raises(ValueError, match="band"):
        open_controls(band=32)
    with pytest.raises(ValueError, match="k"):
        open_controls(k=8)
    with pytest.raises(ValueError, match="code"):
        open_controls(code=256)
    assert open_controls(code=255).code == 255
    with pytest.raises(ValueError, match="cp_en"):
        Controls(band=1, icp=1, code=1, div_rst=True, pfd_rst=True, cp_en=1, frac=False,
                 preset=True, k=1)
    with pytest.raises(ValueError, match="frac"):
        Controls(band=1, icp=1, code=1, div_rst=True, pfd_rst=True, cp_en=True, frac=1,
                 preset=True, k=1)
    with pytest.raises(TypeError, match="frac"):
        Controls(band=1, icp=1, code=1, div_rst=True, pfd_rst=True, cp_en=True, preset=True, k=1)


# ----------------------------------------------------------------------------
# CPU time, printed only
# ----------------------------------------------------------------------------

def test_cpu_time_of_a_closed_run():
    corner = loopsim.CornerData.load("typical")
    trim = loopsim.model_trim(corner, INTEGER, 0, False)
    loop = loopsim.Loop(corner, seed=1, start_error=START_ERROR)
    run(loop, open_controls(trim.band, trim.icp, trim.code, 4), PRESET_WAIT)
    closed = closed_controls(trim.band, trim.icp, trim.code, 4)
    began = time.process_time()
    run(loop, closed, 2000)
    print(f"\n2000 closed cycles in {time.process_time() - began:.3f} s CPU")


# ----------------------------------------------------------------------------
# Lock time of a record
# ----------------------------------------------------------------------------

def test_lock_cycles_known_record():
    """1 MHz off for 100 cycles: the 64-cycle mean is within 0.5 MHz once 32 or fewer of them are
    in its window, first at the window from cycle 68, which ends at cycle 131."""
    record = np.full(600, 6.0e9)
    record[:100] += 1e6
    assert loopsim.lock_cycles(record, 10, 6.0e9) == 10 + 68 + 63
    assert loopsim.lock_cycles(record - 2e6, 10, 6.0e9 - 2e6) == 10 + 68 + 63
    low = np.full(600, 6.0e9)
    low[:100] -= 1e6
    assert loopsim.lock_cycles(low, 0, 6.0e9) == 68 + 63


def test_lock_cycles_needs_the_hold():
    record = np.full(600, 6.0e9)
    record[:400] += 1e6
    assert loopsim.lock_cycles(record, 0, 6.0e9) is None
    assert loopsim.lock_cycles(np.full(600, 6.0e9), 0, 6.0e9) == 63


def test_lock_cycles_refuses_bad_records():
    for record in (np.full(300, 6.0e9), np.where(np.arange(600) == 5, np.nan, 6.0e9), np.ones((2, 400))):
        with pytest.raises(ValueError):
            loopsim.lock_cycles(record, 0, 6.0e9)
