# ============================================================================
# channel.py    channel words, division ratio and counter word
# ============================================================================

import numbers

F_REF = 250e6

INTEGER_RANGE  = range(0, 5)
FRACTION_RANGE = range(0, 64)
MODULATOR_RANGE = range(-1, 3)
COUNTER_RANGE  = range(0, 8)


def _whole(value, name, allowed):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, got {value!r}")
    if value not in allowed:
        raise ValueError(f"{name} = {value} is outside {allowed.start} to {allowed.stop - 1}")
    return int(value)


def check(integer, fraction):
    """The channel (I, F) as plain integers, or a ValueError naming the bad one."""
    return _whole(integer, "I", INTEGER_RANGE), _whole(fraction, "F", FRACTION_RANGE)


def division(integer, fraction):
    """Mean ring cycles per reference cycle, N = 2 (9 + I + F/64)."""
    integer, fraction = check(integer, fraction)
    return 2 * (9 + integer + fraction / 64)


def output_frequency(integer, fraction, f_ref=F_REF):
    return division(integer, fraction) * f_ref


def prescaler_count(integer, step):
    """Prescaler input cycles in one divider period, P = 9 + I + c."""
    integer = _whole(integer, "I", INTEGER_RANGE)
    step = _whole(step, "modulator output c", MODULATOR_RANGE)
    return 9 + integer + step


def counter_word(integer, step):
    """The counter's k = P - 8 = 1 + I + c."""
    word = prescaler_count(integer, step) - 8
    return _whole(word, "k", COUNTER_RANGE)
