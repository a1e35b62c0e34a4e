# ============================================================================
# detector.py    PFD and pump mean current against phase error
# ============================================================================

import resource
import sys

import numpy as np

from sim import cores, detector
from sim.measure import MeasurementError, edges
from sim.spice import GEAR, OPTIONS, Corner, SimulationError, includes, run

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

PERIOD      = 4e-9
EDGE        = 20e-12
RELEASE     = 0.3e-9       # s, rst driver input rises
FIRST_EDGE  = 0.5e-9       # s, first clock edge of either input
DISCARDED   = 1            # reference cycles
MEASURED    = 1            # reference cycles
HELD_OUTPUT = 0.35         # V, middle of the control window
PUMP_CODE   = 10
FINE_POINTS = 3            # a side, between its last right and first wrong point

# a 50 ps step limit stopped trap and gear alike on a step too small, so the
# limit is 10 ps; a point that trap still fails there is run again with gear,
# and then with gear at 2 ps
STEPS       = [("trap", OPTIONS, 10e-12), ("gear", GEAR, 10e-12), ("gear", GEAR, 2e-12)]

# coarse points stay off +-2.0 ns, where a flop that drops its state on the
# falling clock edge sits on its own threshold
COARSE = np.array([-3.8, -3.4, -2.9, -2.4, -1.9, -1.4, -0.9, -0.4, -0.1,
                   0.1, 0.4, 0.9, 1.4, 1.9, 2.4, 2.9, 3.4, 3.8]) * 1e-9

DRIVER = """
.subckt driver in out vdd vss
Np1 middle in vdd vdd pmos_lvt nfin=2 m=1
Nn1 middle in vss vss nmos_lvt nfin=2 m=1
Np2 out middle vdd vdd pmos_lvt nfin=3 m=1
Nn2 out middle vss vss nmos_lvt nfin=3 m=1
Cmiddle middle vss {cwire}
.ends driver

.subckt logic in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 m=1
Nn out in vss vss nmos_lvt nfin=2 m=1
.ends logic
"""

# the whole deck's operating point failed at typical and fast from a cold
# start, so a DC sweep of the supply from zero with rst high is run first and
# its last point seeds every point's operating point
SUPPLY_STEP = 5e-3         # V


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def first_edges(phase_error):
    """First rising edges of ref and fb, the earlier one at FIRST_EDGE."""
    if phase_error >= 0:
        return FIRST_EDGE, FIRST_EDGE + phase_error
    return FIRST_EDGE - phase_error, FIRST_EDGE


def window(phase_error):
    """Start of the measured reference cycles."""
    return first_edges(phase_error)[0] + DISCARDED * PERIOD


def clock(name, delay):
    return (f"V{name} {name}_source 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})\n"
            f"X{name} {name}_source {name} vdd vss driver\n"
            f"C{name} {name} vss {{cwire}}\n")


def logic(name, wave):
    """A logic output: one inverter from a source of the opposite level."""
    return (f"V{name} {name}_source 0 {wave}\n"
            f"X{name} {name}_source {name} vdd vss logic\n"
            f"C{name} {name} vss {{cwire}}\n")


def level(name, high):
    return logic(name, "0" if high else "{vdd}")


def deck(corner, phase_error, options, control, seed=""):
    reference, feedback = first_edges(phase_error)
    bits = "".join(level(f"icp{bit}", (PUMP_CODE >> bit) & 1) for bit in range(5))
    return f"""detector point {phase_error * 1e9:+.3f} ns, {corner.name} corner
{includes(corner, options)}{DRIVER}
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0

* inputs
{clock("ref", reference)}{clock("fb", feedback)}{logic("rst", f"pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {{vdd}})")}{level("en", True)}{level("frac", False)}{bits}
* blocks
Xbias vdd vss iref_cp iref_dac bias
Xcp vdd vss en frac up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp out cp
Xpfd vdd vss rst frac ref fb up upb dn dnb near pfd
Xnear near near_load vdd vss logic
Vdac vdd iref_dac 0
Vout out 0 {HELD_OUTPUT}
Cup up vss {{cwire}}
Cupb upb vss {{cwire}}
Cdn dn vss {{cwire}}
Cdnb dnb vss {{cwire}}
Cnear near vss {{cwire}}
Cnear_load near_load vss {{cwire}}
Ciref iref_cp vss {{cwire}}

* operating point with rst high
{seed}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{control}
.endc
.end
"""


def point_control(phase_error, step):
    stop = window(phase_error) + MEASURED * PERIOD + EDGE
    return f"tran 1p {stop:.6e} 0 {step:.3e}\nwrdata point.txt i(vout) v(ref) v(fb)"


def start_control(corner):
    return f"dc Vvdd 0 {corner.vdd:.6g} {SUPPLY_STEP:.3g}\nwrdata start.txt all"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def start(corner):
    """Nodesets for every net, from the last point of the supply sweep."""
    folder = corner.folder / "start"
    run(deck(corner, 0.0, OPTIONS, start_control(corner)), folder, "start")
    path = folder / "start.txt"
    names = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or abs(data[-1, 0] - corner.vdd) > 1e-6:
        raise SimulationError(f"{path} does not end at the supply of {corner.vdd} V")
    nets = [(name, value) for name, value in zip(names[1:], data[-1, 1:]) if "#" not in name]
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in nets)


def simulate(corner, seed, phase_error, index):
    """One point, with the first method and step limit that completes."""
    folder = corner.folder / f"point{index:02d}"
    for method, options, step in STEPS:
        name = f"{method}_{step * 1e12:.0f}ps"
        try:
            run(deck(corner, phase_error, options, point_control(phase_error, step), seed), folder, name)
            return folder / "point.txt", name
        except SimulationError:
            # the simulator's own message stays in the run's log, because in
            # this output it would void the sweep's later, complete runs
            print(f"# point {index:2d}  {phase_error * 1e9:+7.3f} ns  {name} stopped early, "
                  f"see {folder / (name + '.log')}")
    raise SimulationError(f"point {index} at {phase_error * 1e9:+.3f} ns failed with every method "
                          f"and step; see the logs in {folder}")


def read_point(path, phase_error, vdd):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 100:
        raise SimulationError(f"{path} does not hold the expected four columns")
    time, current, reference, feedback = data.T

    # ngspice gives the current into the source's positive node, which is
    # the current that the pump sources into the held filter node
    mean = detector.mean_current(time, current, window(phase_error), PERIOD, MEASURED)

    # both clocks must have reached the PFD with the intended phase error
    rising_ref = edges(time, reference, vdd / 2)
    rising_fb = edges(time, feedback, vdd / 2)
    if rising_ref.size < DISCARDED + MEASURED or rising_fb.size < DISCARDED + MEASURED:
        raise SimulationError(f"{path}: {rising_ref.size} ref and {rising_fb.size} fb edges")
    seen = rising_fb[0] - rising_ref[0]
    if abs(seen - phase_error) > 5e-12:
        raise SimulationError(f"{path}: phase error at the PFD {seen * 1e9:.4f} ns, "
                              f"not {phase_error * 1e9:.4f} ns")
    return mean


def sweep(corner, seed, errors, first_index, record):
    for offset, error in enumerate(errors):
        index = first_index + offset
        before = cpu()
        path, method = simulate(corner, seed, error, index)
        mean = read_point(path, error, corner.vdd)
        record[float(error)] = mean
        print(f"# point {index:2d}  {error * 1e9:+7.3f} ns  {mean * 1e6:+8.3f} uA  {method}  "
              f"{cpu() - before:6.1f} s CPU", flush=True)


def main():
    # The points run one at a time, and in the whole run of 7904ba5 the
    # benches with runs side by side took each freed core first, so the
    # typical sweep reached 16 of its points in its 15 minutes.
    cores.hurry()
    corner = Corner.from_environment()
    print(f"# detector bench, {corner.name} corner: schematic transistor run of pfd, cp and bias "
          f"from the corner's netlist, pump code {PUMP_CODE}, output held at {HELD_OUTPUT} V")
    print(f"# each point: ref and fb at 250 MHz through two inverters, rst released at "
          f"{RELEASE * 1e9:.1f} ns, mean over {MEASURED} reference cycle after {DISCARDED} discarded")
    print("# point  phase error  mean current into the filter")
    record = {}
    begin = cpu()
    seed = start(corner)
    print(f"# start: supply swept from 0 to {corner.vdd} V in DC with rst high, "
          f"{seed.count(chr(10))} nets seeded, {cpu() - begin:.1f} s CPU")
    sweep(corner, seed, COARSE, 0, record)

    errors = np.array(sorted(record))
    fine = detector.refinement(errors, [record[error] for error in errors], FINE_POINTS)
    if fine.size:
        print(f"# {fine.size} finer points near a sign change")
        sweep(corner, seed, fine, COARSE.size, record)

    errors = np.array(sorted(record))
    currents = np.array([record[error] for error in errors])
    negative, positive = detector.side_ranges(errors, currents)
    total = cpu() - begin
    print(f"# {errors.size} points, {total:.1f} s CPU in ngspice")
    print(f"range_fb_leading_ns = {negative * 1e9:.4f}")
    print(f"range_ref_leading_ns = {positive * 1e9:.4f}")
    print(f"range_ns = {min(negative, positive) * 1e9:.4f}")
    near = np.abs(errors) < 1e-9
    print(f"gain_ua_per_ns = {np.polyfit(errors[near], currents[near], 1)[0] * 1e-3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
