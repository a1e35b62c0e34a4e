# ============================================================================
# spice.py    ngspice runs for the benches and the model
# ============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

OSDI = "asap7/models/osdi/bsimcmg.osdi"

# ASAP7 runs can abort and still exit 0, so the log is searched as well
FATAL = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|^error:|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|Unable to open input file|Too (few|many) parameters for subcircuit|"
    r"^Undefined parameter|could not find a valid modelname|Unable to find definition of model",
    re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    vdd:     float
    temp:    float
    header:  Path
    netlist: Path
    folder:  Path

    @classmethod
    def from_environment(cls):
        """The corner that signoff sets for a command bench."""
        needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                  "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                     float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        return corner

    def param(self, name):
        return float(os.environ[f"SIGNOFF_{name.upper()}"])


def environment(folder):
    """A start-up file of our own in the run folder, so no HOME is needed."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is unset")
    lines = [f"osdi {pdk}/{OSDI}", "set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
    env = dict(os.environ)
    env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck, folder, name, timeout=None):
    """Run one deck in its own folder; returns the log, or raises naming the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, env=environment(folder), timeout=timeout)
    text = log.read_text(errors="replace")
    found = FATAL.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"run {name} failed ({reason}); see {log}")
    return text


def figures(text):
    """Every 'name = number' line of a log, last value kept."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def includes(corner):
    return f".include {corner.header}\n.include {corner.netlist}\n"
