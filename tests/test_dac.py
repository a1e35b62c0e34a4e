# ============================================================================
# test_dac.py    known-answer tests of the preset DAC measures
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from sim import dac
from sim.dac import DacError
from sim.spice import Corner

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

def ramp(base=0.15, step=1.5625e-3):
    return base + step * np.arange(dac.CODES)


def printed(levels, balance=None):
    balance = np.zeros(len(levels)) if balance is None else balance
    return "\n".join(f"level{code} = {level:.10e}\nbalance{code} = {offset:.10e}"
                     for code, (level, offset) in enumerate(zip(levels, balance)))


def test_levels_of_a_typical_run_are_read_in_code_order():
    levels = dac.parse_levels((CASES / "dac_levels_typical.log").read_text())
    assert levels.shape == (256,)
    assert levels[0] == pytest.approx(0.15258576114, abs=1e-11)
    assert levels[127] == pytest.approx(0.34893647086, abs=1e-11)
    assert levels[128] == pytest.approx(0.35037131827, abs=1e-11)
    assert levels[255] == pytest.approx(0.54666110829, abs=1e-11)
    assert np.all((np.diff(levels) > 1.3e-3) & (np.diff(levels) < 1.7e-3))


def test_levels_keep_their_code_whatever_the_print_order():
    levels = ramp()
    lines = printed(levels).splitlines()
    found = dac.parse_levels("\n".join(reversed(lines)))
    np.testing.assert_allclose(found, levels, rtol=0, atol=1e-11)


def test_missing_level_raises():
    text = printed(ramp()).replace("level170 = ", "levl170 = ")
    with pytest.raises(DacError, match="170"):
        dac.parse_levels(text)


def test_log_of_sixty_four_codes_raises():
    with pytest.raises(DacError, match=r"\[64, 65, "):
        dac.parse_levels(printed(ramp()[:64]))


def test_garbled_level_raises():
    text = printed(ramp()).replace("level160 = 4.0000000000e-01", "level160 = 4.00000.0000e-01")
    with pytest.raises(DacError, match="4.00000.0000e-01"):
        dac.parse_levels(text)


@pytest.mark.parametrize("offset", [4.3e-3, -4.3e-3])
def test_unbalanced_op_amp_marks_the_level_unsolved(offset):
    balance = np.full(256, 0.5e-3)
    balance[219] = offset
    with pytest.raises(DacError, match="code 219"):
        dac.parse_levels(printed(ramp(), balance))


def test_empty_log_raises():
    with pytest.raises(DacError):
        dac.parse_levels("")


# ----------------------------------------------------------------------------
# Code drivers and decks
# ----------------------------------------------------------------------------

def corner(tmp_path):
    return Corner("typical", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_driver_inputs_carry_the_complement_of_each_bit():
    # code 166 = 10100110: bits 1, 2, 5 and 7 high, so their inverter inputs are low
    assert dac.gate_levels(166) == ["{vdd}", "0", "0", "{vdd}", "{vdd}", "0", "{vdd}", "0"]
    assert dac.gate_levels(0) == ["{vdd}"] * 8
    assert dac.gate_levels(255) == ["0"] * 8


def test_dac_pins_run_from_the_top_bit(tmp_path):
    text = dac.body(corner(tmp_path), dac.gate_levels(128))
    assert re.search(r"(?m)^Xvset vdd_dac 0 code7 code6 code5 code4 code3 code2 code1 code0 "
                     r"iref_dac vset_out vset$", text)
    assert re.search(r"(?m)^Vcode7 code7_in 0 0$", text)
    assert re.search(r"(?m)^Vcode6 code6_in 0 \{vdd\}$", text)
    assert re.search(r"(?m)^Xcode7 code7_in code7 vdd_bench 0 dac_driver$", text)


def test_levels_deck_sets_every_bit_of_a_code(tmp_path):
    lines = dac.levels_deck(corner(tmp_path)).splitlines()
    at = lines.index("let level130 = v(vset_out)")
    # code 130 = 10000010: bits 1 and 7 high
    assert lines[at - 9:at] == [f"alter vcode{bit} dc={0 if bit in (1, 7) else 0.7:g}" for bit in range(8)] + ["op"]
    assert sum(line.startswith("let level") for line in lines) == 256
    supply = lines.index("let dac_supply = -i(vdac)")
    assert lines[supply - 1] == "print level128 balance128"


def test_step_moves_only_the_bits_that_change():
    waves = dac.step_waves(127, 128, at=1e-9)
    assert all(wave.startswith("pwl(0 0 ") and wave.endswith(" {vdd})") for wave in waves[:7])
    assert waves[7].startswith("pwl(0 {vdd} ") and waves[7].endswith(" 0)")
    waves = dac.step_waves(32, 64, at=1e-9)
    assert waves[:5] == ["{vdd}"] * 5 and waves[7] == "{vdd}"
    assert waves[5] == "pwl(0 0 1.000000e-09 0 1.020000e-09 {vdd})"
    assert waves[6] == "pwl(0 {vdd} 1.000000e-09 {vdd} 1.020000e-09 0)"


@pytest.mark.parametrize("code", [-1, 256, 1.5, True, "3"])
def test_code_outside_the_dac_raises(code):
    with pytest.raises(DacError, match=re.escape(f"got {code!r}")):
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

def test_study_and_trim_steps_move_50_and_100_millivolts():
    assert dac.STUDY_STEP * 0.7 / 448 == pytest.approx(0.05)
    assert dac.TRIM_STEP * 0.7 / 448 == pytest.approx(0.1)


def test_study_takes_both_ends_and_the_middle_of_the_window():
    # half a step off the window's edges: codes 32 to 223 inside, 127 nearest 0.35 V
    levels = ramp(base=0.1508)
    assert dac.study_steps(levels) == [(32, 64), (64, 32), (111, 143), (143, 111), (191, 223), (223, 191)]


def test_trim_move_is_studied_at_the_same_places():
    levels = ramp(base=0.1508)
    assert dac.study_steps(levels, step=dac.TRIM_STEP) == [(32, 96), (96, 32), (95, 159), (159, 95),
                                                           (159, 223), (223, 159)]


def test_study_follows_the_measured_levels():
    levels = 0.66 * (96 + np.arange(256)) / 448
    pairs = dac.study_steps(levels)
    assert pairs[0] == (40, 72)
    assert pairs[-2] == (211, 243)
    assert all(abs(start - end) == 32 for start, end in pairs)


@pytest.mark.parametrize("garble", ["short", "falling", "nan", "narrow"])
def test_study_refuses_levels_it_cannot_use(garble):
    levels = ramp()
    if garble == "short":
        levels = levels[:255]
    elif garble == "falling":
        levels[130], levels[131] = levels[131], levels[130]
    elif garble == "nan":
        levels[3] = np.nan
    elif garble == "narrow":
        levels = ramp(step=0.2e-3)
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
