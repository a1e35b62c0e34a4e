# ============================================================================
# test_charge.py    pump mismatch, charge and dead-zone measurements
# ============================================================================

import numpy as np
import pytest

from sim.charge import (MeasurementError, cycle_charge, gain_near_zero_pct, mean_plus_3sigma,
                          mismatch_pct, net_mismatch_pct, pulse_widths, slope, worst)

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
