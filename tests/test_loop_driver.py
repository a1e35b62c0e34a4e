# ============================================================================
# test_loop_driver.py    div2_q edges of the logic bench's loop driver
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from model import loopsim

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from loop_driver import Driver  # noqa: E402


def controls(band=20, code=128, open_loop=True):
    return loopsim.Controls(band=band, icp=10, code=code, div_rst=open_loop, pfd_rst=open_loop,
                            cp_en=not open_loop, frac=False, preset=open_loop, k=4)


def edges_of(driver, cycles, settings):
    rises, pclk = [], []
    for _ in range(cycles):
        phase = driver.loop.phase
        model = driver.loop.cycle(settings)
        rises += driver.div2_times(model, phase, settings.div_rst)
        pclk += list(model.pclk)
    return np.array(rises), np.array(pclk)


def settled_driver(band=20, code=128):
    """A driver whose preset DAC has settled from 0 V at `code`."""
    driver = Driver(None, loopsim.CornerData.load("typical"), seed=3)
    edges_of(driver, 400, controls(band, code))
    return driver


@pytest.mark.parametrize("band", [0, 20, 31])
def test_div2_rises_are_two_ring_cycles_apart(band):
    driver = settled_driver(band)
    rises, pclk = edges_of(driver, 40, controls(band))
    ring = float(driver.corner.frequency(band, driver.corner.preset_level(128)))
    assert np.diff(rises) == pytest.approx(2 / ring, rel=1e-9)
    assert len(rises) == pytest.approx(40 * loopsim.REFERENCE * ring / 2, abs=1)
    assert all(np.min(np.abs(rises - edge)) < 1e-15 for edge in pclk)
    assert len(rises) == 2 * len(pclk) or abs(len(rises) - 2 * len(pclk)) == 1


def test_div2_follows_a_band_change_at_the_edge():
    driver = settled_driver(10)
    slow_rises, _ = edges_of(driver, 1, controls(10))
    fast_rises, _ = edges_of(driver, 1, controls(30))
    assert np.mean(np.diff(fast_rises)) < 0.5 * np.mean(np.diff(slow_rises))


def test_no_div2_while_the_loop_runs():
    driver = settled_driver()
    driver.words.extend([4] * 40)
    rises, _ = edges_of(driver, 5, controls(open_loop=False))
    assert rises.size == 0
