# ============================================================================
# tuning_cases.py    tuning-curve cases from the vco bench log
# ============================================================================

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
CONFIG = "signoff/demtic.toml"
TARGET = "tuning-cases"

BANDS  = 32
LEVELS = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)   # V, the bench's control levels

# vdd (V), rscale, cscale of each corner, as signoff's corner header sets them
CORNERS = {
    "typical": (0.70,  1.0, 1.0),
    "slow":    (0.665, 1.2, 1.15),
}


class CaseError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------------

def run_bench(name):
    """Run the vco bench at one corner and return the path of its log."""
    out = Path("build") / "signoff" / f"tuning_{name}"
    command = ["signoff", "sim", CONFIG, "vco", "--corner", name, "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode != 0:
        raise CaseError(f"{' '.join(command)} exited with {done.returncode}")
    log = ROOT / out / "spec" / "vco" / name / "command.log"
    if not log.is_file():
        raise CaseError(f"{' '.join(command)} left no log at {log}")
    return log


# ----------------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------------

def read_table(log, name):
    """Frequencies (GHz) of every band at each level, as the bench printed them."""
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise CaseError(f"cannot read {log}: {error}") from None

    def fail(number, message):
        raise CaseError(f"{log}, line {number}: {message}")

    titles = [number for number, line in enumerate(lines, 1) if line.startswith("vco tuning at the ")]
    if len(titles) != 1:
        raise CaseError(f"{log}: expected one 'vco tuning at the ...' line, found {len(titles)}")
    title = titles[0]
    found = re.match(r"vco tuning at the (\S+) corner: schematic transistor runs", lines[title - 1])
    if not found:
        fail(title, "the title does not say schematic transistor runs at a named corner")
    if found.group(1) != name:
        fail(title, f"the log is of the {found.group(1)} corner, not {name}")

    header = title + 1
    if header > len(lines) or not lines[header - 1].startswith("band "):
        fail(header, "no table header after the title")
    try:
        levels = tuple(float(word) for word in lines[header - 1].split()[1:1 + len(LEVELS)])
    except ValueError:
        fail(header, f"unreadable control levels: {lines[header - 1]!r}")
    if len(levels) != len(LEVELS) or any(abs(a - b) > 1e-9 for a, b in zip(levels, LEVELS)):
        fail(header, f"control levels {levels} are not the expected {LEVELS}")

    table = []
    for band in range(BANDS):
        number = header + 1 + band
        if number > len(lines):
            fail(number, f"the log ends after {band} of {BANDS} bands")
        words = lines[number - 1].split()
        if len(words) < 1 + len(LEVELS) or words[0] != str(band):
            fail(number, f"expected band {band} and {len(LEVELS)} frequencies: {lines[number - 1]!r}")
        try:
            row = [float(word) for word in words[1:1 + len(LEVELS)]]
        except ValueError:
            fail(number, f"unreadable frequency: {lines[number - 1]!r}")
        if not all(math.isfinite(value) and value > 0 for value in row):
            fail(number, f"band {band} holds a frequency that is not a positive number")
        if any(later <= earlier for earlier, later in zip(row, row[1:])):
            fail(number, f"band {band} does not rise with control voltage")
        if table and any(value <= below for value, below in zip(row, table[-1])):
            fail(number, f"band {band} is not above band {band - 1} at every level")
        table.append(row)

    after = header + 1 + BANDS
    if after <= len(lines) and re.match(r"\s*\d+\s", lines[after - 1]):
        fail(after, f"more than {BANDS} bands in the table")
    return table


def check_header(log, name):
    """Compare the corner header beside the log, when there is one, with CORNERS."""
    header = Path(log).with_name("header.spice")
    if not header.is_file():
        return
    values = {}
    for line in header.read_text().splitlines():
        found = re.match(r"\s*\.param\s+(vdd|rscale|cscale)\s*=\s*(\S+)", line, re.IGNORECASE)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    for key, expected in zip(("vdd", "rscale", "cscale"), CORNERS[name]):
        if key in values and abs(values[key] - expected) > 1e-9:
            raise CaseError(f"{header}: {key} = {values[key]} against {expected} for the {name} corner")


# ----------------------------------------------------------------------------
# Case file
# ----------------------------------------------------------------------------

def source_name(log):
    """The log's path inside its run folder, or its file name."""
    parts = Path(log).resolve().parts
    if "spec" in parts:
        return "/".join(parts[len(parts) - 1 - parts[::-1].index("spec"):])
    return Path(log).name


def write_case(name, table, log, given, path):
    vdd, rscale, cscale = CORNERS[name]
    command = f"python3 -m sim.tuning_cases {name}" + (" --log LOG" if given else "")
    lines = [
        f"# tuning_{name}.csv: generated by sim/tuning_cases.py; do not edit",
        f"# command: {command}; 'make {TARGET}' runs it with the bench in place of --log",
        f"# source: vco bench at the {name} corner, {source_name(log)} of a sign-off run",
        "# ring frequency (GHz) of every band at each control voltage (V), schematic transistor runs",
        f"# vdd = {vdd}",
        f"# rscale = {rscale}",
        f"# cscale = {cscale}",
        "band," + ",".join(f"{level:.2f}" for level in LEVELS),
    ]
    lines += [f"{band}," + ",".join(f"{value:.3f}" for value in row) for band, row in enumerate(table)]
    temporary = path.with_suffix(".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write tests/cases/tuning_NAME.csv from the vco bench.")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--log", help="read this vco bench log instead of running the bench")
    parser.add_argument("--output", help="write here instead of tests/cases/tuning_NAME.csv")
    arguments = parser.parse_args(argv)

    name = arguments.corner
    path = Path(arguments.output) if arguments.output else CASES / f"tuning_{name}.csv"
    try:
        log = Path(arguments.log) if arguments.log else run_bench(name)
        table = read_table(log, name)
        check_header(log, name)
        write_case(name, table, log, arguments.log is not None, path)
    except CaseError as error:
        print(f"tuning_cases: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} from {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
