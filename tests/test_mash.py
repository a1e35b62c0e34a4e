# ============================================================================
# test_mash.py    modulator testbench and RTL sequence tool
# ============================================================================

import subprocess
import sys

import numpy as np
import pytest

from model import mash


def test_verilator_bench_passes():
    done = subprocess.run(["make", "-C", str(mash.RTL), "test"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "failures = 0" in done.stdout


def test_zero_fraction_sums_to_zero():
    steps = mash.sequence(1, 0, mash.DITHER_PERIOD)
    assert abs(steps.sum()) <= 1
    assert np.any(steps != 0)


def test_steps_stay_in_range():
    for integer, fraction in [(0, 1), (1, 40), (4, 63)]:
        steps = mash.sequence(integer, fraction, 8192)
        assert steps.min() >= -1 and steps.max() <= 2


def test_fractional_mean():
    steps = mash.sequence(1, 40, 2 * mash.DITHER_PERIOD)
    assert abs(steps.sum() - len(steps) * 40 / 64) <= 1


def test_dither_breaks_short_period():
    steps = mash.sequence(1, 22, 4096)
    assert np.any(steps[128:] != steps[:-128])


def test_integer_mode_holds_zero():
    assert not np.any(mash.sequence(3, 22, 256, fractional=False))


@pytest.mark.parametrize("integer, fraction, name", [(5, 40, "I = 5"), (1, 64, "F = 64"),
                                                     (-1, 0, "I = -1")])
def test_bad_channel_refused(integer, fraction, name):
    with pytest.raises(ValueError, match=name):
        mash.sequence(integer, fraction, 16)


def test_bad_channel_refused_on_command_line():
    done = subprocess.run([sys.executable, "-m", "model.mash_sequence", "--I", "5", "--F", "40",
                           "--cycles", "700"], capture_output=True, text=True, cwd=mash.ROOT)
    assert done.returncode == 2
    assert "I = 5 is outside 0 to 4" in done.stderr
    assert done.stdout == ""


def test_command_line_sequence():
    done = subprocess.run([sys.executable, "-m", "model.mash_sequence", "--I", "1", "--F", "40",
                           "--cycles", "700"], capture_output=True, text=True, cwd=mash.ROOT)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    values = [int(value) for line in lines[:-1] for value in line.split()]
    assert len(values) == 700
    assert values == list(mash.sequence(1, 40, 700))
    assert lines[-1].startswith("mean_c = ")
