# ============================================================================
# test_bias_measure.py    known-answer tests of the bias and vset measures
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from sim.bias_measure import (MeasurementError, dac_error_steps, dac_ideal, read_wrdata,
                                settle_time, worst)

CASES = Path(__file__).resolve().parent / "cases"
TAU = 50e-9


def exponential(start=0.0, rising=True, stop=2e-6, step=0.1e-9):
    time = np.arange(0, stop, step)
    decay = np.where(time < start, 1.0, np.exp(-(time - start) / TAU))
    return time, (1 - decay) if rising else decay


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_exponential_settles_after_tau_log_fifty():
    time, value = exponential()
    found = settle_time(time, value, 0.02)
    assert found == pytest.approx(TAU * np.log(50), abs=0.2e-9)


def test_settling_counts_from_the_start_given():
    time, value = exponential(start=300e-9)
    found = settle_time(time, value, 0.02, start=300e-9)
    assert found == pytest.approx(TAU * np.log(50), abs=0.2e-9)


def test_falling_step_settles_like_a_rising_one():
    time, value = exponential(rising=False)
    found = settle_time(time, value, 0.02)
    assert found == pytest.approx(TAU * np.log(50), abs=0.2e-9)


def test_tolerance_twice_as_wide_settles_earlier_by_tau_log_two():
    time, value = exponential()
    narrow = settle_time(time, value, 0.01)
    wide = settle_time(time, value, 0.02)
    assert narrow - wide == pytest.approx(TAU * np.log(2), abs=0.2e-9)


def test_window_stops_at_the_next_step():
    time, value = exponential()
    value = np.where(time >= 1e-6, 0.0, value)
    found = settle_time(time, value, 0.02, start=0.0, stop=0.999e-6)
    assert found == pytest.approx(TAU * np.log(50), abs=0.2e-9)


def test_ringing_settles_at_its_last_exit():
    time = np.arange(0, 3e-6, 0.1e-9)
    value = 1 - np.exp(-time / 200e-9) * np.cos(2 * np.pi * time / 100e-9)
    found = settle_time(time, value, 0.02)
    expected = 200e-9 * np.log(50)
    assert expected - 50e-9 < found <= expected


def test_wrong_final_value_never_settles():
    time, value = exponential()
    with pytest.raises(MeasurementError, match="never settled"):
        settle_time(time, value, 0.02, final=-1.0)


def test_entry_too_late_to_hold_fails():
    time, value = exponential(stop=200e-9)
    with pytest.raises(MeasurementError, match="held"):
        settle_time(time, value, 0.02, final=1.0, hold=100e-9)


@pytest.mark.parametrize("time, value, tolerance", [
    ([], [], 0.02),
    ([0, 1e-9], [0.0], 0.02),
    ([0, 1e-9, 1e-9], [0.0, 1.0, 1.0], 0.02),
    ([0, 1e-9, 2e-9], [0.0, np.nan, 1.0], 0.02),
    ([0, 1e-9, 2e-9], [0.0, 1.0, 1.0], 0.0),
    ([0, 1e-9, 2e-9], [0.0, 1.0, 1.0], "tight"),
    ([0, 1e-9, 2e-9], ["a", "b", "c"], 0.02),
])
def test_bad_settling_input_fails(time, value, tolerance):
    with pytest.raises(MeasurementError):
        settle_time(time, value, tolerance)


# ----------------------------------------------------------------------------
# wrdata tables
# ----------------------------------------------------------------------------

def test_two_vectors_read_back():
    time, waves = read_wrdata(CASES / "bias_wrdata_two.txt", ["iref_cp", "iref_dac"])
    assert time == pytest.approx(np.arange(6) * 1e-9)
    assert waves["iref_cp"][3] == pytest.approx(8.75e-6)
    assert np.all(waves["iref_dac"] == 2e-5)


@pytest.mark.parametrize("name", ["bias_wrdata_nan.txt", "bias_wrdata_short_row.txt",
                                  "bias_wrdata_skewed.txt", "no_such_file.txt"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name, ["iref_cp", "iref_dac"])


def test_table_with_other_vectors_fails():
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(CASES / "bias_wrdata_two.txt", ["out"])


# ----------------------------------------------------------------------------
# Preset DAC transfer
# ----------------------------------------------------------------------------

def test_dac_levels_at_typical_supply():
    assert dac_ideal(0, 0.7) == pytest.approx(0.15)
    assert dac_ideal(1, 0.7) == pytest.approx(0.1515625)
    assert dac_ideal(128, 0.7) == pytest.approx(0.35)
    assert dac_ideal(255, 0.7) == pytest.approx(0.5484375)


def test_dac_follows_the_supply():
    assert dac_ideal(255, 0.665) == pytest.approx(0.5484375 * 0.95)


def test_half_a_step_high_and_low():
    step = 0.7 / 448
    codes = [0, 255]
    high = dac_error_steps(codes, dac_ideal(np.array(codes), 0.7) + step / 2, 0.7)
    low = dac_error_steps(codes, dac_ideal(np.array(codes), 0.7) - step / 2, 0.7)
    assert high == pytest.approx([0.5, 0.5])
    assert low == pytest.approx([-0.5, -0.5])


@pytest.mark.parametrize("code", [-1, 256, 2.5])
def test_code_out_of_range_fails(code):
    with pytest.raises(MeasurementError):
        dac_ideal(code, 0.7)


def test_codes_and_levels_of_unequal_length_fail():
    with pytest.raises(MeasurementError):
        dac_error_steps([0, 128, 255], [0.15, 0.35], 0.7)


def test_missing_supply_fails():
    with pytest.raises(MeasurementError):
        dac_ideal(0, None)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.1, -0.3]) == -0.3
    assert worst([-0.3, 0.1]) == -0.3
    assert worst([0.3, -0.1]) == 0.3
    assert worst([-0.1, 0.3]) == 0.3
