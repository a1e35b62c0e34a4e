# ============================================================================
# test_div_counts.py    divider counts, operating points and sweeps
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from sim import divider
from sim.divider import CountError

VDD = 0.7
STEP = 1e-12


def square(edges_up, edges_down, stop, rise=10e-12):
    """Piecewise-linear square wave with 10 ps ramps centred on the given crossings."""
    corners_t, corners_v = [0.0], [0.0]
    events = sorted([(t, 1) for t in edges_up] + [(t, 0) for t in edges_down])
    for t, level in events:
        corners_t += [t - rise / 2, t + rise / 2]
        corners_v += [corners_v[-1], VDD * level]
    corners_t.append(stop)
    corners_v.append(corners_v[-1])
    time = np.arange(0, stop, STEP)
    return time, np.interp(time, corners_t, corners_v)


def clock(period, cycles, offset=20e-12):
    up = offset + period * np.arange(cycles)
    return up, up + period / 2


def divided(clock_up, counts, delay):
    """fb rising a fixed delay after the clock edge that starts each period, high for half of it."""
    starts = np.concatenate(([0], np.cumsum(counts)))
    up = clock_up[starts] + delay
    down = clock_up[starts[:-1] + np.asarray(counts) // 2] + delay
    return up, down


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_edges_found_at_the_middle_crossing():
    up, down = clock(100e-12, 20)
    time, signal = square(up, down, 2.1e-9)
    rising = divider.edges(time, signal, VDD)
    falling = divider.edges(time, signal, VDD, "falling")
    assert rising.size == 20 and falling.size == 20
    assert np.allclose(rising, up, atol=0.05e-12)
    assert np.allclose(falling, down, atol=0.05e-12)


def test_ringing_near_the_middle_adds_no_edge():
    up, down = clock(200e-12, 5)
    time, signal = square(up, down, 1.1e-9)
    ripple = (time > up[2] + 40e-12) & (time < up[2] + 60e-12)
    signal[ripple] = VDD * (0.5 + 0.1 * np.sin(2 * np.pi * time[ripple] / 4e-12))
    assert divider.edges(time, signal, VDD).size == 5


def test_runt_pulse_is_not_an_edge():
    up, down = clock(200e-12, 5)
    time, signal = square(up, down, 1.1e-9)
    runt = (time > down[1] + 30e-12) & (time < down[1] + 40e-12)
    signal[runt] = 0.6 * VDD
    assert divider.edges(time, signal, VDD).size == 5


@pytest.mark.parametrize("case", ["nan", "backwards", "lengths", "single"])
def test_garbled_waveform_raises(case):
    up, down = clock(100e-12, 10)
    time, signal = square(up, down, 1.1e-9)
    if case == "nan":
        signal[300] = np.nan
    elif case == "backwards":
        time[400], time[401] = time[401], time[400]
    elif case == "lengths":
        signal = signal[:-1]
    else:
        time, signal = time[:1], signal[:1]
    with pytest.raises(CountError):
        divider.edges(time, signal, VDD)


def test_flat_signal_has_no_edges():
    time = np.arange(0, 1e-9, STEP)
    assert divider.edges(time, np.full(time.size, VDD), VDD).size == 0


# ----------------------------------------------------------------------------
# Counts between marks
# ----------------------------------------------------------------------------

def test_counts_between_known_marks():
    up, _ = clock(100e-12, 100)
    marks = up[[3, 19, 40, 70]] + 30e-12
    assert list(divider.counts_between(up, marks)) == [16, 21, 30]


def test_mark_on_an_edge_counts_it_in_the_next_period():
    up, _ = clock(100e-12, 50)
    assert list(divider.counts_between(up, up[[5, 21, 40]])) == [16, 19]


def test_missing_clock_edges_raise():
    up, _ = clock(100e-12, 60)
    gapped = np.delete(up, [30, 31])
    with pytest.raises(CountError):
        divider.counts_between(gapped, up[[2, 20, 50]] + 10e-12)


def test_clock_that_stops_before_the_last_mark_raises():
    up, _ = clock(100e-12, 60)
    with pytest.raises(CountError):
        divider.counts_between(up[:40], up[[2, 20, 55]] + 10e-12)


def test_marks_out_of_order_raise():
    up, _ = clock(100e-12, 60)
    with pytest.raises(CountError):
        divider.counts_between(up, up[[2, 30, 20]])


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

def k_waves(time, k_values, change_times):
    bits = []
    for bit in (2, 1, 0):
        levels = [(k >> bit) & 1 for k in k_values]
        wave = np.full(time.size, VDD * levels[0])
        for t, level in zip(change_times, levels[1:]):
            wave[time >= t] = VDD * level
        bits.append(wave)
    return bits


def scenario(period_counts, words, delay=37e-12, period=90e-12):
    """Clock, fb and k waves for the given counts; word i is set during period i - 1."""
    total = int(np.sum(period_counts)) + 20
    up, down = clock(period, total)
    fb_up, fb_down = divided(up, period_counts, delay)
    stop = up[-1] + period
    time, ring = square(up, down, stop)
    _, fb = square(fb_up, fb_down, stop)
    bits = k_waves(time, words, fb_up[:len(words) - 1] + 150e-12)
    return time, ring, fb, bits


def measure(time, ring, fb, bits):
    clock_edges = divider.edges(time, ring, VDD, name="ring")
    fb_edges = divider.edges(time, fb, VDD, name="fb")
    before = np.concatenate(([fb_edges[0] - 1e-9], fb_edges[:-1]))
    words = divider.words(time, bits, (before + fb_edges) / 2, VDD)
    return divider.check_periods(clock_edges, fb_edges, words, skip=1)


def test_right_counts_pass():
    words = [4, 4, 7, 0, 3, 5, 1, 6, 2]
    counts = [2 * (8 + k) for k in words]
    counts, wanted = measure(*scenario(counts, words))
    assert list(counts) == list(wanted)
    assert list(wanted) == [24, 30, 16, 22, 26, 18, 28, 20]


def test_halved_divider_is_caught():
    words = [4, 7, 0, 3, 5]
    counts, wanted = measure(*scenario([8 + k for k in words], words))
    assert np.all(counts * 2 == wanted[:counts.size])


def test_one_count_short_is_caught():
    words = [4, 7, 0, 3, 5]
    true = [2 * (8 + k) for k in words]
    true[3] -= 1
    counts, wanted = measure(*scenario(true, words))
    assert list(counts != wanted) == [False, False, True, False]


def test_counts_taken_on_the_falling_fb_edge_differ():
    words = [4, 7, 0, 3, 5, 1]
    time, ring, fb, bits = scenario([2 * (8 + k) for k in words], words)
    clock_edges = divider.edges(time, ring, VDD)
    rising = divider.counts_between(clock_edges, divider.edges(time, fb, VDD))
    falling = divider.counts_between(clock_edges, divider.edges(time, fb, VDD, "falling"))
    assert list(rising) == [2 * (8 + k) for k in words]
    assert list(falling) != list(rising)


def test_k_taken_one_period_late_is_caught():
    words = [4, 7, 0, 3, 5, 1]
    time, ring, fb, bits = scenario([2 * (8 + k) for k in words], words)
    clock_edges = divider.edges(time, ring, VDD)
    fb_edges = divider.edges(time, fb, VDD)
    after = np.concatenate((fb_edges[1:], [fb_edges[-1] + 1e-9]))
    late = divider.words(time, bits, (fb_edges + after) / 2, VDD)
    counts, wanted = divider.check_periods(clock_edges, fb_edges, late, skip=1)
    assert list(counts != wanted) == [True, True, True, True, False]


def test_word_between_levels_raises():
    time = np.arange(0, 1e-9, STEP)
    bits = [np.full(time.size, 0.5 * VDD), np.zeros(time.size), np.zeros(time.size)]
    with pytest.raises(CountError):
        divider.words(time, bits, [0.5e-9], VDD)


def test_too_few_fb_edges_raise():
    up, _ = clock(100e-12, 60)
    with pytest.raises(CountError):
        divider.check_periods(up, up[[5, 30]], [4, 4], skip=1)


def test_word_count_must_match_fb_edges():
    up, _ = clock(100e-12, 90)
    with pytest.raises(CountError):
        divider.check_periods(up, up[[5, 29, 53, 77]], [4, 4, 4], skip=1)


@pytest.mark.parametrize("k, cycles", [(0, 16), (4, 24), (7, 30)])
def test_division(k, cycles):
    assert divider.division(k) == cycles


def test_division_outside_the_range_raises():
    with pytest.raises(CountError):
        divider.division([3, 8])


def test_fb_on_a_clock_edge_counts_the_same():
    words = [4, 7, 0, 3, 5, 1]
    period = 90e-12
    time, ring, fb, bits = scenario([2 * (8 + k) for k in words], words, delay=period)
    jitter = np.array([-0.4e-12, 0.4e-12] * 4)
    clock_edges = divider.edges(time, ring, VDD)
    fb_edges = divider.edges(time, fb, VDD)
    fb_edges = fb_edges + jitter[:fb_edges.size]
    raw = divider.counts_between(clock_edges, fb_edges[1:])
    words_in_force = divider.words(time, bits, fb_edges - 0.5e-9, VDD)
    counts, wanted = divider.check_periods(clock_edges, fb_edges, words_in_force, skip=1)
    assert list(raw) != list(wanted)
    assert list(counts) == list(wanted)


def test_fb_that_drifts_against_the_clock_raises():
    up, _ = clock(100e-12, 120)
    marks = up[[5, 29, 53, 77]] + np.array([10e-12, 30e-12, 50e-12, 70e-12])
    with pytest.raises(CountError):
        divider.check_periods(up, marks, [4, 4, 4, 4], skip=0)


# ----------------------------------------------------------------------------
# Operating point read back for a uic start
# ----------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"


def op_print():
    return (CASES / "div_op_print.txt").read_text()


def test_node_voltages_of_a_chain_operating_point():
    voltages = divider.node_voltages(op_print())
    assert len(voltages) == 120
    assert voltages["fb"] == pytest.approx(0.69999659969, abs=1e-11)
    assert voltages["xpcount.word2_b"] == pytest.approx(1.6877332025e-04, rel=1e-9)
    assert voltages["clk_src"] == 0.0
    assert not any("#" in name or name.startswith("n.") for name in voltages)


def test_initial_conditions_set_the_flop_nodes():
    voltages = divider.node_voltages(op_print())
    lines = divider.initial_conditions(voltages, {"fb": 0.0, "xpcount.c0": 1.0, "xdiv2.state": 0.5}, 0.665)
    assert len(lines) == len(voltages)
    assert ".ic v(fb)=0" in lines
    assert ".ic v(xpcount.c0)=0.665" in lines
    assert ".ic v(xdiv2.state)=0.3325" in lines
    assert ".ic v(qb)=8.7832e-07" in lines


@pytest.mark.parametrize("case", ["nan", "unit", "short"])
def test_garbled_operating_point_raises(case):
    text = op_print()
    if case == "nan":
        text = text.replace("fb = 6.9999659969e-01", "fb = nan")
    elif case == "unit":
        text = text.replace("fb = 6.9999659969e-01", "fb = 0.7V")
    else:
        text = "\n".join(text.splitlines()[:12])
    with pytest.raises(divider.OperatingPointError):
        divider.node_voltages(text)


def test_set_node_missing_or_off_the_rails_raises():
    voltages = divider.node_voltages(op_print())
    with pytest.raises(divider.OperatingPointError):
        divider.initial_conditions(voltages, {"xpcount.count0": 1.0}, 0.7)
    with pytest.raises(divider.OperatingPointError):
        divider.initial_conditions(voltages, {"fb": 1.5}, 0.7)
    with pytest.raises(divider.OperatingPointError):
        divider.initial_conditions(voltages, {"fb": 0.0}, 0.0)


# ----------------------------------------------------------------------------
# Bench sweep and k sequence
# ----------------------------------------------------------------------------

def threshold_trial(limit, calls=None):
    def trial(ghz):
        if calls is not None:
            calls.append(ghz)
        return ghz <= limit
    return trial


def test_sweep_brackets_the_failure_within_the_resolution():
    from benches import div
    calls = []
    passed, bounded = div.sweep([11.0, 13.75, 17.19, 21.48], threshold_trial(15.3, calls))
    assert bounded
    assert passed <= 15.3 < passed * (1 + div.SWEEP_RESOLUTION) + 1e-9
    assert calls[:3] == [11.0, 13.75, 17.19]


def test_sweep_that_fails_at_once_gives_no_rate():
    from benches import div
    assert div.sweep([11.0, 13.75], threshold_trial(9.0)) == (None, True)


def test_sweep_ends_unbounded_where_the_source_stops():
    from benches import div

    def trial(ghz):
        return None if ghz > 14 else True

    assert div.sweep([11.0, 13.75, 17.19], trial) == (13.75, False)


def test_sweep_rates_start_at_the_margin_over_the_ring_top():
    from benches import div
    for corner, top in div.RING_TOP.items():
        found = div.rates(corner)
        assert found[0] == pytest.approx(1.1 * top, abs=0.01)
        assert found[-1] <= div.SOURCE_LIMIT / 1e9
        assert all(later > earlier for earlier, later in zip(found, found[1:]))


def test_transitions_hold_every_ordered_pair_once():
    from benches import div
    sequence = div.transitions()
    pairs = list(zip(sequence, sequence[1:]))
    assert len(pairs) == 64 and len(set(pairs)) == 64
    assert set(sequence) == set(range(8))


def test_node_voltages_from_wrnodev():
    voltages = divider.node_voltages((CASES / "div_wrnodev.ic").read_text())
    assert len(voltages) == 89
    assert voltages["xvco.ring1"] == pytest.approx(-0.0147477, abs=1e-9)
    assert voltages["xvco.ring2"] == pytest.approx(0.680875, abs=1e-9)
    assert voltages["fb"] == pytest.approx(8.81083e-07, rel=1e-9)


def test_wrnodev_line_with_a_garbled_value_raises():
    text = (CASES / "div_wrnodev.ic").read_text().replace(".ic v(fb) = 8.81083e-07", ".ic v(fb) = 8.8e-07x")
    with pytest.raises(divider.OperatingPointError):
        divider.node_voltages(text)
