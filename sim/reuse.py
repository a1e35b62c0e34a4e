# ============================================================================
# reuse.py    outputs of identical simulator runs, kept once
# ============================================================================

# A planted fault's copy of the project reruns whole benches, most of whose
# runs never reach the patched block. A run is keyed by everything that can
# change its outputs: the deck with its included files, only the subcircuits
# that it instantiates, every other file that it names (the modulator's
# library, a saved state), the simulator's version and its device models. A
# later run with the same key takes the kept log and output files instead of
# simulating again. Only runs that passed their own checks are kept.

import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

FOLDER     = Path(tempfile.gettempdir()) / "demtic-runs"
SWITCH     = "DEMTIC_REUSE"       # "off" turns reuse off; pytest sets it
MOST_BYTES = 50_000_000           # larger outputs are not kept
VERSION    = "1"

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)
OUTPUT  = re.compile(r"^\s*(?:wrdata|wrnodev|write)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
TOKEN   = re.compile(r"[^\s\"'=(),]+")

_lock    = threading.Lock()
_digests = {}
_hits    = 0


class Unkeyed(Exception):
    """The run cannot be keyed, so it is simulated every time."""


def enabled():
    return os.environ.get(SWITCH, "on") != "off"


def hits():
    """Runs taken from kept outputs in this process so far."""
    return _hits


# ----------------------------------------------------------------------------
# Keys
# ----------------------------------------------------------------------------

def file_digest(path):
    path = Path(path)
    stat = path.stat()
    mark = (str(path.resolve()), stat.st_size, stat.st_mtime_ns)
    with _lock:
        if mark in _digests:
            return _digests[mark]
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    with _lock:
        _digests[mark] = digest
    return digest


def simulator():
    """ngspice's version line and the device models' library, read once."""
    with _lock:
        if "simulator" in _digests:
            return _digests["simulator"]
    try:
        found = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
        version = found.stdout.strip()
    except (OSError, subprocess.SubprocessError) as error:
        raise Unkeyed(f"ngspice -v: {error}") from None
    pdk = os.environ.get("PDK_ROOT", "")
    osdi = Path(pdk) / "asap7/models/osdi/bsimcmg.osdi"
    text = version + "\n" + (file_digest(osdi) if osdi.is_file() else "no osdi")
    with _lock:
        _digests["simulator"] = text
    return text


def expanded(text, base, files, depth=0):
    """Deck lines with every .include replaced by its file's lines.

    A .lib with a section is kept whole and keyed by its file's digest."""
    if depth > 20:
        raise Unkeyed("includes nest deeper than 20")
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        path = Path(found.group(2).strip("\"'"))
        path = path if path.is_absolute() else Path(base) / path
        if not path.is_file():
            raise Unkeyed(f"missing include {path}")
        if found.group(1).lower() == "lib" and found.group(3).strip():
            files.add(file_digest(path))
            lines.append(f".lib {file_digest(path)} {found.group(3).strip()}")
            continue
        lines += expanded(path.read_text(errors="replace"), path.parent, files, depth + 1)
    return lines


def joined(lines):
    """Lines with their '+' continuations joined, blank and comment lines left out."""
    result = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and result:
            result[-1] += " " + stripped[1:].strip()
        else:
            result.append(stripped)
    return result


def instance_of(line):
    """The subcircuit named by an X line: its last token that is no parameter."""
    tokens = [token for token in line.split() if "=" not in token and token.lower() != "params:"]
    return tokens[-1].lower() if len(tokens) > 1 else None


def deck_key(deck, folder):
    """The key of a deck run in `folder`, or Unkeyed."""
    folder = Path(folder).resolve()
    outputs = OUTPUT.findall(deck)
    for name in outputs:
        if "$" in name or "{" in name or Path(name).is_absolute() or ".." in Path(name).parts:
            raise Unkeyed(f"output {name} is not a plain name in the run folder")
    files = set()
    lines = joined(expanded(deck, folder, files))

    top, subcircuits, inside = [], {}, None
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = lower.split()[1]
            subcircuits[inside] = [line]
        elif lower.startswith(".ends"):
            inside = None
        elif inside is not None:
            subcircuits[inside].append(line)
        else:
            top.append(line)

    used, waiting = set(), [instance_of(line) for line in top if line[0] in "xX"]
    while waiting:
        name = waiting.pop()
        if name is None or name in used or name not in subcircuits:
            continue
        used.add(name)
        waiting += [instance_of(line) for line in subcircuits[name][1:] if line[0] in "xX"]

    kept = top + [line for name in sorted(used) for line in subcircuits[name]]
    named = set()
    for line in kept:
        for token in TOKEN.findall(line):
            if "/" not in token and "." not in token:
                continue
            path = Path(token) if Path(token).is_absolute() else folder / token
            if token in outputs or not path.is_file():
                continue
            named.add(f"{token} {file_digest(path)}")

    digest = hashlib.sha256()
    for part in [VERSION, simulator(), *sorted(files), *sorted(named)]:
        digest.update(part.encode() + b"\0")
    for line in kept:
        digest.update(line.replace(str(folder), "<run>").encode() + b"\n")
    return digest.hexdigest(), outputs


# ----------------------------------------------------------------------------
# Kept runs
# ----------------------------------------------------------------------------

def key(deck, folder):
    """(key, outputs) of an ngspice deck, or None when reuse is off or it cannot be keyed."""
    if not enabled():
        return None
    try:
        return deck_key(deck, folder)
    except (Unkeyed, OSError):
        return None


def fetch(keyed, folder, log):
    """The kept log text of a run, its outputs copied into `folder`, or None."""
    global _hits
    if keyed is None:
        return None
    entry = FOLDER / keyed[0]
    if not (entry / "done").is_file():
        return None
    try:
        for name in keyed[1]:
            shutil.copyfile(entry / "outputs" / name, Path(folder) / name)
        text = (entry / "log.txt").read_text(errors="replace")
    except OSError:
        return None
    Path(log).write_text(f"* outputs of an identical earlier run, kept in {entry}\n" + text)
    with _lock:
        _hits += 1
    return text


def keep(keyed, folder, text, cpu):
    """Keep a run that passed its checks, unless its outputs are too large."""
    if keyed is None:
        return
    try:
        paths = [Path(folder) / name for name in keyed[1]]
        if sum(path.stat().st_size for path in paths) > MOST_BYTES:
            return
        FOLDER.mkdir(parents=True, exist_ok=True)
        spare = Path(tempfile.mkdtemp(prefix="new-", dir=FOLDER))
        (spare / "outputs").mkdir()
        for name, path in zip(keyed[1], paths):
            shutil.copyfile(path, spare / "outputs" / name)
        (spare / "log.txt").write_text(text)
        (spare / "done").write_text(json.dumps({"cpu": cpu}) + "\n")
        try:
            os.rename(spare, FOLDER / keyed[0])
        except OSError:
            shutil.rmtree(spare, ignore_errors=True)
    except OSError:
        return


# ----------------------------------------------------------------------------
# Logic runs
# ----------------------------------------------------------------------------

def logic_key(spec, sources):
    """The key of an Icarus run of the logic: its input and every source file it reads."""
    if not enabled():
        return None
    try:
        digest = hashlib.sha256(VERSION.encode() + json.dumps(spec, sort_keys=True).encode())
        for path in sorted(str(path) for path in sources):
            digest.update(f"{Path(path).name} {file_digest(path)}\n".encode())
        return digest.hexdigest()
    except OSError:
        return None


def fetch_logic(keyed, folder):
    """The kept result of a logic run, with its log copied into `folder`, or None."""
    global _hits
    if keyed is None:
        return None
    entry = FOLDER / f"logic-{keyed}"
    try:
        result = json.loads((entry / "result.json").read_text())
        text = (entry / "run.log").read_text(errors="replace")
    except (OSError, ValueError):
        return None
    Path(folder, "run.log").write_text(f"outputs of an identical earlier run, kept in {entry}\n" + text)
    Path(folder, "result.json").write_text(json.dumps(result) + "\n")
    with _lock:
        _hits += 1
    return result


def keep_logic(keyed, folder, result):
    if keyed is None:
        return
    try:
        FOLDER.mkdir(parents=True, exist_ok=True)
        spare = Path(tempfile.mkdtemp(prefix="new-", dir=FOLDER))
        shutil.copyfile(Path(folder, "run.log"), spare / "run.log")
        (spare / "result.json").write_text(json.dumps(result) + "\n")
        try:
            os.rename(spare, FOLDER / f"logic-{keyed}")
        except OSError:
            shutil.rmtree(spare, ignore_errors=True)
    except OSError:
        return
