# ============================================================================
# test_pump.py    pump mismatch statistics and seeded offsets
# ============================================================================

import numpy as np
import pytest

from sim import pump
from sim.measure import MeasurementError


# ----------------------------------------------------------------------------
# Window mismatch
# ----------------------------------------------------------------------------

def test_window_mismatch_known_answer():
    up = [20.2e-6, 20.0e-6]
    down = [19.8e-6, 20.0e-6]
    assert pump.window_mismatch_pct(up, down) == pytest.approx([2.0, 0.0])


def test_window_mismatch_sign_follows_the_larger_side():
    assert pump.window_mismatch_pct([19.8e-6], [20.2e-6])[0] == pytest.approx(-2.0)


def test_window_mismatch_is_over_the_mean_not_one_side():
    # 30 against 10 is 100 % of the mean, 200 % of the down current
    assert pump.window_mismatch_pct([30e-6], [10e-6])[0] == pytest.approx(100.0)


@pytest.mark.parametrize("up, down", [
    ([1e-6, 2e-6], [1e-6]),
    ([1e-6, np.nan], [1e-6, 1e-6]),
    ([1e-6, -1e-6], [1e-6, 1e-6]),
    ([], []),
    ("garbled", [1e-6]),
])
def test_window_mismatch_rejects_bad_input(up, down):
    with pytest.raises(MeasurementError):
        pump.window_mismatch_pct(up, down)


# ----------------------------------------------------------------------------
# Worst of a seed, spread over seeds, worst code
# ----------------------------------------------------------------------------

def test_worst_signed_keeps_sign_in_both_orders():
    assert pump.worst_signed([0.5, -1.5, 1.0]) == -1.5
    assert pump.worst_signed([1.0, -1.5, 0.5]) == -1.5
    assert pump.worst_signed([-0.5, 1.5, -1.0]) == 1.5


def test_seed_mismatch_takes_the_worst_point():
    up = np.array([20.1e-6, 20.0e-6, 19.6e-6])
    down = np.array([20.0e-6, 20.0e-6, 20.0e-6])
    assert pump.seed_mismatch_pct(up, down) == pytest.approx(100 * -0.4 / 19.8)


def test_spread_known_answer():
    samples = [1.0, -1.0, 1.0, -1.0]
    sigma = np.std(samples, ddof=1)
    assert pump.spread_pct(samples) == pytest.approx(3 * sigma)
    assert pump.spread_pct([2.0, 2.0, 2.0]) == pytest.approx(2.0)


def test_spread_counts_a_negative_mean():
    assert pump.spread_pct([-2.0, -2.0]) == pytest.approx(2.0)


def test_spread_doubles_with_the_samples():
    samples = np.array([0.3, -0.1, 0.5, 0.2, -0.4])
    assert pump.spread_pct(2 * samples) == pytest.approx(2 * pump.spread_pct(samples))


@pytest.mark.parametrize("samples", [[1.0], [], [1.0, np.inf], None])
def test_spread_rejects_bad_input(samples):
    with pytest.raises(MeasurementError):
        pump.spread_pct(samples)


def test_worst_code_in_both_orders():
    assert pump.worst_code({0: 2.5, 10: 1.0, 31: 0.5}) == (0, 2.5)
    assert pump.worst_code({31: 0.5, 10: 1.0, 0: 2.5}) == (0, 2.5)
    assert pump.worst_code({0: 0.5, 31: 2.5}) == (31, 2.5)


@pytest.mark.parametrize("figures", [{}, {0: np.nan}, {0: "x"}])
def test_worst_code_rejects_bad_input(figures):
    with pytest.raises(MeasurementError):
        pump.worst_code(figures)


# ----------------------------------------------------------------------------
# Seeded offsets
# ----------------------------------------------------------------------------

NETLIST = """.subckt a vdd vss x
NM1 x x vdd vdd pmos_lvt nfin=4 m=100 ; big
NM2 x x vss vss nmos_lvt nfin=1 m=1
.ends
.subckt b vdd vss y
NM1 y y vss vss nmos_lvt nfin=2 m=2
.ends
"""


def offsets(text):
    return [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines() if "delvtrand" in line]


def test_offsets_follow_the_fin_rule():
    text, count = pump.mismatched(NETLIST, 7)
    generator = np.random.default_rng(7)
    expected = [generator.normal(0, 10e-3 / np.sqrt(fins)) for fins in (400, 1, 4)]
    assert count == 3
    assert offsets(text) == pytest.approx(expected, rel=1e-5)


def test_offsets_repeat_with_the_seed_and_differ_between_seeds():
    assert pump.mismatched(NETLIST, 3)[0] == pump.mismatched(NETLIST, 3)[0]
    assert offsets(pump.mismatched(NETLIST, 3)[0]) != offsets(pump.mismatched(NETLIST, 4)[0])


def test_devices_of_equal_name_get_their_own_draws():
    values = offsets(pump.mismatched(NETLIST, 11)[0])
    assert values[0] != values[2]


def test_offsets_keep_the_comment():
    text, _ = pump.mismatched(NETLIST, 1)
    assert "; big" in text.splitlines()[1]


def test_offsets_need_a_device():
    with pytest.raises(pump.SimulationError):
        pump.mismatched(".subckt a x\nR1 x 0 1k\n.ends\n", 1)


# ----------------------------------------------------------------------------
# Sweep tables
# ----------------------------------------------------------------------------

def test_read_sweep_takes_the_currents(tmp_path):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.column_stack([pump.WINDOW, np.linspace(1e-6, 2e-6, len(pump.WINDOW))]))
    assert pump.read_sweep(path, pump.WINDOW) == pytest.approx(np.linspace(1e-6, 2e-6, len(pump.WINDOW)))


@pytest.mark.parametrize("rows", [
    np.column_stack([pump.WINDOW[:-1], np.ones(len(pump.WINDOW) - 1)]),
    np.column_stack([np.array(pump.WINDOW) + 0.01, np.ones(len(pump.WINDOW))]),
    np.column_stack([pump.WINDOW, np.full(len(pump.WINDOW), np.nan)]),
])
def test_read_sweep_fails_on_a_short_shifted_or_nan_table(tmp_path, rows):
    path = tmp_path / "sweep.txt"
    np.savetxt(path, rows)
    with pytest.raises(pump.SimulationError):
        pump.read_sweep(path, pump.WINDOW)


def test_read_sweep_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(pump.SimulationError):
        pump.read_sweep(tmp_path / "none.txt", pump.WINDOW)
    path = tmp_path / "garbled.txt"
    path.write_text("0.2 x\n0.25 y\n")
    with pytest.raises(pump.SimulationError):
        pump.read_sweep(path, pump.WINDOW)


def test_levels_of_a_code_and_the_switches():
    pins = pump.levels(10, True, False)
    assert [pins[f"icp{bit}"] for bit in range(5)] == [0, 1, 0, 1, 0]
    assert (pins["up"], pins["upb"], pins["dn"], pins["dnb"], pins["en"]) == (1, 0, 0, 1, 1)
    with pytest.raises(ValueError):
        pump.levels(32, True, False)


# ----------------------------------------------------------------------------
# Saved states
# ----------------------------------------------------------------------------

RAW = """Title: test
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	time	time
	1	v(vdd)	voltage
	2	v(xcp.rep)	voltage
	3	i(vsup)	current
Values:
 0	0.0
	0.0
	0.0
	0.0
 1	1e-9
	0.7
	0.35
	-1e-4
"""


def test_read_raw_takes_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    values = pump.read_raw(path)
    assert values["v(xcp.rep)"] == pytest.approx(0.35)
    assert values["v(vdd)"] == pytest.approx(0.7)
    assert pump.initial_conditions(values) == ".ic v(vdd)=0.700000 v(xcp.rep)=0.350000"


def test_read_raw_fails_on_a_cut_or_missing_file(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW.rsplit("\n", 4)[0])
    with pytest.raises(pump.SimulationError):
        pump.read_raw(path)
    with pytest.raises(pump.SimulationError):
        pump.read_raw(tmp_path / "none.raw")


def test_initial_conditions_need_a_node():
    with pytest.raises(pump.SimulationError):
        pump.initial_conditions({"time": 1.0, "i(vsup)": 1e-4})


# ----------------------------------------------------------------------------
# Measurement runs, with the simulator stood in by written tables
# ----------------------------------------------------------------------------

def fake_run(currents, fail_first=0):
    """A stand-in for sim.spice.run writing one sweep table a state."""
    calls = []

    def run(deck, folder, name):
        calls.append(name)
        if len(calls) <= fail_first:
            raise pump.SimulationError(f"run {name} failed (Timestep too small)")
        for index, (code, side, _) in enumerate(pump.states(pump.CODES)):
            value = currents[code][side]
            rows = np.column_stack([pump.WINDOW, np.full(len(pump.WINDOW), value)])
            np.savetxt(folder / f"{name}_{index}.txt", rows)
        return ""
    return run, calls


def timed(run):
    """A stand-in for run_timed from one for run."""
    return lambda deck, folder, name: (run(deck, folder, name), 0.0)


GOOD = {0: {"up": 20.2e-6, "down": -19.8e-6}, 10: {"up": 45e-6, "down": -45e-6},
        31: {"up": 97e-6, "down": -98e-6}}


def test_measure_reads_every_state_with_the_sign_of_down_turned(tmp_path, monkeypatch):
    run, calls = fake_run(GOOD)
    monkeypatch.setattr(pump, "run_timed", timed(run))
    results = pump.measure("", 0.7, pump.CODES, pump.WINDOW, tmp_path, "seed1")
    assert calls == ["seed1"]
    up, down = results[0]
    assert pump.seed_mismatch_pct(up, down) == pytest.approx(2.0)
    assert pump.seed_mismatch_pct(*results[31]) == pytest.approx(-100 * 1e-6 / 97.5e-6)


def test_measure_solves_a_failed_deck_once_more(tmp_path, monkeypatch):
    run, calls = fake_run(GOOD, fail_first=1)
    monkeypatch.setattr(pump, "run_timed", timed(run))
    pump.measure("", 0.7, pump.CODES, pump.WINDOW, tmp_path, "seed2")
    assert calls == ["seed2", "seed2_retry1"]


def test_measure_fails_on_a_dead_pump(tmp_path, monkeypatch):
    broken = dict(GOOD)
    broken[10] = {"up": 45e-6, "down": 1e-9}
    run, _ = fake_run(broken)
    monkeypatch.setattr(pump, "run_timed", timed(run))
    with pytest.raises(pump.SimulationError):
        pump.measure("", 0.7, pump.CODES, pump.WINDOW, tmp_path, "seed3")


def test_pump_currents_is_the_mean_of_up_and_down(tmp_path, monkeypatch):
    def run(deck, folder, name):
        assert "dc vout 0.35" in deck
        for index, (code, side, _) in enumerate(pump.states((0, 31))):
            value = {"up": 21e-6, "down": -19e-6}[side] * (1 if code == 0 else 5)
            np.savetxt(folder / f"{name}_{index}.txt", [[0.35, value]])
        return ""
    monkeypatch.setattr(pump, "run_timed", timed(run))
    monkeypatch.setattr(pump, "includes", lambda corner: "")

    class Corner:
        vdd = 0.7
    assert pump.pump_currents(Corner(), tmp_path, (0, 31)) == pytest.approx({0: 20e-6, 31: 100e-6})


def test_measure_gives_up_after_the_last_fallback(tmp_path, monkeypatch):
    run, calls = fake_run(GOOD, fail_first=9)
    monkeypatch.setattr(pump, "run_timed", timed(run))
    with pytest.raises(pump.SimulationError):
        pump.measure("", 0.7, pump.CODES, pump.WINDOW, tmp_path, "seed4")
    assert calls == ["seed4", "seed4_retry1", "seed4_retry2"]


def fake_offset_run(offsets, held=0.3):
    def run(deck, folder, name):
        assert f"dc vout {held}" in deck and "alter vfrac dc=0.7000" in deck
        for index, (code, side, pins) in enumerate(pump.states((0, 31), offset=True)):
            assert pins["frac"] == (side == "offset")
            value = {"up": 21e-6, "down": -19e-6, "offset": -offsets[code]}[side] * (1 if code == 0 else 5)
            np.savetxt(folder / f"{name}_{index}.txt", [[held, value]])
        return ""
    return run


class OffsetCorner:
    vdd = 0.7


def test_offset_currents_reads_the_offset_state_of_each_code(tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "run_timed", timed(fake_offset_run({0: 2.5e-6, 31: 2.5e-6})))
    monkeypatch.setattr(pump, "includes", lambda corner: "")
    found = pump.offset_currents(OffsetCorner(), tmp_path, (0, 31), held=0.3)
    assert found[0] == pytest.approx((21e-6, 19e-6, 2.5e-6))
    assert found[31] == pytest.approx((105e-6, 95e-6, 12.5e-6))


@pytest.mark.parametrize("offset", [-1e-6, 25e-6])
def test_offset_currents_refuses_an_offset_of_the_wrong_sign_or_size(tmp_path, monkeypatch, offset):
    monkeypatch.setattr(pump, "run_timed", timed(fake_offset_run({0: offset, 31: 2.5e-6})))
    monkeypatch.setattr(pump, "includes", lambda corner: "")
    with pytest.raises(pump.SimulationError, match="code 0.*offset"):
        pump.offset_currents(OffsetCorner(), tmp_path, (0, 31), held=0.3)


def test_offset_state_has_both_pulses_off_and_frac_high():
    table = pump.states((10,), offset=True)
    assert [side for _, side, _ in table] == ["up", "down", "offset"]
    pins = table[2][2]
    assert (pins["up"], pins["dn"], pins["frac"], pins["en"]) == (0, 0, 1, 1)
    assert all(pins["frac"] == 0 for _, _, pins in pump.states((10,)))


def test_lock_point_returns_the_offset_charge_with_the_up_pulse():
    # 4 uA for 4 ns is 16 fC, which 32 uA returns in 500 ps; down 1 uA stronger over 40 ps adds 1.25 ps
    assert pump.lock_point(32e-6, 32e-6, 4e-6, 4e-9) == pytest.approx(500e-12, abs=1e-18)
    assert pump.lock_point(32e-6, 33e-6, 4e-6, 4e-9, 40e-12) == pytest.approx(501.25e-12, abs=1e-18)
    assert pump.lock_point(32e-6, 31e-6, 4e-6, 4e-9, 40e-12) == pytest.approx(498.75e-12, abs=1e-18)
    for arguments in ((0.0, 32e-6, 4e-6, 4e-9), (32e-6, 32e-6, -4e-6, 4e-9), (32e-6, 32e-6, 4e-6, 4e-9, -1e-12)):
        with pytest.raises(ValueError):
            pump.lock_point(*arguments)
