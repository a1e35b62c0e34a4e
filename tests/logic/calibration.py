# ============================================================================
# calibration.py    demtic_logic calibrating around curves measured in a bench
# ============================================================================

# The closed-loop benches take their band, pump and preset codes from this
# run: the RTL searches, trims and releases the loop model built from the
# ring curves and DAC levels that the bench measured at its corner. The
# bench (benches/calibration.py) writes the corner data and the channel, or
# a list of channels, to the file named by CALIBRATION_SPEC and reads the
# outcome from the file named by CALIBRATION_RESULT.

import json
import os
from pathlib import Path

import cocotb

from model import loopsim

from loop_driver import (CHANNEL, CTRL, ENABLE, FAILED, FRACTIONAL, LOCKED, LOCKING, TRIMMING,
                         Driver, state_of)

PERIOD    = 4e-9
AVERAGE   = 64              # reference cycles, a leg's mean frequency
TOLERANCE = 0.5e6           # Hz


def corner_from(spec):
    curves = {int(band): row for band, row in spec["curves"].items()}
    return loopsim.CornerData.measured(spec["corner"], spec["vdd"], spec["rscale"], spec["cscale"],
                                       spec["volts"], curves, spec["dac"], reset=spec.get("reset"),
                                       window=spec.get("window"),
                                       window_frac=spec.get("window_frac"), bleed=spec.get("bleed"))


def trim_pair(dut, levels):
    """The trim's pair as the sequencer holds it, and the ring's gain between its codes (Hz/V)."""
    control = dut.logic_top.control
    codes = [int(control.low_code.value), int(control.high_code.value)]
    counts = [int(control.low_count.value), int(control.high_count.value)]
    window = 1 << int(control.TRIM_WINDOW.value)
    step = levels[codes[1]] - levels[codes[0]]
    gain = 2 * (counts[1] - counts[0]) / (window * PERIOD) / step
    return {"codes": codes, "counts": counts, "window": window}, gain


def settled(driver, goal, since):
    """LOCKED, at least AVERAGE cycles after `since`, with the last AVERAGE cycles' mean on the goal."""
    if state_of(driver.last) != LOCKED or driver.last.cycle - since < AVERAGE:
        return False
    mean = sum(hertz for *_, hertz in driver.history[-AVERAGE:]) / AVERAGE
    return abs(mean - goal) <= TOLERANCE


async def switch_leg(driver, spec, integer, fraction, fractional):
    """The mode written without a restart, run until the loop has settled locked on the new channel.

    The codes are read at that point, or at the limit if it never settles."""
    goal = loopsim.target_frequency(integer, fraction if fractional else 0, fractional)
    switched = driver.cycle
    await driver.write(CTRL, ENABLE | (FRACTIONAL if fractional else 0))
    leg = {"fractional": fractional, "locked": None, "restarted": False, "state": None}
    for _ in range(spec["limit"]):
        snapshot = await driver.step()
        state = state_of(snapshot)
        if state is not None:
            leg["state"] = state
            leg["restarted"] = leg["restarted"] or state not in (LOCKING, LOCKED)
        if settled(driver, goal, switched):
            leg["locked"] = snapshot.cycle - switched
            break
    last = driver.last
    leg.update(band=last.band, icp=last.icp, code=last.code)
    return leg


async def one_channel(dut, corner, spec, integer, fraction, fractional, legs=()):
    result = {"integer": integer, "fraction": fraction, "fractional": fractional,
              "missing": None, "state": None, "released": None, "locked": None,
              "band": None, "icp": None, "code": None, "trim_codes": [],
              "pair": None, "gain": None, "legs": []}
    driver = Driver(dut, corner, seed=spec["seed"])
    try:
        await driver.start()
        await driver.reset()
        await driver.write(CHANNEL, integer << 6 | fraction)
        enabled = driver.cycle
        await driver.write(CTRL, ENABLE | (FRACTIONAL if fractional else 0))
        state = None
        first = len(driver.history)
        after = spec.get("after", 0)
        for _ in range(spec["limit"]):
            snapshot = await driver.step()
            state = state_of(snapshot) if snapshot.status is not None else state
            # STATUS lags the sequencer, so the trim's codes follow its own state
            if int(dut.logic_top.control.state_code.value) == TRIMMING and (
                    not result["trim_codes"] or result["trim_codes"][-1] != snapshot.code):
                result["trim_codes"].append(snapshot.code)
            if state == LOCKING and result["released"] is None:
                result["released"] = snapshot.cycle - enabled
                result.update(band=snapshot.band, icp=snapshot.icp, code=snapshot.code)
                result["pair"], result["gain"] = trim_pair(dut, spec["dac"])
                if spec.get("stop") == "released" and not legs:
                    break
            if state == LOCKED and result["locked"] is None:
                result["locked"] = snapshot.cycle - enabled
            if result["locked"] is not None:
                if after == 0:
                    break
                after -= 1
            if state == FAILED:
                break
        result["state"] = state

        # Mode switches from the locked loop, each from the one before
        if legs and result["locked"] is not None:
            for mode in legs:
                result["legs"].append(await switch_leg(driver, spec, integer, fraction, mode))
        if spec.get("history"):
            result["frequency"] = [float(hertz) for *_, hertz in driver.history[first:]]
            result["first"] = driver.history[first][0].cycle - enabled if len(driver.history) > first else None
    except loopsim.MissingBand as missing:
        result["missing"] = missing.band
    return result


@cocotb.test()
async def calibrate(dut):
    spec = json.loads(Path(os.environ["CALIBRATION_SPEC"]).read_text())
    corner = corner_from(spec)

    # A list of channels runs one after another, each from a reset of the
    # logic and a fresh loop model with the same seed
    if "channels" in spec:
        outcome = {"channels": []}
        for integer, fraction, fractional, *legs in spec["channels"]:
            outcome["channels"].append(await one_channel(dut, corner, spec, integer, fraction, fractional,
                                                         *legs))
    else:
        outcome = await one_channel(dut, corner, spec, spec["integer"], spec["fraction"],
                                    spec["fractional"])
    Path(os.environ["CALIBRATION_RESULT"]).write_text(json.dumps(outcome) + "\n")
