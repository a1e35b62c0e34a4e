# ============================================================================
# test_loop.py    settling bench: channels, deck and phase record
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from benches import loop
from model import ringmodel, trim
from model.spice import Corner

CORNER = Corner("typical", 0.7, 25.0, Path("header.spice"), Path("cells.spice"), Path("."))
VOLTS  = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)


def setting_and_ring():
    curve = trim.TuningCurve(20, VOLTS, 5.8e9 + 2.6e9 * (np.array(VOLTS) - 0.2))
    return trim.trim([curve], 6.0e9, 24), ringmodel.fit_ring(curve)


@pytest.mark.parametrize("integer, fraction, named", [(5, 0, "I = 5"), (3, 64, "F = 64"),
                                                      (-1, 0, "I = -1"), (1, 2.5, "F must be")])
def test_bad_channel_is_refused(integer, fraction, named):
    with pytest.raises(ValueError, match=named):
        loop.Channel("bad", "bad", integer, fraction)


def test_integer_divisions():
    assert list(loop.INTEGER.divisions(5)) == [24] * 5
    assert loop.INTEGER.target == pytest.approx(6.0e9)
    assert loop.FRACTIONAL.target == pytest.approx(5.3125e9)


def test_first_fb_edge_is_half_a_nanosecond_late():
    divider = ringmodel.DividerFit(40e-12, 18e-12, "test")
    start = loop.counter_start(divider, 6.0e9, [24, 24])
    first_fb = start + 24 / 6.0e9 + divider.delay
    first_ref = loop.REF_DELAY + loop.EDGE / 2 + (loop.PRESET_CYCLES + 1) * loop.PERIOD
    assert first_fb - first_ref == pytest.approx(0.5e-9, abs=1e-15)
    assert start > loop.release_time() - loop.PERIOD


def test_deck_holds_the_transistor_blocks_and_codes():
    setting, ring = setting_and_ring()
    divider = ringmodel.DividerFit(40e-12, 18e-12, "test")
    deck = loop.settling_deck(CORNER, setting, ring, divider, 6.0e9, [24] * 40, cycles=20)
    for line, ports in (("Xbias", 4), ("Xvset", 10), ("Xcp", 14), ("Xlpf", 6), ("Xpfd", 10)):
        found = re.search(rf"(?m)^{line} (.*)$", deck).group(1).split()
        assert len(found) == ports + 1
    # the preset and pump codes reach the blocks through inverters from opposite levels
    assert (setting.preset, setting.pump) == (20, 3)
    for bit in range(6):
        level = (setting.preset >> bit) & 1
        source = re.search(rf"(?m)^Vcode{bit} \S+ 0 (\S+)$", deck).group(1)
        assert source == ("0" if level else "{vdd}")
    assert "Vref" in deck and "ringdiv" in deck and ".include cells.spice" in deck
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", deck).group(1))
    assert stop == pytest.approx(loop.release_time() + 20 * loop.PERIOD)


def test_phase_record_and_settle_on_synthetic_edges():
    # a decaying error sampled at each reference edge, drawn as square waves
    period, edge = loop.PERIOD, 20e-12
    time = np.arange(0, 300 * period, 2e-12)
    reference = loop.release_time() + period * np.arange(1, 290)
    errors = 0.5e-9 * np.exp(-(reference - reference[0]) / 150e-9)

    def square(rises):
        wave = np.zeros_like(time)
        for rise in rises:
            wave += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - period / 2) / edge + 0.5, 0, 1)
        return 0.7 * wave

    waves = {"ref": square(reference), "fb": square(reference + errors)}
    times, found = loop.phase_record(time, waves, 0.7)
    assert np.allclose(found, errors, atol=0.1e-12)
    settled = loop.settle(times, found, 1)
    assert settled == pytest.approx(period + 150e-9 * np.log(0.5e-9 / 20e-12), abs=4.1e-9)
