# ============================================================================
# closed_loop.py    all-transistor loop decks started in lock
# ============================================================================

import dataclasses
import re
import resource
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
RELEASE      = 0.5e-9       # s, div_rst falls in the open run
MODULATOR_RELEASE = 0.2e-9  # s, the modulator's reset falls in a closed run
EDGE         = 20e-12       # s, bench source edges
SOURCE_OHMS  = 200
MAX_STEP     = 2e-12        # s
TAIL         = 0.5e-9       # s, run past the last checked fb edge
POWER_UP_TIME = 2e-9       # s, the counter's reset reaches every flop
SETTLE_TIME  = 2e-12        # s, one step past the operating point
WARM_PERIODS = 3            # divider periods of the open run, while the ring settles
LATENCY      = 9            # ring cycles from the counter's release to its first period
LEAD         = 1.5e-9       # s, closed run start to its first fb edge
FIRST_LEAST  = 0.6e-9       # s, earliest first fb edge that a closed run accepts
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
SETTLE       = "settle"
OPEN         = "open"
CLOSED       = "closed"
RAMP         = 100e-12      # s, supply ramp of the power-up run
FILTER_NODES = ("xdut.cp_out", "xdut.vctrl", "xdut.xlpf.zero")

# The settle run pins the logic: every node of the dividers and the PFD, the
# nets between them, and the ring's three stage nodes, all as the power-up
# run left them. Its operating point then settles the analog nodes, which uic
# alone would leave charging for tens of nanoseconds (the band bank's open
# switches pull up through keepers).
PINNED       = ("xdut.xdiv2.", "xdut.xpresc.", "xdut.xpcount.", "xdut.xpfd.")
PINNED_NETS  = ("xdut.xvco.ring1", "xdut.xvco.ring2", "xdut.xvco.ring3", "xdut.ring",
                "xdut.div2_q", "xdut.div2_qb", "xdut.presc_out", "xdut.m1", "xdut.m0",
                "xdut.up", "xdut.upb", "xdut.dn", "xdut.dnb", "fb", "pclk", "near")

# The open and closed runs then start with every node of the top and its
# loads held, so their operating point is found at once. Bench source nodes
# are left out, because KLU can't hold a node that has no conductance of its
# own, such as one between a source and a bridge input.
HELD         = ("xdut.", "xfb_load.", "xpclk_load.", "xnear_load.")
HELD_NETS    = ("clk", "pclk", "fb", "near")


def deck(corner, title, loop, setting, top, ref_first, stop, phase=CLOSED, state=None):
    """One run of the whole top.

    The power-up run starts every node from zero with uic, because the TSPC
    dividers have no operating point, and holds the counter, the modulator
    and the PFD in reset with the pump off. The settle run finds the
    operating point around its logic state. The open run keeps the pump off,
    the PFD and the modulator in reset, so the ring runs at the preset control
    and the counter divides by 2 (9 + I) from its release, long enough for
    the ring's band bank to settle. A closed run starts where the open run
    ended, with the counter running, and closes the loop at once.
    """
    vdd = corner.vdd
    fall = f"pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + EDGE:.4e} 0)"
    closed = phase == CLOSED
    counter = {POWER_UP: "{vdd}", SETTLE: "{vdd}", OPEN: fall, CLOSED: "0"}[phase]
    modulator = (f"pwl(0 {{vdd}} {MODULATOR_RELEASE:.4e} {{vdd}} {MODULATOR_RELEASE + EDGE:.4e} 0)"
                 if closed else "{vdd}")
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
        f"Vmodulator_rst modulator_rst 0 {modulator}",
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
    elif phase == SETTLE:
        parts += ["* logic and ring as the power-up run left them", f".include {state}"]
        analysis = [f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}", f"wrnodev {title}.ic"]
    else:
        source = "settle" if phase == OPEN else "open"
        parts += [f"* set state: every node as the {source} run left it", f".include {state}"]
        analysis = [f"save {' '.join(SAVED)}",
                    f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
                    f"wrdata {title}.txt {' '.join(SAVED)}"]
        if phase == OPEN:
            analysis.append(f"wrnodev {title}.ic")
    # KLU is several times faster than the default solver on a deck of this size
    parts += ["", ".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              *analysis, ".endc", ".end"]
    return "\n".join(parts) + "\n"


def set_state(path, folder, name, blocks=HELD, nets=HELD_NETS):
    """Node voltages written by a run, as .ic lines for the next one: those of
    nodes under `blocks` or named in `nets`, less the filter nodes, which each
    run sets itself, and the devices' own internal nodes."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"the run wrote no node voltages ({path})")
    kept, found_nets = [], set()
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line, re.IGNORECASE)
        node = found[1].lower() if found else ""
        if not (node.startswith(blocks) or node in nets) or "#" in node or node in FILTER_NODES:
            continue
        kept.append(f".ic v({found[1]})={float(found[2]):.9g}")
        found_nets.add(node)
    missing = [net for net in nets if net not in found_nets]
    if len(kept) < 100 or missing:
        raise RunError(f"{path} holds {len(kept)} of the node voltages wanted"
                       + (f", none for {' '.join(missing)}" if missing else ""))
    target = Path(folder) / f"{name}.ic"
    target.write_text(f"* set state from {path.name}\n" + "\n".join(kept) + "\n")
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
    """Where the open-loop run leaves the loop for the closed runs."""
    following: float        # s, next fb edge after the open run's end, at its ring
    ring:      float        # s, ring period over the open run's last divider period
    voltage:   float        # V, start voltage of the closed runs
    state:     Path         # every node at the open run's end
    seconds:   float        # CPU time of the open-loop run
    span:      float        # s simulated

    def first_edge(self, target):
        """First fb edge of a closed run, where the ring runs at the target.
        Every delay up to that edge is ring cycles but for the retiming, so
        it scales with the ring period to well under a picosecond."""
        return self.following / (self.ring * target)


def power_up(corner, folder, loop, setting, top):
    """Power the top up with the counter in reset, then settle its analog nodes
    around that logic state. Returns the set state (.ic file) and the CPU time."""
    folder = Path(folder)
    begun = child_seconds()
    for phase, stop, blocks, nets in ((POWER_UP, POWER_UP_TIME, PINNED, PINNED_NETS),
                                      (SETTLE, SETTLE_TIME, HELD, HELD_NETS)):
        title = f"{loop.name}_{phase}"
        text = deck(corner, title, loop, setting, top, 2 * stop + PERIOD, stop, phase,
                    None if phase == POWER_UP else state)
        try:
            run(text, folder, title)
        except SimulationError as error:
            raise RunError(str(error)) from None
        state = set_state(folder / f"{title}.ic", folder, f"{loop.name}_{phase}_state", blocks, nets)
    return state, child_seconds() - begun


def open_loop(corner, folder, loop, setting, top, state):
    """Run from the set state with the loop open, at the tuning curve's lock
    voltage, until the ring has settled and the next fb edge is LEAD away.

    The ring in the top need not run exactly as on its own bench, so the start
    voltage of the closed runs is moved by the frequency found here over the
    curve's local gain.
    """
    title = f"{loop.name}_open"
    cycles = 2 * channel.prescaler_count(loop.integer, 0)
    stop = RELEASE + (LATENCY + (WARM_PERIODS + 1) * cycles) / loop.target - LEAD
    record = simulate(corner, folder, title,
                      deck(corner, title, loop, setting, top, stop + PERIOD, stop, OPEN, state), stop)
    vdd = corner.vdd
    try:
        feedback = counting.rising(record.time, record["fb"], vdd)
        ring = counting.rising(record.time, record["clk"], vdd)
        if feedback.size != WARM_PERIODS:
            raise MeasurementError(f"{feedback.size} fb edges in {stop * 1e9:.2f} ns, {WARM_PERIODS} expected")
        counts = counting.ring_counts(ring, feedback)
        if np.any(counts != cycles):
            raise MeasurementError(f"divider periods of {counts} ring cycles, {cycles} wanted")
    except MeasurementError as error:
        raise RunError(f"run {title}: {error}; see {record.log}") from None
    period = (feedback[-1] - feedback[-2]) / cycles
    following = feedback[-1] + cycles * period - stop
    voltage = setting.voltage + (loop.target - 1 / period) / setting.kvco
    end = set_state(Path(folder) / f"{title}.ic", folder, f"{loop.name}_open_state")
    return Start(following, period, voltage, end, record.seconds, stop)


def predicted_edges(loop, start, periods):
    """fb edges 1 .. periods + 2 of a closed run, from the open-loop start and the
    modulator's own sequence (model.mash), with the ring at the target.
    Period 1 keeps the word that the open run left, 1 + I."""
    steps = mash.sequence(loop.integer, loop.fraction, periods, fractional=loop.fractional)
    counts = np.concatenate(([2 * channel.prescaler_count(loop.integer, 0)], loop.counts(steps)))
    edges = [start.first_edge(loop.target)]
    for count in counts[:periods + 1]:
        edges.append(edges[-1] + count / loop.target)
    return np.array(edges)


def reference_start(edges, lag):
    """First ref edge so that fb lags ref by `lag` on average over the checked
    comparisons, those of fb edges 2 .. len(edges) - 1."""
    checked = np.arange(1, len(edges) - 1)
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


def closed_run(corner, folder, loop, setting, top, start, lag, title, periods=KEPT):
    """Run the loop closed from the open run's end, ref placed for a mean fb lag of
    `lag` over the `periods` comparisons after the first."""
    edges = predicted_edges(loop, start, periods)
    ref_first = reference_start(edges, lag)
    setting = dataclasses.replace(setting, voltage=start.voltage, preset=trim.preset_code(start.voltage))
    if edges[0] < FIRST_LEAST or ref_first < MODULATOR_RELEASE + EDGE:
        raise RunError(f"run {title}: the first fb and ref edges would fall at {edges[0] * 1e9:.3f} and "
                       f"{ref_first * 1e9:.3f} ns, too soon after the start")
    stop = max(edges[-1], ref_first + (periods + 1) * PERIOD) + TAIL
    record = simulate(corner, folder, title,
                      deck(corner, title, loop, setting, top, ref_first, stop, CLOSED, start.state), stop)
    try:
        return _analyse(corner, loop, record, lag, periods)
    except MeasurementError as error:
        raise RunError(f"run {title}: {error}; see {record.log}") from None


def _analyse(corner, loop, record, lag, periods):
    vdd = corner.vdd
    time = record.time
    reference = counting.rising(time, record["ref"], vdd)
    feedback = counting.rising(time, record["fb"], vdd)
    ring = counting.rising(time, record["clk"], vdd)
    if feedback.size < periods + 2 or reference.size < periods + 1:
        raise MeasurementError(f"{feedback.size} fb and {reference.size} ref edges, "
                               f"{periods + 2} and {periods + 1} needed")
    feedback = feedback[:periods + 2]
    reference = reference[:periods + 1]

    # every count after the first period, against the word captured in the period before
    counts = counting.ring_counts(ring, feedback)[1:]
    words = counting.counter_words(time, [record["k2"], record["k1"], record["k0"]], feedback, vdd)
    wanted = counting.expected_counts(words[:periods])
    steps = words[:periods] - 1 - loop.integer

    # pulses of comparisons 2 .. periods + 1, whole
    middles = 0.5 * (feedback[:-1] + feedback[1:])
    correction = counting.net_correction(time, record["up"], record["dn"], vdd, middles[0], middles[-1])
    lags = feedback[1:periods + 1] - reference[1:periods + 1]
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
