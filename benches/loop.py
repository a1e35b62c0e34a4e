# ============================================================================
# loop.py    settling runs of the closed loop from the preset
# ============================================================================

import argparse
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from model import channel, loopsim, mash, ringmodel, trim
from sim import cores, measure

from benches import calibration
from model.sequence import CODE_CHANGE, EDGE, PERIOD, REF_DELAY, Sequence
from sim.spice import GEAR, Corner, SimulationError, includes, read_ic, read_table, run

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

BOUND          = 20e-12     # s, phase error held at lock
HOLD           = 100        # reference cycles (400 ns) held before a run may end
AVERAGE        = 64         # reference cycles, fractional error mean
SETTLE_CYCLES  = 600        # 2.4 us after release
MONITOR_MARGIN = 5e-12      # s, monitor bound inside BOUND where no offset run has centred it
MONITOR_SLACK  = 0.5e-12    # s, added to the offset run's spread about its median
MONITOR_CYCLES = 10         # fb edges read by the offset run
MONITOR_WAIT   = 8e-9       # s, sequencer wait of the offset run, which has no DAC to settle
MONITOR_EDGE   = 0.2e-12    # s, width of the monitor's inside and outside step
MONITOR_RESET  = 20e-12     # s, time constant that clears the held time
MAX_STEP       = 20e-12     # s, settling runs
FAST_STEP      = 15e-12     # s, settling runs at the fast corner
DIVIDER_STEP   = 2e-12      # s, transistor divider run with trap
MIN_EDGE       = 20e-12     # s, least fb edge of the behavioural divider
WAIT_STAND_IN  = 200e-9     # s, sequencer wait while the DAC bench gives none


# Trap stopped with "Timestep too small" at the first fb edges after the
# release with maximum steps of 10 to 50 ps, and gear at 30 to 50 ps. After
# one failed Newton step on these devices no smaller step converges, so the
# settling deck runs gear at 20 ps. With the default truncation tolerance
# (trtol = 7) the 6.0 GHz run at typical and fast still stopped about 300 ps
# after the second fb edge, where the PFD's near window ends and the step sat
# at its 20 ps limit; trtol = 3 shortens the step there. At fast the run then
# stopped at the fourth behavioural fb fall, again at a 20 ps step, and went
# on at 15 ps (hand runs of the sign-off decks to 260 ns), where its edges are
# fastest. At slow 15 ps cost 1334 s of CPU against 1023 s, too near the
# bench's 30 minutes, so the shorter step is kept to fast.
SETTLE_OPTIONS = GEAR + " trtol=3"

RUN_KIND = ("settling run, behavioural ring and dividers fitted at this corner, "
            "PFD, pump, filter, bias and preset DAC as transistors, band and codes from the logic's "
            "calibration around the loop model")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Channel:
    name:     str
    label:    str
    integer:  int
    fraction: int
    figure:   str

    def __post_init__(self):
        channel.check(self.integer, self.fraction)

    @property
    def division(self):
        return channel.division(self.integer, self.fraction)

    @property
    def target(self):
        return channel.output_frequency(self.integer, self.fraction)

    @property
    def average(self):
        return 1 if self.fraction == 0 else AVERAGE

    @property
    def word(self):
        """Counter word of a period with no modulator step."""
        return channel.counter_word(self.integer, 0)

    def divisions(self, periods):
        """Ring cycles of each divider period from the counter's release."""
        if self.fraction == 0:
            return np.full(periods, int(round(self.division)))
        steps = mash.sequence(self.integer, self.fraction, periods)
        return np.array([2 * channel.prescaler_count(self.integer, int(step)) for step in steps])


INTEGER    = Channel("int", "6.0 GHz integer", 3, 0, "int_settle_ns")
FRACTIONAL = Channel("frac", "5.3125 GHz fractional", 1, 40, "settle_ns")


# ----------------------------------------------------------------------------
# Drivers and blocks
# ----------------------------------------------------------------------------

# Every logic level reaches a block through this inverter, as the logic's
# own output stage would drive it. The 1 fF stands for the routing to the
# block. With only the wire's 0.15 fF on these nodes ngspice failed to
# converge when an edge started inside a long step.
DRIVER = """
.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt nfin=3 m=1
Nn out in vss vss nmos_lvt nfin=2 m=1
Cout out vss 1f
.ends driver
"""

SUPPLIES = {"vdd": "vdd", "vss": "vss"}
NETS = {
    "bias": {**SUPPLIES, "iref_cp": "iref_cp", "iref_dac": "iref_dac"},
    "vset": {**SUPPLIES, **{f"code{bit}": f"code{bit}" for bit in range(trim.PRESET_BITS)},
             "iref_dac": "iref_dac",
             "out": "vset_out"},
    "cp":   {**SUPPLIES, **{name: name for name in ("en", "frac", "up", "upb", "dn", "dnb")},
             **{f"icp{bit}": f"icp{bit}" for bit in range(5)}, "iref": "iref_cp", "out": "cp_out"},
    "lpf":  {**SUPPLIES, "in": "cp_out", "out": "vctrl", "preset": "preset", "presetb": "presetb",
             "vset": "vset_out"},
    "pfd":  {**SUPPLIES, **{name: name for name in ("rst", "frac", "ref", "fb", "up", "upb", "dn", "dnb", "near")}},
}

# the filter's vdd pin reaches only its switches' wells, so a netlist from
# before that pin can still run
OPTIONAL = {("lpf", "vdd")}


def subckt_ports(text, cell):
    found = re.search(rf"(?im)^\.subckt\s+{cell}\b([^\n]*(?:\n\+[^\n]*)*)", text)
    if not found:
        raise BenchError(f"the netlist holds no {cell} subcircuit")
    words = found.group(1).replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word]


def instance(text, cell):
    """One block's instance line, its nets taken by port name."""
    ports = subckt_ports(text, cell)
    nets = NETS[cell]
    unknown = [port for port in ports if port not in nets]
    missing = [port for port in nets if port not in ports and (cell, port) not in OPTIONAL]
    if unknown or missing:
        raise BenchError(f"{cell} ports {' '.join(ports)} do not match the bench "
                         f"(unknown {unknown}, missing {missing})")
    return f"X{cell} {' '.join(nets[port] for port in ports)} {cell}"


def logic(name, pin, before, after=None, at=None):
    """A logic level through its inverter, changing from `before` to `after` at `at`."""
    def source(level):
        return "0" if level else "{vdd}"

    if after is None or after == before:
        wave = source(before)
    else:
        wave = f"pwl(0 {source(before)} {at:.6e} {source(before)} {at + EDGE:.6e} {source(after)})"
    return f"V{name} {name}_src 0 {wave}\nX{name} {name}_src {pin} vdd vss driver"


def bits(value, width):
    return [(bit, (value >> bit) & 1) for bit in reversed(range(width))]


def operating_point(body, folder, name, rise=20e-9, stop=600e-9, step=100e-12):
    """One op run of a deck body, its node voltages written as a full .ic.

    Where the op fails, the state is taken from the end of a transient that
    ramps the supply from zero over `rise` and holds it until `stop`.
    """
    control = [".control", "op", f"wrnodev {name}.ic", ".endc", ".end"]
    try:
        run(body + "\n".join(control) + "\n", folder, name)
    except SimulationError as error:
        print(f"note: {error}; taking the state from a supply ramp instead", flush=True)
        control = [".control", f"tran 10p {stop:.6e} 0 {step:g} uic", f"wrnodev {name}.ic", ".endc", ".end"]
        run(supply_ramp(body, rise) + "\n".join(control) + "\n", folder, f"{name}_ramp")
    path = Path(folder) / f"{name}.ic"
    return path, read_ic(path)


def supply_ramp(body, rise):
    """The deck body with vdd ramped from zero and every other source held at its t=0 level.

    At the fast corner the op of the settling deck failed with the pump in,
    from every start tried (gmin and source stepping, longer iteration
    limits, a .nodeset near the answer, a DC sweep of the supply), while a
    transient from zero converged. Sources at vdd follow the ramp, and the
    behavioural ring's start is moved out of reach so that its phase and
    output stay at their t=0 values.
    """
    lines = []
    for line in body.splitlines():
        found = re.match(r"^V(\w+)\s+(\S+)\s+0\s+(.+?)\s*$", line)
        if found and found[1].lower() == "vdd":
            line = f"V{found[1]} {found[2]} 0 pwl(0 0 {rise:.6e} {{vdd}})"
        elif found and found[1].lower() != "vss":
            wave = found[3]
            words = re.split(r"[\s()]+", wave.strip())
            if words[0].lower() == "pwl":
                wave = words[2]
            elif words[0].lower() == "pulse":
                wave = words[1]
            if wave == "{vdd}":
                line = f"E{found[1]} {found[2]} 0 vdd 0 1"
            else:
                line = f"V{found[1]} {found[2]} 0 {wave}"
        lines.append(line)
    text = "\n".join(lines) + "\n"
    return re.sub(r"(?im)^(\.param\b.*\btstart=)\S+", r"\g<1>1", text)


# ----------------------------------------------------------------------------
# Divider chain timing
# ----------------------------------------------------------------------------

DIVIDER_CYCLES  = 4         # fb periods after the counter's release
DIVIDER_RELEASE = 2e-9      # s


def divider_body(corner, ring_hz, word):
    period = 1 / ring_hz
    parts = [
        f"divider chain timing, {corner.name} corner",
        "* ============================================================================",
        "* divider.sp    ring edge to fb edge through div2, presc and pcount",
        "* ============================================================================",
        includes(corner),
        DRIVER,
        "Vvdd vdd 0 {vdd}",
        "Vvss vss 0 0",
        "",
        "* ring output, standing in for the vco block",
        f"Vring ring_src 0 pulse({{vdd}} 0 0.5n {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6e} {period:.6e})",
        "Xring ring_src ring vdd vss driver",
        "",
        "* counter word and release",
        logic("rst", "rst", 1, 0, DIVIDER_RELEASE),
    ]
    parts += [logic(f"k{bit}", f"k{bit}", level) for bit, level in bits(word, 3)]
    parts += [
        "",
        "* chain, loaded as in the loop",
        "Xdiv2 vdd vss ring q qb div2",
        "Xpresc vdd vss q m1 m0 pout presc",
        "Xpcount vdd vss pout q rst k2 k1 k0 m1 m0 pclk fb pcount",
        "Xfb_load fb fb_load vdd vss driver",
        "Xcount_load q count_load vdd vss driver",
        "Cpclk pclk vss {cwire}",
        "Xqb_load qb qb_load vdd vss driver",
        "",
    ]
    return "\n".join(parts) + "\n"


def _last_before(edges, moments):
    index = np.searchsorted(edges, moments) - 1
    if np.any(index < 0):
        raise measure.MeasurementError("an fb edge has no clock edge before it")
    return edges[index]


def fit_divider(corner, folder, ring_hz, word):
    """Ring edge to fb edge delay and fb's edge, from the transistor divider chain."""
    folder = Path(folder)
    body = divider_body(corner, ring_hz, word)
    state, _ = operating_point(body, folder, "divider_op")
    stop = DIVIDER_RELEASE + (DIVIDER_CYCLES + 0.5) * PERIOD
    control = [f".include {state.name}", ".control", f"tran 1p {stop:.6e} 0 {DIVIDER_STEP:g} uic",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               "wrdata divider.txt v(ring) v(q) v(fb)", ".endc", ".end"]
    run(body + "\n".join(control) + "\n", folder, "divider")
    time, waves = read_table(folder / "divider.txt", ["v(ring)", "v(q)", "v(fb)"])
    vdd = corner.vdd
    ring = measure.edges(time, waves["v(ring)"], vdd / 2, "rising")
    retime = measure.edges(time, waves["v(q)"], vdd / 2, "rising")
    feedback = measure.edges(time, waves["v(fb)"], vdd / 2, "rising")

    # the first period after release runs long, so only the later ones count
    feedback = feedback[feedback > DIVIDER_RELEASE][1:]
    if feedback.size < DIVIDER_CYCLES - 1:
        raise measure.MeasurementError(f"the divider gave {feedback.size} fb edges, "
                                       f"{DIVIDER_CYCLES - 1} or more expected; see {folder}")
    periods = np.diff(feedback) * ring_hz
    wanted = 2 * (8 + word)
    if np.any(np.abs(periods - wanted) > 0.25):
        raise measure.MeasurementError(f"fb periods of {np.round(periods, 2)} ring cycles, {wanted} wanted; "
                                       f"see {folder}")

    # the fb edge is launched by a q edge, which is launched by a ring edge
    launch = _last_before(retime, feedback)
    delay = feedback - launch + launch - _last_before(ring, launch)

    low = measure.edges(time, waves["v(fb)"], 0.1 * vdd, "rising")
    high = measure.edges(time, waves["v(fb)"], 0.9 * vdd, "rising")
    edge = np.median(high[np.searchsorted(high, feedback)] - _last_before(low, feedback))
    return ringmodel.DividerFit(float(np.mean(delay)), float(edge),
                                f"div2, presc and pcount at {ring_hz / 1e9:.4f} GHz, k {word}")


def model_divider(measured):
    """The measured divider with its edge no faster than MIN_EDGE.

    The fb edge reaches the PFD through two bench inverters, which set its
    shape there, and a faster behavioural edge only shortens the time step.
    """
    return ringmodel.DividerFit(measured.delay, max(measured.edge, MIN_EDGE), measured.source)


# ----------------------------------------------------------------------------
# DAC levels, pump currents and sequencer wait
# ----------------------------------------------------------------------------

def dac_levels(corner, folder):
    from sim import dac
    levels = np.asarray(dac.dac_levels(corner, folder), dtype=float)
    if levels.shape != (trim.PRESET_CODES,) or not np.all(np.isfinite(levels)):
        raise BenchError(f"the DAC measurement gave {levels.size} levels, {trim.PRESET_CODES} finite wanted")
    return levels


@dataclass(frozen=True)
class OffsetSequence(Sequence):
    """A settling run whose start error is taken from the fractional-mode lock point."""
    offset: float = 0.0

    @property
    def first_feedback(self):
        return super().first_feedback + self.offset


def pump_currents(corner, folder, codes):
    from sim import pump
    found = pump.pump_currents(corner, folder, list(codes))
    missing = [code for code in codes if code not in found]
    if missing:
        raise BenchError(f"the pump measurement gave no current for codes {missing}; see {folder}")
    return {code: float(found[code]) for code in codes}


def release_wait():
    """(seconds, source) of the sequencer's wait from the code change to the release."""
    from sim import dac
    wait = getattr(dac, "RELEASE_WAIT", None)
    if wait is None:
        return WAIT_STAND_IN, "stand-in, the DAC bench gives no wait yet"
    return float(wait), "the DAC's settling at the slow corner"


# ----------------------------------------------------------------------------
# Settling deck
# ----------------------------------------------------------------------------

def monitor_error(setting, divider, sequence, divisions, centre=0.0):
    """The B-source line of fb less ref (ns) from the ring model's phase, the
    modulator's steps left out, moved by `centre` (s)."""
    start = sequence.counter_start(divider.delay, divisions[0], setting.target)
    offset = start + divider.delay + PERIOD - sequence.reference_edge(sequence.first_index) + centre
    return f"Berror error vss V = {offset * 1e9:.9g} - v(xringdiv.dx) / {setting.target / 1e9:.9g}"


CLOCKS = [
    "* reference, two inverters into the PFD",
    f"Vref ref_src 0 pulse(0 {{vdd}} {REF_DELAY:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
    "Xref1 ref_src ref_mid vdd vss driver",
    "Xref2 ref_mid ref vdd vss driver",
    "",
    "* divided clock, the same two inverters",
    "Xringdiv vctrl div vss ringdiv",
    "Xfb1 div fb_mid vdd vss driver",
    "Xfb2 fb_mid fb vdd vss driver",
]


def deck_head(corner, setting, ring, divider, start, divisions, title, banner):
    """Title, banner, includes, drivers, the ring model and the supplies of a settling deck."""
    rule = "* " + "=" * 76
    return [
        f"{title}, {corner.name} corner",
        rule,
        f"* {banner}",
        rule,
        includes(corner, SETTLE_OPTIONS),
        DRIVER,
        ringmodel.subcircuit("ringdiv", ring, divider, setting.target, start, divisions),
        "Vvdd vdd 0 {vdd}",
        "Vvss vss 0 0",
    ]


def settling_body(corner, text, setting, ring, divider, sequence, divisions, centre=0.0,
                  margin=MONITOR_MARGIN, frac=False):
    start = sequence.counter_start(divider.delay, divisions[0], setting.target)
    release = sequence.release
    wired = sorted({net for cell in NETS for net in NETS[cell].values()} - set(SUPPLIES)
                   | {"ref_mid", "fb_mid", "div"})
    parts = deck_head(corner, setting, ring, divider, start, divisions, "loop settling run",
                      "settle.sp    settling from the preset, behavioural ring and dividers")
    parts += [
        "",
        *CLOCKS,
        "",
        f"* DAC from the trim's last code {setting.start} to preset code {setting.preset}",
    ]
    for name, code in (("trim's last code", setting.start), ("preset code", setting.preset)):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < trim.PRESET_CODES:
            raise BenchError(f"the {name} {code!r} is outside 0 to {trim.PRESET_CODES - 1}")
    starting = dict(bits(setting.start, trim.PRESET_BITS))
    preset = dict(bits(setting.preset, trim.PRESET_BITS))
    parts += [logic(f"code{bit}", f"code{bit}", starting[bit], preset[bit], CODE_CHANGE)
              for bit in reversed(range(trim.PRESET_BITS))]
    parts += ["", f"* pump code {setting.pump}"]
    parts += [logic(f"icp{bit}", f"icp{bit}", level) for bit, level in bits(setting.pump, 5)]
    parts += [
        "",
        "* pump on with the code change, its output held off by the PFD reset",
        logic("en", "en", 0, 1, CODE_CHANGE),
        logic("frac", "frac", int(frac)),
        "",
        "* release: PFD reset off, preset switches open",
        logic("rst", "rst", 1, 0, release),
        logic("preset", "preset", 1, 0, release),
        logic("presetb", "presetb", 0, 1, release),
        "",
        "* phase monitor for the early stop: fb less ref (ns) from the ring model's",
        "* phase, the modulator's steps left out, and the time it has held",
        monitor_error(setting, divider, sequence, divisions, centre),
        monitor("v(error)", BOUND - margin),
        "* blocks",
        *(instance(text, cell) for cell in NETS),
        "Xnear near near_load vdd vss driver",
        "",
        "* wire loads",
        *(f"C{net} {net} 0 {{cwire}}" for net in wired),
        "",
    ]
    return "\n".join(parts) + "\n"


def offset_body(corner, text, setting, ring, divider, sequence, divisions, frac=False):
    """The edges of the settling deck alone: ref and the ring model through their
    inverters into the PFD, released as in the settling run, with the control
    held at the lock voltage and the monitor's error beside them."""
    start = sequence.counter_start(divider.delay, divisions[0], setting.target)
    wired = ["ref_mid", "fb_mid", "div", "rst", *NETS["pfd"].values()]
    parts = deck_head(corner, setting, ring, divider, start, divisions, "phase monitor offset run",
                      "offset.sp    monitor against the edges, control held")
    parts += [
        f"Vctrl vctrl 0 {setting.voltage:.6f}",
        "",
        *CLOCKS,
        "",
        "* PFD released, its pump outputs on their wires only",
        logic("rst", "rst", 1, 0, sequence.release),
        logic("frac", "frac", int(frac)),
        instance(text, "pfd"),
        "Xnear near near_load vdd vss driver",
        monitor_error(setting, divider, sequence, divisions),
        "",
        "* wire loads",
        *(f"C{net} {net} 0 {{cwire}}" for net in sorted(set(wired) - set(SUPPLIES))),
        "",
    ]
    return "\n".join(parts) + "\n"


def monitor_residuals(time, waves, vdd, divisions, target):
    """Measured fb less ref at each fb edge, less the monitor there and less the
    modulator's own phase step, which the monitor leaves out (s)."""
    reference, errors = phase_record(time, waves, vdd)
    feedback = reference + errors
    counts = ringmodel.cumulative_counts(divisions)[1:feedback.size + 1]
    if counts.size < feedback.size:
        raise measure.MeasurementError(f"{feedback.size} fb edges for {counts.size} divider periods")
    mean = target * PERIOD
    steps = (counts - mean * np.arange(1, counts.size + 1)) / target
    return errors - 1e-9 * np.interp(feedback, time, waves["v(error)"]) - steps


def monitor_offset(corner, folder, text, setting, ring, divider, divisions, frac=False):
    """(median, spread) of the monitor's residual against the edges, seconds.

    The monitor leaves out the inverters and the edge shapes between the
    sources and the PFD, so it is moved by this median before the run."""
    folder = Path(folder)
    sequence = Sequence(MONITOR_WAIT, MONITOR_CYCLES + 2)
    body = offset_body(corner, text, setting, ring, divider, sequence, divisions, frac)
    state, _ = operating_point(body, folder, "offset_op")
    stop = sequence.first_feedback + (MONITOR_CYCLES + 0.5) * PERIOD
    step = FAST_STEP if corner.name == "fast" else MAX_STEP
    columns = ["v(ref)", "v(fb)", "v(error)"]
    control = [f".include {state.name}", ".control", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=12", f"tran 10p {stop:.6e} 0 {step:g}",
               f"wrdata offset.txt {' '.join(columns)}", ".endc", ".end"]
    run(body + "\n".join(control) + "\n", folder, "offset")
    time, waves = read_table(folder / "offset.txt", columns)
    try:
        residuals = monitor_residuals(time, waves, corner.vdd, divisions, setting.target)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"offset run: {error}; see {folder / 'offset.log'}") from None
    if residuals.size < MONITOR_CYCLES:
        raise measure.MeasurementError(f"offset run: {residuals.size} fb edges, {MONITOR_CYCLES} wanted; "
                                       f"see {folder / 'offset.log'}")
    median = float(np.median(residuals))
    return median, float(np.max(np.abs(residuals - median)))


def monitor(error, bound, name="held"):
    """A node whose voltage is the time (ns) that `error` (an expression in ns) has held.

    While |error| stays within `bound` the node charges at 1 V a nanosecond,
    and outside it the node is cleared with a 20 ps time constant. Nothing in
    the loop reads it, so it only tells the control block when to stop.
    """
    # a product, not pow(), because pow of a negative base gave NaN inside Newton
    size = f"sqrt({error} * {error} + 1e-8)"
    inside = f"0.5 * (1 - tanh(({size} - {bound * 1e9:.6g}) / {MONITOR_EDGE * 1e9:.6g}))"
    return "\n".join([
        f"B{name} vss {name} I = 1e-3 * {inside} - {1e-12 / MONITOR_RESET:.6g} * (1 - {inside}) * v({name})",
        f"C{name} {name} vss 1p",
    ]) + "\n"


def settle_control(hold, stop, columns, output, max_step=MAX_STEP, name="held"):
    """Run the transient until `stop`, or until the monitor has held for `hold` seconds.

    The run starts from an operating point that holds the nodes of the
    deck's .ic lines, and the held time from zero, which the operating point
    alone leaves undefined while the error is inside its bound.
    """
    return "\n".join([
        f".ic v({name})=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"stop when v({name}) > {hold * 1e9:.6g}",
        f"tran 10p {stop:.6e} 0 {max_step:g}",
        f"wrdata {output} {' '.join(columns)}",
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n"


# ----------------------------------------------------------------------------
# Waveforms and figures
# ----------------------------------------------------------------------------

COLUMNS = ["v(ref)", "v(fb)", "v(vctrl)", "v(cp_out)", "v(vset_out)", "v(error)", "v(held)"]


def phase_record(time, waves, vdd):
    reference = measure.edges(time, waves["v(ref)"], vdd / 2, "rising")
    feedback = measure.edges(time, waves["v(fb)"], vdd / 2, "rising")
    if reference.size < 10 or feedback.size < 10:
        raise measure.MeasurementError(f"{reference.size} ref and {feedback.size} fb edges found")
    return measure.phase_error(reference, feedback)


PLOT_SIZE   = 100_000                 # bytes, at most
PHASE_RANGE = (-100e-12, 600e-12)     # s, widened to the record
SHOWN_FROM  = -20e-9                  # s, control shown from before the release
PLOT_KIND   = ("settling run: behavioural ring and dividers, transistor PFD, pump, filter, "
               "bias and DAC")


def _column(record, name, least=2):
    if name not in record:
        raise measure.MeasurementError(f"the lock record has no {name}")
    return measure.vector(np.atleast_1d(record[name]), f"lock record {name}", least)


def plot(path, record):
    """Control voltage (top) and phase error (bottom) against time after release, as a PNG."""
    path = Path(path)
    time, vctrl = _column(record, "time"), _column(record, "vctrl")
    edges, errors = _column(record, "edges"), _column(record, "errors")
    release = float(_column(record, "release", 1)[0])
    average = int(_column(record, "average", 1)[0])
    if time.size != vctrl.size or edges.size != errors.size:
        raise measure.MeasurementError(f"the lock record holds {time.size} times for {vctrl.size} control "
                                       f"values and {edges.size} edges for {errors.size} errors")
    for name in ("label", "corner"):
        if not isinstance(record.get(name), str):
            raise measure.MeasurementError(f"the lock record has no {name}")
    since = time - release
    keep = since >= SHOWN_FROM
    if np.count_nonzero(keep) < 2:
        raise measure.MeasurementError("the lock record ends before the release")
    after = edges - release

    # panels
    figure = Figure(figsize=(6.4, 4.8), dpi=80)
    top, bottom = figure.subplots(2, 1, sharex=True)
    top.plot(since[keep] * 1e9, vctrl[keep] * 1e3, color="tab:blue", linewidth=0.9)
    top.set_ylabel("control voltage (mV)")
    for bound in (-BOUND, 0.0, BOUND):
        bottom.axhline(bound * 1e12, color="grey", linestyle=":", linewidth=0.9)
    bottom.plot(after * 1e9, errors * 1e12, color="tab:red", linewidth=0.9, label="fb less ref")
    if average > 1 and errors.size >= average:
        bottom.plot(after[average - 1:] * 1e9, measure.moving_average(errors, average) * 1e12,
                    color="tab:green", linewidth=0.9, label=f"{average}-cycle mean")
        bottom.legend(fontsize=7, loc="upper right")
    low, high = min(PHASE_RANGE[0], float(errors.min())), max(PHASE_RANGE[1], float(errors.max()))
    bottom.set_ylim(low * 1e12, high * 1e12)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time after release (ns)")
    bottom.set_xlim(since[keep][0] * 1e9, since[keep][-1] * 1e9)
    for axes in (top, bottom):
        axes.axvline(0.0, color="black", linewidth=0.6)
        axes.grid(True, linewidth=0.3)
    figure.suptitle(f"{record['label']} channel, {record['corner']} corner\n{PLOT_KIND}", fontsize=8)
    figure.tight_layout()

    # file
    figure.savefig(path)
    if path.stat().st_size > PLOT_SIZE:
        raise measure.MeasurementError(f"{path} is {path.stat().st_size} bytes, over {PLOT_SIZE}")
    print(f"lock plot {path.name}: {since[keep][0] * 1e9:.0f} to {since[keep][-1] * 1e9:.0f} ns after release")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Clock:
    """CPU time of the ngspice runs in each step."""

    def __init__(self):
        self.last = child_seconds()
        self.steps = []

    def lap(self, name):
        now = child_seconds()
        self.steps.append((name, now - self.last))
        self.last = now
        return self.steps[-1][1]


def measure_blocks(corner, folder, loop, clock):
    """The divider, the DAC, and the band, codes and curves that the logic chose at this corner."""
    levels = dac_levels(corner, folder / "dac")
    clock.lap("DAC levels")
    print(f"DAC levels: code 0 {levels[0]:.4f} V, code {levels.size - 1} {levels[-1]:.4f} V, "
          f"mean step {np.mean(np.diff(levels)) * 1e3:.3f} mV")

    try:
        chosen = calibration.calibrate(corner, loop, folder / "logic", levels)
    except calibration.CalibrationError as error:
        raise BenchError(str(error)) from None
    clock.lap("logic and the curves it reached")
    for line in calibration.lines(chosen):
        print(line)
    for name, code in (("preset code", chosen.code), ("trim's last code", chosen.start)):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < trim.PRESET_CODES:
            raise BenchError(f"the logic's {name} {code!r} is outside 0 to {trim.PRESET_CODES - 1}; "
                             f"see {folder / 'logic'}")
    for band in (chosen.band - 1, chosen.band, chosen.band + 1):
        if band in chosen.curves:
            curve = chosen.curves[band]
            print(f"band {band} curve: " + ", ".join(
                f"{volts:.2f} V {hertz / 1e9:.4f} GHz" for volts, hertz in zip(curve.volts, curve.hertz)))

    measured = fit_divider(corner, folder / "divider", loop.target, loop.word)
    clock.lap("divider chain")
    divider = model_divider(measured)
    print(f"divider: {measured.source}, ring edge to fb edge {measured.delay * 1e12:.1f} ps, "
          f"fb edge {measured.edge * 1e12:.1f} ps (model {divider.edge * 1e12:.1f} ps)")

    current = pump_currents(corner, folder / "pump", (chosen.icp,))[chosen.icp]
    clock.lap("pump current")
    try:
        voltage = trim.lock_voltage(chosen.curve, loop.target)
    except ValueError as error:
        raise BenchError(f"the logic's band {chosen.band}: {error}") from None
    setting = trim.Setting(chosen.band, loop.target, loop.division, voltage,
                           trim.gain(chosen.curve, voltage), chosen.code, float(levels[chosen.code]),
                           chosen.start, float(levels[chosen.start]), chosen.icp, current)
    return chosen.curve, divider, setting


def partial(path, sequence, setting, corner, clock):
    """What a failed settling run wrote before it stopped, for its log only."""
    try:
        time, waves = read_table(path, COLUMNS)
    except SimulationError:
        return
    print(f"failed run: record ends at {time[-1] * 1e9:.1f} ns, "
          f"{(time[-1] - sequence.release) / PERIOD:.0f} cycles after release")
    if time[-1] > sequence.release:
        vctrl = float(np.interp(sequence.release, time, waves["v(vctrl)"]))
        print(f"failed run: vctrl at release {vctrl:.4f} V against the measured level "
              f"{setting.preset_level:.4f} V ({(vctrl - setting.preset_level) * 1e3:+.2f} mV), not a figure")
    try:
        edges, errors = phase_record(time, waves, corner.vdd)
        print("failed run: phase error every 10 cycles (ps): "
              + " ".join(f"{error * 1e12:.0f}" for error in errors[::10]))
    except measure.MeasurementError:
        pass
    print("cpu time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in clock.steps))


def settling_run(corner, folder, loop, cycles=SETTLE_CYCLES):
    """Measure the blocks, trim, and run the loop from the preset; returns the record."""
    folder = Path(folder)
    clock = Clock()
    print(f"run kind: {RUN_KIND}")
    print(f"channel: {loop.label} (I {loop.integer}, F {loop.fraction}), corner {corner.name}, "
          f"{cycles} reference cycles after release")

    curve, divider, setting = measure_blocks(corner, folder, loop, clock)
    ring = ringmodel.fit_ring(curve)
    print(f"setting: band {setting.band}, lock voltage on its curve {setting.voltage:.4f} V, "
          f"KVCO {setting.kvco / 1e9:.3f} GHz/V at that voltage")
    print(f"setting: preset code {setting.preset} (measured level {setting.preset_level:.4f} V), "
          f"trim's last code {setting.start} ({setting.start_level:.4f} V, "
          f"{(setting.start_level - setting.preset_level) * 1e3:+.1f} mV)")
    gap = setting.preset_level - setting.voltage
    print(f"setting: preset level {gap * 1e3:+.2f} mV from the lock voltage on the band's curve")
    aimed = loopsim.LOOP_GAIN if loop.fraction != 0 else loopsim.INT_GAIN
    print(f"setting: pump code {setting.pump} (measured {setting.current * 1e6:.1f} uA), "
          f"ICP KVCO / N {setting.loop_gain * 1e6 / 1e9:.3f} uA GHz/V against the trim's {aimed * 1e6 / 1e9:.3f}")

    # In fractional mode the pump's offset holds the loop where the up
    # pulse's charge matches the offset's, and the run starts its phase
    # error from there. The bench measures no reset pulse, and the
    # difference of the two sources over it moves that point by under 1 ps.
    frac = loop.fraction != 0
    lock_offset = 0.0
    if frac:
        from sim import pump
        up, down, offset = pump.offset_currents(corner, folder / "offset_currents", (setting.pump,),
                                                setting.voltage)[setting.pump]
        lock_offset = pump.lock_point(up, down, offset, PERIOD)
        clock.lap("offset current")
        print(f"fractional offset: {offset * 1e6:.3f} uA against up {up * 1e6:.3f} uA at code {setting.pump} "
              f"and {setting.voltage:.4f} V, lock expected {lock_offset * 1e12:.1f} ps late")

    wait, source = release_wait()
    sequence = OffsetSequence(wait, cycles, lock_offset)
    divisions = loop.divisions(cycles + 10)
    print(f"sequence: code change at {CODE_CHANGE * 1e9:.1f} ns, wait {wait * 1e9:.0f} ns ({source}), "
          f"release at {sequence.release * 1e9:.2f} ns, first fb edge at {sequence.first_feedback * 1e9:.2f} ns, "
          f"stop at {sequence.stop * 1e9:.1f} ns unless held sooner")
    print(f"divider: mean division {np.mean(divisions):.4f} over {divisions.size} periods")

    text = corner.netlist.read_text()
    centre, spread = monitor_offset(corner, folder / "offset", text, setting, ring, divider, divisions, frac)
    margin = spread + MONITOR_SLACK
    clock.lap("monitor offset run")
    print(f"phase monitor: centred by {centre * 1e12:+.2f} ps from its offset run "
          f"(spread {spread * 1e12:.2f} ps), bound {(BOUND - margin) * 1e12:.2f} ps")
    body = settling_body(corner, text, setting, ring, divider, sequence, divisions, centre - lock_offset, margin,
                         frac)
    state, voltages = operating_point(body, folder, f"{loop.name}_op")
    for node in ("vctrl", "xringdiv.dx", "xringdiv.p"):
        if node not in voltages:
            raise SimulationError(f"{state} sets no {node}")
    op_seconds = clock.lap("operating point")
    print(f"operating point: {len(voltages)} nodes, vctrl {voltages['vctrl']:.4f} V, "
          f"vset_out {voltages.get('vset_out', float('nan')):.4f} V, {op_seconds:.1f} s CPU")

    # the mean over the last cycles lags the error, so a mean's hold waits that much longer
    hold = (HOLD + (loop.average if loop.average > 1 else 0)) * PERIOD
    step = FAST_STEP if corner.name == "fast" else MAX_STEP
    control = settle_control(hold, sequence.stop, COLUMNS, f"{loop.name}.txt", step)
    log = folder / f"{loop.name}_settle.log"
    try:
        run(body + f".include {state.name}\n" + control, folder, f"{loop.name}_settle")
    except SimulationError:
        clock.lap("settling run")
        partial(folder / f"{loop.name}.txt", sequence, setting, corner, clock)
        raise
    clock.lap("settling run")

    try:
        time, waves = read_table(folder / f"{loop.name}.txt", COLUMNS)
    except SimulationError as error:
        raise SimulationError(f"{error}; see {log}") from None
    ended = time[-1]
    early = ended < sequence.stop - PERIOD
    run_cycles = (ended - sequence.release) / PERIOD
    try:
        edges, errors = phase_record(time, waves, corner.vdd)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{error}; see {log}") from None

    # In fractional mode the error is judged from the loop's own operating
    # point, the mean over the last HOLD cycles
    if frac:
        if errors.size < HOLD:
            raise measure.MeasurementError(f"{errors.size} fb edges, fewer than the {HOLD} of the hold; see {log}")
        point = float(np.mean(errors[-HOLD:]))
        print(f"fractional operating point: mean error of the last {HOLD} cycles {point * 1e12:+.2f} ps, "
              f"{(point - lock_offset) * 1e12:+.2f} ps from the offset currents' estimate")
        errors = errors - point
    if abs(edges[0] - sequence.reference_edge(sequence.first_index)) > PERIOD / 2:
        raise measure.MeasurementError(f"the first fb edge pairs with the ref edge at {edges[0] * 1e9:.2f} ns, "
                                       f"not the one after the release; see {log}")

    at_release = {name: float(np.interp(sequence.release, time, waves[f"v({name})"]))
                  for name in ("vctrl", "cp_out", "vset_out")}
    preset_error = abs(at_release["vctrl"] - setting.preset_level)
    print(f"release: vctrl {at_release['vctrl']:.4f} V, cp_out {at_release['cp_out']:.4f} V, "
          f"vset_out {at_release['vset_out']:.4f} V against the measured level {setting.preset_level:.4f} V")
    shown = min(HOLD, errors.size)
    print(f"phase error: first {errors[0] * 1e12:.1f} ps, last {shown} cycles within "
          f"{np.max(np.abs(errors[-shown:])) * 1e12:.2f} ps"
          + (f", {loop.average}-cycle mean within "
             f"{np.max(np.abs(measure.moving_average(errors, loop.average)[-shown:])) * 1e12:.2f} ps"
             if loop.average > 1 and errors.size >= loop.average + shown else ""))
    residuals = monitor_residuals(time, waves, corner.vdd, divisions, setting.target)
    print(f"phase monitor: measured error less the centred monitor, median "
          f"{np.median(residuals) * 1e12:+.2f} ps, range {np.min(residuals) * 1e12:+.2f} to "
          f"{np.max(residuals) * 1e12:+.2f} ps")
    print(f"settling run: {run_cycles:.0f} cycles after release, "
          + ("ended early, the error having held" if early else "ran its whole length"))
    print("cpu time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in clock.steps)
          + f", total {sum(seconds for _, seconds in clock.steps):.0f} s")

    failure = None
    if early and measure.early_stop(errors, BOUND, HOLD, loop.average) is None:
        failure = (f"the run ended at {ended * 1e9:.1f} ns but its record never held "
                   f"{HOLD} cycles within {BOUND * 1e12:.0f} ps")
    try:
        settled = measure.settle_time(edges, errors, BOUND, start=sequence.release, average=loop.average,
                                      hold=HOLD)
        print(f"settling run: settled {settled * 1e9:.1f} ns after release")
    except measure.MeasurementError as error:
        settled, failure = None, failure or str(error)

    record = dict(time=time, vctrl=waves["v(vctrl)"], edges=edges, errors=errors, settle=settled,
                  release=sequence.release, average=loop.average, label=loop.label, corner=corner.name)
    plot(folder / f"{loop.name}_lock.png", record)
    if failure:
        raise measure.MeasurementError(f"{loop.label}: {failure}; see {log}")
    return dict(settle=settled, preset_error=preset_error, gap=abs(setting.preset_level - setting.voltage),
                cycles=run_cycles, early=early)


def main(loop=INTEGER, argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m benches.{'loop' if loop is INTEGER else 'fractional'}")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES,
                        help="reference cycles after release, for short trial runs")
    args = parser.parse_args(argv)
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    cores.hurry()
    corner = Corner.from_environment()
    folder = Path(corner.folder) / loop.name
    try:
        result = settling_run(corner, folder, loop, args.cycles)
    except (SimulationError, measure.MeasurementError, mash.BuildError, BenchError, ImportError,
            ValueError, RuntimeError) as error:
        print(f"{loop.label} settling run at {corner.name} gave no figure: {error}", file=sys.stderr)
        return 1
    print(f"preset_gap_mv = {result['gap'] * 1e3:.2f}")
    if loop.fraction == 0:
        print(f"preset_error_mv = {result['preset_error'] * 1e3:.2f}")
    print(f"{loop.figure} = {result['settle'] * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
