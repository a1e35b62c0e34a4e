# ============================================================================
# test_calibration.py    codes from the logic for the closed-loop benches
# ============================================================================

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import calibration
from benches.closed_loop import INTEGER
from model import loopsim, trim

VOLTS = calibration.CURVE_VOLTS
DAC   = 0.15 + 1.5625e-3 * np.arange(loopsim.CODES)


def corner(tmp_path, text=".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n"):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return SimpleNamespace(name="typical", vdd=0.7, header=header)


def swept(band):
    return {band: SimpleNamespace(volts=VOLTS, hertz=tuple(4.0e9 + 0.1e9 * band + 2e9 * (np.array(VOLTS) - 0.2)))}


class FakeRun:
    """Stands in for the logic run: asks for bands in turn, then gives `outcome`."""

    def __init__(self, asks, outcome):
        self.asks, self.outcome, self.specs = list(asks), outcome, []

    def __call__(self, spec, name):
        self.specs.append(spec)
        for band in self.asks:
            if str(band) not in spec["curves"]:
                return {"missing": band}
        return dict(self.outcome, missing=None)


RELEASED = {"state": 6, "released": 999, "locked": 1068, "band": 20, "icp": 2, "code": 108,
            "trim_codes": [68, 132, 108], "gain": 1.8e9}


def sweeper(log):
    def sweep(corner, levels, folder, processes, check):
        assert processes == 1 and check == 0
        (band, volts), = levels.items()
        assert tuple(volts) == VOLTS
        log.append(band)
        return swept(band)
    return sweep


def test_bands_are_swept_as_the_logic_reaches_them(tmp_path):
    log = []
    run = FakeRun([16, 24, 20], RELEASED)
    found = calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, DAC,
                                  sweep=sweeper(log), run=run)
    assert log == [16, 24, 20]
    assert (found.band, found.icp, found.code, found.start) == (20, 2, 108, 108)
    assert found.gain == 1.8e9
    assert found.runs == 4 and sorted(found.curves) == [16, 20, 24]
    assert found.curve.band == 20
    last = run.specs[-1]
    assert last["integer"] == 3 and last["fraction"] == 0 and last["fractional"] is False
    assert last["rscale"] == 1.0 and len(last["dac"]) == 256 and sorted(last["curves"]) == ["16", "20", "24"]


def test_the_start_is_the_last_trim_code(tmp_path):
    outcome = dict(RELEASED, trim_codes=[68, 132, 112], code=108)
    found = calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, DAC,
                                  sweep=sweeper([]), run=FakeRun([], outcome))
    assert found.start == 112


def test_a_third_count_at_the_preset_code_leaves_no_step(tmp_path):
    outcome = dict(RELEASED, trim_codes=[68, 132, 108], code=108)
    found = calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, DAC,
                                  sweep=sweeper([]), run=FakeRun([], outcome))
    assert found.start == found.code == 108


def test_a_logic_with_no_trim_fails(tmp_path):
    outcome = dict(RELEASED, trim_codes=[])
    with pytest.raises(calibration.CalibrationError, match="did not release"):
        calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, DAC,
                              sweep=sweeper([]), run=FakeRun([], outcome))


@pytest.mark.parametrize("gain", [None, float("nan"), 0.0, True])
def test_a_release_without_a_trim_gain_fails(tmp_path, gain):
    outcome = dict(RELEASED, gain=gain)
    with pytest.raises(calibration.CalibrationError, match="trim's gain"):
        calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, DAC,
                              sweep=sweeper([]), run=FakeRun([], outcome))


def test_a_logic_that_never_releases_fails_naming_its_state(tmp_path):
    outcome = dict(RELEASED, state=7, released=None, band=None, icp=None, code=None)
    with pytest.raises(calibration.CalibrationError, match="state failed"):
        calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, DAC,
                              sweep=sweeper([]), run=FakeRun([], outcome))


def test_a_band_asked_for_twice_fails(tmp_path):
    class Again(FakeRun):
        def __call__(self, spec, name):
            return {"missing": 16}
    with pytest.raises(calibration.CalibrationError, match="asked again for band 16"):
        calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, DAC,
                              sweep=sweeper([]), run=Again([], RELEASED))


def test_too_many_bands_fail(tmp_path):
    run = FakeRun(range(calibration.MOST_BANDS + 1), RELEASED)
    with pytest.raises(calibration.CalibrationError, match="asked again|more than"):
        calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, DAC,
                              sweep=sweeper([]), run=run)


def test_a_header_without_rscale_fails(tmp_path):
    with pytest.raises(calibration.CalibrationError, match="rscale 0 times"):
        calibration.calibrate(corner(tmp_path, ".param vdd=0.7\n.param cscale=1.0\n"), INTEGER,
                              tmp_path, DAC, sweep=sweeper([]),
                              run=FakeRun([], RELEASED))


# ----------------------------------------------------------------------------
# Corner data with bands left out
# ----------------------------------------------------------------------------

def test_model_raises_for_a_band_it_was_not_given():
    curves = {20: 5.8e9 + 2.6e9 * (np.array(VOLTS) - 0.2)}
    dac = DAC
    data = loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, curves, dac)
    assert data.point(20, 0.35)[0] == pytest.approx(5.8e9 + 2.6e9 * 0.15)
    assert data.preset_level(10) == pytest.approx(dac[10])
    assert data.preset_level(255) == pytest.approx(dac[255])
    with pytest.raises(loopsim.MissingBand) as missing:
        data.point(19, 0.35)
    assert missing.value.band == 19


def test_measured_corner_data_takes_the_detector_figures_given():
    curves = {20: 5.8e9 + 2.6e9 * (np.array(VOLTS) - 0.2)}
    dac = DAC
    data = loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, curves, dac,
                                       reset=37.4e-12, window=262.5e-12)
    assert (data.reset, data.window) == (37.4e-12, 262.5e-12)
    table = loopsim.CornerData.measured("slow", 0.7, 1.0, 1.0, VOLTS, curves, dac)
    assert (table.reset, table.window) == loopsim.DETECTOR["slow"]


@pytest.mark.parametrize("reset, window, match", [(37e-12, None, "both"), (None, 200e-12, "both"),
                                                  (210e-12, 200e-12, "must satisfy"),
                                                  (-1e-12, 200e-12, "must satisfy"),
                                                  (40e-12, float("nan"), "must satisfy")])
def test_measured_corner_data_refuses_odd_detector_figures(reset, window, match):
    with pytest.raises(ValueError, match=match):
        loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, {}, DAC,
                                    reset=reset, window=window)


def test_measured_corner_data_refuses_a_falling_curve():
    with pytest.raises(ValueError, match="band 3"):
        loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, {3: np.linspace(6e9, 5e9, 7)}, DAC)


def test_measured_corner_data_refuses_a_six_bit_dac():
    with pytest.raises(ValueError, match="256 rising levels"):
        loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, {}, DAC[::4])


# ----------------------------------------------------------------------------
# The logic itself, in Verilator, around the typical tuning case
# ----------------------------------------------------------------------------

def test_the_logic_calibrates_around_the_typical_case(tmp_path):
    case = loopsim.CornerData.load("typical")
    data = SimpleNamespace(name="typical", vdd=case.vdd, header=Path(tmp_path / "header.spice"))
    data.header.write_text(f".param rscale={case.rscale}\n.param cscale={case.cscale}\n")

    def sweep(corner, levels, folder, processes, check):
        (band, volts), = levels.items()
        return {band: SimpleNamespace(volts=volts, hertz=tuple(case.frequency(band, np.array(volts))))}

    levels = [case.preset_level(code) for code in range(loopsim.CODES)]
    found = calibration.calibrate(data, INTEGER, tmp_path, levels, sweep=sweep)
    # the logic's search may end on the model's band or its neighbour (the logic bench's
    # band_excess check), and its preset code must sit within a code of the lock voltage there
    model = loopsim.model_trim(case, 3, 0, False)
    assert abs(found.band - model.band) <= 1
    voltage = float(np.interp(model.target, case.hertz[found.band], case.volts))
    assert abs(found.code - (voltage * loopsim.CODE_SPAN / case.vdd - loopsim.CODE_BASE)) <= 1
    assert found.locked is not None and found.released < found.locked
    assert 5 <= len(found.curves) <= 8


# ----------------------------------------------------------------------------
# Codes of a list of channels
# ----------------------------------------------------------------------------

CURVES = {band: SimpleNamespace(hertz=tuple(4.0e9 + 0.1e9 * band + 2e9 * (np.array(VOLTS) - 0.2)))
          for band in range(32)}


class FakeBatch:
    """Stands in for the logic build; `answer` gives each channel's result."""

    def __init__(self, folder, answer):
        self.folder, self.answer, self.specs = Path(folder), answer, []
        self.runner = SimpleNamespace()

    def __call__(self, spec, name, runner=None):
        self.specs.append((name, spec))
        return {"channels": [dict(self.answer(*item), integer=item[0], fraction=item[1], fractional=item[2])
                             for item in spec["channels"]]}


def released(integer, fraction, fractional):
    return {"band": 10 + integer, "icp": fraction % 32, "code": 80 + integer, "released": 1254,
            "missing": None, "state": 5, "gain": 1.5e9 + 1e8 * integer}


def test_every_channel_gets_its_own_codes(tmp_path):
    channels = [(0, 0, False), (1, 5, True), (2, 63, True), (4, 1, True)]
    run = FakeBatch(tmp_path, released)
    found = calibration.channel_codes(corner(tmp_path), channels, CURVES, DAC,
                                      run, detector=(37e-12, 205e-12))
    assert found[(1, 5, True)] == calibration.Codes(11, 5, 81, 1254, 1.6e9)
    assert found[(2, 63, True)] == calibration.Codes(12, 31, 82, 1254, 1.7e9)
    assert sorted(found) == sorted(channels)
    names = [name for name, _ in run.specs]
    assert sorted(names) == ["codes0", "codes1", "codes2", "codes3"]
    spec = dict(run.specs)["codes0"]
    assert spec["reset"] == 37e-12 and spec["window"] == 205e-12 and spec["stop"] == "released"
    assert sum(len(spec["channels"]) for _, spec in run.specs) == len(channels)


@pytest.mark.parametrize("item", [(5, 0, False), (-1, 3, True), (2, 64, True), (0, 7, False),
                                  (1, 0, True), (1.5, 2, True)])
def test_a_channel_outside_the_specification_is_refused(tmp_path, item):
    run = FakeBatch(tmp_path, released)
    with pytest.raises(calibration.CalibrationError, match="channel I"):
        calibration.channel_codes(corner(tmp_path), [(0, 0, False), item], CURVES,
                                  DAC, run)
    assert run.specs == []


@pytest.mark.parametrize("change, match", [
    ({"band": None, "icp": None, "code": None, "released": None, "state": 7}, "no codes for I 1, F 5.*state failed.*run.log"),
    ({"missing": 12}, "reached band 12.*run.log"),
    ({"band": 40}, "band 40.*outside.*run.log"),
    ({"icp": 32}, "pump code 32.*outside"),
    ({"code": 256}, "preset code 256.*outside"),
    ({"gain": None}, "I 1, F 5.*gain None.*run.log"),
    ({"gain": float("nan")}, "I 1, F 5.*gain nan"),
    ({"gain": -2e9}, "I 1, F 5.*gain -2"),
])
def test_a_channel_without_codes_fails_naming_its_run(tmp_path, change, match):
    def answer(integer, fraction, fractional):
        result = released(integer, fraction, fractional)
        return dict(result, **change) if (integer, fraction) == (1, 5) else result
    with pytest.raises(calibration.CalibrationError, match=match):
        calibration.channel_codes(corner(tmp_path), [(0, 0, False), (1, 5, True)], CURVES,
                                  DAC, FakeBatch(tmp_path, answer))


def test_a_band_left_out_of_the_curves_fails(tmp_path):
    curves = {band: curve for band, curve in CURVES.items() if band != 11}
    with pytest.raises(calibration.CalibrationError, match="band 11.*outside the curves"):
        calibration.channel_codes(corner(tmp_path), [(1, 5, True)], curves,
                                  DAC, FakeBatch(tmp_path, released))


def test_a_short_result_fails(tmp_path):
    class Short(FakeBatch):
        def __call__(self, spec, name, runner=None):
            return {"channels": []}
    with pytest.raises(calibration.CalibrationError, match="gave 0 of 1 channels"):
        calibration.channel_codes(corner(tmp_path), [(1, 5, True)], CURVES,
                                  DAC, Short(tmp_path, released))


def test_the_logic_gives_the_same_codes_in_a_list_as_alone(tmp_path):
    case = loopsim.CornerData.load("typical")
    data = SimpleNamespace(name="typical", vdd=case.vdd, header=Path(tmp_path / "header.spice"))
    data.header.write_text(f".param rscale={case.rscale}\n.param cscale={case.cscale}\n")
    curves = {band: trim.TuningCurve(band, VOLTS, tuple(case.hertz[band])) for band in range(32)}
    levels = [case.preset_level(code) for code in range(loopsim.CODES)]
    run = calibration.LogicRun(tmp_path / "logic")
    channels = [(1, 40, True), (3, 0, False), (4, 63, True)]
    listed = calibration.channel_codes(data, channels, curves, levels, run, processes=1)
    for item in channels[1:]:
        alone = calibration.channel_codes(data, [item], curves, levels, run, processes=1)
        assert alone[item] == listed[item]


def test_corner_spec_carries_the_fractional_detector_figures(tmp_path):
    levels = np.linspace(0.15, 0.55, 256)
    spec = calibration.corner_spec(corner(tmp_path), {}, levels, (41e-12, 210e-12, 1.3e-9, 0.128))
    assert (spec["reset"], spec["window"], spec["window_frac"], spec["bleed"]) == (41e-12, 210e-12, 1.3e-9, 0.128)
    assert "window_frac" not in calibration.corner_spec(corner(tmp_path), {}, levels, (41e-12, 210e-12))
    with pytest.raises(calibration.CalibrationError, match="2 or 4"):
        calibration.corner_spec(corner(tmp_path), {}, levels, (41e-12, 210e-12, 1.3e-9))
