# ============================================================================
# pll.py    phase-domain loop model, noise, jitter and spurs
# ============================================================================

import math
import numbers
from collections.abc import Callable
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar
from scipy.signal import welch
from scipy.special import sici

F_REF          = 250e6            # Hz
BOLTZMANN      = 1.380649e-23     # J/K
KELVIN         = 273.15

FRACTION_STEPS = 64               # fraction word steps
STEP_CYCLES    = 2                # ring cycles a modulator step, div2 ahead of the prescaler
COUNT_BASE     = 9                # prescaler input cycles a period at I = 0, c = 0
SEGMENT        = 2 ** 15          # Welch segment, 7.6 kHz bins at 250 MHz

GRID_LOW       = 1e3              # Hz, loop search grid
GRID_HIGH      = 1e9              # Hz
GRID_POINTS    = 601              # 100 a decade
HALF_POWER     = 1 / math.sqrt(2)
SPUR_LOW       = 10e3             # Hz, lowest fractional spur offset


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _array(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _frequencies(freq, name="freq"):
    """A frequency or a non-empty array of them, each positive and finite."""
    try:
        freq = np.asarray(freq, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if freq.ndim > 1 or freq.size == 0:
        raise ValueError(f"{name} must be one frequency or a non-empty array, got shape {freq.shape}")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError(f"{name} must be positive and finite")
    return freq


def _grid(freq, name="freq", least=2):
    freq = np.atleast_1d(_frequencies(freq, name))
    if freq.size < least:
        raise ValueError(f"{name} needs at least {least} points, got {freq.size}")
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return freq


def _density(values, freq, name):
    """A noise density given as a scalar or on the frequency grid, or None."""
    if values is None:
        return None
    values = np.asarray(values, dtype=float)
    if values.ndim == 0:
        values = np.full(freq.shape, float(values))
    if values.shape != freq.shape:
        raise ValueError(f"{name} has shape {values.shape} but freq has {freq.shape}")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"{name} must be finite and not negative")
    return values


# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

def _laplace(freq):
    return 2j * np.pi * np.asarray(freq)


def filter_impedance(freq, r1, c1, c2, r3, c3):
    """vctrl per pump current into cp_out, the ring input unloaded."""
    r1, c1, c2, r3, c3 = (_positive(value, name) for value, name in
                          zip((r1, c1, c2, r3, c3), ("r1", "c1", "c2", "r3", "c3")))
    s = _laplace(_frequencies(freq))
    zero_branch = r1 + 1 / (s * c1)
    output_branch = r3 + 1 / (s * c3)
    node = 1 / (s * c2 + 1 / zero_branch + 1 / output_branch)
    return node / (s * c3 * output_branch)


class MeasuredImpedance:
    """Transimpedance from an AC table, interpolated in log frequency."""

    def __init__(self, freq, z):
        self.freq = _grid(freq)
        z = np.asarray(z, dtype=complex)
        if z.shape != self.freq.shape:
            raise ValueError(f"z has shape {z.shape} but freq has {self.freq.shape}")
        if not np.all(np.isfinite(z)) or np.any(z == 0):
            raise ValueError("z must be finite and non-zero")
        self.log_freq = np.log(self.freq)
        self.log_magnitude = np.log(np.abs(z))
        self.phase = np.unwrap(np.angle(z))

    def __call__(self, freq):
        freq = _frequencies(freq)
        outside = (freq < self.freq[0]) | (freq > self.freq[-1])
        if np.any(outside):
            raise ValueError(f"{freq[outside][0]:g} Hz is outside the measured "
                             f"{self.freq[0]:g} to {self.freq[-1]:g} Hz")
        log_freq = np.log(freq)
        magnitude = np.exp(np.interp(log_freq, self.log_freq, self.log_magnitude))
        return magnitude * np.exp(1j * np.interp(log_freq, self.log_freq, self.phase))


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def _first_crossing(function, grid, name):
    """Frequency of the first sign change of function, from positive to negative."""
    values = function(grid)
    below = np.nonzero(values < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"no {name} between {grid[0]:g} and {grid[-1]:g} Hz")
    index = below[0]
    return 10 ** brentq(lambda exponent: function(10 ** exponent),
                        math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-12)


@dataclass(frozen=True)
class Loop:
    icp:       float                # A
    kvco:      float                # Hz/V
    division:  float                # N
    impedance: Callable             # freq -> Ohm, vctrl per pump current

    def __post_init__(self):
        for name in ("icp", "kvco", "division"):
            object.__setattr__(self, name, _positive(getattr(self, name), name))
        if not callable(self.impedance):
            raise ValueError("impedance must be callable on a frequency array")

    def open_loop(self, freq):
        freq = _frequencies(freq)
        return (self.icp / (2 * np.pi)) * self.impedance(freq) * (self.kvco / (1j * freq)) / self.division

    def closed_loop(self, freq):
        gain = self.open_loop(freq)
        return self.division * gain / (1 + gain)

    def grid(self):
        return np.logspace(math.log10(GRID_LOW), math.log10(GRID_HIGH), GRID_POINTS)

    def bandwidth(self):
        relative = lambda freq: np.abs(self.closed_loop(freq)) / self.division - HALF_POWER
        return _first_crossing(relative, self.grid(), "-3 dB crossing")

    def peaking_db(self):
        response = lambda exponent: 20 * np.log10(np.abs(self.closed_loop(10 ** exponent)) / self.division)
        exponents = np.log10(self.grid())
        values = response(exponents)
        index = int(np.argmax(values))
        low, high = exponents[max(index - 1, 0)], exponents[min(index + 1, len(exponents) - 1)]
        best = minimize_scalar(lambda exponent: -response(exponent), bounds=(low, high),
                               method="bounded", options={"xatol": 1e-9})
        return max(float(-best.fun), float(values[index]), 0.0)

    def crossover(self):
        magnitude = lambda freq: np.log(np.abs(self.open_loop(freq)))
        return _first_crossing(magnitude, self.grid(), "unity-gain crossing")

    def phase_margin(self):
        gain = self.open_loop(np.array([self.crossover()]))[0]
        return float(np.degrees(np.angle(-gain)))


# ----------------------------------------------------------------------------
# Noise transfers to the ring output
# ----------------------------------------------------------------------------

def pump_transfer(loop, freq):
    """Output phase per pump current, rad/A."""
    gain = loop.open_loop(freq)
    return (2 * np.pi * loop.division / loop.icp) * gain / (1 + gain)


def vco_transfer(loop, freq):
    return 1 / (1 + loop.open_loop(freq))


def reference_transfer(loop, freq):
    return loop.closed_loop(freq)


def control_transfer(loop, freq):
    """Output phase per volt in series with vctrl, rad/V."""
    freq = _frequencies(freq)
    return (loop.kvco / (1j * freq)) / (1 + loop.open_loop(freq))


def resistor_noise(freq, temp_c, r1, c1, c2, r3, c3):
    """Thermal noise of R1 and R3 at vctrl, V^2/Hz, pump and ring unloaded."""
    r1, c1, c2, r3, c3 = (_positive(value, name) for value, name in
                          zip((r1, c1, c2, r3, c3), ("r1", "c1", "c2", "r3", "c3")))
    kelvin = _positive(float(temp_c) + KELVIN, "temperature in kelvin")
    s = _laplace(_frequencies(freq))
    zero_branch = r1 + 1 / (s * c1)
    output_branch = r3 + 1 / (s * c3)
    output_divider = 1 / (s * c3 * output_branch)

    rest = 1 / (s * c2 + 1 / output_branch)
    from_r1 = rest / (zero_branch + rest) * output_divider

    source = 1 / (s * c2 + 1 / zero_branch)
    from_r3 = (1 / (s * c3)) / (source + output_branch)

    thermal = 4 * BOLTZMANN * kelvin
    return thermal * (r1 * np.abs(from_r1) ** 2 + r3 * np.abs(from_r3) ** 2)


def pump_noise(freq, run_freq, run_density, on_time, icp, run_icp, period=1 / F_REF):
    """Pump output noise current at icp, A^2/Hz, from a .noise run at run_icp.

    The run holds both switches on, while in lock they conduct only for the
    reset pulse of each period, so the density is scaled by on_time / period,
    and by the current against the run's."""
    run_freq = _grid(run_freq, "run_freq")
    run_density = _density(run_density, run_freq, "run_density")
    on_time, icp, run_icp, period = (_positive(value, name) for value, name in
                                     zip((on_time, icp, run_icp, period),
                                         ("on_time", "icp", "run_icp", "period")))
    if on_time >= period:
        raise ValueError(f"the on-time {on_time:g} s is not shorter than the period {period:g} s")
    return on_time / period * np.interp(_frequencies(freq), run_freq, run_density) * icp / run_icp


def offset_noise(freq, run_freq, run_density, icp, run_icp):
    """Noise current of the fractional-mode offset at icp, A^2/Hz, from a .noise run at run_icp.

    The offset conducts for the whole period, so its density is taken as
    run, scaled by the current against the run's."""
    run_freq = _grid(run_freq, "run_freq")
    run_density = _density(run_density, run_freq, "run_density")
    icp, run_icp = _positive(icp, "icp"), _positive(run_icp, "run_icp")
    return np.interp(_frequencies(freq), run_freq, run_density) * icp / run_icp


def ring_noise(freq, run_freq, run_s_phi, run_frequency, frequency):
    """Free-running ring S_phi at `frequency`, rad^2/Hz, from a run at run_frequency.

    At a given offset the phase noise of a ring scales with the square of
    its frequency."""
    run_freq = _grid(run_freq, "run_freq")
    run_s_phi = _density(run_s_phi, run_freq, "run_s_phi")
    ratio = _positive(frequency, "frequency") / _positive(run_frequency, "run_frequency")
    return np.interp(_frequencies(freq), run_freq, run_s_phi) * ratio ** 2


def output_noise(loop, freq, pump=None, vco=None, control=None, reference=None):
    """S_phi at the ring output, rad^2/Hz, by source and in total."""
    freq = _frequencies(freq)
    transfers = {
        "pump":      pump_transfer,
        "vco":       vco_transfer,
        "control":   control_transfer,
        "reference": reference_transfer,
    }
    inputs = {"pump": pump, "vco": vco, "control": control, "reference": reference}
    noise = {}
    for name, transfer in transfers.items():
        density = _density(inputs[name], freq, name)
        if density is not None:
            noise[name] = density * np.abs(transfer(loop, freq)) ** 2
    if not noise:
        raise ValueError("no noise source given")
    noise["total"] = sum(noise.values())
    return noise


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def _power_law_integral(freq, density):
    """Integral of a density taken as a power law between grid points."""
    ratio = freq[1:] / freq[:-1]
    slope = np.log(density[1:] / density[:-1]) / np.log(ratio)
    flat = np.isclose(slope, -1.0, rtol=0, atol=1e-9)
    exponent = np.where(flat, 0.0, slope + 1)
    power = density[:-1] * freq[:-1] * np.where(
        flat, np.log(ratio), np.expm1(exponent * np.log(ratio)) / np.where(flat, 1.0, exponent))
    return float(power.sum())


def jitter_ps(freq, s_phi, f_out, low=10e3, high=100e6):
    """rms jitter in ps from S_phi integrated from low to high."""
    freq = _grid(freq)
    s_phi = _array(s_phi, "s_phi")
    if s_phi.shape != freq.shape:
        raise ValueError(f"s_phi has shape {s_phi.shape} but freq has {freq.shape}")
    if np.any(s_phi <= 0):
        raise ValueError("s_phi must be positive for log-log interpolation")
    f_out, low, high = _positive(f_out, "f_out"), _positive(low, "low"), _positive(high, "high")
    if low >= high:
        raise ValueError(f"low {low:g} Hz must lie below high {high:g} Hz")
    if freq[0] > low or freq[-1] < high:
        raise ValueError(f"the grid {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    inside = (freq > low) & (freq < high)
    ends = np.exp(np.interp(np.log([low, high]), np.log(freq), np.log(s_phi)))
    band = np.concatenate(([low], freq[inside], [high]))
    density = np.concatenate(([ends[0]], s_phi[inside], [ends[1]]))
    return math.sqrt(_power_law_integral(band, density)) / (2 * np.pi * f_out) * 1e12


# ----------------------------------------------------------------------------
# Modulator
# ----------------------------------------------------------------------------

def _steps(sequence, fraction, division):
    """Accumulated modulator error in modulator steps, after a check of the channel."""
    sequence = _array(sequence, "sequence", dtype=float)
    if np.any(sequence != np.round(sequence)) or sequence.min() < -1 or sequence.max() > 2:
        raise ValueError("sequence must hold whole numbers from -1 to 2")
    if isinstance(fraction, bool) or not isinstance(fraction, numbers.Integral) \
            or not 0 <= fraction < FRACTION_STEPS:
        raise ValueError(f"fraction must be a whole number from 0 to 63, got {fraction!r}")
    whole = _positive(division, "division") / STEP_CYCLES - COUNT_BASE - fraction / FRACTION_STEPS
    if abs(whole - round(whole)) > 1e-9:
        raise ValueError(f"division {division:g} does not belong to F = {fraction}")
    return np.cumsum(sequence - fraction / FRACTION_STEPS)


def modulator_phase_noise(sequence, fraction, freq, f_ref=F_REF, *, division):
    """S_e of the fb phase error at the PFD input, rad^2/Hz, from the count sequence.

    Each modulator step moves fb by two ring cycles, so the error of period n
    is e[n] = 2 pi STEP_CYCLES sum(c[k] - F/64) / N reference radians.
    """
    error = 2 * np.pi * STEP_CYCLES * _steps(sequence, fraction, division) / division
    if error.size < SEGMENT:
        raise ValueError(f"sequence needs at least {SEGMENT} values, got {error.size}")
    f_ref = _positive(f_ref, "f_ref")
    bins, density = welch(error, fs=f_ref, window="hann", nperseg=SEGMENT, detrend="constant")
    bins, density = bins[1:], density[1:]

    freq = _frequencies(freq)
    if freq.min() < bins[0] or freq.max() > bins[-1]:
        raise ValueError(f"freq must lie within {bins[0]:g} to {bins[-1]:g} Hz")
    return np.interp(freq, bins, density)


# ----------------------------------------------------------------------------
# Spurs
# ----------------------------------------------------------------------------

def tone_dbc(amplitude_v, kvco, f_tone):
    """Sideband of a sinusoidal vctrl ripple, small-angle FM."""
    amplitude_v, kvco, f_tone = (_positive(value, name) for value, name in
                                 zip((amplitude_v, kvco, f_tone), ("amplitude_v", "kvco", "f_tone")))
    return 20 * math.log10(kvco * amplitude_v / (2 * f_tone))


def offset_reference_tone(icp, width, impedance, kvco, f_ref=F_REF):
    """Reference sideband of fractional mode, dBc.

    In lock the pump gives one up pulse of `width` a period, whose charge
    the offset's steady current takes back, so the control carries the
    pulse train's fundamental, 2 f_ref icp |sin(pi f_ref width)| / (pi f_ref),
    through the filter's transimpedance at f_ref."""
    icp, width, kvco, f_ref = (_positive(value, name) for value, name in
                               zip((icp, width, kvco, f_ref), ("icp", "width", "kvco", "f_ref")))
    if width >= 1 / f_ref:
        raise ValueError(f"a pulse of {width:g} s does not fit in the period")
    current = 2 * f_ref * icp * abs(math.sin(math.pi * f_ref * width)) / (math.pi * f_ref)
    return tone_dbc(current * abs(impedance(np.array([f_ref]))[0]), kvco, f_ref)


def pump_charge(error, icp, mismatch, nonlinearity=()):
    """Charge of one reference cycle for a phase error in seconds, C.

    nonlinearity holds a2, a3, ... of the terms a_k e^k, in C/s^k. A positive
    error (fb late) gives up pulses, so a positive mismatch strengthens up.
    """
    error = np.asarray(error, dtype=float)
    icp = _positive(icp, "icp")
    if not math.isfinite(float(mismatch)) or not all(math.isfinite(float(value)) for value in nonlinearity):
        raise ValueError("mismatch and nonlinearity must be finite")
    charge = icp * error * (1 + mismatch / 2 * np.sign(error))
    for power, coefficient in enumerate(nonlinearity, start=2):
        charge = charge + coefficient * error ** power
    return charge


class ChargeTable:
    """Measured charge a reference cycle against phase error, at one pump code.

    `icp` is the pump current of the table's code, and a loop at another
    current takes the charges scaled by its own current over that one. The
    charge is interpolated between the measured errors, and an error
    outside them is refused rather than extrapolated."""

    # rounding of an error placed exactly at an end
    EDGE = 1e-18                     # s

    def __init__(self, errors, charges, icp):
        self.errors = _array(errors, "errors")
        self.charges = _array(charges, "charges")
        if self.charges.shape != self.errors.shape:
            raise ValueError(f"charges has {self.charges.size} values but errors has {self.errors.size}")
        if self.errors.size < 3:
            raise ValueError(f"a charge table needs at least three points, got {self.errors.size}")
        if np.any(np.diff(self.errors) <= 0):
            raise ValueError("the table's errors must rise strictly")
        self.icp = _positive(icp, "icp")

    @property
    def span(self):
        return float(self.errors[0]), float(self.errors[-1])

    def __call__(self, error, icp):
        error = np.asarray(error, dtype=float)
        low, high = self.span
        outside = (error < low - self.EDGE) | (error > high + self.EDGE) | ~np.isfinite(error)
        if np.any(outside):
            worst = error[outside].flat[0]
            raise ValueError(f"a phase error of {worst * 1e12:+.1f} ps lies outside the measured law, "
                             f"{low * 1e12:+.1f} to {high * 1e12:+.1f} ps")
        scale = _positive(icp, "icp") / self.icp
        return np.interp(np.clip(error, low, high), self.errors, self.charges) * scale


def _charge_law(law, icp, nonlinearity):
    """charge(error) of a loop at icp, and the span of errors it holds (None for no limit)."""
    if isinstance(law, ChargeTable):
        if len(nonlinearity):
            raise ValueError("a measured charge table takes no fitted terms")
        return (lambda error: law(error, icp)), law.span
    if isinstance(law, bool) or not isinstance(law, numbers.Real):
        raise ValueError(f"the law must be a ChargeTable or a side mismatch, got {law!r}")
    pump_charge(0.0, icp, law, nonlinearity)
    return (lambda error: pump_charge(error, icp, law, nonlinearity)), None


def _period(values):
    """Shortest period of a sequence, from the prefix function; its length if none repeats."""
    failure = [0] * len(values)
    match = 0
    for index in range(1, len(values)):
        while match and values[index] != values[match]:
            match = failure[match - 1]
        if values[index] == values[match]:
            match += 1
        failure[index] = match
    period = len(values) - failure[-1]
    return period if 2 * period <= len(values) else len(values)


def _lock_offset(error, charge_of, span=None):
    """Static phase offset at which the mean charge is zero, as the loop settles.

    With a measured span the offset is sought only where every error of
    the sequence stays inside it."""
    mean_charge = lambda offset: float(np.mean(charge_of(error + offset)))
    if span is None:
        margin = float(np.ptp(error)) + 1e-12
        low, high = -error.max() - margin, -error.min() + margin
    else:
        low, high = span[0] - error.min(), span[1] - error.max()
        if low > high:
            raise ValueError(f"the phase error swings over {np.ptp(error) * 1e12:.1f} ps, more than the "
                             f"measured law's {span[0] * 1e12:+.1f} to {span[1] * 1e12:+.1f} ps")
    if mean_charge(low) >= 0 or mean_charge(high) <= 0:
        raise ValueError("the pump law gives no phase offset with zero mean charge")
    return brentq(mean_charge, low, high, xtol=1e-24)


def spur_spectrum(loop, sequence, fraction, law, nonlinearity=(), f_ref=F_REF):
    """Output tones of the pump charge over whole sequence periods: (Hz, dBc).

    `law` is a ChargeTable of the measured law, or the side mismatch of a
    straight law with the higher terms `nonlinearity` (see pump_charge)."""
    f_ref = _positive(f_ref, "f_ref")
    charge_of, span = _charge_law(law, loop.icp, nonlinearity)
    steps = _steps(sequence, fraction, loop.division)
    period = _period(np.asarray(sequence, dtype=int).tolist())
    length = len(steps) // period * period
    error = STEP_CYCLES * steps[:length] / (loop.division * f_ref)

    error = error + _lock_offset(error, charge_of, span)
    current = charge_of(error) * f_ref
    amplitude = 2 * np.abs(np.fft.rfft(current)) / length
    if length % 2 == 0:
        amplitude[-1] /= 2
    freq = np.fft.rfftfreq(length, 1 / f_ref)[1:]
    phase = amplitude[1:] * np.abs(pump_transfer(loop, freq))
    with np.errstate(divide="ignore"):
        return freq, 20 * np.log10(phase / 2)


def fractional_spur(loop, sequence, fraction, law, nonlinearity=(), f_ref=F_REF):
    """Largest output tone from 10 kHz to f_ref/2: (dBc, Hz).

    The charge holds the modulator's own error through the pump as well as
    the pump's departure from a linear law, so a linear pump reads the
    modulator's tones alone. `law` is as spur_spectrum takes it.
    """
    freq, dbc = spur_spectrum(loop, sequence, fraction, law, nonlinearity, f_ref)
    window = np.nonzero((freq >= SPUR_LOW) & (freq <= f_ref / 2))[0]
    if window.size == 0:
        raise ValueError(f"the sequence is too short to resolve {SPUR_LOW:g} Hz")
    worst = window[np.argmax(dbc[window])]
    return float(dbc[worst]), float(freq[worst])


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

STEP_DECADE    = 400              # frequency points a decade
STEP_TAIL      = 0.01             # largest |H| at the grid's low end and |1 - H| at its high end


def _cin(u):
    """Integral of (1 - cos x) / x from 0 to u."""
    u = np.asarray(u, dtype=float)
    small = u < 0.1
    safe = np.where(small, 1.0, u)
    series = u ** 2 / 4 - u ** 4 / 96 + u ** 6 / 4320
    return np.where(small, series, np.euler_gamma + np.log(safe) - sici(safe)[1])


def _ramp(u):
    """Integral of (1 - cos x) / x^2 from 0 to u."""
    u = np.asarray(u, dtype=float)
    safe = np.where(u > 0, u, 1.0)
    return np.where(u > 0, sici(safe)[0] - 2 * np.sin(safe / 2) ** 2 / safe, 0.0)


def vco_step_means(loop, boundaries, low=GRID_LOW, high=GRID_HIGH, per_decade=STEP_DECADE):
    """Mean output frequency deviation between boundaries (s after the step) per hertz of ring step.

    A step of the ring's free-running frequency at t = 0 reaches the
    output through H = 1 / (1 + G), so the deviation is h(t) = 1 + k(t),
    with k the impulse response of K = H - 1 = -G / (1 + G). Its integral
    is F(t) = t + (2 / pi) int Re K(j w) (1 - cos w t) / w^2 dw, and the
    mean between two boundaries is their difference of F over their span.
    Re K is taken piecewise linear in w on a log grid from low to high,
    constant below low and zero above it, each piece integrated exactly.
    """
    boundaries = _array(boundaries, "boundaries")
    if boundaries.size < 2 or np.any(np.diff(boundaries) <= 0) or boundaries[0] < 0:
        raise ValueError("boundaries must be two or more rising times from 0 on")
    low, high = _positive(low, "low"), _positive(high, "high")
    if low >= high:
        raise ValueError(f"low {low:g} Hz must lie below high {high:g} Hz")
    count = int(round(math.log10(high / low) * _positive(per_decade, "per_decade"))) + 1
    freq = np.logspace(math.log10(low), math.log10(high), count)
    freq[0], freq[-1] = low, high

    # the grid must hold the whole transition of H
    gain = loop.open_loop(freq)
    transfer = 1 / (1 + gain)
    if abs(transfer[0]) > STEP_TAIL or abs(1 - transfer[-1]) > STEP_TAIL:
        raise ValueError(f"|H| is {abs(transfer[0]):.3g} at {low:g} Hz and |1 - H| {abs(1 - transfer[-1]):.3g} "
                         f"at {high:g} Hz, the grid must hold the loop's whole transition")
    real = np.real(transfer - 1)

    # Re K = a + b w on each piece
    omega = 2 * np.pi * freq
    slope = np.diff(real) / np.diff(omega)
    offset = real[:-1] - slope * omega[:-1]

    times = boundaries[:, None]
    u = omega[None, :] * times
    ramp, cin = _ramp(u), _cin(u)
    below = real[0] * times[:, 0] * ramp[:, 0]
    pieces = offset * times * np.diff(ramp, axis=1) + slope * np.diff(cin, axis=1)
    area = boundaries + 2 / np.pi * (below + pieces.sum(axis=1))
    return np.diff(area) / np.diff(boundaries)
