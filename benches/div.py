# ============================================================================
# div.py    divider chain counts, top frequency and k transitions
# ============================================================================

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import divider
from sim.spice import OPTIONS, Corner, SimulationError, includes, run

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("div2", "presc", "pcount")
RING_BLOCKS = ("vco", "buf")
RUN_KIND = "schematic transistor run"

# ----------------------------------------------------------------------------
# Corners for runs by hand
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class HandCorner:
    models: str
    vdd:    float
    temp:   float
    rscale: float
    cscale: float


HAND_CORNERS = {
    "typical": HandCorner("7nm_TT.pm", 0.700,  25, 1.0, 1.00),
    "slow":    HandCorner("7nm_SS.pm", 0.665, 105, 1.2, 1.15),
    "fast":    HandCorner("7nm_FF.pm", 0.735, -40, 0.8, 0.85),
}
CWIRE = 0.15e-15

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

# The ring's top (band 31, control at the supply) from the vco bench, in GHz.
# Sweeps start at 1.1 times it, and the transition run uses that rate.
RING_TOP = {"typical": 9.99, "slow": 7.45, "fast": 12.88}
MARGIN = 1.1

# Each passing trial raises the input by SWEEP_STEP until one fails or the
# source can no longer make the rate; the gap is then halved until it is
# within SWEEP_RESOLUTION of the passing rate.
SWEEP_STEP = 1.25
SWEEP_RESOLUTION = 0.05

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

START         = 20e-12   # first clock edge
EDGE          = 20e-12   # 0 to 100% of every bench source, each into an inverter gate
SOURCE_LIMIT  = 1 / (2 * EDGE)   # above this the clock source has no flat top
SOURCE_OHMS   = 1000     # k source impedance, with LOGIC_FARADS at its far end
LOGIC_FARADS  = 120e-15  # puts k about 150 ps after each fb edge
SETTLE        = 8        # input cycles before the reset checks start
RELEASE       = 28       # input cycles of rst in the reference run
QUICK_RELEASE = 4        # the same in the other runs
REFERENCE_GHZ = 6.0      # rate of the fb delay, power and reset figures

# Largest time step: 2 ps, and at most a third of the source's edge. A run
# that still stops on a step too small is repeated with half, then a quarter.
MAX_STEP = 2e-12

# The reference run holds k = 7 through reset and the first period, then 4;
# the sweep runs take every k once, the shortest period first.
REFERENCE = [7, 4]
SWEEP_WORDS = [0, 1, 2, 3, 4, 5, 6, 7]
RING_WORDS = [7, 0]
RING_GUESS = 10e9        # first rate of the ring run, before its top is read
RING_SETTLE = 0.6e-9     # ring start-up before its frequency is taken
RING_WINDOW = 1e-9

# Flop and ring nodes set at the start of every run, as fractions of the
# supply: div2 and the prescaler in a known state, pcount parked in cycle 3
# with both modulus bits low and fb low, and the ring's stages set apart so
# that it starts at once instead of sitting at its balance point.
FLOP_STATE = {
    "xdiv2.state": 0.0, "qb": 1.0, "q": 0.0,
    "xpresc.a": 1.0, "xpresc.a_b": 0.0, "xpresc.a_late": 1.0, "presc_out": 1.0,
    "xpresc.b": 0.0, "xpresc.b_b": 1.0, "xpresc.b_late": 0.0,
    "xpcount.c1": 0.0, "xpcount.c1_b": 1.0, "xpcount.c0": 1.0, "xpcount.c0_b": 0.0,
    "m1": 0.0, "m0": 0.0, "xpcount.armed": 0.0, "xpcount.armed_b": 1.0,
    "xpcount.period": 0.0, "xpcount.period_b": 1.0, "fb": 0.0,
}
RING_STATE = {"xvco.ring1": 0.0, "xvco.ring2": 1.0, "xvco.ring3": 0.5}
BLOCK_STATE = {name: share for name, share in FLOP_STATE.items()
               if name.startswith(("xdiv2.", "xpresc.", "q", "presc_out"))}


def transitions():
    """Every ordered pair (old, new) of k once: a de Bruijn sequence of order 2 over 0..7."""
    sequence, visited = [0], set()
    while len(visited) < 64:
        old = sequence[-1]
        new = next(k for k in range(7, -1, -1) if (old, k) not in visited)
        visited.add((old, new))
        sequence.append(new)
    return sequence


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def hand_header(name):
    corner = HAND_CORNERS[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is unset")
    models = Path(pdk) / "asap7/models/ngspice" / corner.models
    return "\n".join([
        f"* {name} corner, written by benches/div.py",
        f".include {models}",
        f".param vdd={corner.vdd} rscale={corner.rscale} cscale={corner.cscale} cwire={CWIRE}",
        f".temp {corner.temp}",
        ""])


def source_lines(includes_text, title, period, ring=False):
    """Title, models, bench inverter, supplies, and the clock into node ring.

    The clock is either a stand-in, a trapezoid with EDGE edges into a bench
    inverter, or the ring itself at its top (band 31, control at the supply)
    with buf and the clock spine as load.
    """
    lines = [
        f"{title}: {RUN_KIND}",
        "* ============================================================================",
        "* @deck.sp    divider chain fed from a real clock driver, from div.py",
        "* ============================================================================",
        includes_text,
        "* every bench node carries a wire load",
        ".subckt bench_inverter a y vdd vss fins=2",
        "Np y a vdd vdd pmos_lvt nfin={fins}",
        "Nn y a vss vss nmos_lvt nfin={fins}",
        "Cy y vss {cwire}",
        ".ends",
        "",
        "* supplies, the chain's own for its power",
        "Vdd vdd 0 {vdd}",
        "Vdiv vdd_div 0 {vdd}",
        "",
    ]
    if ring:
        return lines + [
            "* the ring at its top: every band bit through two inverters, control at the supply",
            "Vband band_src 0 {vdd}",
            "Xband1 band_src band_b vdd 0 bench_inverter fins=1",
            "Xband2 band_b band vdd 0 bench_inverter fins=2",
            "Vctrl vctrl 0 {vdd}",
            "Xvco vdd 0 vctrl band band band band band ring vco",
            "Xbuf vdd 0 ring clk buf",
            "Cspine clk 0 {100e-15*cscale}",
            "Cring ring 0 {cwire}",
            "Cclk clk 0 {cwire}",
            "",
        ]
    high = max(period / 2 - EDGE, 0.0)
    return lines + [
        f"* ring stand-in: a trapezoid with {1e12 * EDGE:g} ps edges into an inverter, whose",
        "* output drives div2 and buf's first stage, as the ring's output does",
        f"Vclk clk_src 0 pulse(0 {{vdd}} {START:.4e} {EDGE:.4e} {EDGE:.4e} {high:.4e} {period:.6e})",
        "Xdrive clk_src ring vdd 0 bench_inverter fins=6",
        "Cring ring 0 {cwire}",
        "Xbuf ring buf_in vdd 0 bench_inverter fins=4",
        "",
    ]


def step(x):
    return f"0.5*(1+tanh(({x})/0.05))"


def sequence_level(sequence, bit):
    """0 to 1 level of one k bit against the fb edge count v(edges)."""
    values = [k >> bit & 1 for k in sequence]
    terms = [str(values[0])]
    for index in range(1, len(values)):
        change = values[index] - values[index - 1]
        if change:
            terms.append(f"{'+' if change > 0 else '-'}{step(f'v(edges)-{index - 0.5}')}")
    lines, line = [], ""
    for term in terms:
        if len(line) > 70:
            lines.append(line)
            line = ""
        line += term
    lines.append(line)
    return "\n+ ".join(lines)


def chain_netlist(includes_text, frequency, sequence, release, ring=False):
    period = 1 / frequency
    lines = source_lines(includes_text, "divider chain bench", period, ring) + [
        "* divider chain",
        "Xdiv2 vdd_div 0 ring q qb div2",
        "Xpresc vdd_div 0 q m1 m0 presc_out presc",
        "Xpcount vdd_div 0 presc_out q rst k2 k1 k0 m1 m0 pclk fb pcount",
        "Cq q 0 {cwire}",
        "Cqb qb 0 {cwire}",
        "Cpresc presc_out 0 {cwire}",
        "Cm1 m1 0 {cwire}",
        "Cm0 m0 0 {cwire}",
        "",
        "* next stages: the logic's ring counter on q; PFD and logic inputs and their wire on fb",
        "Xcount_load q count_load vdd 0 bench_inverter fins=2",
        "Xfb_load fb fb_load vdd 0 bench_inverter fins=2",
        "Cpclk pclk 0 {cwire}",
        "Cfb fb 0 2e-15",
        "",
        "* reset from the logic's output stage, released with a 20 ps edge",
        (f"Vrst rst_src 0 pwl(0 0 {release - EDGE / 2:.6e} 0 {release + EDGE / 2:.6e} {{vdd}})"
         if release is not None else "Vrst rst_src 0 0"),
        "Xrst rst_src rst vdd 0 bench_inverter fins=1",
        "Crst rst 0 {cwire}",
        "",
        "* modulator stand-in: a master-slave counter of fb rising edges, v(edges);",
        "* k follows the count through an RC delay and two inverters. The counter reads",
        "* fb through a buffer and a 10 ps low-pass, because reading fb itself let the",
        "* solver run fb away at the fast corner.",
        "Efb fb_copy 0 fb 0 1",
        "Rfb fb_copy fb_slow 1000",
        "Cfb_slow fb_slow 0 10e-15",
        f"Bhigh high 0 V = (time > {release or 1:.6e}) * 0.5 * (1 + tanh((v(fb_slow) - {{0.5*vdd}}) / 0.1))",
        "Bmaster 0 edges I = 0.02 * v(high) * (floor(v(slave) + 0.5) + 1 - v(edges))",
        "Bslave 0 slave I = 0.02 * (1 - v(high)) * (v(edges) - v(slave))",
        "Cmaster edges 0 1e-12",
        "Cslave slave 0 1e-12",
    ]
    for bit in (2, 1, 0):
        lines += [f"Bk{bit} k{bit}_level 0 V = {{vdd}} * ({sequence_level(sequence, bit)})",
                  f"Rk{bit} k{bit}_level k{bit}_r {SOURCE_OHMS}",
                  f"Ck{bit} k{bit}_r 0 {LOGIC_FARADS:.3e}",
                  f"Xk{bit}a k{bit}_r k{bit}_b vdd 0 bench_inverter fins=1",
                  f"Xk{bit}b k{bit}_b k{bit} vdd 0 bench_inverter fins=1",
                  f"Cw{bit} k{bit} 0 {{cwire}}"]
    return "\n".join(lines) + "\n"


def block_netlist(includes_text, frequency, modulus):
    """div2 and presc alone, the modulus held through inverters, loaded as in the chain."""
    period = 1 / frequency
    m1, m0 = MODULUS_BITS[modulus]
    lines = source_lines(includes_text, "divider block bench", period) + [
        "* div2 and presc, with a stand-in for the retiming flop and pcount's clock input",
        "Xdiv2 vdd_div 0 ring q qb div2",
        "Xpresc vdd_div 0 q m1 m0 presc_out presc",
        "Xretime q retime_load vdd 0 bench_inverter fins=4",
        "Xcount presc_out count_load vdd 0 bench_inverter fins=8",
        "Cq q 0 {cwire}",
        "Cqb qb 0 {cwire}",
        "Cpresc presc_out 0 {cwire}",
        "",
        "* modulus through two inverters",
        f"Vm1 m1_src 0 {{{m1}*vdd}}",
        f"Vm0 m0_src 0 {{{m0}*vdd}}",
        "Xm1a m1_src m1_b vdd 0 bench_inverter fins=1",
        "Xm1b m1_b m1 vdd 0 bench_inverter fins=1",
        "Xm0a m0_src m0_b vdd 0 bench_inverter fins=1",
        "Xm0b m0_b m0 vdd 0 bench_inverter fins=1",
    ]
    return "\n".join(lines) + "\n"


# modulus 2 + m1 + m0
MODULUS_BITS = {2: (0, 0), 3: (0, 1), 4: (1, 1)}


def op_control(name, vdd, ring):
    """An op run that prints every node voltage; with the ring, a 1 ps transient instead.

    The ring's operating point failed at the typical corner from every start
    that ngspice tries, so its three stage nodes are held apart by .ic while
    the rest of the circuit settles, and wrnodev writes the solution.
    """
    if not ring:
        return ["", ".control", "op", "print all", ".endc", ".end", ""]
    held = " ".join(f"v({node})={share * vdd:.6g}" for node, share in RING_STATE.items())
    return ["", f".ic {held}", ".control", "tran 1e-13 1e-12", f"wrnodev {name}.ic", ".endc", ".end", ""]


def tran_control(signals, stop, max_step):
    return [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"save {' '.join(signals)}",
        f"tran 1e-12 {stop:.6e} 0 {max_step:.3e} uic",
        "rusage totiter traniter trantime",
        f"wrdata waves.txt {' '.join(signals)}",
        ".endc",
        ".end",
        "",
    ]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    frequency: float
    release:   float
    time:      np.ndarray
    columns:   dict
    seconds:   float
    max_step:  float

    def __getitem__(self, name):
        return self.columns[name]


@dataclass(frozen=True)
class Setup:
    corner:   str
    vdd:      float
    folder:   Path
    includes: str
    source:   str
    ring:     bool


def cpu_seconds(before, after):
    return after.children_user - before.children_user + after.children_system - before.children_system


def simulate(setup, name, frequency, netlist, signals, stop, forced, release=0.0, ring=False):
    """An op run, then the transient from it with uic, repeated with a shorter
    largest step when the solver stops on a step too small."""
    folder = Path(setup.folder) / name
    before = os.times()
    log = run(netlist.replace("@deck", f"{name}_op") + "\n".join(op_control(f"{name}_op", setup.vdd, ring)),
              folder, f"{name}_op")
    if ring:
        written = folder / f"{name}_op.ic"
        if not written.is_file():
            raise SimulationError(f"run {name}_op wrote no node voltages; see {folder / (name + '_op.log')}")
        log = written.read_text()
    state = divider.initial_conditions(divider.node_voltages(log), forced, setup.vdd)
    seconds = cpu_seconds(before, os.times())
    edge = EDGE if ring else min(EDGE, 0.5 / frequency)
    largest = min(MAX_STEP, edge / 3)
    steps = (largest, largest / 2, largest / 4)
    for max_step in steps:
        before = os.times()
        deck = netlist.replace("@deck", name) + "\n".join(state + tran_control(signals, stop, max_step))
        try:
            run(deck, folder, name)
            failure = None
        except SimulationError as error:
            failure = error
        seconds += cpu_seconds(before, os.times())
        if failure is None:
            break
        if "Timestep too small" not in str(failure) or max_step == steps[-1]:
            raise failure
    path = folder / "waves.txt"
    if not path.is_file():
        raise SimulationError(f"run {name} wrote no waveforms; see {folder / (name + '.log')}")
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise SimulationError(f"run {name}: unreadable waveforms in {path}")
    columns = {key.lower(): data[:, index] for index, key in enumerate(names)}
    return Run(frequency, release, data[:, 0], columns, seconds, max_step)


CHAIN_SIGNALS = ["v(ring)", "v(q)", "v(pclk)", "v(fb)", "v(rst)", "v(k2)", "v(k1)", "v(k0)", "i(vdiv)"]


def chain_run(setup, name, frequency, sequence, release_cycles, ring=False, stop=None):
    release = START + release_cycles / frequency
    cycles = release_cycles + 14 + 2 * sum(8 + k for k in [sequence[0]] + sequence)
    netlist = chain_netlist(setup.includes, frequency, sequence, release, ring)
    forced = dict(FLOP_STATE, **(RING_STATE if ring else {}))
    return simulate(setup, name, frequency, netlist, CHAIN_SIGNALS,
                    stop or START + cycles / frequency, forced, release, ring)


def source_edges(result, vdd):
    """Rising edges of the ring stand-in; None when it no longer swings at every cycle."""
    edges = divider.edges(result.time, result["v(ring)"], vdd, name="ring")
    pulses = int((result.time[-1] - START) * result.frequency)
    return edges if edges.size >= pulses - 1 else None


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

@dataclass
class Counts:
    counts:   np.ndarray
    wanted:   np.ndarray
    fb_edges: np.ndarray
    in_edges: np.ndarray

    @property
    def wrong(self):
        return int(np.sum(self.counts != self.wanted[:self.counts.size])) + \
            int(self.wanted.size - self.counts.size)

    def detail(self):
        shown = [f"{c}" if c == w else f"{c}!={w}" for c, w in zip(self.counts, self.wanted)]
        missing = self.wanted.size - self.counts.size
        return " ".join(shown + ([f"{missing} periods missing"] if missing else []))


def count(result, sequence, vdd, in_edges):
    """Input edges in each fb period from the first fb edge, against 2 (8 + k) for the k in force."""
    time = result.time
    fb_edges = divider.edges(time, result["v(fb)"], vdd, name="fb")
    fb_edges = fb_edges[fb_edges > result.release][:len(sequence) + 1]
    wanted = divider.division(sequence)
    if fb_edges.size < 2:
        return Counts(np.array([], dtype=int), wanted, fb_edges, in_edges)

    # the k in force from fb edge i was captured midway through the period before
    before = np.concatenate(([result.release], fb_edges[:-1]))
    bits = [result["v(k2)"], result["v(k1)"], result["v(k0)"]]
    k_words = divider.words(time, bits, (before + fb_edges) / 2, vdd, ["k2", "k1", "k0"])
    try:
        counts, k_wanted = divider.check_periods(in_edges, fb_edges, k_words, skip=0)
    except divider.CountError:
        # an fb that wanders against the input is a divider failure, not a bench one
        return Counts(np.full(fb_edges.size - 1, -1), wanted, fb_edges, in_edges)
    if list(k_wanted) != list(wanted[:k_wanted.size]):
        # the stand-in counts fb edges itself, so a garbled fb garbles k too
        counts = np.full(k_wanted.size, -1)
    return Counts(counts, wanted, fb_edges, in_edges)


def logic_delay(result, counted, vdd):
    """fb rising edge to each later k change, earliest and latest."""
    changes = []
    for name in ("v(k2)", "v(k1)", "v(k0)"):
        for direction in ("rising", "falling"):
            changes.extend(divider.edges(result.time, result[name], vdd, direction, name))
    delays = [t - counted.fb_edges[counted.fb_edges < t][-1] for t in changes if t > counted.fb_edges[0]]
    if not delays:
        raise SimulationError("k never changed after the first fb edge")
    return min(delays), max(delays)


def fb_delay(result, counted, vdd):
    """Ring rising edge to fb rising edge, through the div2 q edge that clocks the retiming."""
    q_edges = divider.edges(result.time, result["v(q)"], vdd, name="q")
    delays = []
    for fb_edge in counted.fb_edges:
        q_edge = q_edges[q_edges < fb_edge][-1]
        ring_edge = counted.in_edges[counted.in_edges < q_edge][-1]
        delays.append(fb_edge - ring_edge)
    delays = np.array(delays)
    if delays.max() - delays.min() > 5e-12:
        raise SimulationError(f"fb delay spreads over {1e12 * (delays.max() - delays.min()):.1f} ps")
    return float(delays.mean())


def fb_rise(result, counted, vdd):
    """10 to 90% rise of fb, averaged over the counted edges."""
    rises = []
    for edge in counted.fb_edges:
        window = (result.time > edge - 40e-12) & (result.time < edge + 40e-12)
        t, v = result.time[window], result["v(fb)"][window]
        rises.append(np.interp(0.9 * vdd, v, t) - np.interp(0.1 * vdd, v, t))
    return float(np.mean(rises))


def power(result, counted, vdd):
    """Chain supply power over the counted periods."""
    window = (result.time >= counted.fb_edges[0]) & (result.time <= counted.fb_edges[-1])
    t, current = result.time[window], -result["i(vdiv)"][window]
    return vdd * float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def reset_check(result, vdd, in_edges):
    """While rst is high: input edges per pclk period, and the highest fb level."""
    start = result.release - (RELEASE - SETTLE) / result.frequency
    pclk_edges = divider.edges(result.time, result["v(pclk)"], vdd, name="pclk")
    pclk_edges = pclk_edges[(pclk_edges > start) & (pclk_edges < result.release)]
    counts = divider.counts_between(in_edges, pclk_edges)
    window = (result.time > start) & (result.time < result.release)
    return counts, float(np.max(result["v(fb)"][window]))


def first_period(result, counted, vdd):
    """Input edges from rst falling at pcount to the first fb edge."""
    falls = divider.edges(result.time, result["v(rst)"], vdd, "falling", "rst")
    return int(np.sum((counted.in_edges > falls[-1]) & (counted.in_edges < counted.fb_edges[0])))


def ring_check(setup):
    """The ring at its top drives the chain: its frequency, then the counts for k = 7 and 0.

    The first run holds rst high, so that the chain loads the ring as it does
    during the band search; the second counts at the frequency found.
    """
    vdd = setup.vdd
    netlist = chain_netlist(setup.includes, RING_GUESS, [7], None, ring=True)
    result = simulate(setup, "ring_top", RING_GUESS, netlist, CHAIN_SIGNALS,
                      RING_SETTLE + RING_WINDOW, dict(FLOP_STATE, **RING_STATE), ring=True)
    seconds = result.seconds
    edges = divider.edges(result.time, result["v(ring)"], vdd, name="ring")
    edges = edges[edges > RING_SETTLE]
    if edges.size < 5:
        raise SimulationError("the ring does not oscillate at its top band; see run ring_top")
    top = (edges.size - 1) / (edges[-1] - edges[0])
    result = chain_run(setup, "ring_counts", top, RING_WORDS, RELEASE, ring=True)
    seconds += result.seconds
    in_edges = divider.edges(result.time, result["v(ring)"], vdd, name="ring")
    counted = count(result, RING_WORDS, vdd, in_edges)
    return top, counted, seconds, result


# ----------------------------------------------------------------------------
# Sweeps to the failure point
# ----------------------------------------------------------------------------

def rates(corner):
    """Trial rates (GHz) from 1.1 times the ring top up to the source's limit."""
    found, ghz = [], round(MARGIN * RING_TOP[corner], 2)
    while ghz <= SOURCE_LIMIT / 1e9:
        found.append(ghz)
        ghz = round(ghz * SWEEP_STEP, 2)
    return found


def sweep(frequencies, trial):
    """Highest passing frequency, and whether a failure bounds it; trial(ghz) is True, False or None.

    None means the source itself no longer swings, which ends the sweep
    without a failure of the dividers.
    """
    passed, failed = None, None
    for ghz in frequencies:
        verdict = trial(ghz)
        if verdict is None:
            return passed, False
        if not verdict:
            failed = ghz
            break
        passed = ghz
    if failed is None or passed is None:
        return passed, failed is not None
    while failed - passed > SWEEP_RESOLUTION * passed:
        middle = round((passed + failed) / 2, 2)
        verdict = trial(middle)
        if verdict is None:
            return passed, False
        passed, failed = (middle, failed) if verdict else (passed, middle)
    return passed, True


def fmax_note(name, passed, bounded):
    if passed is None:
        return f"note: {name}, the first rate (1.1 times the ring's top) did not count right"
    if not bounded:
        return f"note: {name}, nothing failed up to the source's limit, so {passed:g} GHz is a lower bound"
    return None


# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------

def chain_mode(setup):
    vdd = setup.vdd
    seconds = 0.0
    figures, notes = [], []

    # reference run: reset, fb delay and power at the loop's rate
    result = chain_run(setup, "reference", REFERENCE_GHZ * 1e9, REFERENCE, RELEASE)
    seconds += result.seconds
    in_edges = source_edges(result, vdd)
    if in_edges is None:
        raise SimulationError(f"the clock source does not swing at {REFERENCE_GHZ:g} GHz; see run reference")
    counted = count(result, REFERENCE, vdd, in_edges)
    print(f"{REFERENCE_GHZ:6.2f} GHz  {'pass' if counted.wrong == 0 else 'FAIL'}  {counted.detail()}  "
          f"({result.seconds:.0f} s, largest step {1e12 * result.max_step:g} ps)")
    if counted.wrong:
        raise SimulationError(f"the chain counts wrong at {REFERENCE_GHZ:g} GHz; see run reference")
    early, late = logic_delay(result, counted, vdd)
    counts, fb_peak = reset_check(result, vdd, in_edges)
    reset_errors = int(np.sum(counts != 4)) + int(fb_peak > 0.1 * vdd)
    print(f"  k changes {1e12 * early:.0f} to {1e12 * late:.0f} ps after fb, first fb edge "
          f"{first_period(result, counted, vdd)} input cycles after rst falls")
    print(f"  rst high, k = 7: input cycles per pclk period {sorted(set(counts.tolist()))}, "
          f"fb peak {1e3 * fb_peak:.0f} mV")
    figures += [("fb_delay_ps", 1e12 * fb_delay(result, counted, vdd)),
                ("fb_rise_ps", 1e12 * fb_rise(result, counted, vdd)),
                ("power_uw", 1e6 * power(result, counted, vdd)),
                ("reset_errors", reset_errors)]

    # every k at each input frequency
    def trial(ghz):
        nonlocal seconds
        result = chain_run(setup, f"count_{ghz:g}ghz", ghz * 1e9, SWEEP_WORDS, QUICK_RELEASE)
        seconds += result.seconds
        in_edges = source_edges(result, vdd)
        if in_edges is None:
            print(f"{ghz:6.2f} GHz  the source no longer swings  ({result.seconds:.0f} s)")
            return None
        counted = count(result, SWEEP_WORDS, vdd, in_edges)
        print(f"{ghz:6.2f} GHz  {'pass' if counted.wrong == 0 else 'FAIL'}  {counted.detail()}  "
              f"({result.seconds:.0f} s, largest step {1e12 * result.max_step:g} ps)")
        return counted.wrong == 0

    passed, bounded = sweep(rates(setup.corner), trial)
    figures.append(("fmax_ghz", passed or 0))
    notes.append(fmax_note("fmax_ghz", passed, bounded))

    # the ring itself at its top
    if not setup.ring:
        raise SimulationError("vco or buf is missing from the netlist, so the ring top cannot be measured")
    top, counted, spent, result = ring_check(setup)
    seconds += spent
    print(f"ring at its top drives the chain: {'pass' if counted.wrong == 0 else 'FAIL'}  "
          f"{counted.detail()}  ({spent:.0f} s)")
    if counted.wrong == 0:
        print(f"  fb delay from the ring's own edge {1e12 * fb_delay(result, counted, vdd):.1f} ps")
    figures += [("ring_top_ghz", top / 1e9),
                ("headroom_pct", 100 * ((passed or 0) * 1e9 / top - 1)),
                ("ring_errors", counted.wrong),
                ("cpu_s", seconds)]
    return figures, notes


def transitions_mode(setup):
    vdd = setup.vdd
    sequence = transitions()
    ghz = round(MARGIN * RING_TOP[setup.corner], 2)
    result = chain_run(setup, "transitions", ghz * 1e9, sequence, QUICK_RELEASE)
    in_edges = source_edges(result, vdd)
    if in_edges is None:
        raise SimulationError(f"the clock source does not swing at {ghz:g} GHz; see run transitions")
    counted = count(result, sequence, vdd, in_edges)
    early, late = logic_delay(result, counted, vdd)
    print(f"{ghz:g} GHz, {counted.counts.size} periods, k changes {1e12 * early:.0f} to "
          f"{1e12 * late:.0f} ps after fb ({result.seconds:.0f} s, largest step "
          f"{1e12 * result.max_step:g} ps)")
    print(f"  {counted.detail()}")
    return [("transition_ghz", ghz), ("transition_errors", counted.wrong), ("cpu_s", result.seconds)], []


def blocks_mode(setup):
    """div2 and presc alone at each modulus: input cycles per q and per out period."""
    vdd = setup.vdd
    seconds = 0.0
    verdicts = {}

    def run_block(ghz, modulus):
        nonlocal seconds
        frequency = ghz * 1e9
        stop = START + (12 + 8 * modulus * 2) / frequency
        netlist = block_netlist(setup.includes, frequency, modulus)
        result = simulate(setup, f"block_{ghz:g}ghz_{modulus}", frequency, netlist,
                          ["v(ring)", "v(q)", "v(presc_out)"], stop, BLOCK_STATE)
        seconds += result.seconds
        in_edges = source_edges(result, vdd)
        if in_edges is None:
            return None, None
        settled = START + 8 / frequency
        q_edges = divider.edges(result.time, result["v(q)"], vdd, name="q")
        out_edges = divider.edges(result.time, result["v(presc_out)"], vdd, name="out")
        q_edges, out_edges = q_edges[q_edges > settled], out_edges[out_edges > settled]
        q_good = q_edges.size > 2 and np.all(divider.counts_between(in_edges, q_edges) == 2)
        out_good = out_edges.size > 2 and np.all(divider.counts_between(in_edges, out_edges) == 2 * modulus)
        return bool(q_good), bool(out_good)

    def results(ghz):
        if ghz not in verdicts:
            verdicts[ghz] = [run_block(ghz, modulus) for modulus in (2, 3, 4)]
        return verdicts[ghz]

    def div2_trial(ghz):
        found = results(ghz)
        return None if found[0][0] is None else all(q for q, _ in found)

    def presc_trial(ghz):
        found = results(ghz)
        return None if found[0][0] is None else all(out for _, out in found)

    div2_fmax, div2_bounded = sweep(rates(setup.corner), div2_trial)
    presc_fmax, presc_bounded = sweep(rates(setup.corner), presc_trial)
    for ghz in sorted(verdicts):
        shown = " ".join(f"/{modulus}: q {'ok' if q else 'wrong'}, out {'ok' if out else 'wrong'}"
                         if q is not None else f"/{modulus}: no swing"
                         for modulus, (q, out) in zip((2, 3, 4), verdicts[ghz]))
        print(f"{ghz:6.2f} GHz  {shown}")
    figures = [("div2_fmax_ghz", div2_fmax or 0), ("presc_fmax_ghz", presc_fmax or 0), ("cpu_s", seconds)]
    notes = [fmax_note("div2_fmax_ghz", div2_fmax, div2_bounded),
             fmax_note("presc_fmax_ghz", presc_fmax, presc_bounded)]
    return figures, notes


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def prepare(arguments):
    if arguments.corner:
        name = arguments.corner
        vdd = HAND_CORNERS[name].vdd
        folder = Path(arguments.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "dividers.spice"
        cells = Path(arguments.cells).resolve()
        found = [cells / f"{block}.spice" for block in BLOCKS] + \
            [ROOT / "blocks" / f"{block}.spice" for block in RING_BLOCKS]
        missing = [str(path) for path in found if not path.is_file()]
        if missing:
            raise SimulationError(f"missing {', '.join(missing)}")
        netlist.write_text("".join(path.read_text() for path in found))
        header = folder / "header.spice"
        header.write_text(hand_header(name))
        text = f".include {header}\n.include {netlist}\n.options {OPTIONS}\n"
        source = "schematic netlists, header from the PDK models"
    else:
        corner = Corner.from_environment()
        name, vdd, folder, netlist = corner.name, corner.vdd, corner.folder, corner.netlist
        if name not in RING_TOP:
            raise SimulationError(f"no ring top is listed for the corner {name}")
        text = includes(corner)
        source = "schematic netlists, signoff header"
    netlist_text = Path(netlist).read_text().lower()
    missing = [block for block in BLOCKS if f".subckt {block} " not in netlist_text]
    if missing:
        raise SimulationError(f"the netlist holds no {', '.join(missing)}")
    ring = all(f".subckt {block} " in netlist_text for block in RING_BLOCKS)
    return Setup(name, vdd, Path(folder), text.rstrip(), source, ring)


def main():
    parser = argparse.ArgumentParser(description="divider chain bench")
    parser.add_argument("--corner", choices=sorted(HAND_CORNERS), help="run by hand at this corner")
    parser.add_argument("--folder", default="build/div", help="run folder when run by hand")
    parser.add_argument("--cells", default=str(ROOT / "blocks"), help="folder of div2, presc and pcount")
    parser.add_argument("--transitions", action="store_true", help="the 64 k transitions instead")
    parser.add_argument("--blocks", action="store_true", help="div2 and presc alone instead")
    arguments = parser.parse_args()
    mode = "k transitions" if arguments.transitions else "blocks" if arguments.blocks else "chain"
    try:
        setup = prepare(arguments)
        print(f"divider bench, {mode}, {setup.corner} corner, {RUN_KIND}s, {setup.source}")
        if arguments.transitions:
            figures, notes = transitions_mode(setup)
        elif arguments.blocks:
            figures, notes = blocks_mode(setup)
        else:
            figures, notes = chain_mode(setup)
    except (SimulationError, divider.CountError, OSError, ValueError) as error:
        print(f"div bench failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        if note:
            print(note)
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
