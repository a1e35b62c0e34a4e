# ============================================================================
# test_enable.py    disabled leakage and replica error at enable
# ============================================================================

import numpy as np
import pytest

from sim import enable, pump
from sim.measure import MeasurementError
from sim.spice import SimulationError

VDD = 0.7


# ----------------------------------------------------------------------------
# Worst magnitude and step check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[3e-9, -5e-9, 1e-9], [-5e-9, 3e-9, 1e-9], [1e-9, 3e-9, -5e-9]])
def test_worst_magnitude_in_any_order(values):
    assert enable.worst_magnitude(values) == pytest.approx(5e-9)


@pytest.mark.parametrize("values", [[], [1e-9, np.nan], "garbled"])
def test_worst_magnitude_rejects_bad_input(values):
    with pytest.raises(MeasurementError):
        enable.worst_magnitude(values)


def test_step_holds_within_its_tolerance():
    assert enable.step_holds(2.0e-3, 2.04e-3, 0.05e-3) == pytest.approx(2.0e-3)


@pytest.mark.parametrize("full, half", [(2.0e-3, 2.1e-3), (2.1e-3, 2.0e-3), (2.0e-3, np.nan)])
def test_step_holds_fails_beyond_its_tolerance(full, half):
    with pytest.raises(enable.StepNotConverged):
        enable.step_holds(full, half, 0.05e-3)


# ----------------------------------------------------------------------------
# Replica error
# ----------------------------------------------------------------------------

def record(rise=10e-9, stop=200e-9, fall=None):
    """en rising at `rise` (and falling at `fall`), replica 1 mV above out for every 100 ns."""
    time = np.linspace(0, stop, 4001)
    en = np.clip((time - rise) / 20e-12, 0, 1) * VDD
    if fall is not None:
        en = np.where(time > fall, 0.0, en)
    output = np.full(time.size, 0.35)
    replica = output + 1e-3 * time / 100e-9
    return time, en, replica, output


def test_replica_error_known_answer():
    time, en, replica, output = record()
    # half supply is crossed 10 ps after the ramp starts
    expected = 1e-3 * (10e-9 + 10e-12 + enable.RELEASE_WAIT) / 100e-9
    assert enable.replica_error(time, en, replica, output, VDD) == pytest.approx(expected, rel=1e-3)


def test_replica_error_is_replica_minus_output():
    time, en, replica, output = record()
    assert enable.replica_error(time, en, output, replica, VDD) < 0


def test_replica_error_counts_from_the_rising_edge():
    time, en, replica, output = record(rise=10e-9, fall=30e-9, stop=200e-9)
    expected = 1e-3 * (10e-9 + 10e-12 + enable.RELEASE_WAIT) / 100e-9
    assert enable.replica_error(time, en, replica, output, VDD) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("case", ["no rise", "two rises", "short", "lengths"])
def test_replica_error_fails_on_a_bad_record(case):
    time, en, replica, output = record()
    if case == "no rise":
        en = np.zeros(time.size)
    elif case == "two rises":
        en = np.where((time > 50e-9) & (time < 60e-9), 0.0, en)
    elif case == "short":
        time, en, replica, output = record(stop=150e-9)
    else:
        replica = replica[:-1]
    with pytest.raises(MeasurementError):
        enable.replica_error(time, en, replica, output, VDD)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_leak_deck_holds_en_low_in_every_state():
    deck = enable.leak_deck("", VDD, "disabled")
    assert deck.count("alter ven dc=0.0000") == len(enable.LEAK_STATES)
    assert "alter vicp4 dc=0.7000" in deck and "alter vicp0 dc=0.7000" in deck
    assert "alter vup dc=0.7000" in deck and "alter vdn dc=0.7000" in deck
    assert "dc vout 0.2 0.5750 0.1500" in deck


def test_enable_deck_raises_en_with_the_pfd_in_reset():
    deck = enable.enable_deck("", 31, 50e-12, "enable")
    # each driver inverts, so en's input falls and up's and dn's sit at the supply
    assert f"ven en_in 0 pwl(0 {{vdd}} {enable.ENABLE_AT:.6e} {{vdd}}" in deck
    assert "vup up_in 0 {vdd}" in deck and "vdn dn_in 0 {vdd}" in deck
    assert "vupb upb_in 0 0" in deck and "vdnb dnb_in 0 0" in deck
    assert "vicp4 icp4_in 0 0" in deck
    assert "tran 1.000e-12" in deck and " 0 5.000e-11" in deck


# ----------------------------------------------------------------------------
# Runs, with the simulator stood in by written tables
# ----------------------------------------------------------------------------

def leak_run(values, fail_first=0):
    calls = []

    def run_timed(deck, folder, name):
        calls.append(name)
        if len(calls) <= fail_first:
            raise SimulationError(f"run {name} failed (Timestep too small)")
        for index, value in enumerate(values):
            rows = np.column_stack([enable.LEAK_WINDOW, np.full(len(enable.LEAK_WINDOW), value)])
            np.savetxt(folder / f"{name}_{index}.txt", rows)
        return "", 1.5
    return run_timed, calls


def test_disabled_leak_takes_the_worst_state(tmp_path, monkeypatch):
    run_timed, calls = leak_run([1e-9, 40e-9, -60e-9, 5e-9], fail_first=1)
    monkeypatch.setattr(enable.pump, "run_timed", run_timed)
    worst, table, cpu = enable.disabled_leak("", VDD, tmp_path)
    assert worst == pytest.approx(60e-9)
    assert table[True, False] == pytest.approx([40e-9] * 3)
    assert calls == ["disabled", "disabled_retry1"] and cpu == 1.5


def test_disabled_leak_fails_on_a_missing_table(tmp_path, monkeypatch):
    run_timed, _ = leak_run([1e-9, 2e-9, 3e-9])
    monkeypatch.setattr(enable.pump, "run_timed", run_timed)
    with pytest.raises(SimulationError):
        enable.disabled_leak("", VDD, tmp_path)


def test_disabled_leak_fails_on_a_garbled_table(tmp_path, monkeypatch):
    run_timed, _ = leak_run([1e-9, 2e-9, 3e-9, 4e-9])

    def garbled(deck, folder, name):
        run_timed(deck, folder, name)
        (folder / f"{name}_2.txt").write_text("0.2 nan\n0.35 1e-9\n0.5 1e-9\n")
        return "", 1.0
    monkeypatch.setattr(enable.pump, "run_timed", garbled)
    with pytest.raises(SimulationError):
        enable.disabled_leak("", VDD, tmp_path)


def replica_stand_in(errors):
    """A run_timed writing an enable record whose replica error at the release is errors[code, step]."""
    def run_timed(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        code = int(name.split("code")[1].split("_")[0])
        step = float(name.split("_")[2].removesuffix("fs")) * 1e-15
        time = np.linspace(0, enable.ENABLE_AT + 200e-9, 2001)
        en = np.where(time > enable.ENABLE_AT, VDD, 0.0)
        output = np.full(time.size, pump.MIDDLE)
        replica = output + errors[code, round(step * 1e15)]
        rows = np.column_stack([time, en, replica, output])
        np.savetxt(folder / f"{name}.txt", rows, header="time v(en) v(xcp.rep) v(out)", comments="")
        return "", 2.0
    return run_timed


def test_replica_errors_check_the_half_step(tmp_path, monkeypatch):
    errors = {(31, 50000): -2.75e-3, (31, 25000): -2.76e-3, (0, 50000): 1.2e-3, (0, 25000): 1.21e-3}
    monkeypatch.setattr(enable.pump, "run_timed", replica_stand_in(errors))
    found, cpu = enable.replica_errors("", VDD, tmp_path)
    assert found[31] == pytest.approx((-2.75e-3, -2.76e-3))
    assert found[0] == pytest.approx((1.2e-3, 1.21e-3))
    assert cpu == pytest.approx(8.0)


def test_replica_errors_fail_when_the_half_step_moves(tmp_path, monkeypatch):
    errors = {(31, 50000): -2.75e-3, (31, 25000): -2.75e-3, (0, 50000): 1.2e-3, (0, 25000): 1.4e-3}
    monkeypatch.setattr(enable.pump, "run_timed", replica_stand_in(errors))
    with pytest.raises(enable.StepNotConverged, match="code 0"):
        enable.replica_errors("", VDD, tmp_path)
