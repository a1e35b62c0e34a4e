# ============================================================================
# measure.py    edges, phase error, settling and spurs from waveforms
# ============================================================================

import numpy as np


class MeasurementError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def vector(values, name, least=1):
    """A one-dimensional, finite float array of at least `least` values."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise MeasurementError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _waveform(time, signal):
    time = vector(time, "time", 2)
    signal = vector(signal, "signal", 2)
    if time.size != signal.size:
        raise MeasurementError(f"time has {time.size} points but signal has {signal.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, signal


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be positive and finite, got {value}")
    return value


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def edges(time, signal, threshold, direction="rising", hysteresis=0.0):
    """Threshold crossings, linearly interpolated between samples.

    With hysteresis h an edge counts only after the signal has been beyond
    threshold -+ h on the far side, so ringing at the threshold gives one edge.
    """
    time, signal = _waveform(time, signal)
    if direction not in ("rising", "falling"):
        raise MeasurementError(f"direction must be 'rising' or 'falling', got {direction!r}")
    if direction == "falling":
        signal = -signal
        threshold = -threshold
    threshold = float(threshold)
    if not np.isfinite(threshold):
        raise MeasurementError("threshold must be finite")

    before, after = signal[:-1], signal[1:]
    crossing = np.flatnonzero((before < threshold) & (after >= threshold))
    slope = (after[crossing] - before[crossing]) / (time[crossing + 1] - time[crossing])
    found = time[crossing] + (threshold - before[crossing]) / slope
    if hysteresis <= 0 or found.size == 0:
        return found

    # keep a crossing only once the signal has been below threshold - h since the last one
    low = np.flatnonzero(signal < threshold - hysteresis)
    kept, armed_after = [], -1
    for index, moment in zip(crossing, found):
        below = low[(low > armed_after) & (low <= index)]
        if below.size:
            kept.append(moment)
            armed_after = index
    return np.array(kept)


def frequency(edge_times):
    """Mean frequency over whole periods from the first edge to the last."""
    edge_times = vector(edge_times, "edge times", 2)
    span = edge_times[-1] - edge_times[0]
    if np.any(np.diff(edge_times) <= 0):
        raise MeasurementError("edge times must rise strictly")
    return (edge_times.size - 1) / span


# ----------------------------------------------------------------------------
# Phase error
# ----------------------------------------------------------------------------

def phase_error(reference, feedback):
    """Feedback edge time less its reference edge time, for each feedback edge.

    The first feedback edge is paired with the nearest reference edge, and
    later ones with the following reference edges in order, so a slipped or
    extra cycle shows as a whole period of error rather than being hidden.
    Returns the reference edge times and the errors.
    """
    reference = vector(reference, "reference edges")
    feedback = vector(feedback, "feedback edges")
    for name, values in (("reference edges", reference), ("feedback edges", feedback)):
        if np.any(np.diff(values) <= 0):
            raise MeasurementError(f"{name} must rise strictly")

    first = int(np.argmin(np.abs(reference - feedback[0])))
    count = min(feedback.size, reference.size - first)
    paired = reference[first:first + count]
    return paired, feedback[:count] - paired


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def moving_average(values, length):
    """Trailing mean over `length` samples; the first full window is the first value."""
    values = vector(values, "values")
    length = int(length)
    if length < 1:
        raise MeasurementError(f"average length must be at least 1, got {length}")
    if values.size < length:
        raise MeasurementError(f"{values.size} samples are fewer than the average length {length}")
    total = np.cumsum(np.concatenate(([0.0], values)))
    return (total[length:] - total[:-length]) / length


def settle_time(times, errors, bound, start=0.0, average=1, hold=1):
    """Time from `start` after which |error| stays within `bound`.

    With average M the error is first a trailing mean over M samples, stamped
    at the last sample of each window. The crossing of the bound between the
    last sample outside it and the next is interpolated linearly. At least
    `hold` samples must lie within the bound at the end, or the record is
    taken as never settled.
    """
    times = vector(times, "times")
    errors = vector(errors, "errors")
    if times.size != errors.size:
        raise MeasurementError(f"{times.size} times but {errors.size} errors")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("times must rise strictly")
    bound = _positive(bound, "bound")

    if average > 1:
        errors = moving_average(errors, average)
        times = times[int(average) - 1:]
    size = np.abs(errors)

    outside = np.flatnonzero(size > bound)
    if outside.size == 0:
        settled = times[0]
        held = size.size
    else:
        last = outside[-1]
        held = size.size - 1 - last
        if held == 0:
            raise MeasurementError(f"never settled: |error| is {size[-1]:.4g} at the end, bound {bound:.4g}")
        share = (size[last] - bound) / (size[last] - size[last + 1])
        settled = times[last] + share * (times[last + 1] - times[last])
    if held < hold:
        raise MeasurementError(f"held within the bound for {held} samples only, {hold} needed")
    return settled - start


def early_stop(errors, bound, hold, average=1):
    """Index of the first error after which a run may end, or None.

    A run may end once `hold` errors in a row lie within `bound`, each error
    first taken as a trailing mean over `average` samples when average > 1.
    The index counts the raw errors, so it names the sample that completes
    the run of `hold`.
    """
    errors = vector(errors, "errors")
    bound = _positive(bound, "bound")
    hold, average = int(hold), int(average)
    if hold < 1 or average < 1:
        raise MeasurementError(f"hold and average must be at least 1, got {hold} and {average}")
    if errors.size < average:
        return None
    values = moving_average(errors, average) if average > 1 else errors
    inside = 0
    for index, value in enumerate(values):
        inside = inside + 1 if abs(value) <= bound else 0
        if inside >= hold:
            return index + average - 1
    return None


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def spur_dbc(kvco, ripple, f_ref):
    """Narrowband FM sideband of a control ripple of peak `ripple` at f_ref."""
    kvco = _positive(kvco, "VCO gain")
    ripple = _positive(ripple, "ripple amplitude")
    f_ref = _positive(f_ref, "reference frequency")
    sideband = kvco * ripple / (2 * f_ref)
    return 20 * np.log10(sideband)


def tone_amplitude(time, signal, frequency, points=256):
    """Peak amplitude of the component at `frequency`, from a DFT over whole periods.

    The last whole number of periods in the record is resampled uniformly,
    `points` per period, so a non-uniform simulator time step does no harm.
    A slow drift of the control would leak into the bin, so a straight line
    fitted to the means of the single periods (which hold no harmonic of the
    tone) is removed first.
    """
    time, signal = _waveform(time, signal)
    frequency = _positive(frequency, "frequency")
    period = 1 / frequency
    periods = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-12)))
    if periods < 1:
        raise MeasurementError("the record is shorter than one period")
    count = periods * int(points)
    grid = time[-1] - periods * period + np.arange(count) * (period / points)
    samples = np.interp(grid, time, signal)
    if periods > 1:
        means = samples.reshape(periods, int(points)).mean(axis=1)
        centres = grid[0] + (np.arange(periods) + 0.5) * period - period / (2 * points)
        samples = samples - np.polyval(np.polyfit(centres - grid[0], means, 1), grid - grid[0])
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * abs(np.sum(samples * phasor)) / count


def spur_from_waveform(time, control, kvco, f_ref):
    """Reference spur in dBc from the control voltage of a locked run."""
    return spur_dbc(kvco, tone_amplitude(time, control, f_ref), f_ref)
