# ============================================================================
# counting.py    ring counts, pump correction and supply power
# ============================================================================

import numpy as np

from sim.measure import MeasurementError, edges

COUNTER_OFFSET = 8


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _times(values, name, least):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasurementError(f"{name} needs at least {least} values in one dimension, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} must rise strictly")
    return array


def _record(time, *signals):
    time = _times(time, "time", 2)
    arrays = []
    for index, signal in enumerate(signals):
        array = np.asarray(signal, dtype=float)
        if array.shape != time.shape:
            raise MeasurementError(f"signal {index} has shape {array.shape}, time has {time.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"signal {index} holds NaN or infinite values")
        arrays.append(array)
    return time, arrays


def _window(time, start, stop):
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is not inside the record "
                               f"{time[0]:.4g} to {time[-1]:.4g} s")


def _integral(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid))


# ----------------------------------------------------------------------------
# Ring cycles between divided-clock edges
# ----------------------------------------------------------------------------

def ring_counts(ring_edges, divided_edges):
    """Ring rising edges after each divided-clock edge, up to and including the next.

    The ring must have edges on both sides of the divided-clock record, or a
    short count at either end could pass for a real one.
    """
    ring = _times(ring_edges, "ring edges", 2)
    divided = _times(divided_edges, "divided-clock edges", 2)
    if ring[0] >= divided[0] or ring[-1] <= divided[-1]:
        raise MeasurementError("the ring edges do not span the divided-clock edges")
    after = np.searchsorted(ring, divided, side="right")
    return np.diff(after)


def counter_words(time, bits, divided_edges, vdd):
    """The counter word k read from its bit waveforms (most significant first) in the
    middle of each divided-clock period.

    A bit that is not within 10% of a rail at that moment raises, because the
    counter's own capture would be undefined.
    """
    time, bits = _record(time, *bits)
    if not bits:
        raise MeasurementError("no counter bits given")
    divided = _times(divided_edges, "divided-clock edges", 2)
    middles = 0.5 * (divided[:-1] + divided[1:])
    _window(time, middles[0], middles[-1] + 1e-15)
    words = np.zeros(middles.size, dtype=int)
    for bit in bits:
        levels = np.interp(middles, time, bit) / vdd
        if np.any((levels > 0.1) & (levels < 0.9)):
            moment = middles[np.flatnonzero((levels > 0.1) & (levels < 0.9))[0]]
            raise MeasurementError(f"a counter bit is between levels at {moment * 1e9:.3f} ns")
        words = 2 * words + (levels >= 0.5)
    return words


def expected_counts(words):
    """Ring cycles of each period that follows a captured word, N = 2 (8 + k)."""
    words = np.asarray(words)
    if words.ndim != 1 or words.size < 1 or np.any((words < 0) | (words > 7)):
        raise MeasurementError(f"counter words must be 0 to 7, got {words}")
    return 2 * (COUNTER_OFFSET + words)


def wrong_counts(measured, wanted):
    measured, wanted = np.asarray(measured), np.asarray(wanted)
    if measured.shape != wanted.shape or measured.size == 0:
        raise MeasurementError(f"{measured.size} counts against {wanted.size} expected")
    return np.flatnonzero(measured != wanted)


# ----------------------------------------------------------------------------
# Pump correction
# ----------------------------------------------------------------------------

def net_correction(time, up, down, vdd, start, stop):
    """Time-integral of up less down, each as a share of the supply (s)."""
    time, (up, down) = _record(time, up, down)
    _window(time, start, stop)
    return (_integral(time, up, start, stop) - _integral(time, down, start, stop)) / vdd


def correction_error(correction, imposed):
    """1 if the net correction does not oppose the imposed error, else 0.

    A lagging divided clock (positive error) must be met by net up pulses.
    """
    if not (np.isfinite(correction) and np.isfinite(imposed)) or imposed == 0:
        raise MeasurementError(f"need a finite correction and a non-zero imposed error, "
                               f"got {correction} and {imposed}")
    return int(np.sign(correction) != np.sign(imposed))


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def average_power(time, current, vdd, start, period, count):
    """Mean power drawn over `count` whole periods from `start` (W).

    `current` is the current into the circuit from the supply, so a circuit
    that draws power gives a positive figure.
    """
    time, (current,) = _record(time, current)
    if not (period > 0 and int(count) == count and count >= 1):
        raise MeasurementError(f"need a positive period and a whole count, got {period} and {count}")
    stop = start + count * period
    _window(time, start, stop)
    return vdd * _integral(time, current, start, stop) / (stop - start)


def rising(time, signal, vdd):
    """Rising edges at half the supply, with 10% hysteresis."""
    return edges(time, signal, 0.5 * vdd, "rising", 0.1 * vdd)


# ----------------------------------------------------------------------------
# Control ripple
# ----------------------------------------------------------------------------

def ripple_amplitude(time, signal, frequency, start, periods, points=256):
    """Peak amplitude at `frequency` over whole periods from `start`, after the
    straight line that best fits the window is taken out.

    The loop may still move the control slowly during a short run, and a ramp
    leaks into every harmonic of a finite window, so it is removed first.
    """
    time, (signal,) = _record(time, signal)
    if not (frequency > 0 and int(periods) == periods and periods >= 1):
        raise MeasurementError(f"need a positive frequency and a whole period count, got {frequency} and {periods}")
    period = 1 / frequency
    _window(time, start, start + periods * period)
    count = int(periods) * int(points)
    grid = start + np.arange(count) * (period / points)
    samples = np.interp(grid, time, signal)
    samples = samples - np.polyval(np.polyfit(grid - start, samples, 1), grid - start)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * abs(np.sum(samples * phasor)) / count
