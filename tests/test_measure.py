# ============================================================================
# test_measure.py    known-answer tests of the waveform measurements
# ============================================================================

import numpy as np
import pytest

from sim import measure
from sim.measure import MeasurementError

PERIOD = 4e-9
EDGE   = 20e-12
VDD    = 0.7


def square(delay, periods=10, step=1e-12):
    """Trapezoid square, rising ramp starting at delay + k PERIOD."""
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time - delay, PERIOD)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    return time, VDD * (rising - falling)


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def test_rising_edges_of_a_delayed_square():
    delay = 123e-12
    time, signal = square(delay)
    found = measure.edges(time, signal, VDD / 2, "rising")
    expected = delay + EDGE / 2 + PERIOD * np.arange(found.size)
    assert found.size == 10
    assert np.max(np.abs(found - expected)) < 0.01e-12


def test_falling_edges_sit_half_a_period_later():
    delay = 123e-12
    time, signal = square(delay)
    found = measure.edges(time, signal, VDD / 2, "falling")
    expected = delay + PERIOD / 2 + EDGE / 2 + PERIOD * np.arange(found.size)
    assert np.max(np.abs(found - expected)) < 0.01e-12


def test_threshold_moves_the_edge_along_the_ramp():
    time, signal = square(0.0)
    low = measure.edges(time, signal, 0.1 * VDD)[1]
    high = measure.edges(time, signal, 0.9 * VDD)[1]
    assert high - low == pytest.approx(0.8 * EDGE, abs=0.01e-12)


def test_hysteresis_keeps_one_edge_through_ringing():
    time = np.linspace(0, 1e-9, 1001)
    signal = np.where(time < 0.5e-9, 0.0, VDD)
    ringing = (time > 0.5e-9) & (time < 0.52e-9)
    signal = signal.copy()
    signal[ringing] = VDD / 2 + 0.01 * np.sign(np.sin(time[ringing] * 2e12))
    assert measure.edges(time, signal, VDD / 2).size > 1
    assert measure.edges(time, signal, VDD / 2, hysteresis=0.1).size == 1


def test_frequency_from_edges():
    edges = 17e-12 + np.arange(40) / 6e9
    assert measure.frequency(edges) == pytest.approx(6e9, rel=1e-9)


def test_frequency_of_a_measured_square():
    time, signal = square(50e-12, periods=20)
    rising = measure.edges(time, signal, VDD / 2)
    assert measure.frequency(rising) == pytest.approx(1 / PERIOD, rel=1e-6)


# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------

def test_late_feedback_reads_positive():
    reference = PERIOD * np.arange(20)
    error = np.linspace(0.5e-9, -0.1e-9, 15)
    feedback = reference[5:] + error
    times, found = measure.phase_error(reference, feedback)
    assert np.allclose(found, error, atol=1e-15)
    assert np.allclose(times, reference[5:])


def test_early_feedback_reads_negative():
    reference = PERIOD * np.arange(10)
    _, found = measure.phase_error(reference, reference[2:] - 30e-12)
    assert np.allclose(found, -30e-12, atol=1e-15)


def test_slipped_cycle_shows_a_whole_period():
    reference = PERIOD * np.arange(10)
    feedback = np.concatenate((reference[:5], reference[6:])) + 10e-12
    _, found = measure.phase_error(reference, feedback)
    assert found[-1] == pytest.approx(PERIOD + 10e-12)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    tau, start = 200e-9, 40e-9
    times = start + PERIOD * np.arange(600)
    errors = 0.5e-9 * np.exp(-(times - start) / tau)
    found = measure.settle_time(times, errors, 20e-12, start=start)
    assert found == pytest.approx(tau * np.log(0.5e-9 / 20e-12), abs=0.2e-9)


def test_settle_time_of_a_negative_exponential():
    tau = 150e-9
    times = PERIOD * np.arange(500)
    errors = -0.3e-9 * np.exp(-times / tau)
    found = measure.settle_time(times, errors, 20e-12)
    assert found == pytest.approx(tau * np.log(0.3e-9 / 20e-12), abs=0.2e-9)


def test_last_excursion_sets_the_settle_time_either_sign():
    times = PERIOD * np.arange(200)
    for sign in (1, -1):
        errors = np.zeros(200)
        errors[30] = sign * 50e-12
        errors[90] = -sign * 25e-12
        found = measure.settle_time(times, errors, 20e-12)
        assert times[90] < found < times[91]


def test_settle_time_of_an_averaged_error():
    tau, length = 300e-9, 64
    times = PERIOD * np.arange(1000)
    alternating = 0.4e-9 * (-1.0) ** np.arange(1000)
    errors = 0.2e-9 * np.exp(-times / tau) + alternating
    found = measure.settle_time(times, errors, 20e-12, average=length)

    # trailing mean of the exponential over 64 samples, solved for the bound
    window = np.mean(np.exp(np.arange(length) * PERIOD / tau))
    expected = tau * np.log(0.2e-9 * window / 20e-12)
    assert found == pytest.approx(expected, abs=0.5e-9)
    with pytest.raises(MeasurementError):
        measure.settle_time(times, errors, 20e-12)


def test_never_settled_raises():
    times = PERIOD * np.arange(100)
    errors = 0.5e-9 * np.exp(-times / 1e-6)
    with pytest.raises(MeasurementError, match="never settled"):
        measure.settle_time(times, errors, 20e-12)


def test_too_short_a_hold_raises():
    times = PERIOD * np.arange(100)
    errors = np.where(np.arange(100) < 95, 50e-12, 0.0)
    assert measure.settle_time(times, errors, 20e-12, hold=5) > 0
    with pytest.raises(MeasurementError, match="held"):
        measure.settle_time(times, errors, 20e-12, hold=10)


def test_early_stop_after_the_hold():
    # within 20 ps from sample 47 on, so 100 in a row end at sample 146
    errors = np.where(np.arange(300) < 47, 30e-12, 5e-12)
    assert measure.early_stop(errors, 20e-12, 100) == 146
    assert measure.early_stop(errors, 20e-12, 300) is None


def test_early_stop_restarts_at_each_excursion_either_sign():
    for sign in (1, -1):
        errors = np.zeros(400)
        errors[60] = sign * 25e-12
        errors[120] = -sign * 21e-12
        assert measure.early_stop(errors, 20e-12, 100) == 220
        errors[250] = sign * 20e-12
        assert measure.early_stop(errors, 20e-12, 100) == 220


def test_early_stop_of_a_decaying_error():
    tau = 150e-9
    times = PERIOD * np.arange(600)
    errors = 0.5e-9 * np.exp(-times / tau)
    last_outside = int(np.flatnonzero(errors > 20e-12)[-1])
    assert measure.early_stop(errors, 20e-12, 100) == last_outside + 100
    assert measure.early_stop(-errors, 20e-12, 100) == last_outside + 100


def test_early_stop_on_the_mean():
    # a 0.4 ns alternation averages out over an even window, a 25 ps offset does not;
    # the first whole window ends at sample 63, its hundredth at 162
    alternating = 0.4e-9 * (-1.0) ** np.arange(400)
    assert measure.early_stop(alternating, 20e-12, 100, average=64) == 162
    assert measure.early_stop(alternating, 20e-12, 100) is None
    assert measure.early_stop(alternating + 25e-12, 20e-12, 100, average=64) is None
    assert measure.early_stop(alternating[:50], 20e-12, 10, average=64) is None


def test_early_stop_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.early_stop([0.0, np.nan], 20e-12, 1)
    with pytest.raises(MeasurementError):
        measure.early_stop([0.0, 0.0], 0.0, 1)
    with pytest.raises(MeasurementError):
        measure.early_stop([0.0, 0.0], 20e-12, 0)


def test_moving_average_is_trailing():
    values = np.arange(10.0)
    assert np.allclose(measure.moving_average(values, 4), np.arange(7.0) + 1.5)


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def test_spur_from_a_known_ripple():
    # 1.5 GHz/V and 1 mV at 250 MHz give a sideband of 3e-3
    assert measure.spur_dbc(1.5e9, 1e-3, 250e6) == pytest.approx(20 * np.log10(3e-3), abs=1e-9)
    assert measure.spur_dbc(1.5e9, 2e-3, 250e6) - measure.spur_dbc(1.5e9, 1e-3, 250e6) \
        == pytest.approx(6.0206, abs=1e-3)


def test_tone_amplitude_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 40e-9, 40000))
    f_ref = 250e6
    control = (0.35 + 1e-3 * np.sin(2 * np.pi * f_ref * time + 0.7)
               + 3e-3 * np.sin(2 * np.pi * 2 * f_ref * time)
               + 2e-3 * np.sin(2 * np.pi * 3 * f_ref * time)
               + 2e-3 * time / 40e-9)
    assert measure.tone_amplitude(time, control, f_ref) == pytest.approx(1e-3, rel=2e-3)
    found = measure.spur_from_waveform(time, control, 1.5e9, f_ref)
    assert found == pytest.approx(20 * np.log10(3e-3), abs=0.02)


def test_tone_amplitude_needs_one_whole_period():
    time = np.linspace(0, 3e-9, 100)
    with pytest.raises(MeasurementError, match="period"):
        measure.tone_amplitude(time, np.sin(time), 250e6)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("time, signal", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_edges_refuse_garbled_waveforms(time, signal):
    with pytest.raises(MeasurementError):
        measure.edges(time, signal, 0.35)


def test_edges_refuse_an_unknown_direction():
    with pytest.raises(MeasurementError, match="direction"):
        measure.edges([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_phase_error_refuses_empty_lists():
    with pytest.raises(MeasurementError):
        measure.phase_error([], [1.0])
    with pytest.raises(MeasurementError):
        measure.phase_error([1.0], [])


def test_settle_time_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.settle_time([0.0, 1.0], [0.0], 1.0)
    with pytest.raises(MeasurementError):
        measure.settle_time([], [], 1.0)
    with pytest.raises(MeasurementError):
        measure.settle_time([0.0, 1.0], [0.0, np.nan], 1.0)
    with pytest.raises(MeasurementError):
        measure.settle_time([0.0, 1.0], [0.0, 0.0], 0.0)


@pytest.mark.parametrize("kvco, ripple, f_ref", [
    (0.0, 1e-3, 250e6), (1.5e9, -1e-3, 250e6), (1.5e9, 1e-3, np.nan), (1.5e9, 0.0, 250e6),
])
def test_spur_refuses_bad_values(kvco, ripple, f_ref):
    with pytest.raises(MeasurementError):
        measure.spur_dbc(kvco, ripple, f_ref)


def test_frequency_refuses_one_edge():
    with pytest.raises(MeasurementError):
        measure.frequency([1e-9])
