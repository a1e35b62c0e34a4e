# ============================================================================
# test_near_window.py    near window of the PFD from synthetic records
# ============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from sim import near_window
from sim.blockruns import PERIOD
from sim.measure import MeasurementError
from sim.spice import SimulationError

VDD   = 0.7
RAMP  = 10e-12
RESET = 40e-12


def wave(edges, level=VDD):
    """Piecewise-linear logic wave from (time, high) changes, each a RAMP long centred on its time."""
    points = [(0.0, 0.0)]
    state = 0.0
    for moment, high in sorted(edges):
        points += [(moment - RAMP / 2, state), (moment + RAMP / 2, level if high else 0.0)]
        state = level if high else 0.0
    return points


def record(errors, up_window=200e-12, down_window=180e-12, near_share=None, skip=()):
    """A record of a PFD with a RESET reset pulse whose near is high while the wider pulse
    stays within the side's window."""
    ref, fb, cycle_errors, _ = near_window.cycle_edges(errors)
    stop = ref[-1] + PERIOD
    time = np.arange(0.0, stop + 1e-12, 1e-12)
    signals = {"v(ref)": [], "v(fb)": [], "v(up)": [], "v(dn)": [], "v(near)": []}
    near_level = VDD
    for index, (rise, late, error) in enumerate(zip(ref, fb, cycle_errors)):
        signals["v(ref)"] += [(rise, True), (rise + PERIOD / 2, False)]
        signals["v(fb)"] += [(late, True), (late + PERIOD / 2, False)]
        reset = max(rise, late) + RESET
        signals["v(up)"] += [(rise, True), (reset, False)]
        signals["v(dn)"] += [(late, True), (reset, False)]
        widest = reset - min(rise, late)
        limit = up_window if error >= 0 else down_window
        verdict = widest <= limit
        level = VDD if verdict else 0.0
        if near_share is not None and index == len(ref) - 1:
            level = near_share * VDD
        signals["v(near)"].append((reset + 20e-12, level))
    columns = {}
    for name, changes in signals.items():
        if name == "v(near)":
            points, state = [(0.0, VDD)], VDD
            for moment, level in changes:
                points += [(moment - RAMP / 2, state), (moment + RAMP / 2, level)]
                state = level
        else:
            points = wave(changes)
        points.append((stop + 1e-9, points[-1][1]))
        xs, ys = zip(*points)
        columns[name] = np.interp(time, xs, ys)
    for name in skip:
        columns.pop(name)
    return time, columns


CORNER = SimpleNamespace(vdd=VDD)


# ----------------------------------------------------------------------------
# One record
# ----------------------------------------------------------------------------

def test_verdicts_read_widths_and_near():
    errors = [100e-12, 170e-12, -120e-12, -150e-12]
    time, columns = record(errors)
    widths, near = near_window.verdicts(time, columns, VDD, errors)
    assert widths == pytest.approx([140e-12, 210e-12, 160e-12, 190e-12], abs=0.2e-12)
    assert list(near) == [True, False, True, False]


def test_verdicts_refuse_a_missing_column():
    errors = [100e-12]
    time, columns = record(errors, skip=("v(near)",))
    with pytest.raises(MeasurementError, match="no v\\(near\\)"):
        near_window.verdicts(time, columns, VDD, errors)


@pytest.mark.parametrize("share, high", [(0.58, True), (0.42, False)])
def test_near_between_the_rails_is_judged_at_half_the_supply(share, high):
    errors = [100e-12, 120e-12]
    time, columns = record(errors, near_share=share)
    _, near = near_window.verdicts(time, columns, VDD, errors)
    assert list(near) == [True, high]


def test_verdicts_refuse_a_cut_record():
    errors = [100e-12, 120e-12]
    time, columns = record(errors)
    keep = time < time[-1] - 2.5e-9
    with pytest.raises(MeasurementError):
        near_window.verdicts(time[keep], {name: values[keep] for name, values in columns.items()},
                             VDD, errors)


# ----------------------------------------------------------------------------
# Bracket
# ----------------------------------------------------------------------------

def test_bracket_in_either_order():
    errors, widths, near = [40e-12, 80e-12, 120e-12], [80e-12, 120e-12, 160e-12], [True, True, False]
    expected = ((80e-12, 120e-12), (120e-12, 160e-12))
    assert near_window.bracket(errors, widths, near) == expected
    assert near_window.bracket(errors[::-1], widths[::-1], near[::-1]) == expected


@pytest.mark.parametrize("near, match", [([False, False, False], "low already"),
                                         ([True, True, True], "still high"),
                                         ([True, False, True, False], "high again")])
def test_bracket_refuses_a_flag_that_does_not_fall_once(near, match):
    errors = np.arange(1, len(near) + 1) * 40e-12
    with pytest.raises(MeasurementError, match=match):
        near_window.bracket(errors, errors + RESET, near)


def test_bracket_refuses_unequal_lists():
    with pytest.raises(MeasurementError, match="equal lists"):
        near_window.bracket([1e-12, 2e-12], [1e-12], [True])


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def fake_runs(up_window, down_window, log):
    def run(corner, folder, name, errors, step, frac=False):
        log.append((name, list(errors), step))
        return record(errors, up_window, down_window)
    return run


@pytest.mark.parametrize("up_window, down_window", [(200e-12, 180e-12), (150e-12, 310e-12)])
def test_search_finds_each_side_to_the_resolution(tmp_path, up_window, down_window):
    log = []
    found = near_window.near_window(CORNER, tmp_path, record=fake_runs(up_window, down_window, log))
    assert found.up.passed == pytest.approx(up_window, abs=near_window.RESOLUTION + 0.2e-12)
    assert found.down.passed == pytest.approx(down_window, abs=near_window.RESOLUTION + 0.2e-12)
    assert found.up.passed < up_window + 0.2e-12 and found.up.failed > up_window - 0.2e-12
    assert found.down.passed < down_window + 0.2e-12 and found.down.failed > down_window - 0.2e-12
    assert found.window == min(found.up.passed, found.down.passed)
    assert found.up.bracket <= near_window.RESOLUTION and found.down.bracket <= near_window.RESOLUTION
    for side, sign in (("up", 1), ("down", -1)):
        mine = [entry for entry in log if entry[0].startswith(f"near_{side}")]
        assert all(np.sign(error) == sign for _, errors, _ in mine for error in errors)
        assert mine[-1][0] == f"near_{side}_check" and mine[-1][2] == near_window.MAX_STEP / 2
        assert all(step == near_window.MAX_STEP for _, _, step in mine[:-1])
    assert found.runs == max(sum(1 for entry in log if entry[0].startswith(f"near_{side}")) - 1
                             for side in ("up", "down"))


def test_search_fails_when_the_bracket_moves_at_half_the_step(tmp_path):
    def run(corner, folder, name, errors, step, frac=False):
        window = 200e-12 if step == near_window.MAX_STEP else 190e-12
        return record(errors, window, window)
    with pytest.raises(MeasurementError, match="half|verdicts"):
        near_window.near_window(CORNER, tmp_path, record=run)


def test_search_fails_when_near_never_falls(tmp_path):
    with pytest.raises(MeasurementError, match="still high.*near_up1|still high.*near_down1"):
        near_window.near_window(CORNER, tmp_path, record=fake_runs(2e-9, 2e-9, []))


def test_search_names_a_failed_run(tmp_path):
    def run(corner, folder, name, errors, step, frac=False):
        raise SimulationError("ngspice stopped")
    with pytest.raises(SimulationError, match="run near_(up|down)1.*near_(up|down)1.log"):
        near_window.near_window(CORNER, tmp_path, record=run)


def test_each_judged_cycle_follows_a_cycle_at_zero_error():
    ref, fb, cycle_errors, chosen = near_window.cycle_edges([150e-12, -90e-12], lead_in=2)
    assert list(cycle_errors) == [0, 0, 0, 150e-12, 0, -90e-12]
    assert list(chosen) == [3, 5]
    assert np.allclose(fb - ref, cycle_errors) and np.allclose(np.diff(ref), PERIOD)


def test_a_trap_run_stopped_on_a_small_step_is_run_again_with_gear(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name):
        decks.append((name, deck))
        if "method=trap" in deck:
            raise SimulationError(f"run {name} failed (Timestep too small); see {name}.log")
        errors = [120e-12]
        time, columns = record(errors)
        lines = ["time " + " ".join(columns)]
        lines += [" ".join(f"{value:.9e}" for value in (moment, *(column[index] for column in columns.values())))
                  for index, moment in enumerate(time)]
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
        return ""

    monkeypatch.setattr(near_window, "run", fake_run)
    monkeypatch.setattr(near_window.blockruns, "start_state", lambda *args, **kwargs: (tmp_path / "state.ic", 1.0))
    monkeypatch.setattr(near_window.blockruns, "pfd_pump_deck",
                        lambda corner, title, code, clocks, control, frac=False: ".options method=trap\n" + "\n".join(control))
    time, columns = near_window.transient(CORNER, tmp_path, "near_up1", [120e-12], near_window.MAX_STEP)
    assert [name for name, _ in decks] == ["near_up1", "near_up1_gear"]
    assert "method=gear" in decks[1][1] and "wrdata near_up1_gear.txt" in decks[1][1]
    widths, near = near_window.verdicts(time, columns, VDD, [120e-12])
    assert list(near) == [True]
