# ============================================================================
# logic.py    logic bench: cases around the loop model, reset test
# ============================================================================

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
RTL     = ROOT / "rtl"
CASES   = ROOT / "tests" / "logic"
FOLDER  = ROOT / "build" / "logic"
TOP     = "demtic_logic"
TESTBENCH = "demtic_tb"       # demtic_logic with the driver's div2_q edge generator
MODULE  = "logic_cases"
SEED    = 1

TOOLS   = ("verilator", "make", "iverilog", "vvp")

# x-randomised start as in the modulator's testbench build, with a fixed seed
BUILD_ARGS = ["-j", "1", "--x-assign", "unique", "--x-initial", "unique", "--x-initial-edge", "--timing"]
PLUSARGS   = [f"+verilator+seed+{SEED}", "+verilator+rand+reset+2"]

# fractional lock thresholds from the model's locked runs
PARAMETERS = {"LOCK_FRACTION": 56, "LOST_FRACTION": 48}

EXPECTED = (
    "lock_integer_typical", "lock_integer_slow", "lock_fractional_1_40", "lock_fractional_0_1",
    "lock_fractional_4_63", "switch_to_fractional", "switch_to_integer", "ring_offset",
    "lock_timeout", "search_fast_fb", "search_unreachable", "move_up_slow", "move_down_slow",
    "overrides", "registers", "restart", "restart_fractional", "reset_in_search", "reset_in_lock",
)

BOUNDS  = ("max", "min", "equal", "info")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def makefile_sources(makefile=None):
    """Files of the rtl/Makefile variable that lists demtic_logic.sv, references expanded."""
    makefile = makefile or RTL / "Makefile"
    if not makefile.is_file():
        raise BenchError(f"{makefile} is missing")
    variables = {}
    for line in makefile.read_text().replace("\\\n", " ").splitlines():
        match = re.match(r"^([A-Za-z_][A-Za-z0-9_]*)\s*:?=\s*(.*)$", line)
        if match:
            variables[match.group(1)] = match.group(2).split("#")[0].split()

    def expand(words, depth=0):
        out = []
        for word in words:
            reference = re.fullmatch(r"\$\(([A-Za-z_][A-Za-z0-9_]*)\)", word)
            if reference and depth < 4:
                out += expand(variables.get(reference.group(1), []), depth + 1)
            else:
                out.append(word)
        return out

    for name, words in variables.items():
        files = expand(words)
        if f"{TOP}.sv" in files and all(word.endswith(".sv") for word in files):
            paths = [makefile.parent / word for word in files]
            if "mash.sv" not in files:
                paths.append(makefile.parent / "mash.sv")
            missing = [str(path) for path in paths if not path.is_file()]
            if missing:
                raise BenchError(f"rtl/Makefile {name} names missing files: {', '.join(missing)}")
            return paths
    raise BenchError(f"no variable in {makefile} lists {TOP}.sv")


def testbench_sources(makefile=None):
    """The logic's files and the testbench around it, which the cocotb cases drive."""
    return makefile_sources(makefile) + [CASES / f"{TESTBENCH}.sv"]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def simulate(results, report):
    """Build with Verilator and run the cocotb cases, which write the results and the report."""
    from cocotb_tools import runner as cocotb_runner

    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 1
    runner = cocotb_runner.get_runner("verilator")
    build = FOLDER / "verilator"
    build.mkdir(parents=True, exist_ok=True)
    runner.build(sources=testbench_sources(), hdl_toplevel=TESTBENCH, build_dir=build,
                 build_args=BUILD_ARGS, parameters=PARAMETERS, timescale=("1ps", "1ps"),
                 always=True, log_file=FOLDER / "build.log")

    # the runner passes sys.path and the environment on to the simulator
    for path in (str(CASES), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ["LOGIC_RESULTS"] = str(results)
    runner.test(test_module=MODULE, hdl_toplevel=TESTBENCH, build_dir=build, test_dir=FOLDER,
                results_xml=str(report), seed=SEED, plusargs=PLUSARGS,
                log_file=FOLDER / "cases.log")


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def failed_cases(report):
    """Names of the cases that raised, from cocotb's xUnit report."""
    if not report.is_file():
        raise BenchError(f"cocotb wrote no report {report}")
    try:
        tree = ElementTree.parse(report)
    except ElementTree.ParseError as error:
        raise BenchError(f"cocotb report {report} is not XML: {error}") from None
    names, failed = [], []
    for case in tree.iter("testcase"):
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
        if case.find("skipped") is not None:
            failed.append(case.get("name"))
    return names, failed


def number_or_none(value):
    return value is None or (isinstance(value, (int, float)) and not isinstance(value, bool))


def verdict(record):
    value, bound, limit = record["value"], record["bound"], record["limit"]
    if bound == "info":
        return True
    if value is None:
        return False
    return {"max": value <= limit, "min": value >= limit, "equal": value == limit}[bound]


def read_results(results):
    """Records of every case from the JSON lines file, in the order written."""
    if not results.is_file():
        raise BenchError(f"results file {results} is missing")
    records, done = [], set()
    for number, line in enumerate(results.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{results} line {number} is not a record: {line[:80]!r}") from None
        if not isinstance(record, dict) or not isinstance(record.get("case"), str):
            raise BenchError(f"{results} line {number} names no case")
        if record.get("done") is True:
            done.add(record["case"])
            continue
        keys = {"case", "figure", "value", "bound", "limit", "unit", "passed"}
        if (set(record) != keys or not isinstance(record["passed"], bool)
                or not isinstance(record["figure"], str) or not isinstance(record["unit"], str)):
            raise BenchError(f"{results} line {number} is garbled: {line[:80]!r}")
        if not all(number_or_none(record[key]) for key in ("value", "limit")):
            raise BenchError(f"{results} line {number} has a value that is not a number")
        if record["bound"] not in BOUNDS or (record["bound"] != "info") == (record["limit"] is None):
            raise BenchError(f"{results} line {number} has no readable bound")
        if verdict(record) != record["passed"]:
            raise BenchError(f"{results} line {number} says {record['passed']} against its bound")
        records.append(record)
    missing = [case for case in EXPECTED if case not in done]
    if missing:
        raise BenchError(f"{results} has no end record for: {', '.join(missing)}")
    extra = sorted(done - set(EXPECTED))
    if extra:
        raise BenchError(f"{results} holds cases the bench does not know: {', '.join(extra)}")
    empty = [case for case in EXPECTED if not any(record["case"] == case for record in records)]
    if empty:
        raise BenchError(f"{results} has no figure for: {', '.join(empty)}")
    return records


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def reset_test():
    done = subprocess.run(["make", "-s", "-C", str(RTL), "reset-test"], capture_output=True,
                          text=True)
    return done.returncode, done.stdout + done.stderr


def unknown_outputs(returncode, text):
    if returncode != 0:
        raise BenchError(f"make -C rtl reset-test failed with {returncode}:\n{text[-2000:]}")
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} unknown_outputs lines:\n{text[-2000:]}")
    return int(found[0])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def line(record):
    value = "none" if record["value"] is None else f"{record['value']:g}"
    if record["bound"] == "info":
        bound, outcome = "-", "info"
    else:
        bound = f"{record['bound']} {record['limit']:g}"
        outcome = "pass" if record["passed"] else "miss"
    return (f"{record['case']:<22} {record['figure']:<22} {value:>10} {record['unit']:<6} "
            f"{bound:<10} {outcome}")


def main(simulate=simulate, reset_test=reset_test, which=shutil.which):
    missing = [tool for tool in TOOLS if which(tool) is None]
    if missing:
        print(f"logic bench: missing tool {', '.join(missing)}", file=sys.stderr)
        return 2

    # every run verilates and compiles from the sources
    shutil.rmtree(FOLDER / "verilator", ignore_errors=True)
    FOLDER.mkdir(parents=True, exist_ok=True)
    results = FOLDER / "results.jsonl"
    report  = FOLDER / "results.xml"
    for path in (results, report):
        path.unlink(missing_ok=True)

    try:
        try:
            simulate(results, report)
        except SystemExit as stop:
            raise BenchError(f"the cocotb run stopped with {stop.code} (see {FOLDER})") from None
        except BenchError:
            raise
        except Exception as error:
            raise BenchError(f"the cocotb run failed with {error!r} (see {FOLDER})") from None
        names, failed = failed_cases(report)
        if failed:
            raise BenchError(f"cases that could not run: {', '.join(failed)} "
                             f"(see {FOLDER / 'cases.log'})")
        absent = [case for case in EXPECTED if case not in names]
        if absent:
            raise BenchError(f"cocotb ran no case {', '.join(absent)}")
        records = read_results(results)
        unknown = unknown_outputs(*reset_test())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for record in records:
        print(line(record))
    failures = sum(1 for record in records if not record["passed"])
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    seconds = sum(part.ru_utime + part.ru_stime for part in usage)
    print(f"CPU time {seconds:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
