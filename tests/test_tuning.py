# ============================================================================
# test_tuning.py    known-answer tests of the tuning-curve measurements
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import tuning
from model.measure import MeasurementError
from model.spice import Corner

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
    assert tuning.frequency(time, wave, VDD / 2, 0.1e-9, 1.95e-9) == pytest.approx(3.1e9, rel=1e-3)
    assert tuning.frequency(time, wave, VDD / 2, 2.2e-9, 4e-9) == pytest.approx(7.9e9, rel=1e-3)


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
# Gain, run plan and waveform files
# ----------------------------------------------------------------------------

def test_mean_gain_over_the_window():
    curve = tuning.Curve(5, (0.2, 0.35, 0.5), (3.0e9, 3.3e9, 3.45e9), (1e-3,) * 3)
    assert tuning.mean_gain(curve) == pytest.approx(1.5e9)


def test_mean_gain_needs_both_window_ends():
    curve = tuning.Curve(5, (0.2, 0.35), (3.0e9, 3.3e9), (1e-3,) * 2)
    with pytest.raises(MeasurementError, match="0.5"):
        tuning.mean_gain(curve)


def test_each_window_lies_inside_its_own_level():
    plan = tuning.Plan(7, (0.2, 0.35, 0.5, 0.7), 1e-9, 0.3e-9, 2e-12)
    steps = np.array([float(word) for word in tuning._staircase(plan).split()]).reshape(-1, 2)
    for index, (start, stop) in enumerate(plan.windows()):
        level_start = plan.start + index * plan.hold
        assert level_start < start < stop <= level_start + plan.hold + 1e-18
        inside = steps[(steps[:, 0] > level_start + 2e-12) & (steps[:, 0] < level_start + plan.hold)]
        assert np.all(inside[:, 1] == plan.volts[index])
        assert np.interp(0.5 * (start + stop), steps[:, 0], steps[:, 1]) == pytest.approx(plan.volts[index])
    assert plan.stop == pytest.approx(4.3e-9)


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


def test_deck_needs_the_ring_in_the_netlist(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=0.7\n")
    netlist.write_text(".subckt buf vdd vss in out\n.ends\n")
    corner = Corner("typical", 0.7, 25, header, netlist, tmp_path)
    with pytest.raises(MeasurementError, match="no vco"):
        tuning.deck(corner, [tuning.Plan(0, (0.2,), 1e-9, 0, 1e-12)], "case")


def test_deck_adds_a_div2_stand_in_only_where_none_is_given(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    plan = tuning.Plan(3, (0.2, 0.5), 1e-9, 0.2e-9, 2e-12)
    for cells, count in ((".subckt vco a\n.ends\n.subckt buf a\n.ends\n", 1),
                         (".subckt vco a\n.ends\n.subckt buf a\n.ends\n.subckt div2 vdd vss ck q qb\n.ends\n", 0)):
        netlist = tmp_path / "cells.spice"
        netlist.write_text(cells)
        corner = Corner("typical", 0.7, 25, header, netlist, tmp_path)
        text = tuning.deck(corner, [plan], "case")
        assert text.lower().count(".subckt div2") == count
        assert "alterparam bit0=1" in text and "alterparam bit2=0" in text
