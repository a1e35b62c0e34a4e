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

# Input frequencies (GHz) tried in turn until one fails; the gap below the
# failure is then halved down to SWEEP_STEP
SWEEP = {
    "typical": (6, 11, 13, 15, 17, 19),
    "slow":    (6, 8, 10, 12, 14),
    "fast":    (6, 12, 14, 16, 18, 20, 22),
}
SWEEP_STEP = 0.5

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

RAMP          = 100e-12  # supply ramp; the dynamic nodes have no operating point
EDGE          = 12e-12   # source rise and fall
SOURCE_OHMS   = 1000     # source impedance, with SOURCE_FARADS at its far end
SOURCE_FARADS = 2e-15
LOGIC_FARADS  = 190e-15  # with SOURCE_OHMS, puts k about 150 ps after each fb edge
SETTLE        = 8        # input cycles before the reset checks start
RELEASE       = 28       # input cycles of rst in the reference run, then rst falls
QUICK_RELEASE = 4        # the same in the sweep runs
MAX_STEPS     = (3e-12, 2e-12, 1e-12)  # tried in turn; see simulate()
REFERENCE_GHZ = 6.0      # rate of the fb delay, power and reset figures

# In the reference run k = 7 stands through reset and the first period, then
# every other value follows; the sweep runs start from the shortest period
REFERENCE = [7, 0, 1, 2, 3, 4, 5, 6]
SWEEP_WORDS = [0, 1, 2, 3, 4, 5, 6, 7]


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


def step(x):
    return f"0.5*(1+tanh(({x})/0.05))"


def sequence_level(sequence, bit):
    """0 to 1 level of one k bit as a function of the fb edge count v(edges)."""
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


def chain_deck(includes, frequency, sequence, stop, release_cycles, max_step):
    period = 1 / frequency
    start = RAMP + period / 4
    release = start + release_cycles * period
    lines = [
        "divider chain bench",
        "* ============================================================================",
        "* div.py deck    divider chain fed from a real clock source",
        "* ============================================================================",
        includes,
        ".subckt bench_inverter a y vdd vss fins=2",
        "Np y a vdd vdd pmos_lvt nfin={fins}",
        "Nn y a vss vss nmos_lvt nfin={fins}",
        ".ends",
        "",
        "* supplies",
        f"Vdd vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        f"Vdiv vdd_div 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "",
        "* ring stand-in: pulse source, its impedance and two inverters; buf's input as load",
        f"Vclk clk_src 0 pulse(0 {{vdd}} {start:.6e} {EDGE:.3e} {EDGE:.3e} "
        f"{period / 2 - EDGE:.6e} {period:.6e})",
        f"Rclk clk_src clk_in {SOURCE_OHMS}",
        f"Cclk clk_in 0 {SOURCE_FARADS:.3e}",
        "Xclk1 clk_in clk_mid vdd 0 bench_inverter fins=2",
        "Xclk2 clk_mid ring vdd 0 bench_inverter fins=4",
        "Cring ring 0 {cwire}",
        "Xbuf ring buf_in vdd 0 bench_inverter fins=4",
        "",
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
        "* next stages: band-search counter on pclk, PFD input on fb",
        "Xpclk_load pclk pclk_load vdd 0 bench_inverter fins=2",
        "Xfb_load fb fb_load vdd 0 bench_inverter fins=2",
        "Cpclk pclk 0 {cwire}",
        "Cfb fb 0 {cwire}",
        "",
        "* reset through its source impedance and two inverters",
        f"Vrst rst_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)",
        f"Rrst rst_src rst_r {SOURCE_OHMS}",
        f"Crst rst_r 0 {SOURCE_FARADS:.3e}",
        "Xrst1 rst_r rst_b vdd 0 bench_inverter fins=1",
        "Xrst2 rst_b rst vdd 0 bench_inverter fins=1",
        "",
        "* modulator stand-in: a master-slave counter of fb rising edges, v(edges);",
        "* k follows the count through an RC delay and two inverters",
        f"Bhigh high 0 V = (time > {release:.6e}) * 0.5 * (1 + tanh((v(fb) - {{0.5*vdd}}) / 0.05))",
        "Bmaster 0 edges I = 0.05 * v(high) * (floor(v(slave) + 0.5) + 1 - v(edges))",
        "Bslave 0 slave I = 0.05 * (1 - v(high)) * (v(edges) - v(slave))",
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
    lines += [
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
    return "\n".join(lines) + "\n", release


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


def simulate(includes, folder, name, frequency, sequence, release_cycles):
    """One chain run; a step too small for the solver is retried with a smaller largest step.

    The ASAP7 models now and then fail to converge on a fast edge taken with a
    3 ps step, and which edge depends on the device order, so the step is
    halved rather than fixed at 1 ps for every run.
    """
    cycles = RAMP * frequency + release_cycles + 14 + 2 * sum(8 + k for k in [sequence[0]] + sequence)
    seconds = 0.0
    for max_step in MAX_STEPS:
        deck, release = chain_deck(includes, frequency, sequence, cycles / frequency,
                                   release_cycles, max_step)
        before = os.times()
        try:
            run(deck, Path(folder) / name, name)
            failure = None
        except SimulationError as error:
            failure = error
        after = os.times()
        seconds += after.children_user - before.children_user + after.children_system - before.children_system
        if failure is None:
            break
        if "Timestep too small" not in str(failure) or max_step == MAX_STEPS[-1]:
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


@dataclass
class Counts:
    counts:   np.ndarray
    wanted:   np.ndarray
    fb_edges: np.ndarray
    in_edges: np.ndarray

    @property
    def wrong(self):
        return int(np.sum(self.counts != self.wanted)) + int(self.wanted.size - self.counts.size)

    def detail(self):
        shown = [f"{c}" if c == w else f"{c}!={w}" for c, w in zip(self.counts, self.wanted)]
        missing = self.wanted.size - self.counts.size
        return " ".join(shown + ([f"{missing} periods missing"] if missing else []))


def count(result, sequence, vdd):
    """Input edges in each fb period from the first fb edge, against 2 (8 + k) for the k in force."""
    time = result.time
    in_edges = divider.edges(time, result["v(ring)"], vdd, name="ring")
    fb_edges = divider.edges(time, result["v(fb)"], vdd, name="fb")
    fb_edges = fb_edges[fb_edges > result.release][:len(sequence) + 1]
    wanted = divider.division(sequence)
    if fb_edges.size < 2:
        return Counts(np.array([], dtype=int), wanted, fb_edges, in_edges)

    # the k in force from fb edge i was set before edge i
    before = np.concatenate(([result.release], fb_edges[:-1]))
    bits = [result["v(k2)"], result["v(k1)"], result["v(k0)"]]
    k_words = divider.words(time, bits, (before + fb_edges) / 2, vdd, ["k2", "k1", "k0"])
    counts, k_wanted = divider.check_periods(in_edges, fb_edges, k_words, skip=0)
    if list(k_wanted) != list(wanted[:k_wanted.size]):
        # the stand-in counts fb edges of its own, so a garbled fb also garbles k
        counts = np.full(k_wanted.size, -1)
    return Counts(counts, wanted, fb_edges, in_edges)


def logic_delay(result, counted, vdd):
    """fb rising edge to each later k change, min and max."""
    changes = []
    for name in ("v(k2)", "v(k1)", "v(k0)"):
        for direction in ("rising", "falling"):
            changes.extend(divider.edges(result.time, result[name], vdd, direction, name))
    changes = np.array([t for t in changes if t > counted.fb_edges[0]])
    delays = [t - counted.fb_edges[counted.fb_edges < t][-1] for t in changes]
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
    """Chain supply power over the whole counted periods."""
    window = (result.time >= counted.fb_edges[0]) & (result.time <= counted.fb_edges[-1])
    t, current = result.time[window], -result["i(vdiv)"][window]
    return vdd * float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def reset_check(result, vdd):
    """While rst is high: input edges per pclk period, and the highest fb level."""
    period = 1 / result.frequency
    start = result.release - (RELEASE - SETTLE) * period
    pclk_edges = divider.edges(result.time, result["v(pclk)"], vdd, name="pclk")
    pclk_edges = pclk_edges[(pclk_edges > start) & (pclk_edges < result.release)]
    in_edges = divider.edges(result.time, result["v(ring)"], vdd, name="ring")
    counts = divider.counts_between(in_edges, pclk_edges)
    window = (result.time > start) & (result.time < result.release)
    return counts, float(np.max(result["v(fb)"][window]))


def first_period(result, counted, vdd):
    """Input edges from rst falling at pcount to the first fb edge."""
    falls = divider.edges(result.time, result["v(rst)"], vdd, "falling", "rst")
    return int(np.sum((counted.in_edges > falls[-1]) & (counted.in_edges < counted.fb_edges[0])))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def setup(arguments):
    if arguments.corner:
        name = arguments.corner
        vdd = HAND_CORNERS[name].vdd
        folder = Path(arguments.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "dividers.spice"
        netlist.write_text("".join((ROOT / "blocks" / f"{block}.spice").read_text() for block in BLOCKS))
        header = folder / "header.spice"
        header.write_text(hand_header(name))
        source = "schematic netlists, header from the PDK models"
    else:
        corner = Corner.from_environment()
        name, vdd, folder = corner.name, corner.vdd, corner.folder
        header, netlist = corner.header, corner.netlist
        source = "schematic netlists, signoff header"
    return name, vdd, folder, f".include {header}\n.include {netlist}\n", source


def main():
    parser = argparse.ArgumentParser(description="divider chain bench")
    parser.add_argument("--corner", choices=sorted(HAND_CORNERS), help="run by hand at this corner")
    parser.add_argument("--folder", default="build/div", help="run folder when run by hand")
    parser.add_argument("--transitions", action="store_true", help="the 64 k transitions instead")
    parser.add_argument("--at", type=float, nargs="+", help="input frequencies (GHz) instead of the sweep")
    arguments = parser.parse_args()
    name, vdd, folder, includes, source = setup(arguments)
    print(f"divider chain bench, {name} corner, {source}")
    seconds = 0.0

    if arguments.transitions:
        sequence = transitions()
        ghz = arguments.at[0] if arguments.at else REFERENCE_GHZ
        result = simulate(includes, folder, "transitions", ghz * 1e9, sequence, QUICK_RELEASE)
        counted = count(result, sequence, vdd)
        early, late = logic_delay(result, counted, vdd)
        print(f"{ghz:g} GHz, {counted.counts.size} periods, k changes {1e12 * early:.0f} to "
              f"{1e12 * late:.0f} ps after fb, largest step {1e12 * result.max_step:g} ps, "
              f"{result.seconds:.0f} s")
        print(f"  {counted.detail()}")
        print(f"transition_errors = {counted.wrong}")
        print(f"cpu_s = {result.seconds:.0f}")
        return 1 if counted.wrong else 0

    # reference run: every k, reset, fb delay and power
    result = simulate(includes, folder, "reference", REFERENCE_GHZ * 1e9, REFERENCE, RELEASE)
    seconds += result.seconds
    counted = count(result, REFERENCE, vdd)
    print(f"{REFERENCE_GHZ:6.2f} GHz  {'pass' if counted.wrong == 0 else 'FAIL'}  {counted.detail()}  "
          f"({result.seconds:.0f} s, largest step {1e12 * result.max_step:g} ps)")
    if counted.wrong:
        print("fmax_ghz = 0")
        return 1
    early, late = logic_delay(result, counted, vdd)
    counts, fb_peak = reset_check(result, vdd)
    reset_errors = int(np.sum(counts != 4)) + int(fb_peak > 0.1 * vdd)
    print(f"  k changes {1e12 * early:.0f} to {1e12 * late:.0f} ps after fb, first fb edge "
          f"{first_period(result, counted, vdd)} input cycles after rst falls")
    print(f"  reset: input cycles per pclk period {sorted(set(counts.tolist()))} with k = 7, "
          f"fb peak {1e3 * fb_peak:.0f} mV")
    print(f"fb_delay_ps = {1e12 * fb_delay(result, counted, vdd):.1f}")
    print(f"fb_rise_ps = {1e12 * fb_rise(result, counted, vdd):.1f}")
    print(f"power_uw = {1e6 * power(result, counted, vdd):.1f}")
    print(f"reset_errors = {reset_errors}")

    # every k at each input frequency, rising until one fails, then halving the gap
    def trial(ghz):
        result = simulate(includes, folder, f"count_{ghz:g}ghz", ghz * 1e9, SWEEP_WORDS, QUICK_RELEASE)
        counted = count(result, SWEEP_WORDS, vdd)
        print(f"{ghz:6.2f} GHz  {'pass' if counted.wrong == 0 else 'FAIL'}  {counted.detail()}  "
              f"({result.seconds:.0f} s, largest step {1e12 * result.max_step:g} ps)")
        return result.seconds, counted.wrong == 0

    passed, failed = REFERENCE_GHZ, None
    for ghz in arguments.at or SWEEP[name]:
        spent, good = trial(ghz)
        seconds += spent
        if not good:
            failed = ghz
            break
        passed = ghz
    while failed is not None and failed - passed > SWEEP_STEP:
        middle = round((passed + failed) / 2 / SWEEP_STEP) * SWEEP_STEP
        spent, good = trial(middle)
        seconds += spent
        passed, failed = (middle, failed) if good else (passed, middle)
    print(f"fmax_ghz = {passed:g}")
    if failed is None:
        print(f"note: no listed frequency failed, so {passed:g} GHz is a lower bound")
    print(f"cpu_s = {seconds:.0f}")
    return 1 if reset_errors else 0


if __name__ == "__main__":
    sys.exit(main())
