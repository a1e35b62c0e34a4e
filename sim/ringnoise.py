# ============================================================================
# ringnoise.py    ring phase noise from impulse sensitivity
# ============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sim import measure, tuning
from sim.measure import MeasurementError
from sim.spice import SimulationError, includes, run_timed
from sim.spice import read_columns as spice_columns

RUN_KIND = ("schematic transistor runs of the ring (vco with buf and div2 loads): one "
            "transient with charge kicks, the same transient without them, and .noise "
            "at bias points of its cycle")

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

KICKS        = 32             # kicks over one cycle, one each at its own phase
KICK_CHARGE  = 2e-15          # C
KICK_EDGE    = 3e-12          # s, rise and fall of each triangular kick
SPACING      = 4              # cycles from one kick to the next
SETTLE       = 1.5            # cycles left out after each kick
START        = 8              # cycles before the first kick
TAIL         = 2              # cycles run after the last kick's window
STEPS        = 80             # time points a period, at least
MAX_STEP     = 2e-12          # s, trap on an all-transistor ring
PROBE_TIME   = 1.5e-9         # s, run that gives the period
TRIES        = 3              # transient attempts, halving the step
SLIP         = 0.25           # periods, largest believable edge shift
GUARD        = 0.1            # periods kept clear before each kick
READING      = 0.1            # scatter of the edge shifts against their rms step, at most

SAMPLES      = 24             # bias points a cycle for .noise
AC_EVERY     = 3              # samples between admittance runs
NOISE_DECADES = (3, 9)        # .noise from 1 kHz to 1 GHz, one point a decade
FIT_ERROR    = 0.05           # white plus 1/f must fit every .noise point this well
FLOOR        = 0.01           # share of the node's noise under which a misfit passes
OTHER_SHARE  = 0.2            # most of a node's noise from outside its stage
AC_FREQUENCY = 1e9            # Hz, node capacitance from the admittance

STAGES       = 3
LINEARITY    = 0.15           # double kick against twice the single, at most
FREQ         = np.logspace(4, 9, 501)    # Hz, offsets of the result

STAGE_NETS   = ("ring1", "ring1_up1", "ring1_up2", "ring1_down", "ring1_foot")
INNER_NODES  = tuple(f"xvco.ring{stage}_{part}" for stage in (1, 2, 3) for part in ("up1", "up2", "down", "foot"))
OWN_INNER    = INNER_NODES[:4]
KICKED_NODE  = "xvco.ring1"
OUTPUT_NODE  = "ring"
WAVES        = (f"v({OUTPUT_NODE})", "v(xvco.ring1)", "v(xvco.ring2)", "v(xvco.ring3)",
                *(f"v({node})" for node in INNER_NODES))
GROUPS       = ("pull-up stack", "pull-down stack", "fixed footer", "starved footer", "other")


@dataclass(frozen=True)
class SourceNoise:
    """Phase-noise terms of one noise source or group at the ring output.

    S_phi(df) = white / df^2 + flicker / df^3, in rad^2/Hz with df in Hz.
    """
    white:        float
    flicker:      float
    density:      float     # A^2/Hz, white density into the node, mean over the cycle
    coefficient:  float     # A^2, flicker density times frequency, mean over the cycle
    isf_eff_rms:  float     # Gamma_eff rms, alpha normalised to its peak
    isf_eff_dc:   float     # Gamma_eff dc of the flicker, alpha normalised to its peak

    def density_at(self, freq):
        freq = np.asarray(freq, dtype=float)
        return self.white / freq ** 2 + self.flicker / freq ** 3


@dataclass(frozen=True)
class RingNoise:
    """Phase noise of the free-running ring at one band and control voltage."""
    corner:     str
    band:       int
    vctrl:      float
    frequency:  float       # Hz
    freq:       np.ndarray  # Hz, offsets
    s_phi:      np.ndarray  # rad^2/Hz, single-sided
    isf_rms:    float
    isf_dc:     float
    q_max:      float       # C
    c_node:     float       # F, from the node admittance at the bias points
    c_kick:     float       # F, from the kicks' voltage steps
    swing:      float       # V
    phases:     np.ndarray  # rad, kick phases from the node's rising crossing
    isf:        np.ndarray
    linearity:  float       # double kick over twice its single
    spread:     float       # s, rms scatter of the edge shifts between kicks
    groups:     dict        # name: SourceNoise, over the stages
    cpu:        dict = field(default_factory=dict)   # run: CPU seconds
    kind:       str = RUN_KIND

    def density(self, freq):
        """S_phi at any offsets, from the white and flicker terms."""
        return sum(group.density_at(freq) for group in self.groups.values())

    def l_dbc(self, offset):
        return float(10 * np.log10(self.density(np.array([offset]))[0] / 2))


# ----------------------------------------------------------------------------
# Impulse sensitivity
# ----------------------------------------------------------------------------

def _edges(values, name, least=2):
    values = measure.vector(values, name, least)
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name} must rise strictly")
    return values


def phase_shifts(reference, kicked, kicks, period, settle=SETTLE):
    """Phase step (rad) of each kick, from the output's crossing times.

    reference and kicked are the crossing times of the run without and with
    kicks, and kicks the kick times. The shift of each crossing is taken
    against its partner in the reference, averaged over the crossings from
    `settle` periods after a kick to the next kick, and the step across the
    kick is that mean less the one before it. A later crossing is a phase
    lag, so it counts negative. Returns (steps, rms scatter of the shifts
    about their window means in s).
    """
    reference = _edges(reference, "reference crossings")
    kicked = _edges(kicked, "kicked crossings")
    kicks = _edges(kicks, "kick times", 1)
    period = float(period)
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"period must be positive, got {period}")
    count = min(reference.size, kicked.size)
    if abs(reference.size - kicked.size) > 1:
        raise MeasurementError(f"{reference.size} reference crossings but {kicked.size} kicked ones")
    reference, kicked = reference[:count], kicked[:count]
    shift = kicked - reference
    if np.any(np.abs(shift) > SLIP * period):
        worst = int(np.argmax(np.abs(shift)))
        raise MeasurementError(f"the crossing at {reference[worst]:.4g} s moved {shift[worst]:.3g} s, "
                               f"over {SLIP} of a period; a cycle slipped or a record is garbled")

    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))
    means, scatter = [], []
    for index in range(kicks.size + 1):
        low = bounds[index] + settle * period if index else reference[0]
        # the kick's leading edge comes before its centre
        high = bounds[index + 1] - GUARD * period
        inside = (reference >= low) & (reference < high)
        if index == 0:
            # before the first kick both runs are the same
            inside &= reference < kicks[0]
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"window {index} ({low:.4g} to {high:.4g} s) holds "
                                   f"{np.count_nonzero(inside)} crossings, 2 needed")
        means.append(shift[inside].mean())
        scatter.append(shift[inside] - shift[inside].mean())
    steps = -2 * np.pi * np.diff(means) / period
    return steps, float(np.sqrt(np.mean(np.concatenate(scatter) ** 2)))


def impulse_sensitivity(steps, charges, q_max):
    """Gamma = phase step times q_max over the kick's charge."""
    steps = measure.vector(steps, "phase steps")
    charges = measure.vector(charges, "kick charges")
    if steps.shape != charges.shape or np.any(charges == 0):
        raise MeasurementError("every phase step needs its own nonzero charge")
    return steps * float(q_max) / charges


def periodic(phases, values, at):
    """Periodic linear interpolation of values sampled at phases (rad)."""
    phases = np.mod(measure.vector(phases, "phases", 2), 2 * np.pi)
    values = measure.vector(values, "values", 2)
    if phases.shape != values.shape:
        raise MeasurementError(f"{phases.size} phases but {values.size} values")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise MeasurementError("two samples share one phase")
    return np.interp(np.mod(at, 2 * np.pi), phases, values, period=2 * np.pi)


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------

def source_noise(isf_phases, isf, q_max, noise_phases, whites, flickers, nodes=STAGES):
    """Phase-noise terms of a group of uncorrelated sources from Gamma and their noise.

    The form is that of Hajimiri and Lee, "A general theory of phase noise
    in electrical oscillators". A current i(t) into a node of impulse
    sensitivity Gamma moves the phase by d(phi)/dt = Gamma(w0 t) i(t) / q_max.
    With i(t) = alpha(w0 t) n(t), n stationary and Gamma_eff = Gamma alpha,
    the single-sided phase density at an offset df is

        S_phi(df) = sum over sources of
                    (Gamma_eff_rms^2 (i_n^2/Delta f)_white
                     + Gamma_eff_dc^2 (i_n^2/Delta f)_flicker at df)
                    / (q_max^2 (2 pi df)^2)

    and L(df) = S_phi / 2 is the paper's Gamma_rms^2 (i_n^2/Delta f) /
    (2 q_max^2 dw^2) for white noise and c0^2 (i_n^2/Delta f) / (8 q_max^2
    dw^2) for flicker, with Gamma_dc = c0 / 2. Here each source's white
    density W(x) and flicker coefficient F(x) (density times frequency) are
    sampled at phases x, so its terms are mean(Gamma^2 W) and
    mean(Gamma sqrt(F))^2 over the cycle. Only Gamma / q_max enters, which
    the kicks give directly as phase per charge.

    whites (A^2/Hz) and flickers (A^2) hold one array a source, sampled at
    noise_phases uniformly over the cycle. Every source's flicker is its own
    process, so the squares of their dc terms add. The terms carry `nodes`
    alike nodes, one a stage.
    """
    noise_phases = measure.vector(noise_phases, "noise phases", 2)
    whites = [measure.vector(values, "white densities", noise_phases.size) for values in whites]
    flickers = [measure.vector(values, "flicker coefficients", noise_phases.size) for values in flickers]
    if not whites or len(whites) != len(flickers):
        raise MeasurementError("every source needs its white and its flicker samples")
    for values in whites + flickers:
        if values.shape != noise_phases.shape:
            raise MeasurementError("white, flicker and phases must have one value a sample")
        if np.any(values < 0):
            raise MeasurementError("a noise density is negative")
    q_max = float(q_max)
    if not (math.isfinite(q_max) and q_max > 0):
        raise MeasurementError(f"q_max must be positive, got {q_max}")
    gamma = periodic(isf_phases, isf, noise_phases)
    scale = nodes / (q_max ** 2 * (2 * np.pi) ** 2)
    white = np.sum(whites, axis=0)
    flicker = np.sum(flickers, axis=0)
    white_term = float(np.mean(gamma ** 2 * white))
    flicker_term = float(sum(np.mean(gamma * np.sqrt(values)) ** 2 for values in flickers))
    return SourceNoise(
        white=scale * white_term,
        flicker=scale * flicker_term,
        density=float(white.mean()),
        coefficient=float(flicker.mean()),
        isf_eff_rms=math.sqrt(white_term / white.max()) if white.max() > 0 else 0.0,
        isf_eff_dc=math.sqrt(flicker_term / flicker.max()) if flicker.max() > 0 else 0.0)


def fit_noise(freq, density, name="noise", total=None):
    """(white A^2/Hz, flicker A^2) of density = white + flicker / f.

    Fitted in relative terms over every point. A point that the fit misses
    by more than FIT_ERROR of the density raises, because the noise would
    then not be white plus 1/f, unless the miss is under FLOOR times `total`
    (the node's whole density there). That lets an off device, whose small
    noise reaches the node through capacitance, pass.
    """
    freq = measure.vector(freq, f"{name} frequencies", 2)
    density = measure.vector(density, f"{name} densities", freq.size)
    if freq.shape != density.shape:
        raise MeasurementError(f"{name}: {freq.size} frequencies but {density.size} densities")
    if np.any(density < 0) or np.any(freq <= 0):
        raise MeasurementError(f"{name}: negative density or frequency")
    if np.all(density == 0):
        return 0.0, 0.0
    weight = 1 / np.maximum(density, density.max() * 1e-12)
    matrix = np.column_stack((np.ones_like(freq), 1 / freq)) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, density * weight, rcond=None)
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    model = white + flicker / freq
    floor = 0.0 if total is None else FLOOR * measure.vector(total, f"{name} total", freq.size)
    allowed = np.maximum(FIT_ERROR * density, floor)
    outside = np.abs(model - density) > allowed
    if np.any(outside):
        miss = np.max(np.abs(model - density)[outside] / np.maximum(density[outside], 1e-300))
        raise MeasurementError(f"{name}: white plus 1/f misses a .noise point by {miss:.1%}")
    return float(white), float(flicker)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _circuit(corner, band, vctrl, held_control=False):
    """The ring with buf and div2 loads, as the tuning bench runs it, or held for .noise."""
    if not 0 <= band < tuning.BANDS:
        raise ValueError(f"band {band} is outside 0 to {tuning.TOP_BAND}")
    for cell in ("vco", "buf"):
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", Path(corner.netlist).read_text()):
            raise MeasurementError(f"{corner.netlist} holds no {cell} subcircuit")
    lines = [
        includes(corner).rstrip(),
        "" if tuning.has_div2(corner) else tuning.DIV2_STAND_IN,
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vvco vdd_vco 0 {vdd}",
        "",
        f"* band {band} through the logic's output inverters",
        ".subckt driver in out vdd vss",
        "Np out in vdd vdd pmos_lvt nfin=3 m=1",
        "Nn out in vss vss nmos_lvt nfin=2 m=1",
        ".ends driver",
    ]
    for bit in range(5):
        high = (band >> bit) & 1
        lines += [f"Vband{bit} band{bit}_in 0 {'0' if high else '{vdd}'}",
                  f"Xband{bit} band{bit}_in band{bit} vdd 0 driver",
                  f"Cband{bit} band{bit} 0 {{cwire}}"]
    lines += [""]
    if held_control:
        # the control source's resistor is the bench's, not the ring's, so
        # its noise stays out
        lines += ["* control held", f"Vcontrol vctrl 0 {vctrl:.6g}", "Cvctrl vctrl 0 {cwire}"]
    else:
        lines += ["* control through a source resistance",
                  f"Vcontrol control_src 0 {vctrl:.6g}",
                  f"Rcontrol control_src vctrl {tuning.CONTROL_OHMS}",
                  "Cvctrl vctrl 0 {cwire}"]
    lines += ["", "* ring with its loads", "Xvco vdd_vco 0 vctrl band4 band3 band2 band1 band0 ring vco",
              "Cring ring 0 {cwire}"]
    if held_control:
        # With the ring nodes held the loads are cut off from them, and div2's
        # dynamic nodes float at a static clock, so the operating point fails
        return lines + [""]
    lines += [
        "Xbuf vdd 0 ring spine buf",
        f"Cspine spine 0 {tuning.SPINE_LOAD:g}",
        "Xdiv2 vdd 0 ring q qb div2",
        f"Cq q 0 {tuning.DIVIDER_LOAD:g}",
        f"Cqb qb 0 {tuning.DIVIDER_LOAD:g}",
        "",
    ]
    return lines


def _title(name, corner, band, what):
    return [f"* {name}: ring band {band}, {what}, {corner.name} corner",
            "* " + "=" * 76,
            f"* {name}.sp    schematic transistor run for the ring's phase noise",
            "* " + "=" * 76]


def operating_deck(corner, band, vctrl, name, held=True):
    lines = _title(name, corner, band, "operating point") + _circuit(corner, band, vctrl)
    if held:
        lines += [".ic " + " ".join(f"v({node})={{{share}*vdd}}" for node, share in tuning.RING_HELD.items())]
    lines += [".option noopiter", "", ".control", "tran 0.1p 0.1p", f"wrnodev {name}.ic",
              "rusage totiter", ".endc", ".end", ""]
    return "\n".join(lines)


def kick_source(times, charges, edge=KICK_EDGE):
    """PWL of triangular current kicks centred on `times`, each of its charge."""
    times = _edges(times, "kick times", 1)
    charges = measure.vector(charges, "kick charges", times.size)
    if charges.shape != times.shape:
        raise MeasurementError("every kick needs its own charge")
    if np.any(np.diff(times) <= 2 * edge):
        raise MeasurementError("kicks overlap")
    points = [(0.0, 0.0)]
    for moment, charge in zip(times, charges):
        points += [(moment - edge, 0.0), (moment, charge / edge), (moment + edge, 0.0)]
    return " ".join(f"{time:.9g} {amps:.9g}" for time, amps in points)


def transient_deck(corner, band, vctrl, name, state, stop, step, kicks=None):
    what = "transient from a set ring state" + (", with charge kicks" if kicks else ", no kick")
    lines = _title(name, corner, band, what) + _circuit(corner, band, vctrl)
    if kicks:
        # Each kick stands for a noise impulse, so it is a few picoseconds wide
        # against the ring's edges, well under the 20 ps of a logic source.
        # It drives a node of over 100 fF, so no fast RC node forms.
        lines += ["* charge kicks into the first stage's output",
                  f"Ikick 0 {KICKED_NODE} pwl({kick_source(*kicks)})", ""]
    vectors = " ".join(WAVES)
    lines += [
        "* every node at its operating point, the ring stages set apart",
        f".include {Path(state).name}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"save {vectors}",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
        f"wrdata {name}.txt {vectors}",
        "rusage totiter traniter tranpoints trantime",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def stage_devices(netlist):
    """{device name: group} of the first stage's devices in the vco subcircuit."""
    text = Path(netlist).read_text()
    found = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends\b", text)
    if not found:
        raise MeasurementError(f"{netlist} holds no vco subcircuit")
    devices = {}
    for line in found[0].splitlines():
        fields = line.split(";")[0].split()
        if len(fields) < 6 or not fields[0].upper().startswith("N"):
            continue
        name, drain, gate, source, _, model = fields[:6]
        if drain.lower() not in STAGE_NETS and source.lower() not in STAGE_NETS:
            continue
        if model.lower().startswith("pmos"):
            group = "pull-up stack"
        elif gate.lower() == "vdd":
            group = "fixed footer"
        elif gate.lower() == "vctrl":
            group = "starved footer"
        else:
            group = "pull-down stack"
        devices[name.lower()] = group
    missing = [group for group in GROUPS[:-1] if group not in devices.values()]
    if missing:
        raise MeasurementError(f"{netlist}: the vco's first stage has no {', '.join(missing)}")
    return devices


def noise_vector(device):
    return f"onoise_n.xvco.{device}"


def bias_print():
    """Control lines that print the stage's inner nodes at the last analysis's bias point."""
    return ["setplot previous", 'echo "bias point: $curplotname"', "print " + " ".join(OWN_INNER)]


def noise_deck(corner, band, vctrl, name, held, start, devices, admittance):
    """.noise into the first ring node, and its admittance, with the ring nodes held."""
    lines = _title(name, corner, band, "noise at one bias point of the cycle")
    lines += _circuit(corner, band, vctrl, held_control=True)
    lines += ["* ring nodes held at the sampled bias point, the first one's current sensed"]
    lines += [f"Vhold{node} xvco.ring{node} 0 dc {volts:.9g} ac {1 if node == 1 else 0}"
              for node, volts in enumerate(held, start=1)]
    lines += [
        "Hsense1 sense1 0 Vhold1 1",
        "",
        "* KLU breaks .noise, and keepopinfo keeps each analysis's bias point",
        ".options sparse keepopinfo",
        "",
        "* A free inner node of the stacks can end the operating point thousands",
        "* of volts off. A failed plain Newton start leaves these devices' state",
        "* broken and the stepping after it can end there, so gmin stepping goes",
        "* first. The inner nodes of the other two stages are held where the",
        "* transient had them, which keeps their noise out of the sensed node as",
        "* the held ring nodes already do, and those of this stage start there.",
        ".option noopiter",
    ]
    lines += [f"Vinner{index} {node} 0 dc {volts:.9g}"
              for index, (node, volts) in enumerate(start.items()) if node not in OWN_INNER]
    lines += [
        ".nodeset " + " ".join(f"v({node})={start[node]:.6g}" for node in OWN_INNER),
        "",
        ".control",
        "set sqrnoise",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"noise v(sense1) vhold1 dec 1 {10.0 ** NOISE_DECADES[0]:g} {10.0 ** NOISE_DECADES[1]:g} 1",
        "* the densities are the plot before the integrated one, and its bias point before them",
        "setplot previous",
        f"wrdata {name}.txt onoise_spectrum " + " ".join(noise_vector(device) for device in devices),
        *bias_print(),
    ]
    if admittance:
        lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  "let admittance = -i(vhold1)",
                  f"let capacitance = imag(admittance) / (2 * pi * {AC_FREQUENCY:g})",
                  f"wrdata {name}_ac.txt capacitance",
                  *bias_print()]
    lines += ["rusage totiter", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_columns(path, names, scale="frequency"):
    """The scale and named columns of a wrdata file, each column checked."""
    return spice_columns(path, names, scale, least=1, kind="output")


def read_wave(path):
    time, columns = read_columns(path, WAVES, scale="time")
    if time.size < 2:
        raise SimulationError(f"{path} holds {time.size} rows")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise SimulationError(f"{path} is garbled: time runs backwards")
    keep = np.concatenate(([True], steps > 0))
    return time[keep], {name: values[keep] for name, values in columns.items()}


BIAS_POINTS = {"noise": "NOISE Operating Point", "ac": "AC Operating Point"}


def inner_volts(log, vdd, where, analyses=("noise",)):
    """{analysis: {node: V}} of the stage's inner nodes at each analysis's own bias point.

    Each analysis solves its own operating point, so each one printed in the
    log after its "bias point:" line is checked.
    """
    marks = list(re.finditer(r"(?m)^bias point: (.*?)\s*$", log))
    sections = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(log)
        sections.setdefault(mark[1], []).append(log[mark.end():end])
    points = {}
    for analysis in analyses:
        title = BIAS_POINTS[analysis]
        found = sections.get(title, [])
        if len(found) != 1:
            raise SimulationError(f"{where} prints the {title} {len(found)} times, once expected")
        points[analysis] = _stage_volts(found[0], vdd, f"{where}, {analysis} bias point")
    return points


def _node_volts(text, nodes, pattern, vdd, where, unread=SimulationError):
    """{node: V} read by `pattern` (with {node}) from text, each once and inside the supply.

    A node missing, repeated or garbled raises `unread`; one outside the
    supply raises MeasurementError."""
    volts = {}
    for node in nodes:
        found = re.findall(pattern.format(node=re.escape(node)), text)
        if len(found) != 1:
            raise unread(f"{where} gives {node} {len(found)} times, once expected")
        try:
            volts[node] = float(found[0])
        except ValueError:
            raise unread(f"{where} gives {node} as {found[0]!r}") from None
        if not -0.1 * vdd <= volts[node] <= 1.1 * vdd:
            raise MeasurementError(f"{where}: the operating point puts {node} at {volts[node]:.4g} V, "
                                   "outside the supply")
    return volts


def _stage_volts(text, vdd, where):
    return _node_volts(text, OWN_INNER, r"(?m)^{node}\s*=\s*(\S+)\s*$", vdd, where)


def start_volts(path, vdd):
    """{node: V} of every stack's inner nodes in a start state, each inside the supply."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    return _node_volts(text, INNER_NODES, r"(?im)^\.ic\s+v\({node}\)\s*=\s*(\S+)\s*$", vdd, str(path),
                       MeasurementError)


def _crossings(time, wave, threshold, direction):
    return measure.edges(time, wave, threshold, direction, hysteresis=0.1 * threshold)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def ring_start(corner, band, vctrl, folder, cpu=None):
    """The start state: the held ring's operating point, or the free ring's balance point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {} if cpu is None else cpu
    for stale in ("op", "balance", "start"):
        (folder / f"{stale}.ic").unlink(missing_ok=True)
    cpu["operating point"] = 0.0
    failures = []
    for point, held in (("op", True), ("balance", False)):
        try:
            cpu["operating point"] += run_timed(operating_deck(corner, band, vctrl, point, held), folder, point)[1]
            state = tuning.set_apart_state(folder / f"{point}.ic", corner.vdd, folder / "start.ic")
            start_volts(state, corner.vdd)
            return state
        except (SimulationError, MeasurementError) as error:
            failures.append(str(error))
    raise MeasurementError("no start state for the ring: " + "; ".join(failures))


def _transient(corner, band, vctrl, folder, name, state, stop, step, cpu, kicks=None):
    (folder / f"{name}.txt").unlink(missing_ok=True)
    _, seconds = run_timed(transient_deck(corner, band, vctrl, name, state, stop, step, kicks), folder, name)
    cpu[name] = cpu.get(name, 0.0) + seconds
    return read_wave(folder / f"{name}.txt")


def _period(time, waves, threshold, start):
    rising = _crossings(time, waves["v(xvco.ring1)"], threshold, "rising")
    rising = rising[rising >= start]
    if rising.size < 3:
        raise MeasurementError(f"the ring gave {rising.size} rising edges after {start:.3g} s; it does not run")
    return float(np.mean(np.diff(rising[-3:]))), rising


def _kick_plan(rising, period):
    """Kick times and charges: KICKS phases over the cycle, then the double kick."""
    # the double kick's phase is the first's, so it needs a cycle more
    cycles = START + SPACING * np.arange(KICKS + 1) + (np.arange(KICKS + 1) == KICKS)
    if cycles[-1] >= rising.size:
        raise MeasurementError(f"the reference run holds {rising.size} cycles, {cycles[-1] + 1} needed")
    # each kick in the middle of its own slice of the cycle
    shares = (np.concatenate((np.arange(KICKS), [0])) + 0.5) / KICKS
    times = rising[cycles] + shares * period
    charges = np.full(times.size, KICK_CHARGE)
    charges[-1] = 2 * KICK_CHARGE
    return times, charges, rising[cycles]


def _noise_samples(time, waves, rising, period):
    """SAMPLES sets of ring node voltages over one settled reference cycle."""
    begin = rising[START - 2]
    moments = begin + np.arange(SAMPLES) / SAMPLES * period
    held = np.column_stack([np.interp(moments, time, waves[f"v(xvco.ring{node})"]) for node in (1, 2, 3)])
    inner = [{node: float(np.interp(moment, time, waves[f"v({node})"])) for node in INNER_NODES}
             for moment in moments]
    return 2 * np.pi * (moments - begin) / period, held, inner


def noise_sample(corner, band, vctrl, folder, name, held, start, devices, admittance):
    """One bias point's .noise run, checked; (freq, columns, capacitance or None, CPU s)."""
    folder = Path(folder)
    for stale in (f"{name}.txt", f"{name}_ac.txt"):
        (folder / stale).unlink(missing_ok=True)
    log, seconds = run_timed(noise_deck(corner, band, vctrl, name, held, start, devices, admittance),
                             folder, name)
    inner_volts(log, corner.vdd, folder / f"{name}.log", ("noise", "ac") if admittance else ("noise",))
    path = folder / f"{name}.txt"
    freq, columns = read_columns(path, ["onoise_spectrum", *(noise_vector(device) for device in devices)])
    if freq.size != NOISE_DECADES[1] - NOISE_DECADES[0] + 1:
        raise SimulationError(f"{path} holds {freq.size} frequencies")
    capacitance = None
    if admittance:
        _, values = read_columns(folder / f"{name}_ac.txt", ["capacitance"])
        capacitance = float(values["capacitance"][0])
    return freq, columns, capacitance, seconds


def _noise(corner, band, vctrl, folder, held, inner, cpu):
    devices = stage_devices(corner.netlist)
    names = list(devices)
    for stale in folder.glob("noise_*.txt"):
        stale.unlink()
    white = {device: [] for device in names}
    flicker = {device: [] for device in names}
    others_white, others_flicker, capacitance = [], [], []
    cpu["noise"] = 0.0
    for index, (volts, start) in enumerate(zip(held, inner)):
        name = f"noise_{index:02d}"
        admittance = index % AC_EVERY == 0
        freq, columns, node_capacitance, seconds = noise_sample(corner, band, vctrl, folder, name, volts,
                                                                start, names, admittance)
        cpu["noise"] += seconds
        path = folder / f"{name}.txt"
        listed = np.zeros_like(freq)
        for device in names:
            values = columns[noise_vector(device)]
            listed += values
            fitted = fit_noise(freq, values, f"sample {index} {device}", columns["onoise_spectrum"])
            white[device].append(fitted[0])
            flicker[device].append(fitted[1])
        # the bank, the next stage's gates and the rest, a small share
        rest = np.maximum(columns["onoise_spectrum"] - listed, 0.0)
        if np.any(rest > OTHER_SHARE * columns["onoise_spectrum"]):
            raise MeasurementError(f"{path}: devices outside the stage carry "
                                   f"{np.max(rest / columns['onoise_spectrum']):.1%} of the node's noise, "
                                   "so the operating point of that sample is not the ring's")
        fitted = fit_noise(freq, rest, f"sample {index} other devices", columns["onoise_spectrum"])
        others_white.append(fitted[0])
        others_flicker.append(fitted[1])
        if admittance:
            capacitance.append(node_capacitance)
    capacitance = np.array(capacitance)
    if np.any(capacitance <= 0):
        raise MeasurementError(f"the first ring node shows a capacitance of {capacitance.min():.3g} F")
    return devices, white, flicker, (others_white, others_flicker), capacitance


def ring_noise(corner, folder, band, vctrl):
    """Phase noise of the free-running ring at one band and control voltage."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    threshold = corner.vdd / 2
    state = ring_start(corner, band, vctrl, folder, cpu)

    # period from a short run
    step = MAX_STEP
    time, waves = _transient(corner, band, vctrl, folder, "probe", state, PROBE_TIME, step, cpu)
    period, _ = _period(time, waves, threshold, PROBE_TIME / 3)
    step = min(MAX_STEP, period / STEPS)
    stop = (START + SPACING * (KICKS + 1) + TAIL + 2) * period * 1.03

    # The kicked run repeats the reference's time steps only up to its first
    # kick, so a step that fails in either is halved in both
    for attempt in range(TRIES):
        try:
            time, waves = _transient(corner, band, vctrl, folder, "reference", state, stop, step, cpu)
            period, rising = _period(time, waves, threshold, 0.0)
            kick_times, charges, origins = _kick_plan(rising, period)
            kicked_time, kicked = _transient(corner, band, vctrl, folder, "kicked", state, stop, step, cpu,
                                             (kick_times, charges))
            break
        except SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == TRIES - 1:
                raise
            step /= 2

    # phase steps from both output edges
    steps = []
    spreads = []
    for direction in ("rising", "falling"):
        reference_edges = _crossings(time, waves[f"v({OUTPUT_NODE})"], threshold, direction)
        kicked_edges = _crossings(kicked_time, kicked[f"v({OUTPUT_NODE})"], threshold, direction)
        shifted, spread = phase_shifts(reference_edges, kicked_edges, kick_times, period)
        steps.append(shifted)
        spreads.append(spread)
    steps = np.mean(steps, axis=0)
    shift = np.sqrt(np.mean(steps ** 2)) * period / (2 * np.pi)
    if max(spreads) > READING * shift:
        raise MeasurementError(f"the edge shifts scatter by {max(spreads):.3g} s between kicks, over "
                               f"{READING:.0%} of the kicks' rms shift {shift:.3g} s")
    phases = 2 * np.pi * (kick_times - origins) / period
    single, double = steps[0], steps[-1]
    if single == 0:
        raise MeasurementError("the first kick moved no phase")
    linearity = double / (2 * single)
    if abs(linearity - 1) > LINEARITY:
        raise MeasurementError(f"the double kick moved {linearity:.3f} times twice the single; "
                               f"{KICK_CHARGE:g} C is not small")

    # node charge: admittance at the bias points, and the kicks' voltage steps
    node = waves["v(xvco.ring1)"]
    settled = time >= origins[0]
    swing = float(node[settled].max() - node[settled].min())
    noise_phases, held, inner = _noise_samples(time, waves, rising, period)
    devices, white, flicker, others, capacitance = _noise(corner, band, vctrl, folder, held, inner, cpu)
    c_node = float(capacitance.mean())
    q_max = c_node * swing
    jumps = []
    for moment, charge in zip(kick_times[:-1], charges[:-1]):
        after = moment + KICK_EDGE
        jumps.append(charge / abs(np.interp(after, kicked_time, kicked["v(xvco.ring1)"])
                                  - np.interp(after, time, node)))
    c_kick = float(np.median(jumps))

    isf = impulse_sensitivity(steps[:-1], charges[:-1], q_max)
    phases = phases[:-1]
    gamma_fine = periodic(phases, isf, np.linspace(0, 2 * np.pi, 1024, endpoint=False))

    # terms by device, then by group
    groups = {}
    for group in GROUPS[:-1]:
        members = [device for device, owner in devices.items() if owner == group]
        groups[group] = source_noise(phases, isf, q_max, noise_phases, [white[device] for device in members],
                                     [flicker[device] for device in members])
    groups["other"] = source_noise(phases, isf, q_max, noise_phases, [others[0]], [others[1]])

    return RingNoise(
        corner=corner.name, band=band, vctrl=vctrl, frequency=1 / period, freq=FREQ.copy(),
        s_phi=sum(group.density_at(FREQ) for group in groups.values()),
        isf_rms=float(np.sqrt(np.mean(gamma_fine ** 2))), isf_dc=float(np.mean(gamma_fine)),
        q_max=q_max, c_node=c_node, c_kick=c_kick, swing=swing,
        phases=phases, isf=isf, linearity=float(linearity), spread=float(max(spreads)),
        groups=groups, cpu=cpu)
