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
# Charge law figures
# ----------------------------------------------------------------------------

def local_slope(errors, charges, span):
    """Charge a second of phase error near lock, a straight fit over |error| <= span (A)."""
    errors, charges = _pair(errors, charges, ("errors", "charges"), 3)
    near = np.abs(errors) <= span + 1e-15
    if np.count_nonzero(near) < 3:
        raise MeasurementError(f"the charge law holds {np.count_nonzero(near)} points within "
                               f"{span * 1e12:.0f} ps, three needed")
    return slope(errors[near], charges[near])


def side_gains(errors, charges, span):
    """(up, down) gains in A, straight fits over errors >= span and <= -span."""
    errors, charges = _pair(errors, charges, ("errors", "charges"), 4)
    late, early = errors >= span - 1e-15, errors <= -span + 1e-15
    if min(np.count_nonzero(late), np.count_nonzero(early)) < 2:
        raise MeasurementError("the charge law has too few points beyond its middle to compare its sides")
    return slope(errors[late], charges[late]), slope(errors[early], charges[early])


def side_mismatch(errors, charges, span):
    """Up gain against down gain, (up - down) over their mean; positive when fb late gains more."""
    up, down = side_gains(errors, charges, span)
    if up <= 0 or down <= 0:
        raise MeasurementError(f"a side of the charge law falls (up {up:.4g}, down {down:.4g} A)")
    return (up - down) / ((up + down) / 2)


def effective_currents(pumps, slope_near_lock, law_code):
    """Pump current by code as the loop sees it, and the gain applied.

    During a pulse the pump can deliver more or less charge a picosecond
    than its DC current, so the mean DC current of every code is scaled by
    the charge law's slope near lock over the DC current at the law's code."""
    if law_code not in pumps:
        raise MeasurementError(f"the pump table holds no code {law_code}")
    dc = {code: (up + down) / 2 for code, (up, down) in pumps.items()}
    if any(not np.isfinite(value) or value <= 0 for value in dc.values()):
        raise MeasurementError("every pump code needs a positive, finite mean current")
    if not np.isfinite(slope_near_lock) or slope_near_lock <= 0:
        raise MeasurementError(f"the law's slope near lock must be positive, got {slope_near_lock}")
    gain = slope_near_lock / dc[law_code]
    return {code: current * gain for code, current in dc.items()}, gain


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
