# ============================================================================
# bias_measure.py    settling and DAC error for the bias and vset checks
# ============================================================================

from pathlib import Path

import numpy as np

from sim.measure import MeasurementError, vector

DAC_OFFSET_UNITS = 96
DAC_FULL_UNITS = 448
DAC_CODES = 256


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be positive and finite, got {value}")
    return value


# ----------------------------------------------------------------------------
# ngspice wrdata tables
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of a wrdata file, one (time, value) pair per vector.

    Returns the time and a dict of the named vectors. Every pair must share
    one time axis, so a file cut short or written with other vectors fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"unreadable waveform file {path}: {error}") from None
    if table.shape[0] < 2:
        raise MeasurementError(f"{path} holds {table.shape[0]} rows")
    if table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has {table.shape[1]} columns, {2 * len(names)} expected")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds NaN or infinite values")
    time = table[:, 0]
    for index in range(1, len(names)):
        if not np.array_equal(table[:, 2 * index], time):
            raise MeasurementError(f"{path}: column {2 * index} is not the shared time axis")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time must rise strictly")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(time, value, tolerance, start=0.0, stop=None, final=None, hold=0.0):
    """Time from `start` after which `value` stays within `tolerance` of `final`.

    Only samples from `start` to `stop` count. `final` defaults to the last
    of them. The signal must stay inside for at least `hold` seconds at the
    end of the window, or it is taken as never settled.
    """
    time = vector(time, "time", 2)
    value = vector(value, "value", 2)
    if time.size != value.size:
        raise MeasurementError(f"time has {time.size} points but value has {value.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    tolerance = _positive(tolerance, "tolerance")
    stop = time[-1] if stop is None else float(stop)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"fewer than two samples between {start:g} and {stop:g} s")
    time, value = time[window], value[window]
    final = value[-1] if final is None else float(final)

    outside = np.flatnonzero(np.abs(value - final) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == value.size - 1:
        raise MeasurementError(f"never settled: ends {value[-1] - final:+.4g} from {final:.4g}")
    entered = time[last + 1]
    if time[-1] - entered < hold:
        raise MeasurementError(f"held within the tolerance for {time[-1] - entered:.4g} s only, {hold:.4g} s needed")
    return entered - start


# ----------------------------------------------------------------------------
# Preset DAC transfer
# ----------------------------------------------------------------------------

def dac_ideal(code, vdd):
    """vset output for a code: vdd (96 + code) / 448, 0.15 V + code 1.5625 mV at 0.7 V."""
    code = np.asarray(code)
    if not np.issubdtype(code.dtype, np.integer) or np.any((code < 0) | (code >= DAC_CODES)):
        raise MeasurementError(f"codes must be integers from 0 to {DAC_CODES - 1}, got {code}")
    vdd = _positive(vdd, "vdd")
    return vdd * (DAC_OFFSET_UNITS + code) / DAC_FULL_UNITS


def dac_error_steps(code, measured, vdd):
    """Static error of vset in DAC steps (vdd / 448), measured minus ideal."""
    measured = vector(np.atleast_1d(measured), "measured")
    ideal = dac_ideal(np.atleast_1d(code), vdd)
    if ideal.shape != measured.shape:
        raise MeasurementError(f"{ideal.size} codes but {measured.size} measured levels")
    return (measured - ideal) / (float(vdd) / DAC_FULL_UNITS)


def worst(values):
    """The entry of largest magnitude, sign kept."""
    values = vector(values, "values")
    return float(values[np.argmax(np.abs(values))])
