# ============================================================================
# test_loop.py    settling benches: timing, deck, early stop and failures
# ============================================================================

import dataclasses
import os
import re
import stat
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from benches import loop
from model import ringmodel, trim
from model.sequence import EDGE, PERIOD, PHASE_ERROR, REF_DELAY, Sequence
from sim.measure import MeasurementError
from sim.spice import OPTIONS, Corner, read_table, run

CASES = Path(__file__).parent / "cases"
VOLTS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
PORTS = {
    "bias": "vdd vss iref_cp iref_dac",
    "vset": "vdd vss code7 code6 code5 code4 code3 code2 code1 code0 iref_dac out",
    "cp":   "vdd vss en frac up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref out",
    "lpf":  "vdd vss in out preset presetb vset",
    "pfd":  "vdd vss rst frac ref fb up upb dn dnb near",
}


def netlist(lpf=PORTS["lpf"]):
    ports = dict(PORTS, lpf=lpf)
    return "\n".join(f".subckt {cell} {names}\n.ends {cell}" for cell, names in ports.items()) + "\n"


def curve():
    return trim.TuningCurve(20, VOLTS, 5.8e9 + 2.6e9 * (np.array(VOLTS) - 0.2))


def setting():
    levels = 0.152 + 1.525e-3 * np.arange(256)
    currents = {code: 21e-6 + 2.6e-6 * code for code in range(32)}
    return trim.measured_setting([curve()], 6.0e9, 24, levels, currents)


DIVIDER = ringmodel.DividerFit(40e-12, 20e-12, "test")


# ----------------------------------------------------------------------------
# Channels and timing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("integer, fraction, named", [(5, 0, "I = 5"), (3, 64, "F = 64"),
                                                      (-1, 0, "I = -1"), (1, 2.5, "F must be")])
def test_bad_channel_is_refused(integer, fraction, named):
    with pytest.raises(ValueError, match=named):
        loop.Channel("bad", "bad", integer, fraction, "bad_ns")


def test_channels():
    assert list(loop.INTEGER.divisions(5)) == [24] * 5
    assert loop.INTEGER.target == pytest.approx(6.0e9)
    assert loop.FRACTIONAL.target == pytest.approx(5.3125e9)
    assert (loop.INTEGER.word, loop.FRACTIONAL.word) == (4, 2)
    assert (loop.INTEGER.average, loop.FRACTIONAL.average) == (1, 64)


def test_release_follows_the_wait_just_after_a_reference_edge():
    sequence = Sequence(200e-9, 600)
    edge = sequence.reference_edge(sequence.release_index)
    assert sequence.release - edge == pytest.approx(0.2e-9)
    assert sequence.release >= 2e-9 + 200e-9
    assert sequence.release - PERIOD < 2e-9 + 200e-9
    assert sequence.stop == pytest.approx(sequence.release + 600 * PERIOD)


def test_first_fb_edge_is_half_a_nanosecond_late():
    sequence = Sequence(200e-9, 600)
    start = sequence.counter_start(DIVIDER.delay, 24, 6.0e9)
    first_fb = start + 24 / 6.0e9 + DIVIDER.delay
    first_ref = REF_DELAY + EDGE / 2 + sequence.first_index * PERIOD
    assert first_fb - first_ref == pytest.approx(PHASE_ERROR, abs=1e-15)
    assert sequence.release < first_ref
    assert sequence.release < start + 24 / 6.0e9


@pytest.mark.parametrize("wait, cycles", [(0.0, 10), (-1e-9, 10), (200e-9, 0), (200e-9, 2.5)])
def test_bad_sequence_is_refused(wait, cycles):
    with pytest.raises(ValueError):
        Sequence(wait, cycles)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

CORNER = Corner("typical", 0.7, 25.0, Path("header.spice"), Path("cells.spice"), Path("."))


def deck(text=None):
    sequence = Sequence(200e-9, 20)
    ring = ringmodel.fit_ring(curve())
    return loop.settling_body(CORNER, text or netlist(), setting(), ring, DIVIDER, sequence, [24] * 40)


def test_deck_wires_each_block_by_port_name():
    text = deck()
    expected = {
        "Xbias": "vdd vss iref_cp iref_dac bias",
        "Xvset": "vdd vss code7 code6 code5 code4 code3 code2 code1 code0 iref_dac vset_out vset",
        "Xcp":   "vdd vss en frac up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp cp_out cp",
        "Xlpf":  "vdd vss cp_out vctrl preset presetb vset_out lpf",
        "Xpfd":  "vdd vss rst frac ref fb up upb dn dnb near pfd",
    }
    for name, nets in expected.items():
        assert re.search(rf"(?m)^{name} (.*)$", text).group(1) == nets


def test_deck_takes_a_filter_without_its_vdd_pin():
    text = deck(netlist(lpf="in out vss preset presetb vset"))
    assert re.search(r"(?m)^Xlpf (.*)$", text).group(1) == "cp_out vctrl vss preset presetb vset_out lpf"


def test_deck_refuses_a_block_with_other_ports():
    with pytest.raises(loop.BenchError, match="cp ports"):
        deck(netlist().replace("icp0 iref out", "icp0 iref out spare"))
    with pytest.raises(loop.BenchError, match="no pfd"):
        deck(netlist().replace(".subckt pfd", ".subckt pfd2"))


def test_every_logic_level_goes_through_an_inverter():
    text = deck()
    found = setting()
    pins = [f"code{bit}" for bit in range(8)] + [f"icp{bit}" for bit in range(5)] + \
           ["rst", "en", "preset", "presetb"]
    for pin in pins:
        assert re.search(rf"(?m)^X{pin} {pin}_src {pin} vdd vss driver$", text)
    # the source carries the opposite level of the pin, and the code moves at the code change
    assert found.start >> 6 and found.preset >> 6      # bit 6 is set in both codes
    for bit in range(8):
        wave = re.search(rf"(?m)^Vcode{bit} \S+ 0 (.*)$", text).group(1)
        before, after = (found.start >> bit) & 1, (found.preset >> bit) & 1
        level = {0: "{vdd}", 1: "0"}
        if before == after:
            assert wave == level[before]
        else:
            assert wave == f"pwl(0 {level[before]} 2.000000e-09 {level[before]} 2.020000e-09 {level[after]})"
    release = Sequence(200e-9, 20).release
    assert re.search(r"(?m)^Vrst \S+ 0 pwl\(0 0 (\S+) 0 (\S+) \{vdd\}\)$", text).group(1) == f"{release:.6e}"


def test_deck_refuses_a_preset_code_outside_the_dac():
    sequence = Sequence(200e-9, 20)
    ring = ringmodel.fit_ring(curve())
    for code in (256, -1):
        wrong = dataclasses.replace(setting(), preset=code)
        with pytest.raises(loop.BenchError, match="outside 0 to 255"):
            loop.settling_body(CORNER, netlist(), wrong, ring, DIVIDER, sequence, [24] * 40)


def test_deck_has_no_pacer_and_no_fast_source_node():
    text = deck()
    assert "pace" not in text.lower()
    # the only resistors are the phase integrator's leak and the divider's 10 kOhm output
    assert re.findall(r"(?m)^R\S*", text) == ["Rdev", "Rout"]
    assert re.search(r"(?m)^Rout div vss 10000$", text)
    for edge in re.findall(r"pulse\((?:\S+ ){3}(\S+)", text):
        assert float(edge) >= 20e-12


# ----------------------------------------------------------------------------
# Early stop inside one ngspice run
# ----------------------------------------------------------------------------

def monitored(folder, error, stop=1.2e-6):
    """The monitor on an error expression (ns) of time, under the settling run's control block."""
    body = "\n".join([
        "synthetic phase monitor",
        f".options {OPTIONS}",
        "Vvss vss 0 0",
        f"Berror error vss V = {error}",
        loop.monitor("v(error)", loop.BOUND - loop.MONITOR_MARGIN),
        "",
    ])
    control = loop.settle_control(400e-9, stop, ["v(error)", "v(held)"], "monitor.txt")
    log = run(body + control, folder, "monitor")
    time, waves = read_table(Path(folder) / "monitor.txt", ["v(error)", "v(held)"])
    return log, time, waves


def test_run_ends_once_the_error_has_held(tmp_path):
    # 0.5 ns decaying with 60 ns from 40 ns crosses the 15 ps monitor bound at 40 + 60 ln(500 / 15) ns
    log, time, waves = monitored(tmp_path, "0.5 * exp(-max(time - 40e-9, 0) / 60e-9)")
    crossing = 40e-9 + 60e-9 * np.log(0.5 / 0.015)
    assert time[-1] == pytest.approx(crossing + 400e-9, abs=3e-9)
    assert waves["v(held)"][-1] == pytest.approx(400, abs=1)


def test_either_sign_restarts_the_hold(tmp_path):
    # inside from 10 ns, out at 300 ns for 10 ns (negative), inside again from 310 ns
    log, time, waves = monitored(tmp_path, "-0.05 * exp(-pow((time - 305e-9) / 4e-9, 2))")
    outside = time[np.abs(waves["v(error)"]) > 0.015]
    assert time[-1] == pytest.approx(outside[-1] + 400e-9, abs=3e-9)
    # the held time was cleared by the excursion
    assert np.interp(outside[-1] + 0.2e-9, time, waves["v(held)"]) < 1


def test_error_that_never_holds_runs_the_whole_length(tmp_path):
    # 17 ps is inside the 20 ps bound but outside the monitor's 15 ps
    log, time, waves = monitored(tmp_path, "0.017 + 0.5 * exp(-time / 60e-9)", stop=0.8e-6)
    assert time[-1] == pytest.approx(0.8e-6, abs=1e-12)
    assert np.max(waves["v(held)"]) < 1


def test_deck_monitor_reads_the_ring_phase():
    text = deck()
    sequence = Sequence(200e-9, 20)
    found = re.search(r"(?m)^Berror error vss V = (\S+) - v\(xringdiv.dx\) / (\S+)$", text)
    # an integer run starts with the monitor at the imposed 0.5 ns
    assert float(found.group(1)) == pytest.approx(0.5, abs=1e-9)
    assert float(found.group(2)) == pytest.approx(6.0)
    held = re.search(r"(?m)^Bheld vss held I = (.*)$", text).group(1)
    assert "sqrt(v(error) * v(error) + 1e-8)" in held and "pow(" not in held


def test_centred_monitor_moves_by_its_offset_and_bound():
    sequence = Sequence(200e-9, 20)
    ring = ringmodel.fit_ring(curve())
    text = loop.settling_body(CORNER, netlist(), setting(), ring, DIVIDER, sequence, [24] * 40,
                              centre=5.3e-12, margin=0.6e-12)
    found = re.search(r"(?m)^Berror error vss V = (\S+) - v\(xringdiv.dx\)", text)
    assert float(found.group(1)) == pytest.approx(0.5053, abs=1e-9)
    assert "- 0.0194) /" in re.search(r"(?m)^Bheld vss held I = (.*)$", text).group(1)


def square(edges, time):
    """A 0 to 0.7 V clock rising at `edges` and falling half a period later, 20 ps ramps."""
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / EDGE + 0.5, 0, 1)
        fall = np.clip((time - edge - PERIOD / 2) / EDGE + 0.5, 0, 1)
        wave += 0.7 * (rise - fall)
    return wave


@pytest.mark.parametrize("divisions, offset", [([24] * 14, 5.3e-12),
                                               ([20, 22, 22, 21, 23, 20, 21, 22, 21, 22, 20, 21, 23, 21],
                                                -2.0e-12)])
def test_monitor_residuals_take_out_the_modulator_steps(divisions, offset):
    time = np.arange(0, 60e-9, 1e-12)
    target = np.mean(divisions[:12]) / PERIOD
    reference = 2e-9 + PERIOD * np.arange(14)
    counts = np.cumsum(divisions)[:12]
    steps = (counts - target * PERIOD * np.arange(1, 13)) / target
    feedback = reference[1:13] + 0.5e-9 + steps + offset
    waves = {"v(ref)": square(reference, time), "v(fb)": square(feedback, time),
             "v(error)": np.full_like(time, 0.5)}
    residuals = loop.monitor_residuals(time, waves, 0.7, divisions, target)
    assert residuals.size >= 10
    assert residuals == pytest.approx(offset, abs=0.05e-12)


def test_monitor_residuals_refuse_too_few_periods():
    time = np.arange(0, 60e-9, 1e-12)
    reference = 2e-9 + PERIOD * np.arange(14)
    waves = {"v(ref)": square(reference, time), "v(fb)": square(reference[1:13] + 0.5e-9, time),
             "v(error)": np.full_like(time, 0.5)}
    with pytest.raises(MeasurementError, match="divider periods"):
        loop.monitor_residuals(time, waves, 0.7, [24] * 5, 6e9)


# ----------------------------------------------------------------------------
# Lock plot
# ----------------------------------------------------------------------------

def lock_record(average=1):
    """A control and phase-error record that rings down after a release at 300 ns."""
    time = np.arange(0, 1.5e-6, 10e-12)
    release = 300e-9
    vctrl = 0.34 + 0.01 * np.exp(-np.clip(time - release, 0, None) / 200e-9) * (time > release)
    edges = release + 3e-9 + PERIOD * np.arange(250)
    errors = 400e-12 * np.exp(-(edges - release) / 150e-9)
    return dict(time=time, vctrl=vctrl, edges=edges, errors=errors, release=release, average=average,
                label="6.0 GHz integer", corner="typical")


@pytest.mark.parametrize("average", [1, 64])
def test_lock_plot_is_written(tmp_path, capsys, average):
    path = tmp_path / "int_lock.png"
    loop.plot(path, lock_record(average))
    assert path.read_bytes().startswith(b"\x89PNG\r\n\x1a\n")
    assert 5_000 < path.stat().st_size < loop.PLOT_SIZE
    image = matplotlib.image.imread(path)
    assert image.shape[:2] == (384, 512) and image.std() > 0.05
    assert "-20 to 1200 ns after release" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["time", "vctrl", "edges", "errors", "release", "corner"])
def test_lock_plot_without_a_column_fails(tmp_path, name):
    record = lock_record()
    del record[name]
    with pytest.raises(MeasurementError, match=name):
        loop.plot(tmp_path / "int_lock.png", record)
    assert not (tmp_path / "int_lock.png").exists()


@pytest.mark.parametrize("name", ["vctrl", "errors", "release"])
def test_lock_plot_with_a_non_finite_value_fails(tmp_path, name):
    record = lock_record()
    if name == "release":
        record[name] = float("nan")
    else:
        record[name][len(record[name]) // 2] = np.inf
    with pytest.raises(MeasurementError, match="NaN or infinite"):
        loop.plot(tmp_path / "int_lock.png", record)


def test_lock_plot_with_unequal_columns_fails(tmp_path):
    record = lock_record()
    record["errors"] = record["errors"][:-1]
    with pytest.raises(MeasurementError, match="249 errors"):
        loop.plot(tmp_path / "int_lock.png", record)


# ----------------------------------------------------------------------------
# Failure paths of the bench
# ----------------------------------------------------------------------------

# Stands in for ngspice: writes the node voltages of an op deck and, for the
# settling deck, the record named by FAKE_RECORD, then the log that
# FAKE_LOG names (or a clean one).
FAKE = """#!{python}
import os, re, shutil, sys
deck = open(sys.argv[-1]).read()
mode = os.environ.get("FAKE_MODE", "")
found = re.search(r"(?m)^wrnodev (\\S+)", deck)
failed = (re.search(r"(?m)^op$", deck) and mode in ("op_fails", "ramp_fails")) or \\
         (re.search(r"(?m)^tran .* uic$", deck) and mode == "ramp_fails")
if found and failed:
    open(found.group(1), "w").write(".ic v(vctrl) = nan\\n")
    print("Error: Transient op failed, timestep too small")
    sys.exit(0)
if found:
    if mode != "no_ic":
        open(found.group(1), "w").write("* Intermediate Transient Solution\\n"
            ".ic v(vctrl) = 0.34\\n.ic v(xringdiv.dx) = 0\\n.ic v(xringdiv.p) = -1\\n.ic v(vset_out) = 0.34\\n")
    print("op done")
    sys.exit(0)
found = re.search(r"(?m)^wrdata (\\S+)", deck)
if os.path.exists(os.environ.get("FAKE_RECORD", "")):
    shutil.copy(os.environ["FAKE_RECORD"], found.group(1))
print(open(os.environ["FAKE_LOG"]).read() if os.environ.get("FAKE_LOG") else "run done")
"""


def record(path, sequence, decay=80e-9, final=0.0, offset=0.0):
    """A wrdata file of ref, fb and the control as the settling run writes it."""
    time = np.arange(0, sequence.stop, 5e-12)
    start = REF_DELAY + EDGE / 2

    def square(lag):
        phase = np.mod((time - start - lag) / PERIOD + 0.25, 1.0)
        return 0.35 * (1 + np.tanh(12 * np.sin(2 * np.pi * (phase - 0.25))))

    lag = final + PHASE_ERROR * np.exp(-np.clip(time - sequence.release, 0, None) / decay)
    fb = np.where(time > sequence.release + 2.8e-9, square(lag), 0.0)
    vctrl = setting().preset_level + offset + 0.01 * (time > sequence.release + 1e-9)
    columns = [time, square(0.0), fb, vctrl, vctrl, vctrl, lag * 1e9, 0 * time]
    with open(path, "w") as stream:
        stream.write("time " + " ".join(loop.COLUMNS) + "\n")
        np.savetxt(stream, np.column_stack(columns), fmt="%.12e")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The loop bench with ngspice faked and the block measurements given."""
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "header.spice").write_text(".param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text(netlist())
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    for name, value in dict(CORNER="typical", VDD="0.7", TEMP="25", HEADER=tmp_path / "header.spice",
                            NETLIST=tmp_path / "cells.spice", DIR=run_folder).items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    monkeypatch.setattr(loop, "measure_blocks",
                        lambda corner, folder, channel, clock: (curve(), DIVIDER, setting()))
    monkeypatch.setattr(loop, "release_wait", lambda: (40e-9, "test"))
    monkeypatch.setattr(loop, "monitor_offset", lambda *args: (0.0, 0.0))
    sequence = Sequence(40e-9, 200)

    def start(mode="", log=None, **shape):
        monkeypatch.setenv("FAKE_MODE", mode)
        if log is not None:
            monkeypatch.setenv("FAKE_LOG", str(log))
        path = tmp_path / "record.txt"
        if "file" in shape:
            path = shape.pop("file")
        else:
            record(path, sequence, **shape)
        monkeypatch.setenv("FAKE_RECORD", str(path))
        return loop.main(loop.INTEGER, ["--cycles", "200"])

    return start, run_folder / "int"


def figures(text):
    return re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*[-+0-9.eE]+\s*$", text)


def test_good_run_prints_both_figures(bench, capsys):
    start, folder = bench
    assert start() == 0
    out = capsys.readouterr().out
    assert figures(out) == ["preset_gap_mv", "preset_error_mv", "int_settle_ns"]
    assert float(re.search(r"preset_error_mv = (\S+)", out).group(1)) == pytest.approx(0.0, abs=0.01)
    # 0.5 ns decaying with 80 ns from the release, less the 2.8 ns before the first edge
    settle = float(re.search(r"int_settle_ns = (\S+)", out).group(1))
    assert settle == pytest.approx(80 * np.log(0.5e-9 / 20e-12), abs=4.5)
    assert "behavioural ring and dividers" in out
    picture = (folder / "int_lock.png").read_bytes()
    assert picture.startswith(b"\x89PNG\r\n\x1a\n") and len(picture) < loop.PLOT_SIZE


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_preset_error_reads_the_control_at_release(bench, capsys, offset):
    # the control moves by 10 mV a nanosecond after the release, which must not count
    start, _ = bench
    assert start(offset=offset) == 0
    out = capsys.readouterr().out
    assert float(re.search(r"preset_error_mv = (\S+)", out).group(1)) == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("code", [256, -3])
def test_preset_code_outside_the_dac_prints_nothing(bench, capsys, monkeypatch, code):
    start, _ = bench
    wrong = dataclasses.replace(setting(), preset=code)
    monkeypatch.setattr(loop, "measure_blocks", lambda corner, folder, channel, clock: (curve(), DIVIDER, wrong))
    assert start() == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert f"preset code {code} is outside 0 to 255" in captured.err


def test_timestep_too_small_with_exit_zero_fails(bench, capsys, tmp_path):
    start, folder = bench
    log = tmp_path / "aborted.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 2.1e-07, timestep = 1.25e-20: trouble with node\n"
                   "tran simulation(s) aborted\n")
    assert start(log=log) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "int_settle" in captured.err and str(folder / "int_settle.log") in captured.err


def test_missing_node_voltages_fail(bench, capsys):
    start, folder = bench
    assert start(mode="no_ic") == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "no node-voltage file" in captured.err and "int_op.ic" in captured.err


def test_failed_op_takes_the_state_from_a_supply_ramp(bench, capsys):
    start, folder = bench
    assert start(mode="op_fails") == 0
    captured = capsys.readouterr()
    assert figures(captured.out) == ["preset_gap_mv", "preset_error_mv", "int_settle_ns"]
    assert "supply ramp" in captured.out
    ramp = (folder / "int_op_ramp.sp").read_text()
    assert re.search(r"(?m)^tran 10p 6\.000000e-07 0 1e-10 uic$", ramp)
    assert re.search(r"(?m)^wrnodev int_op\.ic$", ramp)


def test_failed_op_and_ramp_print_nothing(bench, capsys):
    start, folder = bench
    assert start(mode="ramp_fails") == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert str(folder / "int_op_ramp.log") in captured.err


def test_supply_ramp_holds_every_other_source_at_its_start():
    text = deck()
    ramped = loop.supply_ramp(text, 20e-9)
    assert len(ramped.splitlines()) == len(text.splitlines())
    assert re.search(r"(?m)^Vvdd vdd 0 pwl\(0 0 2\.000000e-08 \{vdd\}\)$", ramped)
    assert re.search(r"(?m)^Vvss vss 0 0$", ramped)
    sources = re.findall(r"(?m)^[VE](\w+) (\S+) 0 (.*)$", ramped)
    assert {name for name, _, _ in sources} == set(re.findall(r"(?m)^V(\w+) \S+ 0 ", text))
    for name, node, value in sources:
        if name in ("vdd", "vss"):
            continue
        assert value in ("0", "vdd 0 1"), (name, value)
        wave = re.search(rf"(?m)^V{name} \S+ 0 (.*)$", text).group(1)
        first = re.split(r"[\s()]+", wave)
        start = {"pwl": first[2:3], "pulse": first[1:2]}.get(first[0], [wave])[0]
        assert (value == "vdd 0 1") == (start == "{vdd}"), (name, wave)
    # the ring model's start is out of reach, so its phase stays at the t=0 value
    assert re.search(r"(?m)^\.param .*\btstart=1 ", ramped)
    assert loop.supply_ramp(ramped, 20e-9) == ramped


def test_run_that_never_settles_prints_nothing(bench, capsys):
    start, folder = bench
    assert start(decay=2e-6) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "never settled" in captured.err and "int_settle.log" in captured.err


def test_static_error_above_the_bound_prints_nothing(bench, capsys):
    start, _ = bench
    assert start(final=30e-12) == 1
    assert figures(capsys.readouterr().out) == []


@pytest.mark.parametrize("case", ["loop_wrdata_short_row.txt", "loop_wrdata_nan.txt", "loop_wrdata_header.txt",
                                  "loop_wrdata_empty.txt"])
def test_garbled_record_fails(bench, capsys, case):
    start, _ = bench
    assert start(file=CASES / case) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "garbled" in captured.err and "int.txt" in captured.err


def test_missing_record_fails(bench, capsys, tmp_path):
    start, _ = bench
    assert start(file=tmp_path / "absent.txt") == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == []
    assert "no waveform file" in captured.err and "int_settle.log" in captured.err


def test_fractional_run_starts_its_error_from_the_lock_point():
    plain = loop.Sequence(152e-9, 600)
    moved = loop.OffsetSequence(152e-9, 600, 516e-12)
    assert moved.release == plain.release
    assert moved.first_feedback - plain.first_feedback == pytest.approx(516e-12, abs=1e-18)
    assert (moved.counter_start(30e-12, 48, 6e9) - plain.counter_start(30e-12, 48, 6e9)
            == pytest.approx(516e-12, abs=1e-18))
