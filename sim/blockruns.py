# ============================================================================
# blockruns.py    block measurements for the phase-domain model
# ============================================================================

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sim import charge, pump
from sim.measure import MeasurementError, edges, vector
from sim.spice import (OPTIONS, SimulationError, figures, includes, read_ic, read_rows, read_table, run,
                       run_timed)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

PERIOD        = 4e-9                 # s, reference period
EDGE          = 20e-12               # s, source edges
RELEASE       = 0.5e-9               # s, rst driver input rises
FIRST_EDGE    = 1.0e-9               # s, first rising edge of ref
MAX_STEP      = 50e-12               # s, PFD and pump transients, the plan's settling-run limit
HELD_OUTPUT   = pump.MIDDLE          # V, pump output held here
WIRE          = "{1f*cscale}"        # load of each driven bench net
SUPPLY_RAMP   = 100e-9               # s, power-up of the start state
POWER_UP      = 300e-9               # s, bias start-up included

AC_START      = 1e3                  # Hz
AC_STOP       = 1e9                  # Hz
AC_DECADE     = 20                   # points a decade
HOLD_INDUCTOR = 1e9                  # H, sets the filter's DC level only

NOISE_START   = 10e3                 # Hz
NOISE_STOP    = 1e9                  # Hz
NOISE_DECADE  = 20                   # points a decade

PULSE_CYCLES  = 3                    # reference cycles, the first discarded
ERROR_TOLERANCE = 1e-12              # s, phase error seen at the PFD against the one asked for

LAW_GRID      = 20e-12               # s, step of the law's errors and of a fractional law's centre
LAW_ERRORS    = tuple(sorted({step * 20e-12 for step in range(-5, 6)}
                             | {side * ps * 1e-12 for side in (-1, 1) for ps in (150, 200, 300, 400, 500)}))
LAW_NEAR      = 100e-12              # s, inner check points of the half-step run
LAW_STEP      = 5e-12                # s, time marks of the charge-law runs (see time_marks), checked at half
LAW_LEAD_IN   = 2                    # cycles at the first error before the measured ones
LAW_REACH     = 0.75e-9              # s, largest |error| the charge window holds
LAW_FIRST_EDGE = 2e-9                # s, first ref edge of a law run
LAW_SIGN      = 50e-12               # s, |error| from which a cycle's charge must take its sign
HALF_STEP_LIMIT = 0.005              # share a law figure may move when the step is halved
LAW_PROCESSES = 2                    # law decks run side by side
LAW_REFINE    = 1                    # halvings of the step allowed after a failed check
NEAR_ERRORS   = tuple(ps * 1e-12 for ps in (15, 10, 5, 0, -5, -10))   # s, in the order driven
NEAR_GRID     = 5e-12                # s, step of the near law's errors
NEAR_SPAN     = 10e-12               # s, the locked integer loop's gain is the law's slope this near its zero
NEAR_STEP     = 2.5e-12              # s, time marks of the near law; a 2 ps maximum step everywhere moved the slope by up to 2 % at fast
MARK_BEFORE   = 10e-12               # s, time marks from this long before each clock source edge
MARK_RISING   = 300e-12              # s, to this long after a rising edge, past the pump's pulses and their tail
MARK_FALLING  = 100e-12              # s, and after a falling edge, which moves the output by couplings only
MARK_COARSE   = 20                   # maximum step between the marked windows, in mark spacings

CODES         = 32

# filter of the design, for comparison with the AC run
R1, C1, C2, R3, C3 = 4.5e3, 160e-12, 4e-12, 10e3, 0.6e-12

SPARSE_BANNER = "Using SPARSE 1.3 as Direct Linear Solver"

# The operating points of the pump decks fail plain Newton and both kinds
# of gmin stepping before source stepping solves them, so source stepping
# is taken at once where it serves: a seventh of the iterations, the same
# solution.
SOURCE_STEPPING = ".options noopiter gminsteps=0"

# Two inverters between each bench clock source and a block input, as the
# logic's clock buffers would be. The middle node carries a routing load,
# because a bare inverter into one small gate is a sub-picosecond node.
CLOCK_DRIVER = """\
.subckt clock_driver in out vdd vss
Np1 middle in vdd vdd pmos_lvt nfin=2 m=1
Nn1 middle in vss vss nmos_lvt nfin=2 m=1
Np2 out middle vdd vdd pmos_lvt nfin=3 m=1
Nn2 out middle vss vss nmos_lvt nfin=3 m=1
Cmiddle middle vss {1f*cscale}
.ends clock_driver
"""


# ----------------------------------------------------------------------------
# Output files
# ----------------------------------------------------------------------------

def read_columns(path, header):
    """The numeric columns of a wrdata file whose first line is `header`, as one array."""
    return read_rows(path, header, kind="output")


def sweep_points(start, stop, per_decade):
    """Frequencies of an ngspice 'dec' sweep."""
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def check_frequencies(path, found, start, stop, per_decade):
    expected = sweep_points(start, stop, per_decade)
    if found.size != expected.size or not np.allclose(found, expected, rtol=1e-6):
        raise SimulationError(f"{path} does not hold the {expected.size} frequencies from "
                              f"{start:g} to {stop:g} Hz at {per_decade} a decade")
    return found


def read_transfer(path):
    """(freq, z) of an AC wrdata file holding the real and imaginary part of v(vctrl)."""
    data = read_columns(path, ["frequency", "v(vctrl)", "v(vctrl)"])
    freq = check_frequencies(path, data[:, 0], AC_START, AC_STOP, AC_DECADE)
    return freq, data[:, 1] + 1j * data[:, 2]


def read_noise(path):
    """(freq, A^2/Hz) of a noise wrdata file of onoise_spectrum across a 1 Ohm sense."""
    data = read_columns(path, ["frequency", "onoise_spectrum"])
    freq = check_frequencies(path, data[:, 0], NOISE_START, NOISE_STOP, NOISE_DECADE)
    if np.any(data[:, 1] <= 0):
        raise SimulationError(f"{path} holds a noise density that is not positive")
    return freq, data[:, 1] ** 2


def header_params(corner):
    """The .param values of the corner's header, as {name: value}."""
    values = {}
    for line in Path(corner.header).read_text(errors="replace").splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", line[6:]):
                values[name.lower()] = float(value)
    missing = [name for name in ("rscale", "cscale") if name not in values]
    if missing:
        raise SimulationError(f"{corner.header} sets no {' or '.join(missing)}")
    return values


def _failed(name, folder, error):
    return SimulationError(f"run {name}: {error}; see {Path(folder) / (name + '.log')}")


# ----------------------------------------------------------------------------
# Filter transfer
# ----------------------------------------------------------------------------

def network_impedance(freq, rscale=1.0, cscale=1.0, shunt=np.inf):
    """v(out) / i(in) of the designed R1 C1 C2 R3 C3 network, in Ohm.

    `shunt` puts a resistor to ground on each of the three nodes, as the
    simulator option rshunt does."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    leak = 0.0 if np.isinf(shunt) else 1 / shunt
    zero_branch = R1 * rscale + 1 / (s * C1 * cscale + leak)
    out_node = s * C3 * cscale + leak
    out_branch = R3 * rscale + 1 / out_node
    z_in = 1 / (1 / zero_branch + s * C2 * cscale + leak + 1 / out_branch)
    return z_in / (out_node * out_branch)


def filter_deck(corner):
    # A large inductor from the filter input to vset holds the DC level at
    # vset, where the open switches see no drain-source voltage, and is an
    # open circuit at every analysed frequency (6 TOhm at 1 kHz).
    return "\n".join([
        "* filter_ac: schematic run of lpf, switches as transistors, AC transfer with the preset open",
        includes(corner).rstrip(),
        "vsup vdd 0 {vdd}",
        "vset vset 0 {vdd/2}",
        logic_input("preset", False).rstrip(),
        logic_input("presetb", True).rstrip(),
        f"lhold cp_out vset {HOLD_INDUCTOR:g}",
        "icp 0 cp_out dc 0 ac 1",
        "xlpf vdd 0 cp_out vctrl preset presetb vset lpf",
        ".control",
        f"ac dec {AC_DECADE} {AC_START:g} {AC_STOP:g}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "wrdata filter_ac.txt v(vctrl)",
        ".endc", ".end", ""])


def filter_transfer(corner, folder):
    """(freq, z): v(out) of lpf for 1 A into its input, preset open, vset at mid-rail.

    The filter comes from the corner's netlist, so its switches load it
    with their off-state leakage and capacitance."""
    folder = Path(folder)
    run(filter_deck(corner), folder, "filter_ac")
    try:
        return read_transfer(folder / "filter_ac.txt")
    except SimulationError as error:
        raise _failed("filter_ac", folder, error) from None


# ----------------------------------------------------------------------------
# PFD and pump transients
# ----------------------------------------------------------------------------

def logic_input(node, high):
    """A held logic level through one inverter, the logic's output stage."""
    return (f"v{node} {node}_in 0 {'0' if high else '{vdd}'}\n" + pump.driver(node)
            + f"cwire{node} {node} 0 {WIRE}\n")


def clock_wave(rising, high=PERIOD / 2):
    """PWL of a clock high for `high` from a rising edge at each listed time."""
    points = ["0 0"]
    for moment in rising:
        points += [f"{moment:.6e} 0", f"{moment + EDGE:.6e} {{vdd}}",
                   f"{moment + high:.6e} {{vdd}}", f"{moment + high + EDGE:.6e} 0"]
    return f"pwl({' '.join(points)})"


def clocks_from_one_source(rising):
    return (f"vclock clock_in 0 {clock_wave(rising)}\n"
            "xrefdrive clock_in ref vdd 0 clock_driver\n"
            "xfbdrive clock_in fb vdd 0 clock_driver\n")


def clocks_from_two_sources(ref_rising, fb_rising, fb_high=PERIOD / 2):
    return (f"vref ref_in 0 {clock_wave(ref_rising)}\n"
            f"vfb fb_in 0 {clock_wave(fb_rising, fb_high)}\n"
            "xrefdrive ref_in ref vdd 0 clock_driver\n"
            "xfbdrive fb_in fb vdd 0 clock_driver\n")


def pfd_pump_deck(corner, title, code, clocks, control, supply="{vdd}", release=True, held=HELD_OUTPUT,
                  frac=False):
    """bias, pfd and cp with the pump output held at `held` volts, rst released at RELEASE."""
    pins = pump.levels(code, False, False, frac=frac)
    release = f"pwl(0 0 {RELEASE:.6e} 0 {RELEASE + EDGE:.6e} {{vdd}})" if release else "0"
    lines = [f"* {title}", includes(corner).rstrip(), CLOCK_DRIVER.rstrip(), "",
             f"vsup vdd 0 {supply}", "",
             "* logic inputs",
             f"vrst rst_in 0 {release}", pump.driver("rst").rstrip(), f"cwirerst rst 0 {WIRE}",
             *(logic_input(node, pins[node]).rstrip() for node in ("en", "frac", "icp4", "icp3", "icp2", "icp1", "icp0")),
             "",
             "* clocks",
             clocks.rstrip(),
             f"cwireref ref 0 {WIRE}", f"cwirefb fb 0 {WIRE}",
             "",
             "* blocks",
             "xpfd vdd 0 rst frac ref fb up upb dn dnb near pfd",
             pump.BIAS, "vdac vdd iref_dac 0", pump.PUMP,
             f"vout out 0 {held:.6g}",
             *(f"c{net} {net} 0 {{cwire}}" for net in ("up", "upb", "dn", "dnb", "near", "iref_cp")),
             "", *control, ".end", ""]
    return "\n".join(lines)


def start_state(corner, folder, name, code, clocks, held=HELD_OUTPUT, frac=False):
    """Full .ic of the deck at rest with the PFD in reset, written beside the runs.

    The state is the end of a power-up: the supply ramps from zero with rst
    high and both clocks low. An operating point of this deck failed at the
    fast corner by source stepping alone on one deck and by ngspice's own
    order (Newton, gmin stepping, source stepping) on another, while the
    power-up converges at every corner."""
    folder = Path(folder)
    op_name = f"{name}_start"
    deck = pfd_pump_deck(corner, f"{op_name}: schematic transistor run of pfd, cp and bias, "
                         "power-up with the PFD in reset", code, clocks,
                         [".control", f"tran 1n {POWER_UP:.3e} uic", f"wrnodev {op_name}.ic", ".endc"],
                         supply=f"pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})", release=False, held=held, frac=frac)
    _, cpu = run_timed(deck, folder, op_name)
    voltages = read_ic(folder / f"{op_name}.ic")
    for node in ("xpfd.up_second", "xpfd.dn_second", "xpfd.reset", "xcp.gate_n", "iref_cp"):
        if node not in voltages:
            raise _failed(op_name, folder, f"the power-up state holds no voltage for {node}")
    state = folder / f"{name}.ic"
    state.write_text(f"* end of {op_name}\n"
                     + "".join(f".ic v({node})={value:.9g}\n" for node, value in voltages.items()))
    return state, cpu


def transient(corner, folder, name, title, code, clocks, at_rest, stop, probes, step=MAX_STEP,
              held=HELD_OUTPUT, frac=False, marks=""):
    """A start state with the clocks `at_rest`, then the transient from it.

    Returns (time, {probe: values}, cpu), cpu being the seconds of both
    ngspice runs.

    The transient holds every node of the start state while it solves its
    own operating point, and then releases them. It does not use uic,
    which starts the devices' internal nodes at zero: the pump's dump and
    replica nodes then took over 100 ns to recover, and the net charge of
    a cycle at zero phase error read -10 fC instead of a few aC. `marks`,
    from time_marks, adds its source to the transient's deck only."""
    folder = Path(folder)
    state, start_cpu = start_state(corner, folder, name, code, at_rest, held, frac)
    control = [f".include {state.name}", ".control", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=12", f"tran {min(step, 1e-12):.3e} {stop:.6e} 0 {step:.3e}",
               f"wrdata {name}.txt {' '.join(probes)}", ".endc"]
    _, cpu = run_timed(pfd_pump_deck(corner, title, code, clocks + marks, control, held=held, frac=frac), folder, name)
    time, columns = read_table(folder / f"{name}.txt", probes)
    if time[-1] < stop * (1 - 1e-6):
        raise _failed(name, folder, f"the record ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return time, columns, start_cpu + cpu


def clock_edges(time, columns, vdd):
    return (edges(time, columns["v(ref)"], vdd / 2, "rising"),
            edges(time, columns["v(fb)"], vdd / 2, "rising"))


def check_errors(ref_seen, fb_seen, ref_rising, errors):
    """Each fb edge must reach the PFD with its asked phase error to ERROR_TOLERANCE."""
    if ref_seen.size != len(ref_rising) or fb_seen.size != len(ref_rising):
        raise MeasurementError(f"{ref_seen.size} ref and {fb_seen.size} fb edges, "
                               f"{len(ref_rising)} of each were driven")
    seen = fb_seen - ref_seen
    worst = int(np.argmax(np.abs(seen - errors)))
    if abs(seen[worst] - errors[worst]) > ERROR_TOLERANCE:
        raise MeasurementError(f"phase error at the PFD {seen[worst] * 1e12:+.2f} ps in cycle {worst}, "
                               f"{errors[worst] * 1e12:+.2f} ps asked")
    return seen


def cycle_pulses(time, signal, threshold, starts):
    """Width of the one high pulse that rises in each window [start, start + PERIOD)."""
    rises = edges(time, signal, threshold, "rising")
    falls = edges(time, signal, threshold, "falling")
    widths = []
    for start in starts:
        mine = rises[(rises >= start) & (rises < start + PERIOD)]
        if mine.size != 1:
            raise MeasurementError(f"{mine.size} pulses rise in the cycle from {start * 1e9:.3f} ns")
        later = falls[falls > mine[0]]
        if not later.size or later[0] >= start + PERIOD:
            raise MeasurementError(f"the pulse from {mine[0] * 1e9:.3f} ns does not end within its cycle")
        widths.append(later[0] - mine[0])
    return np.array(widths)


# ----------------------------------------------------------------------------
# Reset pulse
# ----------------------------------------------------------------------------

def reset_pulse(corner, folder, code=10):
    """(mean, up, down) width in s of the pump pulses at zero phase error.

    ref and fb come from one source through two inverters each, so both
    reach the PFD together. The widths are read at half the supply on the
    up and dn switch gates over every cycle after the first."""
    folder = Path(folder)
    name = "reset_pulse"
    rising = [FIRST_EDGE + cycle * PERIOD for cycle in range(PULSE_CYCLES)]
    stop = rising[-1] + PERIOD
    title = (f"{name}: schematic transistor run of pfd, cp and bias, zero phase error from one "
             f"clock source, pump code {code}")
    time, columns, _ = transient(corner, folder, name, title, code, clocks_from_one_source(rising),
                                 clocks_from_one_source([]), stop, ["v(ref)", "v(fb)", "v(up)", "v(dn)"])
    try:
        ref_seen, fb_seen = clock_edges(time, columns, corner.vdd)
        check_errors(ref_seen, fb_seen, rising, np.zeros(len(rising)))
        starts = ref_seen[1:] - PERIOD / 4
        up = cycle_pulses(time, columns["v(up)"], corner.vdd / 2, starts).mean()
        down = cycle_pulses(time, columns["v(dn)"], corner.vdd / 2, starts).mean()
    except MeasurementError as error:
        raise _failed(name, folder, error) from None
    return float(up + down) / 2, float(up), float(down)


# ----------------------------------------------------------------------------
# Pump currents
# ----------------------------------------------------------------------------

# Every state's operating point from a cold start takes about 0.5 s of CPU
# even by source stepping alone (34 s for the table at typical), and a DC
# sweep carrying each solution on to the next code took longer still,
# because Newton needed hundreds of iterations for each bit that changed.
# So the up states of code 0 and of each single bit are solved first by
# source stepping, one a run (six in one deck failed source stepping at the
# fast corner), and every state then starts Newton from the sum of those
# bits' changes on every node, which converges in four to seven
# iterations. The states are solved GROUP at a time, each a separate copy
# of bias and pump in one deck.
BASE_CODES      = (0, 1, 2, 4, 8, 16)
GROUP           = 4               # states a run; a run's CPU a Newton iteration grows faster than its size


def table_states():
    """(code, up) of every state of the table."""
    return [(code, up) for up in (True, False) for code in range(CODES)]


def copies_deck(corner, name, states, options, nodesets=""):
    """bias and cp once for each (code, up) state, output held, every current printed."""
    lines = [f"* {name}: schematic transistor run of cp and bias, DC operating point of "
             f"{len(states)} states side by side, one copy of both blocks a state",
             includes(corner).rstrip(), options, nodesets.rstrip(), "vsup vdd 0 {vdd}"]
    for index, (code, up) in enumerate(states):
        tag = f"_s{index}"
        pins = pump.levels(code, up, not up)
        lines += [f"v{node}{tag} {node}{tag} 0 {corner.vdd * pins[node]:.4f}" for node in pump.INPUTS]
        lines += [f"vout{tag} out{tag} 0 {HELD_OUTPUT}",
                  f"vdac{tag} vdd iref_dac{tag} 0",
                  f"xbias{tag} vdd 0 iref_cp{tag} iref_dac{tag} bias",
                  f"xcp{tag} vdd 0 " + " ".join(f"{node}{tag}" for node in pump.INPUTS)
                  + f" iref_cp{tag} out{tag} cp"]
    lines += [".control", "op", f"wrnodev {name}.ic"]
    lines += [f"let state{index} = i(vout_s{index})\nprint state{index}" for index in range(len(states))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_currents(text, count):
    found = figures(text)
    missing = [index for index in range(count) if f"state{index}" not in found]
    if missing:
        raise SimulationError(f"no current printed for states {missing[:8]}")
    return np.array([found[f"state{index}"] for index in range(count)])


def superposed(bases, code):
    """Node voltages of the up state of `code` guessed from the single-bit states.

    `bases` maps each of BASE_CODES to its {node: volts}, with the nodes of
    one copy named without their copy tag."""
    guess = dict(bases[0])
    for bit in BASE_CODES[1:]:
        if code & bit:
            for node, volts in bases[bit].items():
                guess[node] = guess[node] + volts - bases[0][node]
    return guess


def solve_base(corner, folder, code):
    """{node: volts} of the up state of `code`, nodes named with the tag {tag}.

    Source stepping is tried first and then, where it fails, the deck is
    solved again with each of sim.pump.FALLBACKS added."""
    attempts = [SOURCE_STEPPING] + [f".options {options}" for options in pump.FALLBACKS]
    for attempt, options in enumerate(attempts):
        name = f"pump_table_base{code}" + (f"_retry{attempt}" if attempt else "")
        try:
            run(copies_deck(corner, name, [(code, True)], options), folder, name)
            break
        except SimulationError as error:
            if attempt == len(attempts) - 1:
                raise
            print(f"note: {error}; solving once more with {attempts[attempt + 1]}", flush=True)
    solved = read_ic(Path(folder) / f"{name}.ic")
    return {node.replace("_s0", "{tag}"): volts for node, volts in solved.items() if "_s0" in node}


def pump_table(corner, folder):
    """{code: (i_up, i_down)} in A, both magnitudes, for every code at out = HELD_OUTPUT.

    Every state is a DC operating point with the logic inputs held at the
    rails (as in sim.pump.measure). A down state starts from the up
    state's guess of its code."""
    folder = Path(folder)
    bases = {}
    for code in BASE_CODES:
        bases[code] = solve_base(corner, folder, code)
    if any(set(nodes) != set(bases[0]) for nodes in bases.values()):
        raise SimulationError(f"runs pump_table_base*: the base states do not hold the same nodes; see {folder}")

    states = table_states()
    currents = []
    for first in range(0, len(states), GROUP):
        group = states[first:first + GROUP]
        name = f"pump_table_{first // GROUP}"
        lines = []
        for index, (code, _) in enumerate(group):
            for node, volts in superposed(bases, code).items():
                lines.append(f".nodeset v({node.replace('{tag}', f'_s{index}')})={volts:.9g}")
        text = run(copies_deck(corner, name, group, ".options gminsteps=0", "\n".join(lines)), folder, name)
        try:
            currents.extend(read_currents(text, len(group)))
        except SimulationError as error:
            raise _failed(name, folder, error) from None

    table = {}
    for code in range(CODES):
        source, sink = currents[states.index((code, True))], -currents[states.index((code, False))]
        if source <= 0 or sink <= 0 or abs(source - sink) > pump.SANE_SHARE * (source + sink) / 2:
            raise SimulationError(f"runs pump_table_0 to _{(len(states) - 1) // GROUP}: code {code} gives up {source:.4e} A and down {sink:.4e} A, "
                          f"not a working pump; see the logs in {folder}")
        table[code] = (float(source), float(sink))
    return table


# ----------------------------------------------------------------------------
# Pump noise
# ----------------------------------------------------------------------------

def noise_measurement(name):
    """Output source, sense and .noise control lines of a noise run writing NAME.txt.

    .noise needs a voltage output, so a noiseless 1 Ohm transresistance
    copies the current of the held output onto the node sense."""
    return [f"vout out 0 dc {HELD_OUTPUT} ac 1",
            "hsense sense 0 vout 1",
            ".control",
            f"noise v(sense) vout dec {NOISE_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
            "setplot noise1",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
            f"wrdata {name}.txt onoise_spectrum",
            ".endc"]


def noise_deck(corner, code, name, options=SOURCE_STEPPING, offset=False):
    pins = pump.levels(code, not offset, not offset, frac=offset)
    state = "the offset on and up and dn off" if offset else "up and dn held on"
    return "\n".join([
        f"* {name}: schematic transistor run of cp and bias, noise with {state}, code {code}",
        includes(corner, OPTIONS + " sparse").rstrip(),
        options,
        "vsup vdd 0 {vdd}",
        pump.sources(pins, corner.vdd),
        pump.BIAS, "vdac vdd iref_dac 0", pump.PUMP,
        *noise_measurement(name), ".end", ""])


def pump_noise(corner, folder, code, offset=False):
    """(freq, s_i): noise current density of the pump output in A^2/Hz, single-sided.

    Up and dn are held on (a DC state) with the output held at HELD_OUTPUT,
    so the density is that of both current sources together, bias
    included. In lock the pump conducts only for the reset pulse, so the
    model scales this density by the on-time share, reset pulse / PERIOD.
    With `offset` both pulses are off and frac is high, which gives the
    density of the fractional-mode offset, on for the whole period.
    The run uses the Sparse 1.3 solver (option sparse), because KLU gives
    wrong .noise results."""
    folder = Path(folder)
    for attempt, options in enumerate((SOURCE_STEPPING, "")):
        name = f"{'offset' if offset else 'pump'}_noise_code{code}" + (f"_retry{attempt}" if attempt else "")
        try:
            text = run(noise_deck(corner, code, name, options, offset), folder, name)
            break
        except SimulationError as error:
            if attempt:
                raise
            print(f"note: {error}; solving once more in ngspice's own order", flush=True)
    if SPARSE_BANNER not in text:
        raise _failed(name, folder, "the log does not show the Sparse 1.3 solver")
    try:
        return read_noise(folder / f"{name}.txt")
    except SimulationError as error:
        raise _failed(name, folder, error) from None


# ----------------------------------------------------------------------------
# Charge law
# ----------------------------------------------------------------------------

def fit_law(errors, charges):
    """Fit of charge = slope e (1 + mismatch/2 sign e) + offset + a2 e^2 + a3 e^3.

    Returns slope (A), mismatch (up against down gain, a fraction), offset
    (C), a2 (C/s^2), a3 (C/s^3), offset_time (s), the phase error at which
    the fitted charge is zero, and crossing_time (s), where the measured
    charge itself crosses zero. A law whose slope is not positive, or
    whose zero lies outside the errors given, raises MeasurementError.

    Note that the pump's charge rises faster within about 20 ps of zero
    error than the five terms allow, so the two zeros can differ by a
    fraction of a picosecond."""
    errors, charges = charge._pair(errors, charges, ("errors", "charges"), 6)
    if np.any(np.diff(errors) <= 0):
        raise MeasurementError("phase errors must rise strictly")
    if not (np.any(errors < 0) and np.any(errors > 0)):
        raise MeasurementError("the errors need points on both sides of zero")
    scale = np.max(np.abs(errors))
    unit = errors / scale
    basis = np.column_stack([unit, np.abs(unit), np.ones_like(unit), unit ** 2, unit ** 3])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, charges, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("the errors do not determine the five terms of the law")
    linear, kink, offset, square, cube = coefficients
    slope = linear / scale
    if slope <= 0:
        raise MeasurementError(f"charge falls as the phase error rises (slope {slope:.4g} A)")
    fit = {"slope": float(slope), "mismatch": float(2 * kink / linear), "offset": float(offset),
           "a2": float(square / scale ** 2), "a3": float(cube / scale ** 3)}
    fit["offset_time"] = zero_charge_error(fit, errors[0], errors[-1])
    fit["crossing_time"] = crossing(errors, charges)
    return fit


def crossing(errors, charges):
    """The phase error at which the measured charge first rises through zero, interpolated."""
    errors, charges = charge._pair(errors, charges, ("errors", "charges"), 2)
    rising = np.flatnonzero((charges[:-1] < 0) & (charges[1:] >= 0))
    if not rising.size:
        raise MeasurementError("the measured charge does not rise through zero")
    index = rising[0]
    share = -charges[index] / (charges[index + 1] - charges[index])
    return float(errors[index] + share * (errors[index + 1] - errors[index]))


def law(fit, errors):
    """Charge of a fitted law at each error."""
    errors = np.asarray(errors, dtype=float)
    return (fit["slope"] * errors * (1 + fit["mismatch"] / 2 * np.sign(errors)) + fit["offset"]
            + fit["a2"] * errors ** 2 + fit["a3"] * errors ** 3)


def zero_charge_error(fit, low, high):
    """The phase error in [low, high] nearest zero at which the fitted charge is zero."""
    found = []
    for side in (-1, 1):
        gain = fit["slope"] * (1 + side * fit["mismatch"] / 2)
        for root in np.roots([fit["a3"], fit["a2"], gain, fit["offset"]]):
            if abs(root.imag) <= 1e-9 * abs(root) and low <= root.real <= high and side * root.real >= 0:
                found.append(root.real)
    if not found:
        raise MeasurementError(f"the fitted charge has no zero from {low * 1e12:+.1f} to {high * 1e12:+.1f} ps")
    return float(min(found, key=abs))


def law_edges(errors, lead_in=LAW_LEAD_IN, first=LAW_FIRST_EDGE, centre=0.0):
    """ref edges, fb edges and the phase error of every cycle, and the cycle of each error.

    The first error is also held for the lead-in cycles, and every error
    then takes one cycle. The errors are taken from `centre`, so fb follows
    ref by centre plus the error."""
    errors = np.asarray(errors, dtype=float)
    cycle_errors = np.concatenate((np.full(lead_in, errors[0]), errors)) + centre
    ref = first + np.arange(cycle_errors.size) * PERIOD
    return ref, ref + cycle_errors, cycle_errors, lead_in + np.arange(errors.size)


def check_points(errors, near):
    """The five errors that the half-step run repeats: both ends, -near, zero and +near."""
    errors = np.sort(vector(errors, "errors", 5))
    if np.any(np.diff(errors) <= 0):
        raise MeasurementError("the phase errors repeat")
    if np.max(np.abs(errors)) > LAW_REACH:
        raise MeasurementError(f"a phase error of {np.max(np.abs(errors)) * 1e12:.0f} ps is beyond "
                               f"the {LAW_REACH * 1e12:.0f} ps that a cycle's charge window holds")
    points = (errors[0], -near, 0.0, near, errors[-1])
    for point in points[1:4]:
        if not np.any(np.isclose(errors, point, rtol=0, atol=1e-15)):
            raise MeasurementError(f"the errors hold no {point * 1e12:+.0f} ps point")
    if not errors[0] < -near < near < errors[-1]:
        raise MeasurementError(f"the errors must reach beyond -+{near * 1e12:.0f} ps")
    return points


def deck_orders(errors, near):
    """Cycle order of the two law decks, and how many of the first deck's cycles are checks.

    A cycle's charge depends on the errors of the cycles before it, by
    several percent of the charge at 5 ps after a 500 ps cycle, and for
    more than one cycle. So the law is one sweep down from the top error,
    the second deck taking up where the first stops, after a lead-in at
    its own first error. The first deck starts with the check points in
    the order of the half-step run, so that the two runs drive the same
    cycles and differ in their step alone, and these cycles serve the
    check only. A half-step cycle costs about two at the full step, so the
    first deck is made about as long as the half-step run and the second
    together, these two sharing one process."""
    check = list(check_points(errors, near))
    sweep = list(np.sort(np.asarray(errors, dtype=float))[::-1])
    upper = min(len(sweep), -(-(len(check) + 2 * LAW_LEAD_IN + len(sweep)) // 2))
    return check + sweep[:upper], sweep[upper:], len(check)


def check_charges(errors, charges, near):
    """(errors, charges) of a law at its five check points."""
    errors, charges = charge._pair(errors, charges, ("errors", "charges"), 5)
    points = np.array(check_points(errors, near))
    values = np.array([charges[np.flatnonzero(np.isclose(errors, point, rtol=0, atol=1e-15))[0]]
                       for point in points])
    return points, values


def law_figures(errors, charges, near):
    """{figure: (value, scale)} of a law at its five check points.

    The figures are the charge at each point, the slope within +-near and
    the gain of each side beyond it. The charge at an end is judged against
    the mean magnitude at both ends, and the charges at -near, zero and
    +near against that at -+near, because the charge at zero is nearly nil.
    A slope is judged against itself."""
    points, values = check_charges(errors, charges, near)
    ends = (abs(values[0]) + abs(values[4])) / 2
    middle = (abs(values[1]) + abs(values[3])) / 2
    found = {f"charge at {point * 1e12:+.0f} ps" if point else "charge at 0 ps": (float(value), scale)
             for point, value, scale in zip(points, values, (ends, middle, middle, middle, ends))}
    slope = charge.local_slope(points, values, near)
    up, down = charge.side_gains(points, values, near)
    found[f"slope within {near * 1e12:.0f} ps"] = (slope, abs(slope))
    found[f"up gain beyond {near * 1e12:.0f} ps"] = (up, abs(up))
    found[f"down gain beyond {near * 1e12:.0f} ps"] = (down, abs(down))
    return found


class StepNotConverged(SimulationError):
    """A law figure moved by HALF_STEP_LIMIT or more when the step was halved."""


def half_step_shifts(full, half, runs, logs, limit=HALF_STEP_LIMIT):
    """{figure: (value, half-step value, shift)}; raises where a figure moves by `limit` or more.

    `full` and `half` are law_figures of the same points at a step and at
    half of it, and `runs` and `logs` name the two runs for the message."""
    if set(full) != set(half):
        raise MeasurementError(f"runs {runs[0]} and {runs[1]} give different figures")
    shifts = {}
    for figure, (value, scale) in full.items():
        other = half[figure][0]
        shift = abs(other - value) / scale if scale > 0 else np.inf
        if not np.isfinite(shift) or shift >= limit:
            raise StepNotConverged(f"runs {runs[0]} and {runs[1]}: the {figure} moves by {shift * 100:.2f} % "
                                  f"when the step is halved, under {limit * 100:g} % needed "
                                  f"({value:.5g} against {other:.5g}); see {logs[1]} and {logs[0]}")
        shifts[figure] = (value, other, shift)
    return shifts


# A law deck's charge moves only within a few hundred picoseconds of each
# clock edge, and a maximum step of 1 ps through the rest of each 4 ns cycle
# cost three quarters of its time points. ngspice lands a time point on
# every corner of a source's PWL, so a source of zero volts read by nothing,
# with corners `spacing` apart around each edge, holds the points close
# there, and the maximum step is MARK_COARSE spacings elsewhere. After each
# corner ngspice cuts its step to a tenth of the gap to the next one, so
# the points come at most about half a spacing apart in the windows (1.31 ps
# at a 2.5 ps spacing in a near-law deck at typical, code 7, run by hand).
# The half-step run halves the spacing, and with it the maximum step.
def time_marks(rising, falling, spacing):
    """The zero-volt source whose PWL corners lie `spacing` apart from MARK_BEFORE
    before each rising or falling clock source edge to MARK_RISING or MARK_FALLING after it."""
    if not spacing > 0:
        raise ValueError(f"mark spacing {spacing!r} must be positive")
    windows = sorted([(edge - MARK_BEFORE, edge + MARK_RISING) for edge in rising]
                     + [(edge - MARK_BEFORE, edge + MARK_FALLING) for edge in falling])
    merged = []
    for start, stop in windows:
        start = max(start, spacing)
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    corners = [start + index * spacing for start, stop in merged
               for index in range(int(np.floor((stop - start) / spacing + 1e-9)) + 1)]
    return "vmarks marks 0 pwl(0 0 " + " ".join(f"{moment:.6e} 0" for moment in corners) + ")\n"


def law_deck(corner, folder, name, code, errors, held, step, frac=False, centre=0.0):
    """(errors, charges, cpu) of one law run, the errors in the order driven.

    The first ref edge comes late enough that an early fb edge still
    follows the release of rst: a first fb edge inside the reset is lost,
    and the PFD then sees every later fb edge a cycle late. A cycle whose
    charge takes the wrong sign for its error raises, which catches such
    a slip. With frac high the errors are taken from `centre`, near where
    the pump's offset makes the charge nil, and the sign is judged from
    there."""
    folder = Path(folder)
    ref, fb, cycle_errors, chosen = law_edges(tuple(errors), centre=centre)
    stop = ref[-1] + PERIOD
    title = (f"{name}: schematic transistor run of pfd, cp and bias, charge against phase error, "
             f"pump code {code}, output held at {held:g} V, time marks every {step * 1e12:g} ps around "
             f"each clock edge, maximum step {step * MARK_COARSE * 1e12:g} ps"
             + (f", frac high, errors from {centre * 1e12:+.1f} ps" if frac else ""))
    rising = np.concatenate((ref, fb))
    marks = time_marks(rising, rising + PERIOD / 2, step)
    time, columns, cpu = transient(corner, folder, name, title, code, clocks_from_two_sources(ref, fb),
                                   clocks_from_two_sources([], []), stop, ["i(vout)", "v(ref)", "v(fb)"],
                                   step * MARK_COARSE, held, frac, marks)
    try:
        ref_seen, fb_seen = clock_edges(time, columns, corner.vdd)
        check_errors(ref_seen, fb_seen, ref, cycle_errors)
        charges = np.array([charge.cycle_charge(time, columns["i(vout)"], ref_seen[cycle] - PERIOD / 4,
                                                ref_seen[cycle] + PERIOD * 3 / 4) for cycle in chosen])
        errors = np.asarray(errors, dtype=float)
        wrong = np.flatnonzero((np.abs(errors) >= LAW_SIGN - 1e-15) & (np.sign(charges) != np.sign(errors)))
        if wrong.size:
            raise MeasurementError(f"the charge at {errors[wrong[0]] * 1e12:+.0f} ps is "
                                   f"{charges[wrong[0]] * 1e15:+.3f} fC, of the wrong sign")
    except MeasurementError as error:
        raise _failed(name, folder, error) from None
    return errors, charges, cpu


def halving(law, folder, name, step, refine=LAW_REFINE):
    """(result, step) of law(folder, step), the step halved on each StepNotConverged.

    Up to `refine` halvings are made, each try in a folder of its own, and
    the last one's failure is raised."""
    for attempt in range(refine + 1):
        where = Path(folder) / f"step{step * 1e15:.0f}fs" if attempt else Path(folder)
        try:
            return law(where, step), step
        except StepNotConverged as error:
            if attempt == refine:
                raise
            print(f"{name}: {error}; the law runs again at {step * 0.5e12:g} ps time marks", flush=True)
            step /= 2


def charge_law(corner, folder, name, code, errors, near, held=HELD_OUTPUT, step=LAW_STEP,
               figures=law_figures, refine=LAW_REFINE, frac=False, centre=0.0):
    """(errors, charges, shifts, cpu, step) of a charge law at a step that holds when halved.

    The law is run as checked_law runs it. Where a figure moves by
    HALF_STEP_LIMIT or more, the whole law is run again at the half step
    and checked at a quarter, up to `refine` times. The step returned is
    the one whose law is returned."""
    found, step = halving(lambda where, step: checked_law(corner, where, name, code, errors, near, held, step,
                                                          figures, frac, centre), folder, name, step, refine)
    return (*found, step)


def checked_law(corner, folder, name, code, errors, near, held=HELD_OUTPUT, step=LAW_STEP,
                figures=law_figures, frac=False, centre=0.0):
    """(errors, charges, shifts, cpu) of a charge law whose step is checked by halving it.

    The law is run at `step` in up to two decks side by side, each in a
    folder of its own and with its own lead-in, in the order of
    deck_orders, and the check points (both ends, -+near and zero) once
    more at half the step. `figures(errors, charges, near)` gives the
    figures of the check points as law_figures does, and a figure that
    moves by HALF_STEP_LIMIT or more raises SimulationError naming both
    runs and the figure. shifts is that of half_step_shifts, and cpu maps
    each run to its seconds."""
    folder = Path(folder)
    try:
        check = check_points(errors, near)
        first, second, checks = deck_orders(errors, near)
    except MeasurementError as error:
        raise SimulationError(f"{name}: {error}") from None
    runs = (f"{name}_a", f"{name}_half")
    decks = {runs[1]: (check, step / 2), runs[0]: (first, step)}
    if second:
        decks[f"{name}_b"] = (second, step)
    with ThreadPoolExecutor(LAW_PROCESSES) as pool:
        started = {deck: pool.submit(law_deck, corner, folder / deck, deck, code, order, held, deck_step,
                                     frac, centre)
                   for deck, (order, deck_step) in decks.items()}
        results = {deck: future.result() for deck, future in started.items()}
    cpu = {deck: result[2] for deck, result in results.items()}
    for deck, seconds in cpu.items():
        print(f"cpu: run {deck}, {len(decks[deck][0])} points at {decks[deck][1] * 1e12:g} ps time marks, "
              f"{seconds:.0f} s", flush=True)

    # the first deck's check cycles, then the sweep
    found = np.concatenate([results[runs[0]][0][checks:]] + [results[deck][0] for deck in decks if deck not in runs])
    charges = np.concatenate([results[runs[0]][1][checks:]] + [results[deck][1] for deck in decks if deck not in runs])
    order = np.argsort(found)
    found, charges = found[order], charges[order]
    try:
        full = figures(results[runs[0]][0][:checks], results[runs[0]][1][:checks], near)
        shifts = half_step_shifts(full, figures(*results[runs[1]][:2], near), runs,
                                  [folder / run / f"{run}.log" for run in runs])
        swept = check_charges(found, charges, near)[1]
    except MeasurementError as error:
        raise SimulationError(f"runs {runs[0]} and {runs[1]}: {error}; see {folder}") from None
    for figure, (value, other, shift) in shifts.items():
        print(f"{name}: {figure} {value:.6g} at {step * 1e12:g} ps, {other:.6g} at {step * 0.5e12:g} ps, "
              f"moves {shift * 100:.3f} %", flush=True)
    for point, value, sweep_value in zip(check, results[runs[0]][1][:checks], swept):
        print(f"{name}: charge at {point * 1e12:+.0f} ps {sweep_value * 1e15:+.4f} fC in the sweep, "
              f"{value * 1e15:+.4f} fC in the check cycles", flush=True)
    return found, charges, shifts, cpu


def pump_law(corner, folder, code, held=HELD_OUTPUT, *, errors=LAW_ERRORS, step=LAW_STEP, frac=False, centre=0.0):
    """(errors, charges, fit): net pump charge a reference cycle against phase error.

    fb against ref at `errors` (-0.5 to +0.5 ns unless given), one cycle
    at each error after LAW_LEAD_IN cycles at a deck's first, with the
    output held at `held`. The charge is the held source's current
    integrated over the whole cycle from a quarter period before its ref
    edge at the PFD. The errors returned are those of the sources, which
    the two equal driver chains pass on. The law is run at `step` and its
    check points at half of it, as charge_law does, and a law figure that
    moves by HALF_STEP_LIMIT or more raises SimulationError.

    fit is that of fit_law over every point, and also holds the step, the
    half-step figures as "shifts" and the CPU seconds of each run as "cpu".

    With frac high the errors are taken from `centre` (see law_deck) and
    returned so, and fit["centre"] holds it. The centre is taken to the
    nearest multiple of LAW_GRID, because fb edges 11 ps from the ref edges
    stopped a slow run on a step too small, while the integer law's edges
    on that grid never have."""
    centre = round(centre / LAW_GRID) * LAW_GRID
    name = f"pump_law_code{code}" + ("_frac" if frac else "")
    errors, charges, shifts, cpu, step = charge_law(corner, folder, name, code, errors, LAW_NEAR, held, step,
                                                    frac=frac, centre=centre)
    try:
        fit = fit_law(errors, charges)
    except MeasurementError as error:
        raise SimulationError(f"runs {name}_a and {name}_b: {error}; see {folder}") from None
    fit.update(step=step, shifts=shifts, cpu=cpu, centre=centre)
    return errors, charges, fit


# ----------------------------------------------------------------------------
# Charge law near lock
# ----------------------------------------------------------------------------

def near_slope(errors, charges, zero):
    """Least-squares slope (A) of the charges within NEAR_SPAN of the law's zero.

    The errors must reach within one NEAR_GRID of both ends of that span."""
    errors, charges = charge._pair(errors, charges, ("errors", "charges"), 3)
    if errors.min() > zero - NEAR_SPAN + NEAR_GRID + 1e-15 or errors.max() < zero + NEAR_SPAN - NEAR_GRID - 1e-15:
        raise MeasurementError(f"the charge is zero at {zero * 1e12:+.2f} ps, and the errors from "
                               f"{errors.min() * 1e12:+.0f} to {errors.max() * 1e12:+.0f} ps do not reach "
                               f"{NEAR_SPAN * 1e12:.0f} ps either side of it")
    return charge.local_slope(errors - zero, charges, NEAR_SPAN)


def near_law(corner, folder, code, held, step=NEAR_STEP):
    """(slope, zero, errors, charges, step) of the charge law within NEAR_SPAN of its zero.

    A locked integer loop holds its phase error within a few picoseconds
    of the law's zero, where the pump delivers more charge a picosecond
    than its DC current, so its loop gain is this slope (A). The same
    cycles run at `step` and at half of it side by side, and the law is
    the first run's. Where the slope moves by HALF_STEP_LIMIT or more,
    both run again at half the step, up to LAW_REFINE times. zero is where
    the first run's charge crosses zero, and the half-step run's slope is
    taken over the same points."""
    name = f"near_law_code{code}"
    figure = f"slope within {NEAR_SPAN * 1e12:.0f} ps of the zero"
    runs = (f"{name}_a", f"{name}_half")
    order = np.argsort(NEAR_ERRORS)
    errors = np.asarray(NEAR_ERRORS)[order]

    def once(where, step):
        with ThreadPoolExecutor(LAW_PROCESSES) as pool:
            started = [pool.submit(law_deck, corner, where / run, run, code, NEAR_ERRORS, held, deck_step)
                       for run, deck_step in zip(runs, (step, step / 2))]
            (_, charges, cpu), (_, half_charges, half_cpu) = [future.result() for future in started]
        print(f"cpu: runs {runs[0]} and {runs[1]}, {len(errors)} points at {step * 1e12:g} and "
              f"{step * 0.5e12:g} ps time marks, {cpu:.0f} and {half_cpu:.0f} s", flush=True)
        charges, half_charges = np.asarray(charges)[order], np.asarray(half_charges)[order]
        try:
            zero = crossing(errors, charges)
            slopes = [near_slope(errors, values, zero) for values in (charges, half_charges)]
            shift = half_step_shifts({figure: (slopes[0], abs(slopes[0]))}, {figure: (slopes[1], abs(slopes[1]))},
                                     runs, [where / run / f"{run}.log" for run in runs])[figure][2]
        except MeasurementError as error:
            raise SimulationError(f"{name}, runs {runs[0]} and {runs[1]}: {error}; see {where}") from None
        return charges, zero, slopes, shift, where

    (charges, zero, slopes, shift, where), step = halving(once, folder, name, step)
    print(f"{name}: zero charge at {zero * 1e12:+.2f} ps, {figure} {slopes[0]:.6g} at {step * 1e12:g} ps, "
          f"{slopes[1]:.6g} at {step * 0.5e12:g} ps, moves {shift * 100:.3f} %", flush=True)
    if not np.isfinite(slopes[0]) or slopes[0] <= 0:
        raise SimulationError(f"{name}: the charge law near its zero falls or is flat (slope {slopes[0]:.4g} A); "
                              f"see {where}")
    return slopes[0], zero, errors, charges, step
