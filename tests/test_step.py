# ============================================================================
# test_step.py    frequency step bench: ring edit, responses and failures
# ============================================================================

import os
import re
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import loop, step
from model import pll, ringmodel, trim
from sim import blockruns, charge, measure, tuning
from model.sequence import EDGE, PERIOD, REF_DELAY
from sim.spice import OPTIONS, Corner, read_ic, run

VOLTS   = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
HERTZ   = 5.8e9 + 2.6e9 * (np.array(VOLTS) - 0.2)
LEVELS  = 0.152 + 1.525e-3 * np.arange(256)
DIVIDER = ringmodel.DividerFit(40e-12, 20e-12, "test")
PORTS = {
    "bias": "vdd vss iref_cp iref_dac",
    "vset": "vdd vss code7 code6 code5 code4 code3 code2 code1 code0 iref_dac out",
    "cp":   "vdd vss en frac up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref out",
    "lpf":  "vdd vss in out preset presetb vset",
    "pfd":  "vdd vss rst frac ref fb up upb dn dnb near",
}


def curve():
    return trim.TuningCurve(20, VOLTS, HERTZ)


def setting():
    chosen = trim.measured_setting([curve()], 6.0e9, 24, LEVELS, {code: 21e-6 + 2.6e-6 * code for code in range(32)})
    return trim.Setting(chosen.band, chosen.target, chosen.division, chosen.voltage, chosen.kvco, chosen.preset,
                        chosen.preset_level, chosen.preset, chosen.preset_level, chosen.pump, chosen.current)


def phase_loop(icp=48e-6):
    """The design's filter, measured on the AC run's grid."""
    freq = blockruns.sweep_points(blockruns.AC_START, blockruns.AC_STOP, blockruns.AC_DECADE)
    z = pll.filter_impedance(freq, blockruns.R1, blockruns.C1, blockruns.C2, blockruns.R3, blockruns.C3)
    return pll.Loop(icp, 2.6e9, 24, pll.MeasuredImpedance(freq, z))


def netlist():
    return "\n".join(f".subckt {cell} {names}\n.ends {cell}" for cell, names in PORTS.items()) + "\n"


def ring_text(sequence=None):
    sequence = sequence or step.step_sequence()
    return ringmodel.subcircuit("ringdiv", ringmodel.fit_ring(curve()), DIVIDER, 6e9, 13e-9,
                                loop.INTEGER.divisions(sequence.cycles + 10))


# ----------------------------------------------------------------------------
# Ring edit
# ----------------------------------------------------------------------------

def test_step_is_added_to_the_ring_current_in_gigahertz():
    text = ring_text()
    stepped = step.step_ring(text, 20e6, 217.01e-9)
    before, after = text.splitlines(), stepped.splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(changed) == 1
    old, new = changed[0]
    assert old.startswith("Bdev vss dx I = ")
    assert new == old + " + 0.02 * (time > 2.1701e-07 ? 1 : 0) * (time > {tstart} ? 1 : 0)"


def test_supply_ramp_leaves_the_stepped_ring_unmoved(tmp_path):
    # the ramp that stands in for a failed operating point runs past the step
    sequence = step.step_sequence()
    body = "\n".join(["stepped ring under the supply ramp", ".param vdd=0.7", f".options {OPTIONS}",
                      "Vvdd vdd 0 {vdd}",
                      "Vvss vss 0 0", "Vctrl vctrl 0 0.2769",
                      step.step_ring(ring_text(), 20e6, sequence.step_time),
                      "Xringdiv vctrl div vss ringdiv", ""])
    ramp = loop.supply_ramp(body, 20e-9)
    control = [".control", "tran 100p 600n 0 1n uic", "wrnodev ramp.ic", ".endc", ".end"]
    run(ramp + "\n".join(control) + "\n", tmp_path, "ramp")
    assert abs(read_ic(tmp_path / "ramp.ic")["xringdiv.dx"]) < 1e-6


def test_negative_step_keeps_its_sign():
    stepped = step.step_ring(ring_text(), -35e6, 1e-7)
    assert re.search(r"(?m)^Bdev .* \+ -0\.035 \* \(time > 1e-07 \? 1 : 0\) \* \(time > \{tstart\} \? 1 : 0\)$",
                     stepped)


@pytest.mark.parametrize("edit, count", [
    (lambda text: re.sub(r"(?m)^Bdev.*\n", "", text), 0),
    (lambda text: text.replace("Bdev vss dx I =", "Bdev vss dx V ="), 0),
    (lambda text: text.replace("Bdev vss dx I =", "Bdev dx vss I ="), 0),
    (lambda text: re.sub(r"(?m)^(Bdev.*)$", r"\1\n\1", text), 2),
])
def test_ring_without_exactly_one_current_line_fails(edit, count):
    with pytest.raises(step.StepError, match=f"holds {count} Bdev current lines"):
        step.step_ring(edit(ring_text()), 20e6, 1e-7)


def test_deck_steps_the_ring_and_starts_with_the_pump_on():
    sequence = step.step_sequence()
    corner = Corner("typical", 0.7, 25, Path("header.spice"), Path("cells.spice"), Path("."))
    body = step.step_body(corner, netlist(), setting(), ringmodel.fit_ring(curve()), DIVIDER, sequence,
                          loop.INTEGER.divisions(sequence.cycles + 10))
    terms = re.findall(r"(?m)^Bdev .* \+ (\S+) \* \(time > (\S+) \? 1 : 0\) \* \(time > \{tstart\} \? 1 : 0\)$", body)
    assert len(terms) == 1
    assert float(terms[0][0]) == pytest.approx(0.02)
    assert float(terms[0][1]) == pytest.approx(sequence.step_time, abs=1e-15)
    assert re.search(r"(?m)^Ven en_src 0 0$", body)
    assert not re.search(r"(?m)^Vcode\d \S+ 0 pwl", body)


def test_deck_without_the_ring_model_as_given_fails(monkeypatch):
    sequence = step.step_sequence()
    corner = Corner("typical", 0.7, 25, Path("header.spice"), Path("cells.spice"), Path("."))
    original = loop.settling_body
    monkeypatch.setattr(loop, "settling_body",
                        lambda *args: original(*args).replace("Cdev dx vss 1n", "Cdev dx vss 2n"))
    with pytest.raises(step.StepError, match="0 copies of the ring model"):
        step.step_body(corner, netlist(), setting(), ringmodel.fit_ring(curve()), DIVIDER, sequence,
                       loop.INTEGER.divisions(sequence.cycles + 10))


@pytest.mark.parametrize("settle, window", [(9, 250), (50, 9)])
def test_too_few_cycles_around_the_step_are_refused(settle, window):
    with pytest.raises(ValueError, match="10 cycles or more"):
        step.step_sequence(settle, window)


def test_step_follows_the_settle_cycles():
    sequence = step.step_sequence(settle=50, window=250)
    assert sequence.step_index == sequence.first_index + 50
    assert sequence.step_time == pytest.approx(REF_DELAY + EDGE / 2 + sequence.step_index * PERIOD)
    assert sequence.stop == pytest.approx(sequence.reference_edge(sequence.step_index + 250) + 0.2e-9)
    assert sequence.first_feedback == pytest.approx(sequence.reference_edge(sequence.first_index))


# ----------------------------------------------------------------------------
# Cycle means and the figure
# ----------------------------------------------------------------------------

def test_cycle_means_of_a_ramp_between_samples():
    time = np.linspace(0, 10, 101)
    means = step.cycle_means(time, 3 * time + 1, [0.05, 2.0, 5.33])
    assert means == pytest.approx([3 * 1.025 + 1, 3 * 3.665 + 1], rel=1e-12)


def test_cycle_means_of_a_step_inside_a_cycle():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 4.0])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    # a quarter of the first cycle at 0 and three quarters at 2, then all at 2
    assert step.cycle_means(time, values, [0.0, 4.0 / 3, 4.0]) == pytest.approx([0.5, 2.0], abs=1e-8)


@pytest.mark.parametrize("boundaries, named", [([-1.0, 2.0], "spans"), ([1.0, 11.0], "spans"),
                                               ([3.0, 2.0], "must rise"), ([1.0], "at least 2")])
def test_cycle_means_refuse_boundaries_outside_or_out_of_order(boundaries, named):
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasurementError, match=named):
        step.cycle_means(time, time, boundaries)


def test_cycle_means_refuse_a_garbled_record():
    time = np.linspace(0, 10, 11)
    values = time.copy()
    values[4] = np.nan
    with pytest.raises(measure.MeasurementError, match="NaN"):
        step.cycle_means(time, values, [1.0, 2.0])
    with pytest.raises(measure.MeasurementError, match="pair up"):
        step.cycle_means(time, time[:-1], [1.0, 2.0])


def responses(first, second):
    """A decaying step response and a copy with two unequal differences at cycles 37 and 120."""
    cycles = np.arange(250)
    spice = 20e6 * np.exp(-cycles / 30.0) * np.cos(cycles / 25.0)
    model = spice.copy()
    model[37] += first
    model[120] -= second
    return spice, model


@pytest.mark.parametrize("first, second, worst, cycle", [(3e6, 2e6, 15.0, 37), (2e6, 3e6, 15.0, 120)])
def test_figure_is_the_worst_difference_in_either_order(first, second, worst, cycle):
    spice, model = responses(first, second)
    assert step.model_error_pct(spice, model, 20e6) == pytest.approx((worst, cycle))
    assert step.model_error_pct(model, spice, 20e6) == pytest.approx((worst, cycle))
    assert step.model_error_pct(spice, model, -20e6) == pytest.approx((worst, cycle))


@pytest.mark.parametrize("spice, model, hertz, named", [
    (np.zeros(10), np.zeros(9), 20e6, "10 cycles and the model 9"),
    (np.array([0.0, np.nan]), np.zeros(2), 20e6, "NaN"),
    (np.zeros(3), np.zeros(3), 0.0, "not zero"),
    (np.zeros(0), np.zeros(0), 20e6, "at least 1"),
])
def test_figure_refuses_unequal_or_garbled_responses(spice, model, hertz, named):
    with pytest.raises(measure.MeasurementError, match=named):
        step.model_error_pct(spice, model, hertz)


# ----------------------------------------------------------------------------
# Records with known responses
# ----------------------------------------------------------------------------

def write_record(path, sequence, deviation, target=6e9, hertz=20e6, dx_step=True, cut=None, garble=None):
    """A wrdata file of the stepped deck whose cycle deviations (Hz, from the first fb edge's cycle) are given.

    The ring monitor holds one value a cycle, without the step, and dx
    integrates the deviation with the step unless `dx_step` is False.
    """
    cycles = np.arange(sequence.step_index + sequence.window + 1)
    full = np.zeros(cycles.size)
    full[sequence.first_index:sequence.first_index + len(deviation)] = deviation
    stepped = hertz * (cycles >= sequence.step_index)
    monitor = (target + full - stepped) / 1e9
    ring = full if dx_step else full - stepped
    inner = 1e-12
    starts = sequence.reference_edge(cycles)
    time = np.concatenate(([0.0], np.ravel(np.column_stack((starts + inner, starts + PERIOD - inner))),
                           [sequence.stop]))
    freq = np.concatenate(([monitor[0]], np.repeat(monitor, 2), [monitor[-1]]))
    dx = np.interp(time, np.append(starts, starts[-1] + PERIOD), np.concatenate(([0.0], np.cumsum(ring) * PERIOD)))
    dense = np.arange(0, sequence.stop, 10e-12)
    freq = np.interp(dense, time, freq)
    dx = np.interp(dense, time, dx)
    time = dense
    start = REF_DELAY + EDGE / 2

    def square(lag):
        phase = np.mod((time - start - lag) / PERIOD + 0.25, 1.0)
        return 0.35 * (1 + np.tanh(12 * np.sin(2 * np.pi * (phase - 0.25))))

    vctrl = np.full(time.size, setting().preset_level)
    columns = np.column_stack([time, square(0.0), square(20e-12), vctrl, vctrl, vctrl, 0 * time, 0 * time,
                               freq, dx])
    if cut is not None:
        columns = columns[time < cut]
    lines = [" ".join(f"{value:.12e}" for value in row) for row in columns]
    if garble == "short_row":
        lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:-1])
    elif garble == "nan":
        words = lines[len(lines) // 2].split()
        words[8] = "nan"
        lines[len(lines) // 2] = " ".join(words)
    Path(path).write_text("time " + " ".join(step.COLUMNS) + "\n" + "\n".join(lines) + "\n")


def known(sequence, hertz=20e6):
    cycles = np.arange(sequence.step_index + sequence.window - sequence.first_index)
    after = cycles - sequence.settle
    return np.where(after >= 0, hertz * np.exp(-np.clip(after, 0, None) / 20.0) * np.cos(after / 15.0),
                    0.3e6 * np.exp(-cycles / 40.0))


def test_spice_response_reads_the_cycle_deviations(tmp_path):
    sequence = step.step_sequence(settle=20, window=60)
    deviation = known(sequence)
    write_record(tmp_path / "step.txt", sequence, deviation)
    time, waves = step.read_table(tmp_path / "step.txt", step.COLUMNS)
    found = step.spice_response(time, waves, sequence, 6e9)
    assert found == pytest.approx(deviation, abs=2e3)


def test_spice_response_fails_when_the_step_missed_the_ring(tmp_path):
    sequence = step.step_sequence(settle=20, window=60)
    write_record(tmp_path / "step.txt", sequence, known(sequence), dx_step=False)
    time, waves = step.read_table(tmp_path / "step.txt", step.COLUMNS)
    with pytest.raises(measure.MeasurementError, match="phase and its frequency monitor differ"):
        step.spice_response(time, waves, sequence, 6e9)


def test_model_response_is_the_loops_step_response_from_the_step():
    sequence = step.step_sequence(settle=20, window=60)
    response, preset = step.model_response(phase_loop(), sequence, 0.0)
    assert response.size == sequence.settle + sequence.window
    assert not np.any(preset) and not np.any(response[:sequence.settle])
    expected = 20e6 * pll.vco_step_means(phase_loop(), np.arange(61) * PERIOD)
    assert response[sequence.settle:] == pytest.approx(expected, rel=1e-9, abs=1e-3)
    # the whole step shows in its first cycle and the loop pulls it back
    assert response[sequence.settle] == pytest.approx(20e6, rel=0.01)
    assert abs(response[-1]) < 0.15 * 20e6


def test_preset_error_adds_its_own_step_at_the_first_fb_edge():
    sequence = step.step_sequence(settle=20, window=60)
    alone, _ = step.model_response(phase_loop(), sequence, 0.0)
    both, preset = step.model_response(phase_loop(), sequence, -3e6)
    expected = -3e6 * pll.vco_step_means(phase_loop(), np.arange(81) * PERIOD)
    assert preset == pytest.approx(expected, rel=1e-9, abs=1e-3)
    assert both == pytest.approx(alone + preset, rel=1e-9, abs=1e-3)
    assert preset[0] == pytest.approx(-3e6, rel=0.01)


def test_figure_reads_a_known_error_of_the_model():
    sequence = step.step_sequence()
    model, _ = step.model_response(phase_loop(), sequence, 1e6)
    error = 20e6 * 0.07 * np.exp(-((np.arange(model.size) - sequence.settle - 30) / 8.0) ** 2)
    figure, worst = step.model_error_pct(model[sequence.settle:] + error[sequence.settle:], model[sequence.settle:],
                                         20e6)
    assert figure == pytest.approx(7.0, rel=1e-9)
    assert worst == 30
    # a model with twice the pump current reads far off the same run
    doubled, _ = step.model_response(phase_loop(96e-6), sequence, 1e6)
    assert step.model_error_pct(model[sequence.settle:], doubled[sequence.settle:], 20e6)[0] > 10


# ----------------------------------------------------------------------------
# Loop inputs
# ----------------------------------------------------------------------------

LAW_SLOPE = 47e-6     # A


def fake_inputs(monkeypatch, calls, skew=0.0):
    """blockruns and tuning stand-ins whose law rises LAW_SLOPE near zero and steeper beyond 40 ps."""
    def filter_transfer(corner, folder):
        calls.append(("filter", Path(folder).name))
        freq = blockruns.sweep_points(blockruns.AC_START, blockruns.AC_STOP, blockruns.AC_DECADE)
        return freq, pll.filter_impedance(freq, blockruns.R1, blockruns.C1, blockruns.C2, blockruns.R3, blockruns.C3)

    def pump_law(corner, folder, code, held, *, errors):
        calls.append(("law", code, tuple(errors), held))
        errors = np.array(errors)
        beyond = np.clip(np.abs(errors) - 40e-12, 0, None) * np.sign(errors)
        return errors, LAW_SLOPE * errors + 20e-6 * beyond + skew * errors ** 2, {}

    def sweep(corner, levels, folder, processes):
        calls.append(("sweep", dict(levels), processes))
        (band, volts), = levels.items()
        return {band: tuning.Curve(band, tuple(volts), tuple(5.9e9 + 2.1e9 * (np.array(volts) - 0.3)), (0, 0))}

    monkeypatch.setattr(blockruns, "filter_transfer", filter_transfer)
    monkeypatch.setattr(blockruns, "pump_law", pump_law)
    monkeypatch.setattr(tuning, "sweep", sweep)


def test_loop_is_built_from_its_measured_inputs(monkeypatch, tmp_path):
    calls = []
    fake_inputs(monkeypatch, calls)
    chosen = setting()
    inputs = step.measure_loop(None, tmp_path, chosen)
    assert inputs.model.icp == pytest.approx(LAW_SLOPE, rel=1e-9)
    assert inputs.model.kvco == pytest.approx(2.1e9, rel=1e-9)
    assert inputs.model.division == 24
    freq = np.array([1e5, 1e6, 1e7])
    assert inputs.model.impedance(freq) == pytest.approx(blockruns.network_impedance(freq), rel=1e-6)
    law = [call for call in calls if call[0] == "law"]
    assert len(law) == 1 and law[0][1] == chosen.pump and law[0][3] == chosen.voltage
    assert max(abs(error) for error in law[0][2]) == pytest.approx(200e-12)
    assert inputs.held == chosen.voltage
    sweep = [call for call in calls if call[0] == "sweep"]
    levels = [pytest.approx(chosen.voltage - 0.01), pytest.approx(chosen.voltage + 0.01)]
    assert sweep == [("sweep", {chosen.band: levels}, 1)]


def test_law_slope_is_read_near_zero_only(monkeypatch, tmp_path):
    calls = []
    fake_inputs(monkeypatch, calls, skew=1e5)
    inputs = step.measure_loop(None, tmp_path, setting())
    errors, charges = np.array(inputs.errors), np.array(inputs.charges)
    assert inputs.model.icp == pytest.approx(charge.local_slope(errors, charges, 40e-12), rel=1e-12)
    assert inputs.model.icp == pytest.approx(LAW_SLOPE, rel=1e-6)


# ----------------------------------------------------------------------------
# Bench runs with ngspice faked
# ----------------------------------------------------------------------------

# Stands in for ngspice: writes the node voltages of an op deck and, for
# the stepped deck, copies the record named by FAKE_RECORD, then prints the
# log that FAKE_LOG names (or a clean one).
FAKE = """#!{python}
import os, re, shutil, sys
deck = open(sys.argv[-1]).read()
found = re.search(r"(?m)^wrnodev (\\S+)", deck)
if found:
    open(found.group(1), "w").write(".ic v(vctrl) = 0.28\\n.ic v(xringdiv.dx) = 0\\n.ic v(xringdiv.p) = -1\\n")
    print("op done")
    sys.exit(0)
found = re.search(r"(?m)^wrdata (\\S+)", deck)
if os.path.exists(os.environ.get("FAKE_RECORD", "")):
    shutil.copy(os.environ["FAKE_RECORD"], found.group(1))
print(open(os.environ["FAKE_LOG"]).read() if os.environ.get("FAKE_LOG") else "run done")
"""

ARGUMENTS = ["--settle", "20", "--window", "60"]


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The step bench with ngspice faked and the block measurements given."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text(netlist())
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in dict(CORNER="typical", VDD="0.7", TEMP="25", HEADER=tmp_path / "header.spice",
                            NETLIST=tmp_path / "cells.spice", DIR=folder).items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(step, "measure_blocks", lambda corner, where, clock: (curve(), DIVIDER, setting()))
    errors = tuple(blockruns.LAW_ERRORS)
    inputs = step.LoopInputs(phase_loop(), errors, tuple(48e-6 * np.array(errors)), 0.35,
                             tuning.Curve(setting().band, (0.29, 0.31), (5.97e9, 6.02e9), (0, 0)), 1.0)
    monkeypatch.setattr(step, "measure_loop", lambda corner, where, chosen: inputs)

    sequence = step.step_sequence(settle=20, window=60)
    initial = ringmodel.fit_ring(curve()).frequency(setting().preset_level) - 6e9
    model, _ = step.model_response(phase_loop(), sequence, initial)

    def start(deviation=None, log=None, **shape):
        if log is not None:
            monkeypatch.setenv("FAKE_LOG", str(log))
        path = tmp_path / "record.txt"
        write_record(path, sequence, model if deviation is None else deviation, **shape)
        monkeypatch.setenv("FAKE_RECORD", str(path))
        return step.main(ARGUMENTS)

    return start, model, sequence, folder / "step"


def figures(text):
    return re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text)


def test_run_that_matches_the_model_prints_a_small_figure(bench, capsys):
    start, _, _, _ = bench
    assert start() == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert [name for name, _ in found] == ["preset_gap_mv", "model_error_pct"]
    assert float(found[1][1]) < 0.1
    assert "behavioural ring and dividers" in out and "phase-domain loop model" in out
    assert "settling run response (MHz" in out and "model response (MHz" in out
    assert "with the deck ring's own gain at the lock voltage, 2.600 GHz/V" in out


def test_run_with_twice_the_response_prints_its_difference(bench, capsys):
    start, model, sequence, _ = bench
    doubled = model.copy()
    doubled[sequence.settle:] *= 2
    assert start(doubled) == 0
    found = figures(capsys.readouterr().out)
    expected = 100 * np.max(np.abs(model[sequence.settle:])) / 20e6
    assert float(found[1][1]) == pytest.approx(expected, abs=0.1)


def test_timestep_too_small_with_exit_zero_prints_nothing(bench, capsys, tmp_path):
    start, _, _, folder = bench
    log = tmp_path / "aborted.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 4.1e-07, timestep = 1.25e-20: trouble with node\n"
                   "tran simulation(s) aborted\n")
    assert start(log=log) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert str(folder / "step_settle.log") in captured.err


@pytest.mark.parametrize("garble, named", [("short_row", "garbled"), ("nan", "garbled")])
def test_garbled_record_prints_nothing(bench, capsys, garble, named):
    start, _, _, folder = bench
    assert start(garble=garble) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert named in captured.err and "step_settle.log" in captured.err


def test_record_that_stops_before_the_window_ends_prints_nothing(bench, capsys):
    start, _, sequence, _ = bench
    assert start(cut=sequence.step_time + 20 * PERIOD) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "record spans" in captured.err and "step_settle.log" in captured.err


def test_step_missing_from_the_ring_prints_nothing(bench, capsys):
    start, _, _, _ = bench
    assert start(dx_step=False) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "frequency monitor differ" in captured.err


def test_aborted_run_prints_nothing(bench, capsys, tmp_path):
    start, _, _, folder = bench
    log = tmp_path / "aborted.log"
    log.write_text("Warning: singular matrix\ntran simulation(s) aborted\n")
    assert start(log=log) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "aborted" in captured.err and str(folder / "step_settle.log") in captured.err


def test_run_that_writes_no_record_prints_nothing(bench, capsys, monkeypatch):
    start, _, _, _ = bench
    monkeypatch.setattr(sys.modules[__name__], "write_record", lambda *args, **kwargs: None)
    assert start() == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "step.txt" in captured.err and "step_settle.log" in captured.err


def test_record_without_the_ring_phase_prints_nothing(bench, capsys, monkeypatch):
    start, _, _, _ = bench
    writer = write_record

    def without_phase(path, *args, **kwargs):
        writer(path, *args, **kwargs)
        lines = Path(path).read_text().splitlines()
        Path(path).write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")

    monkeypatch.setattr(sys.modules[__name__], "write_record", without_phase)
    assert start() == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "v(xringdiv.dx)" in captured.err and "step_settle.log" in captured.err


def test_failed_loop_input_prints_nothing(bench, capsys, monkeypatch):
    start, _, _, _ = bench

    def failed(corner, folder, chosen):
        raise step.SimulationError(f"run pump_law_code{chosen.pump} failed (Timestep too small); "
                                   f"see {folder}/law/pump_law_code{chosen.pump}.log")

    monkeypatch.setattr(step, "measure_loop", failed)
    assert start() == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "pump_law_code" in captured.err and "Timestep too small" in captured.err


def test_segment_gain_is_the_slope_around_the_voltage():
    ring = ringmodel.fit_ring(trim.TuningCurve(20, (0.2, 0.3, 0.4), (5.8e9, 6.1e9, 6.2e9)))
    assert step.segment_gain(ring, 0.25) == pytest.approx(3e9)
    assert step.segment_gain(ring, 0.35) == pytest.approx(1e9)
    assert step.segment_gain(ring, 0.12) == pytest.approx(3e9)
