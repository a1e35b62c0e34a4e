# ============================================================================
# test_model_bench.py    lock points and codes of the model bench
# ============================================================================

from types import SimpleNamespace

import numpy as np
import pytest

from benches import calibration
from benches import model as bench
from model import loopsim
from sim.measure import MeasurementError
from sim.spice import SimulationError

VOLTS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)


def quadratic(volts, offset=5.0e9, gain=3.0e9, bend=-2.0e9):
    volts = np.asarray(volts, dtype=float)
    return offset + gain * volts + bend * volts ** 2


# ----------------------------------------------------------------------------
# Grid and lock point
# ----------------------------------------------------------------------------

def test_grid_covers_the_lock_voltages_with_margin():
    levels = bench.grid_levels([0.3137, 0.3561, 0.3302])
    assert levels[0] == pytest.approx(0.29) and levels[-1] == pytest.approx(0.38)
    assert np.allclose(np.diff(levels), 0.01)
    assert bench.grid_levels([0.3561, 0.3137]) == levels


def test_kvco_is_the_slope_over_ten_millivolts_either_side():
    volts = np.round(np.arange(0.28, 0.4201, 0.01), 6)
    hertz = quadratic(volts)
    target = float(quadratic(0.35))
    voltage, kvco = bench.lock_point(volts, hertz, target)
    assert voltage == pytest.approx(0.35, abs=1e-9)
    # the slope of the quadratic at 0.35 V, which a central difference gives exactly
    assert kvco == pytest.approx(3.0e9 - 4.0e9 * 0.35, rel=1e-9)

    # off a grid point the chord of the two neighbours' interpolation
    target = float(quadratic(0.3333))
    voltage, kvco = bench.lock_point(volts, hertz, target)
    assert voltage == pytest.approx(0.3333, abs=2e-4)
    assert kvco == pytest.approx(3.0e9 - 4.0e9 * 0.3333, rel=2e-3)


def test_kvco_follows_the_local_slope_not_the_segment():
    # a kink 5 mV above the lock voltage, which a 50 mV segment would average away
    volts = np.round(np.arange(0.30, 0.4001, 0.01), 6)
    hertz = np.where(volts <= 0.355, 5e9 + 2e9 * volts, 5e9 + 2e9 * 0.355 + 1e9 * (volts - 0.355))
    _, kvco = bench.lock_point(volts, hertz, 5e9 + 2e9 * 0.35)
    assert kvco == pytest.approx((2e9 * 0.015 + 1e9 * 0.005) / 0.02, rel=1e-9)


@pytest.mark.parametrize("target, match", [(quadratic(0.295), "within 10 mV"),
                                           (quadratic(0.5), "outside the grid")])
def test_a_lock_voltage_near_or_beyond_the_grid_end_fails(target, match):
    volts = np.round(np.arange(0.29, 0.4201, 0.01), 6)
    with pytest.raises(MeasurementError, match=match):
        bench.lock_point(volts, quadratic(volts), float(target))


def test_a_garbled_grid_fails():
    volts = np.array([0.30, 0.31, 0.32, 0.33])
    with pytest.raises(MeasurementError, match="rise"):
        bench.lock_point(volts, np.array([5.0e9, 5.1e9, 5.05e9, 5.2e9]), 5.1e9)


def test_a_band_that_misses_the_target_names_the_run():
    data = SimpleNamespace(hertz={7: np.array([5.0e9, 5.5e9])}, volts=np.array([0.2, 0.5]))
    with pytest.raises(bench.BenchError, match="codes1/run.log.*band 7.*6.0000 GHz"):
        bench.coarse_voltage(data, 7, 6.0e9, "I 3 F 0, logic run build/codes1/run.log")
    assert bench.coarse_voltage(data, 7, 5.25e9, "") == pytest.approx(0.35)


# ----------------------------------------------------------------------------
# Points from the logic's codes
# ----------------------------------------------------------------------------

def corner_data():
    curves = {band: quadratic(VOLTS, offset=3.2e9 + 0.12e9 * band) for band in range(32)}
    return loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, curves,
                                       np.linspace(0.15, 0.5484375, 256), reset=40e-12, window=200e-12)


def test_points_take_the_logic_codes_and_the_fine_grid(tmp_path):
    data = corner_data()
    codes = {(3, 0, False): calibration.Codes(band=17, icp=9, code=30, released=1254, gain=1.9e9),
             (3, 1, True): calibration.Codes(band=17, icp=8, code=31, released=1254, gain=1.9e9)}
    logs = {item: tmp_path / "run.log" for item in codes}
    asked = {}

    def sweep(corner, levels, folder):
        asked.update(levels)
        return {band: SimpleNamespace(volts=tuple(volts), hertz=tuple(quadratic(volts, offset=3.2e9 + 0.12e9 * band)))
                for band, volts in levels.items()}

    original = bench.tuning.sweep
    bench.tuning.sweep = sweep
    try:
        points, levels, _ = bench.lock_points(None, tmp_path, data, codes, logs)
    finally:
        bench.tuning.sweep = original
    assert list(asked) == [17]
    point = points[(3, 0, False)]
    assert (point.band, point.icp, point.code) == (17, 9, 30)
    assert point.target == 6.0e9
    assert float(quadratic(point.voltage, offset=3.2e9 + 0.12e9 * 17)) == pytest.approx(6.0e9, rel=1e-4)
    assert point.kvco == pytest.approx(3.0e9 - 4.0e9 * point.voltage, rel=1e-3)
    assert points[(3, 1, True)].voltage > point.voltage


def test_the_bank_sweep_reads_the_bank_periods(monkeypatch, tmp_path):
    asked = {}

    def sweep(corner, levels, folder, **options):
        asked.update(options, bands=sorted(levels))
        return {band: SimpleNamespace(hertz=tuple(quadratic(VOLTS, offset=3.2e9 + 0.12e9 * band)))
                for band in levels}

    monkeypatch.setattr(bench.tuning, "sweep", sweep)
    monkeypatch.setattr(bench, "block_runs", lambda corner, folder: {})
    runs = bench.measure(None, tmp_path)
    assert asked == {"check": 0, "periods": bench.tuning.BANK_PERIODS, "bands": list(range(32))}
    assert len(runs["curves"]) == 32


def test_pump_line_gives_both_distances():
    points = [SimpleNamespace(icp=code) for code in (2, 9, 2, 14)]
    line = bench.pump_line(points)
    assert "2 (2), 9 (1), 14 (1)" in line
    assert "2, is 2 codes above 0" in line and "14, is 17 codes below 31" in line
    line = bench.pump_line(points[::-1])
    assert "2, is 2 codes above 0" in line and "14, is 17 codes below 31" in line


def gain_points():
    kvcos = {(0, 1, True): 2e9, (1, 0, False): 1e9, (2, 7, True): 3e9, (4, 63, True): 2e9}
    gains = {(0, 1, True): 1.6e9, (1, 0, False): 1.05e9, (2, 7, True): 3.45e9, (4, 63, True): 1.92e9}
    points = {item: SimpleNamespace(name=f"I {item[0]} F {item[1]}", kvco=kvco) for item, kvco in kvcos.items()}
    return points, gains


def test_trim_gain_line_gives_worst_mean_and_share():
    points, gains = gain_points()
    for order in (list(points), list(points)[::-1]):
        line = bench.trim_gain_line({item: points[item] for item in order}, gains)
        assert "worst 0.800 at I 0 F 1," in line
        assert "mean 0.990" in line
        assert "50.0 % of 4 channels within 10 %" in line


@pytest.mark.parametrize("change", ["missing", "gain nan", "kvco nan", "gain none"])
def test_trim_gain_line_refuses_a_missing_or_nan_figure(change):
    points, gains = gain_points()
    item = (2, 7, True)
    if change == "missing":
        del gains[item]
    elif change == "gain nan":
        gains[item] = float("nan")
    elif change == "gain none":
        gains[item] = None
    else:
        points[item] = SimpleNamespace(name="I 2 F 7", kvco=float("nan"))
    with pytest.raises(bench.BenchError):
        bench.trim_gain_line(points, gains)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_a_calibration_failure_prints_no_figure(monkeypatch, capsys):
    def failing(corner, folder):
        print("run kind: test")
        raise calibration.CalibrationError("codes1: the logic gave no codes for I 1, F 5; see x/run.log")
    monkeypatch.setattr(bench, "run", failing)
    monkeypatch.setattr(bench.Corner, "from_environment", classmethod(lambda cls: SimpleNamespace(folder="/tmp")))
    assert bench.main() == 1
    out, err = capsys.readouterr()
    assert " = " not in out
    assert "gave no figure" in err and "x/run.log" in err


def test_every_channel_is_in_the_specification():
    channels = list(bench.every_channel())
    assert len(channels) == 5 * 64 and len(set(channels)) == len(channels)
    for item in channels:
        assert calibration.checked_channel(*item) == item


def test_ring_noise_moves_off_a_voltage_whose_run_fails(tmp_path):
    tried = []

    def measure(corner, folder, band, volts):
        tried.append((folder.name, round(volts, 6)))
        if len(tried) < 3:
            raise MeasurementError(f"{folder}/noise_14.log: the operating point puts a node at -5013 V")
        return "ring"

    ring, volts, failure = bench.ring_at(None, tmp_path, 20, 0.3143, measure)
    assert ring == "ring" and volts == pytest.approx(0.3133)
    assert sorted(tried) == sorted([("ring", 0.3143), ("ring2", 0.3153), ("ring3", 0.3133), ("ring4", 0.3163)])
    assert "-5013 V" in str(failure)
    assert bench.ring_at(None, tmp_path, 20, 0.3143, lambda *args: "ring")[1:] == (0.3143, None)


def test_ring_noise_that_never_solves_fails():
    def measure(corner, folder, band, volts):
        raise SimulationError("run op failed")
    with pytest.raises(bench.BenchError, match="band 20.*run op failed"):
        bench.ring_at(None, "x", 20, 0.3143, measure)


def grid_point(kvco):
    return bench.Point(1, 40, 9, 12, 100, 5.3125e9, 0.33, kvco)


@pytest.mark.parametrize("first, second", [(2.70e9, 2.73e9), (2.73e9, 2.70e9)])
def test_grid_repeat_within_the_limit_in_either_order(first, second):
    assert bench.grid_repeat(grid_point(first), grid_point(second)) == pytest.approx(abs(second - first) / first)


@pytest.mark.parametrize("first, second", [(1.713e9, 1.782e9), (1.782e9, 1.713e9)])
def test_grid_repeat_fails_on_kvco_that_moves(first, second):
    with pytest.raises(bench.BenchError, match="two ring grids of band 9"):
        bench.grid_repeat(grid_point(first), grid_point(second))


@pytest.mark.parametrize("value", [float("nan"), 0.0, -1e9])
def test_grid_repeat_refuses_a_garbled_kvco(value):
    with pytest.raises(bench.BenchError, match="KVCO of the law's channel"):
        bench.grid_repeat(grid_point(2.7e9), grid_point(value))


# ----------------------------------------------------------------------------
# Laws near lock
# ----------------------------------------------------------------------------

def test_near_gains_run_each_integer_channel_at_its_own_code_and_voltage(tmp_path, monkeypatch):
    points = {(integer, fraction, fraction != 0): bench.Point(integer, fraction, 20 + integer, 5 + 4 * integer,
                                                             100, 5e9, 0.30 + 0.01 * integer, 2e9)
              for integer in range(5) for fraction in (0, 40)}
    asked = []

    def near_law(corner, folder, code, held):
        asked.append((folder.name, code, held))
        return 1e-6 * code, 1e-12, None, None, 1e-12

    monkeypatch.setattr(bench.blockruns, "near_law", near_law)
    slopes = bench.near_gains(None, tmp_path, points)
    assert set(slopes) == {(integer, 0, False) for integer in range(5)}
    assert sorted(asked) == [(f"i{integer}", 5 + 4 * integer, pytest.approx(0.30 + 0.01 * integer))
                             for integer in range(5)]
    assert [slopes[(integer, 0, False)][0] for integer in range(5)] == pytest.approx([5e-6, 9e-6, 13e-6, 17e-6, 21e-6])


def test_near_gains_need_an_integer_channel(tmp_path):
    with pytest.raises(bench.BenchError, match="no integer channel"):
        bench.near_gains(None, tmp_path, {(1, 40, True): grid_point(2e9)})


def test_a_failed_near_law_fails_the_bench(tmp_path, monkeypatch):
    def near_law(corner, folder, code, held):
        raise SimulationError(f"runs near_law_code{code}_a and near_law_code{code}_half: the slope moves")
    monkeypatch.setattr(bench.blockruns, "near_law", near_law)
    with pytest.raises(SimulationError, match="near_law_code12"):
        bench.near_gains(None, tmp_path, {(3, 0, False): grid_point(2e9)})


# ----------------------------------------------------------------------------
# Switches of mode without a restart
# ----------------------------------------------------------------------------

def test_every_eighth_fractional_channel_switches_to_integer_and_back():
    sources = bench.switch_sources()
    assert len(sources) == 45 and all(item[2] for item in sources)
    assert sources[(3, 0, True)] == (False,)
    assert sources[(3, 8, True)] == (False, True)
    assert bench.switch_keys((3, 8, True), (False, True)) == [(3, 0, False, 8, True), (3, 8, True, 0, False)]
    assert bench.entry_name((3, 0, False, 8, True)) == "I 3 F 0 integer switched from F 8"
    assert bench.entry_name((3, 8, True, 0, False)) == "I 3 F 8 switched from integer mode"


def leg(band, icp=9, locked=400, fractional=False):
    return calibration.Leg(fractional, band, icp, 120, locked, True)


def test_switched_entries_list_every_miss():
    data = SimpleNamespace(hertz={7: np.array([4.0e9, 8.0e9]), 8: np.array([6.1e9, 6.6e9])},
                           volts=np.array([0.2, 0.5]))
    logs = {source: f"codes{source[1] % 8}/run.log" for source in bench.switch_sources()}
    codes = {source: calibration.Codes(7, 9, 120, 1650, 2e9, (leg(7), leg(7, fractional=True)))
             for source in bench.switch_sources()}
    codes[(3, 0, True)] = calibration.Codes(7, 9, 120, 1650, 2e9, (leg(8),))
    codes[(3, 8, True)] = calibration.Codes(7, 9, 120, 1650, 2e9, ())
    codes[(3, 16, True)] = calibration.Codes(7, 9, 120, 1650, 2e9, (leg(7, locked=None), leg(7, fractional=True)))
    entries, misses = bench.switched_entries(data, codes, logs, 3000)
    assert len(entries) == 85 - 1 - 2 - 1
    assert (3, 16, True, 0, False) in entries and (3, 0, False, 16, True) not in entries
    assert any("I 3 F 0 integer switched from F 0" in miss and "band 8" in miss for miss in misses)
    assert any(miss.startswith("I 3 F 8: never locked") for miss in misses)
    assert any("switched from F 16: not settled within 3000 cycles" in miss for miss in misses)
    assert len(misses) == 3


def test_switched_laws_scale_the_started_law_or_run_at_the_ends_of_each_voltage():
    def point(icp, voltage, key=None):
        return bench.Point(3, 0, 28, icp, 120, 6e9, voltage, 2e9, key)
    points = {(3, 0, False): point(7, 0.33)}
    for source, icp in ((1, 12), (2, 9), (3, 7), (4, 15), (5, 11)):
        points[(3, 0, False, source, True)] = point(icp, 0.33, (3, 0, False, source, True))
    for source, icp in ((6, 10), (7, 5), (8, 8), (9, 10)):
        points[(3, 0, False, source, True)] = point(icp, 0.21, (3, 0, False, source, True))
    points[(3, 8, True, 0, False)] = point(12, 0.36, (3, 8, True, 0, False))
    laws, between, scaled = bench.law_plan(points)
    assert laws == {(7, 0.33): (3, 0, False), (10, 0.21): (3, 0, False, 6, True),
                    (5, 0.21): (3, 0, False, 7, True)}
    assert between == [(3, 0, False, 8, True)]
    assert scaled == {(3, 0, False, source, True): (3, 0, False) for source in range(1, 6)}


def test_the_logic_reports_each_switch(tmp_path):
    curves = {7: None}
    result = {"locked": 1800, "legs": [{"fractional": False, "band": 7, "icp": 9, "code": 120, "locked": 300,
                                        "restarted": True}]}
    legs = calibration.checked_leg_results(result, (False,), curves, "I 3 F 8", tmp_path / "run.log")
    assert legs == (calibration.Leg(False, 7, 9, 120, 300, True),)
    with pytest.raises(calibration.CalibrationError, match="1 switches of 2"):
        calibration.checked_leg_results(result, (False, True), curves, "I 3 F 8", tmp_path / "run.log")
    result["legs"][0]["fractional"] = True
    with pytest.raises(calibration.CalibrationError, match="unreadable switch"):
        calibration.checked_leg_results(result, (False,), curves, "I 3 F 8", tmp_path / "run.log")
    assert calibration.checked_leg_results({"locked": None, "legs": []}, (False,), curves, "", tmp_path) == ()
    with pytest.raises(calibration.CalibrationError, match="every switch must change the mode"):
        calibration.checked_legs((3, 8, True), (True,))
