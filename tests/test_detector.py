# ============================================================================
# test_detector.py    known-answer tests of the PFD range measure
# ============================================================================

import numpy as np
import pytest

from sim.detector import detector_range, mean_current, refinement, side_ranges
from sim.measure import MeasurementError

PERIOD = 4e-9
PUMP   = 45e-6
SWEEP  = np.round(np.arange(-3.8, 3.81, 0.1), 10) * 1e-9


def at(error):
    return np.isclose(SWEEP, error, rtol=0, atol=1e-15)


def linear(errors):
    """Mean current of a tri-state PFD and an ideal pump."""
    return PUMP * np.asarray(errors) / PERIOD


def folded(errors, fold=2.05e-9):
    """A flop that loses its state when its clock falls: past the fold the
    detector sees the error one period away, of the other sign."""
    errors = np.asarray(errors)
    seen = np.where(np.abs(errors) > fold, errors - np.sign(errors) * PERIOD, errors)
    return PUMP * seen / PERIOD


# ----------------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------------

def test_correct_transfer_reads_the_end_of_the_sweep():
    assert detector_range(SWEEP[SWEEP != 0], linear(SWEEP[SWEEP != 0])) == pytest.approx(3.8e-9)


def test_zero_error_point_is_not_judged():
    assert detector_range(SWEEP, linear(SWEEP)) == pytest.approx(3.8e-9)


def test_folded_transfer_reads_the_fold():
    assert detector_range(SWEEP, folded(SWEEP)) == pytest.approx(2.0e-9)


def test_worse_side_is_taken_in_both_orders():
    short_positive = np.where(SWEEP > 1.25e-9, -PUMP, linear(SWEEP))
    assert side_ranges(SWEEP, short_positive) == pytest.approx((3.8e-9, 1.2e-9))
    assert detector_range(SWEEP, short_positive) == pytest.approx(1.2e-9)

    short_negative = np.where(SWEEP < -2.75e-9, PUMP, linear(SWEEP))
    assert side_ranges(SWEEP, short_negative) == pytest.approx((2.7e-9, 3.8e-9))
    assert detector_range(SWEEP, short_negative) == pytest.approx(2.7e-9)


def test_range_stops_at_the_first_wrong_point_from_zero():
    # a right sign again further out does not extend the range
    currents = linear(SWEEP)
    currents[at(1.5e-9)] *= -1
    assert detector_range(SWEEP, currents) == pytest.approx(1.4e-9)


def test_zero_current_does_not_keep_the_sign():
    currents = linear(SWEEP)
    currents[at(-3.0e-9)] = 0.0
    assert detector_range(SWEEP, currents) == pytest.approx(2.9e-9)


def test_swapped_sign_reads_zero():
    assert detector_range(SWEEP, -linear(SWEEP)) == 0.0


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, currents", [
    (SWEEP[:-1], linear(SWEEP)),
    (SWEEP, linear(SWEEP)[:-1]),
    (SWEEP[::-1], linear(SWEEP[::-1])),
    (np.where(at(1e-9), np.nan, SWEEP), linear(SWEEP)),
    (SWEEP, np.where(at(-1e-9), np.nan, linear(SWEEP))),
    (SWEEP[SWEEP > 0], linear(SWEEP[SWEEP > 0])),
    (SWEEP[SWEEP < 0], linear(SWEEP[SWEEP < 0])),
    (SWEEP[36:40], linear(SWEEP[36:40])),
    ([], []),
    (np.vstack([SWEEP, SWEEP]), np.vstack([linear(SWEEP)] * 2)),
    (["a"] * 9, linear(SWEEP[:9])),
])
def test_garbled_sweep_fails(errors, currents):
    with pytest.raises(MeasurementError):
        detector_range(errors, currents)


def test_repeated_phase_error_fails():
    errors = np.array([-2, -1, 1, 1, 2]) * 1e-9
    with pytest.raises(MeasurementError):
        detector_range(errors, linear(errors))


# ----------------------------------------------------------------------------
# Finer points
# ----------------------------------------------------------------------------

def test_refinement_fills_between_the_last_right_and_first_wrong_point():
    coarse = np.array([-3.8, -3, -2, -1, -0.5, 0.5, 1, 1.5, 2.5, 3.8]) * 1e-9
    added = refinement(coarse, folded(coarse), 3)
    assert added == pytest.approx(np.array([-2.75, -2.5, -2.25, 1.75, 2.0, 2.25]) * 1e-9)


def test_refinement_adds_nothing_to_a_correct_sweep():
    assert refinement(SWEEP, linear(SWEEP), 3).size == 0


def test_refinement_rejects_a_bad_count():
    with pytest.raises(MeasurementError):
        refinement(SWEEP, linear(SWEEP), 0)


# ----------------------------------------------------------------------------
# Mean current
# ----------------------------------------------------------------------------

def pulses(width, amplitude, periods=4, step=1e-12, offset=0.3e-9):
    time = np.arange(0, periods * PERIOD, step)
    high = np.mod(time - offset, PERIOD) < width
    return time, np.where(high, amplitude, 0.0)


def test_mean_of_a_pulse_train():
    time, current = pulses(1e-9, 40e-6)
    assert mean_current(time, current, PERIOD, PERIOD, 2) == pytest.approx(10e-6, rel=2e-3)


def test_mean_does_not_depend_on_the_window_start():
    time, current = pulses(0.6e-9, -45e-6)
    first = mean_current(time, current, 0.5e-9, PERIOD, 2)
    second = mean_current(time, current, 1.7e-9, PERIOD, 2)
    assert first == pytest.approx(-6.75e-6, rel=2e-3)
    assert second == pytest.approx(first, rel=2e-3)


@pytest.mark.parametrize("start, cycles", [(-1e-9, 1), (PERIOD, 4), (PERIOD, 0), (PERIOD, 1.5)])
def test_mean_window_outside_the_record_fails(start, cycles):
    time, current = pulses(1e-9, 40e-6)
    with pytest.raises(MeasurementError):
        mean_current(time, current, start, PERIOD, cycles)


def test_mean_of_garbled_record_fails():
    time, current = pulses(1e-9, 40e-6)
    with pytest.raises(MeasurementError):
        mean_current(time, current[:-1], PERIOD, PERIOD, 1)
    with pytest.raises(MeasurementError):
        mean_current(time[::-1], current, PERIOD, PERIOD, 1)
    current[5000] = np.nan
    with pytest.raises(MeasurementError):
        mean_current(time, current, PERIOD, PERIOD, 1)
