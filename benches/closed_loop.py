# ============================================================================
# closed_loop.py    all-transistor loop decks started in lock
# ============================================================================

import re
import resource
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import channel, counting, mash, trim, tuning
from model.measure import MeasurementError
from model.spice import SimulationError, includes, run

ROOT = Path(__file__).resolve().parents[1]
TOP  = ROOT / "blocks" / "demtic.spice"

RUN_KIND = ("all-transistor run: every analog block as transistors from the corner's netlist, "
            "joined by blocks/demtic.spice, with the modulator RTL in d_cosim")

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

F_REF        = channel.F_REF
PERIOD       = 1 / F_REF
KEPT         = 10           # reference periods checked after the discarded one
RELEASE      = 0.5e-9       # s, div_rst and the modulator reset fall
EDGE         = 20e-12       # s, bench source edges
SOURCE_OHMS  = 200
MAX_STEP     = 1e-12        # s
TAIL         = 0.5e-9       # s, run past the last checked fb edge
POWER_UP_TIME = 3e-9        # s, bias, pump and preset DAC settle with the counter in reset
SPINE_LOAD   = 100e-15      # F, clock spine behind buf
MIDDLE       = 0.35         # V, band search level
CURVE_VOLTS  = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)


@dataclass(frozen=True)
class Channel:
    name:     str
    integer:  int
    fraction: int

    @property
    def fractional(self):
        return self.fraction != 0

    @property
    def division(self):
        return channel.division(self.integer, self.fraction)

    @property
    def target(self):
        return channel.output_frequency(self.integer, self.fraction)

    def counts(self, steps):
        """Ring cycles of periods 2, 3, ... for modulator outputs c after fb edges 1, 2, ..."""
        return np.array([2 * channel.prescaler_count(self.integer, int(step)) for step in steps])


INTEGER    = Channel("int", 3, 0)
FRACTIONAL = Channel("frac", 1, 40)
TOP_RATE   = Channel("top", 4, 63)


class RunError(RuntimeError):
    """A run or measure that failed, naming the run and its log."""


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Band, lock voltage and pump code from the ring at this corner
# ----------------------------------------------------------------------------

def band_setting(corner, loop, folder):
    """Binary search of the band at mid-window, then the curves of the two bands
    around the target, and the trim from them (model.trim)."""
    folder = Path(folder)
    cache = {}

    def middle(band):
        if band not in cache:
            cache[band] = tuning.frequencies(corner, band, [MIDDLE], folder / f"search{band:02d}", processes=1)[0]
        return cache[band]

    low, high = 0, tuning.TOP_BAND
    while low < high:
        probe = (low + high + 1) // 2
        if middle(probe) <= loop.target:
            low = probe
        else:
            high = probe - 1
    bands = [band for band in (low, low + 1) if band <= tuning.TOP_BAND]
    curves = tuning.sweep(corner, {band: CURVE_VOLTS for band in bands}, folder / "curves", processes=1)
    measured = [trim.TuningCurve(curve.band, curve.volts, curve.hertz) for curve in curves.values()]
    return trim.trim(measured, loop.target, loop.division), measured


# ----------------------------------------------------------------------------
# Top netlist
# ----------------------------------------------------------------------------

def top_subckt(folder):
    """The demtic subcircuit alone, written into the run folder.

    The export also carries a copy of every block's own schematic netlist,
    which is left out so that the blocks come from the corner's netlist.
    """
    if not TOP.is_file():
        raise RunError(f"missing {TOP}; run make blocks/demtic.spice")
    found = re.search(r"(?ims)^\.subckt\s+demtic\s.*?^\.ends\b.*?$", TOP.read_text())
    if not found:
        raise RunError(f"{TOP} holds no demtic subcircuit")
    path = Path(folder) / "demtic_top.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* demtic subcircuit taken from {TOP.name}\n{found[0]}\n")
    return path


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

LOAD = """
.subckt logic_input in vdd vss
Np out in vdd vdd pmos_lvt nfin=2 m=1
Nn out in vss vss nmos_lvt nfin=2 m=1
Cout out vss 0.5f
.ends logic_input
"""

SAVED = ["v(ref)", "v(fb)", "v(clk)", "v(xdut.vctrl)", "v(xdut.up)", "v(xdut.dn)",
         "v(xdut.k2_d)", "v(xdut.k1_d)", "v(xdut.k0_d)", "i(vvdd)"]
COLUMNS = ["ref", "fb", "clk", "vctrl", "up", "dn", "k2", "k1", "k0", "supply"]


def _bits(name, value, width):
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in reversed(range(width))]


def _level(name, high):
    return (f"V{name} {name}_src 0 {{{'vdd' if high else '0'}}}\n"
            f"R{name} {name}_src {name} {SOURCE_OHMS}\n")


def _wave(name, wave):
    return f"V{name} {name}_src 0 {wave}\nR{name} {name}_src {name} {SOURCE_OHMS}\n"


POWER_UP     = "power_up"
OPEN         = "open"
CLOSED       = "closed"
RAMP         = 100e-12      # s, supply ramp of the power-up run
FILTER_NODES = ("xdut.cp_out", "xdut.vctrl", "xdut.xlpf.zero")


def deck(corner, title, loop, setting, top, ref_first, stop, phase=CLOSED, state=None):
    """One run of the whole top.

    The power-up run starts every node from zero with uic, because the TSPC
    dividers have no operating point, and holds the counter, the modulator
    and the PFD in reset with the pump off. It ends by writing every node
    voltage, and that set state is where the open and closed runs start.
    The open run keeps the pump off, the PFD and the modulator in reset, so
    the ring runs at the preset control and the counter divides by
    2 (9 + I) from its release. The closed run releases everything at once.
    """
    vdd = corner.vdd
    fall = f"pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + EDGE:.4e} 0)"
    closed = phase == CLOSED
    counter = "{vdd}" if phase == POWER_UP else fall
    inputs = ("modulator_rst", "frac_level", "i2_level", "i1_level", "i0_level",
              "f5_level", "f4_level", "f3_level", "f2_level", "f1_level", "f0_level", "fb")
    levels = [("frac", loop.fractional)] + _bits("i", loop.integer, 3) + _bits("f", loop.fraction, 6)
    supply = f"pwl(0 0 {RAMP:.3e} {{vdd}})" if phase == POWER_UP else "{vdd}"

    parts = [
        f"{title}: {RUN_KIND}, {corner.name} corner, {phase.replace('_', '-')} run",
        "* " + "=" * 76,
        f"* {title}.sp    whole loop on transistors, {phase.replace('_', '-')} run",
        "* " + "=" * 76,
        includes(corner).rstrip(),
        f".include {top}",
        LOAD,
        "* supplies",
        f"Vvdd vdd 0 {supply}",
        "Vvss vss 0 0",
        "",
        "* reference through its source impedance",
        f"Vref ref_src 0 pulse(0 {{vdd}} {ref_first - EDGE / 2:.6e} {EDGE} {EDGE} "
        f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        f"Rref ref_src ref {SOURCE_OHMS}",
        "",
        f"* band {setting.band}, preset code {setting.preset}, pump code {setting.pump}",
    ]
    parts += [_level(name, high) for name, high in _bits("band", setting.band, 5)]
    parts += [_level(name, high) for name, high in _bits("icp", setting.pump, 5)]
    parts += [_level(name, high) for name, high in _bits("code", setting.preset, 6)]
    parts += [
        "* PFD, pump and preset",
        _level("pfd_rst", not closed),
        _level("cp_en", closed),
        _level("preset", False),
        "* counter release",
        _wave("div_rst", counter),
        "",
        f"* modulator, I = {loop.integer}, F = {loop.fraction}, "
        f"{'fractional' if loop.fractional else 'integer'} mode",
        f"Vmodulator_rst modulator_rst 0 {fall if closed else '{vdd}'}",
    ]
    parts += [f"V{name}_level {name}_level 0 {{{'vdd' if high else '0'}}}" for name, high in levels]
    parts += [mash.cosim_lines(vdd, inputs=inputs, outputs=("k2_src", "k1_src", "k0_src")).rstrip()]
    parts += [f"Rk{bit} k{bit}_src k{bit} {SOURCE_OHMS}" for bit in (2, 1, 0)]
    parts += [
        "",
        "* top and its loads: the clock spine and the logic's inputs",
        "Xdut vdd vss ref band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 "
        "code5 code4 code3 code2 code1 code0 k2 k1 k0 div_rst pfd_rst cp_en preset "
        "clk pclk fb near demtic",
        f"Cspine clk 0 {SPINE_LOAD:g}",
        "Xfb_load fb vdd vss logic_input",
        "Xpclk_load pclk vdd vss logic_input",
        "Xnear_load near vdd vss logic_input",
        "",
        "* filter at the predicted lock voltage",
        ".ic " + " ".join(f"v({node})={setting.voltage:.6f}" for node in FILTER_NODES),
    ]
    if phase == POWER_UP:
        parts += ["* the kick that starts the ring",
                  f".ic v(xdut.xvco.ring1)=0 v(xdut.xvco.ring2)={vdd:g} v(xdut.xvco.ring3)=0"]
        analysis = [f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic", f"wrnodev {title}.ic"]
    else:
        parts += ["* ring, counters and every other node from the power-up run",
                  f".include {state}"]
        analysis = [f"save {' '.join(SAVED)}",
                    f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
                    f"wrdata {title}.txt {' '.join(SAVED)}"]
    parts += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              *analysis, ".endc", ".end"]
    return "\n".join(parts) + "\n"


def set_state(path, folder, name):
    """The power-up run's node voltages as .ic lines, less the filter nodes,
    which are set to the lock voltage, and the devices' internal nodes."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"the power-up run wrote no node voltages ({path})")
    kept = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line, re.IGNORECASE)
        if not found or "#" in found[1] or found[1].lower() in FILTER_NODES:
            continue
        kept.append(f".ic v({found[1]})={float(found[2]):.9g}")
    if len(kept) < 100:
        raise RunError(f"{path} holds {len(kept)} node voltages, too few for the whole top")
    target = Path(folder) / f"{name}.ic"
    target.write_text(f"* set state from the power-up run\n" + "\n".join(kept) + "\n")
    return target


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Record:
    name:    str
    log:     Path
    time:    np.ndarray
    waves:   dict
    seconds: float
    stop:    float

    def __getitem__(self, name):
        return self.waves[name]


def simulate(corner, folder, title, text, stop):
    folder = Path(folder)
    begun = child_seconds()
    try:
        run(text, folder, title)
    except SimulationError as error:
        raise RunError(str(error)) from None
    seconds = child_seconds() - begun
    path = folder / f"{title}.txt"
    log = folder / f"{title}.log"
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"run {title}: no readable waveform ({error}); see {log}") from None
    if data.shape[1] != len(COLUMNS) + 1 or data.shape[0] < 100 or data[-1, 0] < 0.99 * stop:
        raise RunError(f"run {title}: waveform cut short or garbled ({data.shape}); see {log}")
    waves = {name: data[:, index + 1] for index, name in enumerate(COLUMNS)}
    waves["supply"] = -waves["supply"]
    return Record(title, log, data[:, 0], waves, seconds, stop)


@dataclass(frozen=True)
class Start:
    """Where the set state puts the fb edges, from the open-loop run."""
    first:  float           # s, first fb edge after the release
    second: float           # s, second fb edge
    ring:   float           # s, mean ring period over the first divider period
    seconds: float          # CPU time of the open-loop run
    span:   float           # s simulated


def power_up(corner, folder, loop, setting, top):
    """Power the top up with the counter in reset and return its set state (.ic file)."""
    title = f"{loop.name}_power_up"
    folder = Path(folder)
    begun = child_seconds()
    text = deck(corner, title, loop, setting, top, 2 * POWER_UP_TIME, POWER_UP_TIME, phase=POWER_UP)
    try:
        run(text, folder, title)
    except SimulationError as error:
        raise RunError(str(error)) from None
    return set_state(folder / f"{title}.ic", folder, f"{loop.name}_state"), child_seconds() - begun


def open_loop(corner, folder, loop, setting, top, state):
    """Run from the set state with the loop open to find the first fb edges and the ring period."""
    title = f"{loop.name}_open"
    stop = RELEASE + 2 * 2 * channel.prescaler_count(loop.integer, 0) / loop.target + 1e-9
    record = simulate(corner, folder, title,
                      deck(corner, title, loop, setting, top, stop + PERIOD, stop, OPEN, state), stop)
    vdd = corner.vdd
    try:
        feedback = counting.rising(record.time, record["fb"], vdd)
        ring = counting.rising(record.time, record["clk"], vdd)
        if feedback.size < 2:
            raise MeasurementError(f"{feedback.size} fb edges in {stop * 1e9:.2f} ns, two needed")
        count = counting.ring_counts(ring, feedback[:2])[0]
        wanted = 2 * channel.prescaler_count(loop.integer, 0)
        if count != wanted:
            raise MeasurementError(f"first divider period holds {count} ring cycles, {wanted} wanted")
    except MeasurementError as error:
        raise RunError(f"run {title}: {error}; see {record.log}") from None
    return Start(feedback[0], feedback[1], (feedback[1] - feedback[0]) / count, record.seconds, stop)


def predicted_edges(loop, start, periods):
    """fb edges 1 .. periods + 2 of the closed run, from the open-loop start and the
    modulator's own sequence (model.mash), at the open-loop ring period."""
    steps = mash.sequence(loop.integer, loop.fraction, periods, fractional=loop.fractional)
    counts = loop.counts(steps)
    edges = [start.first, start.second]
    for count in counts[:periods]:
        edges.append(edges[-1] + count * start.ring)
    return np.array(edges)


def reference_start(edges, lag):
    """First ref edge so that fb lags ref by `lag` on average over the checked comparisons."""
    checked = np.arange(1, KEPT + 1)
    return float(np.mean(edges[checked] - checked * PERIOD) - lag)


@dataclass
class Closed:
    """One closed run and what it shows."""
    record:     Record
    reference:  np.ndarray      # s, ref edges 1 .. KEPT + 1
    feedback:   np.ndarray      # s, fb edges 1 .. KEPT + 2
    counts:     np.ndarray      # ring cycles of periods 2 .. KEPT + 1
    wanted:     np.ndarray      # the same, from the counter word of the period before
    steps:      np.ndarray      # modulator output c behind each wanted count
    wrong:      np.ndarray      # indices into counts
    correction: float           # s, net up time over the checked comparisons
    lags:       np.ndarray      # s, fb less ref at comparisons 2 .. KEPT + 1
    imposed:    float           # s, the mean lag aimed at


def closed_run(corner, folder, loop, setting, top, state, start, lag, title):
    """Run the loop closed from the set state, ref placed for a mean fb lag of `lag`."""
    edges = predicted_edges(loop, start, KEPT)
    ref_first = reference_start(edges, lag)
    if ref_first < RELEASE:
        raise RunError(f"run {title}: the first ref edge would fall at {ref_first * 1e9:.3f} ns, "
                       "before the counter's release")
    stop = max(edges[-1], ref_first + (KEPT + 1) * PERIOD) + TAIL
    record = simulate(corner, folder, title,
                      deck(corner, title, loop, setting, top, ref_first, stop, CLOSED, state), stop)
    try:
        return _analyse(corner, loop, record, lag)
    except MeasurementError as error:
        raise RunError(f"run {title}: {error}; see {record.log}") from None


def _analyse(corner, loop, record, lag):
    vdd = corner.vdd
    time = record.time
    reference = counting.rising(time, record["ref"], vdd)
    feedback = counting.rising(time, record["fb"], vdd)
    ring = counting.rising(time, record["clk"], vdd)
    if feedback.size < KEPT + 2 or reference.size < KEPT + 1:
        raise MeasurementError(f"{feedback.size} fb and {reference.size} ref edges, "
                               f"{KEPT + 2} and {KEPT + 1} needed")
    feedback = feedback[:KEPT + 2]
    reference = reference[:KEPT + 1]

    # every count after the first period, against the word captured in the period before
    counts = counting.ring_counts(ring, feedback)[1:]
    words = counting.counter_words(time, [record["k2"], record["k1"], record["k0"]], feedback, vdd)
    wanted = counting.expected_counts(words[:KEPT])
    steps = words[:KEPT] - 1 - loop.integer

    # pulses of comparisons 2 .. KEPT + 1, whole
    middles = 0.5 * (feedback[:-1] + feedback[1:])
    correction = counting.net_correction(time, record["up"], record["dn"], vdd, middles[0], middles[-1])
    lags = feedback[1:KEPT + 1] - reference[1:KEPT + 1]
    if np.any(np.abs(lags) > PERIOD / 2):
        raise MeasurementError(f"fb and ref edges do not pair: lags {np.round(lags * 1e12)} ps")
    return Closed(record, reference, feedback, counts, wanted, steps,
                  counting.wrong_counts(counts, wanted), correction, lags, lag)


def summary(closed):
    """Lines for the log of a closed run."""
    record = closed.record
    return [
        f"{record.name}: {record.stop * 1e9:.2f} ns simulated in {record.seconds:.0f} s CPU, log {record.log}",
        f"  counts     {' '.join(str(count) for count in closed.counts)}",
        f"  expected   {' '.join(str(count) for count in closed.wanted)}",
        f"  c          {' '.join(str(step) for step in closed.steps)}",
        f"  fb lag ps  {' '.join(f'{lag * 1e12:.1f}' for lag in closed.lags)} "
        f"(mean {np.mean(closed.lags) * 1e12:.1f}, aimed {closed.imposed * 1e12:.1f})",
        f"  net up time {closed.correction * 1e12:.1f} ps",
    ]
