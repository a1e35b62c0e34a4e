# ============================================================================
# trim.py    band, preset code and pump trim from tuning curves
# ============================================================================

from dataclasses import dataclass

import numpy as np

# ----------------------------------------------------------------------------
# Control window, preset DAC and pump
# ----------------------------------------------------------------------------

WINDOW_LOW   = 0.2          # V
WINDOW_HIGH  = 0.5          # V
WINDOW_MID   = 0.35         # V

PRESET_BASE  = 0.15         # V at code 0, nominal
PRESET_STEP  = 1.5625e-3    # V a code, vdd / 448
PRESET_CODES = 256
PRESET_BITS  = 8

PUMP_UNIT    = 2.5e-6       # A, ICP = PUMP_UNIT (6 + code)
PUMP_OFFSET  = 6
PUMP_CODES   = 32

ICP_NOMINAL  = 46e-6        # A
KVCO_NOMINAL = 1.5e9        # Hz/V
N_NOMINAL    = 24
LOOP_GAIN    = ICP_NOMINAL * KVCO_NOMINAL / N_NOMINAL


@dataclass(frozen=True)
class TuningCurve:
    """Ring frequency (Hz) of one band at a rising list of control voltages (V)."""
    band:  int
    volts: tuple
    hertz: tuple

    def __post_init__(self):
        volts = np.asarray(self.volts, dtype=float)
        hertz = np.asarray(self.hertz, dtype=float)
        if volts.ndim != 1 or volts.size < 2 or volts.size != hertz.size:
            raise ValueError(f"band {self.band}: need two or more (voltage, frequency) pairs "
                             f"of equal count, got {volts.size} and {hertz.size}")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
            raise ValueError(f"band {self.band}: curve holds NaN or infinite values")
        if np.any(np.diff(volts) <= 0):
            raise ValueError(f"band {self.band}: control voltages must rise strictly")
        if np.any(np.diff(hertz) <= 0):
            raise ValueError(f"band {self.band}: frequency must rise with control voltage")
        object.__setattr__(self, "volts", tuple(volts))
        object.__setattr__(self, "hertz", tuple(hertz))

    def frequency(self, voltage):
        return float(np.interp(voltage, self.volts, self.hertz))

    def voltage(self, target):
        """Control voltage for `target`, or None outside the measured span."""
        if not self.hertz[0] <= target <= self.hertz[-1]:
            return None
        return float(np.interp(target, self.hertz, self.volts))


# ----------------------------------------------------------------------------
# Band and lock voltage
# ----------------------------------------------------------------------------

def lock_voltage(curve, target):
    voltage = curve.voltage(target)
    if voltage is None or not WINDOW_LOW <= voltage <= WINDOW_HIGH:
        raise ValueError(f"band {curve.band} does not reach {target / 1e9:.4f} GHz "
                         f"within {WINDOW_LOW} to {WINDOW_HIGH} V")
    return voltage


def choose_band(curves, target):
    """The curve that passes `target` within the window nearest its middle."""
    best, best_distance = None, None
    for curve in curves:
        voltage = curve.voltage(target)
        if voltage is None or not WINDOW_LOW <= voltage <= WINDOW_HIGH:
            continue
        distance = abs(voltage - WINDOW_MID)
        if best is None or distance < best_distance:
            best, best_distance = curve, distance
    if best is None:
        raise ValueError(f"{target / 1e9:.4f} GHz is outside every measured band")
    return best


def gain(curve, voltage):
    """Local VCO gain (Hz/V): central-difference slope of the curve, interpolated."""
    slope = np.gradient(np.asarray(curve.hertz), np.asarray(curve.volts))
    return float(np.interp(voltage, curve.volts, slope))


# ----------------------------------------------------------------------------
# Preset DAC and pump codes
# ----------------------------------------------------------------------------

def preset_voltage(code):
    if not 0 <= code < PRESET_CODES:
        raise ValueError(f"preset code {code} is outside 0 to {PRESET_CODES - 1}")
    return PRESET_BASE + code * PRESET_STEP


def preset_code(voltage):
    code = int(round((voltage - PRESET_BASE) / PRESET_STEP))
    if not 0 <= code < PRESET_CODES:
        raise ValueError(f"{voltage:.4f} V is outside the preset DAC's range")
    return code


def pump_current(code):
    if not 0 <= code < PUMP_CODES:
        raise ValueError(f"pump code {code} is outside 0 to {PUMP_CODES - 1}")
    return PUMP_UNIT * (PUMP_OFFSET + code)


def pump_code(kvco, division):
    """Pump code holding ICP KVCO / N at its nominal value, clamped to the trim range."""
    if not (np.isfinite(kvco) and kvco > 0 and np.isfinite(division) and division > 0):
        raise ValueError(f"need a positive gain and division, got {kvco} and {division}")
    wanted = LOOP_GAIN * division / kvco
    code = int(round(wanted / PUMP_UNIT - PUMP_OFFSET))
    return min(max(code, 0), PUMP_CODES - 1)


@dataclass(frozen=True)
class Trim:
    band:        int
    target:      float
    voltage:     float
    preset:      int
    kvco:        float
    pump:        int


def trim(curves, target, division):
    """Band, predicted lock voltage, preset code, gain and pump code for one channel."""
    curve = choose_band(curves, target)
    voltage = lock_voltage(curve, target)
    kvco = gain(curve, voltage)
    return Trim(curve.band, target, voltage, preset_code(voltage), kvco,
                pump_code(kvco, division))


# ----------------------------------------------------------------------------
# Codes from the corner's measured DAC levels and pump currents
# ----------------------------------------------------------------------------

START_OFFSET = 24           # codes from the preset to the trim's last code
START_SPAN   = (25e-3, 50e-3)   # V, allowed distance of that code's level


def _levels(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (PRESET_CODES,):
        raise ValueError(f"need {PRESET_CODES} DAC levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("DAC levels hold NaN or infinite values")
    return levels


def _currents(currents):
    if not currents:
        raise ValueError("no pump currents measured")
    found = {}
    for code, amps in currents.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < PUMP_CODES:
            raise ValueError(f"pump code {code!r} is outside 0 to {PUMP_CODES - 1}")
        amps = float(amps)
        if not (np.isfinite(amps) and amps > 0):
            raise ValueError(f"pump code {code}: current {amps} A is not positive and finite")
        found[int(code)] = amps
    return found


def nearest_level(levels, voltage):
    """Preset code whose measured DAC level lies nearest `voltage`."""
    levels = _levels(levels)
    step = np.median(np.abs(np.diff(levels)))
    if not levels.min() - step / 2 <= voltage <= levels.max() + step / 2:
        raise ValueError(f"{voltage:.4f} V is outside the measured DAC levels "
                         f"{levels.min():.4f} to {levels.max():.4f} V")
    return int(np.argmin(np.abs(levels - voltage)))


def start_code(levels, preset):
    """The trim's last code, START_OFFSET codes from the preset toward the window's middle.

    The run starts there so that the DAC must move to the preset before the
    release, and its level must lie within START_SPAN of the preset level.
    """
    levels = _levels(levels)
    direction = 1 if levels[preset] < WINDOW_MID else -1
    code = preset + direction * START_OFFSET
    if not 0 <= code < PRESET_CODES:
        raise ValueError(f"start code {code} is outside the DAC")
    distance = abs(levels[code] - levels[preset])
    if not START_SPAN[0] <= distance <= START_SPAN[1]:
        raise ValueError(f"start code {code} sits {distance * 1e3:.1f} mV from preset code {preset}, "
                         f"outside {START_SPAN[0] * 1e3:.0f} to {START_SPAN[1] * 1e3:.0f} mV")
    return code


def pump_choice(currents, kvco, division):
    """Code whose measured current brings ICP KVCO / N nearest LOOP_GAIN; ties go to the lower code."""
    currents = _currents(currents)
    if not (np.isfinite(kvco) and kvco > 0 and np.isfinite(division) and division > 0):
        raise ValueError(f"need a positive gain and division, got {kvco} and {division}")
    wanted = LOOP_GAIN * division / kvco
    return min(sorted(currents), key=lambda code: abs(currents[code] - wanted))


@dataclass(frozen=True)
class Setting:
    band:         int
    target:       float
    division:     float
    voltage:      float
    kvco:         float
    preset:       int
    preset_level: float
    start:        int
    start_level:  float
    pump:         int
    current:      float

    @property
    def loop_gain(self):
        return self.current * self.kvco / self.division


def measured_setting(curves, target, division, levels, currents):
    """Band, lock voltage, gain, and the codes chosen from measured levels and currents."""
    curve = choose_band(curves, target)
    voltage = lock_voltage(curve, target)
    kvco = gain(curve, voltage)
    levels = _levels(levels)
    preset = nearest_level(levels, voltage)
    start = start_code(levels, preset)
    currents = _currents(currents)
    pump = pump_choice(currents, kvco, division)
    return Setting(curve.band, target, division, voltage, kvco, preset, float(levels[preset]),
                   start, float(levels[start]), pump, currents[pump])
