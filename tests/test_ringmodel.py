# ============================================================================
# test_ringmodel.py    behavioural ring fit and divider counts
# ============================================================================

import re

import numpy as np
import pytest

from model import ringmodel
from model.trim import TuningCurve

VOLTS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)


def test_ring_runs_through_the_measured_points():
    volts = np.array(VOLTS)
    hertz = 5.5e9 + 1.8e9 * volts - 0.9e9 * volts ** 2
    fit = ringmodel.fit_ring(TuningCurve(12, volts, hertz))
    assert [fit.frequency(v) for v in volts] == pytest.approx(list(hertz), rel=1e-12)
    # carried on by the end slopes
    assert fit.frequency(0.15) == pytest.approx(hertz[0] - (hertz[1] - hertz[0]), rel=1e-12)
    assert fit.frequency(0.55) == pytest.approx(hertz[-1] + (hertz[-1] - hertz[-2]), rel=1e-12)


def test_too_few_points_are_refused():
    with pytest.raises(ValueError, match="too few"):
        ringmodel.fit_ring(TuningCurve(3, (0.2, 0.3), (5e9, 5.1e9)))


def test_cumulative_counts():
    assert list(ringmodel.cumulative_counts([24, 24, 24])) == [0, 24, 48, 72]
    assert list(ringmodel.cumulative_counts([20, 22, 20, 24])) == [0, 20, 42, 62, 86]
    with pytest.raises(ValueError):
        ringmodel.cumulative_counts([])
    with pytest.raises(ValueError):
        ringmodel.cumulative_counts([24, 0])


def test_subcircuit_holds_the_counts_and_timing():
    fit = ringmodel.fit_ring(TuningCurve(12, VOLTS, 5.7e9 + 1.5e9 * (np.array(VOLTS) - 0.2)))
    divider = ringmodel.DividerFit(34e-12, 18e-12, "test")
    text = ringmodel.subcircuit("ringdiv", fit, divider, 6e9, 41e-9, [20, 22, 20])
    assert text.startswith(".subckt ringdiv vctrl div vss")
    curve = re.search(r"(?m)^Bfreq freq vss V = pwl\(v\(vctrl\), (.*)\)$", text).group(1)
    assert [float(value) for value in curve.split(",")][:4] == [0.1, 5.55, 0.2, 5.7]
    table = re.search(r"(?m)^Bphase p vss V = pwl\(\{f0\} \* \(1e9 \* \(time - \{tstart\}\) - \{td\}\) "
                      r"\+ v\(dx\), (.*)\)$", text).group(1)
    assert [float(value) for value in table.split(",")] == [-20, 0.75, 14.5, 0.75, 25.5, 1.25, 37, 1.75, 47, 2.25,
                                                             57, 2.75, 67, 3.25, 82, 4]
    # the edge is computed from time and dx, never through the monitor nodes
    edge = re.search(r"(?m)^Bdiv vss div I = (.*)$", text).group(1)
    assert "v(p)" not in edge and "v(x)" not in edge and "v(freq)" not in edge
    assert f"v(dx), {table})" in edge
    assert "v(freq)" not in re.search(r"(?m)^Bdev .*$", text).group(0)
    assert "td=0.034" in text and "tstart=4.1e-08" in text and "f0=6 " in text
    # 18 ps 10-90% at 250 MHz
    sharp = float(re.search(r"sharp=(\S+)", text).group(1))
    assert 0.3497 / sharp / 250e6 == pytest.approx(18e-12, rel=1e-3)


def test_phase_bends_only_where_div_is_flat():
    divisions = [22, 20, 22, 16, 30, 24, 20]
    knots = ringmodel.phase_knots(divisions)
    counts = ringmodel.cumulative_counts(divisions)
    ring, phase = np.array(knots).T
    assert np.all(np.diff(ring) > 0)

    # every edge on a straight run of a quarter period each side
    for k, edge in enumerate(counts[1:], start=1):
        period = (divisions + [divisions[-1]])[k]
        around = edge + np.array([-0.25, 0.0, 0.25]) * period
        assert np.interp(around, ring, phase) == pytest.approx([k - 0.25, k, k + 0.25], abs=1e-12)
        assert not np.any(np.isclose(ring, edge))

    # knots past the hold sit at the extremes of div
    assert np.all(np.isclose((phase[1:-1] - 0.25) % 0.5, 0.0))
    with pytest.raises(ValueError, match="three times"):
        ringmodel.phase_knots([20, 8, 26])
