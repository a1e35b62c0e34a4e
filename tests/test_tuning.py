# ============================================================================
# test_tuning.py    known-answer tests of the tuning-curve measurements
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from sim import tuning
from sim.measure import MeasurementError
from sim.spice import Corner

CASES = Path(__file__).parent / "cases"
VDD   = 0.7


def ring(frequencies, spans, step=0.7e-12, edge=12e-12):
    """Square wave holding each frequency for its span, phase continuous."""
    time = np.arange(0, sum(spans), step)
    rate = np.zeros_like(time)
    start = 0.0
    for frequency, span in zip(frequencies, spans):
        rate[(time >= start) & (time < start + span)] = frequency
        start += span
    phase = np.cumsum(rate) * step
    # a trapezoid through vdd/2 at whole and half cycles
    wave = np.clip(0.5 + np.sin(2 * np.pi * phase) * (1 / (2 * np.pi * edge * frequencies[0])), 0, 1)
    return time, VDD * wave


# ----------------------------------------------------------------------------
# Frequency from a waveform
# ----------------------------------------------------------------------------

def test_frequency_of_a_steady_ring():
    time, wave = ring([5.2e9], [3e-9])
    assert tuning.frequency(time, wave, VDD / 2, 0.5e-9, 3e-9) == pytest.approx(5.2e9, rel=2e-4)


def test_frequency_counts_only_the_window():
    time, wave = ring([3.1e9, 7.9e9], [2e-9, 2e-9])
    assert tuning.frequency(time, wave, VDD / 2, 0.1e-9, 1.95e-9, periods=4) == pytest.approx(3.1e9, rel=1e-3)
    assert tuning.frequency(time, wave, VDD / 2, 2.2e-9, 4e-9, periods=12) == pytest.approx(7.9e9, rel=1e-3)


# Periods of 180 and 220 ps in turn, as a divider's load gives them
def alternating(count, first=180e-12, second=220e-12, step=0.5e-12):
    edges = np.cumsum([first if index % 2 else second for index in range(count)])
    time = np.arange(0, edges[-1] + 50e-12, step)
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + 60e-12)] = VDD
    return time, wave


@pytest.mark.parametrize("start", [0.15e-9, 0.35e-9])
def test_frequency_takes_an_even_count_whatever_the_window_holds(start):
    time, wave = alternating(40)
    assert tuning.frequency(time, wave, VDD / 2, start, start + 3.5e-9, periods=12) == pytest.approx(5e9, rel=1e-3)
    # all 15 periods of the window would read 1.5 % off
    assert tuning.frequency(time, wave, VDD / 2, start, start + 3.5e-9, periods=15) != pytest.approx(5e9, rel=5e-3)


def test_frequency_is_not_doubled_by_an_uneven_duty_cycle():
    time = np.arange(0, 4e-9, 0.5e-12)
    phase = np.mod(time * 4e9, 1)
    wave = np.where(phase < 0.3, VDD, 0.0)
    assert tuning.frequency(time, wave, VDD / 2, 0.1e-9, 4e-9) == pytest.approx(4e9, rel=1e-3)


def test_frequency_needs_enough_edges():
    time, wave = ring([2e9], [2e-9])
    with pytest.raises(MeasurementError, match="rising edges"):
        tuning.frequency(time, wave, VDD / 2, 0.2e-9, 1.4e-9, periods=3)


def test_frequency_of_a_stopped_ring_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasurementError):
        tuning.frequency(time, np.full(time.size, 0.3), VDD / 2, 0, 2e-9)


def test_frequency_rejects_garbled_input():
    time, wave = ring([5e9], [2e-9])
    broken = wave.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        tuning.frequency(time, broken, VDD / 2, 0, 2e-9)
    with pytest.raises(MeasurementError):
        tuning.frequency(time[:-1], wave, VDD / 2, 0, 2e-9)
    with pytest.raises(MeasurementError, match="empty"):
        tuning.frequency(time, wave, VDD / 2, 1e-9, 1e-9)


# ----------------------------------------------------------------------------
# Overlap of adjacent bands
# ----------------------------------------------------------------------------

def test_overlap_shares_of_known_bands():
    shares = tuning.overlaps([1.0, 1.1, 1.25], [1.2, 1.3, 1.5])
    assert shares == pytest.approx([0.5, 0.25])


def test_overlap_is_a_share_of_the_narrower_span():
    assert tuning.overlaps([1.0, 1.3], [1.4, 1.5]) == pytest.approx([0.5])
    assert tuning.overlaps([1.0, 1.1], [1.2, 1.5]) == pytest.approx([0.5])


def test_least_overlap_picks_the_worst_pair_in_either_order():
    assert tuning.least_overlap([1.0, 1.15, 1.2], [1.2, 1.35, 1.5]) == pytest.approx((0.25, 0))
    assert tuning.least_overlap([1.0, 1.05, 1.25], [1.2, 1.3, 1.5]) == pytest.approx((0.2, 1))


def test_a_gap_gives_a_negative_overlap():
    share, pair = tuning.least_overlap([1.0, 1.1, 1.3], [1.2, 1.25, 1.5])
    assert pair == 1
    assert share == pytest.approx(-0.05 / 0.15)


def test_overlap_rejects_swapped_edges():
    with pytest.raises(MeasurementError, match="no span"):
        tuning.overlaps([1.0, 1.3], [1.2, 1.1])


def test_overlap_rejects_a_band_slower_than_the_one_below():
    with pytest.raises(MeasurementError, match="not faster"):
        tuning.overlaps([1.0, 0.95, 1.2], [1.1, 1.05, 1.3])


@pytest.mark.parametrize("lows, highs", [([1.0], [1.1]), ([1.0, 1.1], [1.2]),
                                         ([1.0, np.nan], [1.2, 1.3]), ([], [])])
def test_overlap_rejects_missing_or_garbled_edges(lows, highs):
    with pytest.raises(MeasurementError):
        tuning.overlaps(lows, highs)


# ----------------------------------------------------------------------------
# Gains
# ----------------------------------------------------------------------------

LEVELS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)


def bent_curve(band=21):
    """2 GHz/V up to 0.35 V, then 1 GHz/V, as a band's gain halves across the window."""
    hertz = [5e9 + 2e9 * min(volts, 0.35) - 2e9 * 0.2 + 1e9 * max(volts - 0.35, 0) for volts in LEVELS]
    return tuning.Curve(band, LEVELS, tuple(hertz), (1e-3,) * len(LEVELS))


def test_mean_gain_over_the_window():
    curve = tuning.Curve(5, (0.2, 0.35, 0.5), (3.0e9, 3.3e9, 3.45e9), (1e-3,) * 3)
    assert tuning.mean_gain(curve) == pytest.approx(1.5e9)


def test_mean_gain_needs_both_window_ends():
    curve = tuning.Curve(5, (0.2, 0.35), (3.0e9, 3.3e9), (1e-3,) * 2)
    with pytest.raises(MeasurementError, match="0.5"):
        tuning.mean_gain(curve)


def test_local_gains_follow_the_bend_in_order():
    gains = tuning.local_gains(bent_curve())
    assert gains == pytest.approx([2e9, 2e9, 2e9, 1e9, 1e9, 1e9], rel=1e-9)
    assert tuning.mean_gain(bent_curve()) == pytest.approx(1.5e9)


def test_local_gains_leave_out_levels_outside_the_window():
    curve = bent_curve()
    wider = tuning.Curve(31, curve.volts + (0.7,), curve.hertz + (9e9,), curve.watts + (1e-3,))
    assert len(tuning.local_gains(wider)) == 6
    assert tuning.frequency_at(wider, 0.7) == 9e9


@pytest.mark.parametrize("volts, hertz", [((0.2,), (3e9,)),
                                          ((0.2, 0.35, 0.5), (3e9, np.nan, 3.4e9)),
                                          ((0.2, 0.5, 0.35), (3e9, 3.4e9, 3.3e9))])
def test_local_gains_reject_missing_or_garbled_levels(volts, hertz):
    with pytest.raises(MeasurementError):
        tuning.local_gains(tuning.Curve(2, volts, hertz, (1e-3,) * len(volts)))


def test_frequency_at_a_level_that_was_not_run_fails():
    with pytest.raises(MeasurementError, match="0.301 V"):
        tuning.frequency_at(bent_curve(), 0.3 + 1e-3)


# ----------------------------------------------------------------------------
# Run plan
# ----------------------------------------------------------------------------

def test_each_window_lies_inside_its_own_level():
    plan = tuning.Plan(7, (0.2, 0.35, 0.5, 0.7), 1e-9, 0.3e-9, 0.25e-9, 2e-12)
    steps = np.array([float(word) for word in tuning._staircase(plan).split()]).reshape(-1, 2)
    for index, (start, stop) in enumerate(plan.windows()):
        level_start = plan.start + index * plan.hold
        assert start == pytest.approx(level_start + 0.25e-9)
        assert stop == pytest.approx(level_start + plan.hold)
        inside = steps[(steps[:, 0] > level_start + tuning.RAMP) & (steps[:, 0] < level_start + plan.hold)]
        assert np.all(inside[:, 1] == plan.volts[index])
        assert np.interp(0.5 * (start + stop), steps[:, 0], steps[:, 1]) == pytest.approx(plan.volts[index])
    assert plan.stop == pytest.approx(4.3e-9)


@pytest.mark.parametrize("period", [370e-12, 80e-12])
def test_a_plan_holds_enough_periods_after_each_step(period):
    plan = tuning._plan(4, LEVELS, period)
    assert plan.settle >= tuning.SETTLE_TIME
    assert plan.settle >= tuning.SETTLE * period
    assert plan.hold - plan.settle >= (tuning.PERIODS + 1) * period
    assert plan.step <= min(tuning.MAX_STEP, period / tuning.STEPS) + 1e-18
    assert plan.stop == pytest.approx(plan.start + 7 * plan.hold)


def test_a_plan_reads_the_periods_it_is_given():
    four, two = tuning._plan(4, LEVELS, 200e-12), tuning._plan(4, LEVELS, 200e-12, periods=2)
    assert (four.periods, two.periods) == (tuning.PERIODS, 2)
    assert two.settle == four.settle
    assert two.hold - two.settle == pytest.approx(3 * 200e-12 * tuning.MARGIN)
    assert four.hold - four.settle == pytest.approx((tuning.PERIODS + 1) * 200e-12 * tuning.MARGIN)


@pytest.mark.parametrize("periods", [2, 4])
def test_a_sweep_and_its_checks_read_the_periods_asked(monkeypatch, tmp_path, periods):
    corner = Corner("typical", VDD, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    asked = []

    def run_plans(corner, plans, folder, prefix, processes):
        asked.extend(plans)
        waves = {}
        for plan in plans:
            spans = [plan.start + plan.hold] + [plan.hold] * (len(plan.volts) - 1)
            time, wave = ring([4e9 + 2e9 * volts for volts in plan.volts], spans)
            waves[plan.band] = (time, wave, np.full(time.size, -1e-4))
        return waves

    monkeypatch.setattr(tuning, "_probe", lambda corner, bands, level, folder, processes:
                        {band: 1 / (4e9 + 2e9 * level) for band in bands})
    monkeypatch.setattr(tuning, "_run_plans", run_plans)
    curves = tuning.sweep(corner, {3: [0.3, 0.35, 0.4], 9: [0.3, 0.35, 0.4]}, tmp_path, check=2, periods=periods)
    assert {plan.periods for plan in asked} == {periods}
    assert len(asked) == 2 + 2 * 2
    for band, curve in curves.items():
        assert curve.hertz == pytest.approx([4.6e9, 4.7e9, 4.8e9], rel=5e-4)


# ----------------------------------------------------------------------------
# Waveform and operating point files
# ----------------------------------------------------------------------------

def test_waveform_file_reads_by_column_name(tmp_path):
    path = tmp_path / "band05.txt"
    path.write_text("time v(ring) i(vvco)\n0 0.1 -1e-3\n1e-12 0.2 -2e-3\n2e-12 0.3 -3e-3\n")
    columns = tuning._read(path)
    assert columns["v(ring)"] == pytest.approx([0.1, 0.2, 0.3])
    assert columns["i(vvco)"] == pytest.approx([-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize("name", ["tuning_header_only.txt", "tuning_short_row.txt", "tuning_absent.txt"])
def test_missing_or_garbled_waveform_file_fails(name):
    with pytest.raises(MeasurementError):
        tuning._read(CASES / name)


def start_lines(path):
    found = {}
    for line in path.read_text().splitlines()[1:]:
        node, volts = line[len(".ic v("):].split(")=")
        found[node] = float(volts)
    return found


def test_start_state_holds_the_ring_and_shifts_each_bank_drain(tmp_path):
    target = tuning.start_state(CASES / "tuning_operating_point.ic", 0.7, tmp_path / "start.ic")
    found = start_lines(target)
    assert found["xvco.ring1"] == pytest.approx(0.7)
    assert found["xvco.ring2"] == pytest.approx(0.0)
    assert found["xvco.ring3"] == pytest.approx(0.0)
    # stage 1 held at vdd, the others at 0, against a running mean of 0.48 vdd
    assert found["xvco.ring1_fine0"] == pytest.approx(0.695152 + 0.52 * 0.7)
    assert found["xvco.ring2_half"] == pytest.approx(0.698 - 0.48 * 0.7)
    assert "vctrl" not in found and "vdd" not in found and "xvco.ring1_up1" not in found
    assert not any("#" in node for node in found)
    assert tuning.start_state(CASES / "tuning_operating_point.ic", 0.665, tmp_path / "slow.ic")
    assert start_lines(tmp_path / "slow.ic")["xvco.ring1"] == pytest.approx(0.665)


def test_start_state_needs_a_bank_drain(tmp_path):
    point = tmp_path / "point.ic"
    point.write_text("".join(f".ic v({node}) = 0.3\n" for node in tuning.RING_HELD) + ".ic v(vctrl) = 0.2\n")
    with pytest.raises(MeasurementError, match="no bank drain"):
        tuning.start_state(point, 0.7, tmp_path / "start.ic")


@pytest.mark.parametrize("name, reason", [("tuning_operating_point_no_ring2.ic", "xvco.ring2"),
                                          ("tuning_operating_point_nan.ic", "ring2_low3"),
                                          ("tuning_operating_point_cut.ic", "unread line"),
                                          ("tuning_operating_point_absent.ic", "wrote no")])
def test_start_state_rejects_a_missing_or_garbled_point(tmp_path, name, reason):
    with pytest.raises(MeasurementError, match=reason):
        tuning.start_state(CASES / name, 0.7, tmp_path / "start.ic")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def corner_with(tmp_path, cells):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    return Corner("typical", 0.7, 25, header, netlist, tmp_path)


CELLS = ".subckt vco a\n.ends\n.subckt buf a\n.ends\n"
PLAN  = tuning.Plan(5, (0.2, 0.5), 1e-9, 0.2e-9, 0.2e-9, 2e-12)


def test_deck_needs_the_ring_in_the_netlist(tmp_path):
    corner = corner_with(tmp_path, ".subckt buf vdd vss in out\n.ends\n")
    with pytest.raises(MeasurementError, match="no vco"):
        tuning.deck(corner, PLAN, "case")


def test_deck_adds_a_div2_stand_in_only_where_none_is_given(tmp_path):
    for cells, count in ((CELLS, 1), (CELLS + ".subckt div2 vdd vss ck q qb\n.ends\n", 0)):
        text = tuning.deck(corner_with(tmp_path, cells), PLAN, "case")
        assert text.lower().count(".subckt div2") == count


def test_deck_sets_the_band_through_inverting_drivers(tmp_path):
    text = tuning.deck(corner_with(tmp_path, CELLS), PLAN, "case")
    # band 5 is 00101, and each driver inverts its input
    assert "Vband0 band0_in 0 0\n" in text and "Vband2 band2_in 0 0\n" in text
    for bit in (1, 3, 4):
        assert f"Vband{bit} band{bit}_in 0 {{vdd}}\n" in text


def test_operating_point_deck_holds_the_ring_and_the_run_starts_from_it(tmp_path):
    corner = corner_with(tmp_path, CELLS)
    point = tuning.deck(corner, PLAN, "case_op")
    assert ".ic v(xvco.ring1)={1.0*vdd} v(xvco.ring2)={0.0*vdd} v(xvco.ring3)={0.0*vdd}" in point
    assert "wrnodev case_op.ic" in point and " uic" not in point
    free = tuning.deck(corner, PLAN, "case_balance", held=False)
    assert ".ic " not in free and "noopiter" in free
    state = tuning.start_state(CASES / "tuning_operating_point.ic", 0.7, tmp_path / "start.ic")
    text = tuning.deck(corner, PLAN, "case", state)
    assert ".include start.ic" in text
    assert "tran 2e-12 2.2e-09 0 2e-12\n" in text and " uic" not in text


# ----------------------------------------------------------------------------
# Convergence check
# ----------------------------------------------------------------------------

SWEPT = tuning.Curve(20, (0.30, 0.31, 0.32, 0.33), (6.00e9, 6.03e9, 6.06e9, 6.08e9), (0, 0, 0, 0))


def checked(hertz, volts=(0.31, 0.32, 0.33)):
    return tuning.Curve(20, volts, tuple(hertz), (0,) * len(volts))


def test_compare_gives_the_largest_moves():
    moves = tuning.compare(SWEPT, checked((6.03e9, 6.0603e9, 6.0804e9)), "settle doubled")
    assert moves[0] == pytest.approx(0.4e6 / 6.08e9)
    # slopes 3.03 and 2.01 GHz/V against 3.0 and 2.0
    assert moves[1] == pytest.approx(0.01)


def test_compare_raises_on_a_level_that_moves_naming_band_level_and_readings():
    with pytest.raises(MeasurementError, match=r"band 20 at 0\.3200 V does not settle: 6\.060000 GHz in the "
                                               r"sweep, 6\.064000 GHz with the settle doubled"):
        tuning.compare(SWEPT, checked((6.03e9, 6.064e9, 6.08e9)), "settle doubled")
    with pytest.raises(MeasurementError, match=r"0\.3100 V does not converge"):
        tuning.compare(SWEPT, checked((6.0e9, 6.0336e9, 6.06e9), (0.30, 0.31, 0.32)), "step halved")


def test_compare_raises_on_a_slope_that_moves_in_either_direction():
    # each level within 0.05 %, the slope between the first two 2.7 % off
    for hertz in ((6.0299e9, 6.0607e9, 6.08e9), (6.0301e9, 6.0593e9, 6.08e9)):
        with pytest.raises(MeasurementError, match=r"between 0\.3100 and 0\.3200 V does not settle"):
            tuning.compare(SWEPT, checked(hertz), "settle doubled")


def test_compare_rejects_a_level_that_was_not_swept():
    with pytest.raises(MeasurementError, match="not measured at 0.34"):
        tuning.compare(SWEPT, checked((6.03e9, 6.06e9, 6.09e9), (0.32, 0.33, 0.34)), "settle doubled")


def test_check_bands_and_levels():
    assert tuning.check_bands({5: [], 9: [], 31: [], 0: []}, 2) == [0, 31]
    assert tuning.check_bands({5: [], 9: [], 31: [], 0: []}, 3) == [0, 9, 31]
    assert tuning.check_bands({12: []}, 2) == [12]
    assert tuning.check_levels((0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)) == [0.3, 0.35, 0.4]
    assert tuning.check_levels((0.3, 0.31)) == [0.3, 0.31]


def test_set_apart_state_sets_the_ring_apart_and_keeps_the_rest(tmp_path):
    target = tuning.set_apart_state(CASES / "tuning_operating_point.ic", 0.7, tmp_path / "start.ic")
    found = start_lines(target)
    assert found["xvco.ring1"] == pytest.approx(0.7)
    assert found["xvco.ring2"] == pytest.approx(0.0)
    assert found["xvco.ring3"] == pytest.approx(0.35)
    assert found["xvco.ring1_fine0"] == pytest.approx(0.695152)
    assert found["vctrl"] == pytest.approx(0.20052)
    assert not any("#" in node for node in found)
    assert tuning.set_apart_state(CASES / "tuning_operating_point.ic", 0.665, tmp_path / "slow.ic")
    assert start_lines(tmp_path / "slow.ic")["xvco.ring3"] == pytest.approx(0.3325)

