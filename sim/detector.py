# ============================================================================
# detector.py    PFD range from a swept pump current
# ============================================================================

import numpy as np

from sim.measure import MeasurementError, vector

LEAST_POINTS = 5


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _sweep(phase_errors, currents):
    phase_errors = vector(phase_errors, "phase errors")
    currents = vector(currents, "currents")
    if phase_errors.size != currents.size:
        raise MeasurementError(f"{phase_errors.size} phase errors but {currents.size} currents")
    if phase_errors.size < LEAST_POINTS:
        raise MeasurementError(f"a sweep needs at least {LEAST_POINTS} points, got {phase_errors.size}")
    if np.any(np.diff(phase_errors) <= 0):
        raise MeasurementError("phase errors must rise strictly")
    if not np.any(phase_errors < 0) or not np.any(phase_errors > 0):
        raise MeasurementError("the sweep needs points on both sides of zero phase error")
    return phase_errors, currents


# ----------------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------------

def side_ranges(phase_errors, currents):
    """Range of each side, (fb leading, ref leading), in seconds.

    A positive phase error means that ref leads fb, so the pump must source,
    which is a positive current into the filter. Each side is walked from
    its smallest error outward, and its range is the largest |error| up to
    which every point's mean current has the error's sign; a first point of
    the wrong sign, or of no current, gives 0. A point at zero error is not
    judged.
    """
    phase_errors, currents = _sweep(phase_errors, currents)
    ranges = []
    for side in (-1, 1):
        chosen = np.sign(phase_errors) == side
        order = np.argsort(np.abs(phase_errors[chosen]))
        errors = np.abs(phase_errors[chosen])[order]
        kept = np.sign(currents[chosen])[order] == side
        wrong = np.flatnonzero(~kept)
        last = wrong[0] if wrong.size else errors.size
        ranges.append(float(errors[last - 1]) if last else 0.0)
    return tuple(ranges)


def detector_range(phase_errors, currents):
    """Range on the worse side, in seconds (see side_ranges)."""
    return min(side_ranges(phase_errors, currents))


def refinement(phase_errors, currents, count):
    """Phase errors to add between the last right and first wrong point of
    each side, count of them evenly spaced; none for a side that holds."""
    phase_errors, currents = _sweep(phase_errors, currents)
    if int(count) != count or count < 1:
        raise MeasurementError(f"count must be a positive whole number, got {count}")
    added = []
    for side in (-1, 1):
        chosen = np.sign(phase_errors) == side
        order = np.argsort(np.abs(phase_errors[chosen]))
        errors = np.abs(phase_errors[chosen])[order]
        wrong = np.flatnonzero(np.sign(currents[chosen])[order] != side)
        if not wrong.size or wrong[0] == 0:
            continue
        inner, outer = errors[wrong[0] - 1], errors[wrong[0]]
        steps = inner + (outer - inner) * np.arange(1, count + 1) / (count + 1)
        added.extend(side * steps)
    return np.sort(np.array(added))


# ----------------------------------------------------------------------------
# Mean current
# ----------------------------------------------------------------------------

def mean_current(time, current, start, period, cycles):
    """Mean of a current over whole periods from start, trapezoidal."""
    time = vector(time, "time")
    current = vector(current, "current")
    if time.size != current.size or time.size < 2:
        raise MeasurementError(f"{time.size} times but {current.size} currents")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    if not period > 0 or int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"period {period} and cycles {cycles} must be positive, cycles whole")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the record "
                               f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))
