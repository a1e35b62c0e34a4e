# ============================================================================
# div.py    divider chain counts, top frequency and fb delay
# ============================================================================

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import divider
from model.spice import Corner, SimulationError, run

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("div2", "presc", "pcount")
RING_BLOCKS = ("vco", "buf")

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

# Input frequencies (GHz) tried in turn until one fails, from about twice the
# ring's top up; the gap under the failure is then halved until it is within
# SWEEP_RESOLUTION of the passing frequency. The ring itself drives the chain
# at its top in a run of its own.
SWEEP = {
    "typical": (22, 44, 88),
    "slow":    (16, 32, 64),
    "fast":    (26, 52, 104),
}
SWEEP_RESOLUTION = 0.5

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

RAMP          = 100e-12  # supply ramp; the dynamic nodes have no operating point
EDGE          = 6e-12    # time constant of the rst step
CLOCK_EDGE    = 8e-12    # 10 to 90% of the clock source, shorter above 30 GHz
SOURCE_OHMS   = 1000     # source impedance, with SOURCE_FARADS at its far end
SOURCE_FARADS = 2e-15
LOGIC_FARADS  = 120e-15  # with SOURCE_OHMS, puts k about 150 ps after each fb edge
SETTLE        = 8        # input cycles before the reset checks start
RELEASE       = 28       # input cycles of rst in the reference run
QUICK_RELEASE = 4        # the same in the other runs
REFERENCE_GHZ = 6.0      # rate of the fb delay, power and reset figures
TRANSITION_GHZ = 11.0    # about 1.1 times the typical ring top

# Largest time step: 2 ps, and at most a third of the source's edge. A run
# that still stops on a step too small is repeated with half, then a quarter.
MAX_STEP = 2e-12

# The reference run holds k = 7 through reset and the first period, then 4;
# the sweep runs take every k once, the shortest period first.
REFERENCE = [7, 4]
SWEEP_WORDS = [0, 1, 2, 3, 4, 5, 6, 7]
RING_WORDS = [7, 0]
RING_SETTLE = 0.6e-9     # ring start-up before its frequency is taken
RING_WINDOW = 1e-9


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
        ".options method=trap",
        ""])


def source_lines(includes, title, period, ring=False):
    """Title, models, bench inverter, supplies, and the clock into node ring.

    The clock is either a stand-in source or the ring itself at its top
    (band 31, control at the supply) with buf and the clock spine as load.
    """
    lines = [
        title,
        "* ============================================================================",
        "* @deck.sp    divider chain fed from a real clock source, from div.py",
        "* ============================================================================",
        includes,
        "* every bench node carries a wire load; nodes left with only drain capacitance",
        "* stopped the solver on steps too small",
        ".subckt bench_inverter a y vdd vss fins=2",
        "Np y a vdd vdd pmos_lvt nfin={fins}",
        "Nn y a vss vss nmos_lvt nfin={fins}",
        "Cy y vss {cwire}",
        ".ends",
        "",
        "* supplies",
        f"Vdd vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        f"Vdiv vdd_div 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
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
    start = RAMP + period / 4
    gain = clock_gain(period)
    return lines + [
        f"* ring stand-in: a square wave with {1e12 * CLOCK_EDGE:g} ps edges behind {SOURCE_OHMS} Ohm, "
        "buf's input as load.",
        "* Bench inverters in this path, and pulse or PWL corners, led the solver into",
        "* steps too small on the next edge.",
        f"Bclk clk_src 0 V = (time > {start:.6e}) * {{vdd}} * 0.5 * "
        f"(1 + tanh({gain:.4f} * sin({2 * np.pi / period:.6e} * (time - {start:.6e}))))",
        f"Rclk clk_src ring {SOURCE_OHMS}",
        "Cring ring 0 {cwire}",
        "Xbuf ring buf_in vdd 0 bench_inverter fins=4",
        "",
    ]


def clock_gain(period):
    """tanh gain of the stand-in for CLOCK_EDGE edges, at least 3 for a full swing."""
    return max(3.0, 2 * np.arctanh(0.8) * period / (2 * np.pi * CLOCK_EDGE))


def clock_edge(period):
    """10 to 90% time of the stand-in's edges."""
    return 2 * np.arctanh(0.8) * period / (2 * np.pi * clock_gain(period))


def control_lines(signals, stop, max_step):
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


def chain_deck(includes, frequency, sequence, stop, release_cycles, max_step, ring=False):
    period = 1 / frequency
    release = RAMP + period / 4 + release_cycles * period
    lines = source_lines(includes, "divider chain bench", period, ring) + [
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
        "* next stages: band-search counter on pclk; PFD and logic inputs and their wire on fb",
        "Xpclk_load pclk pclk_load vdd 0 bench_inverter fins=2",
        "Xfb_load fb fb_load vdd 0 bench_inverter fins=2",
        "Cpclk pclk 0 {cwire}",
        "Cfb fb 0 2e-15",
        "",
        "* reset through its source impedance and two inverters",
        f"Brst rst_src 0 V = {{vdd}} * 0.5 * (1 - tanh((time - {release:.6e}) / {EDGE:.3e}))",
        f"Rrst rst_src rst_r {SOURCE_OHMS}",
        f"Crst rst_r 0 {SOURCE_FARADS:.3e}",
        "Xrst1 rst_r rst_b vdd 0 bench_inverter fins=1",
        "Xrst2 rst_b rst vdd 0 bench_inverter fins=1",
        "",
        "* modulator stand-in: a master-slave counter of fb rising edges, v(edges);",
        "* k follows the count through an RC delay and two inverters. The counter reads",
        "* fb through a buffer and a 10 ps low-pass, because reading fb itself let the",
        "* solver run fb away at the fast corner.",
        "Efb fb_copy 0 fb 0 1",
        "Rfb fb_copy fb_slow 1000",
        "Cfb_slow fb_slow 0 10e-15",
        f"Bhigh high 0 V = (time > {release:.6e}) * 0.5 * (1 + tanh((v(fb_slow) - {{0.5*vdd}}) / 0.1))",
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
                  f"Xk{bit}b k{bit}_b k{bit} vdd 0 bench_inverter fins=1"]
    signals = ["v(ring)", "v(q)", "v(pclk)", "v(fb)", "v(rst)", "v(k2)", "v(k1)", "v(k0)", "i(vdiv)"]
    return "\n".join(lines + control_lines(signals, stop, max_step)) + "\n", release


def block_deck(includes, frequency, modulus, stop, max_step):
    """div2 and presc alone, the modulus held through inverters, loaded as in the chain."""
    period = 1 / frequency
    m = modulus - 2
    lines = source_lines(includes, "divider block bench", period) + [
        "* div2 and presc, with a stand-in for the retiming flop and pcount's clock input",
        "Xdiv2 vdd_div 0 ring q qb div2",
        "Xpresc vdd_div 0 q m1 m0 presc_out presc",
        "Xretime q retime_load vdd 0 bench_inverter fins=4",
        "Xcount presc_out count_load vdd 0 bench_inverter fins=6",
        "Cq q 0 {cwire}",
        "Cqb qb 0 {cwire}",
        "Cpresc presc_out 0 {cwire}",
        "",
        "* modulus through two inverters",
        f"Vm1 m1_src 0 {{{m >> 1 & 1}*vdd}}",
        f"Vm0 m0_src 0 {{{m & 1}*vdd}}",
        "Xm1a m1_src m1_b vdd 0 bench_inverter fins=1",
        "Xm1b m1_b m1 vdd 0 bench_inverter fins=1",
        "Xm0a m0_src m0_b vdd 0 bench_inverter fins=1",
        "Xm0b m0_b m0 vdd 0 bench_inverter fins=1",
    ]
    signals = ["v(ring)", "v(q)", "v(presc_out)"]
    return "\n".join(lines + control_lines(signals, stop, max_step)) + "\n"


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


def simulate(setup, name, frequency, make_deck, release=0.0, ring=False):
    """One run, repeated with a shorter largest step when the solver stops on a step too small."""
    seconds = 0.0
    largest = MAX_STEP if ring else min(MAX_STEP, clock_edge(1 / frequency) / 3)
    steps = (largest, largest / 2, largest / 4)
    folder = setup.folder
    for max_step in steps:
        before = os.times()
        try:
            run(make_deck(max_step).replace("@deck", name), Path(folder) / name, name)
            failure = None
        except SimulationError as error:
            failure = error
        after = os.times()
        seconds += after.children_user - before.children_user + after.children_system - before.children_system
        if failure is None:
            break
        if "Timestep too small" not in str(failure) or max_step == steps[-1]:
            raise failure
    path = Path(folder) / name / "waves.txt"
    if not path.is_file():
        raise SimulationError(f"run {name} wrote no waveforms")
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise SimulationError(f"run {name}: unreadable waveforms")
    columns = {key.lower(): data[:, index] for index, key in enumerate(names)}
    return Run(frequency, release, data[:, 0], columns, seconds, max_step)


def chain_run(setup, name, frequency, sequence, release_cycles, ring=False):
    cycles = RAMP * frequency + release_cycles + 14 + 2 * sum(8 + k for k in [sequence[0]] + sequence)
    release = RAMP + 0.25 / frequency + release_cycles / frequency

    def make_deck(max_step):
        return chain_deck(setup.includes, frequency, sequence, cycles / frequency, release_cycles,
                          max_step, ring)[0]

    return simulate(setup, name, frequency, make_deck, release, ring)


def source_edges(result, vdd):
    """Rising edges of the ring stand-in; None when it no longer swings at every cycle."""
    edges = divider.edges(result.time, result["v(ring)"], vdd, name="ring")
    start = RAMP + 0.25 / result.frequency
    pulses = int((result.time[-1] - start) * result.frequency)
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

    # the k in force from fb edge i was set before edge i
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
    guess = 10e9

    def held(max_step):
        return chain_deck(setup.includes, guess, [7], RING_SETTLE + RING_WINDOW, 10 ** 6, max_step,
                          ring=True)[0]

    vdd = setup.vdd
    result = simulate(setup, "ring_top", guess, held, ring=True)
    seconds = result.seconds
    edges = divider.edges(result.time, result["v(ring)"], vdd, name="ring")
    edges = edges[edges > RING_SETTLE]
    if edges.size < 5:
        raise SimulationError("the ring does not oscillate at its top band")
    top = (edges.size - 1) / (edges[-1] - edges[0])
    result = chain_run(setup, "ring_counts", top, RING_WORDS, RELEASE, ring=True)
    seconds += result.seconds
    in_edges = divider.edges(result.time, result["v(ring)"], vdd, name="ring")
    counted = count(result, RING_WORDS, vdd, in_edges)
    return top, counted, seconds, result


# ----------------------------------------------------------------------------
# Sweeps to the failure point
# ----------------------------------------------------------------------------

def sweep(frequencies, trial, known_pass=None):
    """Highest passing frequency, and whether a failure bounds it; trial(ghz) is True, False or None.

    None means the source itself no longer swings, which ends the sweep
    without a failure of the dividers.
    """
    passed, failed = known_pass, None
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
        middle = round((passed + failed) / 2, 1)
        verdict = trial(middle)
        if verdict is None:
            return passed, False
        passed, failed = (middle, failed) if verdict else (passed, middle)
    return passed, True


def fmax_line(name, passed, bounded):
    print(f"{name} = {passed or 0:g}")
    if passed is None:
        print(f"note: {name}, no listed frequency counted right")
    elif not bounded:
        print(f"note: {name}, nothing failed up to the source's limit, so {passed:g} GHz is a lower bound")


# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------

def chain_mode(setup):
    vdd = setup.vdd
    seconds = 0.0

    # reference run: reset, fb delay and power at the loop's rate
    result = chain_run(setup, "reference", REFERENCE_GHZ * 1e9, REFERENCE, RELEASE)
    seconds += result.seconds
    in_edges = source_edges(result, vdd)
    if in_edges is None:
        raise SimulationError(f"the clock source does not swing at {REFERENCE_GHZ:g} GHz")
    counted = count(result, REFERENCE, vdd, in_edges)
    print(f"{REFERENCE_GHZ:6.2f} GHz  {'pass' if counted.wrong == 0 else 'FAIL'}  {counted.detail()}  "
          f"({result.seconds:.0f} s, largest step {1e12 * result.max_step:g} ps)")
    if counted.wrong:
        print("fmax_ghz = 0")
        return 1
    early, late = logic_delay(result, counted, vdd)
    counts, fb_peak = reset_check(result, vdd, in_edges)
    reset_errors = int(np.sum(counts != 4)) + int(fb_peak > 0.1 * vdd)
    print(f"  k changes {1e12 * early:.0f} to {1e12 * late:.0f} ps after fb, first fb edge "
          f"{first_period(result, counted, vdd)} input cycles after rst falls")
    print(f"  rst high, k = 7: input cycles per pclk period {sorted(set(counts.tolist()))}, "
          f"fb peak {1e3 * fb_peak:.0f} mV")
    print(f"fb_delay_ps = {1e12 * fb_delay(result, counted, vdd):.1f}")
    print(f"fb_rise_ps = {1e12 * fb_rise(result, counted, vdd):.1f}")
    print(f"power_uw = {1e6 * power(result, counted, vdd):.1f}")
    print(f"reset_errors = {reset_errors}")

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

    passed, bounded = sweep(SWEEP[setup.corner], trial, REFERENCE_GHZ)
    fmax_line("fmax_ghz", passed, bounded)

    # the ring itself at its top
    ring_errors = 0
    if not setup.ring:
        print("note: vco or buf missing from the netlist, so the ring top and headroom are not measured")
        ring_errors = 1
    else:
        top, counted, spent, result = ring_check(setup)
        seconds += spent
        ring_errors = counted.wrong
        print(f"ring at its top drives the chain: {'pass' if counted.wrong == 0 else 'FAIL'}  "
              f"{counted.detail()}  ({spent:.0f} s)")
        if counted.wrong == 0:
            print(f"  fb delay from the ring's own edge {1e12 * fb_delay(result, counted, vdd):.1f} ps")
        print(f"ring_top_ghz = {top / 1e9:.2f}")
        print(f"headroom_pct = {100 * (passed * 1e9 / top - 1):.1f}")
        print(f"ring_errors = {ring_errors}")
    print(f"cpu_s = {seconds:.0f}")
    return 1 if reset_errors or ring_errors or passed is None else 0


def transitions_mode(setup):
    vdd = setup.vdd
    sequence = transitions()
    result = chain_run(setup, "transitions", TRANSITION_GHZ * 1e9, sequence, QUICK_RELEASE)
    in_edges = source_edges(result, vdd)
    if in_edges is None:
        raise SimulationError(f"the clock source does not swing at {TRANSITION_GHZ:g} GHz")
    counted = count(result, sequence, vdd, in_edges)
    early, late = logic_delay(result, counted, vdd)
    print(f"{TRANSITION_GHZ:g} GHz, {counted.counts.size} periods, k changes {1e12 * early:.0f} to "
          f"{1e12 * late:.0f} ps after fb ({result.seconds:.0f} s, largest step "
          f"{1e12 * result.max_step:g} ps)")
    print(f"  {counted.detail()}")
    print(f"transition_errors = {counted.wrong}")
    print(f"cpu_s = {result.seconds:.0f}")
    return 1 if counted.wrong else 0


def blocks_mode(setup):
    """div2 and presc alone at each modulus: input cycles per q and per out period."""
    vdd = setup.vdd
    seconds = 0.0
    verdicts = {}

    def run_block(ghz, modulus):
        nonlocal seconds
        frequency = ghz * 1e9
        stop = RAMP + (12 + 8 * modulus * 2) / frequency

        def make_deck(max_step):
            return block_deck(setup.includes, frequency, modulus, stop, max_step)

        result = simulate(setup, f"block_{ghz:g}ghz_{modulus}", frequency, make_deck)
        seconds += result.seconds
        in_edges = source_edges(result, vdd)
        if in_edges is None:
            return None, None
        settled = RAMP + 8 / frequency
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

    div2_fmax, div2_bounded = sweep(SWEEP[setup.corner], div2_trial)
    presc_fmax, presc_bounded = sweep(SWEEP[setup.corner], presc_trial)
    for ghz in sorted(verdicts):
        shown = " ".join(f"/{modulus}: q {'ok' if q else 'wrong'}, out {'ok' if out else 'wrong'}"
                         if q is not None else f"/{modulus}: no swing"
                         for modulus, (q, out) in zip((2, 3, 4), verdicts[ghz]))
        print(f"{ghz:6.2f} GHz  {shown}")
    fmax_line("div2_fmax_ghz", div2_fmax, div2_bounded)
    fmax_line("presc_fmax_ghz", presc_fmax, presc_bounded)
    print(f"cpu_s = {seconds:.0f}")
    return 0 if div2_fmax and presc_fmax else 1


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
        found = [ROOT / "blocks" / f"{block}.spice" for block in BLOCKS + RING_BLOCKS]
        netlist.write_text("".join(path.read_text() for path in found if path.is_file()))
        header = folder / "header.spice"
        header.write_text(hand_header(name))
        source = "schematic netlists, header from the PDK models"
    else:
        corner = Corner.from_environment()
        name, vdd, folder = corner.name, corner.vdd, corner.folder
        header, netlist = corner.header, corner.netlist
        source = "schematic netlists, signoff header"
    text = Path(netlist).read_text().lower()
    ring = all(f".subckt {block} " in text for block in RING_BLOCKS)
    return Setup(name, vdd, Path(folder), f".include {header}\n.include {netlist}\n", source, ring)


def main():
    parser = argparse.ArgumentParser(description="divider chain bench")
    parser.add_argument("--corner", choices=sorted(HAND_CORNERS), help="run by hand at this corner")
    parser.add_argument("--folder", default="build/div", help="run folder when run by hand")
    parser.add_argument("--transitions", action="store_true", help="the 64 k transitions instead")
    parser.add_argument("--blocks", action="store_true", help="div2 and presc alone instead")
    arguments = parser.parse_args()
    setup = prepare(arguments)
    mode = "k transitions" if arguments.transitions else "blocks" if arguments.blocks else "chain"
    print(f"divider bench, {mode}, {setup.corner} corner, {setup.source}")
    if arguments.transitions:
        return transitions_mode(setup)
    if arguments.blocks:
        return blocks_mode(setup)
    return chain_mode(setup)


if __name__ == "__main__":
    sys.exit(main())
