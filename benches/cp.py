# ============================================================================
# cp.py    pump mismatch over seeds and gain near zero phase error
# ============================================================================

import resource
import sys
from pathlib import Path

import numpy as np

from sim import charge, pump
from sim.measure import MeasurementError
from sim.spice import OPTIONS, Corner, SimulationError, run

SEEDS        = range(1, 31)
GAIN_CODE    = 10
PERIOD       = 4e-9
EDGE         = 20e-12
PHASES_PS    = (-50, -30, -20, -10, -5, -3, -1, 0, 1, 3, 5, 10, 20, 30, 50)
REPEATS      = 2          # cycles a phase error, the last one measured
POWER_UP     = 300e-9     # s, supply ramp and bias start-up of the saved state
RELEASE      = 1e-9       # s, rst falls
FIRST_EDGE   = 3e-9       # s, first ref edge
GAIN_STEP    = 20e-12     # s, maximum step of the charge run
WIRE         = "1f"       # load of each driven bench net
DRIVEN       = ("ref", "fb", "rst", "en", "icp4", "icp3", "icp2", "icp1", "icp0")


# ----------------------------------------------------------------------------
# Mismatch seeds
# ----------------------------------------------------------------------------

def seed_header(corner, netlist, seed, folder):
    """The corner's header with a copy of the netlist carrying this seed's offsets."""
    text, count = pump.mismatched(netlist, seed)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"cells_seed{seed}.spice"
    copy.write_text(f"* {corner.netlist.name} with delvtrand from seed {seed}\n" + text)
    return f".include {corner.header}\n.include {copy}\n.options {OPTIONS}\n", count


def mismatch(corner, netlist, folder):
    shares = {code: [] for code in pump.CODES}
    for seed in SEEDS:
        header, count = seed_header(corner, netlist, seed, folder)
        results = pump.measure(header, corner.vdd, pump.CODES, pump.WINDOW, folder, f"seed{seed}")
        row = []
        for code, (up, down) in results.items():
            share = pump.seed_mismatch_pct(up, down)
            shares[code].append(share)
            row.append(f"code {code:2d} {share:+.3f} %")
        print(f"seed {seed:2d} ({count} devices offset): " + ", ".join(row), flush=True)
    figures = {code: pump.spread_pct(values) for code, values in shares.items()}
    for code, values in shares.items():
        values = np.array(values)
        print(f"code {code:2d}: mean {values.mean():+.3f} %, sigma {values.std(ddof=1):.3f} %, "
              f"|mean| + 3 sigma {figures[code]:.3f} %")
    return figures


# ----------------------------------------------------------------------------
# Charge against phase error
# ----------------------------------------------------------------------------

def clock(name, edges):
    """Rising edges at the listed times, 50 % duty, 20 ps ramps, through one inverter."""
    if not edges:
        return f"v{name} {name}_in 0 {{vdd}}\n" + pump.driver(name, fins=2)
    points = ["0 {vdd}"]
    for edge in edges:
        points += [f"{edge:.6e} {{vdd}}", f"{edge + EDGE:.6e} 0",
                   f"{edge + PERIOD / 2:.6e} 0", f"{edge + PERIOD / 2 + EDGE:.6e} {{vdd}}"]
    return f"v{name} {name}_in 0 pwl({' '.join(points)})\n" + pump.driver(name, fins=2)


def charge_deck(corner, title, supply, rst, ref, fb, analysis):
    """PFD, pump and bias with drivers on every input, output held at 0.35 V."""
    pins = pump.levels(GAIN_CODE, False, False)
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}", f".options {OPTIONS}",
             f"vsup vdd 0 {supply}"]
    for node in ("en", "icp4", "icp3", "icp2", "icp1", "icp0"):
        lines += [f"v{node} {node}_in 0 {{vdd*{1 - pins[node]}}}", pump.driver(node).rstrip()]
    lines += [f"vrst rst_in 0 {rst}", pump.driver("rst").rstrip(), clock("ref", ref).rstrip(),
              clock("fb", fb).rstrip()]
    # Each driven net gets the wire to its source: a bare driver output into
    # one input inverter is a sub-picosecond node, on which the step fails.
    lines += [f"cwire{node} {node} 0 {{{WIRE}*cscale}}" for node in DRIVEN]
    lines += ["xpfd vdd 0 rst ref fb up upb dn dnb near pfd", pump.BIAS, "vdac vdd iref_dac 0", pump.PUMP,
              f"vout out 0 {pump.MIDDLE}", *analysis, ".end", ""]
    return "\n".join(lines)


def gain_near_zero(corner, folder):
    # Saved state: a supply ramp from zero with the PFD held in reset. Its
    # node voltages are held while the charge run finds its own starting
    # point, so the model's internal nodes, which .ic cannot reach, start
    # consistent too.
    deck = charge_deck(corner, "charge run start: power-up with rst high, transistor run",
                       "pwl(0 0 100n {vdd})", "0", [], [],
                       [".control", "set filetype=ascii", f"tran 1n {POWER_UP:.3e} uic", "write start.raw", ".endc"])
    run(deck, folder, "start")
    start = pump.initial_conditions(pump.read_raw(folder / "start.raw"))

    phases = [ps * 1e-12 for ps in PHASES_PS for _ in range(REPEATS)]
    ref = [FIRST_EDGE + cycle * PERIOD for cycle in range(len(phases))]
    fb = [edge + phase for edge, phase in zip(ref, phases)]
    stop = ref[-1] + PERIOD * 3 / 4
    release = f"pwl(0 0 {RELEASE:.6e} 0 {RELEASE + EDGE:.6e} {{vdd}})"
    deck = charge_deck(corner, "charge against phase error: pfd, pump and bias, transistor run", "{vdd}",
                       release, ref, fb,
                       [start, ".control", f"tran 1p {stop:.6e} 0 {GAIN_STEP:.1e}", "set wr_singlescale",
                        "wrdata gain.txt i(vout)", ".endc"])
    run(deck, folder, "gain")
    table = np.loadtxt(folder / "gain.txt", ndmin=2)
    if table.ndim != 2 or table.shape[1] != 2:
        raise SimulationError(f"{folder / 'gain.txt'} is not a two-column waveform")
    time, current = table[:, 0], table[:, 1]
    measured, charges = [], []
    for cycle in range(REPEATS - 1, len(phases), REPEATS):
        start_time = ref[cycle] - PERIOD / 4
        measured.append(phases[cycle])
        charges.append(charge.cycle_charge(time, current, start_time, start_time + PERIOD))
    for phase, amount in zip(measured, charges):
        print(f"phase {phase * 1e12:+6.1f} ps   charge {amount * 1e15:+9.4f} fC")
    return charge.gain_near_zero_pct(np.array(measured), np.array(charges))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    try:
        corner = Corner.from_environment()
        netlist = corner.netlist.read_text()
        folder = corner.folder / "cp_runs"
        print(f"cp bench at the {corner.name} corner, schematic transistor runs in {folder}")
        print(f"mismatch: seeds {SEEDS.start} to {SEEDS.stop - 1}, delvtrand on every device of "
              f"{corner.netlist.name} drawn in netlist order from numpy's default generator, sigma "
              f"{pump.SIGMA_ONE_FIN * 1e3:.0f} mV over the square root of nfin times m; "
              "the pfd is not instantiated in these DC runs, whose logic inputs are held by DC sources")
        figures = mismatch(corner, netlist, folder)
        code, worst = pump.worst_code(figures)
        gain = gain_near_zero(corner, folder)
    except (SimulationError, MeasurementError, ValueError, OSError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f} s, Python and ngspice")
    print(f"worst code {code}")
    for each, value in figures.items():
        print(f"mismatch_code{each}_pct = {value:.4f}")
    print(f"mismatch_pct = {worst:.4f}")
    print(f"gain_near_zero_pct = {gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
