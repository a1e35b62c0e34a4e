# ============================================================================
# calibration.py    band, pump and preset codes from the logic at this corner
# ============================================================================

# The closed-loop benches take their codes from the RTL, not from a script:
# demtic_logic runs in Verilator through cocotb (tests/logic/calibration.py)
# around the time-domain loop model, and the model's ring and preset DAC are
# the ones measured at the bench's corner. The model asks for a band's curve
# only when the logic applies that band, so the curves are measured as the
# logic reaches them: a run that reaches a band not yet measured stops, the
# band is swept, and the run starts again from reset. The pump's current in
# the model is the nominal one; the logic's choice does not depend on it.

import copy
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from model import loopsim, trim
from sim import cores, tuning

from benches import logic

SIMULATOR   = "verilator"
MODULE      = "calibration"
SEED        = 1
LIMIT       = 3000         # reference cycles from the enable, the logic bench's lock limit
MOST_BANDS  = 12           # band sweeps before the calibration is given up
CURVE_VOLTS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
STATES      = ("off", "bias", "search", "trim", "preset", "locking", "locked", "failed")
PROCESSES   = 8            # logic runs side by side for a list of channels


class CalibrationError(RuntimeError):
    """The logic could not be run, or it did not calibrate; names the run folder."""


@dataclass(frozen=True)
class Calibration:
    band:       int
    icp:        int
    code:       int
    start:      int        # the trim's last DAC code, where the preset moves from
    released:   int        # reference cycles from the enable to the release
    locked:     int        # reference cycles from the enable to LOCKED in the model, or None
    gain:       float      # Hz/V, the ring's gain between the trim's pair of codes
    curves:     dict       # band: trim.TuningCurve, every band the logic applied
    runs:       int

    @property
    def curve(self):
        return self.curves[self.band]


def header_param(corner, name):
    """A .param value of the corner's header, which the model's filter scales by."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", corner.header.read_text(),
                       re.MULTILINE)
    if len(found) != 1:
        raise CalibrationError(f"{corner.header} sets {name} {len(found)} times")
    return float(found[0])


@dataclass(frozen=True)
class Leg:
    """The codes held after a switch of mode without a restart, once locked on the new channel."""
    fractional: bool
    band:       int
    icp:        int
    code:       int
    locked:     int        # reference cycles from the switch, or None if it never settled
    restarted:  bool       # the sequence left the locking states after the switch


@dataclass(frozen=True)
class Codes:
    band:     int
    icp:      int
    code:     int
    released: int          # reference cycles from the enable to the release
    gain:     float        # Hz/V, the ring's gain between the trim's pair of codes
    legs:     tuple = ()   # Leg of each switch from the locked loop, in turn


def corner_spec(corner, curves, levels, detector=None):
    """The corner data of a logic run.

    `detector` is None, (reset pulse, near window) in s, or those two with the
    up side's near window with frac high (s) and the offset's share of the
    pump current."""
    spec = {"corner": corner.name, "vdd": corner.vdd, "rscale": header_param(corner, "rscale"),
            "cscale": header_param(corner, "cscale"), "volts": list(CURVE_VOLTS),
            "curves": {str(band): list(curve.hertz) for band, curve in curves.items()},
            "dac": [float(level) for level in levels], "seed": SEED}
    if detector is not None:
        names = ("reset", "window", "window_frac", "bleed")[:len(detector)]
        if len(detector) not in (2, 4):
            raise CalibrationError(f"the detector takes 2 or 4 values, got {len(detector)}")
        spec.update((name, float(value)) for name, value in zip(names, detector))
    return spec


def spec_of(corner, loop, curves, levels, after=0, history=False, detector=None):
    return dict(corner_spec(corner, curves, levels, detector), integer=loop.integer,
                fraction=loop.fraction, fractional=loop.fraction != 0, limit=LIMIT + after,
                after=after, history=history)


def checked_channel(integer, fraction, fractional, source=False):
    """(I, F, fractional) of a channel of the specification, else CalibrationError.

    A `source` of mode switches may also be fractional mode at F = 0."""
    try:
        loopsim.target_frequency(integer, fraction, fractional)
    except ValueError as error:
        raise CalibrationError(f"channel I {integer!r}, F {fraction!r}: {error}") from None
    if not fractional and fraction != 0:
        raise CalibrationError(f"channel I {integer}, F {fraction}: integer mode takes F = 0 only")
    if fractional and fraction == 0 and not source:
        raise CalibrationError(f"channel I {integer}, F 0: fractional mode takes F = 1 to 63")
    return int(integer), int(fraction), bool(fractional)


class LogicRun:
    """One Verilator build of the logic's testbench, run once for each set of measured curves.

    Given `built`, an earlier LogicRun, its build serves and its runs go to `folder`."""

    def __init__(self, folder, built=None):
        from cocotb_tools import runner as cocotb_runner
        self.folder = Path(folder)
        if built is not None:
            self.build, self.runner = built.build, copy.copy(built.runner)
            return
        cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 1
        self.build  = self.folder / SIMULATOR
        self.runner = cocotb_runner.get_runner(SIMULATOR)
        self.runner.build(sources=logic.testbench_sources(), hdl_toplevel=logic.TESTBENCH,
                          build_dir=self.build, build_args=logic.BUILD_ARGS,
                          parameters=logic.PARAMETERS, timescale=("1ps", "1ps"), always=True,
                          log_file=self.folder / "build.log")
        for path in (str(logic.CASES), str(logic.ROOT)):
            if path not in sys.path:
                sys.path.insert(0, path)

    def __call__(self, spec, name, runner=None):
        runner = runner or self.runner
        run = self.folder / name
        run.mkdir(parents=True, exist_ok=True)
        (run / "spec.json").write_text(json.dumps(spec) + "\n")
        result, report = run / "result.json", run / "results.xml"
        for path in (result, report):
            path.unlink(missing_ok=True)
        paths = {"CALIBRATION_SPEC": str(run / "spec.json"), "CALIBRATION_RESULT": str(result)}
        try:
            with cores.core():
                runner.test(test_module=MODULE, hdl_toplevel=logic.TESTBENCH, build_dir=self.build,
                            test_dir=run, results_xml=str(report), seed=SEED, extra_env=paths,
                            plusargs=logic.PLUSARGS,
                            log_file=run / "run.log")
        except SystemExit as stop:
            raise CalibrationError(f"the logic run stopped with {stop.code}; see {run / 'run.log'}") from None
        names, failed = logic.failed_cases(report)
        if names != ["calibrate"] or failed:
            raise CalibrationError(f"the logic run did not finish its case; see {run / 'run.log'}")
        try:
            found = json.loads(result.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CalibrationError(f"no readable result in {result}: {error}") from None
        return found


def checked_gain(gain, name, log):
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
        raise CalibrationError(f"{name}: the trim's gain {gain!r} is not a positive number; see {log}")
    return float(gain)


def calibrate(corner, loop, folder, levels, sweep=tuning.sweep, run=None):
    """The logic's band, pump code, preset code and last trim code for `loop` at `corner`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run = run or LogicRun(folder)
    except Exception as error:
        raise CalibrationError(f"the logic could not be built for {SIMULATOR}: {error!r}; "
                               f"see {folder / 'build.log'}") from None
    curves = {}
    for attempt in range(MOST_BANDS + 1):
        result = run(spec_of(corner, loop, curves, levels), f"run{attempt}")
        band = result.get("missing")
        if band is not None:
            if band in curves or len(curves) == MOST_BANDS:
                raise CalibrationError(f"run{attempt} asked again for band {band} after "
                                       f"{len(curves)} sweeps; see {folder}")
            # One band at a time, without the sweep's convergence check, which
            # the vco and model benches run on the same settings at every corner
            swept = sweep(corner, {band: CURVE_VOLTS}, folder / f"band{band:02d}", processes=1, check=0)
            curves[band] = trim.TuningCurve(band, swept[band].volts, swept[band].hertz)
            continue
        state = result.get("state")
        name = STATES[state] if isinstance(state, int) and 0 <= state < len(STATES) else state
        if result.get("released") is None or not result.get("trim_codes"):
            raise CalibrationError(f"the logic did not release the loop within {LIMIT} cycles "
                                   f"(state {name}); see {folder / f'run{attempt}'}")
        gain = checked_gain(result.get("gain"), f"run{attempt}", folder / f"run{attempt}" / "run.log")
        # the DAC moves to the preset from the trim's last code, which may be the preset itself
        return Calibration(result["band"], result["icp"], result["code"], result["trim_codes"][-1],
                           result["released"], result.get("locked"), gain, curves, attempt + 1)
    raise CalibrationError(f"the logic reached more than {MOST_BANDS} bands; see {folder}")


def lines(calibration):
    """What a bench log says about the calibration."""
    released = calibration.released * 4e-3
    locked = ("did not lock the model" if calibration.locked is None
              else f"locked the model {calibration.locked * 4e-3:.3f} us after the enable")
    return [f"logic: band {calibration.band}, pump code {calibration.icp}, preset code "
            f"{calibration.code}, trim's last code {calibration.start}, trim's gain "
            f"{calibration.gain / 1e9:.3f} GHz/V (demtic_logic in "
            f"{SIMULATOR} around the loop model with this corner's curves and DAC levels)",
            f"logic: released {released:.3f} us after the enable and {locked}; "
            f"bands swept {sorted(calibration.curves)}, {calibration.runs} runs from reset"]


def lock_record(corner, loop, folder, curves, levels, after, run, detector=None, runner=None):
    """The model's frequency each reference cycle from the enable, the logic
    closed around curves of every band, run on for `after` cycles past LOCKED.
    Records taken side by side each need a `runner` of their own."""
    result = run(spec_of(corner, loop, curves, levels, after=after, history=True, detector=detector),
                 loop.name, runner)
    if result.get("missing") is not None:
        raise CalibrationError(f"{loop.label}: the logic reached band {result['missing']}, "
                               f"which has no curve; see {Path(folder) / loop.name}")
    if result.get("released") is None or result.get("frequency") is None:
        state = result.get("state")
        name = STATES[state] if isinstance(state, int) and 0 <= state < len(STATES) else state
        raise CalibrationError(f"{loop.label}: the logic did not release the loop (state {name}); "
                               f"see {Path(folder) / loop.name}")
    return result


def checked_legs(item, modes):
    modes = tuple(modes)
    if not modes or any(not isinstance(mode, bool) for mode in modes):
        raise CalibrationError(f"I {item[0]}, F {item[1]}: switches must be a list of modes, got {modes!r}")
    if any(earlier == later for earlier, later in zip((item[2],) + modes, modes)):
        raise CalibrationError(f"I {item[0]}, F {item[1]}: every switch must change the mode, got {modes!r}")
    return modes


def channel_codes(corner, channels, curves, levels, run, detector=None, processes=PROCESSES, legs=None):
    """{(I, F, fractional): Codes} that the logic picks for every channel, each run to its release.

    `legs` maps a channel to the modes that its run then switches to in turn
    without a restart, from LOCKED, each leg run until it has settled locked.
    Fractional mode at F = 0 is taken only as such a source. `curves` must
    hold every band; the channels are shared out among `processes` logic runs
    of the one build in `run`."""
    legs = dict(legs or {})
    channels = [checked_channel(*item, source=tuple(item) in legs) for item in channels]
    legs = {item: checked_legs(item, modes) for item, modes in legs.items()}
    if not channels:
        raise CalibrationError("no channel to calibrate")
    if len(set(channels)) != len(channels):
        raise CalibrationError("a channel is listed twice")
    if set(legs) - set(channels):
        raise CalibrationError("switches are given for a channel that is not listed")
    if not 1 <= processes <= PROCESSES:
        raise ValueError(f"processes must be 1 to {PROCESSES}")
    base = dict(corner_spec(corner, curves, levels, detector), limit=LIMIT, after=0,
                history=False, stop="released")
    shares = [channels[index::processes] for index in range(processes) if channels[index::processes]]

    def one(index):
        name = f"codes{index}"
        spec = dict(base, channels=[list(item) + ([list(legs[item])] if item in legs else [])
                                    for item in shares[index]])
        # each thread takes its own copy, because a runner keeps its test's settings
        return name, run(spec, name, copy.copy(run.runner))

    with ThreadPoolExecutor(max_workers=len(shares)) as pool:
        outcomes = list(pool.map(one, range(len(shares))))

    found = {}
    for (name, outcome), share in zip(outcomes, shares):
        log = run.folder / name / "run.log"
        results = outcome.get("channels") if isinstance(outcome, dict) else None
        if not isinstance(results, list) or len(results) != len(share):
            raise CalibrationError(f"{name} gave {0 if not isinstance(results, list) else len(results)} "
                                   f"of {len(share)} channels; see {log}")
        for item, result in zip(share, results):
            label = f"I {item[0]}, F {item[1]}{' fractional' if item[2] else ' integer'}"
            if (result.get("integer"), result.get("fraction"), result.get("fractional")) != item:
                raise CalibrationError(f"{name}: the result for {label} names another channel; see {log}")
            if result.get("missing") is not None:
                raise CalibrationError(f"{name}: {label} reached band {result['missing']}, which has "
                                       f"no curve; see {log}")
            codes = [result.get(key) for key in ("band", "icp", "code", "released")]
            if any(not isinstance(value, int) or isinstance(value, bool) for value in codes):
                state = result.get("state")
                state = STATES[state] if isinstance(state, int) and 0 <= state < len(STATES) else state
                raise CalibrationError(f"{name}: the logic gave no codes for {label} within {LIMIT} "
                                       f"cycles (state {state}); see {log}")
            band, icp, code, released = codes
            if not (0 <= band < tuning.BANDS and band in curves and 0 <= icp < loopsim.PUMP_CODES
                    and 0 <= code < loopsim.CODES):
                raise CalibrationError(f"{name}: {label} gave band {band}, pump code {icp}, preset "
                                       f"code {code}, outside the curves or the code ranges; see {log}")
            gain = checked_gain(result.get("gain"), f"{name}: {label}", log)
            found[item] = Codes(band, icp, code, released, gain,
                                checked_leg_results(result, legs.get(item, ()), curves, f"{name}: {label}", log))
    return found


def checked_leg_results(result, modes, curves, label, log):
    """The Leg of each switch that the run made; a run that never locked made none."""
    taken = result.get("legs")
    if not modes and not taken:
        return ()
    if not isinstance(taken, list):
        raise CalibrationError(f"{label}: no list of switches in the result; see {log}")
    if result.get("locked") is None:
        if taken:
            raise CalibrationError(f"{label}: switches from a loop that never locked; see {log}")
        return ()
    if len(taken) != len(modes):
        raise CalibrationError(f"{label}: {len(taken)} switches of {len(modes)}; see {log}")
    found = []
    for mode, leg in zip(modes, taken):
        codes = [leg.get(key) for key in ("band", "icp", "code")]
        locked = leg.get("locked")
        if (leg.get("fractional") is not mode or any(not isinstance(value, int) or isinstance(value, bool)
                                                     for value in codes)
                or not (locked is None or (isinstance(locked, int) and not isinstance(locked, bool)))
                or not isinstance(leg.get("restarted"), bool)):
            raise CalibrationError(f"{label}: unreadable switch {leg!r}; see {log}")
        band, icp, code = codes
        if not (band in curves and 0 <= icp < loopsim.PUMP_CODES and 0 <= code < loopsim.CODES):
            raise CalibrationError(f"{label}: a switch left band {band}, pump code {icp}, preset code "
                                   f"{code}, outside the curves or the code ranges; see {log}")
        found.append(Leg(mode, band, icp, code, locked, leg["restarted"]))
    return tuple(found)
