# ============================================================================
# bias_check.py    bias currents, temperature spread and start-up
# ============================================================================
"""Quick transistor checks of the bias block at one corner.

Run from the project root as `python3 -m benches.bias_check typical` (or slow,
fast). Figures are printed as `name = value` lines.
"""

import argparse
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from sim.bias_measure import MeasurementError, read_wrdata, settle_time
from sim.spice import OPTIONS, SimulationError, figures, run

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "demtic.limits.toml"

RAMP = 100e-9
POWER_UP_STOP = 1e-6
SETTLE_SHARE = 0.02
SETTLE_HOLD = 300e-9
HOLD_DROPS = (0.25, 0.35)
TEMPERATURES = (-40, 25, 105)
RSCALES = (0.8, 1.0, 1.2)

# Receiving diode stand-in, two 8-fin PMOS in series as in vset
DIODE = """\
NMD{name}a {node} {node} {node}_stack {supply} pmos_lvt nfin=8 m=1
NMD{name}b {node}_stack {node} {supply} {supply} pmos_lvt nfin=8 m=1
"""


# ----------------------------------------------------------------------------
# Corners and runs
# ----------------------------------------------------------------------------

def corner_table(name):
    """One [[corner]] entry of the locked limits file."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"unknown corner {name!r}; known: {', '.join(corners)}")
    return corners[name]


def header(name):
    corner = corner_table(name)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is unset")
    models = Path(pdk) / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    if not models.is_file():
        raise SimulationError(f"missing model file {models}")
    params = corner["params"]
    return (f".include {models}\n"
            f".param vdd={corner['vdd']} rscale={params['rscale']} cscale={params['cscale']} "
            f"cwire={params['cwire']}\n"
            f".temp {corner['temp']}\n"
            f".options {OPTIONS}\n")


def block(name):
    path = ROOT / "blocks" / f"{name}.spice"
    if not path.is_file():
        raise SimulationError(f"missing netlist {path}; run make {path.relative_to(ROOT)}")
    return f".include {path}\n"


def timed_run(deck, folder, name, cpu):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = run(deck, folder, name)
    cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return log


def report(values):
    for name, value in values.items():
        print(f"{name:<24} = {value:.6g}")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def static_deck(name, vdd):
    """Currents into diodes, against held output voltages, and over R and T."""
    sweep = [vdd - drop for drop in reversed(HOLD_DROPS)]
    loops = []
    for rscale in RSCALES:
        loops.append(f"alterparam rscale={rscale}\nreset")
        for temp in TEMPERATURES:
            tag = f"r{int(rscale * 10)}_t{'m' if temp < 0 else ''}{abs(temp)}"
            loops.append(f"option temp={temp}\nop\nlet cp_{tag} = i(vcp)\nprint cp_{tag}")
    return f"""bias static
{header(name)}{block("bias")}
vsup vdd 0 {{vdd}}

* diode loads
X1 vdd 0 cp dac bias
vcp vdd cp_supply 0
vdac vdd dac_supply 0
{DIODE.format(name="cp", node="cp", supply="cp_supply")}{DIODE.format(name="dac", node="dac", supply="dac_supply")}
* held outputs
vsup_held vdd_held 0 {{vdd}}
X2 vdd_held 0 held_cp held_dac bias
vheld held 0 {sweep[0]}
vheld_cp held held_cp 0
vheld_dac held held_dac 0

.control
op
let iref_cp = i(vcp)
let iref_dac = i(vdac)
let cp_drop = v(vdd) - v(cp)
let dac_drop = v(vdd) - v(dac)
let idd = -i(vsup)
let kick_vgs = v(x1.start) - v(x1.core_n)
print iref_cp iref_dac cp_drop dac_drop idd kick_vgs
dc vheld {sweep[0]} {sweep[1]} {sweep[1] - sweep[0]}
let hold_cp = (i(vheld_cp)[1] - i(vheld_cp)[0]) / mean(i(vheld_cp))
let hold_dac = (i(vheld_dac)[1] - i(vheld_dac)[0]) / mean(i(vheld_dac))
print hold_cp hold_dac
{chr(10).join(loops)}
.endc
.end
"""


def transient_deck(title, name, supply, initial, output):
    return f"""{title}
{header(name)}{block("bias")}
{supply}
X1 vdd 0 cp dac bias
vcp vdd cp_supply 0
vdac vdd dac_supply 0
{DIODE.format(name="cp", node="cp", supply="cp_supply")}{DIODE.format(name="dac", node="dac", supply="dac_supply")}
{initial}
.control
tran 0.1n {POWER_UP_STOP} uic
wrdata {output} i(vcp) i(vdac)
.endc
.end
"""


def power_up_deck(name):
    """Supply ramped from zero with every node discharged."""
    supply = f"vsup vdd 0 pwl(0 0 {RAMP} {{vdd}})"
    return transient_deck("bias power-up", name, supply, "", "power_up.txt")


def release_deck(name):
    """Supply on, core held in its zero-current state at the start."""
    supply = "vsup vdd 0 {vdd}"
    high = ["core_p", "core_p2", "core_n2", "start", "start1", "start2", "start3"]
    initial = ".ic " + " ".join(f"v(x1.{node})={{vdd}}" for node in high)
    initial += " v(x1.core_n)=0 v(x1.core_n1)=0 v(x1.core_p1)=0 v(x1.core_rs)=0"
    return transient_deck("bias release from zero", name, supply, initial, "release.txt")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def static_figures(log, rscale):
    found = figures(log)
    needed = ["iref_cp", "iref_dac", "cp_drop", "dac_drop", "idd", "kick_vgs", "hold_cp", "hold_dac"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise MeasurementError(f"static run printed no {', '.join(missing)}")
    values = {
        "iref_cp_ua":        found["iref_cp"] * 1e6,
        "iref_dac_ua":       found["iref_dac"] * 1e6,
        "iref_cp_diode_v":   found["cp_drop"],
        "iref_dac_diode_v":  found["dac_drop"],
        "iref_cp_hold_pct":  found["hold_cp"] * 100,
        "iref_dac_hold_pct": found["hold_dac"] * 100,
        "bias_idd_ua":       found["idd"] * 1e6,
        "start_kick_vgs_v":  found["kick_vgs"],
    }

    # iref_cp times rscale over temperature and resistor spread
    products = {}
    for scale in RSCALES:
        for temp in TEMPERATURES:
            tag = f"r{int(scale * 10)}_t{'m' if temp < 0 else ''}{abs(temp)}"
            if f"cp_{tag}" not in found:
                raise MeasurementError(f"static run printed no cp_{tag}")
            products[(scale, temp)] = found[f"cp_{tag}"] * scale * 1e6
    values["iref_cp_r_m40_ua"] = products[(rscale, -40)]
    values["iref_cp_r_105_ua"] = products[(rscale, 105)]
    spread = np.array(list(products.values()))
    values["iref_cp_r_spread_pct"] = (spread.max() - spread.min()) / spread.mean() * 100
    return values


def settle_figure(folder, output):
    time, waves = read_wrdata(Path(folder) / output, ["iref_cp", "iref_dac"])
    return max(settle_time(time, wave, SETTLE_SHARE * abs(wave[-1]), hold=SETTLE_HOLD)
               for wave in waves.values())


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=["typical", "slow", "fast"])
    parser.add_argument("--folder", type=Path, default=None, help="run folder (build/bias/CORNER)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or ROOT / "build" / "bias" / arguments.corner
    corner = corner_table(arguments.corner)
    cpu = {}

    print(f"# bias block, {arguments.corner} corner, transistor runs")
    log = timed_run(static_deck(arguments.corner, corner["vdd"]), folder, "bias_static", cpu)
    values = static_figures(log, corner["params"]["rscale"])

    timed_run(power_up_deck(arguments.corner), folder, "bias_power_up", cpu)
    values["bias_settle_ns"] = settle_figure(folder, "power_up.txt") * 1e9

    timed_run(release_deck(arguments.corner), folder, "bias_release", cpu)
    values["bias_release_ns"] = settle_figure(folder, "release.txt") * 1e9

    report(values)
    report({f"cpu_{name}_s": seconds for name, seconds in cpu.items()})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError) as error:
        print(f"bias_check failed: {error}", file=sys.stderr)
        sys.exit(1)
