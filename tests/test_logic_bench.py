# ============================================================================
# test_logic_bench.py    logic bench failure paths, with fake runs
# ============================================================================

import json

import pytest

from benches import logic

GOOD_RESET = (0, "VCD info: dumpfile\nunknown_outputs = 0\n")


def tools(name):
    return f"/usr/bin/{name}"


def record(case, figure="locked", value=1, passed=True):
    return {"case": case, "figure": figure, "value": value, "bound": "equal", "limit": 1,
            "unit": "", "passed": passed}


def write_report(path, failed=()):
    cases = []
    for case in logic.EXPECTED:
        body = '<failure message="raised" />' if case in failed else ""
        cases.append(f'<testcase classname="{logic.MODULE}" name="{case}">{body}</testcase>')
    path.write_text(f'<?xml version="1.0"?><testsuites><testsuite name="{logic.MODULE}">'
                    f'{"".join(cases)}</testsuite></testsuites>')


def write_results(path, records=None, done=logic.EXPECTED):
    if records is None:
        records = [record(case) for case in logic.EXPECTED]
    lines = [json.dumps(item) for item in records]
    lines += [json.dumps({"case": case, "done": True}) for case in done]
    path.write_text("\n".join(lines) + "\n")


def fake(records=None, done=logic.EXPECTED, failed=(), results=True, report=True, text=None):
    def simulate(results_path, report_path):
        if results:
            write_results(results_path, records, done)
            if text is not None:
                results_path.write_text(text + results_path.read_text())
        if report:
            write_report(report_path, failed)
    return simulate


def run(capsys, monkeypatch, tmp_path, simulate, reset=GOOD_RESET, which=tools):
    monkeypatch.setattr(logic, "FOLDER", tmp_path)
    code = logic.main(simulate=simulate, reset_test=lambda: reset, which=which)
    out = capsys.readouterr().out
    return code, out


def no_figures(out):
    return "failures =" not in out and "unknown_outputs =" not in out


# ----------------------------------------------------------------------------
# Good run
# ----------------------------------------------------------------------------

def test_good_run_prints_both_figures(capsys, monkeypatch, tmp_path):
    code, out = run(capsys, monkeypatch, tmp_path, fake())
    assert code == 0
    assert "failures = 0\n" in out
    assert "unknown_outputs = 0\n" in out
    assert out.count(" pass\n") == len(logic.EXPECTED)


def test_failed_case_is_a_listed_miss(capsys, monkeypatch, tmp_path):
    records = [record(case) for case in logic.EXPECTED]
    records[3] = record(logic.EXPECTED[3], value=0, passed=False)
    records.append(record("registers", "register_mismatches", 2, passed=False))
    code, out = run(capsys, monkeypatch, tmp_path, fake(records=records))
    assert code == 0
    assert "failures = 2\n" in out
    assert out.count(" miss\n") == 2
    assert f"{logic.EXPECTED[3]:<22} locked" in out


def test_missing_value_is_a_miss(capsys, monkeypatch, tmp_path):
    records = [record(case) for case in logic.EXPECTED]
    records[0] = record(logic.EXPECTED[0], value=None, passed=False)
    code, out = run(capsys, monkeypatch, tmp_path, fake(records=records))
    assert code == 0
    assert "failures = 1\n" in out
    assert "none" in out


def test_unknown_outputs_are_read(capsys, monkeypatch, tmp_path):
    code, out = run(capsys, monkeypatch, tmp_path, fake(), reset=(0, "unknown_outputs = 3\n"))
    assert code == 0
    assert "unknown_outputs = 3\n" in out


# ----------------------------------------------------------------------------
# Results that cannot be read
# ----------------------------------------------------------------------------

def test_missing_results_file_fails(capsys, monkeypatch, tmp_path):
    code, out = run(capsys, monkeypatch, tmp_path, fake(results=False))
    assert code != 0
    assert no_figures(out)


def test_missing_report_fails(capsys, monkeypatch, tmp_path):
    code, out = run(capsys, monkeypatch, tmp_path, fake(report=False))
    assert code != 0
    assert no_figures(out)


@pytest.mark.parametrize("text", [
    "not json\n",
    '{"case": "lock_integer_typical", "figure": "locked"}\n',
    '{"case": "lock_integer_typical", "figure": "locked", "value": "one", "bound": "equal", '
    '"limit": 1, "unit": "", "passed": true}\n',
    '{"case": "lock_integer_typical", "figure": "locked", "value": null, "bound": "equal", '
    '"limit": 1, "unit": "", "passed": true}\n',
    '{"case": "lock_integer_typical", "figure": "locked", "value": 0, "bound": "equal", '
    '"limit": 1, "unit": "", "passed": true}\n',
    '{"case": "lock_integer_typical", "figure": "locked", "value": 1, "bound": "near", '
    '"limit": 1, "unit": "", "passed": true}\n',
    '{"case": "lock_integer_typical", "figure": "locked", "value": 1, "bound": "max", '
    '"limit": null, "unit": "", "passed": true}\n',
])
def test_garbled_results_fail(capsys, monkeypatch, tmp_path, text):
    code, out = run(capsys, monkeypatch, tmp_path, fake(text=text))
    assert code != 0
    assert no_figures(out)


def test_empty_results_file_fails(capsys, monkeypatch, tmp_path):
    def simulate(results_path, report_path):
        results_path.write_text("")
        write_report(report_path)
    code, out = run(capsys, monkeypatch, tmp_path, simulate)
    assert code != 0
    assert no_figures(out)


def test_good_line_ahead_of_good_results_passes(capsys, monkeypatch, tmp_path):
    line = json.dumps(record("overrides", "result_band", 1)) + "\n"
    code, out = run(capsys, monkeypatch, tmp_path, fake(text=line))
    assert code == 0
    assert "failures = 0\n" in out


def test_case_without_end_record_fails(capsys, monkeypatch, tmp_path):
    code, out = run(capsys, monkeypatch, tmp_path, fake(done=logic.EXPECTED[:-1]))
    assert code != 0
    assert no_figures(out)


def test_case_without_figures_fails(capsys, monkeypatch, tmp_path):
    records = [record(case) for case in logic.EXPECTED[1:]]
    code, out = run(capsys, monkeypatch, tmp_path, fake(records=records))
    assert code != 0
    assert no_figures(out)


def test_unknown_case_fails(capsys, monkeypatch, tmp_path):
    records = [record(case) for case in logic.EXPECTED] + [record("extra")]
    code, out = run(capsys, monkeypatch, tmp_path,
                    fake(records=records, done=logic.EXPECTED + ("extra",)))
    assert code != 0
    assert no_figures(out)


# ----------------------------------------------------------------------------
# Cases that raise or never run
# ----------------------------------------------------------------------------

def test_case_that_raises_fails(capsys, monkeypatch, tmp_path):
    code, out = run(capsys, monkeypatch, tmp_path, fake(failed=("restart",)))
    assert code != 0
    assert no_figures(out)


def test_simulation_that_raises_fails(capsys, monkeypatch, tmp_path):
    def simulate(results_path, report_path):
        raise RuntimeError("Command failed with return code: 1")
    code, out = run(capsys, monkeypatch, tmp_path, simulate)
    assert code != 0
    assert no_figures(out)


def test_simulation_that_exits_fails(capsys, monkeypatch, tmp_path):
    def simulate(results_path, report_path):
        raise SystemExit(1)
    code, out = run(capsys, monkeypatch, tmp_path, simulate)
    assert code != 0
    assert no_figures(out)


def test_stale_results_are_removed(capsys, monkeypatch, tmp_path):
    write_results(tmp_path / "results.jsonl")
    write_report(tmp_path / "results.xml")
    code, out = run(capsys, monkeypatch, tmp_path, lambda results, report: None)
    assert code != 0
    assert no_figures(out)


# ----------------------------------------------------------------------------
# Reset test and tools
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reset", [
    (0, "finished\n"),
    (0, "unknown_outputs = 0\nunknown_outputs = 0\n"),
    (0, "unknown_outputs = x\n"),
    (2, "reset_test.sv:12: syntax error\nunknown_outputs = 0\n"),
])
def test_reset_test_without_a_clean_line_fails(capsys, monkeypatch, tmp_path, reset):
    code, out = run(capsys, monkeypatch, tmp_path, fake(), reset=reset)
    assert code != 0
    assert no_figures(out)


@pytest.mark.parametrize("tool", logic.TOOLS)
def test_missing_tool_fails(capsys, monkeypatch, tmp_path, tool):
    code, out = run(capsys, monkeypatch, tmp_path, fake(),
                    which=lambda name: None if name == tool else tools(name))
    assert code != 0
    assert no_figures(out)


# ----------------------------------------------------------------------------
# Source list
# ----------------------------------------------------------------------------

def test_sources_come_from_the_makefile(tmp_path, monkeypatch):
    for name in ("demtic_logic.sv", "search.sv", "mash.sv"):
        (tmp_path / name).write_text("module x; endmodule\n")
    (tmp_path / "Makefile").write_text("PARTS := search.sv \\\n    demtic_logic.sv\n"
                                       "LOGIC := $(PARTS) mash.sv\n")
    monkeypatch.setattr(logic, "RTL", tmp_path)
    names = [path.name for path in logic.makefile_sources(tmp_path / "Makefile")]
    assert names == ["search.sv", "demtic_logic.sv", "mash.sv"]


def test_source_list_with_a_missing_file_fails(tmp_path, monkeypatch):
    (tmp_path / "demtic_logic.sv").write_text("module x; endmodule\n")
    (tmp_path / "Makefile").write_text("LOGIC := demtic_logic.sv search.sv mash.sv\n")
    monkeypatch.setattr(logic, "RTL", tmp_path)
    with pytest.raises(logic.BenchError, match="search.sv"):
        logic.makefile_sources(tmp_path / "Makefile")


def test_makefile_without_the_top_fails(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("DESIGN := mash.sv\n")
    monkeypatch.setattr(logic, "RTL", tmp_path)
    with pytest.raises(logic.BenchError, match="demtic_logic.sv"):
        logic.makefile_sources(tmp_path / "Makefile")
