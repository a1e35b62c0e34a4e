# ============================================================================
# dac.py    preset DAC levels and settling at one corner
# ============================================================================

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim.spice import SimulationError, figures, includes, read_ic, read_table, run

# Sequencer wait from a code change to the loop release. Set by
# `python3 -m benches.vset_check slow` (schematic transistor runs of bias,
# vset and lpf): 32-code steps up and down at the bottom, middle and top of
# the 0.2 to 0.5 V window, worst 119.6 ns from code 210 to 242 (119.6 ns
# again at half the maximum step), a quarter added and rounded up to whole
# reference periods, 38 of them.
RELEASE_WAIT = 152e-9

CODES          = 256
BITS           = 8
REFERENCE      = 4e-9       # s, reference period
WINDOW         = (0.2, 0.5) # V, control window
STUDY_STEP     = 32         # codes, about 50 mV
TRIM_STEP      = 64         # codes, about 100 mV, the trim's largest move
WAIT_MARGIN    = 1.25

SETTLE_BAND    = 1e-3       # V
CODE_AT        = 1e-9       # s, code change at the driver inputs
EDGE           = 20e-12     # s
MAX_STEP       = 50e-12     # s
STOP           = 400e-9     # s
HOLD           = 100e-9     # s, least time inside the band before the stop
MIDDLE_CODE    = 128        # supply current read here
LEVEL_RUNS     = 4          # level runs side by side, each taking a core

# The op-amp's inputs sit within 1.74 mV of each other at every code and
# corner. A Newton run that stopped short of the solution was seen 4.3 mV
# apart, so a larger imbalance marks the level as unsolved.
BALANCE_LIMIT  = 3e-3       # V

WAVES = ("vctrl", "zero", "vset_out")
PROBES = {"vctrl": "v(vctrl)", "zero": "v(xlpf.zero)", "vset_out": "v(vset_out)"}
CODE_PINS = " ".join(f"code{bit}" for bit in reversed(range(BITS)))


class DacError(ValueError):
    pass


@dataclass(frozen=True)
class Settling:
    time:  float            # s from the code change
    level: float            # V, final vctrl


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# Every logic input reaches the block through one inverter, the logic's
# output stage, with 1 fF of routing. With only a wire's 0.15 fF on these
# nodes the inverter output is a sub-picosecond node and trap stops with
# "Timestep too small" as the edge passes the threshold.
DRIVER = """\
.subckt dac_driver in out vdd vss
Np out in vdd vdd pmos_lvt nfin=3 m=1
Nn out in vss vss nmos_lvt nfin=2 m=1
Cout out vss 1f
.ends dac_driver
"""

# Stand-in for the pump's receiving diode on iref_cp
REFERENCE_LOAD = """\
Ncp_a iref_cp iref_cp cp_stack vdd pmos_lvt nfin=8 m=1
Ncp_b cp_stack iref_cp vdd vdd pmos_lvt nfin=8 m=1
Ccp_stack cp_stack 0 {cwire}
"""


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise DacError(f"code must be a whole number from 0 to {CODES - 1}, got {code!r}")
    return int(code)


def gate_levels(code):
    """Driver inputs for a code: each carries the complement of its bit."""
    code = _check_code(code)
    return ["0" if code >> bit & 1 else "{vdd}" for bit in range(BITS)]


def _code_sources(waves):
    lines = []
    for bit, wave in enumerate(waves):
        lines += [f"Vcode{bit} code{bit}_in 0 {wave}",
                  f"Xcode{bit} code{bit}_in code{bit} vdd_bench 0 dac_driver"]
    return lines


def body(corner, waves):
    """bias, vset and lpf with the preset switches closed, codes from `waves`."""
    lines = [
        includes(corner).rstrip(),
        DRIVER.rstrip(),
        "",
        "Vsup vdd 0 {vdd}",
        "Vdac vdd_dac 0 {vdd}",
        "Vbench vdd_bench 0 {vdd}",
        "",
        "* bias and its pump reference load",
        "Xbias vdd 0 iref_cp iref_dac bias",
        REFERENCE_LOAD.rstrip(),
        "",
        "* DAC and filter, preset closed",
        f"Xvset vdd_dac 0 {CODE_PINS} iref_dac vset_out vset",
        "Xlpf vdd 0 in vctrl preset presetb vset_out lpf",
        "Vpreset preset_in 0 0",
        "Xpreset preset_in preset vdd_bench 0 dac_driver",
        "Vpresetb presetb_in 0 {vdd}",
        "Xpresetb presetb_in presetb vdd_bench 0 dac_driver",
        "",
        "* code bits",
        *_code_sources(waves),
        "",
        "* wire loads",
        *(f"C{net} {net} 0 {{cwire}}" for net in ("iref_dac", "iref_cp", "vset_out", "in", "vctrl")),
        "",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def levels_deck(corner, codes=range(CODES)):
    steps = []
    for code in codes:
        steps += [f"alter vcode{bit} dc={0 if code >> bit & 1 else corner.vdd:g}"
                  for bit in range(BITS)]
        steps += ["op",
                  f"let level{code} = v(vset_out)",
                  f"let balance{code} = v(xvset.sum) - v(xvset.ref)",
                  f"print level{code} balance{code}"]
        if code == MIDDLE_CODE:
            steps += ["let dac_supply = -i(vdac)", "print dac_supply"]
    # gmin stepping from the start: a first plain Newton run can stop short
    # of the solution on these models with reltol 1e-3
    return ("* dac_levels: schematic transistor run of bias, vset and lpf, DC operating points\n"
            + body(corner, gate_levels(0))
            + ".options noopiter\n.control\n" + "\n".join(steps) + "\n.endc\n.end\n")


def parse_levels(text, codes=range(CODES)):
    """The levels of `codes` in a levels run log, checked for completeness and balance."""
    codes = list(codes)
    try:
        found = figures(text)
    except ValueError as error:
        raise DacError(f"unreadable number in the levels log ({error})") from None
    missing = [code for code in codes
               if f"level{code}" not in found or f"balance{code}" not in found]
    if missing:
        raise DacError(f"no level printed for codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    levels = np.array([found[f"level{code}"] for code in codes])
    balance = np.array([found[f"balance{code}"] for code in codes])
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(balance)):
        raise DacError("a level or balance is not a finite number")
    unsolved = np.flatnonzero(np.abs(balance) > BALANCE_LIMIT)
    if unsolved.size:
        worst = unsolved[np.argmax(np.abs(balance[unsolved]))]
        raise DacError(f"operating point unsolved at codes {[codes[index] for index in unsolved]}: "
                       f"op-amp inputs {balance[worst] * 1e3:+.2f} mV apart at code {codes[worst]}")
    return levels


def dac_levels(corner, folder):
    """Output levels (V) of vset for codes 0 to 255, loaded by lpf with the preset closed."""
    size = CODES // LEVEL_RUNS
    shares = [range(start, start + size) for start in range(0, CODES, size)]

    def one(index):
        name = f"dac_levels{index}"
        text = run(levels_deck(corner, shares[index]), folder, name)
        try:
            return parse_levels(text, shares[index])
        except DacError as error:
            raise SimulationError(f"run {name}: {error}; see {Path(folder) / name}.log") from None

    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        return np.concatenate(list(pool.map(one, range(len(shares)))))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def step_waves(start_code, end_code, at=CODE_AT):
    waves = []
    for before, after in zip(gate_levels(start_code), gate_levels(end_code)):
        if before == after:
            waves.append(before)
        else:
            waves.append(f"pwl(0 {before} {at:.6e} {before} {at + EDGE:.6e} {after})")
    return waves


def op_deck(corner, code, name):
    return (f"* {name}: schematic transistor run of bias, vset and lpf, operating point at code {code}\n"
            + body(corner, gate_levels(code))
            + f".options noopiter\n.control\nop\nwrnodev {name}.ic\n.endc\n.end\n")


def state_lines(voltages):
    """A full .ic from the node voltages of an operating point."""
    missing = [node for node in ("vset_out", "vctrl", "xlpf.zero") if node not in voltages]
    if missing:
        raise DacError(f"the operating point holds {len(voltages)} node voltages and none for "
                       f"{' '.join(missing)}")
    return "".join(f".ic v({node})={value:.9g}\n" for node, value in voltages.items())


def settling_deck(corner, start_code, end_code, state, name, stop=STOP):
    probes = " ".join(PROBES[wave] for wave in WAVES)
    return (f"* {name}: schematic transistor run of bias, vset and lpf, settling from code "
            f"{start_code} to {end_code}\n"
            + body(corner, step_waves(start_code, end_code))
            + f".include {Path(state).name}\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            + f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic\n"
            + f"wrdata {name}.txt {probes}\n.endc\n.end\n")


def settling_time(time, signals, band, start, hold):
    """Time from `start` after which every signal stays within `band` of its last value.

    Each signal must then stay inside for `hold` and for at least as long as
    it took to get there, so that a slow tail cut short by the end of the
    record is not taken for settling. Otherwise it raises.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise DacError("time must be a finite one-dimensional record of two or more samples")
    if np.any(np.diff(time) <= 0):
        raise DacError("time must rise strictly")
    if not (band > 0 and hold >= 0 and math.isfinite(band) and math.isfinite(hold)):
        raise DacError(f"band must be positive and hold not negative, got {band} and {hold}")
    if not time[0] <= start < time[-1]:
        raise DacError(f"start {start:g} s lies outside the record")
    if not signals:
        raise DacError("no signal given")

    latest = start
    for name, signal in signals.items():
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape or not np.all(np.isfinite(signal)):
            raise DacError(f"{name} must be finite with one value a time sample")
        outside = np.flatnonzero((time >= start) & (np.abs(signal - signal[-1]) > band))
        if outside.size == 0:
            entered = start
        elif outside[-1] + 1 < time.size:
            entered = time[outside[-1] + 1]
        else:
            entered = math.inf
        needed = max(hold, entered - start)
        if time[-1] - entered < needed:
            raise DacError(f"{name} never settled: inside {band * 1e3:g} mV of its final "
                           f"{signal[-1]:.4f} V for {max(time[-1] - entered, 0) * 1e9:.1f} ns "
                           f"at the end, {needed * 1e9:.1f} ns needed")
        latest = max(latest, entered)
    return latest - start


def dac_settling(corner, folder, start_code, end_code, stop=None):
    """Settling of vctrl and the zero node after a code change, preset closed.

    The record lasts STOP for a step of up to STUDY_STEP codes and grows in
    proportion beyond, since a longer step is slew-limited.
    """
    start_code, end_code = _check_code(start_code), _check_code(end_code)
    if start_code == end_code:
        raise DacError(f"start and end code are both {start_code}")
    if stop is None:
        stop = STOP * max(1.0, abs(end_code - start_code) / STUDY_STEP)
    folder = Path(folder)
    name = f"dac_settle_{start_code}_{end_code}"
    run(op_deck(corner, start_code, f"{name}_op"), folder, f"{name}_op")
    try:
        state = state_lines(read_ic(folder / f"{name}_op.ic"))
    except DacError as error:
        raise SimulationError(f"run {name}_op: {error}; see {folder / (name + '_op.log')}") from None
    state_file = folder / f"{name}.ic"
    state_file.write_text(f"* operating point at code {start_code} from {name}_op\n" + state)

    run(settling_deck(corner, start_code, end_code, state_file, name, stop), folder, name)
    probes = [PROBES[wave] for wave in WAVES]
    time, columns = read_table(folder / f"{name}.txt", probes)
    waves = dict(zip(WAVES, (columns[probe] for probe in probes)))
    try:
        if time[-1] < stop * (1 - 1e-6):
            raise DacError(f"the record ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
        seconds = settling_time(time, {wave: waves[wave] for wave in ("vctrl", "zero")},
                                SETTLE_BAND, CODE_AT, HOLD)
    except DacError as error:
        raise SimulationError(f"run {name}: {error}; see {folder / (name + '.log')}") from None
    return Settling(seconds, float(waves["vctrl"][-1]))


# ----------------------------------------------------------------------------
# Release wait
# ----------------------------------------------------------------------------

def study_steps(levels, window=WINDOW, step=STUDY_STEP):
    """Code pairs at the bottom, middle and top of the window, each up and down."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise DacError(f"{CODES} finite levels needed, got shape {levels.shape}")
    if np.any(np.diff(levels) <= 0):
        raise DacError("levels must rise with the code")
    low, high = window
    inside = np.flatnonzero((levels >= low) & (levels <= high))
    if inside.size == 0 or inside[-1] - inside[0] < 2 * step:
        raise DacError(f"fewer than {2 * step} codes inside {low} to {high} V")
    bottom = int(inside[0])
    top = int(inside[-1])
    middle = int(np.argmin(np.abs(levels - (low + high) / 2)))
    middle = min(max(middle - step // 2, bottom), top - step)
    pairs = []
    for first in (bottom, middle, top - step):
        pairs += [(first, first + step), (first + step, first)]
    return pairs


def release_wait(times, margin=WAIT_MARGIN, period=REFERENCE):
    """The worst settling time with its margin, rounded up to whole periods."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)) or np.any(times < 0):
        raise DacError("settling times must be a non-empty list of finite, non-negative values")
    return math.ceil(round(times.max() * margin / period, 9)) * period
