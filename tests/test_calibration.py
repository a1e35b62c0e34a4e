# ============================================================================
# test_calibration.py    codes from the logic for the closed-loop benches
# ============================================================================

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import calibration
from benches.closed_loop import INTEGER
from model import loopsim

VOLTS = calibration.CURVE_VOLTS


def corner(tmp_path, text=".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n"):
    header = tmp_path / "header.spice"
    header.write_text(text)
    return SimpleNamespace(name="typical", vdd=0.7, header=header)


def swept(band):
    return {band: SimpleNamespace(volts=VOLTS, hertz=tuple(4.0e9 + 0.1e9 * band + 2e9 * (np.array(VOLTS) - 0.2)))}


class FakeRun:
    """Stands in for the Icarus run: asks for bands in turn, then gives `outcome`."""

    def __init__(self, asks, outcome):
        self.asks, self.outcome, self.specs = list(asks), outcome, []

    def __call__(self, spec, name):
        self.specs.append(spec)
        for band in self.asks:
            if str(band) not in spec["curves"]:
                return {"missing": band}
        return dict(self.outcome, missing=None)


RELEASED = {"state": 6, "released": 999, "locked": 1068, "band": 20, "icp": 2, "code": 27,
            "trim_codes": [17, 33, 27]}


def sweeper(log):
    def sweep(corner, levels, folder, processes):
        assert processes == 1
        (band, volts), = levels.items()
        assert tuple(volts) == VOLTS
        log.append(band)
        return swept(band)
    return sweep


def test_bands_are_swept_as_the_logic_reaches_them(tmp_path):
    log = []
    run = FakeRun([16, 24, 20], RELEASED)
    found = calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, np.linspace(0.15, 0.54, 64),
                                  sweep=sweeper(log), run=run)
    assert log == [16, 24, 20]
    assert (found.band, found.icp, found.code, found.start) == (20, 2, 27, 27)
    assert found.runs == 4 and sorted(found.curves) == [16, 20, 24]
    assert found.curve.band == 20
    last = run.specs[-1]
    assert last["integer"] == 3 and last["fraction"] == 0 and last["fractional"] is False
    assert last["rscale"] == 1.0 and len(last["dac"]) == 64 and sorted(last["curves"]) == ["16", "20", "24"]


def test_the_start_is_the_last_trim_code(tmp_path):
    outcome = dict(RELEASED, trim_codes=[17, 33, 28], code=27)
    found = calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, np.linspace(0.15, 0.54, 64),
                                  sweep=sweeper([]), run=FakeRun([], outcome))
    assert found.start == 28


def test_a_third_count_at_the_preset_code_leaves_no_step(tmp_path):
    outcome = dict(RELEASED, trim_codes=[17, 33, 27], code=27)
    found = calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, np.linspace(0.15, 0.54, 64),
                                  sweep=sweeper([]), run=FakeRun([], outcome))
    assert found.start == found.code == 27


def test_a_logic_with_no_trim_fails(tmp_path):
    outcome = dict(RELEASED, trim_codes=[])
    with pytest.raises(calibration.CalibrationError, match="did not release"):
        calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, np.linspace(0.15, 0.54, 64),
                              sweep=sweeper([]), run=FakeRun([], outcome))


def test_a_logic_that_never_releases_fails_naming_its_state(tmp_path):
    outcome = dict(RELEASED, state=7, released=None, band=None, icp=None, code=None)
    with pytest.raises(calibration.CalibrationError, match="state failed"):
        calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, np.linspace(0.15, 0.54, 64),
                              sweep=sweeper([]), run=FakeRun([], outcome))


def test_a_band_asked_for_twice_fails(tmp_path):
    class Again(FakeRun):
        def __call__(self, spec, name):
            return {"missing": 16}
    with pytest.raises(calibration.CalibrationError, match="asked again for band 16"):
        calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, np.linspace(0.15, 0.54, 64),
                              sweep=sweeper([]), run=Again([], RELEASED))


def test_too_many_bands_fail(tmp_path):
    run = FakeRun(range(calibration.MOST_BANDS + 1), RELEASED)
    with pytest.raises(calibration.CalibrationError, match="asked again|more than"):
        calibration.calibrate(corner(tmp_path), INTEGER, tmp_path, np.linspace(0.15, 0.54, 64),
                              sweep=sweeper([]), run=run)


def test_a_header_without_rscale_fails(tmp_path):
    with pytest.raises(calibration.CalibrationError, match="rscale 0 times"):
        calibration.calibrate(corner(tmp_path, ".param vdd=0.7\n.param cscale=1.0\n"), INTEGER,
                              tmp_path, np.linspace(0.15, 0.54, 64), sweep=sweeper([]),
                              run=FakeRun([], RELEASED))


# ----------------------------------------------------------------------------
# Corner data with bands left out
# ----------------------------------------------------------------------------

def test_model_raises_for_a_band_it_was_not_given():
    curves = {20: 5.8e9 + 2.6e9 * (np.array(VOLTS) - 0.2)}
    dac = np.linspace(0.15, 0.54, 64)
    data = loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, curves, dac)
    assert data.point(20, 0.35)[0] == pytest.approx(5.8e9 + 2.6e9 * 0.15)
    assert data.preset_level(10) == pytest.approx(dac[10])
    with pytest.raises(loopsim.MissingBand) as missing:
        data.point(19, 0.35)
    assert missing.value.band == 19


def test_measured_corner_data_refuses_a_falling_curve():
    with pytest.raises(ValueError, match="band 3"):
        loopsim.CornerData.measured("typical", 0.7, 1.0, 1.0, VOLTS, {3: np.linspace(6e9, 5e9, 7)},
                                    np.linspace(0.15, 0.54, 64))


# ----------------------------------------------------------------------------
# The logic itself, in Icarus, around the typical tuning case
# ----------------------------------------------------------------------------

def test_the_logic_calibrates_around_the_typical_case(tmp_path):
    case = loopsim.CornerData.load("typical")
    data = SimpleNamespace(name="typical", vdd=case.vdd, header=Path(tmp_path / "header.spice"))
    data.header.write_text(f".param rscale={case.rscale}\n.param cscale={case.cscale}\n")

    def sweep(corner, levels, folder, processes):
        (band, volts), = levels.items()
        return {band: SimpleNamespace(volts=volts, hertz=tuple(case.frequency(band, np.array(volts))))}

    levels = [case.preset_level(code) for code in range(64)]
    found = calibration.calibrate(data, INTEGER, tmp_path, levels, sweep=sweep)
    # the logic's search may end on the model's band or its neighbour (the logic bench's
    # band_excess check), and its preset code must sit within a code of the lock voltage there
    model = loopsim.model_trim(case, 3, 0, False)
    assert abs(found.band - model.band) <= 1
    voltage = float(np.interp(model.target, case.hertz[found.band], case.volts))
    assert abs(found.code - (voltage * loopsim.CODE_SPAN / case.vdd - loopsim.CODE_BASE)) <= 1
    assert found.locked is not None and found.released < found.locked
    assert 5 <= len(found.curves) <= 8
