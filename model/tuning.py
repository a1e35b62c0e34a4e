# ============================================================================
# tuning.py    ring tuning curves from transistor runs
# ============================================================================

import dataclasses
import re
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import measure
from model.measure import MeasurementError
from model.spice import SimulationError, includes, run

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

WINDOW       = (0.2, 0.5)     # V, control window
BANDS        = 32
TOP_BAND     = BANDS - 1
PROCESSES    = 2              # ngspice runs side by side

PERIODS      = 2              # averaged at each control level
SETTLE       = 1              # period discarded after each control step
START        = 2              # periods for the ring to start from its kick
MARGIN       = 1.1            # on each estimated period
STEPS        = 40             # time steps a period, at least
MAX_STEP     = 4e-12          # s
TRIES        = 3              # runs of a band before it counts as failed

PROBE_BANDS  = (0, 15, 16, 31)   # the bank's ends and both sides of its half step
PROBE_TIME   = 2e-9           # s, first probe run
PROBE_SKIP   = 0.4e-9         # s, start-up left out of a probe

SOURCE_OHMS  = 200            # band bit drivers
CONTROL_OHMS = 1000           # control source
SPINE_LOAD   = 100e-15        # F, clock spine behind buf
DIVIDER_LOAD = 2e-15          # F, prescaler and retiming inputs on q and qb

# Used only where the corner's netlist has no div2 yet, so that the ring
# still sees a divider's clock input.
DIV2_STAND_IN = """
* div2 stand-in, TSPC toggle flop with div2's clock input devices
.subckt div2 vdd vss ck q qb
Np1 a state vdd vdd pmos_lvt nfin=2 m=1
Np2 first ck a vdd pmos_lvt nfin=2 m=1
Nn1 first state vss vss nmos_lvt nfin=1 m=1
Np3 second ck vdd vdd pmos_lvt nfin=2 m=1
Nn2 second first b vss nmos_lvt nfin=2 m=1
Nn3 b ck vss vss nmos_lvt nfin=2 m=1
Np4 state second vdd vdd pmos_lvt nfin=2 m=1
Nn4 state ck c vss nmos_lvt nfin=2 m=1
Nn5 c second vss vss nmos_lvt nfin=2 m=1
Np5 qb state vdd vdd pmos_lvt nfin=3 m=1
Nn6 qb state vss vss nmos_lvt nfin=3 m=1
Np6 q qb vdd vdd pmos_lvt nfin=8 m=1
Nn7 q qb vss vss nmos_lvt nfin=8 m=1
Ca a vss {cwire}
Cfirst first vss {cwire}
Csecond second vss {cwire}
Cb b vss {cwire}
Cstate state vss {cwire}
Cc c vss {cwire}
.ends div2
"""


@dataclass(frozen=True)
class Curve:
    """Measured ring frequency (Hz) and vco supply power (W) of one band."""
    band:  int
    volts: tuple
    hertz: tuple
    watts: tuple


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def frequency(time, wave, threshold, start, stop, periods=PERIODS):
    """Mean frequency of the whole periods between rising crossings in [start, stop]."""
    if not stop > start:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    found = measure.edges(time, wave, threshold, "rising")
    found = found[(found >= start) & (found <= stop)]
    if found.size < periods + 1:
        raise MeasurementError(f"{found.size} rising edges between {start:.4g} and {stop:.4g} s, "
                               f"{periods + 1} needed")
    return measure.frequency(found)


def overlaps(lows, highs):
    """Overlap of each adjacent band pair as a share of the narrower span.

    lows and highs are the band edges in band order, slowest band first.
    A gap between two bands gives a negative share.
    """
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if lows.ndim != 1 or lows.shape != highs.shape or lows.size < 2:
        raise MeasurementError(f"need two or more bands of equal edge counts, got {lows.size} and {highs.size}")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))):
        raise MeasurementError("band edges hold NaN or infinite values")
    spans = highs - lows
    if np.any(spans <= 0):
        raise MeasurementError(f"band {int(np.argmin(spans))} has no span")
    slower = np.flatnonzero((lows[1:] <= lows[:-1]) | (highs[1:] <= highs[:-1]))
    if slower.size:
        raise MeasurementError(f"band {slower[0] + 1} is not faster than band {slower[0]}")
    return (highs[:-1] - lows[1:]) / np.minimum(spans[:-1], spans[1:])


def least_overlap(lows, highs):
    """(share, lower band of the pair) of the least overlapping adjacent pair."""
    shares = overlaps(lows, highs)
    worst = int(np.argmin(shares))
    return float(shares[worst]), worst


def mean_gain(curve, low=WINDOW[0], high=WINDOW[1]):
    """Frequency change over the window divided by its width, Hz/V."""
    volts = list(curve.volts)
    missing = [level for level in (low, high) if not any(abs(level - volt) < 1e-9 for volt in volts)]
    if missing:
        raise MeasurementError(f"band {curve.band} was not measured at {missing} V")
    at = {round(volt, 9): hertz for volt, hertz in zip(curve.volts, curve.hertz)}
    return (at[round(high, 9)] - at[round(low, 9)]) / (high - low)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _has_subckt(netlist, name):
    return re.search(rf"(?im)^\.subckt\s+{name}\s", Path(netlist).read_text()) is not None


def has_div2(corner):
    return _has_subckt(corner.netlist, "div2")


@dataclass(frozen=True)
class Plan:
    """One band's run: control levels, time held at each, first-level start-up and step."""
    band:  int
    volts: tuple
    hold:  float
    start: float
    step:  float

    @property
    def stop(self):
        return self.start + self.hold * len(self.volts)

    def windows(self):
        """(start, stop) of the measured part of each level."""
        settle = self.hold * SETTLE / (SETTLE + PERIODS + 1)
        return [(self.start + index * self.hold + settle, self.start + (index + 1) * self.hold)
                for index in range(len(self.volts))]


def _staircase(plan):
    points = [(0.0, plan.volts[0])]
    for index, volts in enumerate(plan.volts):
        begin = plan.start + index * plan.hold
        if index:
            points.append((begin, plan.volts[index - 1]))
            points.append((begin + 1e-12, volts))
    points.append((plan.stop + plan.hold, plan.volts[-1]))
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def deck(corner, plans, name):
    """One ngspice deck that runs each plan in turn and writes its waveform."""
    for plan in plans:
        if not 0 <= plan.band < BANDS:
            raise ValueError(f"band {plan.band} is outside 0 to {TOP_BAND}")
    for cell in ("vco", "buf"):
        if not _has_subckt(corner.netlist, cell):
            raise MeasurementError(f"{corner.netlist} holds no {cell} subcircuit")
    first = plans[0]
    lines = [
        f"* {name}: vco tuning at the {corner.name} corner",
        "* " + "=" * 76,
        f"* {name}.sp    ring tuning runs, bands {', '.join(str(plan.band) for plan in plans)}",
        "* " + "=" * 76,
        includes(corner).rstrip(),
        "" if has_div2(corner) else DIV2_STAND_IN,
        "* band bits and control, changed between runs",
        ".param " + " ".join(f"bit{bit}=0" for bit in range(5)),
        "",
        "* supplies, the vco's own for its power",
        "Vdd vdd 0 {vdd}",
        "Vvco vdd_vco 0 {vdd}",
        "",
        "* band bits through the logic's output inverter",
        ".subckt driver in out vdd vss",
        "Np out in vdd vdd pmos_lvt nfin=3 m=1",
        "Nn out in vss vss nmos_lvt nfin=2 m=1",
        ".ends driver",
    ]
    for bit in range(5):
        lines += [f"Vband{bit} band{bit}_src 0 {{vdd*(1-bit{bit})}}",
                  f"Rband{bit} band{bit}_src band{bit}_in {SOURCE_OHMS}",
                  f"Cband{bit}_in band{bit}_in 0 {{cwire}}",
                  f"Xband{bit} band{bit}_in band{bit} vdd 0 driver",
                  f"Cband{bit} band{bit} 0 {{cwire}}"]
    lines += [
        "",
        "* control through a source resistance",
        f"Vcontrol control_src 0 pwl({_staircase(first)})",
        f"Rcontrol control_src vctrl {CONTROL_OHMS}",
        "Cvctrl vctrl 0 {cwire}",
        "",
        "* ring with its loads",
        "Xvco vdd_vco 0 vctrl band4 band3 band2 band1 band0 ring vco",
        "Cring ring 0 {cwire}",
        "Xbuf vdd 0 ring spine buf",
        f"Cspine spine 0 {SPINE_LOAD:g}",
        "Xdiv2 vdd 0 ring q qb div2",
        f"Cq q 0 {DIVIDER_LOAD:g}",
        f"Cqb qb 0 {DIVIDER_LOAD:g}",
        "",
        "* the kick that starts the ring",
        ".ic v(xvco.ring1)=0",
        "",
        "* div2's dynamic nodes float while its clock is static, and the operating",
        "* point then fails from a plain Newton start, so gmin stepping goes first",
        "* and every node gets 1 GOhm to ground (under 3 mV on the bank's holds)",
        ".option noopiter rshunt=1e9",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
    ]
    for plan in plans:
        bits = [(plan.band >> bit) & 1 for bit in range(5)]
        lines += [f"alterparam bit{bit}={value}" for bit, value in enumerate(bits)]
        lines += ["reset",
                  f"alter @Vcontrol[pwl] = [ {_staircase(plan)} ]",
                  f"tran {plan.step:.4g} {plan.stop:.6g} 0 {plan.step:.4g}",
                  f"wrdata band{plan.band:02d}.txt v(ring) i(vvco)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform {path}")
    with open(path) as stream:
        names = stream.readline().split()
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds no usable waveform")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def _groups(plans, processes):
    """Split the plans into at most `processes` groups of about equal simulated steps."""
    groups = [[] for _ in range(max(1, min(processes, len(plans))))]
    loads = [0.0] * len(groups)
    for plan in sorted(plans, key=lambda plan: -plan.stop / plan.step):
        lightest = loads.index(min(loads))
        groups[lightest].append(plan)
        loads[lightest] += plan.stop / plan.step
    return [sorted(group, key=lambda plan: plan.band) for group in groups if group]


def _run_groups(corner, plans, folder, name, processes):
    """Run the plans and return {band: (time, ring, vco current)}."""
    groups = _groups(plans, processes)

    def one(indexed):
        index, group = indexed
        where = Path(folder) / f"{name}{index + 1}"
        # ASAP7 runs now and then collapse their time step on a long step,
        # so a run that does is repeated with half the step
        for plan in group:
            (where / f"band{plan.band:02d}.txt").unlink(missing_ok=True)
        for attempt in range(TRIES):
            try:
                run(deck(corner, group, f"{name}{index + 1}"), where, f"{name}{index + 1}")
                break
            except SimulationError as error:
                if "Timestep too small" not in str(error) or attempt == TRIES - 1:
                    raise
                group = [dataclasses.replace(plan, step=plan.step / 2) for plan in group]
        waves = {}
        for plan in group:
            columns = _read(where / f"band{plan.band:02d}.txt")
            waves[plan.band] = (columns["time"], columns["v(ring)"], columns["i(vvco)"])
        return waves

    found = {}
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        for waves in pool.map(one, enumerate(groups)):
            found.update(waves)
    return found


def _probe(corner, bands, folder, processes):
    """Rough ring period of each probe band at the lowest control level."""
    periods, length = {}, PROBE_TIME
    wanted = list(bands)
    for attempt in range(TRIES):
        plans = [Plan(band, (min(WINDOW),), length, 0.0, MAX_STEP) for band in wanted]
        waves = _run_groups(corner, plans, folder, f"probe{attempt + 1}_", processes)
        missed = []
        for band in wanted:
            time, ring, _ = waves[band]
            try:
                periods[band] = 1 / frequency(time, ring, corner.vdd / 2, PROBE_SKIP, time[-1], 2)
            except MeasurementError:
                missed.append(band)
        if not missed:
            return periods
        wanted, length = missed, length * 2.5
    raise MeasurementError(f"bands {missed} gave no period within {length / 2.5:.3g} s; "
                           f"see {Path(folder)}/probe{TRIES}_*")


def _plan(band, volts, period):
    # the window must hold PERIODS + 1 rising edges whatever the phase
    hold = (SETTLE + PERIODS + 1) * period * MARGIN
    step = min(MAX_STEP, period / STEPS)
    return Plan(band, tuple(volts), hold, START * period, step)


def sweep(corner, levels, folder, processes=PROCESSES):
    """Tuning curves: {band: Curve} for levels = {band: control voltages}.

    Short probe runs first give each band's period, so that every band is
    held for the same number of periods. A band whose window still holds
    too few edges is run again with twice the time, up to TRIES runs.
    """
    folder = Path(folder)
    if not levels:
        raise ValueError("no band to run")
    if not 1 <= processes <= PROCESSES:
        raise ValueError(f"processes must be 1 to {PROCESSES}")
    for band, volts in levels.items():
        if len(volts) == 0 or any(np.diff(volts) <= 0):
            raise ValueError(f"band {band}: control levels must rise strictly")

    probes = sorted({band for band in PROBE_BANDS if min(levels) <= band <= max(levels)} | {min(levels), max(levels)})
    periods = _probe(corner, probes, folder, processes)
    known = sorted(periods)

    curves = {}
    plans = [_plan(band, volts, float(np.interp(band, known, [periods[code] for code in known])))
             for band, volts in sorted(levels.items())]
    for attempt in range(TRIES):
        waves = _run_groups(corner, plans, folder, f"sweep{attempt + 1}_", processes)
        again, reasons = [], []
        for plan in plans:
            time, ring, current = waves[plan.band]
            try:
                curves[plan.band] = _curve(corner, plan, time, ring, current)
            except MeasurementError as error:
                again.append(dataclasses.replace(plan, hold=plan.hold * 2, start=plan.start * 2))
                reasons.append(f"band {plan.band}: {error}")
        if not again:
            return curves
        plans = again
    raise MeasurementError(f"{reasons[0]} after {TRIES} runs; see {folder}/sweep{TRIES}_*")


def _curve(corner, plan, time, ring, current):
    hertz, watts = [], []
    for start, stop in plan.windows():
        hertz.append(frequency(time, ring, corner.vdd / 2, start, stop))
        inside = (time >= start) & (time <= stop)
        charge = np.trapezoid(current[inside], time[inside])
        watts.append(-corner.vdd * charge / (time[inside][-1] - time[inside][0]))
    return Curve(plan.band, plan.volts, tuple(hertz), tuple(watts))


def frequencies(corner, band, volts, folder, processes=PROCESSES):
    """Ring frequency (Hz) of one band at each control voltage."""
    return list(sweep(corner, {band: list(volts)}, folder, processes)[band].hertz)


def top_frequency(corner, folder, processes=PROCESSES):
    """Ring frequency of the top band with the control at the supply."""
    return frequencies(corner, TOP_BAND, [corner.vdd], folder, processes)[0]
