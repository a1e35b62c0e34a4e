# ============================================================================
# pump_check.py    quick checks of the PFD, pump and filter
# ============================================================================
"""Transistor checks of pfd, cp and lpf at one corner.

Run from the project root as `python3 -m benches.pump_check CHECK --corner typical`
with CHECK one of currents, pfd, mismatch, filter or all. Figures are printed as
`name = value` lines. These are development checks, not the sign-off bench.
"""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import charge, pump
from sim.measure import MeasurementError, edges
from sim.spice import SimulationError, run

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "pump"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class HandCorner:
    models: str
    vdd:    float
    temp:   float
    rscale: float
    cscale: float


CORNERS = {
    "typical": HandCorner("7nm_TT.pm", 0.700,  25, 1.0, 1.00),
    "slow":    HandCorner("7nm_SS.pm", 0.665, 105, 1.2, 1.15),
    "fast":    HandCorner("7nm_FF.pm", 0.735, -40, 0.8, 0.85),
}
CWIRE = 0.15e-15


def header(name):
    corner = CORNERS[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is unset")
    # The preset switches and trim gates settle to a drain-source voltage of
    # zero across wide parallel devices, where the models' current carries
    # noise above the default abstol of 1 pA, and the slow corner then stops
    # on a step too small. abstol = 0.1 nA is far below every figure here.
    return "\n".join([
        f"* {name} corner, written by benches/pump_check.py",
        f".include {Path(pdk) / 'asap7/models/ngspice' / corner.models}",
        f".param vdd={corner.vdd} rscale={corner.rscale} cscale={corner.cscale} cwire={CWIRE}",
        f".temp {corner.temp}",
        ".options method=trap abstol=1e-10 itl1=1000",
        ""])


def includes(*blocks):
    lines = []
    for block in blocks:
        path = ROOT / "blocks" / f"{block}.spice"
        if not path.is_file():
            raise SimulationError(f"missing {path}; run make {path.relative_to(ROOT)}")
        lines.append(f".include {path}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

PERIOD = 4e-9
EDGE = 15e-12
FIRST_EDGE = 1e-9
IREF = 10e-6
WINDOW = (0.2, 0.35, 0.5)
CODES = (0, 10, 31)
NOMINAL_CODE = 10


def pump_current(code):
    return 2.5e-6 * (6 + code)


def driver(name, source, node, fins=2):
    """Two transistor inverters between a bench source and a block input."""
    middle = f"{node}_drive"
    return "\n".join([
        f"NB{name}p1 {middle} {source} vdd vdd pmos_lvt nfin={fins} m=1",
        f"NB{name}n1 {middle} {source} 0 0 nmos_lvt nfin={fins} m=1",
        f"NB{name}p2 {node} {middle} vdd vdd pmos_lvt nfin={fins} m=1",
        f"NB{name}n2 {node} {middle} 0 0 nmos_lvt nfin={fins} m=1"])


def level(name, node, high):
    return f"v{name} {node}_src 0 {{vdd*{int(high)}}}\n" + driver(name, f"{node}_src", node, fins=1)


def clock(name, rising):
    """A 50 % clock with one rising edge at each listed time."""
    points = ["0 0"]
    for edge in rising:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {{vdd}}",
                   f"{edge + PERIOD / 2:.6e} {{vdd}}", f"{edge + PERIOD / 2 + EDGE:.6e} 0"]
    return f"v{name} {name}_src 0 pwl({' '.join(points)})\n" + driver(name, f"{name}_src", name)


def code_levels(code):
    return "\n".join(level(f"icp{bit}", f"icp{bit}", (code >> bit) & 1) for bit in range(5))


def reference():
    # stand-in for the bias block, which sinks iref from the pump's diode
    return f"iref iref 0 {IREF}"


# ----------------------------------------------------------------------------
# Pump currents over the output window
# ----------------------------------------------------------------------------

def current_deck(corner, code, up, down, netlist=None, enable=True):
    """The pump with static switch states, its output held by a source and
    stepped across the window; the operating point is solved at each step."""
    steps = "\n".join(f"alter vout dc = {volts}\nop\nprint i(vout)" for volts in WINDOW)
    return "\n".join([
        f"* pump currents, code {code}", header(corner), netlist or includes("cp"),
        "vsup vdd 0 {vdd}", level("en", "en", enable), level("frac", "frac", 0), level("up", "up", up),
        level("upb", "upb", not up),
        level("dn", "dn", down), level("dnb", "dnb", not down), code_levels(code), reference(),
        f"vout out 0 {WINDOW[1]}",
        "x1 vdd 0 en frac up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref out cp",
        ".control", steps, ".endc", ".end", ""])


def read_currents(log):
    """Current from the pump into the held output, one value a step."""
    values = [float(value) for value in re.findall(r"^i\(vout\) = (\S+)", log, re.MULTILINE)]
    if len(values) != len(WINDOW):
        raise SimulationError(f"expected {len(WINDOW)} output currents, read {len(values)}")
    return np.array(values)


def check_currents(corner, folder):
    figures = {}
    for code in CODES:
        up = read_currents(timed(current_deck(corner, code, True, False), folder, f"up{code}"))
        down = -read_currents(timed(current_deck(corner, code, False, True), folder, f"down{code}"))
        mismatch = charge.mismatch_pct(up, down)
        for volts, source, sink, share in zip(WINDOW, up, down, mismatch):
            print(f"# code {code:2d}  out {volts:.2f} V  up {source * 1e6:7.3f} uA  "
                  f"down {sink * 1e6:7.3f} uA  mismatch {share:+.3f} %")
        figures[f"icp_code{code}_ua"] = float(up[1] + down[1]) / 2 * 1e6
        figures[f"mismatch_code{code}_pct"] = charge.worst(mismatch)

    # en low with both switches asked on: nothing may reach the output
    off = read_currents(timed(current_deck(corner, CODES[-1], True, True, enable=False), folder, "disabled"))
    figures["disabled_current_na"] = charge.worst(off) * 1e9
    return figures


# ----------------------------------------------------------------------------
# Random mismatch
# ----------------------------------------------------------------------------

SEEDS = 30
FIRST_SEED = 1
SANE_PCT = 20


def mismatched(netlist, seed):
    """The netlist with delvtrand on every device, each line its own draw."""
    return pump.mismatched(netlist, seed)[0]


# A seed whose operating point fails is solved again with more gmin and
# source steps; the circuit is the same, only the solver's path differs.
PATIENT = ".options gminsteps=100 srcsteps=100 itl1=5000"


def solve_seed(corner, code, netlist, seed, folder):
    deck = current_deck(corner, code, True, True, mismatched(netlist, seed))
    try:
        return read_currents(timed(deck, folder, f"seed{seed}"))
    except SimulationError as error:
        print(f"# seed {seed}: {error}; solving again with more steps", flush=True)
        deck = deck.replace(".control", PATIENT + "\n.control", 1)
        return read_currents(timed(deck, folder, f"seed{seed}_patient"))


def check_mismatch(corner, folder, code=NOMINAL_CODE, seeds=SEEDS, first=FIRST_SEED):
    """Both switches on, so the current into the held output is up minus down.

    Every seed is a fresh deck: operating points solved in one session after
    altering every device came out no faster, and a stacked device solved
    from a far starting point has read wrong here without any warning."""
    netlist = (ROOT / "blocks" / "cp.spice").read_text()
    nominal = read_currents(timed(current_deck(corner, code, True, False), folder, "nominal"))[1]
    shares, unsolved = [], []
    for seed in range(first, first + seeds):
        try:
            currents = solve_seed(corner, code, netlist, seed, folder)
        except SimulationError as error:
            print(f"# seed {seed} unsolved: {error}", flush=True)
            unsolved.append(seed)
            continue
        row = charge.net_mismatch_pct(currents, nominal)
        if np.any(np.abs(row) > SANE_PCT):
            raise SimulationError(f"seed {seed} reads over {SANE_PCT} % mismatch, which no offset here can give")
        print(f"# seed {seed:2d}  mismatch {' '.join(f'{share:+.3f}' for share in row)} %", flush=True)
        shares.append(row)
    shares = np.array(shares)
    worst = np.array([charge.worst(row) for row in shares])
    return {"mismatch_seeds": len(shares),
            "mismatch_unsolved": len(unsolved),
            "mismatch_mean_pct": float(worst.mean()),
            "mismatch_sigma_pct": float(worst.std(ddof=1)),
            "mismatch_pct": charge.mean_plus_3sigma(worst),
            "mismatch_worst_point_pct": max(charge.mean_plus_3sigma(column) for column in shares.T)}


# ----------------------------------------------------------------------------
# PFD and pump into the filter
# ----------------------------------------------------------------------------

# fb minus ref of each cycle: rst holds the first, then the dead-zone sweep,
# then long pulses for the near flag
RESET_CYCLES = 1
SWEEP_PS = (-50, -30, -10, -5, -2, 0, 2, 5, 10, 30, 50)
NEAR_PS = (300, 0, -300, 0)

# The overrun window is about 150 ps at the typical corner and moves with
# gate delay, so near is judged only where the verdict is clear at every
# corner: high after errors up to SHORT_PS, low after LONG_PS and more.
SHORT_PS = 10
LONG_PS = 300


def pfd_deck(corner, offsets, code, control):
    count = len(offsets)
    ref_edges = [FIRST_EDGE + cycle * PERIOD for cycle in range(count + 1)]
    fb_edges = [FIRST_EDGE + cycle * PERIOD + offset for cycle, offset in enumerate(offsets)]
    release = FIRST_EDGE + RESET_CYCLES * PERIOD - PERIOD / 4
    stop = ref_edges[-1] + PERIOD / 4
    return "\n".join([
        "* pfd, pump and filter", header(corner), includes("pfd", "cp", "lpf"),
        "vsup vdd 0 {vdd}", clock("ref", ref_edges), clock("fb", fb_edges),
        f"vrst rst_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)",
        driver("rst", "rst_src", "rst", fins=1),
        level("en", "en", 1), level("frac", "frac", 0), code_levels(code), level("preset", "preset", 0),
        level("presetb", "presetb", 1), f"vset vset 0 {control}", reference(),
        "xp vdd 0 rst frac ref fb up upb dn dnb near pfd",
        "xc vdd 0 en frac up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref pump cp",
        "vsense pump in 0",
        "xl vdd 0 in control preset presetb vset lpf",
        f".ic v(in)={control} v(control)={control} v(xl.zero)={control}",
        f".tran 1p {stop:.6e}",
        ".control", "run", "set wr_singlescale",
        "wrdata pfd.txt i(vsense) v(ref) v(up) v(dn) v(near) v(in)",
        ".endc", ".end", ""]), ref_edges


def check_pfd(corner, folder, code=NOMINAL_CODE, control=WINDOW[1]):
    offsets = [NEAR_PS[0] * 1e-12] * RESET_CYCLES + [ps * 1e-12 for ps in SWEEP_PS + NEAR_PS]
    deck, ref_edges = pfd_deck(corner, offsets, code, control)
    timed(deck, folder, "pfd")
    data = np.loadtxt(folder / "pfd.txt")
    if data.ndim != 2 or data.shape[1] != 7:
        raise SimulationError(f"unexpected columns in {folder / 'pfd.txt'}")
    time_axis, current, ref, up, down, near = (data[:, index] for index in range(6))
    vdd = CORNERS[corner].vdd
    half = vdd / 2

    # charge per cycle, from a quarter period before the ref edge
    charges = []
    for cycle, offset in enumerate(offsets):
        start = ref_edges[cycle] - PERIOD / 4
        charges.append(charge.cycle_charge(time_axis, current, start, start + PERIOD))
    sweep = slice(RESET_CYCLES, RESET_CYCLES + len(SWEEP_PS))
    phases = np.array(offsets[sweep])
    charges = np.array(charges)
    for phase, amount in zip(phases, charges[sweep]):
        print(f"# phase {phase * 1e12:+6.1f} ps  charge {amount * 1e15:+8.3f} fC")
    gain = charge.slope(phases, charges[sweep])
    zero = charges[sweep][list(SWEEP_PS).index(0)]

    # reset pulse: overlap of up and dn in the cycles with no phase error
    aligned = [cycle for cycle, offset in enumerate(offsets) if offset == 0 and cycle >= RESET_CYCLES]
    widths = []
    for signal in (up, down):
        rises = edges(time_axis, signal, half, "rising")
        for cycle in aligned:
            mine = rises[(rises > ref_edges[cycle] - 0.2e-9) & (rises < ref_edges[cycle] + 0.5e-9)]
            falls = edges(time_axis, signal, half, "falling")
            if mine.size != 1:
                raise MeasurementError(f"no single pulse in aligned cycle {cycle}")
            widths.append(falls[falls > mine[0]][0] - mine[0])

    # rst: no pulse while it is high
    held = time_axis < ref_edges[RESET_CYCLES] - PERIOD / 4
    pulses_in_reset = int(np.any(up[held] > half) or np.any(down[held] > half))

    # near, sampled just before each ref edge, reports the cycle before last
    wrong = 0
    for cycle in range(RESET_CYCLES + 1, len(offsets)):
        error = abs(offsets[cycle]) * 1e12
        observed_low = np.interp(ref_edges[cycle + 1] - 10e-12, time_axis, near) < half
        print(f"# near after {offsets[cycle] * 1e12:+5.0f} ps: {'low' if observed_low else 'high'}")
        if error <= SHORT_PS or error >= LONG_PS:
            wrong += int(observed_low != (error >= LONG_PS))

    return {"gain_near_zero_pct": charge.gain_near_zero_pct(phases, charges[sweep]),
            "charge_slope_ua": gain * 1e6,
            "static_offset_ps": -zero / gain * 1e12,
            "reset_pulse_min_ps": min(widths) * 1e12,
            "reset_pulse_max_ps": max(widths) * 1e12,
            "pulses_in_reset": pulses_in_reset,
            "near_wrong": wrong}


# ----------------------------------------------------------------------------
# Filter preset
# ----------------------------------------------------------------------------

def check_filter(corner, folder, start=0.2, target=0.5):
    """Preset switches closed at 1 ns, vset held at target: settling of C1."""
    deck = "\n".join([
        "* filter preset", header(corner), includes("lpf"), "vsup vdd 0 {vdd}",
        level("preset", "preset", 1), level("presetb", "presetb", 0),
        f"vset vset 0 {target}", "xl vdd 0 in out preset presetb vset lpf",
        f".ic v(in)={start} v(out)={start} v(xl.zero)={start}",
        ".tran 0.1n 300n uic", ".control", "run",
        f"meas tran settle when v(xl.zero)={target - 1e-3} cross=1",
        "meas tran final find v(out) at=300n", ".endc", ".end", ""])
    log = timed(deck, folder, "filter")
    found = dict(re.findall(r"^(settle|final)\s+=\s+(\S+)", log, re.MULTILINE))
    if set(found) != {"settle", "final"}:
        raise SimulationError("filter measures missing from the log")
    return {"preset_settle_ns": float(found["settle"]) * 1e9, "preset_final_v": float(found["final"])}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

CHECKS = {"currents": check_currents, "pfd": check_pfd, "mismatch": check_mismatch,
          "filter": check_filter}


def timed(deck, folder, name):
    """One ngspice run; its single thread makes wall time its CPU time."""
    start = time.time()
    log = run(deck, folder, name)
    print(f"# run {name}: {time.time() - start:.1f} s", flush=True)
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("check", choices=sorted(CHECKS) + ["all"])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch seeds to run")
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED, help="first mismatch seed")
    arguments = parser.parse_args(argv)
    names = sorted(CHECKS) if arguments.check == "all" else [arguments.check]
    failed = False
    for name in names:
        folder = BUILD / f"{name}-{arguments.corner}"
        started = time.time()
        options = {"seeds": arguments.seeds, "first": arguments.first_seed} if name == "mismatch" else {}
        try:
            figures = CHECKS[name](arguments.corner, folder, **options)
        except (SimulationError, MeasurementError, OSError) as error:
            print(f"# {name} failed: {error}")
            failed = True
            continue
        for key, value in figures.items():
            print(f"{key} = {value:.6g}")
        # a seed that could not be solved leaves the figure short of its samples
        failed |= figures.get("mismatch_unsolved", 0) > 0
        print(f"{name}_seconds = {time.time() - started:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
