# ============================================================================
# loopsim.py    time-domain loop model, one reference cycle a step
# ============================================================================

import bisect
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# ----------------------------------------------------------------------------
# Reference, divider and codes
# ----------------------------------------------------------------------------

F_REF       = 250e6
REFERENCE   = 1 / F_REF          # s
PCLK_RING   = 4                  # ring cycles a pclk cycle while div_rst is high
COUNT_BASE  = 8                  # fb period = 2 (COUNT_BASE + k) ring cycles

BANDS       = 32
WINDOW      = (0.2, 0.5)         # V, control window
MID_CODE    = 128                # 0.35 V at 0.7 V
LEAST_RATE  = 1e8                # Hz, floor on the extended curve

CODES       = 256
CODE_BASE   = 96                 # V(code) = (CODE_BASE + code) vdd / CODE_SPAN
CODE_SPAN   = 448
PUMP_CODES  = 32
PUMP_UNIT   = 2.5e-6             # A
PUMP_BASE   = 6                  # ICP = PUMP_UNIT (PUMP_BASE + icp)
LOOP_GAIN   = 2.875e-6 * 1e9     # A Hz/V, ICP KVCO / N held by the trim in fractional mode
INT_GAIN    = 2.5e-6 * 1e9       # A Hz/V, the same in integer mode, whose pump gain near lock is higher
GAIN_SPAN   = 10e-3              # V, either side of the lock voltage for a judged KVCO

# ----------------------------------------------------------------------------
# Filter, nominal values
# ----------------------------------------------------------------------------

C1          = 160e-12            # F
C2          = 4e-12              # F
C3          = 0.6e-12            # F
R1          = 4.5e3              # Ohm
R3          = 10e3               # Ohm

# Preset DAC: slew limit, then a first-order approach. A 50 mV step settles
# within 1 mV in about 128 ns, close to the 119.5 ns of the slow corner's
# transistor runs that set the sequencer's 38-cycle wait.
DAC_SLEW    = 0.8e6              # V/s
DAC_TAU     = 30e-9              # s

# PFD reset pulse and near window of each corner, from hand runs of the
# detector deck (schematic transistor runs), as given in the datasheet,
# section 3. The model bench passes its own corner's figures to
# CornerData.measured instead; the table serves the logic bench's cases,
# the tests, and the benches that measure no detector.
DETECTOR = {
    "typical": (41e-12, 210e-12),
    "slow":    (57e-12, 320e-12),
    "fast":    (31e-12, 130e-12),
}

# Pump offset over the pump current at code 10 and the up-side near window
# of fractional mode at each corner, from hand runs of the offset state of
# cp and bias and of the near search with frac high (schematic transistor
# runs, sim.pump.offset_currents and sim.near_window). The model bench
# passes its own corner's figures instead.
FRACTIONAL = {
    "typical": (0.1285, 1.447e-9),
    "slow":    (0.1274, 2.120e-9),
    "fast":    (0.1297, 0.929e-9),
}

NEWTON_STEPS = 30
NEWTON_TIME  = 1e-18             # s


class CaseError(ValueError):
    pass


class MissingBand(LookupError):
    """A run reached a band whose curve the corner data leaves out."""

    def __init__(self, band):
        super().__init__(f"band {band} has no measured curve")
        self.band = band


def _whole(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low} to {high}")
    return int(value)


def _flag(value, name):
    if not isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be True or False, got {value!r}")
    return bool(value)


# ----------------------------------------------------------------------------
# Corner data
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class CornerData:
    name:        str
    vdd:         float
    rscale:      float
    cscale:      float
    volts:       np.ndarray             # (levels,)
    hertz:       np.ndarray             # (bands, levels)
    reset:       float                  # s, PFD reset pulse
    window:      float                  # s, near window
    dac:         tuple = None           # V, measured preset levels by code, or None for the ideal DAC
    pump:        tuple = None           # A, measured pump currents by code, or None for the nominal pump
    window_frac: float = None           # s, up-side near window with frac high, None for FRACTIONAL's
    bleed:       float = None           # offset current over the pump current with frac high, the same

    def __post_init__(self):
        object.__setattr__(self, "levels", tuple(float(value) for value in self.volts))
        # a band left out (a row of NaN) has no curve, and reaching it raises MissingBand
        object.__setattr__(self, "curves", tuple(
            None if np.all(np.isnan(row)) else tuple(float(value) for value in row)
            for row in self.hertz))
        if self.dac is not None:
            levels = tuple(float(value) for value in self.dac)
            if len(levels) != CODES or any(b <= a for a, b in zip(levels, levels[1:])):
                raise ValueError(f"dac must hold {CODES} rising levels")
            object.__setattr__(self, "dac", levels)
        if self.pump is not None:
            currents = tuple(float(value) for value in self.pump)
            if len(currents) != PUMP_CODES or not all(math.isfinite(value) and value > 0 for value in currents):
                raise ValueError(f"pump must hold {PUMP_CODES} positive currents")
            object.__setattr__(self, "pump", currents)
        if self.window_frac is None or self.bleed is None:
            if self.name not in FRACTIONAL:
                raise ValueError(f"no fractional-mode figures for a corner named {self.name!r}")
            table_bleed, table_window = FRACTIONAL[self.name]
            object.__setattr__(self, "window_frac", table_window if self.window_frac is None else self.window_frac)
            object.__setattr__(self, "bleed", table_bleed if self.bleed is None else self.bleed)
        window_frac, bleed = float(self.window_frac), float(self.bleed)
        if not (math.isfinite(window_frac) and self.reset < window_frac < REFERENCE):
            raise ValueError(f"fractional near window {self.window_frac!r} s must lie between "
                             f"the reset pulse and {REFERENCE:g} s")
        if not (math.isfinite(bleed) and 0 <= bleed < 1):
            raise ValueError(f"bleed {self.bleed!r} must lie in 0 to 1 of the pump current")
        object.__setattr__(self, "window_frac", window_frac)
        object.__setattr__(self, "bleed", bleed)

    @classmethod
    def measured(cls, name, vdd, rscale, cscale, volts, curves, dac, reset=None, window=None, *,
                 window_frac=None, bleed=None):
        """Corner data from curves measured in a bench: {band: frequencies at volts}.

        Bands left out of `curves` raise MissingBand when a run reaches them.
        `reset` and `window` (s) are the PFD's reset pulse and near window
        measured at the corner; both or neither must be given, and neither
        takes the DETECTOR table. `window_frac` (s) and `bleed` are the
        up-side window and the pump offset of fractional mode, and None
        takes the FRACTIONAL table's.
        """
        if (reset is None) != (window is None):
            raise ValueError("give both the reset pulse and the near window, or neither")
        if reset is None:
            if name not in DETECTOR:
                raise ValueError(f"no detector figures for a corner named {name!r}")
            reset, window = DETECTOR[name]
        reset, window = float(reset), float(window)
        if not (math.isfinite(reset) and math.isfinite(window) and 0 < reset < window < REFERENCE):
            raise ValueError(f"reset pulse {reset!r} s and near window {window!r} s must satisfy "
                             f"0 < reset < window < {REFERENCE:g} s")
        hertz = np.full((BANDS, len(volts)), np.nan)
        for band, row in curves.items():
            row = np.asarray(row, dtype=float)
            if row.shape != (len(volts),) or not np.all(np.isfinite(row)) or np.any(np.diff(row) <= 0):
                raise ValueError(f"band {band}: need {len(volts)} rising frequencies")
            hertz[_whole(band, "band", 0, BANDS - 1)] = row
        return cls(name, float(vdd), float(rscale), float(cscale), np.asarray(volts, dtype=float),
                   hertz, reset, window, tuple(dac),
                   window_frac=window_frac, bleed=bleed)

    @classmethod
    def load(cls, name, path=None):
        """Tuning curves of one corner from tests/cases/tuning_<name>.csv."""
        if name not in DETECTOR:
            raise ValueError(f"no detector figures for a corner named {name!r}; "
                             f"known: {', '.join(sorted(DETECTOR))}")
        path = Path(path) if path is not None else CASES / f"tuning_{name}.csv"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise CaseError(f"cannot read the tuning case {path}: {error}") from None

        settings, rows, header = {}, [], None
        for number, line in enumerate(lines, 1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                parts = text[1:].split("=")
                if len(parts) == 2 and parts[0].strip() in ("vdd", "rscale", "cscale"):
                    try:
                        settings[parts[0].strip()] = float(parts[1])
                    except ValueError:
                        raise CaseError(f"{path}, line {number}: unreadable {parts[0].strip()}") from None
                continue
            words = text.split(",")
            if header is None:
                if words[0] != "band":
                    raise CaseError(f"{path}, line {number}: expected the 'band,...' header")
                try:
                    header = tuple(float(word) for word in words[1:])
                except ValueError:
                    raise CaseError(f"{path}, line {number}: unreadable control levels") from None
                continue
            if len(words) != len(header) + 1:
                raise CaseError(f"{path}, line {number}: {len(words)} fields, expected {len(header) + 1}")
            try:
                band = int(words[0])
                values = [float(word) * 1e9 for word in words[1:]]
            except ValueError:
                raise CaseError(f"{path}, line {number}: unreadable row {text!r}") from None
            if band != len(rows):
                raise CaseError(f"{path}, line {number}: band {band} where band {len(rows)} was due")
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise CaseError(f"{path}, line {number}: band {band} holds a frequency that is not positive")
            if any(later <= earlier for earlier, later in zip(values, values[1:])):
                raise CaseError(f"{path}, line {number}: band {band} does not rise with control voltage")
            rows.append(values)

        missing = [key for key in ("vdd", "rscale", "cscale") if key not in settings]
        if missing:
            raise CaseError(f"{path}: no {', '.join(missing)} line")
        if header is None or len(header) < 2 or any(b <= a for a, b in zip(header, header[1:])):
            raise CaseError(f"{path}: no rising list of control levels")
        if len(rows) != BANDS:
            raise CaseError(f"{path}: {len(rows)} bands, expected {BANDS}")
        hertz = np.array(rows)
        if np.any(np.diff(hertz, axis=0) <= 0):
            raise CaseError(f"{path}: bands do not rise with band code at every level")
        reset, window = DETECTOR[name]
        return cls(name, settings["vdd"], settings["rscale"], settings["cscale"],
                   np.array(header), hertz, reset, window)

    def frequency(self, band, volts):
        """Ring frequency (Hz), np.interp on the band's curve, carried on by its end slopes."""
        xs, ys = self.volts, self.hertz[band]
        volts = np.asarray(volts, dtype=float)
        inside = np.interp(volts, xs, ys)
        below = ys[0] + (ys[1] - ys[0]) / (xs[1] - xs[0]) * (volts - xs[0])
        above = ys[-1] + (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]) * (volts - xs[-1])
        result = np.where(volts < xs[0], below, np.where(volts > xs[-1], above, inside))
        return np.maximum(result, LEAST_RATE)

    def slope(self, band, volts):
        """Local gain (Hz/V), the slope of the curve's segment at `volts`."""
        index = min(max(int(np.searchsorted(self.volts, volts, side="right")) - 1, 0), len(self.volts) - 2)
        return float((self.hertz[band][index + 1] - self.hertz[band][index])
                     / (self.volts[index + 1] - self.volts[index]))

    def point(self, band, volts):
        """Frequency and local gain of one band at one voltage, as frequency() and slope() give them."""
        xs, ys = self.levels, self.curves[band]
        if ys is None:
            raise MissingBand(band)
        index = min(max(bisect.bisect_right(xs, volts) - 1, 0), len(xs) - 2)
        low, high = ys[index], ys[index + 1]
        gain = (high - low) / (xs[index + 1] - xs[index])
        return max(low + gain * (volts - xs[index]), LEAST_RATE), gain

    def preset_level(self, code):
        if self.dac is not None:
            return self.dac[code]
        return (CODE_BASE + code) * self.vdd / CODE_SPAN

    def pump_current(self, icp):
        if self.pump is not None:
            return self.pump[icp]
        return PUMP_UNIT * (PUMP_BASE + icp) * (self.vdd / 0.7) / self.rscale


# ----------------------------------------------------------------------------
# Model's own trim
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Trim:
    band:    int
    icp:     int
    code:    int
    target:  float               # Hz
    voltage: float               # V, lock voltage on the band's curve
    kvco:    float               # Hz/V, local slope there


def lock_cycles(frequency, first, target, average=64, tolerance=0.5e6, hold=300):
    """Reference cycles from the enable after which the running mean frequency stays in tolerance.

    `frequency` holds the output frequency of each reference cycle from
    cycle `first` after the enable. The mean is taken over `average` cycles
    and is judged at the last cycle of its window, and it must stay within
    `tolerance` of `target` to the record's end, which must lie at least
    `hold` means past the last one outside. None when it does not."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or not np.all(np.isfinite(frequency)):
        raise ValueError("the frequency record must be one finite value a cycle")
    if frequency.size < average + hold:
        raise ValueError(f"a record of {frequency.size} cycles is too short to judge "
                         f"({average + hold} needed)")
    mean = np.convolve(frequency, np.ones(average) / average, mode="valid")
    outside = np.flatnonzero(np.abs(mean - target) > tolerance)
    if outside.size and outside[-1] >= mean.size - hold:
        return None
    settled = 0 if outside.size == 0 else outside[-1] + 1
    return first + settled + average - 1


def target_frequency(integer, fraction, fractional):
    integer = _whole(integer, "I", 0, 4)
    fraction = _whole(fraction, "F", 0, 63)
    fractional = _flag(fractional, "fractional")
    return 2 * (9 + integer + (fraction / 64 if fractional else 0)) * F_REF


def model_trim(corner, integer, fraction, fractional):
    """Band, pump code and preset code that the curves give for one channel.

    The band is the one nearest the target at the level of code 128, where the
    logic's search holds the control. At the slow corner that level is
    0.3325 V, and a choice made at 0.35 V there leaves two channels outside
    their band's window and others at codes up to 237. The pump code holds ICP
    KVCO / N at the mode's loop gain with the nominal pump current, as the
    logic's trim does, because the corner's change of ICP is matched by that
    of R1 and ICP R1 sets the bandwidth.
    """
    target = target_frequency(integer, fraction, fractional)
    level = corner.preset_level(MID_CODE)
    middle = np.array([corner.point(band, level)[0] for band in range(BANDS)])
    band = int(np.argmin(np.abs(middle - target)))
    curve = corner.hertz[band]
    if not curve[0] <= target <= curve[-1]:
        raise ValueError(f"{target / 1e9:.4f} GHz is outside band {band}'s "
                         f"{WINDOW[0]} to {WINDOW[1]} V at the {corner.name} corner")
    voltage = float(np.interp(target, curve, corner.volts))
    kvco = corner.slope(band, voltage)
    code = int(round(voltage * CODE_SPAN / corner.vdd - CODE_BASE))
    icp = pump_code(kvco, target, fractional)
    return Trim(band, icp, code, target, voltage, kvco)


def pump_code(kvco, target, fractional):
    """Pump code holding ICP KVCO / N at the mode's loop gain with the nominal pump unit."""
    gain = LOOP_GAIN if fractional else INT_GAIN
    icp = int(round(gain * (target / F_REF) / kvco / PUMP_UNIT - PUMP_BASE))
    return min(max(icp, 0), PUMP_CODES - 1)


def band_trim(corner, band, target, fractional):
    """Pump and preset codes for `target` (Hz) on a given band, or None off its curve.

    KVCO is the slope over GAIN_SPAN either side of the lock voltage, as the
    model bench measures it on ring runs, so that a lock voltage at a sample
    of the curve takes the mean of both segments. The logic bench judges the
    logic's trim against these codes.
    """
    curve = corner.curves[band]
    if curve is None:
        raise MissingBand(band)
    if not curve[0] <= target <= curve[-1]:
        return None
    voltage = float(np.interp(target, curve, corner.volts))
    rise = corner.frequency(band, voltage + GAIN_SPAN) - corner.frequency(band, voltage - GAIN_SPAN)
    kvco = float(rise) / (2 * GAIN_SPAN)
    code = int(round(voltage * CODE_SPAN / corner.vdd - CODE_BASE))
    return Trim(band, pump_code(kvco, target, fractional), code, target, voltage, kvco)


# ----------------------------------------------------------------------------
# Controls and cycle record
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Controls:
    band:    int
    icp:     int
    code:    int
    div_rst: bool
    pfd_rst: bool
    cp_en:   bool
    frac:    bool
    preset:  bool
    k:       int

    def __post_init__(self):
        _whole(self.band, "band", 0, BANDS - 1)
        _whole(self.icp, "icp", 0, PUMP_CODES - 1)
        _whole(self.code, "code", 0, CODES - 1)
        _whole(self.k, "k", 0, 7)
        for name in ("div_rst", "pfd_rst", "cp_en", "frac", "preset"):
            _flag(getattr(self, name), name)


@dataclass(frozen=True)
class Cycle:
    start:          float        # s
    pclk:           np.ndarray   # s, rising edges
    fb:             np.ndarray   # s, rising edges
    near:           bool
    vctrl:          float        # V, at the cycle's end
    frequency:      float        # Hz, at the cycle's end
    error:          float        # s, fb less ref, or None
    mean_frequency: float        # Hz, ring cycles over the reference cycle


# ----------------------------------------------------------------------------
# Filter in modal form
# ----------------------------------------------------------------------------

def _phi(z):
    """(e^z - 1) / z and (e^z - 1 - z) / z^2, by series near zero."""
    if abs(z) < 1e-4:
        return 1 + z / 2 + z * z / 6, 0.5 + z / 6 + z * z / 24
    grown = math.expm1(z)
    return grown / z, (grown - z) / (z * z)


class Filter:
    """cp_out (C2, and R1 to C1) and vctrl (R3 to C3), nodes x = [cp_out, c1, vctrl].

    dx/dt = A x + B i is held as modes z = W x with x = V z, so a piece of
    constant current advances each mode by exp(lambda s) exactly.
    """

    def __init__(self, rscale, cscale):
        r1, r3 = R1 * rscale, R3 * rscale
        c1, c2, c3 = C1 * cscale, C2 * cscale, C3 * cscale
        g1, g3 = 1 / r1, 1 / r3
        matrix = np.array([[-(g1 + g3) / c2, g1 / c2, g3 / c2],
                           [g1 / c1, -g1 / c1, 0.0],
                           [g3 / c3, 0.0, -g3 / c3]])
        values, vectors = np.linalg.eig(matrix)
        if np.max(np.abs(values.imag)) > 1e-6 * np.max(np.abs(values.real)):
            raise ValueError("filter modes are not real")
        self.rates = [float(value) for value in values.real]
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = [float(value) for value in self.inverse @ np.array([1 / c2, 0.0, 0.0])]
        self.output = [float(value) for value in self.vectors[2]]

    def modes(self, nodes):
        return [float(value) for value in self.inverse @ np.asarray(nodes, dtype=float)]

    def nodes(self, modes):
        return self.vectors @ np.array(modes)

    def path(self, modes, current, span):
        """vctrl after `span` and its integral over the span."""
        level = integral = 0.0
        for rate, mode, drive, weight in zip(self.rates, modes, self.drive, self.output):
            first, second = _phi(rate * span)
            level += weight * (math.exp(rate * span) * mode + drive * current * span * first)
            integral += weight * (mode * span * first + drive * current * span * span * second)
        return level, integral

    def advance(self, modes, current, span):
        moved = []
        for rate, mode, drive in zip(self.rates, modes, self.drive):
            first, _ = _phi(rate * span)
            moved.append(math.exp(rate * span) * mode + drive * current * span * first)
        return moved


# ----------------------------------------------------------------------------
# Preset DAC
# ----------------------------------------------------------------------------

def dac_path(level, target, span):
    """DAC output after `span` and its integral: slew, then a first-order approach."""
    error = level - target
    if error == 0.0:
        return level, level * span
    knee = DAC_SLEW * DAC_TAU
    sign = 1.0 if error > 0 else -1.0
    slewing = max(abs(error) - knee, 0.0) / DAC_SLEW
    if span <= slewing:
        return level - sign * DAC_SLEW * span, level * span - sign * DAC_SLEW * span * span / 2
    integral = level * slewing - sign * DAC_SLEW * slewing * slewing / 2
    rest = span - slewing
    start = error - sign * DAC_SLEW * slewing
    decay = math.exp(-rest / DAC_TAU)
    integral += target * rest + start * DAC_TAU * (1 - decay)
    return target + start * decay, integral


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

class Loop:
    """Ring, pcount, PFD, pump, filter and preset DAC, advanced a reference cycle at a time.

    The filter and the DAC start at 0 V, as after a supply ramp, and the ring
    and the pclk count start at phases drawn from `seed`. `start_error` (s)
    delays the first fb edge after each release by that time, to start a run
    with a known phase error.

    Each fb period takes the k of the cycle in which it starts. When two fb
    edges fall in one reference cycle, as they often do in fractional lock,
    the second period cannot take a word that the logic computes after the
    first edge. `words` (a sequence of k by period after the release, period 0
    first, the modulator's sequence for example) then gives every period its
    own word in place of Controls.k. near is low while pfd_rst is high.

    With frac high, the pump draws `bleed` of its current from the filter for
    the whole cycle while it is enabled and the filter is released, and near
    judges the up pulse against `window_frac` and the down pulse against
    `window`.
    """

    def __init__(self, corner, seed=1, start_error=0.0, words=None):
        self.corner = corner
        self.words = None if words is None else [_whole(word, "k", 0, 7) for word in words]
        self.periods = 0
        self.filter = Filter(corner.rscale, corner.cscale)
        self.start_error = float(start_error)
        generator = np.random.default_rng(seed)

        self.count = 0
        self.controls = None
        self.phase = float(generator.uniform(0, 1))                      # ring cycles
        self.next_pclk = self.phase + float(generator.uniform(0, PCLK_RING))
        self.next_fb = None
        self.shift = 0.0                                                  # Hz, from offset()

        self.dac = 0.0
        self.modes = self.filter.modes([0.0, 0.0, 0.0])

        self.up = self.down = False
        self.up_since = self.down_since = None
        self.reset_at = None
        self.near = False

    def offset(self, hertz):
        self.shift += float(hertz)

    def frequency(self, volts):
        hertz, _ = self.corner.point(self.controls.band, volts)
        return max(hertz + self.shift, LEAST_RATE)

    # ------------------------------------------------------------------
    # Control changes at the reference edge
    # ------------------------------------------------------------------

    def _apply(self, controls):
        before = self.controls
        if (before is None or before.preset) and not controls.preset:
            self.modes = self.filter.modes([self.dac] * 3)
        self.controls = controls

        if controls.div_rst:
            if self.next_fb is not None:
                self.next_pclk = self.phase + PCLK_RING
            self.next_fb = None
        elif self.next_fb is None:
            # release: the first period takes the k given now
            self.periods = 0
            self.next_fb = (self.phase + 2 * (COUNT_BASE + self._word(controls))
                            + self.start_error * self.frequency(self.vctrl_now()))

        if controls.pfd_rst:
            self.up = self.down = False
            self.up_since = self.down_since = self.reset_at = None
            self.near = False

        seen = before is not None and not before.pfd_rst and not controls.pfd_rst
        return seen

    def _word(self, controls):
        if self.words is None:
            return controls.k
        if self.periods >= len(self.words):
            raise ValueError(f"words holds {len(self.words)} periods, and period {self.periods} is due")
        return self.words[self.periods]

    def vctrl_now(self):
        if self.controls is None or self.controls.preset:
            return self.dac
        return sum(weight * mode for weight, mode in zip(self.filter.output, self.modes))

    # ------------------------------------------------------------------
    # PFD
    # ------------------------------------------------------------------

    def _ref_edge(self, time):
        if self.reset_at is None and not self.up:
            self.up, self.up_since = True, time
            if self.down:
                self.reset_at = time + self.corner.reset

    def _fb_edge(self, time):
        if self.reset_at is None and not self.down:
            self.down, self.down_since = True, time
            if self.up:
                self.reset_at = time + self.corner.reset

    def _reset(self):
        up_width = self.reset_at - self.up_since
        down_width = self.reset_at - self.down_since
        if self.controls.frac:
            self.near = up_width <= self.corner.window_frac and down_width <= self.corner.window
        else:
            self.near = max(up_width, down_width) <= self.corner.window
        error = self.down_since - self.up_since
        self.up = self.down = False
        self.up_since = self.down_since = self.reset_at = None
        return error

    def _current(self, controls):
        if not controls.cp_en or controls.preset:
            return 0.0
        pump = self.corner.pump_current(controls.icp)
        current = pump * (int(self.up) - int(self.down))
        if controls.frac:
            current -= self.corner.bleed * pump
        return current

    # ------------------------------------------------------------------
    # One piece of constant current
    # ------------------------------------------------------------------

    def _path(self, controls, current, span):
        """vctrl after `span` and its integral, for the piece starting now."""
        if controls.preset:
            return dac_path(self.dac, self.corner.preset_level(controls.code), span)
        return self.filter.path(self.modes, current, span)

    # The ring's rate is taken as linear in vctrl about each piece's start,
    # phase = f(v0) s + KVCO (integral of vctrl - v0 s). A piece lasts at most
    # one reference cycle, in which vctrl moves far less than the curve's
    # 50 mV between levels.
    def _advance(self, controls, current, span, level, rate, gain):
        _, integral = self._path(controls, current, span)
        self.phase += rate * span + gain * (integral - level * span)
        self.dac, _ = dac_path(self.dac, self.corner.preset_level(controls.code), span)
        if not controls.preset:
            self.modes = self.filter.advance(self.modes, current, span)

    def _solve(self, controls, current, span, level, rate, gain, goal):
        """Time within the piece at which the ring phase reaches `goal`."""
        start = self.phase
        _, end_integral = self._path(controls, current, span)
        whole = rate * span + gain * (end_integral - level * span)
        time = span * (goal - start) / whole
        for _ in range(NEWTON_STEPS):
            volts, integral = self._path(controls, current, time)
            phase = start + rate * time + gain * (integral - level * time)
            speed = rate + gain * (volts - level)
            step = (goal - phase) / max(speed, LEAST_RATE)
            time = min(max(time + step, 0.0), span)
            if abs(step) < NEWTON_TIME:
                break
        return time

    # ------------------------------------------------------------------
    # Reference cycle
    # ------------------------------------------------------------------

    def cycle(self, controls):
        if not isinstance(controls, Controls):
            raise TypeError("cycle() takes a loopsim.Controls")
        start = self.count * REFERENCE
        end = (self.count + 1) * REFERENCE
        if self._apply(controls):
            self._ref_edge(start)

        began = self.phase
        pclk, fb, error = [], [], None
        now = start
        while now < end:
            stop = end if self.reset_at is None else min(self.reset_at, end)
            span = stop - now
            current = self._current(controls)
            level = self.vctrl_now()
            rate = self.frequency(level)
            _, gain = self.corner.point(controls.band, level)
            goal = self.next_pclk if controls.div_rst else self.next_fb

            _, end_integral = self._path(controls, current, span)
            reach = self.phase + rate * span + gain * (end_integral - level * span)
            if reach >= goal:
                step = self._solve(controls, current, span, level, rate, gain, goal)
                self._advance(controls, current, step, level, rate, gain)
                self.phase = goal
                now += step
                if controls.div_rst:
                    pclk.append(now)
                    self.next_pclk += PCLK_RING
                else:
                    fb.append(now)
                    self.periods += 1
                    self.next_fb += 2 * (COUNT_BASE + self._word(controls))
                    if not controls.pfd_rst:
                        self._fb_edge(now)
                continue

            self._advance(controls, current, span, level, rate, gain)
            now = stop
            if self.reset_at is not None and stop == self.reset_at:
                error = self._reset()

        self.count += 1
        volts = self.vctrl_now()
        return Cycle(start, np.array(pclk), np.array(fb), bool(self.near), volts,
                     self.frequency(volts), error, (self.phase - began) / REFERENCE)
