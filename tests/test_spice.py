# ============================================================================
# test_spice.py    waveform and node-voltage readers
# ============================================================================

from pathlib import Path

import pytest

from sim.spice import SimulationError, read_ic, read_table

CASES = Path(__file__).parent / "cases"
NAMES = ["v(ref)", "v(fb)", "v(vctrl)", "v(cp_out)", "v(vset_out)", "v(error)", "v(held)"]


def test_table_reads_its_columns_and_drops_repeated_times(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time v(a) v(b)\n0 0.1 0.2\n1e-12 0.3 0.4\n1e-12 0.5 0.6\n3e-12 0.7 0.8\n")
    time, columns = read_table(path, ["v(a)", "v(b)"])
    assert list(time) == [0, 1e-12, 3e-12]
    assert list(columns["v(a)"]) == [0.1, 0.3, 0.7]
    assert list(columns["v(b)"]) == [0.2, 0.4, 0.8]


@pytest.mark.parametrize("case, reason", [("loop_wrdata_short_row.txt", "line 14 holds 4 of 8"),
                                          ("loop_wrdata_nan.txt", "NaN"),
                                          ("loop_wrdata_header.txt", "header"),
                                          ("loop_wrdata_empty.txt", "0 rows")])
def test_garbled_table_is_refused(case, reason):
    with pytest.raises(SimulationError, match=reason):
        read_table(CASES / case, NAMES)


def test_table_running_backwards_is_refused(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time v(a)\n0 0.1\n2e-12 0.3\n1e-12 0.5\n")
    with pytest.raises(SimulationError, match="backwards"):
        read_table(path, ["v(a)"])


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="no waveform file"):
        read_table(tmp_path / "absent.txt", NAMES)


def test_node_voltages_of_an_op_run():
    found = read_ic(CASES / "spice_op.ic")
    assert found["vctrl"] == pytest.approx(0.3421)
    assert found["xringdiv.dx"] == 0.0
    assert found["xpfd.xup.state"] == pytest.approx(0.69999)
    assert len(found) == 6


@pytest.mark.parametrize("text, reason", [
    ("* only a title\n", "no node voltage"),
    ("* Intermediate Transient Solution\n.ic v(vctrl) = 0.3\n.ic v(fb) 0.1\n", "garbled at line 3"),
    ("* Intermediate Transient Solution\n.ic v(vctrl) = nan\n", "not finite"),
    ("* Intermediate Transient Solution\n.ic v(vctrl) = 0.3x\n", "garbled at line 2"),
])
def test_garbled_node_voltages_are_refused(tmp_path, text, reason):
    path = tmp_path / "op.ic"
    path.write_text(text)
    with pytest.raises(SimulationError, match=reason):
        read_ic(path)


def test_missing_node_voltages_are_refused(tmp_path):
    with pytest.raises(SimulationError, match="no node-voltage file"):
        read_ic(tmp_path / "op.ic")
