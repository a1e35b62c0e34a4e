# ============================================================================
# test_closed_loop.py    transistor loop runs: sign, counts and failures
# ============================================================================

import os
from pathlib import Path

import numpy as np
import pytest

from benches import closed_loop as loop
from benches import cycles
from model import mash
from sim.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
VDD   = 0.7
STEP  = 1e-12


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def ramps(time, edges, width, edge=20e-12):
    """Pulses of `width` rising at each edge, with linear edges."""
    signal = np.zeros_like(time)
    for start in edges:
        signal += np.clip((time - start) / edge, 0, 1) - np.clip((time - start - width) / edge, 0, 1)
    return VDD * signal


def control_wave(time, release, moved, ripple=2e-3):
    """0.3 V until the release, then a ramp to 0.3 V + `moved` at the end with
    a 250 MHz ripple on top."""
    ramp = np.clip((time - release) / (time[-1] - release), 0, None) * moved
    return 0.3 + ramp + ripple * np.sin(2 * np.pi * loop.F_REF * time) * (time > release)


def record(counts=None, lag=50e-12, moved=5e-3, words=None, periods=loop.KEPT):
    """A locked integer run at 6.0 GHz: ring, fb after each count of ring
    cycles, ref `lag` ahead of fb, the counter word and the control, with the
    PFD released ahead of the first comparison."""
    ring = 1 / 6e9
    counts = list(counts) if counts is not None else [24] * periods
    first = 6e-9
    feedback = np.concatenate(([first], first + ring * np.cumsum(counts)))
    stop = max(feedback[-1], first + len(counts) * loop.PERIOD) + 0.5e-9
    time = np.arange(0.0, stop, STEP)
    ring_edges = first - 0.3 * ring + ring * np.arange(-40, int(stop / ring) + 10)
    ring_edges = ring_edges[(ring_edges > 0) & (ring_edges < stop - 50e-12)]
    reference = first - lag + loop.PERIOD * np.arange(0, len(counts) + 1)
    word = words if words is not None else [4] * (len(counts) + 1)
    bits = np.zeros((3, time.size))
    bounds = np.concatenate(([0.0], feedback, [stop + 1]))
    for index in range(bounds.size - 1):
        inside = (time >= bounds[index]) & (time < bounds[index + 1])
        for bit in range(3):
            bits[bit, inside] = VDD * ((word[min(index, len(word) - 1)] >> (2 - bit)) & 1)
    release = min(first, first - lag) - loop.PFD_LEAD
    waves = {"ref": ramps(time, reference, loop.PERIOD / 2), "fb": ramps(time, feedback, 1e-9),
             "clk": ramps(time, ring_edges, ring / 2, 5e-12), "vctrl": control_wave(time, release, moved),
             "k2": bits[0], "k1": bits[1], "k0": bits[2], "supply": np.full(time.size, 1e-3)}
    return loop.Record("synthetic", Path("synthetic.log"), time, waves, 0.0, stop), release


def analysed(lag, moved, periods=loop.KEPT):
    run, release = record(lag=lag, moved=moved, periods=periods)
    return loop.analyse(VDD, loop.INTEGER, run, lag, release, 6e-9, periods)


@pytest.fixture(scope="module")
def built():
    mash.build("sequence")


# ----------------------------------------------------------------------------
# Correction sign from the control
# ----------------------------------------------------------------------------

def test_control_movement_reads_the_ramp_through_the_ripple():
    time = np.arange(0, 50e-9, STEP)
    control = control_wave(time, 4e-9, 6e-3)
    moved = loop.control_movement(time, control, 1e-9, 4e-9, 44e-9)
    expected = 6e-3 * (46e-9 - 4e-9) / (time[-1] - 4e-9)
    assert moved == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("imposed, moved, wrong", [
    (+80e-12, +4e-3, 0),    # fb late, control up: right
    (+80e-12, -4e-3, 1),    # fb late, control down: swapped pump
    (-80e-12, -4e-3, 0),    # fb early, control down: right
    (-80e-12, +4e-3, 1),    # fb early, control up: swapped pump
])
def test_sign_from_the_control(imposed, moved, wrong):
    time = np.arange(0, 50e-9, STEP)
    movement = loop.control_movement(time, control_wave(time, 4e-9, moved), 1e-9, 4e-9, 44e-9)
    assert loop.wrong_sign(movement, imposed) == wrong


def test_a_control_that_hardly_moves_is_no_correction():
    assert loop.wrong_sign(+0.1e-3, +80e-12) == 1
    assert loop.wrong_sign(-0.1e-3, -80e-12) == 1
    assert loop.wrong_sign(+0.3e-3, +80e-12) == 0
    assert loop.wrong_sign(-0.3e-3, -80e-12) == 0


def test_sign_needs_an_imposed_error_and_finite_figures():
    with pytest.raises(MeasurementError):
        loop.wrong_sign(1e-3, 0.0)
    with pytest.raises(MeasurementError):
        loop.wrong_sign(float("nan"), 80e-12)


@pytest.mark.parametrize("lag, moved, wrong", [
    (+250e-12, +1.5e-3, 0), (+250e-12, -1.5e-3, 1), (-250e-12, -1.5e-3, 0), (-250e-12, +1.5e-3, 1)])
def test_correction_against_the_run_with_no_error(built, lag, moved, wrong):
    drift = 0.6e-3
    quiet = analysed(0.0, drift)
    lagged = analysed(lag, drift + moved)
    assert loop.correction(lagged, quiet) == pytest.approx(moved * quiet.movement / drift, rel=0.02)
    assert loop.wrong_sign(loop.correction(lagged, quiet), lag) == wrong


def test_drift_alone_is_no_correction(built):
    quiet = analysed(0.0, 0.8e-3)
    lagged = analysed(-250e-12, 0.8e-3)
    assert lagged.movement > 0.5e-3
    assert loop.wrong_sign(loop.correction(lagged, quiet), -250e-12) == 1


def test_correction_needs_equal_spans(built):
    quiet = analysed(0.0, 1e-3, periods=5)
    lagged = analysed(100e-12, 1e-3)
    with pytest.raises(MeasurementError):
        loop.correction(lagged, quiet)


def test_control_movement_outside_the_record():
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(MeasurementError):
        loop.control_movement(time, control_wave(time, 4e-9, 1e-3), 1e-9, 4e-9, 18e-9)


# ----------------------------------------------------------------------------
# Whole-run analysis on synthetic records
# ----------------------------------------------------------------------------

def test_analyse_a_right_run(built):
    run, release = record(lag=60e-12, moved=5e-3)
    closed = loop.analyse(VDD, loop.INTEGER, run, 60e-12, release, 6e-9)
    assert closed.wrong.size == 0 and closed.counts.size == loop.KEPT
    assert np.all(closed.counts == 24)
    assert np.allclose(closed.lags, 60e-12, atol=1e-12)
    assert closed.movement > 4e-3
    assert loop.wrong_sign(closed.movement, closed.imposed) == 0


@pytest.mark.parametrize("lag, moved", [(+60e-12, -5e-3), (-60e-12, +5e-3)])
def test_analyse_catches_a_swapped_correction(built, lag, moved):
    run, release = record(lag=lag, moved=moved)
    closed = loop.analyse(VDD, loop.INTEGER, run, lag, release, 6e-9)
    assert np.sign(closed.lags.mean()) == np.sign(lag)
    assert loop.wrong_sign(closed.movement, closed.imposed) == 1


def test_analyse_catches_a_wrong_count(built):
    counts = [24] * loop.KEPT
    counts[4] = 23
    run, release = record(counts=counts)
    closed = loop.analyse(VDD, loop.INTEGER, run, 50e-12, release, 6e-9)
    assert list(closed.wrong) == [4]
    assert closed.counts[4] == 23 and closed.wanted[4] == 24


def test_analyse_judges_the_first_period_by_the_release_word(built):
    counts = [26] + [24] * (loop.KEPT - 1)
    run, release = record(counts=counts)
    closed = loop.analyse(VDD, loop.INTEGER, run, 50e-12, release, 6e-9)
    assert list(closed.wrong) == [0] and closed.wanted[0] == 24


def test_analyse_skips_the_edges_of_the_discarded_period(built):
    run, release = record(lag=60e-12)
    run.waves["fb"] = run.waves["fb"] + ramps(run.time, [0.7e-9, 3.3e-9], 0.8e-9)
    closed = loop.analyse(VDD, loop.INTEGER, run, 60e-12, release, 6e-9)
    assert closed.feedback[0] == pytest.approx(6e-9 + 10e-12, abs=2e-12)
    assert closed.wrong.size == 0


def test_analyse_refuses_words_off_the_modulator(built):
    words = [4] * (loop.KEPT + 1)
    words[5] = 5
    run, release = record(words=words)
    with pytest.raises(MeasurementError):
        loop.analyse(VDD, loop.INTEGER, run, 60e-12, release, 6e-9)


def test_analyse_needs_every_fb_edge(built):
    run, release = record(counts=[24] * 6)
    with pytest.raises(MeasurementError):
        loop.analyse(VDD, loop.INTEGER, run, 50e-12, release, 6e-9)


# ----------------------------------------------------------------------------
# Reference placement and lag
# ----------------------------------------------------------------------------

def test_reference_start_gives_the_mean_lag():
    edges = 5e-9 + 4e-9 * np.arange(11) + 1e-12 * np.arange(11) ** 2
    first = loop.reference_start(edges, 30e-12, 10)
    lags = edges[:10] - (first + loop.PERIOD * np.arange(10))
    assert np.mean(lags) == pytest.approx(30e-12, abs=1e-15)


def test_reference_start_leaves_out_the_last_edge():
    edges = 5e-9 + 4e-9 * np.arange(7)
    edges[-1] += 1e-9
    assert loop.reference_start(edges, 0.0, 6) == pytest.approx(5e-9, abs=1e-15)
    assert loop.reference_start(edges, 20e-12, 6) == pytest.approx(5e-9 - 20e-12, abs=1e-15)


@pytest.mark.parametrize("direction", [+1, -1])
def test_imposed_lag_keeps_every_comparison_on_one_side(direction):
    wobble = np.array([0, 200, -300, 100, 0, -100, 250, -50, 0, 40, 500]) * 1e-12
    edges = 5e-9 + 4e-9 * np.arange(11) + wobble
    lag = loop.imposed_lag(edges, direction, 100e-12, 10)
    first = loop.reference_start(edges, lag, 10)
    lags = edges[:10] - (first + loop.PERIOD * np.arange(10))
    assert np.all(direction * lags >= 100e-12 - 1e-15)
    assert np.min(direction * lags) == pytest.approx(100e-12, abs=1e-15)


def test_imposed_lag_of_a_steady_ring():
    edges = 5e-9 + 4e-9 * np.arange(11)
    assert loop.imposed_lag(edges, +1, 100e-12, 10) == pytest.approx(100e-12)
    assert loop.imposed_lag(edges, -1, 100e-12, 10) == pytest.approx(-100e-12)


def test_first_edge_skips_a_stray_edge_before_the_modulator_release():
    # a stray edge 0.27 ns after the counter's release, as at typical, then fb edge 1
    first = loop.first_edge([0.573e-9, 3.328e-9], 6e9, 8.3e-9)
    assert first == pytest.approx(3.328e-9)


def test_first_edge_refuses_a_stray_edge_the_modulator_would_count():
    stray = loop.MODULATOR_RELEASE + 0.2e-9
    assert stray < loop.COUNTER_RELEASE + loop.FIRST_LEAST / 6e9
    with pytest.raises(MeasurementError, match="modulator would count"):
        loop.first_edge([stray, 3.328e-9], 6e9, 8.3e-9)


def test_first_edge_needs_an_edge_that_ends_the_period():
    with pytest.raises(MeasurementError, match="no fb edge ends"):
        loop.first_edge([0.573e-9], 6e9, 8.3e-9)


def test_predicted_edges_follow_the_modulator(built):
    start = loop.Start(None, 6e-9, 1 / 5.3125e9, 0.0, 0.0, 0.0)
    edges = loop.predicted_edges(loop.FRACTIONAL, start, 10)
    steps = mash.sequence(1, 40, 10)
    counts = np.rint(np.diff(edges) * 5.3125e9).astype(int)
    assert edges[0] == 6e-9 and counts[0] == 20
    assert list(counts[1:]) == [2 * (10 + step) for step in steps[:9]]


# ----------------------------------------------------------------------------
# Codes from the measured DAC and pump
# ----------------------------------------------------------------------------

def test_missing_block_helper_names_itself():
    with pytest.raises(loop.RunError, match="sim.nokit_dac"):
        loop._helper("nokit_dac", "dac_levels")


# ----------------------------------------------------------------------------
# Start state from the settle run
# ----------------------------------------------------------------------------

def state_text(extra=()):
    lines = ["* Intermediate Transient Solution", ".ic v(vdd) = 0.7", ".ic v(xdut.vctrl) = 0.31"]
    lines += [f".ic v(xdut.xpcount.node{index}) = {0.7 * (index % 2)}" for index in range(120)]
    lines += [f".ic v({node}) = 0.35" for node in loop.RING_NODES]
    return "\n".join(lines + list(extra)) + "\n"


def test_start_state_sets_the_ring_apart(tmp_path):
    source = tmp_path / "settle.ic"
    source.write_text(state_text())
    kept = loop.start_state(source, tmp_path, "start", VDD).read_text()
    assert ".ic v(xdut.xpcount.node7)=0.7" in kept and ".ic v(xdut.vctrl)=0.31" in kept
    for node, share in zip(loop.RING_NODES, loop.RING_START):
        assert f".ic v({node})={share * VDD:g}" in kept
        assert f".ic v({node})=0.35\n" not in kept or share == 0.5
    values = sorted(share * VDD for share in loop.RING_START)
    assert values == [0.0, 0.35, 0.7]


def test_start_state_refuses_a_short_missing_or_garbled_file(tmp_path):
    source = tmp_path / "settle.ic"
    source.write_text(state_text().replace(f".ic v({loop.RING_NODES[1]}) = 0.35\n", ""))
    with pytest.raises(loop.RunError):
        loop.start_state(source, tmp_path, "start", VDD)
    source.write_text(".ic v(xdut.a) = 0.1\n")
    with pytest.raises(loop.RunError):
        loop.start_state(source, tmp_path, "start", VDD)
    with pytest.raises(loop.RunError):
        loop.start_state(tmp_path / "absent.ic", tmp_path, "start", VDD)
    source.write_text(state_text([".ic v(xdut.xpcount.bad) = nonsense"]))
    with pytest.raises(loop.RunError):
        loop.start_state(source, tmp_path, "start", VDD)
    source.write_text(state_text([".ic v(xdut.xpcount.bad) = nan"]))
    with pytest.raises(loop.RunError):
        loop.start_state(source, tmp_path, "start", VDD)


# ----------------------------------------------------------------------------
# Failed runs and output files
# ----------------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, log_text, waveform=None):
    """An ngspice stand-in on PATH that prints `log_text`, writes `waveform`
    as the deck's wrdata file and exits with code 0."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    lines = ["#!/bin/sh", f"cat <<'EOF'\n{log_text}\nEOF"]
    if waveform is not None:
        lines.append(f"cp {waveform} \"$(basename \"$2\" .sp).txt\"")
    lines.append("exit 0")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_timestep_too_small_with_exit_code_zero_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08",
                 CASES / "closed_wrdata_good.txt")
    with pytest.raises(loop.RunError, match=r"int_lag.*int_lag\.log"):
        loop.simulate(tmp_path / "run", "int_lag", "* deck\n", 2e-9)


def test_a_run_that_writes_no_waveform_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "No. of Data Rows : 0")
    with pytest.raises(loop.RunError, match=r"int_lag.*no readable waveform.*int_lag\.log"):
        loop.simulate(tmp_path / "run", "int_lag", "* deck\n", 2e-9)


@pytest.mark.parametrize("case", ["closed_wrdata_short_row.txt", "closed_wrdata_nan.txt",
                                  "closed_wrdata_columns.txt", "closed_wrdata_cut.txt",
                                  "closed_wrdata_text.txt"])
def test_a_garbled_waveform_fails(tmp_path, monkeypatch, case):
    fake_ngspice(tmp_path, monkeypatch, "No. of Data Rows : 200", CASES / case)
    with pytest.raises(loop.RunError, match=r"int_lag.*int_lag\.log"):
        loop.simulate(tmp_path / "run", "int_lag", "* deck\n", 2e-9)


def test_a_good_waveform_reads(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "No. of Data Rows : 200", CASES / "closed_wrdata_good.txt")
    result = loop.simulate(tmp_path / "run", "int_lag", "* deck\n", 2e-9)
    assert result.time.size == 200 and result["supply"][0] == pytest.approx(1e-3)


# ----------------------------------------------------------------------------
# Figures only after every run
# ----------------------------------------------------------------------------

def test_no_figure_when_a_later_run_fails(tmp_path, monkeypatch, capsys, built):
    run, release = record(lag=0.0, moved=0.2e-3)
    lagged = loop.analyse(VDD, loop.INTEGER, run, 0.0, release, 6e-9)

    class Corner:
        name, vdd, temp, folder = "typical", VDD, 25.0, tmp_path

    monkeypatch.setattr(cycles, "Corner", type("C", (), {"from_environment": staticmethod(lambda: Corner)}))
    monkeypatch.setattr(loop, "top_subckt", lambda folder: tmp_path / "top.spice")
    monkeypatch.setattr(mash, "build", lambda target: None)
    setting = loop.Setting(20, 0.307, 2.7e9, 25, 0.306, 3, 27e-6)
    monkeypatch.setattr(loop, "measured_setting", lambda *args: (setting, []))
    start = loop.Start(tmp_path / "start.ic", 6e-9, 1 / 6e9, 8e-12, 1.0, 7e-9)
    monkeypatch.setattr(loop, "calibrate", lambda *args: start)
    monkeypatch.setattr(loop, "setting_lines", lambda *args: ["setting"])

    def closed_run(corner, folder, channel, setting, top, start, lag, title, periods=loop.KEPT):
        if title == "int_lag":
            raise loop.RunError("run int_lag failed (Timestep too small); see int_lag.log")
        return lagged

    monkeypatch.setattr(loop, "closed_run", closed_run)
    with pytest.raises(loop.RunError, match="int_lag"):
        cycles.main()
    printed = capsys.readouterr().out
    assert "int_errors" not in printed and "ref_spur_dbc" not in printed
    assert not [line for line in printed.splitlines() if line.strip().split(" = ")[0].isidentifier()
                and " = " in line]


# ----------------------------------------------------------------------------
# Top subcircuit
# ----------------------------------------------------------------------------

def test_top_subckt_missing(tmp_path, monkeypatch):
    from sim import spice
    monkeypatch.setattr(spice, "TOP", tmp_path / "absent.spice")
    with pytest.raises(loop.RunError):
        loop.top_subckt(tmp_path / "run")


def test_power_refuses_a_wrong_count(tmp_path, monkeypatch, capsys, built):
    from benches import power
    counts = [24] * loop.KEPT
    counts[7], counts[8] = 25, 23
    run, release = record(counts=counts, lag=0.0)
    closed = loop.analyse(VDD, loop.INTEGER, run, 0.0, release, 6e-9)
    assert list(closed.wrong) == [7, 8]

    class Corner:
        name, vdd, temp, folder = "typical", VDD, 25.0, tmp_path

    monkeypatch.setattr(power, "Corner", type("C", (), {"from_environment": staticmethod(lambda: Corner)}))
    monkeypatch.setattr(loop, "top_subckt", lambda folder: tmp_path / "top.spice")
    monkeypatch.setattr(mash, "build", lambda target: None)
    monkeypatch.setattr(loop, "measured_setting", lambda *args: (None, []))
    monkeypatch.setattr(loop, "calibrate", lambda *args: None)
    monkeypatch.setattr(loop, "setting_lines", lambda *args: ["setting"])
    monkeypatch.setattr(loop, "closed_run", lambda *args, **kwargs: closed)
    with pytest.raises(loop.RunError, match="wrong counts"):
        power.main()
    assert "total_mw" not in capsys.readouterr().out
