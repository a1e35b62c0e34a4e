# ============================================================================
# cp.py    pump mismatch, gain near zero, enable and disabled figures
# ============================================================================

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sim import blockruns, charge, enable, pump
from sim.measure import MeasurementError
from sim.spice import OPTIONS, Corner, SimulationError, includes

SEEDS        = range(1, 31)
GAIN_CODE    = 10
PHASES_PS    = (-50, -20, -10, -5, -3, 0, 3, 5, 10, 20, 50)
NEAR         = 5e-12      # s, the slope near zero is taken within this
# s, time marks of the gain runs (sim.blockruns.time_marks), checked at half;
# at 2.5 ps the charge at -5 ps moved by 0.61 % (slow) and 0.82 % (typical)
GAIN_STEP    = 1.25e-12
SEED_PROCESSES = 2        # seeds run side by side, each taking a core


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


def one_seed(corner, netlist, folder, seed):
    header, count = seed_header(corner, netlist, seed, folder)
    return count, pump.measure(header, corner.vdd, pump.CODES, pump.WINDOW, folder, f"seed{seed}")


def mismatch(corner, netlist, folder):
    shares = {code: [] for code in pump.CODES}
    with ThreadPoolExecutor(max_workers=SEED_PROCESSES) as pool:
        runs = list(pool.map(lambda seed: one_seed(corner, netlist, folder, seed), SEEDS))
    for seed, (count, results) in zip(SEEDS, runs):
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

def gain_figures(errors, charges, near):
    """The law figures of the check points, and their own gain near zero."""
    found = blockruns.law_figures(errors, charges, near)
    points, values = blockruns.check_charges(errors, charges, near)
    ratio = charge.gain_near_zero_pct(points, values, near, points[-1])
    found["gain near zero of the check points"] = (ratio, abs(ratio))
    return found


def gain_near_zero(corner, folder):
    """Slope within 5 ps over the slope within 50 ps, in percent, and the runs' CPU seconds.

    One cycle at each phase error after a lead-in, as the model bench's
    charge law is run, at a step checked by halving it on -50, -5, 0, +5
    and +50 ps, and halved once more where that check fails."""
    phases = [ps * 1e-12 for ps in PHASES_PS]
    errors, charges, _, cpu, step = blockruns.charge_law(corner, folder, "gain", GAIN_CODE, phases, NEAR,
                                                         pump.MIDDLE, GAIN_STEP, figures=gain_figures)
    print(f"gain runs at {step * 1e12:g} ps time marks, checked at {step * 0.5e12:g} ps")
    for phase, amount in zip(errors, charges):
        print(f"phase {phase * 1e12:+6.1f} ps   charge {amount * 1e15:+9.4f} fC")
    return charge.gain_near_zero_pct(errors, charges), sum(cpu.values())


# ----------------------------------------------------------------------------
# Enable and disabled figures
# ----------------------------------------------------------------------------

def enable_figures(corner, folder):
    """(worse |replica error| in V, worst |disabled leak| in A, cpu seconds)."""
    header = includes(corner)
    errors, replica_cpu = enable.replica_errors(header, corner.vdd, folder / "enable")
    for code, (full, half) in errors.items():
        print(f"replica minus output {enable.RELEASE_WAIT * 1e9:g} ns after en rises, code {code:2d}: "
              f"{full * 1e3:+.4f} mV at a {enable.REPLICA_STEP * 1e12:g} ps step, "
              f"{half * 1e3:+.4f} mV at {enable.REPLICA_STEP * 0.5e12:g} ps")
    leak, table, leak_cpu = enable.disabled_leak(header, corner.vdd, folder / "disabled")
    for (up, down), currents in table.items():
        print(f"en low, code {enable.LEAK_CODE}, up {'on' if up else 'off'}, dn {'on' if down else 'off'}: "
              + ", ".join(f"{current * 1e9:+.3f} nA at {volts:g} V"
                          for volts, current in zip(enable.LEAK_WINDOW, currents)))
    worse = enable.worst_magnitude([full for full, _ in errors.values()])
    return worse, leak, replica_cpu + leak_cpu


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

        # the gain and enable runs go beside the seeds, every run taking a core
        with ThreadPoolExecutor(max_workers=2) as pool:
            gain_run = pool.submit(gain_near_zero, corner, folder / "gain")
            enable_run = pool.submit(enable_figures, corner, folder)
            figures = mismatch(corner, netlist, folder)
            gain, gain_cpu = gain_run.result()
            replica, leak, enable_cpu = enable_run.result()
        code, worst = pump.worst_code(figures)
    except (SimulationError, MeasurementError, ValueError, OSError) as error:
        print(f"cp bench failed: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f} s, Python and ngspice, "
          f"{gain_cpu:.0f} s of it in the gain runs and {enable_cpu:.0f} s in the enable and disabled runs")
    print(f"worst code {code}")
    for each, value in figures.items():
        print(f"mismatch_code{each}_pct = {value:.4f}")
    print(f"mismatch_pct = {worst:.4f}")
    print(f"gain_near_zero_pct = {gain:.3f}")
    print(f"replica_error_mv = {replica * 1e3:.4f}")
    print(f"disabled_leak_na = {leak * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
