# ============================================================================
# ringmodel.py    behavioural ring and divider for the settling runs
# ============================================================================

from dataclasses import dataclass

import numpy as np

# 10-90% time of vdd/2 (1 + tanh(A sin 2 pi p)) is 0.3497 / A divider periods
TANH_EDGE = np.arctanh(0.8) * 2 / (2 * np.pi)


@dataclass(frozen=True)
class RingFit:
    """Ring frequency of one band, piecewise linear through its transistor curve.

    The table runs through every measured point, so the model agrees with
    the lock voltage that the trim interpolates, and is carried on by the
    end slopes for EXTEND volts on each side.
    """
    band:  int
    volts: tuple
    hertz: tuple

    def frequency(self, voltage):
        return float(np.interp(voltage, self.volts, self.hertz))


EXTEND = 0.1    # V


def fit_ring(curve):
    volts = np.asarray(curve.volts, dtype=float)
    hertz = np.asarray(curve.hertz, dtype=float)
    if volts.size < 3:
        raise ValueError(f"band {curve.band}: {volts.size} points are too few for the ring model")
    low = hertz[0] - (hertz[1] - hertz[0]) / (volts[1] - volts[0]) * EXTEND
    high = hertz[-1] + (hertz[-1] - hertz[-2]) / (volts[-1] - volts[-2]) * EXTEND
    volts = np.concatenate(([volts[0] - EXTEND], volts, [volts[-1] + EXTEND]))
    hertz = np.concatenate(([low], hertz, [high]))
    return RingFit(curve.band, tuple(float(v) for v in volts), tuple(float(f) for f in hertz))


@dataclass(frozen=True)
class DividerFit:
    """Divider chain timing at one corner: ring edge to fb edge, and fb's 10-90% edge."""
    delay:   float
    edge:    float
    source:  str


def cumulative_counts(divisions):
    """S_k, the ring cycles up to the k-th divider edge, with S_0 = 0."""
    divisions = np.asarray(divisions, dtype=int)
    if divisions.ndim != 1 or divisions.size == 0 or np.any(divisions <= 0):
        raise ValueError("divisions must be a non-empty list of positive counts")
    return np.concatenate(([0], np.cumsum(divisions)))


def phase_knots(divisions):
    """(S, p) knots of the divided phase, each edge k on a straight segment through (S_k, k)."""
    counts = cumulative_counts(divisions)
    periods = np.concatenate((np.asarray(divisions, dtype=int), [int(divisions[-1])]))

    # Slopes change only where div sits at an extreme (p = k -+ 0.25). With the
    # knots at S_k every change of period bent the phase on the steepest point
    # of an edge, and the fractional run stopped with too small a time step.
    knots = [(-float(periods[0]), 0.75)]
    for k in range(1, counts.size):
        quarter = 0.25 * periods[k]
        knots += [(counts[k] - quarter, k - 0.25), (counts[k] + quarter, k + 0.25)]
    knots.append((float(counts[-1] + periods[-1]), counts.size))
    if any(later[0] <= earlier[0] for earlier, later in zip(knots, knots[1:])):
        raise ValueError("a period is more than three times the one before it")
    return [(float(s), float(p)) for s, p in knots]


def _number(value):
    return f"{value:.12g}"


OUTPUT_OHMS = 10e3    # behavioural divider output, about 4 ps into a gate


def subcircuit(name, ring, divider, target, start, divisions, f_ref=250e6, output_ohms=OUTPUT_OHMS):
    """ngspice text of the ring and divider as one subcircuit (ports vctrl div vss).

    `start` is the time at which the counter leaves reset, `target` the
    frequency f0 about which the phase is integrated, `divisions` the ring
    cycles of each divider period in order. The output is a current source
    across `output_ohms`, so that the gate it drives has a real source
    resistance.
    """
    knots = phase_knots(divisions)
    table = ", ".join(f"{_number(s)}, {_number(k)}" for s, k in knots)
    sharpness = TANH_EDGE / (divider.edge * f_ref)
    curve = ", ".join(f"{_number(v)}, {_number(f / 1e9)}" for v, f in zip(ring.volts, ring.hertz))

    phase = f"pwl({{f0}} * (1e9 * (time - {{tstart}}) - {{td}}) + v(dx), {table})"
    lines = [
        f".subckt {name} vctrl div vss",
        f"* Behavioural ring of band {ring.band} and divider chain, fitted at this corner.",
        "*   f(v)  = ring frequency, pwl through the band's transistor tuning curve",
        "*   dx/dt = f(vctrl) - f0 after the counter's release",
        "*   x     = f0 (t - tstart - td) + dx, ring cycles counted, less the divider delay",
        "*   p     = pwl(x), divided phase, p = k at S_k, the ring cycles up to divider edge k,",
        "*           straight over S_k -+ d_k / 4 (d_k the period after edge k), so the",
        "*           slope changes only where div sits at an extreme, held at 0.75",
        "*           before the first edge",
        "*   div   = vdd/2 (1 + tanh(A sin 2 pi p)), rising at every whole p",
        "* The phase is kept as f0 t plus a small deviation, so its precision does not",
        "* fall as the count grows, and the time step follows the divider edges only.",
        "* Frequencies are in GHz and dx sits on 1 nF. The delay is taken at f0,",
        "* because a term in f(vctrl) would carry the control's Newton tolerance,",
        "* amplified, into the sharp edge.",
        "* div is computed from time and dx alone, never through a node of its own",
        "* phase: Newton linearizes the steep edge about the predicted phase, and",
        "* through an intermediate node that put tens of volts on the driver's gate",
        "* and stopped the run. div also has a real source resistance, because an",
        "* ideal source on a gate stopped trap at the first edge.",
        f".param f0={_number(target / 1e9)} tstart={_number(start)} td={_number(divider.delay * 1e9)} "
        f"sharp={_number(sharpness)}",
        f"Bdev vss dx I = (pwl(v(vctrl), {curve}) - {{f0}}) * (time > {{tstart}} ? 1 : 0)",
        "Cdev dx vss 1n",
        "Rdev dx vss 1e15",
        f"Bdiv vss div I = {{vdd}} / {_number(2 * output_ohms)} * (1 + tanh({{sharp}} * sin(6.283185307179586 * {phase})))",
        f"Rout div vss {_number(output_ohms)}",
        "* monitors, read by nothing in the loop",
        f"Bfreq freq vss V = pwl(v(vctrl), {curve})",
        f"Bphase p vss V = {phase}",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"
