# ============================================================================
# pump.py    pump currents at a corner and their mismatch statistics
# ============================================================================

import re
from pathlib import Path

import numpy as np

from sim.measure import MeasurementError, vector
from sim.spice import SimulationError, includes, run_timed

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

WINDOW        = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)   # V, output held here
MIDDLE        = 0.35                                    # V
CODES         = (0, 10, 31)                             # least, nominal, greatest
SIGMA_ONE_FIN = 10e-3                                   # V, threshold offset of one fin
FALLBACKS     = ("gmin=1e-10",                          # 70 pA at most a device, under 1e-5 of ICP
                 "method=gear itl1=1000 itl2=500")       # the project's fallback method
SANE_SHARE    = 0.2                                     # up/down difference no offset here can give

INPUTS = ("en", "frac", "up", "upb", "dn", "dnb", "icp4", "icp3", "icp2", "icp1", "icp0")
PUMP   = "xcp vdd 0 en frac up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp out cp"
BIAS   = "xbias vdd 0 iref_cp iref_dac bias"

DEVICE = re.compile(r"^(N\S*)\s.*?\bnfin=(\d+)\s+m=(\d+)", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def driver(node, fins=1):
    """One transistor inverter, the logic's output stage, between a source and a pin.

    The source node is named NODE_in and holds the inverse of the pin's level."""
    return (f"NDRV{node}p {node} {node}_in vdd vdd pmos_lvt nfin={fins} m=1\n"
            f"NDRV{node}n {node} {node}_in 0 0 nmos_lvt nfin={fins} m=1\n")


def levels(code, up, down, enable=True, frac=False):
    """Pin levels (0 or 1) of the pump's logic inputs."""
    if not 0 <= code < 32:
        raise ValueError(f"pump code {code} is outside 0 to 31")
    pins = {"en": int(enable), "frac": int(frac), "up": int(up), "upb": int(not up), "dn": int(down), "dnb": int(not down)}
    pins.update({f"icp{bit}": (code >> bit) & 1 for bit in range(5)})
    return pins


def mismatched(netlist, seed, sigma=SIGMA_ONE_FIN):
    """The netlist with delvtrand on every device, drawn line by line.

    Each device gets a normal draw of sigma over the square root of nfin times
    m, in netlist order, from numpy's default generator seeded with `seed`.
    Devices of equal name in different subcircuits get their own draws."""
    generator = np.random.default_rng(seed)
    lines, count = [], 0
    for line in netlist.splitlines():
        found = DEVICE.match(line)
        if found:
            fins = int(found.group(2)) * int(found.group(3))
            offset = generator.normal(0.0, sigma / np.sqrt(fins))
            body, _, note = line.partition(";")
            line = f"{body.rstrip()} delvtrand={offset:.6e}" + (f" ;{note}" if note else "")
            count += 1
        lines.append(line)
    if count == 0:
        raise SimulationError("no device with nfin and m found to offset")
    return "\n".join(lines) + "\n", count


# ----------------------------------------------------------------------------
# Pump currents
# ----------------------------------------------------------------------------

def states(codes, offset=False):
    """(code, side, pins) of each state, in run order.

    With `offset` each code also takes the state with both pulses off and
    frac high, in which only the fractional-mode offset reaches the output."""
    table = []
    for code in codes:
        for side, up, down in (("up", True, False), ("down", False, True)):
            table.append((code, side, levels(code, up, down)))
        if offset:
            table.append((code, "offset", levels(code, False, False, frac=True)))
    return table


def sources(pins, supply):
    """A DC source on each logic input.

    The inputs sit at the rails in every state of these runs, where a driver
    adds only an inverter's rail output; with drivers the DC solver failed at
    the fast corner."""
    return "\n".join(f"v{node} {node} 0 {supply * pins[node]:.4f}" for node in INPUTS)


def alters(pins, supply):
    return "\n".join(f"alter v{node} dc={supply * pins[node]:.4f}" for node in INPUTS)


def currents_deck(header, supply, codes, points, tag, options="", offset=False):
    """Up (up on, dn off) and down (dn on, up off) currents into the held output.

    Each state is solved afresh and its output sweep continues from the
    point before. `offset` adds the states of states()."""
    step = points[1] - points[0] if len(points) > 1 else 0.05
    steps = []
    for index, (code, side, pins) in enumerate(states(codes, offset)):
        steps += [alters(pins, supply), f"dc vout {points[0]} {points[-1] + step / 2:.4f} {step:.4f}",
                  f"wrdata {tag}_{index}.txt i(vout)"]
    return "\n".join([
        f"* {tag}: pump currents as DC operating points, schematic transistor run", header, options,
        "vsup vdd 0 {vdd}", sources(states(codes)[0][2], supply), f"vout out 0 {points[0]}",
        "vdac vdd iref_dac 0", BIAS, PUMP, ".control", *steps, ".endc", ".end", ""])


def read_sweep(path, points):
    """Current from the pump into the held output at each output voltage."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"unreadable {path}: {error}") from None
    if table.shape != (len(points), 2) or not np.allclose(table[:, 0], points, atol=1e-6):
        raise SimulationError(f"{path} does not hold the {len(points)} output voltages")
    if not np.all(np.isfinite(table[:, 1])):
        raise SimulationError(f"{path} holds NaN or infinite currents")
    return table[:, 1]


def solved(make, folder, tag):
    """(log, cpu, name) of the first deck of make(name, options) that solves.

    A deck that fails is run again with each of FALLBACKS in turn, and the
    last failure raises."""
    attempts = [(tag, "")] + [(f"{tag}_retry{index}", f".options {options}")
                              for index, options in enumerate(FALLBACKS, 1)]
    for attempt, (name, options) in enumerate(attempts):
        try:
            log, cpu = run_timed(make(name, options), folder, name)
            return log, cpu, name
        except SimulationError as error:
            if attempt == len(attempts) - 1:
                raise
            print(f"note: {error}; solving once more with {attempts[attempt + 1][1]}", flush=True)


def measure(header, supply, codes, points, folder, tag):
    """{code: (up, down)} in A over `points`, both as positive magnitudes.

    A deck whose DC solution fails (at the fast corner, for some seeds) is
    solved again, first with a larger minimum conductance, which moves no
    current by more than 1e-5 of the pump current, then with gear and longer
    iteration limits. The states are then checked against a wrong branch of
    the solution."""
    _, _, tag = solved(lambda name, options: currents_deck(header, supply, codes, points, name, options),
                       folder, tag)
    found = {}
    for index, (code, side, _) in enumerate(states(codes)):
        found[code, side] = read_sweep(Path(folder) / f"{tag}_{index}.txt", points)
    results = {code: (found[code, "up"], -found[code, "down"]) for code in codes}
    for code, (up, down) in results.items():
        if np.any(up <= 0) or np.any(down <= 0) or np.any(np.abs(up - down) > SANE_SHARE * (up + down) / 2):
            raise SimulationError(f"run {tag}, code {code}: up {up.min():.3e} to {up.max():.3e} A and down "
                                  f"{down.min():.3e} to {down.max():.3e} A, not a working pump; see {Path(folder) / tag}.log")
    return results


def offset_currents(corner, folder, codes, held=MIDDLE):
    """{code: (up, down, offset)} in A at `held` volts, as positive magnitudes.

    offset is the current that frac high draws from the output with both
    pulses off, bias included, no mismatch."""
    codes = tuple(codes)
    if not codes:
        raise ValueError("no pump code asked for")
    _, _, tag = solved(lambda name, options: currents_deck(includes(corner), corner.vdd, codes, (held,), name,
                                                           options, offset=True), folder, "offset_currents")
    found = {}
    for index, (code, side, _) in enumerate(states(codes, offset=True)):
        found[code, side] = float(read_sweep(Path(folder) / f"{tag}_{index}.txt", (held,))[0])
    results = {}
    for code in codes:
        up, down, offset = found[code, "up"], -found[code, "down"], -found[code, "offset"]
        if up <= 0 or down <= 0 or not 0 < offset < (up + down) / 2:
            raise SimulationError(f"run {tag}, code {code}: up {up:.3e} A, down {down:.3e} A and offset "
                                  f"{offset:.3e} A, not a working pump; see {Path(folder) / tag}.log")
        results[code] = (up, down, offset)
    return results


def lock_point(up, down, offset, period, reset=0.0):
    """Phase error (s) at which the fractional-mode offset's charge a period
    is returned by the up pulse, both pulses lasting `reset` beyond it."""
    if not (up > 0 and down > 0 and offset >= 0 and period > 0 and reset >= 0):
        raise ValueError(f"up {up!r}, down {down!r}, offset {offset!r}, period {period!r} and reset "
                         f"{reset!r} must be positive currents and times")
    return (offset * period + (down - up) * reset) / up


def pump_currents(corner, folder, codes):
    """{code: ICP in A}: mean of up and down at 0.35 V, bias included, no mismatch."""
    codes = tuple(codes)
    if not codes:
        raise ValueError("no pump code asked for")
    results = measure(includes(corner), corner.vdd, codes, (MIDDLE,), folder, "pump_currents")
    currents = {}
    for code, (up, down) in results.items():
        if up[0] <= 0 or down[0] <= 0:
            raise SimulationError(f"code {code}: up {up[0]:.3e} A, down {down[0]:.3e} A, "
                                  "both must flow the right way")
        currents[code] = float(up[0] + down[0]) / 2
    return currents


# ----------------------------------------------------------------------------
# Saved states
# ----------------------------------------------------------------------------

def read_raw(path):
    """Names and last values of an ASCII ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    head, found, values = path.read_text(errors="replace").partition("Values:")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", head.partition("Variables:")[2], re.MULTILINE)
    count = re.search(r"No\. Points:\s+(\d+)", head)
    numbers = values.split()
    if not found or not names or not count:
        raise SimulationError(f"{path} is not an ASCII raw file")
    width = len(names) + 1
    points = int(count.group(1))
    if points < 1 or len(numbers) < points * width:
        raise SimulationError(f"{path} is cut short")
    try:
        last = [float(value) for value in numbers[(points - 1) * width + 1:points * width]]
    except ValueError:
        raise SimulationError(f"{path} holds a value that is not a number") from None
    return dict(zip(names, last))


def initial_conditions(values):
    """A .ic line setting every node voltage of a saved state (model nodes left out)."""
    pairs = []
    for name, value in values.items():
        if not name.startswith("v(") or "#" in name:
            continue
        pairs.append(f"{name}={value:.6f}")
    if not pairs:
        raise SimulationError("the saved state holds no node voltage")
    return ".ic " + " ".join(pairs)


# ----------------------------------------------------------------------------
# Mismatch statistics
# ----------------------------------------------------------------------------

def window_mismatch_pct(up, down):
    """(up - down) over their mean at each output voltage, in percent."""
    up, down = vector(up, "up"), vector(down, "down")
    if up.size != down.size:
        raise MeasurementError(f"up has {up.size} points but down has {down.size}")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError("up and down currents must be positive magnitudes")
    return 100 * (up - down) / ((up + down) / 2)


def worst_signed(values):
    """The value of largest magnitude, sign kept; the first of equal magnitudes."""
    values = vector(values, "values")
    return float(values[np.argmax(np.abs(values))])


def seed_mismatch_pct(up, down):
    """Worst signed mismatch of one seed over the output window."""
    return worst_signed(window_mismatch_pct(up, down))


def spread_pct(samples, least=2):
    """|mean| + 3 sigma (n - 1 in sigma) of the per-seed mismatch."""
    samples = vector(samples, "samples", least)
    return float(abs(samples.mean()) + 3 * samples.std(ddof=1))


def worst_code(figures):
    """(code, figure) of the largest figure of a {code: figure} table."""
    if not figures:
        raise MeasurementError("no code to choose from")
    for code, value in figures.items():
        vector([value], f"code {code}")
    code = max(figures, key=lambda key: figures[key])
    return code, float(figures[code])
