# ============================================================================
# charge.py    pump current mismatch, charge per cycle, dead zone
# ============================================================================

import numpy as np

from sim.measure import MeasurementError, edges, vector


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _pair(first, second, names, least=1):
    first = vector(first, names[0], least)
    second = vector(second, names[1], least)
    if first.size != second.size:
        raise MeasurementError(f"{names[0]} has {first.size} values but {names[1]} has {second.size}")
    return first, second


# ----------------------------------------------------------------------------
# Current mismatch
# ----------------------------------------------------------------------------

def mismatch_pct(up, down):
    """(up - down) over their mean, in percent, for magnitudes of the two currents."""
    up, down = _pair(up, down, ("up", "down"))
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError("up and down currents must be given as positive magnitudes")
    return 100 * (up - down) / ((up + down) / 2)


def net_mismatch_pct(net, current):
    """Net current with both switches on, over the pump current, in percent."""
    net = vector(net, "net")
    current = float(current)
    if not np.isfinite(current) or current <= 0:
        raise MeasurementError(f"pump current must be positive and finite, got {current}")
    return 100 * net / current


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = vector(values, "values")
    return float(values[np.argmax(np.abs(values))])


def mean_plus_3sigma(samples):
    """|mean| + 3 standard deviations of the samples (n - 1 in the deviation)."""
    samples = vector(samples, "samples", 2)
    return float(abs(samples.mean()) + 3 * samples.std(ddof=1))


# ----------------------------------------------------------------------------
# Charge per cycle
# ----------------------------------------------------------------------------

def cycle_charge(time, current, start, stop):
    """Integral of current from start to stop, the ends interpolated."""
    time, current = _pair(time, current, ("time", "current"), 2)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the record "
                               f"{time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def slope(phase, charge):
    """Least-squares slope of charge against phase error."""
    phase, charge = _pair(phase, charge, ("phase", "charge"), 2)
    if np.ptp(phase) <= 0:
        raise MeasurementError("phase errors must differ to give a slope")
    return float(np.polyfit(phase, charge, 1)[0])


def gain_near_zero_pct(phase, charge, near=5e-12, wide=50e-12):
    """Slope over |phase| <= near as a share of the slope over |phase| <= wide, in percent.

    A pump whose charge falls as the phase error rises is wired backwards,
    and its ratio would read as a pass, so that raises instead."""
    phase, charge = _pair(phase, charge, ("phase", "charge"), 2)
    tolerance = 1e-15
    inner = np.abs(phase) <= near + tolerance
    outer = np.abs(phase) <= wide + tolerance
    if np.count_nonzero(inner) < 2 or np.ptp(phase[inner]) <= 0:
        raise MeasurementError(f"fewer than two phase errors within {near:g}")
    if np.ptp(phase[outer]) < wide:
        raise MeasurementError(f"phase errors do not span -{wide:g} to +{wide:g}")
    outer_slope = slope(phase[outer], charge[outer])
    if outer_slope <= 0:
        raise MeasurementError(f"charge falls as the phase error rises (slope {outer_slope:g})")
    return 100 * slope(phase[inner], charge[inner]) / outer_slope


# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------

def pulse_widths(time, signal, threshold):
    """Width of every high pulse that both starts and ends inside the record."""
    rises = edges(time, signal, threshold, "rising")
    falls = edges(time, signal, threshold, "falling")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)
