# ============================================================================
# test_step_response.py    ring step response of the phase-domain loop
# ============================================================================

import math

import numpy as np
import pytest
from scipy import signal

from model import pll

R1, C1, C2, R3, C3 = 4.5e3, 160e-12, 4e-12, 10e3, 0.6e-12
ICP    = 48e-6               # A
KVCO   = 2.0e9               # Hz/V
N      = 24
PERIOD = 4e-9                # s
CYCLES = np.arange(251) * PERIOD


def second_order(damping):
    """A pure integrator with a zero, its capacitor set for the damping asked."""
    capacitance = (2 * damping / R1) ** 2 * N / (ICP * KVCO)
    return pll.Loop(ICP, KVCO, N, lambda freq: R1 + 1 / (2j * np.pi * np.asarray(freq) * capacitance)), capacitance


def second_order_area(damping, times):
    """Integral of h from 0: the step response of s / (s^2 + 2 zeta wn s + wn^2), integrated."""
    _, capacitance = second_order(damping)
    natural = math.sqrt(ICP * KVCO / (N * capacitance))
    decay = damping * natural
    if damping < 1:
        ringing = natural * math.sqrt(1 - damping ** 2)
        return np.exp(-decay * times) * np.sin(ringing * times) / ringing
    spread = natural * math.sqrt(damping ** 2 - 1)
    return np.exp(-decay * times) * np.sinh(spread * times) / spread


def design_area(times, icp=ICP):
    """Integral of h for the design's filter, from scipy's step of the rational H(s) / s."""
    admittance = np.polyadd(np.polyadd(C2 * np.polymul([R1 * C1, 1], [R3 * C3, 1]), C1 * np.array([R3 * C3, 1])),
                            C3 * np.array([R1 * C1, 1]))
    zero = np.array([R1 * C1, 1])
    denominator = np.polyadd(N * np.polymul([1, 0, 0], admittance), icp * KVCO * zero)
    _, area = signal.step(signal.lti(N * np.polymul([1, 0], admittance), denominator), T=times)
    return area


def design_loop(impedance=None, icp=ICP):
    return pll.Loop(icp, KVCO, N, impedance or (lambda freq: pll.filter_impedance(freq, R1, C1, C2, R3, C3)))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("damping", [0.5, 0.9, 1.8])
def test_second_order_loop_meets_its_closed_form(damping):
    loop, _ = second_order(damping)
    means = pll.vco_step_means(loop, CYCLES)
    expected = np.diff(second_order_area(damping, CYCLES)) / PERIOD
    assert np.max(np.abs(means - expected)) < 1e-5


def test_design_filter_meets_the_rational_step():
    means = pll.vco_step_means(design_loop(), CYCLES)
    expected = np.diff(design_area(CYCLES)) / PERIOD
    assert np.max(np.abs(means - expected)) < 1e-5
    # the whole step shows at once, and the type-II loop pulls it back below zero
    assert means[0] == pytest.approx(1.0, abs=1e-3)
    assert np.min(means) < -0.05


def test_design_filter_through_its_ac_table():
    freq = 1e3 * 10 ** (np.arange(121) / 20)
    measured = pll.MeasuredImpedance(freq, pll.filter_impedance(freq, R1, C1, C2, R3, C3))
    means = pll.vco_step_means(design_loop(measured), CYCLES)
    assert np.max(np.abs(means - np.diff(design_area(CYCLES)) / PERIOD)) < 1e-3


def test_doubled_current_is_seen():
    means = pll.vco_step_means(design_loop(icp=2 * ICP), CYCLES)
    assert np.max(np.abs(means - np.diff(design_area(CYCLES)) / PERIOD)) > 0.05
    assert np.max(np.abs(means - np.diff(design_area(CYCLES, 2 * ICP)) / PERIOD)) < 1e-5


def test_cycles_away_from_the_step_read_the_same_response():
    full = pll.vco_step_means(design_loop(), CYCLES)
    later = pll.vco_step_means(design_loop(), CYCLES[40:90])
    assert later == pytest.approx(full[40:89], abs=1e-9)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("boundaries, named", [
    ([0.0], "two or more"),
    ([0.0, 8e-9, 4e-9], "two or more rising"),
    ([-4e-9, 0.0], "from 0 on"),
    ([0.0, float("nan")], "NaN"),
])
def test_bad_boundaries_are_refused(boundaries, named):
    with pytest.raises(ValueError, match=named):
        pll.vco_step_means(design_loop(), boundaries)


@pytest.mark.parametrize("low, high", [(1e6, 1e9), (1e3, 3e6)])
def test_grid_short_of_the_loop_is_refused(low, high):
    with pytest.raises(ValueError, match="whole transition"):
        pll.vco_step_means(design_loop(), CYCLES, low=low, high=high)


def test_table_read_to_its_ends():
    freq = 2e3 * 10 ** (np.arange(117) / 20)
    measured = pll.MeasuredImpedance(freq, pll.filter_impedance(freq, R1, C1, C2, R3, C3))
    means = pll.vco_step_means(design_loop(measured), CYCLES, low=freq[0], high=freq[-1])
    assert np.max(np.abs(means - np.diff(design_area(CYCLES)) / PERIOD)) < 1e-3


@pytest.mark.parametrize("end", [1e-4, 0.05, 0.0999, 0.1001, 3.0, 40.0])
def test_piece_integrals_meet_quadrature(end):
    from scipy.integrate import quad
    cin = quad(lambda x: 2 * math.sin(x / 2) ** 2 / x, 0, end, limit=200)[0]
    ramp = quad(lambda x: 2 * math.sin(x / 2) ** 2 / x ** 2, 0, end, limit=200)[0]
    assert float(pll._cin(end)) == pytest.approx(cin, rel=1e-9)
    assert float(pll._ramp(end)) == pytest.approx(ramp, rel=1e-9)
