# ============================================================================
# test_blockruns.py    block measurements for the phase-domain model
# ============================================================================

import os
import re
from pathlib import Path

import numpy as np
import pytest

from benches import cp
from sim import blockruns
from sim.measure import MeasurementError
from sim.spice import Corner, SimulationError, run

ROOT = Path(__file__).resolve().parents[1]
VDD  = 0.7


def corner(folder, netlist="* empty\n", header=".param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return Corner("typical", VDD, 25, folder / "header.spice", folder / "cells.spice", folder)


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Output files
# ----------------------------------------------------------------------------

def ac_lines(freq, z):
    lines = [" frequency v(vctrl) v(vctrl)"]
    lines += [f" {f:.12e} {value.real:.12e} {value.imag:.12e}" for f, value in zip(freq, z)]
    return lines


def test_sweep_points_of_the_filter_run():
    points = blockruns.sweep_points(1e3, 1e9, 20)
    assert points.size == 121
    assert points[0] == pytest.approx(1e3) and points[-1] == pytest.approx(1e9)
    assert points[20] == pytest.approx(1e4)


def test_transfer_reads_real_and_imaginary_parts(tmp_path):
    freq = blockruns.sweep_points(1e3, 1e9, 20)
    z = 1e3 * (1 + freq / 1e6) - 2j * 1e3 * (freq / 1e6)
    found_freq, found_z = blockruns.read_transfer(write(tmp_path / "ac.txt", ac_lines(freq, z)))
    assert found_freq == pytest.approx(freq)
    assert found_z.real == pytest.approx(z.real)
    assert found_z.imag == pytest.approx(z.imag)


@pytest.mark.parametrize("damage", ["header", "short row", "text", "nan", "rows", "grid", "empty"])
def test_garbled_transfer_raises(tmp_path, damage):
    freq = blockruns.sweep_points(1e3, 1e9, 20)
    lines = ac_lines(freq, np.ones(freq.size) * (1 - 1j))
    if damage == "header":
        lines[0] = " frequency v(out) v(out)"
    elif damage == "short row":
        lines[5] = " ".join(lines[5].split()[:2])
    elif damage == "text":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "nan":
        lines[5] = f" {freq[4]:.12e} nan 0"
    elif damage == "rows":
        lines = lines[:-1]
    elif damage == "grid":
        lines[5] = f" {freq[4] * 1.01:.12e} 1 -1"
    else:
        lines = []
    with pytest.raises(SimulationError, match="ac.txt"):
        blockruns.read_transfer(write(tmp_path / "ac.txt", lines))


def test_missing_output_raises(tmp_path):
    with pytest.raises(SimulationError, match="no output file"):
        blockruns.read_noise(tmp_path / "absent.txt")


def test_noise_is_the_square_of_the_spectrum(tmp_path):
    freq = blockruns.sweep_points(1e4, 1e9, 20)
    density = 3e-12 * np.ones(freq.size)
    density[-1] = 5e-12
    lines = [" frequency onoise_spectrum"] + [f" {f:.12e} {d:.12e}" for f, d in zip(freq, density)]
    found_freq, power = blockruns.read_noise(write(tmp_path / "noise.txt", lines))
    assert found_freq.size == 101
    assert power[0] == pytest.approx(9e-24) and power[-1] == pytest.approx(25e-24)


def test_noise_of_zero_raises(tmp_path):
    freq = blockruns.sweep_points(1e4, 1e9, 20)
    lines = [" frequency onoise_spectrum"] + [f" {f:.12e} 0" for f in freq]
    with pytest.raises(SimulationError, match="not positive"):
        blockruns.read_noise(write(tmp_path / "noise.txt", lines))


def test_header_params(tmp_path):
    place = corner(tmp_path, header="* slow\n.temp 105\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.15\n")
    assert blockruns.header_params(place) == {"vdd": 0.665, "rscale": 1.2, "cscale": 1.15}
    with pytest.raises(SimulationError, match="rscale"):
        blockruns.header_params(corner(tmp_path / "bare", header=".param vdd=0.7 cscale=1\n"))


# ----------------------------------------------------------------------------
# Filter network
# ----------------------------------------------------------------------------

def nodal(freq, rscale, cscale, shunt):
    """v(out) for 1 A into in, by a nodal solve of in, zero and out."""
    result = []
    for f in freq:
        s = 2j * np.pi * f
        g1, g3, leak = 1 / (4.5e3 * rscale), 1 / (10e3 * rscale), 1 / shunt
        matrix = np.array([
            [g1 + g3 + s * 4e-12 * cscale + leak, -g1, -g3],
            [-g1, g1 + s * 160e-12 * cscale + leak, 0],
            [-g3, 0, g3 + s * 0.6e-12 * cscale + leak]])
        result.append(np.linalg.solve(matrix, [1, 0, 0])[2])
    return np.array(result)


@pytest.mark.parametrize("rscale, cscale, shunt", [(1, 1, np.inf), (1.2, 1.15, 1e9), (0.8, 0.85, 1e7)])
def test_network_against_a_nodal_solve(rscale, cscale, shunt):
    freq = blockruns.sweep_points(1e3, 1e9, 20)
    expected = nodal(freq, rscale, cscale, shunt if np.isfinite(shunt) else 1e300)
    assert blockruns.network_impedance(freq, rscale, cscale, shunt) == pytest.approx(expected, rel=1e-9)


def test_network_known_answers():
    # far below the zero every capacitor is one, far above C3 alone remains
    low = blockruns.network_impedance([10.0])[0]
    assert abs(low) == pytest.approx(1 / (2 * np.pi * 10 * 164.6e-12), rel=1e-4)
    high = 1e12
    expected = 1 / (2j * np.pi * high * 4e-12) / (1 + 2j * np.pi * high * 10e3 * 0.6e-12)
    assert blockruns.network_impedance([high])[0] == pytest.approx(expected, rel=1e-3)


# ----------------------------------------------------------------------------
# Charge law
# ----------------------------------------------------------------------------

ERRORS = np.arange(-5, 6) * 20e-12          # s, the law over +-100 ps


def synthetic(slope, mismatch, offset, a2=0.0, a3=0.0):
    law = {"slope": slope, "mismatch": mismatch, "offset": offset, "a2": a2, "a3": a3}
    return blockruns.law(law, ERRORS)


@pytest.mark.parametrize("mismatch, offset", [(0.03, 150e-18), (-0.03, 150e-18), (0.03, -150e-18),
                                              (-0.05, -40e-18)])
def test_fit_recovers_a_known_law(mismatch, offset):
    charges = synthetic(50e-6, mismatch, offset, a2=2e3, a3=-3e14)
    fit = blockruns.fit_law(ERRORS, charges)
    assert fit["slope"] == pytest.approx(50e-6, rel=1e-9)
    assert fit["mismatch"] == pytest.approx(mismatch, rel=1e-6)
    assert fit["offset"] == pytest.approx(offset, rel=1e-6)
    assert fit["a2"] == pytest.approx(2e3, rel=1e-6)
    assert fit["a3"] == pytest.approx(-3e14, rel=1e-6)
    zero = fit["offset_time"]
    assert blockruns.law(fit, [zero])[0] == pytest.approx(0, abs=1e-24)
    # a positive offset is cancelled by fb leading, on the down side
    gain = 50e-6 * (1 - np.sign(offset) * mismatch / 2)
    assert zero == pytest.approx(-offset / gain, rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_crossing_of_the_measured_charge(sign):
    # steeper within 20 ps of zero than outside, as the pump's law is
    charges = 45e-6 * ERRORS + 20e-6 * np.clip(ERRORS, -20e-12, 20e-12) + sign * 130e-18
    fit = blockruns.fit_law(ERRORS, charges)
    assert fit["crossing_time"] == pytest.approx(-sign * 130e-18 / 65e-6, rel=1e-9)
    assert abs(fit["offset_time"] - fit["crossing_time"]) > 0.05e-12


def test_crossing_needs_a_rise_through_zero():
    with pytest.raises(MeasurementError, match="does not rise"):
        blockruns.crossing(ERRORS, -45e-6 * ERRORS)


def test_fit_of_an_ideal_pump():
    fit = blockruns.fit_law(ERRORS, 45e-6 * ERRORS)
    assert fit["slope"] == pytest.approx(45e-6)
    assert fit["mismatch"] == pytest.approx(0, abs=1e-9)
    assert fit["offset_time"] == pytest.approx(0, abs=1e-18)


def test_zero_nearest_to_zero_error_in_both_orders():
    # a cubic law rising through zero at +5 ps, with further zeros at -30 and
    # +60 ps, and its mirror with the near zero at -5 ps
    scale = 50e-18 / 1650
    picoseconds = ERRORS * 1e12
    for sign in (1, -1):
        charges = -sign * scale * (sign * picoseconds + 30) * (sign * picoseconds - 5) * (sign * picoseconds - 60)
        fit = blockruns.fit_law(ERRORS, charges)
        assert fit["slope"] == pytest.approx(50e-6, rel=1e-6)
        assert fit["offset_time"] == pytest.approx(sign * 5e-12, rel=1e-6)


def test_fit_raises_for_a_reversed_pump():
    with pytest.raises(MeasurementError, match="falls"):
        blockruns.fit_law(ERRORS, -45e-6 * ERRORS)


def test_fit_raises_without_a_zero_in_range():
    with pytest.raises(MeasurementError, match="no zero"):
        blockruns.fit_law(ERRORS, 45e-6 * ERRORS + 10e-15)


@pytest.mark.parametrize("errors, charges", [
    (ERRORS[:5], 45e-6 * ERRORS[:5]),
    (ERRORS[6:], 45e-6 * ERRORS[6:]),
    (ERRORS[::-1], 45e-6 * ERRORS[::-1]),
    (ERRORS, np.where(ERRORS == 0, np.nan, 45e-6 * ERRORS)),
    (ERRORS, 45e-6 * ERRORS[:-1]),
])
def test_fit_rejects_bad_input(errors, charges):
    with pytest.raises(MeasurementError):
        blockruns.fit_law(errors, charges)


def test_law_edges():
    ref, fb, cycle_errors, chosen = blockruns.law_edges([-20e-12, 0.0, 30e-12], lead_in=2)
    assert ref == pytest.approx(blockruns.LAW_FIRST_EDGE + np.arange(5) * blockruns.PERIOD)
    assert cycle_errors == pytest.approx([-20e-12, -20e-12, -20e-12, 0, 30e-12])
    assert fb - ref == pytest.approx(cycle_errors, abs=1e-21)
    assert list(chosen) == [2, 3, 4]


def test_law_edges_start_after_the_release():
    # an fb edge inside the reset is lost and the PFD slips a cycle
    _, fb, _, _ = blockruns.law_edges([-blockruns.LAW_REACH, 0.0])
    assert fb[0] > blockruns.RELEASE + blockruns.EDGE + 0.5e-9


def test_clock_wave_edges():
    wave = blockruns.clock_wave([1e-9, 5e-9])
    assert wave.startswith("pwl(") and wave.endswith(")")
    values = wave[4:-1].split()
    times = [float(value) for value in values[0::2]]
    levels = values[1::2]
    assert times == sorted(times)
    assert times[1:5] == pytest.approx([1e-9, 1.02e-9, 3e-9, 3.02e-9])
    assert levels[:5] == ["0", "0", "{vdd}", "{vdd}", "0"]


# ----------------------------------------------------------------------------
# Measurements on synthetic waveforms
# ----------------------------------------------------------------------------

def square(time, rising, delay=0.0):
    """50 % clock with 20 ps linear edges, crossing half the supply 10 ps after each edge time."""
    wave = np.zeros_like(time)
    for moment in rising:
        start = moment + delay
        rise = np.clip((time - start) / blockruns.EDGE, 0, 1)
        fall = np.clip((time - start - blockruns.PERIOD / 2) / blockruns.EDGE, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def waveforms(rising_ref, rising_fb, pulses, delay=28e-12):
    """Sampled clocks at the PFD, and per-cycle rectangles of (start, width, current)."""
    stop = rising_ref[-1] + blockruns.PERIOD
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    current = np.zeros_like(time)
    for start, width, amount in pulses:
        ramp = 10e-12
        current += amount * (np.clip((time - start) / ramp, 0, 1) - np.clip((time - start - width) / ramp, 0, 1))
    return time, {"v(ref)": square(time, rising_ref, delay), "v(fb)": square(time, rising_fb, delay),
                  "i(vout)": current}


# ----------------------------------------------------------------------------
# Charge law runs
# ----------------------------------------------------------------------------

PS = 1e-12
KNOWN = {"slope": 45e-6, "mismatch": 0.06, "offset": 30e-18, "a2": 0.0, "a3": 0.0}
CP_ERRORS = tuple(ps * PS for ps in (-50, -20, -10, -5, -3, 0, 3, 5, 10, 20, 50))


class FakeRuns:
    """transient() for law decks: each cycle's net charge as one 200 ps rectangle after its edges.

    `drift` scales the charge at |error| >= `beyond` by (1 + drift * step / 1 ps),
    a law that has not converged in its step. With `stubborn` the half-step
    runs alone carry it, whatever their step, so that no halving converges."""

    def __init__(self, law=KNOWN, drift=0.0, beyond=400 * PS, damage=None, history=0.0, stubborn=False):
        self.law, self.drift, self.beyond, self.damage, self.history = law, drift, beyond, damage, history
        self.stubborn = stubborn
        self.calls = []

    def __call__(self, corner, folder, name, title, code, clocks, at_rest, stop, probes, step, held, frac=False,
                 marks=""):
        ref, fb = clocks
        # a law deck's step is the spacing of its time marks
        spacing = round(float(np.diff(mark_corners(marks)[:2])[0]), 16)
        assert step == pytest.approx(blockruns.MARK_COARSE * spacing)
        self.calls.append({"name": name, "folder": Path(folder).name, "step": spacing, "held": held,
                           "cycles": len(ref), "stop": stop})
        errors = fb - ref
        charges = self.law(errors) if callable(self.law) else blockruns.law(self.law, errors)
        # a mark spacing of 2.5 ps holds the points about as close as a 1 ps maximum step
        drift = (self.drift if name.endswith("_half") else 0.0) if self.stubborn else self.drift * spacing / (2.5 * PS)
        charges = np.where(np.abs(errors) >= self.beyond, charges * (1 + drift), charges)
        charges[1:] += self.history * errors[:-1]
        pulses = [(moment + 50 * PS, 200 * PS, amount / (200 * PS)) for moment, amount in zip(ref, charges)]
        time, columns = waveforms(ref, fb, pulses)
        if self.damage == "short" and name.endswith("_a"):
            keep = time < stop - blockruns.PERIOD / 2
            time, columns = time[keep], {probe: values[keep] for probe, values in columns.items()}
        if self.damage == "nan" and name.endswith("_b"):
            columns["i(vout)"][len(time) // 2] = np.nan
        return time, columns, 1.0


@pytest.fixture
def fake_runs(monkeypatch):
    def install(**settings):
        runs = FakeRuns(**settings)
        monkeypatch.setattr(blockruns, "clocks_from_two_sources", lambda ref, fb: (np.array(ref), np.array(fb)))
        monkeypatch.setattr(blockruns, "transient", runs)
        return runs
    return install


def test_default_law_errors():
    errors = np.array(blockruns.LAW_ERRORS) / PS
    assert errors == pytest.approx([-500, -400, -300, -200, -150, -100, -80, -60, -40, -20, 0,
                                    20, 40, 60, 80, 100, 150, 200, 300, 400, 500])


def test_check_points():
    points = blockruns.check_points(blockruns.LAW_ERRORS[::-1], 100 * PS)
    assert np.array(points) / PS == pytest.approx([-500, -100, 0, 100, 500])
    assert np.array(blockruns.check_points(CP_ERRORS, 5 * PS)) / PS == pytest.approx([-50, -5, 0, 5, 50])


@pytest.mark.parametrize("errors, message", [
    ([-500, -100, 100, 500, 300], "no \\+0 ps"),
    ([-500, 0, 100, 500, 300], "no -100 ps"),
    ([-100, -50, 0, 100, 500], "beyond -\\+100"),
    ([-800, -100, 0, 100, 500], "800 ps is beyond"),
    ([-500, -100, 0, 0, 100, 500], "repeat"),
    ([-500, -100, 0, 100], "at least 5"),
    ([-500, -100, float("nan"), 100, 500], "NaN"),
])
def test_check_points_refuse_bad_errors(errors, message):
    with pytest.raises(MeasurementError, match=message):
        blockruns.check_points([error * PS for error in errors], 100 * PS)


def test_deck_orders_sweep_down_after_the_checks():
    first, second, checks = blockruns.deck_orders(blockruns.LAW_ERRORS, 100 * PS)
    assert checks == 5
    assert np.array(first[:5]) / PS == pytest.approx([-500, -100, 0, 100, 500])
    sweep = np.concatenate((first[5:], second))
    assert sweep == pytest.approx(np.sort(blockruns.LAW_ERRORS)[::-1], abs=1e-18)
    assert np.array(second) / PS == pytest.approx([-100, -150, -200, -300, -400, -500])
    # the half-step run (7 cycles at twice the cost) and the second deck share a process
    lead = blockruns.LAW_LEAD_IN
    assert abs((lead + len(first)) - (2 * (lead + 5) + lead + len(second))) <= 1
    first, second, checks = blockruns.deck_orders(CP_ERRORS, 5 * PS)
    assert np.array(first[:6]) / PS == pytest.approx([-50, -5, 0, 5, 50, 50])
    assert np.array(second) / PS == pytest.approx([-50])


def test_deck_orders_leave_the_second_deck_empty_for_a_short_law():
    errors = [ps * PS for ps in (-50, -5, 0, 5, 50)]
    first, second, checks = blockruns.deck_orders(errors, 5 * PS)
    assert len(first) == 10 and second == []


def known_charges(errors, law=KNOWN):
    return blockruns.law(law, np.asarray(errors))


@pytest.mark.parametrize("mismatch", [0.06, -0.06])
def test_law_figures_of_a_known_law(mismatch):
    law = dict(KNOWN, mismatch=mismatch)
    errors = np.array(blockruns.LAW_ERRORS)
    found = blockruns.law_figures(errors, known_charges(errors, law), 100 * PS)
    slope = KNOWN["slope"]
    assert found["slope within 100 ps"][0] == pytest.approx(slope, rel=1e-9)
    assert found["up gain beyond 100 ps"][0] == pytest.approx(slope * (1 + mismatch / 2), rel=1e-9)
    assert found["down gain beyond 100 ps"][0] == pytest.approx(slope * (1 - mismatch / 2), rel=1e-9)
    assert found["charge at +500 ps"][0] == pytest.approx(slope * 500 * PS * (1 + mismatch / 2) + 30e-18)
    assert found["charge at -100 ps"][0] == pytest.approx(-slope * 100 * PS * (1 - mismatch / 2) + 30e-18)
    assert found["charge at 0 ps"] == pytest.approx((30e-18, slope * 100 * PS), rel=1e-9)
    assert found["charge at -500 ps"][1] == pytest.approx(slope * 500 * PS, rel=1e-9)
    assert len(found) == 8


def test_law_figures_refuse_bad_input():
    errors = np.array(blockruns.LAW_ERRORS)
    with pytest.raises(MeasurementError, match="NaN"):
        blockruns.law_figures(errors, np.where(errors == 0, np.nan, known_charges(errors)), 100 * PS)
    with pytest.raises(MeasurementError, match="21 values but charges has 20"):
        blockruns.law_figures(errors, known_charges(errors)[:-1], 100 * PS)


RUNS = ("law_a", "law_half")
LOGS = ("runs/law_a/law_a.log", "runs/law_half/law_half.log")


def shifted(figures, name, share):
    moved = dict(figures)
    value, scale = moved[name]
    moved[name] = (value + share * scale, scale)
    return moved


@pytest.mark.parametrize("share", [0.004, -0.004])
def test_half_step_shifts_within_the_limit(share):
    errors = np.array(blockruns.LAW_ERRORS)
    full = blockruns.law_figures(errors, known_charges(errors), 100 * PS)
    shifts = blockruns.half_step_shifts(full, shifted(full, "charge at 0 ps", share), RUNS, LOGS)
    assert shifts["charge at 0 ps"][2] == pytest.approx(abs(share))
    assert shifts["charge at +500 ps"][2] == 0


@pytest.mark.parametrize("name, share", [("charge at 0 ps", 0.006), ("up gain beyond 100 ps", -0.006),
                                         ("down gain beyond 100 ps", 0.02)])
def test_half_step_shifts_raise_on_a_moved_figure(name, share):
    errors = np.array(blockruns.LAW_ERRORS)
    full = blockruns.law_figures(errors, known_charges(errors), 100 * PS)
    pattern = (rf"runs law_a and law_half: the {re.escape(name)} moves by {abs(share) * 100:.2f} %"
               r".*see runs/law_half/law_half\.log and runs/law_a/law_a\.log")
    with pytest.raises(SimulationError, match=pattern):
        blockruns.half_step_shifts(full, shifted(full, name, share), RUNS, LOGS)


# The limit itself, with numbers that binary floating point holds exactly
@pytest.mark.parametrize("moved, raises", [(2.0 ** -8, True), (2.0 ** -8 - 2.0 ** -20, False)])
def test_half_step_shifts_at_the_limit(moved, raises):
    full, half = {"charge at 0 ps": (0.0, 1.0)}, {"charge at 0 ps": (moved, 1.0)}
    if raises:
        with pytest.raises(SimulationError, match="moves by 0.39 %"):
            blockruns.half_step_shifts(full, half, RUNS, LOGS, limit=2.0 ** -8)
    else:
        assert blockruns.half_step_shifts(full, half, RUNS, LOGS, limit=2.0 ** -8)["charge at 0 ps"][2] == moved


def test_half_step_shifts_raise_on_nan_or_missing_figures():
    errors = np.array(blockruns.LAW_ERRORS)
    full = blockruns.law_figures(errors, known_charges(errors), 100 * PS)
    broken = dict(full, **{"slope within 100 ps": (np.nan, 1.0)})
    with pytest.raises(SimulationError, match="slope within 100 ps moves by nan"):
        blockruns.half_step_shifts(full, broken, RUNS, LOGS)
    fewer = dict(full)
    del fewer["charge at +100 ps"]
    with pytest.raises(MeasurementError, match="different figures"):
        blockruns.half_step_shifts(full, fewer, RUNS, LOGS)


def test_pump_law_on_a_known_charge_law(tmp_path, fake_runs):
    runs = fake_runs()
    errors, charges, fit = blockruns.pump_law(corner(tmp_path), tmp_path, 10, held=0.3)
    assert errors == pytest.approx(np.array(blockruns.LAW_ERRORS), abs=1e-18)
    assert charges == pytest.approx(known_charges(errors), abs=0.5e-18)
    assert fit["mismatch"] == pytest.approx(0.06, abs=2e-3)
    assert fit["step"] == blockruns.LAW_STEP
    assert set(fit["cpu"]) == {"pump_law_code10_a", "pump_law_code10_b", "pump_law_code10_half"}
    assert max(shift for _, _, shift in fit["shifts"].values()) < 1e-4
    calls = {call["name"]: call for call in runs.calls}
    assert {name: call["step"] for name, call in calls.items()} == {
        "pump_law_code10_a": 5e-12, "pump_law_code10_b": 5e-12, "pump_law_code10_half": 2.5e-12}
    assert all(call["held"] == 0.3 and call["folder"] == name for name, call in calls.items())
    assert calls["pump_law_code10_half"]["cycles"] == blockruns.LAW_LEAD_IN + 5


def test_pump_law_takes_the_sweep_and_not_the_check_cycles(tmp_path, fake_runs):
    # each cycle's charge carries 1 uA times the previous cycle's error
    fake_runs(history=1e-6)
    errors, charges, fit = blockruns.pump_law(corner(tmp_path), tmp_path, 10)
    previous = {100: 150, 0: 20, -100: -100, 500: 500, -500: -400}
    for error, before in previous.items():
        index = np.flatnonzero(np.isclose(errors, error * PS, rtol=0, atol=1e-15))[0]
        assert charges[index] == pytest.approx(known_charges([error * PS])[0] + 1e-6 * before * PS, abs=0.5e-18)


def test_pump_law_halves_the_step_once_when_a_figure_moves(tmp_path, fake_runs, capsys):
    runs = fake_runs(drift=0.006)
    errors, charges, fit = blockruns.pump_law(corner(tmp_path), tmp_path, 10)
    assert fit["step"] == 2.5e-12
    assert "charge at -500 ps moves by 0.5" in capsys.readouterr().out
    steps = [(call["name"], call["step"]) for call in runs.calls]
    assert ("pump_law_code10_half", 1.25e-12) in steps and ("pump_law_code10_a", 2.5e-12) in steps
    assert fit["shifts"]["charge at -500 ps"][2] == pytest.approx(0.003, rel=0.05)
    assert all(call["folder"] == call["name"] for call in runs.calls)


def test_pump_law_raises_when_halving_does_not_converge(tmp_path, fake_runs):
    fake_runs(drift=0.012, stubborn=True)
    with pytest.raises(SimulationError, match=r"runs pump_law_code10_a and pump_law_code10_half: the "
                                              r"charge at -500 ps moves by 1\.[12]\d %.*step2500fs/"
                                              r"pump_law_code10_half/pump_law_code10_half\.log"):
        blockruns.pump_law(corner(tmp_path), tmp_path, 10)


def test_pump_law_passes_a_drift_under_the_limit(tmp_path, fake_runs):
    fake_runs(drift=0.004)
    _, _, fit = blockruns.pump_law(corner(tmp_path), tmp_path, 10)
    assert fit["shifts"]["charge at +500 ps"][2] == pytest.approx(0.004, rel=0.05)
    assert fit["shifts"]["charge at 0 ps"][2] < 1e-4


@pytest.mark.parametrize("damage, run", [("short", "pump_law_code10_a"), ("nan", "pump_law_code10_b")])
def test_pump_law_raises_on_a_damaged_record(tmp_path, fake_runs, damage, run):
    fake_runs(damage=damage)
    with pytest.raises(SimulationError, match=rf"run {run}: .*{run}\.log"):
        blockruns.pump_law(corner(tmp_path), tmp_path, 10)


@pytest.mark.parametrize("error", [-500 * PS, 60 * PS])
def test_pump_law_raises_on_a_charge_of_the_wrong_sign(tmp_path, fake_runs, error):
    # a PFD that slipped a cycle pulses up for an early fb
    flipped = lambda errors: np.where(np.isclose(errors, error, rtol=0, atol=1e-15), -1, 1) * known_charges(errors)
    fake_runs(law=flipped)
    pattern = rf"run pump_law_code10_\w+: the charge at {re.escape(f'{error / PS:+.0f}')} ps is [-+][.\d]+ fC, of the wrong sign"
    with pytest.raises(SimulationError, match=pattern):
        blockruns.pump_law(corner(tmp_path), tmp_path, 10)


def test_pump_law_raises_on_a_wrong_phase_error(tmp_path, monkeypatch):
    def late(corner, folder, name, title, code, clocks, at_rest, stop, probes, step, held, frac=False, marks=""):
        ref, fb = clocks
        fb = np.array(fb)
        fb[5] += 3e-12
        return (*waveforms(ref, fb, []), 1.0)
    monkeypatch.setattr(blockruns, "clocks_from_two_sources", lambda ref, fb: (np.array(ref), np.array(fb)))
    monkeypatch.setattr(blockruns, "transient", late)
    with pytest.raises(SimulationError, match=r"run pump_law_code10_\w+: phase error .* cycle 5.*\.log"):
        blockruns.pump_law(corner(tmp_path), tmp_path, 10)


def steep_middle(errors):
    """45 uA, and 15 uA more within 5 ps of zero, so 60 uA there."""
    return 45e-6 * errors + 15e-6 * np.clip(errors, -5 * PS, 5 * PS)


def test_cp_gain_figures_of_a_known_law():
    points = np.array([-50, -5, 0, 5, 50]) * PS
    found = cp.gain_figures(points, steep_middle(points), 5 * PS)
    # least squares over the five points: sum(e q) / sum(e^2)
    wide = 2 * (50 * PS * steep_middle(50 * PS) + 5 * PS * steep_middle(5 * PS)) / (2 * (2500 + 25) * PS ** 2)
    assert found["gain near zero of the check points"][0] == pytest.approx(100 * 60e-6 / wide, rel=1e-9)
    assert found["slope within 5 ps"][0] == pytest.approx(60e-6, rel=1e-9)
    assert found["up gain beyond 5 ps"][0] == pytest.approx(45e-6, rel=1e-9)


@pytest.mark.parametrize("inner", [15e-6, -15e-6])
def test_cp_gain_run_on_a_known_law(tmp_path, fake_runs, inner):
    runs = fake_runs(law=lambda errors: 45e-6 * errors + inner * np.clip(errors, -5 * PS, 5 * PS))
    gain, cpu = cp.gain_near_zero(corner(tmp_path), tmp_path)
    errors = np.array(CP_ERRORS)
    charges = 45e-6 * errors + inner * np.clip(errors, -5 * PS, 5 * PS)
    inside = np.abs(errors) <= 5 * PS
    expected = 100 * np.polyfit(errors[inside], charges[inside], 1)[0] / np.polyfit(errors, charges, 1)[0]
    assert gain == pytest.approx(expected, rel=1e-4)
    assert (gain > 100) == (inner > 0)
    assert cpu == 3.0
    assert {call["name"]: call["step"] for call in runs.calls} == {"gain_a": 1.25e-12, "gain_b": 1.25e-12,
                                                                   "gain_half": 0.625e-12}
    assert all(call["held"] == 0.35 for call in runs.calls)


def test_cp_gain_run_fails_when_the_half_step_moves_a_figure(tmp_path, fake_runs):
    fake_runs(law=steep_middle, drift=0.012, beyond=0.0, stubborn=True)
    with pytest.raises(SimulationError, match=r"runs gain_a and gain_half: the charge at -50 ps moves by 1\.[12]\d %"
                                              r".*step625fs/gain_half/gain_half\.log"):
        cp.gain_near_zero(corner(tmp_path), tmp_path)


# ----------------------------------------------------------------------------
# Charge law near lock
# ----------------------------------------------------------------------------

def steep_near_lock(errors, zero=1.6 * PS):
    """31.5 uA, and 6 uA more within 5 ps of zero, as a pump whose short pulses overshoot."""
    errors = np.asarray(errors)
    return 31.5e-6 * errors + 6e-6 * np.clip(errors, -5 * PS, 5 * PS) - 37.5e-6 * zero


def least_squares(errors, charges):
    return np.polyfit(errors, charges, 1)[0]


def test_near_slope_takes_the_points_within_ten_picoseconds_of_the_zero():
    errors = np.arange(-10, 16, 5) * PS
    charges = 30e-6 * errors + 1e-6 * errors ** 2 / PS
    # zero at 0: -10 to +10 ps; zero at +6 ps: 0 to +15 ps
    assert blockruns.near_slope(errors, charges, 0.0) == pytest.approx(least_squares(errors[:5], charges[:5]))
    assert blockruns.near_slope(errors, charges, 6 * PS) == pytest.approx(least_squares(errors[2:], charges[2:]))
    assert blockruns.near_slope(errors, charges, -4 * PS) == pytest.approx(least_squares(errors[:4], charges[:4]))


@pytest.mark.parametrize("zero", [-5.5 * PS, 10.5 * PS])
def test_near_slope_refuses_a_zero_the_errors_do_not_surround(zero):
    errors = np.arange(-10, 16, 5) * PS
    with pytest.raises(MeasurementError, match="do not reach 10 ps either side"):
        blockruns.near_slope(errors, 30e-6 * errors, zero)


def test_near_slope_refuses_garbled_input():
    errors = np.arange(-10, 16, 5) * PS
    with pytest.raises(MeasurementError):
        blockruns.near_slope(errors, np.where(errors == 0, np.nan, 30e-6 * errors), 0.0)
    with pytest.raises(MeasurementError):
        blockruns.near_slope(errors, 30e-6 * errors[:-1], 0.0)


def test_near_law_on_a_known_law(tmp_path, fake_runs):
    runs = fake_runs(law=steep_near_lock)
    slope, zero, errors, charges, step = blockruns.near_law(corner(tmp_path), tmp_path, 9, 0.3302)
    assert np.array(errors) / PS == pytest.approx([-10, -5, 0, 5, 10, 15])
    assert charges == pytest.approx(steep_near_lock(errors), abs=0.5e-18)
    assert zero == pytest.approx(1.6 * PS, rel=1e-2)
    # -5 to +10 ps lie within 10 ps of the zero
    assert slope == pytest.approx(least_squares(errors[1:5], steep_near_lock(errors[1:5])), rel=1e-3)
    assert step == blockruns.NEAR_STEP == 2.5e-12
    assert {call["name"]: call["step"] for call in runs.calls} == pytest.approx({"near_law_code9_a": 2.5e-12,
                                                                                 "near_law_code9_half": 1.25e-12})
    assert all(call["held"] == 0.3302 and call["cycles"] == blockruns.LAW_LEAD_IN + 6 for call in runs.calls)


@pytest.mark.parametrize("inner", [3e-6, 12e-6])
def test_near_law_follows_the_slope_near_its_zero(tmp_path, fake_runs, inner):
    # the slope beyond 10 ps is the same, so only the inner part can move the figure
    fake_runs(law=lambda errors: 31.5e-6 * errors + inner * np.clip(errors, -10 * PS, 10 * PS) - 1e-18)
    slope = blockruns.near_law(corner(tmp_path), tmp_path, 9, 0.33)[0]
    assert slope == pytest.approx(31.5e-6 + inner, rel=1e-3)


def test_near_law_halves_the_step_when_its_slope_moves(tmp_path, fake_runs, capsys):
    runs = fake_runs(law=steep_near_lock, drift=0.012, beyond=0.0)
    slope, _, _, _, step = blockruns.near_law(corner(tmp_path), tmp_path, 9, 0.33)
    assert step == 1.25e-12
    assert "slope within 10 ps of the zero moves by 0.5" in capsys.readouterr().out
    assert ("near_law_code9_half", 0.625e-12) in [(call["name"], call["step"]) for call in runs.calls]
    assert all(call["folder"] == call["name"] for call in runs.calls)


def test_near_law_raises_when_halving_does_not_converge(tmp_path, fake_runs):
    fake_runs(law=steep_near_lock, drift=0.012, beyond=0.0, stubborn=True)
    with pytest.raises(SimulationError, match=r"runs near_law_code9_a and near_law_code9_half: the slope "
                                              r"within 10 ps of the zero moves by 1\.[12]\d %.*step1250fs/"):
        blockruns.near_law(corner(tmp_path), tmp_path, 9, 0.33)


def test_near_law_raises_on_a_falling_law(tmp_path, fake_runs):
    fake_runs(law=lambda errors: -steep_near_lock(errors))
    with pytest.raises(SimulationError, match="near_law_code9.*does not rise through zero"):
        blockruns.near_law(corner(tmp_path), tmp_path, 9, 0.33)


@pytest.mark.parametrize("zero", [-7 * PS, 12 * PS])
def test_near_law_raises_when_its_zero_lies_off_the_errors(tmp_path, fake_runs, zero):
    fake_runs(law=lambda errors: 37.5e-6 * (np.asarray(errors) - zero))
    with pytest.raises(SimulationError, match="near_law_code9.*do not reach 10 ps either side"):
        blockruns.near_law(corner(tmp_path), tmp_path, 9, 0.33)


def test_near_law_raises_on_a_damaged_record(tmp_path, fake_runs):
    fake_runs(law=steep_near_lock, damage="short")
    with pytest.raises(SimulationError, match=r"run near_law_code9_a: .*near_law_code9_a\.log"):
        blockruns.near_law(corner(tmp_path), tmp_path, 9, 0.33)


def fake_ngspice(stop_at, nan=False):
    """run_timed() writing a power-up state and a record of i(vout), v(ref) and v(fb) to `stop_at`."""
    decks = []

    def run_timed(deck, folder, name, timeout=None):
        folder = Path(folder)
        decks.append(deck)
        if name.endswith("_start"):
            nodes = ("xpfd.up_second", "xpfd.dn_second", "xpfd.reset", "xcp.gate_n", "iref_cp")
            (folder / f"{name}.ic").write_text("".join(f".ic v({node})=0.1\n" for node in nodes))
        else:
            currents = ["nan" if nan and index == 20 else "0" for index in range(50)]
            rows = [f" {moment:.12e} {current} 0 0" for moment, current in zip(np.linspace(0, stop_at, 50), currents)]
            write(folder / f"{name}.txt", [" time i(vout) v(ref) v(fb)", *rows])
        return "", 2.5
    return run_timed, decks


@pytest.mark.parametrize("stop_at, nan, message", [(9e-9, False, "the record ends at 9.000 ns, before 10.000 ns"),
                                                   (10e-9, True, "NaN")])
def test_transient_refuses_a_short_or_garbled_record(tmp_path, monkeypatch, stop_at, nan, message):
    run_timed, _ = fake_ngspice(stop_at, nan)
    monkeypatch.setattr(blockruns, "run_timed", run_timed)
    with pytest.raises(SimulationError, match=message):
        blockruns.transient(corner(tmp_path), tmp_path, "law", "law: title", 10, "", "", 10e-9,
                            ["i(vout)", "v(ref)", "v(fb)"], 1e-12, 0.3)


def test_transient_runs_at_the_step_and_output_asked(tmp_path, monkeypatch):
    run_timed, decks = fake_ngspice(10e-9)
    monkeypatch.setattr(blockruns, "run_timed", run_timed)
    time, columns, cpu = blockruns.transient(corner(tmp_path), tmp_path, "law", "law: title", 10, "", "", 10e-9,
                                             ["i(vout)", "v(ref)", "v(fb)"], 0.5e-12, 0.3)
    assert cpu == 5.0 and time[-1] == pytest.approx(10e-9)
    assert "tran 5.000e-13 1.000000e-08 0 5.000e-13" in decks[1]
    assert all("\nvout out 0 0.3\n" in deck for deck in decks)


def test_pfd_pump_deck_holds_the_output_where_asked(tmp_path):
    deck = blockruns.pfd_pump_deck(corner(tmp_path), "title", 10, "", [], held=0.3)
    assert "\nvout out 0 0.3\n" in deck
    assert f"\nvout out 0 {blockruns.HELD_OUTPUT:g}\n" in blockruns.pfd_pump_deck(corner(tmp_path), "title", 10, "", [])


@pytest.mark.parametrize("up_width, down_width", [(40e-12, 36e-12), (36e-12, 40e-12)])
def test_reset_pulse_widths(tmp_path, monkeypatch, up_width, down_width):
    rising = [blockruns.FIRST_EDGE + cycle * blockruns.PERIOD for cycle in range(blockruns.PULSE_CYCLES)]
    time, columns = waveforms(rising, rising, [])
    up = np.zeros_like(time)
    down = np.zeros_like(time)
    for cycle, moment in enumerate(rising):
        # the discarded first cycle is wider, so taking it in would show
        extra = 30e-12 if cycle == 0 else 0.0
        up[(time >= moment + 60e-12) & (time < moment + 60e-12 + up_width + extra)] = VDD
        down[(time >= moment + 60e-12) & (time < moment + 60e-12 + down_width + extra)] = VDD
    columns.update({"v(up)": up, "v(dn)": down})
    monkeypatch.setattr(blockruns, "transient", lambda *arguments: (time, columns, 1.0))
    mean, found_up, found_down = blockruns.reset_pulse(corner(tmp_path), tmp_path)
    assert found_up == pytest.approx(up_width, abs=1.5e-12)
    assert found_down == pytest.approx(down_width, abs=1.5e-12)
    assert mean == pytest.approx((up_width + down_width) / 2, abs=1.5e-12)


def test_reset_pulse_raises_without_a_down_pulse(tmp_path, monkeypatch):
    rising = [blockruns.FIRST_EDGE + cycle * blockruns.PERIOD for cycle in range(blockruns.PULSE_CYCLES)]
    time, columns = waveforms(rising, rising, [])
    up = np.zeros_like(time)
    for moment in rising:
        up[(time >= moment + 60e-12) & (time < moment + 100e-12)] = VDD
    columns.update({"v(up)": up, "v(dn)": np.zeros_like(time)})
    monkeypatch.setattr(blockruns, "transient", lambda *arguments: (time, columns, 1.0))
    with pytest.raises(SimulationError, match=r"run reset_pulse: 0 pulses .*reset_pulse\.log"):
        blockruns.reset_pulse(corner(tmp_path), tmp_path)


def test_cycle_pulses_rejects_a_pulse_that_does_not_end():
    time = np.arange(0, 8e-9, 1e-12)
    signal = np.where(time > 2e-9, VDD, 0.0)
    with pytest.raises(MeasurementError, match="does not end"):
        blockruns.cycle_pulses(time, signal, VDD / 2, [1.5e-9])


# ----------------------------------------------------------------------------
# Pump table and noise
# ----------------------------------------------------------------------------

def test_superposed_guess():
    bases = {code: {"a{tag}": 0.1 + code * 1e-3, "b{tag}": 0.5} for code in blockruns.BASE_CODES}
    bases[0]["b{tag}"] = 0.4
    guess = blockruns.superposed(bases, 0b10011)
    assert guess["a{tag}"] == pytest.approx(0.1 + 19e-3)
    assert guess["b{tag}"] == pytest.approx(0.4 + 3 * 0.1)


def fake_table_runs(currents):
    """A stand-in for run() that writes the base states and prints the given currents."""
    def fake(deck, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if name.startswith("pump_table_base"):
            code = int(name[len("pump_table_base"):])
            lines = [".ic v(vdd)=0.7", f".ic v(xcp_s0.src_p)={0.3 + code * 1e-3}", ".ic v(out_s0)=0.35"]
            (folder / f"{name}.ic").write_text("\n".join(lines) + "\n")
            return ""
        assert ".nodeset v(xcp_s0.src_p)=" in deck
        group = int(name.rsplit("_", 1)[1])
        first = group * blockruns.GROUP
        count = deck.count("let state")
        return "".join(f"state{index} = {currents[first + index]:.6e}\n" for index in range(count))
    return fake


def table_currents(bad_code=None):
    values = []
    for code, up in blockruns.table_states():
        amount = 20e-6 + 2.5e-6 * code
        if code == bad_code and up:
            amount = -amount
        values.append(amount if up else -amount * 1.01)
    return values


def test_pump_table_orders_every_code(tmp_path, monkeypatch):
    monkeypatch.setattr(blockruns, "run", fake_table_runs(table_currents()))
    table = blockruns.pump_table(corner(tmp_path), tmp_path)
    assert sorted(table) == list(range(32))
    assert table[0] == pytest.approx((20e-6, 20.2e-6))
    assert table[31] == pytest.approx((97.5e-6, 98.475e-6))


def test_pump_table_solves_a_failed_base_again(tmp_path, monkeypatch):
    fake = fake_table_runs(table_currents())
    tried = []

    def first_fails(deck, folder, name):
        tried.append(name)
        if name == "pump_table_base4":
            raise SimulationError("run pump_table_base4 failed (Timestep too small)")
        if name.startswith("pump_table_base4_retry"):
            assert f".options {blockruns.pump.FALLBACKS[0]}" in deck
            name = "pump_table_base4"
            fake(deck, folder, name)
            (Path(folder) / "pump_table_base4.ic").rename(Path(folder) / "pump_table_base4_retry1.ic")
            return ""
        return fake(deck, folder, name)

    monkeypatch.setattr(blockruns, "run", first_fails)
    table = blockruns.pump_table(corner(tmp_path), tmp_path)
    assert "pump_table_base4_retry1" in tried and len(table) == 32


def test_pump_table_raises_on_a_wrong_branch(tmp_path, monkeypatch):
    monkeypatch.setattr(blockruns, "run", fake_table_runs(table_currents(bad_code=13)))
    with pytest.raises(SimulationError, match="code 13"):
        blockruns.pump_table(corner(tmp_path), tmp_path)


def test_pump_table_raises_on_a_missing_current(tmp_path, monkeypatch):
    values = table_currents()
    fake = fake_table_runs(values)

    def short(deck, folder, name):
        text = fake(deck, folder, name)
        return text.replace("state2 =", "state2 is")

    monkeypatch.setattr(blockruns, "run", short)
    with pytest.raises(SimulationError, match=r"run pump_table_0: no current printed for states \[2\]"):
        blockruns.pump_table(corner(tmp_path), tmp_path)


def test_pump_noise_needs_the_sparse_solver(tmp_path, monkeypatch):
    freq = blockruns.sweep_points(1e4, 1e9, 20)

    def fake(deck, folder, name):
        assert "sparse" in deck.split(".options", 1)[1].splitlines()[0]
        write(Path(folder) / f"{name}.txt", [" frequency onoise_spectrum"] + [f" {f:.6e} 1e-12" for f in freq])
        return "Using KLU as Direct Linear Solver\n"

    monkeypatch.setattr(blockruns, "run", fake)
    with pytest.raises(SimulationError, match=r"run pump_noise_code10: .*Sparse"):
        blockruns.pump_noise(corner(tmp_path), tmp_path, 10)


def test_filter_transfer_names_its_run_on_a_garbled_file(tmp_path, monkeypatch):
    def fake(deck, folder, name):
        write(Path(folder) / f"{name}.txt", [" frequency v(vctrl) v(vctrl)", " 1e3 1 2"])
        return ""

    monkeypatch.setattr(blockruns, "run", fake)
    with pytest.raises(SimulationError, match=r"run filter_ac: .*filter_ac\.log"):
        blockruns.filter_transfer(corner(tmp_path), tmp_path)


# ----------------------------------------------------------------------------
# ngspice runs at the typical corner
# ----------------------------------------------------------------------------

def typical(folder, netlist):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT must be set for the ngspice runs"
    header = (f".include {pdk}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n"
              ".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=1.5e-16\n")
    return corner(folder, netlist, header)


def test_filter_transfer_matches_the_network(tmp_path):
    place = typical(tmp_path, (ROOT / "blocks" / "lpf.spice").read_text())
    freq, z = blockruns.filter_transfer(place, tmp_path / "run")
    network = blockruns.network_impedance(freq)
    above = freq >= 1e4
    assert np.max(np.abs(z[above] / network[above] - 1)) < 0.02
    # the open switches and rshunt leave a leak of 10 to 100 MOhm at 1 kHz
    assert 0.05 < np.degrees(np.angle(z[0] / network[0])) < 5


def test_filter_transfer_reads_the_filter_from_the_netlist(tmp_path):
    # Deliberate test fault: C2 and C3 swapped in a copy of the filter.
    text = (ROOT / "blocks" / "lpf.spice").read_text()
    assert "{4p*cscale}" in text and "{0.6p*cscale}" in text
    swapped = text.replace("{4p*cscale}", "{C2SWAP}").replace("{0.6p*cscale}", "{4p*cscale}")
    swapped = swapped.replace("{C2SWAP}", "{0.6p*cscale}")
    place = typical(tmp_path, swapped)
    freq, z = blockruns.filter_transfer(place, tmp_path / "run")
    network = blockruns.network_impedance(freq)
    assert np.max(np.abs(z / network - 1)) > 0.5


def test_noise_scale_with_a_resistor(tmp_path):
    # the measurement lines of the pump noise run, around 1 kOhm alone:
    # 4 k T / R single-sided at 25 C
    place = typical(tmp_path, "* no block\n")
    deck = "\n".join(["* noise scale check", f".include {place.header}", ".options sparse",
                      "rload out 0 1k", *blockruns.noise_measurement("scale"), ".end", ""])
    text = run(deck, tmp_path, "scale")
    assert blockruns.SPARSE_BANNER in text
    freq, power = blockruns.read_noise(tmp_path / "scale.txt")
    assert power == pytest.approx(4 * 1.380649e-23 * 298.15 / 1e3, rel=1e-3)


def test_law_edges_take_the_errors_from_the_centre():
    ref, fb, cycle_errors, chosen = blockruns.law_edges((-20e-12, 40e-12), lead_in=2, centre=500e-12)
    assert np.allclose((fb - ref) / PS, [480, 480, 480, 540])
    assert np.allclose(cycle_errors / PS, [480, 480, 480, 540])
    assert list(chosen) == [2, 3]


def test_fractional_law_judges_the_sign_from_its_centre(tmp_path, fake_runs):
    # a law whose charge is nil 500 ps late, as the offset makes it
    runs = fake_runs(law=lambda errors: 45e-6 * (errors - 500 * PS))
    errors, charges, fit = blockruns.pump_law(corner(tmp_path), tmp_path, 10, frac=True, centre=500 * PS)
    assert fit["centre"] == pytest.approx(500 * PS, abs=1e-18)
    assert np.allclose(charges, 45e-6 * errors, rtol=1e-3, atol=1e-18)
    assert all(call["name"].startswith("pump_law_code10_frac") for call in runs.calls)


def test_fractional_law_takes_its_centre_to_the_law_grid(tmp_path, fake_runs):
    fake_runs(law=lambda errors: 45e-6 * (errors - 516 * PS))
    errors, charges, fit = blockruns.pump_law(corner(tmp_path), tmp_path, 10, frac=True, centre=511.3 * PS)
    assert fit["centre"] == pytest.approx(520 * PS, abs=1e-18)
    assert np.allclose(charges, 45e-6 * (errors + 4 * PS), rtol=1e-3, atol=1e-18)


# ----------------------------------------------------------------------------
# Time marks
# ----------------------------------------------------------------------------

def mark_corners(text):
    assert text.startswith("vmarks marks 0 pwl(0 0 ") and text.endswith(")\n")
    values = text[len("vmarks marks 0 pwl("):-2].split()
    assert set(values[1::2]) == {"0"}
    return np.array([float(value) for value in values[2::2]])      # after the corner at zero time


def test_time_marks_cover_each_window_at_the_spacing():
    corners = mark_corners(blockruns.time_marks([2e-9], [4e-9], 2.5 * PS))
    rising = corners[(corners > 1e-9) & (corners < 3e-9)]
    falling = corners[corners > 3e-9]
    assert rising[0] == pytest.approx(2e-9 - blockruns.MARK_BEFORE)
    assert rising[-1] == pytest.approx(2e-9 + blockruns.MARK_RISING)
    assert falling[0] == pytest.approx(4e-9 - blockruns.MARK_BEFORE)
    assert falling[-1] == pytest.approx(4e-9 + blockruns.MARK_FALLING)
    assert np.diff(rising) == pytest.approx(2.5 * PS) and np.diff(falling) == pytest.approx(2.5 * PS)
    # halving the spacing doubles the corners of a window
    finer = mark_corners(blockruns.time_marks([2e-9], [4e-9], 1.25 * PS))
    assert finer.size == 2 * corners.size - 2


def test_time_marks_merge_overlapping_windows_in_either_order():
    # an fb edge 100 ps after ref lies inside ref's window
    for rising in ([2e-9, 2.1e-9], [2.1e-9, 2e-9]):
        corners = mark_corners(blockruns.time_marks(rising, [], 5 * PS))
        assert np.all(np.diff(corners) > 0)
        assert np.diff(corners) == pytest.approx(5 * PS)
        assert corners[0] == pytest.approx(2e-9 - blockruns.MARK_BEFORE)
        assert corners[-1] == pytest.approx(2.1e-9 + blockruns.MARK_RISING)


@pytest.mark.parametrize("spacing", [0.0, -1e-12, float("nan")])
def test_time_marks_refuse_a_spacing_that_is_not_positive(spacing):
    with pytest.raises(ValueError, match="must be positive"):
        blockruns.time_marks([2e-9], [4e-9], spacing)


def test_law_deck_marks_every_clock_edge(tmp_path, monkeypatch):
    seen = {}

    def record(corner, folder, name, title, code, clocks, at_rest, stop, probes, step, held, frac=False, marks=""):
        seen.update(step=step, marks=marks, title=title)
        raise SimulationError("recorded")
    monkeypatch.setattr(blockruns, "transient", record)
    with pytest.raises(SimulationError, match="recorded"):
        blockruns.law_deck(corner(tmp_path), tmp_path, "law", 10, (-300 * PS, 300 * PS), 0.35, 2.5 * PS)
    ref, fb, _, _ = blockruns.law_edges((-300 * PS, 300 * PS))
    corners = mark_corners(seen["marks"])
    for edge in np.concatenate((ref, fb)):
        assert np.any(np.isclose(corners, edge - blockruns.MARK_BEFORE, rtol=0, atol=1e-16))
        assert np.any(np.isclose(corners, edge + blockruns.PERIOD / 2 + blockruns.MARK_FALLING, rtol=0, atol=1e-16))
    assert seen["step"] == pytest.approx(blockruns.MARK_COARSE * 2.5 * PS)
    assert "time marks every 2.5 ps" in seen["title"]
