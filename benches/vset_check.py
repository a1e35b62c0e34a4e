# ============================================================================
# vset_check.py    preset DAC levels and settling by hand
# ============================================================================
"""Schematic transistor runs of vset with bias, loaded by lpf, at one corner.

Run from the project root as `python3 -m benches.vset_check typical` (or slow,
fast). This is a hand-run check, not a sign-off bench. Figures are printed as
`name = value` lines once every run has succeeded.
"""

import argparse
import os
import re
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from sim import dac
from sim.spice import Corner, SimulationError, figures

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "demtic.limits.toml"
CELLS = ("bias", "vset", "lpf")
RUN_KIND = "schematic transistor runs of bias, vset and lpf"


# ----------------------------------------------------------------------------
# Corner files
# ----------------------------------------------------------------------------

def corner_files(name, folder):
    """A header from the kit's model cards and the three cells, as signoff would give them."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"unknown corner {name!r}; known: {', '.join(corners)}")
    entry = corners[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is unset")
    models = Path(pdk) / "asap7" / "models" / "ngspice" / f"7nm_{entry['process'].upper()}.pm"
    if not models.is_file():
        raise SimulationError(f"missing model file {models}")

    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = [f".include {models}", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    header.write_text("\n".join(lines) + "\n")

    netlist = folder / "cells.spice"
    texts = []
    for cell in CELLS:
        path = ROOT / "blocks" / f"{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"missing netlist {path}")
        texts.append(path.read_text())
    netlist.write_text("\n".join(texts))
    return Corner(name, float(entry["vdd"]), float(entry["temp"]), header, netlist, folder)


def device_count(cell):
    text = (ROOT / "blocks" / f"{cell}.spice").read_text()
    return len(re.findall(r"(?im)^n\S*\s", text))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Timer:
    def __init__(self):
        self.cpu = {}

    def __call__(self, name, function, *arguments):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        result = function(*arguments)
        self.cpu[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        return result


def check(corner, folder):
    timer = Timer()
    levels = timer("levels", dac.dac_levels, corner, folder)
    logs = sorted(folder.glob("dac_levels*.log"))
    supply = next((found["dac_supply"] for found in (figures(log.read_text()) for log in logs)
                   if "dac_supply" in found), None)
    if supply is None:
        raise SimulationError(f"run dac_levels printed no supply current; see {folder / 'dac_levels.log'}")
    steps = np.diff(levels)
    top = dac.CODES - 1
    values = {
        "vset_code0_v":         levels[0],
        f"vset_code{top}_v":   levels[-1],
        "vset_step_least_mv":   steps.min() * 1e3,
        "vset_step_least_code": np.argmin(steps) + 1,
        "vset_step_most_mv":    steps.max() * 1e3,
        "vset_step_most_code":  np.argmax(steps) + 1,
        "vset_gain_error_pct":  ((levels[-1] - levels[0]) / (top * corner.vdd / 448) - 1) * 100,
        "vset_supply_ua":       supply * 1e6,
    }

    # study steps, then the trim's largest move
    for kind, size, wait in (("settle", dac.STUDY_STEP, "release"), ("trim", dac.TRIM_STEP, "trim")):
        worst = 0.0
        for start, end in dac.study_steps(levels, step=size):
            name = f"{kind}_{start}_{end}"
            result = timer(name, dac.dac_settling, corner, folder, start, end)
            values[f"vset_{name}_ns"] = result.time * 1e9
            values[f"vset_{name}_error_mv"] = (result.level - levels[end]) * 1e3
            worst = max(worst, result.time)
        values[f"vset_{kind}_worst_ns"] = worst * 1e9
        values[f"vset_{wait}_wait_ns"] = dac.release_wait([worst]) * 1e9
    values.update({f"devices_{cell}": device_count(cell) for cell in ("vset", "lpf")})
    values.update({f"cpu_{name}_s": seconds for name, seconds in timer.cpu.items()})
    return values, levels


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=["typical", "slow", "fast"])
    parser.add_argument("--folder", type=Path, default=None, help="run folder (build/vset/CORNER)")
    arguments = parser.parse_args(argv)
    folder = (arguments.folder or ROOT / "build" / "vset" / arguments.corner).resolve()

    corner = corner_files(arguments.corner, folder)
    print(f"# vset, {corner.name} corner, {RUN_KIND}", flush=True)
    values, levels = check(corner, folder)

    print(f"# levels (V), codes 0 to {dac.CODES - 1}")
    for first in range(0, dac.CODES, 16):
        print("# " + " ".join(f"{level:.4f}" for level in levels[first:first + 16]))
    for name, value in values.items():
        print(f"{name:<32} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, dac.DacError) as error:
        print(f"vset_check failed: {error}", file=sys.stderr)
        sys.exit(1)
