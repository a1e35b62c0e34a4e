# ============================================================================
# test_reuse.py    keys and kept outputs of identical runs
# ============================================================================

import pytest

from sim import reuse


@pytest.fixture
def kept(tmp_path, monkeypatch):
    monkeypatch.setenv(reuse.SWITCH, "on")
    monkeypatch.setattr(reuse, "FOLDER", tmp_path / "kept")
    monkeypatch.setattr(reuse, "simulator", lambda: "ngspice test")
    return tmp_path


def cells(folder, filter_c2="1p"):
    path = folder / "cells.spice"
    path.write_text(".subckt ring a b\nR1 a b 1k\n.ends ring\n"
                    f".subckt lpf a b\nC2 a b {filter_c2}\n.ends lpf\n")
    return path


def deck(folder, cells_path, output="out.txt"):
    return (f"* ring alone\n.include {cells_path}\nx1 n1 0 ring\nV1 n1 0 1\n"
            f".control\nop\nwrdata {output} v(n1)\n.endc\n.end\n")


def test_unused_subcircuit_leaves_the_key(kept):
    first, second = kept / "one", kept / "two"
    first.mkdir(), second.mkdir()
    key_one = reuse.key(deck(first, cells(first)), first)
    key_two = reuse.key(deck(second, cells(second, filter_c2="2p")), second)
    assert key_one == key_two


def test_used_subcircuit_changes_the_key(kept):
    text = deck(kept, cells(kept))
    before = reuse.key(text, kept)
    (kept / "cells.spice").write_text(".subckt ring a b\nR1 a b 2k\n.ends ring\n")
    assert reuse.key(text, kept) != before


def test_named_file_changes_the_key(kept):
    (kept / "lib.so").write_text("one")
    text = deck(kept, cells(kept)) + '.model mash d_cosim simulation="lib.so"\n'
    before = reuse.key(text, kept)
    (kept / "lib.so").write_text("two")
    assert reuse.key(text, kept) != before


def test_kept_run_returns_log_and_outputs(kept):
    source, target = kept / "one", kept / "two"
    source.mkdir(), target.mkdir()
    text = deck(source, cells(source))
    keyed = reuse.key(text, source)
    (source / "out.txt").write_text("1 2\n")
    reuse.keep(keyed, source, "log text\n", 3.0)
    before = reuse.hits()
    found = reuse.fetch(reuse.key(deck(target, cells(target)), target), target, target / "run.log")
    assert found == "log text\n"
    assert (target / "out.txt").read_text() == "1 2\n"
    assert "identical earlier run" in (target / "run.log").read_text()
    assert reuse.hits() == before + 1


def test_missing_output_is_not_kept(kept):
    text = deck(kept, cells(kept))
    keyed = reuse.key(text, kept)
    reuse.keep(keyed, kept, "log\n", 1.0)
    assert reuse.fetch(keyed, kept, kept / "run.log") is None


def test_output_outside_the_folder_is_not_keyed(kept):
    assert reuse.key(deck(kept, cells(kept), output="../out.txt"), kept) is None
    assert reuse.key(deck(kept, cells(kept), output="/tmp/out.txt"), kept) is None


def test_missing_include_is_not_keyed(kept):
    assert reuse.key(deck(kept, kept / "none.spice"), kept) is None


def test_switched_off(kept, monkeypatch):
    monkeypatch.setenv(reuse.SWITCH, "off")
    assert reuse.key(deck(kept, cells(kept)), kept) is None
    assert reuse.logic_key({"a": 1}, []) is None


def test_logic_key_follows_spec_and_sources(kept):
    source = kept / "logic.sv"
    source.write_text("module a; endmodule\n")
    first = reuse.logic_key({"channel": 1}, [source])
    assert first == reuse.logic_key({"channel": 1}, [source])
    assert first != reuse.logic_key({"channel": 2}, [source])
    source.write_text("module b; endmodule\n")
    assert first != reuse.logic_key({"channel": 1}, [source])


def test_logic_result_kept(kept):
    run, other = kept / "run", kept / "other"
    run.mkdir(), other.mkdir()
    (run / "run.log").write_text("cocotb\n")
    keyed = reuse.logic_key({"channel": 1}, [])
    reuse.keep_logic(keyed, run, {"band": 3})
    assert reuse.fetch_logic(keyed, other) == {"band": 3}
    assert (other / "result.json").is_file()
