# ============================================================================
# test_dac.py    known-answer tests of the preset DAC measures
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from sim import dac
from sim.dac import DacError

CASES = Path(__file__).resolve().parent / "cases"
TAU = 20e-9
STEP = 50e-3


def exponential(tau=TAU, start=1e-9, stop=400e-9, rising=True, height=STEP, base=0.3):
    time = np.arange(0, stop + 0.05e-9, 0.1e-9)
    shape = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    return time, base + (height if rising else -height) * shape


def settled(tau=TAU):
    """Settling of an exponential to 1 mV of its final value."""
    return tau * np.log(STEP / 1e-3)


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

def test_exponential_settles_after_tau_log_fifty():
    time, signal = exponential()
    found = dac.settling_time(time, {"vctrl": signal}, 1e-3, 1e-9, 100e-9)
    assert found == pytest.approx(settled(), abs=0.2e-9)


def test_falling_step_settles_like_a_rising_one():
    time, signal = exponential(rising=False)
    found = dac.settling_time(time, {"vctrl": signal}, 1e-3, 1e-9, 100e-9)
    assert found == pytest.approx(settled(), abs=0.2e-9)


def test_time_counts_from_the_start_given():
    time, signal = exponential(start=21e-9)
    found = dac.settling_time(time, {"vctrl": signal}, 1e-3, 21e-9, 100e-9)
    assert found == pytest.approx(settled(), abs=0.2e-9)


def test_band_twice_as_wide_settles_earlier_by_tau_log_two():
    time, signal = exponential()
    narrow = dac.settling_time(time, {"vctrl": signal}, 1e-3, 1e-9, 100e-9)
    wide = dac.settling_time(time, {"vctrl": signal}, 2e-3, 1e-9, 100e-9)
    assert narrow - wide == pytest.approx(TAU * np.log(2), abs=0.2e-9)


@pytest.mark.parametrize("slower", ["vctrl", "zero"])
def test_slower_of_two_signals_sets_the_time(slower):
    time, fast = exponential(tau=10e-9)
    _, slow = exponential(tau=30e-9)
    signals = {name: slow if name == slower else fast for name in ("vctrl", "zero")}
    found = dac.settling_time(time, signals, 1e-3, 1e-9, 100e-9)
    assert found == pytest.approx(settled(30e-9), abs=0.2e-9)


def test_ringing_settles_at_its_last_exit():
    time = np.arange(0, 400.05e-9, 0.1e-9)
    signal = 0.35 + np.where(time < 1e-9, -STEP, -STEP * np.exp(-(time - 1e-9) / TAU)
                             * np.cos(2 * np.pi * (time - 1e-9) / 40e-9))
    found = dac.settling_time(time, {"vctrl": signal}, 1e-3, 1e-9, 100e-9)
    outside = np.flatnonzero(np.abs(signal - signal[-1]) > 1e-3)
    assert found == pytest.approx(time[outside[-1] + 1] - 1e-9, abs=1e-12)
    assert settled() - 20e-9 < found <= settled()


def test_step_too_slow_for_the_record_raises():
    time, signal = exponential(tau=80e-9)
    with pytest.raises(DacError, match="never settled"):
        dac.settling_time(time, {"vctrl": signal}, 1e-3, 1e-9, 100e-9)


def test_ramp_that_never_stops_raises():
    time = np.arange(0, 400.05e-9, 0.1e-9)
    with pytest.raises(DacError, match="never settled"):
        dac.settling_time(time, {"zero": 0.3 + 1e5 * time}, 1e-3, 1e-9, 100e-9)


def test_one_unsettled_signal_of_two_raises():
    time, good = exponential()
    _, slow = exponential(tau=80e-9)
    with pytest.raises(DacError, match="zero never settled"):
        dac.settling_time(time, {"vctrl": good, "zero": slow}, 1e-3, 1e-9, 100e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards", "none", "start"])
def test_garbled_record_raises(garble):
    time, signal = exponential()
    start = 1e-9
    if garble == "nan":
        signal[500] = np.nan
    elif garble == "short":
        signal = signal[:-1]
    elif garble == "backwards":
        time[100], time[101] = time[101], time[100]
    elif garble == "start":
        start = 500e-9
    signals = {} if garble == "none" else {"vctrl": signal}
    with pytest.raises(DacError):
        dac.settling_time(time, signals, 1e-3, start, 100e-9)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def printed(levels, balance=None):
    balance = np.zeros(len(levels)) if balance is None else balance
    return "\n".join(f"level{code} = {level:.10e}\nbalance{code} = {offset:.10e}"
                     for code, (level, offset) in enumerate(zip(levels, balance)))


def test_levels_of_a_typical_run_are_read_in_code_order():
    levels = dac.parse_levels((CASES / "dac_levels_typical.log").read_text())
    assert levels.shape == (64,)
    assert levels[0] == pytest.approx(0.15296015998, abs=1e-11)
    assert levels[63] == pytest.approx(0.54244550462, abs=1e-11)
    assert np.all(np.diff(levels) > 6e-3)


def test_levels_keep_their_code_whatever_the_print_order():
    levels = 0.15 + 6.25e-3 * np.arange(64)
    lines = printed(levels).splitlines()
    found = dac.parse_levels("\n".join(reversed(lines)))
    np.testing.assert_allclose(found, levels, rtol=0, atol=1e-11)


def test_missing_level_raises():
    text = printed(0.15 + 6.25e-3 * np.arange(64)).replace("level17 = ", "levl17 = ")
    with pytest.raises(DacError, match="17"):
        dac.parse_levels(text)


def test_garbled_level_raises():
    text = printed(0.15 + 6.25e-3 * np.arange(64)).replace("level40 = 4.0000000000e-01",
                                                           "level40 = 4.00000.0000e-01")
    with pytest.raises(DacError, match="4.00000.0000e-01"):
        dac.parse_levels(text)


@pytest.mark.parametrize("offset", [4.3e-3, -4.3e-3])
def test_unbalanced_op_amp_marks_the_level_unsolved(offset):
    balance = np.full(64, 0.5e-3)
    balance[59] = offset
    with pytest.raises(DacError, match="code 59"):
        dac.parse_levels(printed(0.15 + 6.25e-3 * np.arange(64), balance))


def test_empty_log_raises():
    with pytest.raises(DacError):
        dac.parse_levels("")


# ----------------------------------------------------------------------------
# Code drivers
# ----------------------------------------------------------------------------

def test_driver_inputs_carry_the_complement_of_each_bit():
    # code 37 = 100101: bits 0, 2 and 5 high, so their inverter inputs are low
    assert dac.gate_levels(37) == ["0", "{vdd}", "0", "{vdd}", "{vdd}", "0"]


def test_step_moves_only_the_bits_that_change():
    waves = dac.step_waves(31, 32, at=1e-9)
    assert all(wave.startswith("pwl(0 0 ") for wave in waves[:5])
    assert waves[5].startswith("pwl(0 {vdd} ")
    assert waves[5].endswith(" 0)")
    assert dac.step_waves(8, 16, at=1e-9)[0] == "{vdd}"


@pytest.mark.parametrize("code", [-1, 64, 1.5, True, "3"])
def test_code_outside_the_dac_raises(code):
    with pytest.raises(DacError):
        dac.gate_levels(code)


def test_operating_point_without_the_filter_nodes_raises():
    with pytest.raises(DacError, match="xlpf.zero"):
        dac.state_lines({"vdd": 0.7, "vset_out": 0.3, "vctrl": 0.3})


def test_operating_point_becomes_a_full_ic():
    lines = dac.state_lines({"vset_out": 0.3, "vctrl": 0.31, "xlpf.zero": 0.32}).splitlines()
    assert lines == [".ic v(vset_out)=0.3", ".ic v(vctrl)=0.31", ".ic v(xlpf.zero)=0.32"]


# ----------------------------------------------------------------------------
# Release wait
# ----------------------------------------------------------------------------

def test_study_takes_both_ends_and_the_middle_of_the_window():
    levels = 0.15 + 6.25e-3 * np.arange(64)
    assert dac.study_steps(levels) == [(8, 16), (16, 8), (28, 36), (36, 28), (48, 56), (56, 48)]


def test_study_follows_the_measured_levels():
    levels = 0.66 * (24 + np.arange(64)) / 112
    pairs = dac.study_steps(levels)
    assert pairs[0] == (10, 18)
    assert pairs[-2] == (52, 60)
    assert all(abs(start - end) == 8 for start, end in pairs)


@pytest.mark.parametrize("garble", ["short", "falling", "nan", "narrow"])
def test_study_refuses_levels_it_cannot_use(garble):
    levels = 0.15 + 6.25e-3 * np.arange(64)
    if garble == "short":
        levels = levels[:63]
    elif garble == "falling":
        levels[30], levels[31] = levels[31], levels[30]
    elif garble == "nan":
        levels[3] = np.nan
    elif garble == "narrow":
        levels = 0.15 + 1e-3 * np.arange(64)
    with pytest.raises(DacError):
        dac.study_steps(levels)


@pytest.mark.parametrize("times", [[119.355e-9, 80e-9], [80e-9, 119.355e-9]])
def test_wait_takes_the_worst_with_a_quarter_in_whole_periods(times):
    assert dac.release_wait(times) == pytest.approx(152e-9)


def test_wait_on_a_whole_period_is_not_rounded_up():
    assert dac.release_wait([96e-9]) == pytest.approx(120e-9)


@pytest.mark.parametrize("times", [[], [np.nan], [-1e-9], [[1e-9]]])
def test_wait_refuses_garbled_times(times):
    with pytest.raises(DacError):
        dac.release_wait(times)
