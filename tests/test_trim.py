# ============================================================================
# test_trim.py    band choice, lock voltage and trim codes
# ============================================================================

import numpy as np
import pytest

from model import trim
from model.trim import TuningCurve

VOLTS = np.linspace(0.15, 0.55, 9)


def band(number, start, slope=1.5e9, bend=0.0):
    """A curve f = start + slope (v - 0.2) + bend (v - 0.2)^2."""
    offset = VOLTS - 0.2
    return TuningCurve(number, VOLTS, start + slope * offset + bend * offset ** 2)


# ----------------------------------------------------------------------------
# Band and lock voltage
# ----------------------------------------------------------------------------

def test_lock_voltage_interpolates():
    curve = band(12, 5.7e9)
    assert trim.lock_voltage(curve, 6.0e9) == pytest.approx(0.4, abs=1e-12)


def test_band_nearest_mid_window_either_order():
    low, high = band(11, 5.6e9), band(12, 5.82e9)
    # 6.0 GHz sits at 0.467 V in band 11 and 0.320 V in band 12
    for curves in ([low, high], [high, low]):
        assert trim.choose_band(curves, 6.0e9).band == 12
    # 5.9 GHz sits at 0.400 V in band 11 and 0.253 V in band 12
    for curves in ([low, high], [high, low]):
        assert trim.choose_band(curves, 5.9e9).band == 11


def test_band_outside_window_is_not_chosen():
    # band 20 passes 6.0 GHz only at 0.1 V, below the window
    near = band(20, 6.15e9)
    inside = band(11, 5.6e9)
    assert trim.choose_band([near, inside], 6.0e9).band == 11
    with pytest.raises(ValueError, match="outside every"):
        trim.choose_band([near], 6.0e9)


def test_target_beyond_every_band_is_refused():
    with pytest.raises(ValueError, match="outside every"):
        trim.choose_band([band(0, 3.6e9), band(1, 3.7e9)], 6.0e9)


def test_local_gain_follows_the_bend():
    curve = band(12, 5.7e9, slope=1.2e9, bend=2e9)
    # slope at v is 1.2 GHz/V + 2 * 2 GHz/V^2 (v - 0.2)
    assert trim.gain(curve, 0.35) == pytest.approx(1.2e9 + 4e9 * 0.15, rel=1e-9)
    assert trim.gain(curve, 0.25) == pytest.approx(1.2e9 + 4e9 * 0.05, rel=1e-9)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_preset_code_is_nearest():
    assert trim.preset_code(0.35) == 128
    assert trim.preset_code(0.15) == 0
    assert trim.preset_code(0.35078) == 128
    assert trim.preset_code(0.35079) == 129
    assert trim.preset_voltage(129) == pytest.approx(0.3515625)
    assert trim.preset_voltage(255) == pytest.approx(0.5484375)


def test_preset_outside_the_dac_is_refused():
    with pytest.raises(ValueError, match="preset"):
        trim.preset_code(0.60)
    with pytest.raises(ValueError, match="preset"):
        trim.preset_code(0.10)


def test_pump_code_holds_the_loop_gain():
    # nominal gain 46 uA x 1.5 GHz/V / 24 gives ICP = 46 uA, the nearest code 12
    assert trim.pump_code(1.5e9, 24) == 12
    assert trim.pump_current(12) == pytest.approx(45e-6)
    # twice the gain wants half the current, two thirds of it one and a half times
    assert trim.pump_code(3.0e9, 24) == 3
    assert trim.pump_code(1.0e9, 24) == 22
    # a smaller division wants less current for the same gain
    assert trim.pump_code(1.5e9, 21.25) == 10


def test_pump_code_is_clamped():
    assert trim.pump_code(0.5e9, 24) == 31
    assert trim.pump_code(10e9, 24) == 0


def test_whole_trim():
    curves = [band(11, 5.6e9), band(12, 5.82e9), band(13, 6.04e9)]
    found = trim.trim(curves, 6.0e9, 24)
    assert (found.band, found.preset, found.pump) == (12, 109, 12)
    assert found.voltage == pytest.approx(0.32, abs=1e-12)
    assert found.kvco == pytest.approx(1.5e9)


# ----------------------------------------------------------------------------
# Missing or garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("volts, hertz", [
    ([], []),
    ([0.2], [5e9]),
    ([0.2, 0.3], [5e9]),
    ([0.2, np.nan], [5e9, 5.1e9]),
    ([0.3, 0.2], [5e9, 5.1e9]),
    ([0.2, 0.3], [5.1e9, 5e9]),
])
def test_garbled_curve_is_refused(volts, hertz):
    with pytest.raises(ValueError):
        TuningCurve(3, volts, hertz)


@pytest.mark.parametrize("kvco, division", [(0.0, 24), (-1e9, 24), (np.nan, 24), (1.5e9, 0)])
def test_pump_code_refuses_bad_values(kvco, division):
    with pytest.raises(ValueError):
        trim.pump_code(kvco, division)


# ----------------------------------------------------------------------------
# Codes from measured levels and currents
# ----------------------------------------------------------------------------

def levels(base=0.152, step=1.525e-3):
    return base + step * np.arange(trim.PRESET_CODES)


def test_preset_is_the_nearest_measured_level():
    # 0.152 + 105 x 1.525 mV = 0.312125 V, 106 gives 0.31365 V
    measured = levels()
    assert trim.nearest_level(measured, 0.3128) == 105
    assert trim.nearest_level(measured, 0.3129) == 106
    # the nominal table would have said code 104 for 0.3125 V and 106 for 0.3156 V
    assert trim.nearest_level(measured, 0.3125) == 105
    assert trim.nearest_level(measured, 0.3156) == 107


def test_preset_follows_the_levels_not_their_order():
    measured = levels()
    measured[30], measured[31] = measured[31], measured[30]
    assert trim.nearest_level(measured, measured[30] + 1e-4) == 30
    assert trim.nearest_level(measured, measured[31] - 1e-4) == 31


def test_preset_outside_the_measured_levels_is_refused():
    with pytest.raises(ValueError, match="outside"):
        trim.nearest_level(levels(), 0.60)
    with pytest.raises(ValueError, match="outside"):
        trim.nearest_level(levels(), 0.14)


def test_start_code_moves_toward_the_window_middle():
    measured = levels()
    # code 100 sits below 0.35 V, so the last code lies 24 above it, and code 160 24 below
    assert trim.start_code(measured, 100) == 124
    assert trim.start_code(measured, 160) == 136


def test_start_code_outside_its_span_is_refused():
    with pytest.raises(ValueError, match="mV from preset"):
        trim.start_code(levels(step=0.75e-3), 100)
    with pytest.raises(ValueError, match="mV from preset"):
        trim.start_code(levels(step=2.25e-3), 40)


def test_pump_choice_holds_the_loop_gain_in_either_order():
    # ICP KVCO / N = 46 uA x 1.5 GHz/V / 24 wants 34.5 uA at 2 GHz/V
    currents = {code: 21e-6 + 2.6e-6 * code for code in range(trim.PUMP_CODES)}
    for ordered in (dict(sorted(currents.items())), dict(sorted(currents.items(), reverse=True))):
        assert trim.pump_choice(ordered, 2.0e9, 24) == 5
        assert trim.pump_choice(ordered, 1.0e9, 24) == 18
        # a smaller division wants less current for the same gain
        assert trim.pump_choice(ordered, 2.0e9, 21.25) == 4


def test_pump_choice_among_a_few_measured_codes():
    # 2 GHz/V wants 34.5 uA: code 12 gives 33 uA and code 9 gives 37 uA
    for currents in ({9: 37e-6, 12: 33e-6, 20: 60e-6}, {20: 60e-6, 12: 33e-6, 9: 37e-6}):
        assert trim.pump_choice(currents, 2.0e9, 24) == 12
    # equally far: the lower code
    for currents in ({3: 33.5e-6, 4: 35.5e-6}, {4: 35.5e-6, 3: 33.5e-6}):
        assert trim.pump_choice(currents, 2.0e9, 24) == 3


@pytest.mark.parametrize("currents", [{}, {3: 0.0}, {3: np.nan}, {32: 40e-6}, {-1: 40e-6}, {"3": 40e-6}])
def test_pump_choice_refuses_bad_currents(currents):
    with pytest.raises(ValueError):
        trim.pump_choice(currents, 2.0e9, 24)


@pytest.mark.parametrize("measured", [levels()[:255], np.concatenate((levels()[:255], [np.nan]))])
def test_garbled_levels_are_refused(measured):
    with pytest.raises(ValueError, match="DAC levels"):
        trim.nearest_level(measured, 0.3)


def test_whole_measured_setting():
    curves = [band(11, 5.6e9), band(12, 5.82e9), band(13, 6.04e9)]
    currents = {code: 21e-6 + 2.6e-6 * code for code in range(trim.PUMP_CODES)}
    found = trim.measured_setting(curves, 6.0e9, 24, levels(), currents)
    # band 12 passes 6.0 GHz at 0.32 V with 1.5 GHz/V, which wants 46 uA (code 10 gives 47 uA)
    assert (found.band, found.preset, found.start, found.pump) == (12, 110, 134, 10)
    assert found.voltage == pytest.approx(0.32, abs=1e-12)
    assert found.preset_level == pytest.approx(0.152 + 110 * 1.525e-3)
    assert found.current == pytest.approx(47e-6)
    assert found.loop_gain == pytest.approx(47e-6 * 1.5e9 / 24)


def test_preset_codes_fill_the_bits():
    assert trim.PRESET_CODES == 2 ** trim.PRESET_BITS == 256
