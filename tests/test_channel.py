# ============================================================================
# test_channel.py    channel words, division ratio and counter word
# ============================================================================

import pytest

from model import channel


def test_integer_channel():
    assert channel.division(3, 0) == 24
    assert channel.output_frequency(3, 0) == pytest.approx(6.0e9)


def test_fractional_channel():
    assert channel.division(1, 40) == pytest.approx(21.25)
    assert channel.output_frequency(1, 40) == pytest.approx(5.3125e9)


def test_range_ends():
    assert channel.output_frequency(0, 0) == pytest.approx(4.5e9)
    assert channel.output_frequency(4, 63) == pytest.approx(6.9921875e9)
    assert channel.output_frequency(2, 1) - channel.output_frequency(2, 0) == pytest.approx(7.8125e6)


def test_counter_word():
    assert channel.counter_word(3, 0) == 4
    assert channel.prescaler_count(3, 0) == 12
    assert channel.counter_word(1, -1) == 1
    assert channel.counter_word(1, 2) == 4
    assert channel.counter_word(0, -1) == 0
    assert channel.counter_word(4, 2) == 7


@pytest.mark.parametrize("integer, fraction, named", [
    (5, 0, "I = 5"), (-1, 0, "I = -1"), (0, 64, "F = 64"), (2, -1, "F = -1"),
    (1.5, 0, "I must be"), (3, 2.0, "F must be"), (True, 0, "I must be"), ("3", 0, "I must be"),
    (None, 0, "I must be"),
])
def test_bad_channel_is_refused(integer, fraction, named):
    with pytest.raises(ValueError, match=named):
        channel.division(integer, fraction)
    with pytest.raises(ValueError, match=named):
        channel.output_frequency(integer, fraction)


@pytest.mark.parametrize("step", [-2, 3, 0.5])
def test_bad_modulator_output_is_refused(step):
    with pytest.raises(ValueError, match="modulator output"):
        channel.counter_word(2, step)
