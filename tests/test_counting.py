# ============================================================================
# test_counting.py    ring counts, pump correction and power on known signals
# ============================================================================

import numpy as np
import pytest

from sim.counting import (average_power, correction_error, counter_words, expected_counts,
                            net_correction, ripple_amplitude, rising, ring_counts, wrong_counts)
from sim.measure import MeasurementError

VDD = 0.7
STEP = 0.5e-12


def square(time, period, delay=0.0, edge=10e-12):
    """Full-swing square wave with linear edges, rising at delay + j period."""
    phase = np.mod(time - delay, period)
    high = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * high


def pulses(time, starts, width, edge=5e-12):
    signal = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        signal += VDD * (rise - fall)
    return signal


# ----------------------------------------------------------------------------
# Ring counts
# ----------------------------------------------------------------------------

RING = 1 / 6e9


def ring_and_divided(counts, delay=23e-12):
    """Ring edges, and divided edges a fixed delay after every count-th ring edge."""
    total = sum(counts) + 4
    ring = 20e-12 + RING * np.arange(total)
    marks = np.concatenate(([1], 1 + np.cumsum(counts)))
    return ring, ring[marks] + delay


def test_counts_match_the_pattern():
    pattern = [24, 24, 22, 26, 30, 16, 24]
    ring, divided = ring_and_divided(pattern)
    assert list(ring_counts(ring, divided)) == pattern


def test_count_from_waveforms():
    time = np.arange(0, 20e-9, STEP)
    ring = rising(time, square(time, RING, 7e-12), VDD)
    divided = rising(time, square(time, 24 * RING, 7e-12 + 3e-12 + 2 * RING), VDD)
    assert len(divided) >= 4
    assert set(ring_counts(ring, divided)) == {24}


def test_a_dropped_ring_edge_shows():
    ring, divided = ring_and_divided([24, 24, 24])
    dropped = np.delete(ring, 30)
    assert list(ring_counts(dropped, divided)) == [24, 23, 24]


def test_edge_on_an_edge_counts_once():
    ring, divided = ring_and_divided([24, 24], delay=0.0)
    assert list(ring_counts(ring, divided)) == [24, 24]


def test_ring_must_span_the_divided_edges():
    ring, divided = ring_and_divided([24, 24])
    with pytest.raises(MeasurementError):
        ring_counts(ring[5:], divided)
    with pytest.raises(MeasurementError):
        ring_counts(ring[:-10], divided)


def test_garbled_edges_raise():
    ring, divided = ring_and_divided([24, 24])
    with pytest.raises(MeasurementError):
        ring_counts(ring, divided[:1])
    with pytest.raises(MeasurementError):
        ring_counts(ring[::-1], divided)
    with pytest.raises(MeasurementError):
        ring_counts(np.append(ring, np.nan), divided)


# ----------------------------------------------------------------------------
# Counter words and expected counts
# ----------------------------------------------------------------------------

def word_bits(time, divided, words, settle=0.3e-9):
    """Bit waveforms (most significant first) changing `settle` after each divided edge."""
    bits = []
    for shift in (2, 1, 0):
        level = np.zeros_like(time)
        for start, word in zip(divided[:-1], words):
            level[time >= start + settle] = VDD * ((word >> shift) & 1)
        bits.append(level)
    return bits


def test_words_read_mid_period():
    time = np.arange(0, 30e-9, 1e-12)
    divided = 1e-9 + 4e-9 * np.arange(6)
    words = [4, 1, 6, 3, 5]
    assert list(counter_words(time, word_bits(time, divided, words), divided, VDD)) == words


def test_swapped_bit_order_reads_otherwise():
    time = np.arange(0, 30e-9, 1e-12)
    divided = 1e-9 + 4e-9 * np.arange(4)
    bits = word_bits(time, divided, [4, 4, 4])
    assert list(counter_words(time, bits[::-1], divided, VDD)) == [1, 1, 1]


def test_word_between_levels_raises():
    time = np.arange(0, 30e-9, 1e-12)
    divided = 1e-9 + 4e-9 * np.arange(4)
    bits = word_bits(time, divided, [4, 4, 4])
    bits[0] = 0.5 * bits[0]
    with pytest.raises(MeasurementError):
        counter_words(time, bits, divided, VDD)


def test_expected_counts():
    assert list(expected_counts([4, 0, 7, 2])) == [24, 16, 30, 20]
    with pytest.raises(MeasurementError):
        expected_counts([8])
    with pytest.raises(MeasurementError):
        expected_counts([])


def test_wrong_counts_name_the_periods():
    assert list(wrong_counts([24, 23, 24, 25], [24, 24, 24, 24])) == [1, 3]
    with pytest.raises(MeasurementError):
        wrong_counts([24, 24], [24])


# ----------------------------------------------------------------------------
# Pump correction
# ----------------------------------------------------------------------------

def test_net_correction_in_seconds():
    time = np.arange(0, 40e-9, 1e-12)
    starts = 2e-9 + 4e-9 * np.arange(9)
    up = pulses(time, starts, 75e-12)
    down = pulses(time, starts, 45e-12)
    correction = net_correction(time, up, down, VDD, 1e-9, 39e-9)
    assert correction == pytest.approx(9 * 30e-12, rel=0.02)


def test_correction_sign():
    time = np.arange(0, 20e-9, 1e-12)
    starts = 2e-9 + 4e-9 * np.arange(4)
    late = net_correction(time, pulses(time, starts, 70e-12), pulses(time, starts, 40e-12),
                          VDD, 0, 19e-9)
    early = net_correction(time, pulses(time, starts, 40e-12), pulses(time, starts, 70e-12),
                           VDD, 0, 19e-9)
    assert late > 0 > early
    assert correction_error(late, +30e-12) == 0
    assert correction_error(early, +30e-12) == 1
    assert correction_error(late, -30e-12) == 1
    assert correction_error(0.0, +30e-12) == 1
    with pytest.raises(MeasurementError):
        correction_error(late, 0.0)


def test_correction_window_outside_raises():
    time = np.arange(0, 20e-9, 1e-12)
    flat = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        net_correction(time, flat, flat, VDD, 5e-9, 25e-9)
    with pytest.raises(MeasurementError):
        net_correction(time, flat, flat[:-1], VDD, 0, 10e-9)


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def test_power_over_whole_periods():
    time = np.arange(0, 45e-9, 1e-12)
    period = 4e-9
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * time / period)
    power = average_power(time, current, VDD, 4e-9, period, 10)
    assert power == pytest.approx(VDD * 2e-3, rel=1e-4)


def test_power_counts_a_spike_once_a_period():
    time = np.arange(0, 45e-9, 0.5e-12)
    period = 4e-9
    spikes = pulses(time, 1e-9 + period * np.arange(11), 100e-12, edge=1e-12) / VDD * 10e-3
    power = average_power(time, 1e-3 + spikes, VDD, 0.5e-9, period, 10)
    assert power == pytest.approx(VDD * (1e-3 + 10e-3 * 100e-12 / period), rel=0.01)


def test_power_window_and_input_checks():
    time = np.arange(0, 20e-9, 1e-12)
    current = np.full_like(time, 1e-3)
    with pytest.raises(MeasurementError):
        average_power(time, current, VDD, 4e-9, 4e-9, 10)
    with pytest.raises(MeasurementError):
        average_power(time, current, VDD, 0, 4e-9, 2.5)
    with pytest.raises(MeasurementError):
        average_power(time, np.append(current[:-1], np.nan), VDD, 0, 4e-9, 2)


# ----------------------------------------------------------------------------
# Control ripple
# ----------------------------------------------------------------------------

def test_ripple_on_a_ramp():
    time = np.arange(0, 50e-9, 1e-12)
    wave = 0.35 + 2e-3 * time / 40e-9 + 1e-4 * np.sin(2 * np.pi * 250e6 * time + 0.7)
    assert ripple_amplitude(time, wave, 250e6, 4e-9, 10) == pytest.approx(1e-4, rel=0.01)


def test_ripple_of_pulses_against_a_sum_of_sines():
    time = np.arange(0, 50e-9, 0.5e-12)
    wave = (3e-4 * np.cos(2 * np.pi * 250e6 * time) + 5e-4 * np.cos(2 * np.pi * 500e6 * time)
            + 1e-3 * np.cos(2 * np.pi * 125e6 * time))
    assert ripple_amplitude(time, wave, 250e6, 8e-9, 10) == pytest.approx(3e-4, rel=0.01)


def test_ripple_window_outside_raises():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(MeasurementError):
        ripple_amplitude(time, np.zeros_like(time), 250e6, 4e-9, 10)
    with pytest.raises(MeasurementError):
        ripple_amplitude(time, np.zeros_like(time), 250e6, 4e-9, 1.5)
