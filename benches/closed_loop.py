# ============================================================================
# closed_loop.py    all-transistor loop runs started in lock
# ============================================================================

import importlib
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import channel, mash, trim
from sim import counting

from benches import calibration
from sim.measure import MeasurementError
from sim.spice import GEAR, OPTIONS, SimulationError, includes, run_timed, top

RUN_KIND = ("schematic transistor run: every block as transistors from the corner's netlist, "
            "joined by the top demtic subcircuit, with the modulator RTL in d_cosim")

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

F_REF         = channel.F_REF
PERIOD        = 1 / F_REF
KEPT          = 10          # reference periods checked after the discarded one
EDGE          = 20e-12      # s, every bench source edge
PRESET_OPEN   = 0.1e-9      # s, preset switches open
MODULATOR_RELEASE = 1.5e-9  # s, modulator reset falls, after the stray fb edge that can follow
                            # the counter's release (0.57 ns at typical) and before fb edge 1
                            # (2.8 ns or later); a stray edge counted by the modulator shifted
                            # its sequence by one period against the expected one
COUNTER_RELEASE   = 0.3e-9  # s, pcount reset falls
PFD_LEAD      = 1.0e-9      # s, PFD release ahead of the first comparison
QUIET         = 1.5e-9      # s, stretch before the release that sets the start level
FIRST_CYCLES  = 48          # ring cycles from the counter's release to fb edge 1, at most
FIRST_LEAST   = 12          # ring cycles from the release before an fb edge can end a period
RING_SPAN     = 1.5e-9      # s, ring period read over this stretch before fb
WORD_READ     = 0.5e-9      # s, counter word of the discarded period read this far before fb edge 1
TAIL          = 0.6e-9      # s, run past the last predicted edge: the loop can leave an fb
                            # edge 0.25 ns late after ten periods (6.99 GHz, typical), and a
                            # ring edge must follow it
SPINE_LOAD    = 100e-15     # F, clock spine behind buf
MOVE_LEAST    = 0.2e-3      # V, least correction that counts, against the run with no error

# The two settings that converge on an all-transistor ring run with these
# tolerances; trap at a 50 ps step stops within a nanosecond. On the whole
# top both took a median step of 0.9 ps, set by the truncation error and not
# by the step limit, and cost the same within 10%, so trap is kept.
METHODS = {
    "trap": (OPTIONS, 2e-12),
    "gear": (GEAR, 50e-12),
}
METHOD = "trap"

# ngspice lowers trtol for the whole circuit from 7 to 1 when an XSPICE 'A'
# device is present (here the modulator and its bridges), so the ring and
# dividers took a 0.9 ps median step. xtrtol keeps the default. Against
# trtol = 1 over 12 ns of int_quiet at typical: ring period 166.13 against
# 166.09 ps (0.03 %), supply charge 0.04 %, vctrl 0.01 mV, at 0.45 of the CPU.
# The static settle from a supply ramp keeps trtol = 1: with 7 it stopped at
# 7.7 ns (slow) and 0.9 ns (fast), and it costs little either way.
XTRTOL = 7

# The ring is pinned in the settle run and set apart in the start state. The
# later runs begin with an operating point that holds every node of the start
# state, not with uic: uic starts the devices' internal nodes at zero, which
# threw the pump reference to 1.2 V at the first step, and the pump's replica
# and dump nodes then drifted 200 mV in 12 ns. Stage 3 feeds
# the output tap, so it sits at a rail and div2's clock is static low.
RING_NODES = ("xdut.xvco.ring1", "xdut.xvco.ring2", "xdut.xvco.ring3")
RING_START = (1.0, 0.5, 0.0)    # shares of vdd

CONTROL = "xdut.vctrl"
SAVED   = ["v(ref)", "v(fb)", "v(clk)", f"v({CONTROL})", "v(k2)", "v(k1)", "v(k0)", "i(vvdd)"]
COLUMNS = ["ref", "fb", "clk", "vctrl", "k2", "k1", "k0", "supply"]


@dataclass(frozen=True)
class Channel:
    name:     str
    label:    str
    integer:  int
    fraction: int

    @property
    def fractional(self):
        return self.fraction != 0

    @property
    def division(self):
        return channel.division(self.integer, self.fraction)

    @property
    def target(self):
        return channel.output_frequency(self.integer, self.fraction)

    def counts(self, steps):
        """Ring cycles of the periods that follow modulator outputs c."""
        return np.array([2 * channel.prescaler_count(self.integer, int(step)) for step in steps])


INTEGER    = Channel("int", "6.0 GHz integer", 3, 0)
FRACTIONAL = Channel("frac", "5.3125 GHz fractional", 1, 40)
TOP_RATE   = Channel("top", "6.99 GHz", 4, 63)


class RunError(RuntimeError):
    """A run or measure that failed, naming the run and its log."""


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Band, preset and pump codes measured at this corner
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Setting:
    band:    int
    curve:   float      # V, lock voltage on the band's tuning curve
    kvco:    float      # Hz/V at that voltage
    preset:  int
    level:   float      # V, the DAC's measured output at the preset code
    pump:    int
    current: float      # A, the pump's measured current at its code


def _helper(name, function):
    try:
        module = importlib.import_module(f"sim.{name}")
    except ImportError as error:
        raise RunError(f"sim.{name} is not available ({error}), so the {function} cannot be "
                       f"measured at this corner") from None
    if not hasattr(module, function):
        raise RunError(f"sim.{name} has no {function}()")
    return getattr(module, function)


def measured_setting(corner, loop, folder):
    """Band, preset code and pump code that the logic chose around the curves and
    DAC levels measured at the corner, and the pump's current at its code."""
    folder = Path(folder)
    dac_levels = _helper("dac", "dac_levels")
    pump_currents = _helper("pump", "pump_currents")

    try:
        levels = np.asarray(dac_levels(corner, folder / "dac"), dtype=float)
    except (MeasurementError, SimulationError, ValueError) as error:
        raise RunError(f"preset DAC at {corner.name}: {error}; runs in {folder / 'dac'}") from None
    if levels.shape != (trim.PRESET_CODES,) or not np.all(np.isfinite(levels)):
        raise RunError(f"preset DAC at {corner.name}: {levels.size} levels, "
                       f"{trim.PRESET_CODES} finite wanted; runs in {folder / 'dac'}")
    try:
        chosen = calibration.calibrate(corner, loop, folder / "logic", levels)
        voltage = trim.lock_voltage(chosen.curve, loop.target)
    except (calibration.CalibrationError, SimulationError, ValueError) as error:
        raise RunError(f"calibration for {loop.label}: {error}; runs in {folder / 'logic'}") from None
    for line in calibration.lines(chosen):
        print(f"{loop.name}: {line}")
    if not 0 <= chosen.code < trim.PRESET_CODES:
        raise RunError(f"calibration for {loop.label}: preset code {chosen.code} is outside 0 to "
                       f"{trim.PRESET_CODES - 1}; runs in {folder / 'logic'}")

    try:
        measured = pump_currents(corner, folder / "pump", [chosen.icp])
    except (SimulationError, ValueError) as error:
        raise RunError(f"pump at {corner.name}: {error}; runs in {folder / 'pump'}") from None
    current = measured.get(chosen.icp)
    if current is None or not (np.isfinite(current) and current > 0):
        raise RunError(f"pump at {corner.name}: no positive current for code {chosen.icp}; "
                       f"runs in {folder / 'pump'}")
    setting = Setting(chosen.band, voltage, trim.gain(chosen.curve, voltage), chosen.code,
                      float(levels[chosen.code]), chosen.icp, float(current))
    return setting, list(chosen.curves.values())


def top_subckt(folder):
    try:
        return top(folder)
    except SimulationError as error:
        raise RunError(str(error)) from None


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# Every logic input of the top is driven by one inverter, the logic's own
# output stage. Its bench supply is kept apart from the top's.
STAGES = """
.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt nfin=3 m=1
Nn out in vss vss nmos_lvt nfin=2 m=1
.ends driver

.subckt load in vdd vss
Np out in vdd vdd pmos_lvt nfin=2 m=1
Nn out in vss vss nmos_lvt nfin=2 m=1
Cout out vss {cwire}
.ends load
"""

PORTS = ("vdd vss ref band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 "
         "code7 code6 code5 code4 code3 code2 code1 code0 k2 k1 k0 div_rst pfd_rst cp_en frac preset presetb "
         "clk div2_q fb near")

SETTLE     = "settle"
CALIBRATE  = "calibrate"
CLOSED     = "closed"

SUPPLY_RAMP  = 1e-9         # s, settle run
SETTLE_TIME  = 400e-9       # s, static settle; the bias alone takes 99 ns after a supply ramp
                            # (bias check, every corner), and at 40 ns the pump's dump node
                            # still drifted 1 mV a ns, 12 mV below the output
SETTLE_STEP  = 0.05e-9      # s, maximum step of the static settle run; at 1 ns the slow run
                            # stopped at 20.5 ns, and with the pump's lvt dump switches and the
                            # logic's codes at 0.1 and 0.2 ns it stopped at 12.3 and 21.3 ns
                            # of the supply ramp's settling
FILTER_NODES = ("xdut.cp_out", "xdut.xlpf.zero", "xdut.vctrl")


@dataclass(frozen=True)
class Timing:
    """Source times of one run, seconds."""
    stop:        float
    ref_first:   float = 1.0e-9      # s, first rising ref edge at the source
    pfd_release: float = None        # None keeps the PFD in reset


def _bits(name, value, width):
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in reversed(range(width))]


def _step(falling, moment):
    """A step of the port level at `moment`, as the wave of its inverter's input."""
    low, high = ("0", "{vdd}") if falling else ("{vdd}", "0")
    return f"pwl(0 {low} {moment:.6e} {low} {moment + EDGE:.6e} {high})"


def _driven(name, port_high=None, wave=None):
    """A source into one inverter into a port; the source carries the port's complement."""
    if wave is None:
        wave = "0" if port_high else "{vdd}"
    return [f"V{name} {name}_in 0 {wave}", f"X{name} {name}_in {name} vdd_bench 0 driver"]


def deck(corner, title, loop, setting, topfile, phase, timing, state=None, method=METHOD):
    """One run of the whole top with its drivers, loads and the modulator."""
    options, max_step = METHODS[method]
    vdd = corner.vdd
    tran = phase != SETTLE
    supply = f"pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})" if phase == SETTLE else "{vdd}"
    parts = [
        f"{title}: {RUN_KIND}, {corner.name} corner, {loop.label}, {phase} run",
        "* " + "=" * 76,
        f"* {title}.sp    whole loop on transistors, {phase} run",
        "* " + "=" * 76,
        includes(corner, options).rstrip(),
        f".include {topfile}",
        STAGES,
        "* supplies",
        f"Vvdd vdd 0 {supply}",
        f"Vbench vdd_bench 0 {supply}",
        "Vvss vss 0 0",
        "",
    ]

    # reference through its driver; the port is the source's complement
    ref_low = timing.ref_first - EDGE / 2
    parts += ["* reference"]
    if tran:
        parts += _driven("ref", wave=f"pulse({{vdd}} 0 {ref_low:.6e} {EDGE} {EDGE} "
                                      f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})")
    else:
        parts += _driven("ref", False)

    parts += [f"* band {setting.band}, preset code {setting.preset}, pump code {setting.pump}"]
    for name, high in _bits("band", setting.band, 5) + _bits("icp", setting.pump, 5) \
            + _bits("code", setting.preset, trim.PRESET_BITS):
        parts += _driven(name, high)

    parts += ["* pump on, its offset in fractional mode, preset open"]
    parts += _driven("cp_en", True) + _driven("frac", loop.fractional)
    parts += _driven("preset", False) + _driven("presetb", True)

    parts += ["* counter and PFD reset"]
    parts += _driven("div_rst", wave=_step(True, COUNTER_RELEASE)) if tran else _driven("div_rst", True)
    if tran and timing.pfd_release is not None:
        parts += _driven("pfd_rst", wave=_step(True, timing.pfd_release))
    else:
        parts += _driven("pfd_rst", True)

    # the bridges carry the complement of k, so that each driver gives k at its port
    modulator = (f"pwl(0 {{vdd}} {MODULATOR_RELEASE:.4e} {{vdd}} {MODULATOR_RELEASE + EDGE:.4e} 0)"
                 if tran else "{vdd}")
    levels = [("frac", loop.fractional)] + _bits("i", loop.integer, 3) + _bits("f", loop.fraction, 6)
    inputs = ("modulator_rst", *(f"{name}_level" for name, _ in levels), "fb")
    parts += [
        "",
        f"* modulator, I = {loop.integer}, F = {loop.fraction}",
        f"Vmodulator_rst modulator_rst 0 {modulator}",
    ]
    parts += [f"V{name}_level {name}_level 0 {{{'vdd' if high else '0'}}}" for name, high in levels]
    parts += [mash.cosim_lines(vdd, inputs=inputs, outputs=("k2_in", "k1_in", "k0_in"),
                               inverted=True).rstrip()]
    parts += [f"Xk{bit} k{bit}_in k{bit} vdd_bench 0 driver" for bit in (2, 1, 0)]

    parts += [
        "",
        "* top and its loads",
        f"Xdut {PORTS} demtic",
        f"Cspine clk 0 {SPINE_LOAD:g}",
        "Xcount_load div2_q vdd_bench 0 load",
        "Xfb_load fb vdd_bench 0 load",
        "Xnear_load near vdd_bench 0 load",
        "",
    ]

    if phase == SETTLE:
        parts += ["* ring pinned apart, so that div2's clock is static"]
        parts += [f"Vpin{index} {node} 0 pwl(0 0 {SUPPLY_RAMP:.3e} {share * vdd:.6g})"
                  for index, (node, share) in enumerate(zip(RING_NODES, RING_START), 1)]
        parts += ["* filter at the preset DAC's measured level",
                  ".ic " + " ".join(f"v({node})={setting.level:.6f}" for node in FILTER_NODES)]
        analysis = [f"save {' '.join(SAVED)}",
                    f"tran 10p {SETTLE_TIME:.4e} 0 {SETTLE_STEP:.3e} uic",
                    f"wrnodev {title}.ic"]
    else:
        parts += ["* settled state, ring set apart", f".include {state}"]
        analysis = [f"save {' '.join(SAVED)}",
                    f"tran 1p {timing.stop:.6e} 0 {max_step:.3e}",
                    f"wrdata {title}.txt {' '.join(SAVED)}"]
    tolerance = [f"set xtrtol={XTRTOL:g}"] if tran else []
    parts += ["", ".options klu", ".control", *tolerance, "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12", *analysis, ".endc", ".end"]
    return "\n".join(parts) + "\n"


def start_state(path, folder, name, vdd):
    """The settled state as .ic lines, with the ring nodes set apart.

    The operating point of the whole top failed at the typical corner (gmin
    and source stepping both gave up), so a static run with the ring pinned
    and the supplies ramped stands in for one.
    """
    path = Path(path)
    if not path.is_file():
        raise RunError(f"the settle run wrote no node voltages ({path})")
    kept, ring = [], {}
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line, re.IGNORECASE)
        if not found:
            continue
        node = found[1].lower()
        try:
            value = float(found[2])
        except ValueError:
            raise RunError(f"{path}: unreadable value in '{line.strip()}'") from None
        if not np.isfinite(value):
            raise RunError(f"{path}: {node} is {value}")
        if node in RING_NODES:
            ring[node] = value
            continue
        kept.append(f".ic v({found[1]})={value:.9g}")
    missing = [node for node in RING_NODES if node not in ring]
    if missing or len(kept) < 100:
        raise RunError(f"{path} holds {len(kept)} node voltages"
                       + (f" and none for {' '.join(missing)}" if missing else ""))
    kept += [f".ic v({node})={share * vdd:.6g}" for node, share in zip(RING_NODES, RING_START)]
    target = Path(folder) / f"{name}.ic"
    target.write_text(f"* settled state from {path.name}, ring set apart\n" + "\n".join(kept) + "\n")
    return target


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Record:
    name:    str
    log:     Path
    time:    np.ndarray
    waves:   dict
    seconds: float
    stop:    float

    def __getitem__(self, name):
        return self.waves[name]


def read_waves(path, stop, title, log):
    """The run's waveform file, or RunError naming the run and its log."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"run {title}: no readable waveform ({error}); see {log}") from None
    if data.shape[1] != len(COLUMNS) + 1 or data.shape[0] < 100:
        raise RunError(f"run {title}: waveform garbled, {data.shape[0]} rows of "
                       f"{data.shape[1]} columns; see {log}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise RunError(f"run {title}: waveform holds non-finite values or a time that does not rise; see {log}")
    if data[-1, 0] < 0.999 * stop:
        raise RunError(f"run {title}: waveform ends at {data[-1, 0] * 1e9:.3f} ns of "
                       f"{stop * 1e9:.3f} ns; see {log}")
    waves = {name: data[:, index + 1] for index, name in enumerate(COLUMNS)}
    waves["supply"] = -waves["supply"]
    return data[:, 0], waves


def simulate(folder, title, text, stop):
    folder = Path(folder)
    try:
        seconds = run_timed(text, folder, title)[1]
    except SimulationError as error:
        raise RunError(str(error)) from None
    log = folder / f"{title}.log"
    time, waves = read_waves(folder / f"{title}.txt", stop, title, log)
    return Record(title, log, time, waves, seconds, stop)


@dataclass(frozen=True)
class Start:
    """The calibration run's view of a start from the settled state."""
    state:     Path         # settled state with the ring set apart
    first:     float        # s, fb edge 1, the end of the counter's first period
    ring:      float        # s, ring period before that edge
    ref_delay: float        # s, ref driver delay, port edge less source edge
    seconds:   float        # CPU of the settle and calibration runs
    span:      float        # s simulated


def calibrate(corner, folder, loop, setting, topfile):
    """Settle the top with everything static, then run it with the PFD in
    reset through the counter's first period, which shows when fb edge 1
    comes and how fast the ring runs at the preset level.

    The retiming flop that drives fb is left by the static settle in a state
    that differs between corners, so fb can rise just after the release.
    Such an edge ends no period and is skipped, and the first period after
    the release is the one discarded.
    """
    folder = Path(folder)
    title = f"{loop.name}_settle"
    try:
        seconds = run_timed(deck(corner, title, loop, setting, topfile, SETTLE, Timing(stop=SETTLE_TIME),
                                 method="gear"), folder, title)[1]
    except SimulationError as error:
        raise RunError(str(error)) from None
    state = start_state(folder / f"{title}.ic", folder, f"{loop.name}_start", corner.vdd)

    title = f"{loop.name}_calibrate"
    stop = COUNTER_RELEASE + FIRST_CYCLES / loop.target
    ref_first = 1.0e-9
    record = simulate(folder, title, deck(corner, title, loop, setting, topfile, CALIBRATE,
                                          Timing(stop=stop, ref_first=ref_first), state), stop)
    vdd = corner.vdd
    try:
        feedback = counting.rising(record.time, record["fb"], vdd)
        ring = counting.rising(record.time, record["clk"], vdd)
        reference = counting.rising(record.time, record["ref"], vdd)
        first = first_edge(feedback, loop.target, stop)
        if reference.size < 1:
            raise MeasurementError("no ref edge")
        steady = ring[(ring > first - RING_SPAN) & (ring < first)]
        if steady.size < 3:
            raise MeasurementError(f"{steady.size} ring edges in the {RING_SPAN * 1e9:.1f} ns before fb")
    except MeasurementError as error:
        raise RunError(f"run {title}: {error}; see {record.log}") from None
    period = (steady[-1] - steady[0]) / (steady.size - 1)
    return Start(state, float(first), float(period), float(reference[0] - ref_first),
                 seconds + record.seconds, stop)


def first_edge(feedback, target, stop):
    """fb edge 1, the first rising edge that can end the counter's first period.

    An edge sooner than FIRST_LEAST ring cycles after the counter's release
    ends no period and is skipped, but one after the modulator's release
    would step the modulator, whose sequence would then run a period ahead
    of the one expected, so it is refused.
    """
    feedback = np.asarray(feedback, dtype=float)
    counted = feedback[feedback > COUNTER_RELEASE + FIRST_LEAST / target]
    if counted.size < 1:
        raise MeasurementError(f"no fb edge ends the counter's first period in {stop * 1e9:.2f} ns "
                               f"(rising fb edges at {np.round(feedback * 1e9, 3)} ns)")
    stray = feedback[(feedback > MODULATOR_RELEASE) & (feedback < counted[0])]
    if stray.size:
        raise MeasurementError(f"fb rises at {np.round(stray * 1e9, 3)} ns, after the modulator's release "
                               f"at {MODULATOR_RELEASE * 1e9:.2f} ns and before fb edge 1, so the "
                               f"modulator would count an edge that ends no period")
    return float(counted[0])


def predicted_edges(loop, start, periods):
    """fb edges 1 .. periods + 1 of a run from the same start, from the
    calibration and the modulator's own sequence.

    Period 1 takes the word that the counter's release left, 1 + I, and
    period j + 1 the modulator's output after edge j."""
    steps = mash.sequence(loop.integer, loop.fraction, periods, fractional=loop.fractional)
    counts = np.concatenate(([2 * channel.prescaler_count(loop.integer, 0)], loop.counts(steps[:periods - 1])))
    return start.first + start.ring * np.concatenate(([0], np.cumsum(counts)))


def reference_start(edges, lag, periods):
    """First ref edge at the port so that fb lags ref by `lag` on average over
    the checked comparisons, those of fb edges 1 .. periods."""
    checked = np.arange(periods)
    return float(np.mean(edges[checked] - checked * PERIOD) - lag)


def imposed_lag(edges, direction, margin, periods):
    """The least mean lag of sign `direction` that keeps every checked
    comparison on that side by `margin`, with the ring as calibrated."""
    checked = np.arange(periods)
    spread = edges[checked] - checked * PERIOD
    spread = spread - spread.mean()
    if direction > 0:
        return float(margin - spread.min())
    return float(-margin - spread.max())


@dataclass
class Closed:
    """One closed run and what it shows."""
    record:     Record
    reference:  np.ndarray      # s, ref edges 1 .. periods + 1
    feedback:   np.ndarray      # s, fb edges 1 .. periods + 1
    counts:     np.ndarray      # ring cycles of periods 1 .. periods
    wanted:     np.ndarray      # the same, from the counter word of the period before
    steps:      np.ndarray      # modulator output c behind each wanted count
    wrong:      np.ndarray      # indices into counts
    lags:       np.ndarray      # s, fb less ref at comparisons 1 .. periods
    imposed:    float           # s, the mean lag aimed at
    movement:   float           # V, control over the last checked period less before release


def closed_run(corner, folder, loop, setting, topfile, start, lag, title, periods=KEPT, quiet=QUIET):
    """Run the loop from the same start as the calibration, with ref placed
    for a mean fb lag of `lag` and the PFD released before the first
    comparison. The counter's first period, up to fb edge 1, is discarded.
    The control's movement is taken against its mean over the `quiet`
    stretch before the release."""
    edges = predicted_edges(loop, start, periods)
    ref_port = reference_start(edges, lag, periods)
    ref_first = ref_port - start.ref_delay
    release = min(ref_port, edges[0]) - PFD_LEAD
    if release < quiet + COUNTER_RELEASE:
        raise RunError(f"run {title}: the first fb and ref edges would fall at {edges[0] * 1e9:.3f} and "
                       f"{ref_port * 1e9:.3f} ns, too soon for a quiet stretch before the PFD release")
    stop = max(edges[-1], ref_port + periods * PERIOD) + TAIL
    timing = Timing(stop=stop, ref_first=ref_first, pfd_release=release)
    record = simulate(folder, title, deck(corner, title, loop, setting, topfile, CLOSED, timing,
                                          start.state), stop)
    try:
        return analyse(corner.vdd, loop, record, lag, release, edges[0], periods, quiet)
    except MeasurementError as error:
        raise RunError(f"run {title}: {error}; see {record.log}") from None


def analyse(vdd, loop, record, lag, release, first, periods=KEPT, quiet=QUIET):
    """Counts, lags and control movement from fb edge 1, expected near `first`."""
    time = record.time
    reference = counting.rising(time, record["ref"], vdd)
    feedback = counting.rising(time, record["fb"], vdd)
    feedback = feedback[feedback > first - PERIOD / 4]
    ring = counting.rising(time, record["clk"], vdd)
    if feedback.size < periods + 1:
        raise MeasurementError(f"{feedback.size} fb edges, {periods + 1} needed")
    feedback = feedback[:periods + 1]
    reference = reference[reference > feedback[0] - PERIOD / 2][:periods + 1]
    if reference.size < periods + 1:
        raise MeasurementError(f"{reference.size} ref edges from the first fb edge, {periods + 1} needed")

    # each count against the word captured in the middle of the period before
    counts = counting.ring_counts(ring, feedback)
    divided = np.concatenate(([feedback[0] - 2 * WORD_READ], feedback))
    words = counting.counter_words(time, [record["k2"], record["k1"], record["k0"]], divided, vdd)[:periods]
    sequence = mash.sequence(loop.integer, loop.fraction, periods, fractional=loop.fractional)
    modulator = 1 + loop.integer + np.concatenate(([0], sequence[:periods - 1]))
    if not np.array_equal(words, modulator):
        raise MeasurementError(f"counter words {words} differ from the modulator's own sequence {modulator}")
    wanted = counting.expected_counts(words)
    steps = words - 1 - loop.integer

    lags = feedback[:periods] - reference[:periods]
    if np.any(np.abs(lags) > PERIOD / 2):
        raise MeasurementError(f"fb and ref edges do not pair: lags {np.round(lags * 1e12)} ps")
    if not release < min(reference[0], feedback[0]):
        raise MeasurementError(f"the PFD release at {release * 1e9:.3f} ns comes after the first comparison")
    movement = control_movement(time, record["vctrl"], release - quiet, release, reference[periods - 1])
    return Closed(record, reference, feedback, counts, wanted, steps,
                  counting.wrong_counts(counts, wanted), lags, lag, movement)


# ----------------------------------------------------------------------------
# Correction sign
# ----------------------------------------------------------------------------

def control_movement(time, control, quiet_start, release, last_edge):
    """Mean control voltage over the last checked reference period less its
    mean over the quiet stretch before the PFD release.

    The means take out the ripple of single pulses, and the quiet stretch has
    the PFD in reset, so its mean is the start level.
    """
    time, (control,) = counting._record(time, control)
    for start, stop in ((quiet_start, release), (last_edge, last_edge + PERIOD)):
        counting._window(time, start, stop)
    before = counting._integral(time, control, quiet_start, release) / (release - quiet_start)
    after = counting._integral(time, control, last_edge, last_edge + PERIOD) / PERIOD
    return after - before


def correction(lagged, quiet):
    """Control movement of a run with an imposed error less that of the run
    with none from the same start.

    Both runs start from the same state with the same sources but for ref,
    so the drift of the control as the ring starts and its coupling into the
    control cancel, and what is left is the loop's own correction.
    """
    if lagged.feedback.size != quiet.feedback.size:
        raise MeasurementError(f"the runs check {lagged.feedback.size - 1} and {quiet.feedback.size - 1} "
                               "periods, and only equal spans compare")
    return lagged.movement - quiet.movement


def wrong_sign(moved, imposed, least=MOVE_LEAST):
    """1 unless the control moved against the imposed error, else 0.

    A positive imposed error is fb late on ref. The ring speeds up as the
    control rises, so a late fb must raise the control and an early fb must
    lower it, by at least `least`.
    """
    if not (np.isfinite(moved) and np.isfinite(imposed)) or imposed == 0:
        raise MeasurementError(f"need a finite movement and a non-zero imposed error, "
                               f"got {moved} and {imposed}")
    return int(np.sign(moved) != np.sign(imposed) or abs(moved) < least)


def summary(closed):
    """Lines for the log of a closed run."""
    record = closed.record
    return [
        f"{record.name}: {record.stop * 1e9:.2f} ns simulated in {record.seconds:.0f} s CPU, log {record.log}",
        f"  counts      {' '.join(str(count) for count in closed.counts)}",
        f"  expected    {' '.join(str(count) for count in closed.wanted)}",
        f"  c           {' '.join(str(step) for step in closed.steps)}",
        f"  fb lag ps   {' '.join(f'{lag * 1e12:.1f}' for lag in closed.lags)} "
        f"(mean {np.mean(closed.lags) * 1e12:.1f}, aimed {closed.imposed * 1e12:.1f})",
        f"  control moved {closed.movement * 1e3:+.2f} mV over the checked periods",
    ]


def setting_lines(loop, setting, curves, start):
    return [
        f"{loop.label}: band {setting.band}, curve lock voltage {setting.curve:.4f} V, "
        f"gain {setting.kvco / 1e9:.3f} GHz/V",
        "  curves " + "; ".join(f"band {curve.band}: " + " ".join(f"{hertz / 1e9:.3f}" for hertz in curve.hertz)
                              + " GHz" for curve in curves),
        f"  preset code {setting.preset} measured at {setting.level:.4f} V, pump code {setting.pump} "
        f"measured at {setting.current * 1e6:.2f} uA",
        f"  settle and calibration runs ({start.span * 1e9:.2f} ns) in {start.seconds:.0f} s CPU: "
        f"ring {1 / start.ring / 1e9:.4f} GHz at the preset level against {loop.target / 1e9:.4f} GHz, "
        f"first fb edge at {start.first * 1e9:.3f} ns",
    ]
