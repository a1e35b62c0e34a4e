# ============================================================================
# divider.py    divider counts and operating points from simulator output
# ============================================================================

import re

import numpy as np


class CountError(ValueError):
    """A waveform that cannot be counted: missing, garbled or too short."""


class OperatingPointError(ValueError):
    """An operating point that cannot be read back: missing, garbled or short."""


def _waveform(time, signal, name):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.ndim != 1 or time.size != signal.size:
        raise CountError(f"{name}: time and signal must be 1-D and of equal length")
    if time.size < 2:
        raise CountError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise CountError(f"{name}: not finite")
    if np.any(np.diff(time) <= 0):
        raise CountError(f"{name}: time does not increase")
    return time, signal


def edges(time, signal, vdd, direction="rising", name="signal", low=0.3, high=0.7):
    """Times at which signal crosses vdd/2, with hysteresis between low and high (fractions of vdd).

    An edge counts only once the signal has gone from beyond one threshold to
    beyond the other, so ringing near the middle never adds an edge.
    """
    time, signal = _waveform(time, signal, name)
    if vdd <= 0 or not 0 < low < 0.5 < high < 1:
        raise CountError(f"{name}: bad levels")
    if direction not in ("rising", "falling"):
        raise CountError(f"{name}: direction must be rising or falling")
    middle = vdd / 2
    beyond = np.flatnonzero((signal > high * vdd) | (signal < low * vdd))
    if beyond.size == 0:
        return np.array([])
    states = signal[beyond] > high * vdd
    changes = np.flatnonzero(states[1:] != states[:-1]) + 1
    wanted = direction == "rising"
    found = []
    for change in changes:
        if states[change] != wanted:
            continue
        start, stop = beyond[change - 1], beyond[change]
        span = signal[start:stop + 1] - middle
        crossing = np.flatnonzero((span[:-1] <= 0) & (span[1:] > 0) if wanted
                                  else (span[:-1] >= 0) & (span[1:] < 0))[-1] + start
        v0, v1 = signal[crossing], signal[crossing + 1]
        t0, t1 = time[crossing], time[crossing + 1]
        found.append(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
    return np.array(found)


def counts_between(clock_edges, marks):
    """Clock edges in [marks[i], marks[i + 1]) for each pair of successive marks."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.ndim != 1 or marks.size < 2:
        raise CountError("fewer than two marks")
    if np.any(np.diff(marks) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise CountError("edges out of order")
    if clock_edges.size < 3:
        raise CountError("fewer than three clock edges")
    spacing = np.diff(clock_edges)
    typical = np.median(spacing)
    if np.any(spacing > 1.5 * typical):
        raise CountError("clock edges missing")
    if clock_edges[0] > marks[0] or clock_edges[-1] < marks[-1] - 1.5 * typical:
        raise CountError("clock edges do not span the marks")
    positions = np.searchsorted(clock_edges, marks, side="left")
    return np.diff(positions)


def words(time, bits, at, vdd, names=None):
    """Integer value of bits (most significant first) sampled at the times at."""
    names = names or [f"bit{index}" for index in range(len(bits))]
    value = np.zeros(len(at), dtype=int)
    for name, bit in zip(names, bits):
        time_checked, bit = _waveform(time, bit, name)
        level = np.interp(at, time_checked, bit)
        if np.any((level > 0.3 * vdd) & (level < 0.7 * vdd)):
            raise CountError(f"{name}: between levels when sampled")
        value = 2 * value + (level > vdd / 2)
    return value


def division(k):
    """Input cycles of one divider period for the counter word k (P = 8 + k prescaler cycles)."""
    k = np.asarray(k, dtype=int)
    if np.any((k < 0) | (k > 7)):
        raise CountError("k outside 0 to 7")
    return 2 * (8 + k)


def centred(marks, clock_edges):
    """Marks moved by one common offset to halfway between clock edges.

    A divided clock edge has a fixed delay after the clock edge that caused
    it, and when that delay is close to a whole clock period the edge can
    fall either side of a later clock edge, which would move a count by one.
    Counting between the moved marks counts the same whole periods without
    that ambiguity, as long as the marks jitter by less than half a period.
    """
    marks = np.asarray(marks, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size < 3:
        raise CountError("fewer than three clock edges")
    before = np.searchsorted(clock_edges, marks, side="right") - 1
    if np.any(before < 0) or np.any(before >= clock_edges.size - 1):
        raise CountError("clock edges do not span the marks")
    spacing = clock_edges[before + 1] - clock_edges[before]
    phase = (marks - clock_edges[before]) / spacing
    angle = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)
    spread = np.abs((phase - angle + 0.5) % 1.0 - 0.5)
    if np.any(spread > 0.25):
        raise CountError("marks do not keep one phase to the clock")
    return marks + (0.5 - angle % 1.0) * np.median(spacing)


def check_periods(input_edges, fb_edges, k_words, skip=1):
    """Measured and wanted counts of every fb period after the first skip ones.

    k_words[i] is the word in force for the period that starts at fb_edges[i],
    set during the period before. Returns (counts, wanted).
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    k_words = np.asarray(k_words, dtype=int)
    if k_words.size != fb_edges.size:
        raise CountError("one k word is needed for each fb edge")
    if fb_edges.size < skip + 2:
        raise CountError(f"{fb_edges.size} fb edges, at least {skip + 2} needed")
    marks = centred(fb_edges[skip:], input_edges)
    counts = counts_between(input_edges, marks)
    wanted = division(k_words[skip:-1])
    return counts, wanted


# ----------------------------------------------------------------------------
# Operating point for a uic start
# ----------------------------------------------------------------------------

NODE_LINE = re.compile(r"^\s*(?:\.ic\s+v\()?([A-Za-z_][\w.#]*)\)?\s*=\s*(\S+)\s*$",
                       re.MULTILINE | re.IGNORECASE)


def node_voltages(text, least=20):
    """Node voltages by lower-case name, as 'print all' writes them after an
    op run ("name = value") or wrnodev writes them (".ic v(name) = value").

    Names holding '#' are branch currents or nodes inside a device model,
    and the n. prefix marks the internal nodes of a compiled model; both
    are left out, because an .ic cannot name them.
    """
    voltages = {}
    for name, value in NODE_LINE.findall(text):
        name = name.lower()
        if "#" in name or name.startswith("n."):
            continue
        try:
            volts = float(value)
        except ValueError:
            raise OperatingPointError(f"{name}: unreadable value {value!r}") from None
        if not np.isfinite(volts):
            raise OperatingPointError(f"{name}: not finite")
        voltages[name] = volts
    if len(voltages) < least:
        raise OperatingPointError(f"{len(voltages)} node voltages, at least {least} needed")
    return voltages


def initial_conditions(voltages, forced, vdd):
    """.ic lines for every node, the nodes in forced set to that share of vdd."""
    if vdd <= 0:
        raise OperatingPointError("the supply must be positive")
    missing = sorted(name for name in forced if name not in voltages)
    if missing:
        raise OperatingPointError(f"nodes to set are not in the operating point: {', '.join(missing)}")
    if any(not 0 <= share <= 1 for share in forced.values()):
        raise OperatingPointError("a set node must lie between the rails")
    values = dict(voltages)
    values.update({name: share * vdd for name, share in forced.items()})
    return [f".ic v({name})={value:.6g}" for name, value in sorted(values.items())]
