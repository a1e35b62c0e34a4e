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

from sim import measure
from sim.measure import MeasurementError
from sim.spice import SimulationError, includes, run

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

WINDOW       = (0.2, 0.5)     # V, control window
BANDS        = 32
TOP_BAND     = BANDS - 1
PROCESSES    = 8              # ngspice runs side by side, each taking a core

PERIODS      = 4              # measured at each level, even because div2 loads alternate cycles
BANK_PERIODS = 2              # the same for a sweep of the bank at levels 50 mV apart
SETTLE       = 2              # periods left out after each control step
SETTLE_TIME  = 200e-12        # s, and at least this, for vctrl to settle
FIRST_HOLD   = 3e-9           # s, first level held before any reading
MARGIN       = 1.05           # on each estimated period
STEPS        = 100            # time steps a period, at least
MAX_STEP     = 1.5e-12        # s
TRIES        = 3              # runs of a band before it counts as failed

# A ring grid's levels lie 10 mV apart, so its slopes come from frequency
# differences a fifth of a bank sweep's. Read over 2 periods, a grid's slope
# between check levels moved by 1.51 % with the settle doubled (model bench
# at slow, band 25), against 0.26 % over 4 periods. The bank's sweeps, at
# levels 50 mV apart, read 2 periods, where the vco bench's checks moved a
# frequency by 0.036 % and a slope by 0.34 % at most (signoff sim of vco at
# every corner).

# Convergence check, as for the pump's charge law
CHECK_BANDS  = 2              # the lowest and highest band of a sweep
CHECK_LEVELS = 3              # adjacent levels from the middle of a band's list
FREQUENCY_MOVE = 5e-4         # share, most a level may move
GAIN_MOVE    = 0.02           # share, most a slope between check levels may move

PROBE_BANDS  = (0, 15, 16, 31)   # the bank's ends and both sides of its half step
PROBE_TIME   = 2e-9           # s, first probe run
PROBE_SKIP   = 0.4e-9         # s, start-up left out of a probe

RAMP         = 20e-12         # s, each control step
CONTROL_OHMS = 1000           # control source
SPINE_LOAD   = 100e-15        # F, clock spine behind buf
DIVIDER_LOAD = 2e-15          # F, prescaler and retiming inputs on q and qb

# The operating point is found with the ring stages held apart, because
# buf's wide stages then sit at the rails and Newton needs a third of the
# iterations. Where the held ring finds no point, the free ring's balance
# point serves.
RING_HELD    = {"xvco.ring1": 1.0, "xvco.ring2": 0.0, "xvco.ring3": 0.0}
RING_START   = {"xvco.ring1": 1.0, "xvco.ring2": 0.0, "xvco.ring3": 0.5}

# The run starts from the same held stages, released at zero time, with each
# switch drain of the band bank held too. A drain is coupled to its stage
# through a capacitor of up to 90 fF and held only through its resistor,
# about 10 ns (14 ns at slow). A drain left at its operating point would
# start a few hundred millivolts off once its stage swings around RING_MEAN,
# and the ring would run up to 0.6 % off for several of those time
# constants, so each drain starts shifted by its stage's held level less
# that mean. The first level is then held for FIRST_HOLD to take the rest.
RING_MEAN    = 0.48           # share of the supply, a running stage's mean at typical
BANK_NODE    = re.compile(r"xvco\.ring([123])_(fine[0-3]|half|low[0-3])$")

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
    """Mean frequency over exactly `periods` periods from the first rising crossing in [start, stop].

    The count is fixed, so that an even count keeps cancelling the alternate
    cycles' loads whatever the window's phase."""
    if not stop > start:
        raise MeasurementError(f"window {start:g} to {stop:g} s is empty")
    found = measure.edges(time, wave, threshold, "rising")
    found = found[(found >= start) & (found <= stop)]
    if found.size < periods + 1:
        raise MeasurementError(f"{found.size} rising edges between {start:.4g} and {stop:.4g} s, "
                               f"{periods + 1} needed")
    return measure.frequency(found[:periods + 1])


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


def frequency_at(curve, level):
    """Frequency of a curve at one of its control levels."""
    for volts, hertz in zip(curve.volts, curve.hertz):
        if abs(volts - level) < 1e-9:
            return hertz
    raise MeasurementError(f"band {curve.band} was not measured at {level} V")


def mean_gain(curve, low=WINDOW[0], high=WINDOW[1]):
    """Frequency change over the window divided by its width, Hz/V."""
    return (frequency_at(curve, high) - frequency_at(curve, low)) / (high - low)


def local_gains(curve, low=WINDOW[0], high=WINDOW[1]):
    """Slope between each pair of adjacent levels inside the window, Hz/V."""
    inside = [(volts, hertz) for volts, hertz in zip(curve.volts, curve.hertz)
              if low - 1e-9 <= volts <= high + 1e-9]
    if len(inside) < 2:
        raise MeasurementError(f"band {curve.band} has {len(inside)} levels inside {low} to {high} V")
    volts, hertz = np.array(inside).T
    if np.any(np.diff(volts) <= 0) or not np.all(np.isfinite(hertz)):
        raise MeasurementError(f"band {curve.band} has garbled levels")
    return np.diff(hertz) / np.diff(volts)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _has_subckt(netlist, name):
    return re.search(rf"(?im)^\.subckt\s+{name}\s", Path(netlist).read_text()) is not None


def has_div2(corner):
    return _has_subckt(corner.netlist, "div2")


@dataclass(frozen=True)
class Plan:
    """One band's run: control levels, time held at each, first-level start-up,
    time left out after each control step, and time step."""
    band:    int
    volts:   tuple
    hold:    float
    start:   float
    settle:  float
    step:    float
    periods: int = PERIODS

    @property
    def stop(self):
        return self.start + self.hold * len(self.volts)

    def windows(self):
        """(start, stop) of the measured part of each level."""
        return [(self.start + index * self.hold + self.settle, self.start + (index + 1) * self.hold)
                for index in range(len(self.volts))]


def _staircase(plan):
    points = [(0.0, plan.volts[0])]
    for index, volts in enumerate(plan.volts):
        begin = plan.start + index * plan.hold
        if index:
            points.append((begin, plan.volts[index - 1]))
            points.append((begin + RAMP, volts))
    points.append((plan.stop + plan.hold, plan.volts[-1]))
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def deck(corner, plan, name, state=None, held=True):
    """One band's deck: its operating point (ring held or free), or with a
    start state its run."""
    if not 0 <= plan.band < BANDS:
        raise ValueError(f"band {plan.band} is outside 0 to {TOP_BAND}")
    for cell in ("vco", "buf"):
        if not _has_subckt(corner.netlist, cell):
            raise MeasurementError(f"{corner.netlist} holds no {cell} subcircuit")
    kind = "operating point" if state is None else "transient from a set ring state"
    lines = [
        f"* {name}: vco band {plan.band}, {kind}, {corner.name} corner",
        "* " + "=" * 76,
        f"* {name}.sp    schematic transistor run of one band",
        "* " + "=" * 76,
        includes(corner).rstrip(),
        "" if has_div2(corner) else DIV2_STAND_IN,
        "* supplies, the vco's own for its power",
        "Vdd vdd 0 {vdd}",
        "Vvco vdd_vco 0 {vdd}",
        "",
        f"* band {plan.band} through the logic's output inverters",
        ".subckt driver in out vdd vss",
        "Np out in vdd vdd pmos_lvt nfin=3 m=1",
        "Nn out in vss vss nmos_lvt nfin=2 m=1",
        ".ends driver",
    ]
    for bit in range(5):
        high = (plan.band >> bit) & 1
        lines += [f"Vband{bit} band{bit}_in 0 {'0' if high else '{vdd}'}",
                  f"Xband{bit} band{bit}_in band{bit} vdd 0 driver",
                  f"Cband{bit} band{bit} 0 {{cwire}}"]
    lines += [
        "",
        "* control through a source resistance",
        f"Vcontrol control_src 0 pwl({_staircase(plan)})",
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
    ]
    if state is None:
        # A failed plain Newton start can leave NaN on internal nodes, and
        # gmin stepping then fails from there too, so it goes first. The
        # point is a transient's, because only that one holds the .ic nodes.
        if held:
            lines += [".ic " + " ".join(f"v({node})={{{share}*vdd}}" for node, share in RING_HELD.items())]
        lines += [".option noopiter", "", ".control", "tran 0.1p 0.1p", f"wrnodev {name}.ic", "rusage totiter", ".endc"]
    else:
        lines += [
            "* ring stages and bank drains held until zero time",
            f".include {Path(state).name}",
            ".option noopiter",
            "",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=10",
            "save v(ring) i(vvco)",
            f"tran {plan.step:.4g} {plan.stop:.6g} 0 {plan.step:.4g}",
            f"wrdata {name}.txt v(ring) i(vvco)",
            "rusage totiter traniter tranpoints trancuriters trantime",
            ".endc",
        ]
    return "\n".join(lines + [".end", ""])


def operating_point(path):
    """(name as written, node, volts) of every outer node of a wrnodev file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"the operating point run wrote no {path}")
    found_nodes = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        found = re.fullmatch(r"\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*", line, re.IGNORECASE)
        if not found:
            raise MeasurementError(f"{path}: unread line {line.strip()[:60]!r}")
        node = found[1].lower()
        if "#" in node:
            continue
        try:
            volts = float(found[2])
        except ValueError:
            raise MeasurementError(f"{path}: {node} has no value") from None
        if not np.isfinite(volts):
            raise MeasurementError(f"{path}: {node} is {found[2]}")
        found_nodes.append((found[1], node, volts))
    return found_nodes


def _write_state(path, target, kept, seen, needed, note):
    missing = sorted(set(needed) - seen)
    if missing:
        raise MeasurementError(f"{path} holds no {', '.join(missing)}")
    target = Path(target)
    target.write_text(f"* {note}\n" + "\n".join(kept) + "\n")
    return target


def start_state(path, vdd, target):
    """.ic lines for the run: the ring stages at their held levels, and every
    bank drain at its operating point shifted by its stage's held level less
    RING_MEAN."""
    kept, seen = [], set()
    for name, node, volts in operating_point(path):
        drain = BANK_NODE.match(node)
        if node in RING_HELD:
            kept.append(f".ic v({name})={RING_HELD[node] * vdd:.9g}")
        elif drain:
            shift = (RING_HELD[f"xvco.ring{drain[1]}"] - RING_MEAN) * vdd
            kept.append(f".ic v({name})={volts + shift:.9g}")
        else:
            continue
        seen.add(node)
    if seen and seen <= set(RING_HELD) and not set(RING_HELD) - seen:
        raise MeasurementError(f"{path} holds no bank drain")
    return _write_state(path, target, kept, seen, RING_HELD,
                        f"start from {Path(path).name}: ring stages held, bank drains shifted")


def set_apart_state(path, vdd, target):
    """The whole operating point written by wrnodev as .ic lines, with the ring
    stages set apart, for runs that start with uic."""
    kept, seen = [], set()
    for name, node, volts in operating_point(path):
        if node in RING_START:
            volts = RING_START[node] * vdd
        kept.append(f".ic v({name})={volts:.9g}")
        seen.add(node)
    return _write_state(path, target, kept, seen, RING_START,
                        f"operating point of {Path(path).name}, ring stages set apart")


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


def _run_band(corner, plan, folder, prefix):
    """Operating point, then the run from the held start; returns (time, ring, vco current)."""
    folder = Path(folder)
    title = f"{prefix}band{plan.band:02d}"
    for stale in ("op", "balance"):
        (folder / f"{title}_{stale}.ic").unlink(missing_ok=True)
    point = f"{title}_op"
    try:
        run(deck(corner, plan, point), folder, point)
    except SimulationError:
        point = f"{title}_balance"
        run(deck(corner, plan, point, held=False), folder, point)
    state = start_state(folder / f"{point}.ic", corner.vdd, folder / f"{title}_start.ic")

    # A trap run of the ring now and then stops with "Timestep too small"
    # (lower bands at the fast corner, 4 ps steps), so it is repeated with
    # half the step
    for attempt in range(TRIES):
        name = title if attempt == 0 else f"{title}_step{attempt + 1}"
        (folder / f"{name}.txt").unlink(missing_ok=True)
        try:
            run(deck(corner, plan, name, state), folder, name)
            break
        except SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == TRIES - 1:
                raise
            plan = dataclasses.replace(plan, step=plan.step / 2)
    columns = _read(folder / f"{name}.txt")
    for wanted in ("time", "v(ring)", "i(vvco)"):
        if wanted not in columns:
            raise MeasurementError(f"{folder / f'{name}.txt'} has no column {wanted}")
    return columns["time"], columns["v(ring)"], columns["i(vvco)"]


def _run_plans(corner, plans, folder, prefix, processes):
    """Run every plan, longest first, at most `processes` at a time; {band: waves}."""
    order = sorted(plans, key=lambda plan: -plan.stop / plan.step)
    with ThreadPoolExecutor(max_workers=max(1, min(processes, len(order)))) as pool:
        waves = list(pool.map(lambda plan: _run_band(corner, plan, folder, prefix), order))
    return {plan.band: wave for plan, wave in zip(order, waves)}


def _probe(corner, bands, level, folder, processes):
    """Rough ring period of each probe band at the lowest control level."""
    periods, length = {}, PROBE_TIME
    wanted = list(bands)
    for attempt in range(TRIES):
        plans = [Plan(band, (level,), length, 0.0, PROBE_SKIP, MAX_STEP) for band in wanted]
        waves = _run_plans(corner, plans, Path(folder) / "probe", f"probe{attempt + 1}_", processes)
        missed = []
        for band in wanted:
            time, ring, _ = waves[band]
            try:
                periods[band] = 1 / frequency(time, ring, corner.vdd / 2, PROBE_SKIP, time[-1], 1)
            except MeasurementError:
                missed.append(band)
        if not missed:
            return periods
        wanted, length = missed, length * 2.5
    raise MeasurementError(f"bands {missed} gave no period within {length / 2.5:.3g} s; "
                           f"see {Path(folder) / 'probe'}")


# A run starts from the operating point with the ring stages set apart, and
# that start moves each open switch drain of the bank through its capacitor
# by a few hundred millivolts. The drains come back through their resistors
# over about 10 ns (14 ns at slow), and the ring follows them by up to 0.6 %,
# so the first level is held for FIRST_HOLD before anything is read.
def _plan(band, volts, period, first_hold=FIRST_HOLD, settle=SETTLE, step_share=1.0, periods=PERIODS):
    # the window must hold `periods` + 1 rising edges whatever the phase
    settle = max(settle * period * MARGIN, SETTLE_TIME * settle / SETTLE)
    hold = settle + (periods + 1) * period * MARGIN
    step = min(MAX_STEP, period / STEPS) * step_share
    return Plan(band, tuple(volts), hold, first_hold, settle, step, periods)


def sweep(corner, levels, folder, processes=PROCESSES, check=CHECK_BANDS, periods=PERIODS):
    """Tuning curves: {band: Curve} for levels = {band: control voltages}.

    Short probe runs first give each band's period, so that every band is
    held for the same number of periods and read over `periods` of them
    at each level. A band whose window still holds
    too few edges is run again with twice the time, up to TRIES runs. Then
    `check` of the bands are run again at a few levels, once with every
    settle doubled and once with half the step (check_runs).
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
    lowest = min(min(volts) for volts in levels.values())
    probed = _probe(corner, probes, lowest, folder, processes)
    known = sorted(probed)
    period_of = {band: float(np.interp(band, known, [probed[code] for code in known])) for band in levels}

    curves = {}
    plans = [_plan(band, volts, period_of[band], periods=periods) for band, volts in sorted(levels.items())]
    for attempt in range(TRIES):
        waves = _run_plans(corner, plans, folder / f"sweep{attempt + 1}", "", processes)
        again, reasons = [], []
        for plan in plans:
            time, ring, current = waves[plan.band]
            try:
                curves[plan.band] = _curve(corner, plan, time, ring, current)
            except MeasurementError as error:
                again.append(dataclasses.replace(plan, hold=plan.hold * 2, settle=plan.settle * 2))
                reasons.append(f"band {plan.band}: {error}")
        if not again:
            break
        plans = again
    else:
        raise MeasurementError(f"{reasons[0]} after {TRIES} runs; see {folder}/sweep{TRIES}")
    if check:
        check_runs(corner, curves, check_bands(levels, check), period_of, folder / "check", processes, periods)
    return curves


def check_bands(levels, count):
    """The lowest and highest band of a sweep, then bands between, `count` at most."""
    bands = sorted(levels)
    if count >= len(bands):
        return bands
    picks = np.linspace(0, len(bands) - 1, count).round().astype(int)
    return [bands[index] for index in sorted(set(picks))]


def check_levels(volts, count=CHECK_LEVELS):
    """`count` adjacent levels from the middle of a band's list."""
    volts = list(volts)
    first = max(0, (len(volts) - count) // 2)
    return volts[first:first + count]


def check_runs(corner, curves, bands, period_of, folder, processes=PROCESSES, periods=PERIODS):
    """Each check band at its check levels, with every settle doubled and with
    half the step; {band: (settled, stepped)} curves. Raises where a level's
    frequency moves by over FREQUENCY_MOVE or a slope between check levels
    by over GAIN_MOVE, naming the band, the level and both readings."""
    folder = Path(folder)
    longer = [_plan(band, check_levels(curves[band].volts), period_of[band], 2 * FIRST_HOLD, 2 * SETTLE,
                    periods=periods) for band in bands]
    finer = [_plan(band, check_levels(curves[band].volts), period_of[band], step_share=0.5, periods=periods)
             for band in bands]
    kinds = (("settle doubled", longer), ("step halved", finer))
    with ThreadPoolExecutor(max_workers=len(kinds)) as pool:
        started = [pool.submit(_run_plans, corner, plans, folder / kind.split()[0], "", processes)
                   for kind, plans in kinds]
        runs = [future.result() for future in started]
    found = {}
    for (kind, plans), waves in zip(kinds, runs):
        for plan in plans:
            checked = _curve(corner, plan, *waves[plan.band])
            moves = compare(curves[plan.band], checked, kind)
            print(f"tuning check, band {plan.band} at {checked.volts[0]:.3f} to {checked.volts[-1]:.3f} V "
                  f"with the {kind}: frequency moves {moves[0] * 100:.4f} %, slope {moves[1] * 100:.2f} % at most")
            found.setdefault(plan.band, []).append(checked)
    return {band: tuple(pair) for band, pair in found.items()}


def compare(curve, checked, kind):
    """(largest frequency move, largest slope move) as shares of the sweep's;
    raises where `checked` departs from `curve` by over the limits."""
    hertz = [frequency_at(curve, volts) for volts in checked.volts]
    verb = "settle" if "settle" in kind else "converge"
    moves = [0.0, 0.0]
    for volts, first, second in zip(checked.volts, hertz, checked.hertz):
        moves[0] = max(moves[0], abs(second - first) / first)
        if not abs(second - first) <= FREQUENCY_MOVE * first:
            raise MeasurementError(f"band {curve.band} at {volts:.4f} V does not {verb}: "
                                   f"{first / 1e9:.6f} GHz in the sweep, {second / 1e9:.6f} GHz with the "
                                   f"{kind}, over {FREQUENCY_MOVE * 100:g} % apart")
    steps = np.diff(checked.volts)
    for index, width in enumerate(steps):
        first = (hertz[index + 1] - hertz[index]) / width
        second = (checked.hertz[index + 1] - checked.hertz[index]) / width
        moves[1] = max(moves[1], abs(second - first) / abs(first))
        if not abs(second - first) <= GAIN_MOVE * abs(first):
            raise MeasurementError(f"band {curve.band} between {checked.volts[index]:.4f} and "
                                   f"{checked.volts[index + 1]:.4f} V does not {verb}: "
                                   f"{first / 1e9:.4f} GHz/V in the sweep, {second / 1e9:.4f} GHz/V with "
                                   f"the {kind}, over {GAIN_MOVE * 100:g} % apart")
    return tuple(moves)


def _curve(corner, plan, time, ring, current):
    hertz, watts = [], []
    for start, stop in plan.windows():
        hertz.append(frequency(time, ring, corner.vdd / 2, start, stop, plan.periods))
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"band {plan.band}: no samples between {start:.4g} and {stop:.4g} s")
        charge = np.trapezoid(current[inside], time[inside])
        watts.append(-corner.vdd * charge / (time[inside][-1] - time[inside][0]))
    return Curve(plan.band, plan.volts, tuple(hertz), tuple(watts))


def frequencies(corner, band, volts, folder, processes=PROCESSES):
    """Ring frequency (Hz) of one band at each control voltage."""
    return list(sweep(corner, {band: list(volts)}, folder, processes)[band].hertz)


def top_frequency(corner, folder, processes=PROCESSES):
    """Ring frequency of the top band with the control at the supply."""
    return frequencies(corner, TOP_BAND, [corner.vdd], folder, processes)[0]
