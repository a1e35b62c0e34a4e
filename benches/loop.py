# ============================================================================
# loop.py    settling runs of the closed loop from the preset
# ============================================================================

import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import channel, mash, measure, ringmodel, trim, tuning
from model.spice import Corner, SimulationError, includes, run

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

F_REF          = channel.F_REF
PERIOD         = 1 / F_REF
PHASE_ERROR    = 0.5e-9     # s, first fb edge late on ref
BOUND          = 20e-12     # s
AVERAGE        = 64         # reference cycles, fractional run
HOLD           = 100        # reference cycles that must hold at the end
PRESET_CYCLES  = 3          # loop open, filter preset from the .ic
SETTLE_CYCLES  = 600        # after release
REF_DELAY      = 1e-9       # first rising edge of the reference source
RELEASE_AFTER  = 0.2e-9     # release, after a reference edge
EDGE           = 20e-12     # source edges
SOURCE_OHMS    = 200
SOURCE_CAP     = 1e-15      # F, wire from the source to its inverter
SUPPLY_RAMP    = 100e-12    # s
MAX_STEP       = 50e-12
PACE_PERIOD    = 12e-12     # s, pacer sine just after rising edges
PACE_FALL      = 12e-12     # s, just after falling edges
PACE_WIDE      = 150e-12    # s, broad window ahead of every edge
PACE_QUIET     = 4e-10      # s, between edges
PACE_START     = 1e-9       # s, pacer held fast while the supply comes up
PACE_SHARP     = 160        # falling-edge windows, about 50 ps rms
PACE_BROAD     = 4          # broad windows, about 320 ps rms
PACE_CENTRE    = 0.015      # cycles, 60 ps after the source edge
PACE_RISE      = 88         # rising-edge window, about 70 ps rms
PACE_LATE      = 0.025      # cycles, 100 ps after the rising edge

MIDDLE         = 0.35       # V, band search level
CURVE_VOLTS    = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
MIN_EDGE       = 15e-12     # s, least fb edge of the behavioural divider

RUN_KIND = ("settling run, behavioural ring and dividers fitted at this corner, "
            "PFD pump filter bias and preset DAC as transistors")


@dataclass(frozen=True)
class Channel:
    name:     str
    label:    str
    integer:  int
    fraction: int

    def __post_init__(self):
        channel.check(self.integer, self.fraction)

    @property
    def division(self):
        return channel.division(self.integer, self.fraction)

    @property
    def target(self):
        return channel.output_frequency(self.integer, self.fraction)

    def divisions(self, periods):
        """Ring cycles of each divider period from the counter's release."""
        if self.fraction == 0:
            return np.full(periods, int(round(self.division)))
        steps = mash.sequence(self.integer, self.fraction, periods)
        return np.array([2 * channel.prescaler_count(self.integer, int(step)) for step in steps])


INTEGER    = Channel("int", "6.0 GHz integer", 3, 0)
FRACTIONAL = Channel("frac", "5.3125 GHz fractional", 1, 40)


# ----------------------------------------------------------------------------
# Bench drivers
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


def _drive(name, pin, level=None, wave=None):
    """A source of the opposite level, its resistance and an inverter into a pin."""
    if wave is None:
        wave = "0" if level else "{vdd}"
    return (f"V{name} {name}_src 0 {wave}\n"
            f"R{name} {name}_src {name}_in {SOURCE_OHMS}\n"
            f"C{name} {name}_in 0 {SOURCE_CAP}\n"
            f"X{name} {name}_in {pin} vdd vss driver\n"
            f"C{name}_pin {pin} 0 {{cwire}}\n")


def _bits(name, value, width):
    return [(f"{name}{bit}", (value >> bit) & 1) for bit in reversed(range(width))]


# ----------------------------------------------------------------------------
# Band, lock voltage and codes from the transistor ring
# ----------------------------------------------------------------------------

def band_curves(corner, folder, targets):
    """Tuning curves of the two bands around each target.

    A binary search over the band code at mid-window finds the fastest band
    still below each target, and that band and the next are then swept over
    the window. Mid-window points are shared between the searches.
    """
    folder = Path(folder)
    middle = {}

    def at_middle(band):
        if band not in middle:
            middle[band] = tuning.frequencies(corner, band, [MIDDLE], folder / f"search{band:02d}",
                                              processes=1)[0]
        return middle[band]

    wanted = set()
    for target in targets:
        low, high = 0, tuning.TOP_BAND
        while low < high:
            probe = (low + high + 1) // 2
            if at_middle(probe) <= target:
                low = probe
            else:
                high = probe - 1
        wanted |= {band for band in (low, low + 1) if band <= tuning.TOP_BAND}
    swept = tuning.sweep(corner, {band: CURVE_VOLTS for band in sorted(wanted)}, folder / "curves",
                         processes=1)
    return [trim.TuningCurve(curve.band, curve.volts, curve.hertz) for curve in swept.values()]


# ----------------------------------------------------------------------------
# Divider chain timing
# ----------------------------------------------------------------------------

RING_EDGE       = 10e-12    # s, ring output edge into div2
DIVIDER_WORD    = 4         # k at 6.0 GHz integer
DIVIDER_CYCLES  = 4         # fb periods after the counter's release
DIVIDER_RELEASE = 2e-9      # s


def divider_deck(corner, ring_hz, word=DIVIDER_WORD):
    period = 1 / ring_hz
    stop = DIVIDER_RELEASE + (DIVIDER_CYCLES + 0.5) * PERIOD
    parts = [
        f"divider chain timing, {corner.name} corner",
        "* ============================================================================",
        "* divider.sp    ring edge to fb edge through div2, presc and pcount",
        "* ============================================================================",
        includes(corner),
        DRIVER,
        "* TSPC stages have no operating point, so the supply ramps up from zero",
        f"Vvdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
        "Vvss vss 0 0",
        "",
        "* ring output, standing in for the vco block",
        f"Vring ring_src 0 pulse({{vdd}} 0 0.5n {RING_EDGE} {RING_EDGE} {period / 2 - RING_EDGE} {period})",
        f"Rring ring_src ring_in {SOURCE_OHMS}",
        f"Cring_in ring_in 0 {SOURCE_CAP}",
        "Xring ring_in ring vdd vss driver",
        "",
        "* counter word and release",
        _drive("rst", "rst", wave=f"pwl(0 0 {DIVIDER_RELEASE} 0 {DIVIDER_RELEASE + EDGE} {{vdd}})"),
    ]
    parts += [_drive(name, name, level) for name, level in _bits("k", word, 3)]
    parts += [
        "",
        "* chain, loaded as in the loop",
        "Xdiv2 vdd vss ring q qb div2",
        "Xpresc vdd vss q m1 m0 pout presc",
        "Xpcount vdd vss pout q rst k2 k1 k0 m1 m0 pclk fb pcount",
        "Xfb_load fb fb_load vdd vss driver",
        "Xpclk_load pclk pclk_load vdd vss driver",
        "Xqb_load qb qb_load vdd vss driver",
        "",
        ".control",
        f"tran 1p {stop:.6e} 0 2p uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata divider.txt v(ring) v(q) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def _last_before(edges, moments):
    index = np.searchsorted(edges, moments) - 1
    if np.any(index < 0):
        raise measure.MeasurementError("an fb edge has no clock edge before it")
    return edges[index]


def fit_divider(corner, folder, ring_hz):
    """Ring edge to fb edge delay and fb's edge, from the transistor divider chain."""
    run(divider_deck(corner, ring_hz), folder, "divider")
    time, waves = read_columns(Path(folder) / "divider.txt", ["ring", "q", "fb"])
    vdd = corner.vdd
    ring = measure.edges(time, waves["ring"], vdd / 2, "rising")
    retime = measure.edges(time, waves["q"], vdd / 2, "rising")
    feedback = measure.edges(time, waves["fb"], vdd / 2, "rising")

    # the first period after release runs long, so only the later ones count
    feedback = feedback[feedback > DIVIDER_RELEASE][1:]
    if feedback.size < DIVIDER_CYCLES - 1:
        raise measure.MeasurementError(f"the divider gave {feedback.size} fb edges, "
                                       f"{DIVIDER_CYCLES - 1} or more expected")
    periods = np.diff(feedback) * ring_hz
    wanted = 2 * (8 + DIVIDER_WORD)
    if np.any(np.abs(periods - wanted) > 0.25):
        raise measure.MeasurementError(f"fb periods of {np.round(periods, 2)} ring cycles, {wanted} wanted")

    # the fb edge is launched by a q edge, which is launched by a ring edge
    launch = _last_before(retime, feedback)
    delay = feedback - launch + launch - _last_before(ring, launch)

    low = measure.edges(time, waves["fb"], 0.1 * vdd, "rising")
    high = measure.edges(time, waves["fb"], 0.9 * vdd, "rising")
    edge = np.median(high[np.searchsorted(high, feedback)] - _last_before(low, feedback))
    return ringmodel.DividerFit(float(np.mean(delay)), float(edge),
                                f"div2, presc and pcount at {ring_hz / 1e9:.3f} GHz, k = {DIVIDER_WORD}")


def model_divider(measured):
    """The measured divider with its edge no faster than MIN_EDGE.

    The fb edge reaches the PFD through two bench inverters, which set its
    shape there, and a faster behavioural edge only shortens the time step.
    """
    return ringmodel.DividerFit(measured.delay, max(measured.edge, MIN_EDGE), measured.source)


# ----------------------------------------------------------------------------
# Settling deck
# ----------------------------------------------------------------------------

def release_time():
    return REF_DELAY + PRESET_CYCLES * PERIOD + RELEASE_AFTER


def counter_start(divider, target, divisions):
    """Counter release that puts the first fb edge PHASE_ERROR after the next ref edge."""
    first_ref = REF_DELAY + EDGE / 2 + (PRESET_CYCLES + 1) * PERIOD
    return first_ref + PHASE_ERROR - divider.delay - divisions[0] / target


# ngspice cannot recover from a failed Newton iteration on the ASAP7 devices,
# because their load starts again from the diverged solution, and the PFD's
# flops fail to converge in steps much over a few ps. A sine across a spare
# capacitor holds the step to about a fourteenth of its period by the
# truncation error alone. Its frequency rises to 1/PACE_PERIOD in a window
# after every ref and fb edge (wide enough on rising edges for the PFD reset
# and its overrun latch), during start-up and at the release, and falls to
# 1/PACE_QUIET between them. A broad window at 1/PACE_WIDE ahead of every
# edge brings the step down in stages, because from a long step the sine
# aliases and the step lands on the edge. Its amplitude never falls, for the
# same reason. With windows of 50 ps rms on rising edges, or 3 ps steps on
# falling edges once the PFD runs, the run stopped within two cycles.
def pacer(first_ref, release):
    def window(phase, sharpness, centre):
        return f"exp({sharpness} * (cos(6.283185307179586 * ({phase} - {centre})) - 1))"

    phases = {"ref": f"(time - {first_ref:.6e}) * {F_REF:g}", "fb": "v(xring.p)"}
    lines = ["* pacer for the time step, phase in cycles on 1 nF"]
    for name, phase in phases.items():
        lines += [
            f"Bfine_{name} fine_{name} 0 V = " + window(phase, PACE_RISE, PACE_LATE),
            f"Bfall_{name} fall_{name} 0 V = " + window(phase, PACE_SHARP, PACE_CENTRE + 0.5),
            f"Bwide_{name} wide_{name} 0 V = " + window(phase, PACE_BROAD, PACE_CENTRE),
            f"Bwidefall_{name} widefall_{name} 0 V = " + window(phase, PACE_BROAD, PACE_CENTRE + 0.5),
        ]
    quiet, fine = 1 / (PACE_QUIET * 1e9), 1 / (PACE_PERIOD * 1e9)
    fall, wide = 1 / (PACE_FALL * 1e9), 1 / (PACE_WIDE * 1e9)
    lines += [
        f"Brate 0 pace_phase I = (time > 0 ? 1 : 0) * ({quiet:.6g} "
        f"+ {fine:.6g} * (v(fine_ref) + v(fine_fb) + (time < {PACE_START:g} ? 1 : 0) "
        f"+ exp(-pow((time - {release + PACE_CENTRE / F_REF:.6e}) / {PACE_CENTRE / F_REF:.3e}, 2))) "
        f"+ {fall:.6g} * (v(fall_ref) + v(fall_fb)) "
        f"+ {wide:.6g} * (v(wide_ref) + v(wide_fb) + v(widefall_ref) + v(widefall_fb)))",
        "Cpace_phase pace_phase 0 1n",
        "Rpace_phase pace_phase 0 1e15",
        "Bpace pace 0 V = sin(6.283185307179586 * v(pace_phase))",
        "Cpace pace 0 1p",
    ]
    return "\n".join(lines) + "\n"


def settling_deck(corner, setting, ring, divider, target, divisions, cycles=SETTLE_CYCLES):
    release = release_time()
    stop = release + cycles * PERIOD
    start = counter_start(divider, target, divisions)
    model = ringmodel.subcircuit("ringdiv", ring, divider, target, start, divisions)
    late = release + EDGE
    preset = trim.preset_voltage(setting.preset)

    parts = [
        f"loop settling run, {corner.name} corner",
        "* ============================================================================",
        "* loop.sp    settling from the preset, behavioural ring and dividers",
        "* ============================================================================",
        includes(corner),
        DRIVER,
        model,
        pacer(REF_DELAY + EDGE / 2, release),
        "* supplies: the blocks' TSPC stages leave no reliable operating point, so",
        "* the run starts from zero with the supply ramping and the filter at the preset",
        f"Vvdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {{vdd}})",
        "Vvss vss 0 0",
        f".ic v(cp_out)={preset:.6g} v(vctrl)={preset:.6g} v(xlpf.zero)={preset:.6g} v(vset_out)={preset:.6g}",
        "",
        "* reference, two inverters into the PFD",
        f"Vref ref_src 0 pulse(0 {{vdd}} {REF_DELAY} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        f"Rref ref_src ref_in {SOURCE_OHMS}",
        f"Cref_in ref_in 0 {SOURCE_CAP}",
        "Xref1 ref_in ref_mid vdd vss driver",
        "Xref2 ref_mid ref vdd vss driver",
        "",
        "* divided clock, the same two inverters",
        "Xring vctrl div vss ringdiv",
        "Cdiv div 0 {cwire}",
        "Xfb1 div fb_mid vdd vss driver",
        "Xfb2 fb_mid fb vdd vss driver",
        "",
        "* release: preset off, PFD reset off, pump on",
        _drive("rst", "rst", wave=f"pwl(0 0 {release} 0 {late} {{vdd}})"),
        _drive("en", "en", wave=f"pwl(0 {{vdd}} {release} {{vdd}} {late} 0)"),
        _drive("preset", "preset", wave=f"pwl(0 0 {release} 0 {late} {{vdd}})"),
        _drive("presetb", "presetb", wave=f"pwl(0 {{vdd}} {release} {{vdd}} {late} 0)"),
        "",
        f"* preset code {setting.preset}, pump code {setting.pump}",
    ]
    parts += [_drive(name, name, level) for name, level in _bits("code", setting.preset, 6)]
    parts += [_drive(name, name, level) for name, level in _bits("icp", setting.pump, 5)]
    parts += [
        "",
        "* blocks",
        "Xbias vdd vss iref_cp iref_dac bias",
        "Xvset vdd vss code5 code4 code3 code2 code1 code0 iref_dac vset_out vset",
        "Xcp vdd vss en up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp cp_out cp",
        "Xlpf cp_out vctrl vss preset presetb vset_out lpf",
        "Xpfd vdd vss rst ref fb up upb dn dnb near pfd",
        "Xnear near near_load vdd vss driver",
        "Cvctrl vctrl 0 {cwire}",
        "Ccp_out cp_out 0 {cwire}",
        "Cvset_out vset_out 0 {cwire}",
        "",
        ".control",
        f"tran 1p {stop:.6e} 0 {MAX_STEP} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata settle.txt v(ref) v(fb) v(vctrl) v(cp_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


# ----------------------------------------------------------------------------
# Waveforms and figures
# ----------------------------------------------------------------------------

def read_columns(path, names):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or data.shape[0] < 10:
        raise SimulationError(f"{path} does not hold the expected {len(names) + 1} columns")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def phase_record(time, waves, vdd):
    reference = measure.edges(time, waves["ref"], vdd / 2, "rising")
    feedback = measure.edges(time, waves["fb"], vdd / 2, "rising")
    if reference.size < 10 or feedback.size < 10:
        raise measure.MeasurementError(f"{reference.size} ref and {feedback.size} fb edges found")
    return measure.phase_error(reference, feedback)


def settle(times, errors, average):
    return measure.settle_time(times, errors, BOUND, start=release_time(), average=average, hold=HOLD)


def plot(path, records):
    """Control voltage and phase error of each run against time since release."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=90)
    for record in records:
        since = (record["time"] - release_time()) * 1e9
        keep = since >= -20
        step = max(1, np.count_nonzero(keep) // 3000)
        axes[0].plot(since[keep][::step], record["vctrl"][keep][::step] * 1e3, lw=0.8,
                     label=record["label"])
        axes[1].plot((record["edges"] - release_time()) * 1e9, record["errors"] * 1e12, lw=0.8,
                     label=record["label"])
        if record["average"] > 1:
            averaged = measure.moving_average(record["errors"], record["average"])
            axes[1].plot((record["edges"][record["average"] - 1:] - release_time()) * 1e9,
                         averaged * 1e12, lw=1.2, label=f"{record['label']}, {record['average']}-cycle mean")
        axes[1].axvline(record["settle"] * 1e9, color="grey", lw=0.6, ls=":")
    for bound in (-BOUND, BOUND):
        axes[1].axhline(bound * 1e12, color="k", lw=0.5, ls="--")
    axes[0].set_ylabel("vctrl (mV)")
    axes[1].set_ylabel("fb - ref (ps)")
    axes[1].set_xlabel("time since release (ns)")
    axes[1].set_ylim(-100, 550)
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------

def settling_run(corner, folder, loop, curves, divider):
    setting = trim.trim(curves, loop.target, loop.division)
    curve = next(curve for curve in curves if curve.band == setting.band)
    ring = ringmodel.fit_ring(curve)
    divisions = loop.divisions(SETTLE_CYCLES + 10)
    print(f"{loop.label}: band {setting.band}, lock {setting.voltage:.4f} V, preset code "
          f"{setting.preset} ({trim.preset_voltage(setting.preset):.4f} V), KVCO "
          f"{setting.kvco / 1e9:.3f} GHz/V, pump code {setting.pump} "
          f"({trim.pump_current(setting.pump) * 1e6:.1f} uA)")
    print(f"{loop.label}: band {curve.band} curve " + ", ".join(
        f"{volts:.2f} V {hertz / 1e9:.4f} GHz" for volts, hertz in zip(curve.volts, curve.hertz)))
    print(f"{loop.label}: mean division {np.mean(divisions):.4f} over {divisions.size} periods")

    deck = settling_deck(corner, setting, ring, divider, loop.target, divisions)
    run(deck, folder, f"settle_{loop.name}")
    time, waves = read_columns(Path(folder) / "settle.txt", ["ref", "fb", "vctrl", "cp_out"])
    edges, errors = phase_record(time, waves, corner.vdd)
    average = AVERAGE if loop.fraction else 1
    settled = settle(edges, errors, average)
    print(f"{loop.label}: first phase error {errors[0] * 1e12:.1f} ps, last {HOLD} cycles within "
          f"{np.max(np.abs(errors[-HOLD:])) * 1e12:.2f} ps"
          + (f" ({average}-cycle mean within "
             f"{np.max(np.abs(measure.moving_average(errors, average)[-HOLD:])) * 1e12:.2f} ps)"
             if average > 1 else ""))
    return dict(time=time, vctrl=waves["vctrl"], edges=edges, errors=errors, settle=settled,
                label=loop.label, average=average)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    corner = Corner.from_environment()
    folder = Path(corner.folder)
    loops = [INTEGER] + ([FRACTIONAL] if corner.name == "typical" else [])
    print(f"run kind: {RUN_KIND}")

    curves = band_curves(corner, folder / "tuning", [loop.target for loop in loops])
    measured = fit_divider(corner, folder / "divider", INTEGER.target)
    divider = model_divider(measured)
    print(f"divider: {measured.source}, ring edge to fb edge {measured.delay * 1e12:.1f} ps, "
          f"fb edge {measured.edge * 1e12:.1f} ps (model {divider.edge * 1e12:.1f} ps)")

    records = []
    for loop in loops:
        record = settling_run(corner, folder / loop.name, loop, curves, divider)
        records.append(record)
        print(f"{loop.name}_settle_ns = {record['settle'] * 1e9:.1f}")

    plot(folder / "loop_lock.png", records)
    print(f"cpu time: {child_seconds():.0f} s in ngspice, corner {corner.name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasurementError, mash.BuildError, ValueError, RuntimeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
