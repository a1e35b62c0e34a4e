# ============================================================================
# vset_check.py    preset DAC levels and full-scale settling
# ============================================================================
"""Quick transistor checks of vset, biased by the bias block, at one corner.

Run from the project root as `python3 -m benches.vset_check typical` (or slow,
fast). Figures are printed as `name = value` lines.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from benches.bias_check import DIODE, ROOT, block, corner_table, header, report, timed_run
from model.bias_measure import (MeasurementError, dac_error_steps, dac_ideal, read_wrdata,
                                settle_time, worst)
from model.spice import SimulationError, figures

BITS = 6
STATIC_CODES = (0, 1, 15, 16, 31, 32, 47, 48, 62, 63)
EDGE = 50e-12
SOURCE_OHMS = 1000
STEP_AT = 100e-9
STEP_BACK_AT = 2.1e-6
STEP_STOP = 4.1e-6
SETTLE_BAND = 6.25e-3
SETTLE_HOLD = 300e-9
DENSE_STEP = 1e-12
DENSE_POINTS = 301

# Filter stand-in while blocks/lpf.spice is missing: one preset switch in
# front of the three filter capacitors lumped together.
SWITCH_OHMS = 500
FILTER_FARADS = 165e-12


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_drivers(levels):
    """Each bit from a source through 1 kOhm into an inverter, as from the logic."""
    lines = []
    for bit in range(BITS):
        lines.append(f"vbit{bit} drive{bit} 0 {levels[bit]}")
        lines.append(f"rbit{bit} drive{bit} gate{bit} {SOURCE_OHMS}")
        lines.append(f"NMBP{bit} code{bit} gate{bit} vdd vdd pmos_lvt nfin=2 m=1")
        lines.append(f"NMBN{bit} code{bit} gate{bit} 0 0 nmos_lvt nfin=2 m=1")
    return "\n".join(lines)


def load():
    """The filter with its preset switches closed, or its stand-in."""
    lpf = ROOT / "blocks" / "lpf.spice"
    if lpf.is_file():
        return ("lpf", f".include {lpf}\n"
                "vpreset preset_drive 0 0\nvpresetb presetb_drive 0 {vdd}\n"
                "NMPP preset preset_drive vdd vdd pmos_lvt nfin=2 m=1\n"
                "NMPN preset preset_drive 0 0 nmos_lvt nfin=2 m=1\n"
                "NMQP presetb presetb_drive vdd vdd pmos_lvt nfin=2 m=1\n"
                "NMQN presetb presetb_drive 0 0 nmos_lvt nfin=2 m=1\n"
                "X3 filter_in filter 0 preset presetb out lpf\n")
    return ("stand-in", f"rswitch out filter {SWITCH_OHMS}\n"
            f"cfilter filter 0 {{{FILTER_FARADS:g}*cscale}}\n")


def bench(name, levels, extra):
    kind, filter_lines = load()
    return f"""vset {name}
{header(name)}{block("bias")}{block("vset")}
vsup vdd 0 {{vdd}}

* bias with the pump reference in a diode
X1 vdd 0 cp dac bias
{DIODE.format(name="cp", node="cp", supply="vdd")}
* code drivers
{code_drivers(levels)}

vsup_vset vdd_vset 0 {{vdd}}
X2 vdd_vset 0 code5 code4 code3 code2 code1 code0 dac out vset
{filter_lines}
{extra}
""", kind


def static_deck(name, vdd):
    """The listed codes in turn, high bits driven by a low source."""
    steps = []
    for code in STATIC_CODES:
        for bit in range(BITS):
            level = 0 if code >> bit & 1 else vdd
            steps.append(f"alter vbit{bit} dc={level}")
        steps.append(f"op\nlet level{code} = v(out)\nlet idd{code} = -i(vsup_vset)\n"
                     f"print level{code} idd{code}")
    zero = [vdd] * BITS
    deck, kind = bench(name, zero, ".control\n" + "\n".join(steps) + "\n.endc\n.end\n")
    return deck, kind


def dense_steps():
    """A dummy source whose corners hold the step to 1 ps across each code edge.

    With the 1 ns step that the slow settling wants, ngspice stops with
    'Timestep too small' as the code inverters switch, so every PWL corner
    here is a breakpoint that the step cannot pass.
    """
    corners = ["0 0"]
    for edge in (STEP_AT, STEP_BACK_AT):
        for index in range(DENSE_POINTS):
            corners.append(f"{edge + index * DENSE_STEP:.6e} {0 if index % 2 == 0 else 1e-6}")
    return f"vdense dense 0 pwl({' '.join(corners)})\nrdense dense 0 1g\n"


def step_deck(name, vdd):
    """Code 0 to 63 at STEP_AT and back at STEP_BACK_AT."""
    pulse = (f"pwl(0 {vdd} {STEP_AT} {vdd} {STEP_AT + EDGE} 0 {STEP_BACK_AT} 0 "
             f"{STEP_BACK_AT + EDGE} {vdd})")
    control = (f"{dense_steps()}.control\ntran 1n {STEP_STOP}\n"
               "wrdata step.txt v(out) v(filter)\n.endc\n.end\n")
    return bench(name, [pulse] * BITS, control)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def static_figures(log, vdd):
    found = figures(log)
    codes = np.array(STATIC_CODES)
    missing = [code for code in codes if f"level{code}" not in found or f"idd{code}" not in found]
    if missing:
        raise MeasurementError(f"static run printed no level for codes {missing}")
    levels = dict(zip(codes, (found[f"level{code}"] for code in codes)))
    errors = dict(zip(codes, dac_error_steps(codes, list(levels.values()), vdd)))
    steps = [(levels[code + 1] - levels[code]) / (vdd / 112) - 1
             for code in codes if code + 1 in levels]
    return {
        "vset_code0_v":        levels[0],
        "vset_code32_v":       levels[32],
        "vset_code63_v":       levels[63],
        "vset_error_steps":    worst(list(errors.values())),
        "vset_error0_steps":   errors[0],
        "vset_error32_steps":  errors[32],
        "vset_error63_steps":  errors[63],
        "vset_dnl_steps":      worst(steps),
        "vset_idd_ua":         found["idd32"] * 1e6,
    }


def step_figures(folder, vdd):
    time, waves = read_wrdata(Path(folder) / "step.txt", ["out", "filter"])
    filter_node = waves["filter"]
    up = settle_time(time, filter_node, SETTLE_BAND, start=STEP_AT, stop=STEP_BACK_AT,
                     hold=SETTLE_HOLD)
    down = settle_time(time, filter_node, SETTLE_BAND, start=STEP_BACK_AT, stop=STEP_STOP,
                       hold=SETTLE_HOLD)
    high = filter_node[time <= STEP_BACK_AT][-1]
    low = filter_node[-1]
    return {
        "vset_settle_up_ns":    up * 1e9,
        "vset_settle_down_ns":  down * 1e9,
        "vset_step_high_v":     high,
        "vset_step_low_v":      low,
        "vset_step_error_mv":   worst([high - dac_ideal(63, vdd), low - dac_ideal(0, vdd)]) * 1e3,
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=["typical", "slow", "fast"])
    parser.add_argument("--folder", type=Path, default=None, help="run folder (build/bias/vset_CORNER)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or ROOT / "build" / "bias" / f"vset_{arguments.corner}"
    vdd = corner_table(arguments.corner)["vdd"]
    cpu = {}

    deck, kind = static_deck(arguments.corner, vdd)
    print(f"# vset, {arguments.corner} corner, transistor runs, filter load: {kind}")
    values = static_figures(timed_run(deck, folder, "vset_static", cpu), vdd)

    deck, _ = step_deck(arguments.corner, vdd)
    timed_run(deck, folder, "vset_step", cpu)
    values.update(step_figures(folder, vdd))

    report(values)
    report({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError) as error:
        print(f"vset_check failed: {error}", file=sys.stderr)
        sys.exit(1)
