# ============================================================================
# test_charge.py    pump mismatch, charge and dead-zone measurements
# ============================================================================

import numpy as np
import pytest

from sim.charge import (MeasurementError, cycle_charge, effective_currents, gain_near_zero_pct,
                        local_slope, mean_plus_3sigma, mismatch_pct, net_mismatch_pct, pulse_widths,
                        side_gains, side_mismatch, slope, worst)
from model import pll

ICP = 45e-6


# ----------------------------------------------------------------------------
# Synthetic pump
# ----------------------------------------------------------------------------

def pump_current(phase, icp=ICP, overlap=40e-12, dead=0.0, step=0.5e-12, sign=1):
    """One reference cycle of pump current with ref at 0 and fb at phase:
    up runs from ref and down from fb, both until overlap after the later
    edge. A dead zone d drops the net part of any error shorter than d."""
    time = np.arange(-1e-9, 3e-9, step)
    end = max(phase, 0.0) + overlap
    up = (time >= 0.0) & (time < end)
    down = (time >= phase) & (time < end)
    if abs(phase) < dead:
        up = down = (time >= max(phase, 0.0)) & (time < end)
    return time, sign * icp * (up.astype(float) - down.astype(float))


def sweep(phases, **options):
    charges = []
    for phase in phases:
        time, current = pump_current(phase, **options)
        charges.append(cycle_charge(time, current, time[0], time[-1]))
    return np.array(charges)


PHASES = np.array([-50, -30, -10, -5, -2, 0, 2, 5, 10, 30, 50]) * 1e-12


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_mismatch_known_values():
    assert mismatch_pct([101e-6], [99e-6])[0] == pytest.approx(2.0)
    assert mismatch_pct([99e-6], [101e-6])[0] == pytest.approx(-2.0)


def test_net_mismatch():
    assert net_mismatch_pct([0.9e-6, -0.45e-6], ICP) == pytest.approx([2.0, -1.0])


def test_worst_keeps_sign_either_order():
    assert worst([0.5, -1.5, 1.0]) == -1.5
    assert worst([-0.5, 1.5, -1.0]) == 1.5


def test_mean_plus_3sigma():
    samples = np.array([1.0, -1.0, 1.0, -1.0])
    assert mean_plus_3sigma(samples) == pytest.approx(3 * np.std(samples, ddof=1))
    assert mean_plus_3sigma(samples + 2) == pytest.approx(2 + 3 * np.std(samples, ddof=1))
    assert mean_plus_3sigma(samples - 2) == pytest.approx(2 + 3 * np.std(samples, ddof=1))


def test_mismatch_rejects_bad_input():
    with pytest.raises(MeasurementError):
        mismatch_pct([1e-6, 2e-6], [1e-6])
    with pytest.raises(MeasurementError):
        mismatch_pct([1e-6], [-1e-6])
    with pytest.raises(MeasurementError):
        mismatch_pct([np.nan], [1e-6])
    with pytest.raises(MeasurementError):
        mismatch_pct(["garbled"], [1e-6])
    with pytest.raises(MeasurementError):
        net_mismatch_pct([1e-7], 0)
    with pytest.raises(MeasurementError):
        mean_plus_3sigma([1.0])
    with pytest.raises(MeasurementError):
        worst([])


# ----------------------------------------------------------------------------
# Charge and dead zone
# ----------------------------------------------------------------------------

def test_charge_of_a_known_pulse():
    time, current = pump_current(20e-12)
    assert cycle_charge(time, current, time[0], time[-1]) == pytest.approx(ICP * 20e-12, rel=0.03, abs=0)
    time, current = pump_current(-20e-12)
    assert cycle_charge(time, current, time[0], time[-1]) == pytest.approx(-ICP * 20e-12, rel=0.03, abs=0)


def test_charge_window_interpolates_ends():
    time = np.array([0.0, 1.0, 2.0])
    current = np.array([1.0, 1.0, 1.0])
    assert cycle_charge(time, current, 0.25, 1.5) == pytest.approx(1.25)


def test_slope_is_the_pump_current():
    assert slope(PHASES, sweep(PHASES)) == pytest.approx(ICP, rel=0.03)
    assert slope(PHASES, sweep(PHASES, icp=2 * ICP)) == pytest.approx(2 * ICP, rel=0.03)


def test_no_dead_zone_reads_100():
    assert gain_near_zero_pct(PHASES, sweep(PHASES)) == pytest.approx(100, abs=5)


def test_dead_zone_reads_low():
    ratio = gain_near_zero_pct(PHASES, sweep(PHASES, dead=6e-12))
    assert ratio < 20


def test_swapped_sign_raises():
    with pytest.raises(MeasurementError):
        gain_near_zero_pct(PHASES, sweep(PHASES, sign=-1))


def test_dead_zone_rejects_bad_input():
    with pytest.raises(MeasurementError):
        gain_near_zero_pct(PHASES[:3], sweep(PHASES[:3]))
    with pytest.raises(MeasurementError):
        gain_near_zero_pct(PHASES, sweep(PHASES)[:-1])
    with pytest.raises(MeasurementError):
        gain_near_zero_pct(np.array([-5e-12, 5e-12]), np.array([-1e-16, 1e-16]))
    with pytest.raises(MeasurementError):
        cycle_charge([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    with pytest.raises(MeasurementError):
        cycle_charge([0.0, 0.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)


# ----------------------------------------------------------------------------
# Pulses
# ----------------------------------------------------------------------------

def test_pulse_widths():
    time = np.arange(0, 1e-9, 1e-12)
    signal = np.where(((time >= 100e-12) & (time < 145e-12)) | ((time >= 500e-12) & (time < 590e-12)), 0.7, 0.0)
    assert pulse_widths(time, signal, 0.35) == pytest.approx([45e-12, 90e-12], abs=1.5e-12)


def test_pulse_widths_rejects_short_record():
    with pytest.raises(MeasurementError):
        pulse_widths([0.0], [0.0], 0.35)


# ----------------------------------------------------------------------------
# Charge law figures
# ----------------------------------------------------------------------------

LAW_ERRORS = np.array([-500, -300, -100, -60, -40, -20, 0, 20, 40, 60, 100, 300, 500]) * 1e-12
SPAN = 40e-12


def bent_law(errors=LAW_ERRORS, up=1.1 * ICP, down=0.9 * ICP):
    """Charge of a pump whose late side gains `up` and early side `down`."""
    return np.where(errors >= 0, up * errors, down * errors)


def test_local_slope_reads_the_middle_only():
    charges = bent_law() + 3e-6 * np.where(np.abs(LAW_ERRORS) > SPAN, LAW_ERRORS, 0)
    assert local_slope(LAW_ERRORS, charges, SPAN) == pytest.approx(
        slope(LAW_ERRORS[2:11][1:-1], bent_law()[2:11][1:-1]), rel=1e-12)


def test_side_gains_and_mismatch_known():
    up, down = side_gains(LAW_ERRORS, bent_law(), SPAN)
    assert (up, down) == (pytest.approx(1.1 * ICP), pytest.approx(0.9 * ICP))
    assert side_mismatch(LAW_ERRORS, bent_law(), SPAN) == pytest.approx(0.2)
    assert side_mismatch(LAW_ERRORS, bent_law(up=0.9 * ICP, down=1.1 * ICP), SPAN) == pytest.approx(-0.2)


def test_side_mismatch_sign_matches_the_spur_law():
    """The mismatch read from a law, put back into the model's law, gives the law again."""
    mismatch = side_mismatch(LAW_ERRORS, bent_law(), SPAN)
    rebuilt = pll.pump_charge(LAW_ERRORS, ICP, mismatch)
    assert np.allclose(rebuilt, bent_law(), rtol=1e-9, atol=1e-24)


def test_law_figures_refuse_bad_input():
    with pytest.raises(MeasurementError):
        local_slope(LAW_ERRORS, bent_law(), 10e-12)
    with pytest.raises(MeasurementError):
        side_mismatch(LAW_ERRORS[:7], bent_law()[:7], SPAN)
    with pytest.raises(MeasurementError):
        side_mismatch(LAW_ERRORS, -bent_law(), SPAN)
    with pytest.raises(MeasurementError):
        local_slope(LAW_ERRORS, bent_law()[:-1], SPAN)
    with pytest.raises(MeasurementError):
        local_slope(LAW_ERRORS, np.where(LAW_ERRORS == 0, np.nan, bent_law()), SPAN)


def test_effective_currents_scale_by_the_law():
    pumps = {0: (20e-6, 22e-6), 10: (40e-6, 42e-6), 31: (100e-6, 98e-6)}
    currents, gain = effective_currents(pumps, 45.1e-6, 10)
    assert gain == pytest.approx(1.1)
    assert currents == {0: pytest.approx(23.1e-6), 10: pytest.approx(45.1e-6), 31: pytest.approx(108.9e-6)}


def test_effective_currents_refuse_bad_input():
    pumps = {0: (20e-6, 22e-6), 10: (40e-6, 42e-6)}
    for bad in ((pumps, 45e-6, 5), (pumps, -45e-6, 10), (pumps, float("nan"), 10),
                ({0: (20e-6, -22e-6), 10: (40e-6, 42e-6)}, 45e-6, 10)):
        with pytest.raises(MeasurementError):
            effective_currents(*bad)
