# ============================================================================
# spice.py    ngspice runs for the benches and the model
# ============================================================================

import math
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import cores

OSDI = "asap7/models/osdi/bsimcmg.osdi"
ROOT = Path(__file__).resolve().parents[1]
TOP  = ROOT / "blocks" / "demtic.spice"

# ngspice's default chgtol (1e-14 C) is a hundred times the charge of an ASAP7
# node, so the step control never shortens the step across an edge
OPTIONS = "method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-16 rshunt=1e9"
GEAR    = OPTIONS.replace("method=trap", "method=gear")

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
    text = "\n".join(lines) + "\n"
    path = Path(folder) / ".spiceinit"
    if not path.is_file() or path.read_text() != text:
        # written aside and renamed, so that a run starting in the same folder
        # from another thread never reads a half-written file
        spare = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
        spare.write_text(text)
        os.replace(spare, path)
    env = dict(os.environ)
    env["SPICE_USERINIT_DIR"] = str(folder)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck, folder, name, timeout=None):
    """Run one deck in its own folder; returns the log, or raises naming the log."""
    return run_timed(deck, folder, name, timeout)[0]


def run_timed(deck, folder, name, timeout=None):
    """run(), also returning the CPU seconds of this ngspice process alone.

    The CPU is read from the process's own resource usage when it is reaped,
    so runs started side by side from several threads each get their own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    with cores.core(), open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, env=environment(folder))
        try:
            returncode, usage = _reap(process, timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            raise SimulationError(f"run {name} failed (no end within {timeout} s); see {log}") from None
    text = log.read_text(errors="replace")
    found = FATAL.search(text)
    if returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {returncode}"
        raise SimulationError(f"run {name} failed ({reason}); see {log}")
    return text, usage.ru_utime + usage.ru_stime


def _reap(process, timeout):
    """(exit code, resource usage) of a child, waiting at most `timeout` seconds."""
    deadline = None if timeout is None else time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG if deadline else 0)
        if pid == process.pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage
        if deadline and time.monotonic() > deadline:
            raise subprocess.TimeoutExpired(process.args, timeout)
        time.sleep(0.2)


def figures(text):
    """Every 'name = number' line of a log, last value kept."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def includes(corner, options=OPTIONS):
    """The corner's models and netlist, then the simulator options of every deck."""
    return f".include {corner.header}\n.include {corner.netlist}\n.options {options}\n"


def top(folder):
    """The demtic subcircuit alone, copied into a run folder.

    The exported top also includes the leaf subcircuits, which the corner's
    netlist already holds with its own device names.
    """
    if not TOP.is_file():
        raise SimulationError(f"missing {TOP}; run make netlists")
    found = re.search(r"(?ims)^\.subckt\s+demtic\s.*?^\.ends\b.*?$", TOP.read_text())
    if not found:
        raise SimulationError(f"{TOP} holds no demtic subcircuit")
    path = Path(folder) / "demtic_top.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* demtic subcircuit taken from {TOP.name}\n{found[0]}\n")
    return path


def read_rows(path, header, least=2, kind="waveform"):
    """The rows of a wrdata file (wr_singlescale, wr_vecnames) whose first line is `header`.

    A missing file, another header, a short or non-numeric row, fewer than
    `least` rows or a value that is not finite raises SimulationError naming
    the file.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no {kind} file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    wanted = [name.lower() for name in header]
    if not lines or lines[0].lower().split() != wanted:
        raise SimulationError(f"{path} is garbled: header {lines[:1]} where {' '.join(wanted)} was written")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(wanted):
            raise SimulationError(f"{path} is garbled: line {number} holds {len(fields)} of {len(wanted)} values")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path} is garbled: line {number} is not numeric") from None
    if len(rows) < least:
        raise SimulationError(f"{path} holds {len(rows)} rows")
    data = np.array(rows, dtype=float).reshape(-1, len(wanted))
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is garbled: it holds NaN or infinite values")
    return data


def read_columns(path, names, scale="time", least=2, kind="waveform"):
    """The scale and the named columns of a wrdata file, as read_rows checks them."""
    data = read_rows(path, [scale, *names], least, kind)
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def read_table(path, names):
    """Time and the named columns of a transient's wrdata file.

    Rows at a repeated time are dropped, because ngspice writes a point twice
    at some breakpoints, and a time that runs backwards raises.
    """
    time, columns = read_columns(path, names)
    steps = np.diff(time)
    if np.any(steps < 0):
        raise SimulationError(f"{path} is garbled: time runs backwards")
    kept = np.concatenate(([True], steps > 0))
    return time[kept], {name: column[kept] for name, column in columns.items()}


IC_LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_ic(path):
    """Node voltages of a wrnodev file as {node: volts}; raises if missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no node-voltage file {path}")
    voltages = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        found = IC_LINE.match(line.strip())
        if not found:
            raise SimulationError(f"{path} is garbled at line {number}: {line.strip()[:80]}")
        try:
            volts = float(found.group(2))
        except ValueError:
            raise SimulationError(f"{path} is garbled at line {number}: {line.strip()[:80]}") from None
        if not math.isfinite(volts):
            raise SimulationError(f"{path} gives {found.group(1)} a value that is not finite")
        voltages[found.group(1).lower()] = volts
    if not voltages:
        raise SimulationError(f"{path} holds no node voltage")
    return voltages

