# ============================================================================
# enable.py    pump leakage while disabled and replica error at enable
# ============================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sim import pump
from sim.measure import MeasurementError, edges, vector
from sim.spice import SimulationError, read_table

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

LEAK_CODE     = 31                                     # greatest code, most switch fins
LEAK_WINDOW   = (0.2, pump.MIDDLE, 0.5)                # V, output held here
LEAK_STATES   = ((False, False), (True, False), (False, True), (True, True))

REPLICA_CODES = (31, 0)                                # greatest and least
ENABLE_AT     = 2e-9                                   # s, en driver input falls
EDGE          = 20e-12                                 # s
RELEASE_WAIT  = 152e-9                                 # s, en to the loop's release
REPLICA_STEP  = 50e-12                                 # s, maximum step, checked at half
REPLICA_HOLD  = 0.05e-3                                # V, the half step may move the error this much
WIRE          = "{1f*cscale}"                          # load of each driven bench net
PROCESSES     = 2


class StepNotConverged(SimulationError):
    """A figure moved by more than its tolerance when the step was halved."""


# ----------------------------------------------------------------------------
# Shared deck pieces
# ----------------------------------------------------------------------------

def logic_input(node, high, wave=None):
    """A logic level, or a waveform on the driver's input, through one inverter."""
    source = wave if wave is not None else ("0" if high else "{vdd}")
    return f"v{node} {node}_in 0 {source}\n" + pump.driver(node) + f"cwire{node} {node} 0 {WIRE}\n"


# ----------------------------------------------------------------------------
# Leakage while disabled
# ----------------------------------------------------------------------------

def leak_deck(header, supply, name, options=""):
    """en low at the greatest code, each switch state swept over the window."""
    step = LEAK_WINDOW[1] - LEAK_WINDOW[0]
    steps = []
    for index, (up, down) in enumerate(LEAK_STATES):
        pins = pump.levels(LEAK_CODE, up, down, enable=False)
        steps += [pump.alters(pins, supply),
                  f"dc vout {LEAK_WINDOW[0]} {LEAK_WINDOW[-1] + step / 2:.4f} {step:.4f}",
                  f"wrdata {name}_{index}.txt i(vout)"]
    first = pump.levels(LEAK_CODE, *LEAK_STATES[0], enable=False)
    return "\n".join([
        f"* {name}: pump current into the held output with en low, DC operating points, "
        "schematic transistor run", header, options,
        "vsup vdd 0 {vdd}", pump.sources(first, supply), f"vout out 0 {LEAK_WINDOW[0]}",
        "vdac vdd iref_dac 0", pump.BIAS, pump.PUMP, ".control", *steps, ".endc", ".end", ""])


def worst_magnitude(values):
    """The largest magnitude of the values."""
    return float(np.max(np.abs(vector(values, "values"))))


def disabled_leak(header, supply, folder):
    """(worst |current| in A, {(up, down): currents}, cpu seconds) with en low."""
    folder = Path(folder)
    _, cpu, name = pump.solved(lambda name, options: leak_deck(header, supply, name, options), folder, "disabled")
    table = {state: pump.read_sweep(folder / f"{name}_{index}.txt", LEAK_WINDOW)
             for index, state in enumerate(LEAK_STATES)}
    return worst_magnitude(np.concatenate(list(table.values()))), table, cpu


# ----------------------------------------------------------------------------
# Replica error at the release
# ----------------------------------------------------------------------------

def enable_deck(header, code, step, name, options=""):
    """The pump disabled at its operating point, then enabled with the PFD in reset."""
    stop = ENABLE_AT + EDGE + RELEASE_WAIT + 1e-9
    pins = pump.levels(code, False, False)
    # the driver inverts, so its input falls to raise en
    wave = f"pwl(0 {{vdd}} {ENABLE_AT:.6e} {{vdd}} {ENABLE_AT + EDGE:.6e} 0)"
    inputs = [logic_input("en", True, wave)]
    inputs += [logic_input(node, pins[node]) for node in pump.INPUTS if node != "en"]
    return "\n".join([
        f"* {name}: schematic transistor run of cp and bias, en raised at {ENABLE_AT * 1e9:g} ns, "
        f"pump code {code}, output held at {pump.MIDDLE:g} V, maximum step {step * 1e12:g} ps",
        header, options, "vsup vdd 0 {vdd}", "vdac vdd iref_dac 0", pump.BIAS, pump.PUMP,
        f"vout out 0 {pump.MIDDLE:g}", f"ciref iref_cp 0 {{cwire}}", "", "* logic inputs",
        *(text.rstrip() for text in inputs), "",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"tran {min(step, 1e-12):.3e} {stop:.6e} 0 {step:.3e}",
        f"wrdata {name}.txt v(en) v(xcp.rep) v(out)", ".endc", ".end", ""])


def replica_error(time, enable, replica, output, supply, wait=RELEASE_WAIT):
    """Replica node minus output, `wait` after en's one rising crossing of half the supply."""
    time = vector(time, "time", 2)
    replica, output = vector(replica, "replica"), vector(output, "output")
    if replica.size != time.size or output.size != time.size:
        raise MeasurementError("the replica and output records do not match the time axis")
    rises = edges(time, enable, supply / 2, "rising")
    if rises.size != 1:
        raise MeasurementError(f"en rises {rises.size} times, once expected")
    moment = rises[0] + wait
    if moment > time[-1]:
        raise MeasurementError(f"the record ends {(moment - time[-1]) * 1e9:.3f} ns before the release")
    return float(np.interp(moment, time, replica - output))


def step_holds(full, half, tolerance):
    """The figure at the full step, once its half-step value lies within tolerance of it."""
    full, half = float(full), float(half)
    if not (np.isfinite(full) and np.isfinite(half)) or abs(full - half) > tolerance:
        raise StepNotConverged(f"{full:.6g} at the step and {half:.6g} at half of it, "
                               f"more than {tolerance:g} apart")
    return full


def replica_run(header, supply, folder, code, step):
    """(replica error in V, cpu seconds) of one enable run."""
    folder = Path(folder)
    tag = f"enable_code{code}_{step * 1e15:.0f}fs"
    _, cpu, name = pump.solved(lambda name, options: enable_deck(header, code, step, name, options),
                          folder / tag, tag)
    probes = ["v(en)", "v(xcp.rep)", "v(out)"]
    time, columns = read_table(folder / tag / f"{name}.txt", probes)
    try:
        error = replica_error(time, columns["v(en)"], columns["v(xcp.rep)"], columns["v(out)"], supply)
    except MeasurementError as error:
        raise SimulationError(f"run {name}: {error}; see {folder / tag}") from None
    return error, cpu


def replica_errors(header, supply, folder, codes=REPLICA_CODES, step=REPLICA_STEP):
    """{code: (error, half-step error)} in V and the cpu seconds of every run.

    Each code runs at `step` and at half of it, and the half-step value
    must lie within REPLICA_HOLD of the full-step one."""
    runs = [(code, size) for code in codes for size in (step, step / 2)]
    with ThreadPoolExecutor(PROCESSES) as pool:
        results = list(pool.map(lambda run: replica_run(header, supply, folder, *run), runs))
    found = dict(zip(runs, results))
    errors = {}
    for code in codes:
        full, half = found[code, step][0], found[code, step / 2][0]
        try:
            step_holds(full, half, REPLICA_HOLD)
        except StepNotConverged as error:
            raise StepNotConverged(f"replica error at code {code}: {error}") from None
        errors[code] = (full, half)
    return errors, sum(cpu for _, cpu in results)
