# ============================================================================
# step.py    frequency step on the locked loop, model against transistors
# ============================================================================

import argparse
import dataclasses
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import calibration, loop
from model import mash, pll, ringmodel, trim
from sim import blockruns, charge, measure, tuning
from model.sequence import CODE_CHANGE, PERIOD, Sequence
from sim.spice import Corner, SimulationError, read_table, run_timed

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

STEP        = 20e6       # Hz, on the ring's free-running frequency
WAIT        = 8e-9       # s, start to release
SETTLE      = 50         # reference cycles from the first fb edge to the step
WINDOW      = 200        # reference cycles read after the step (800 ns)
SHOWN       = 10         # cycles between logged values
START_ERROR = 0.0        # s, first fb edge after its reference edge
AGREEMENT   = 0.01       # share of the step, ring phase against its monitor

LAW_ERRORS  = tuple(ps * 1e-12 for ps in (-200, -100, -40, -30, -20, -10, 0, 10, 20, 30, 40, 100, 200))
LAW_SPAN    = 40e-12     # s, the law's slope near lock is fitted inside this
KVCO_SPAN   = 10e-3      # V, on each side of the lock voltage

# The step stands well above the preset error left when it comes and far
# inside the PFD's range (the phase error peaked below 500 ps after it at
# every corner). The model carries the preset error as a ring step at the
# first fb edge, but whatever it misses of that response lands in the
# figure too. It waits 50 cycles for the step, by which the preset's part
# has fallen to about a tenth of the first error, because after 25 the
# fast run stood 1.8 MHz off the model before the step. What is left of
# the response 200 cycles after the step is the tail through R1 C1, about
# 5 % of the step at typical and shrinking with a time constant near 1 us,
# so later cycles hold no larger difference.

SPICE_KIND = ("settling run, behavioural ring and dividers fitted at this corner, PFD, pump, filter, "
              "bias and preset DAC as transistors")
MODEL_KIND = ("phase-domain loop model (model.pll), on this corner's AC run of lpf, charge-law slope "
              f"within {LAW_SPAN * 1e12:.0f} ps at the logic's pump code and KVCO over "
              f"+-{KVCO_SPAN * 1e3:.0f} mV at the lock voltage of the logic's band (transistor runs)")

COLUMNS = loop.COLUMNS + ["v(xringdiv.freq)", "v(xringdiv.dx)"]


class StepError(RuntimeError):
    pass


@dataclass(frozen=True)
class StepSequence(Sequence):
    """A settling run started in lock and stepped `settle` cycles after its first fb edge."""
    error:  float = START_ERROR
    settle: int = SETTLE

    @property
    def first_feedback(self):
        return self.reference_edge(self.first_index) + self.error

    @property
    def step_index(self):
        return self.first_index + self.settle

    @property
    def step_time(self):
        return self.reference_edge(self.step_index)

    @property
    def window(self):
        return self.cycles - 1 - self.settle


def step_sequence(settle=SETTLE, window=WINDOW):
    if settle < SHOWN or window < SHOWN:
        raise ValueError(f"settle and window must be {SHOWN} cycles or more, got {settle} and {window}")
    # the record runs 0.2 ns past the window's last reference edge
    return StepSequence(WAIT, 1 + settle + window, START_ERROR, settle)


# ----------------------------------------------------------------------------
# Settling deck with the step
# ----------------------------------------------------------------------------

BDEV = re.compile(r"(?m)^(Bdev\s+vss\s+dx\s+I\s*=\s*\S.*?)[ \t]*$")


def step_ring(text, hertz, moment):
    """The ring model's text with its free-running frequency stepped by `hertz` at `moment` (s).

    The step is held off until the ring starts, like the rest of the line,
    because the supply ramp that stands in for a failed operating point
    moves the start out of reach and runs past `moment`. Without that the
    ramp at fast left 7.66 ring cycles on dx, and the run began 1.27 ns off.
    """
    found = BDEV.findall(text)
    if len(found) != 1:
        raise StepError(f"the ring model holds {len(found)} Bdev current lines into dx, one expected")
    term = f" + {hertz / 1e9:.12g} * (time > {moment:.12g} ? 1 : 0) * (time > {{tstart}} ? 1 : 0)"
    return BDEV.sub(lambda line: line.group(1) + term, text, count=1)


def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise StepError(f"the settling deck holds {text.count(old)} copies of {what}, one expected")
    return text.replace(old, new)


def step_body(corner, text, setting, ring, divider, sequence, divisions, hertz=STEP):
    """The settling deck started at the preset code with the pump on, and its ring stepped."""
    body = loop.settling_body(corner, text, setting, ring, divider, sequence, divisions)
    start = sequence.counter_start(divider.delay, divisions[0], setting.target)
    plain = ringmodel.subcircuit("ringdiv", ring, divider, setting.target, start, divisions)
    body = replace_once(body, plain, step_ring(plain, hertz, sequence.step_time), "the ring model")

    # The pump is on in the operating point, so that its replica amplifier has
    # settled by the release. Switched on with the code change, the replica
    # took about 190 ns to reach the output in a hand run of the typical deck.
    return replace_once(body, loop.logic("en", "en", 0, 1, CODE_CHANGE), loop.logic("en", "en", 1),
                        "the pump enable")


# ----------------------------------------------------------------------------
# Responses and figure
# ----------------------------------------------------------------------------

def cycle_means(time, values, boundaries):
    """Mean of the piecewise-linear record between each pair of boundaries."""
    time = measure.vector(time, "time", 2)
    values = measure.vector(values, "record", 2)
    boundaries = measure.vector(boundaries, "boundaries", 2)
    if time.size != values.size or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("the record's time and values do not pair up")
    if np.any(np.diff(boundaries) <= 0):
        raise measure.MeasurementError("the cycle boundaries must rise")
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise measure.MeasurementError(f"the record spans {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                                       f"not {boundaries[0] * 1e9:.2f} to {boundaries[-1] * 1e9:.2f} ns")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, boundaries, side="right") - 1, 0, time.size - 2)
    level = np.interp(boundaries, time, values)
    total = area[index] + (boundaries - time[index]) * (values[index] + level) / 2
    return np.diff(total) / np.diff(boundaries)


def spice_response(time, waves, sequence, target, hertz=STEP):
    """Output frequency deviation (Hz) of each reference cycle from the first fb edge's.

    It is the ring model's frequency monitor averaged over the cycle, plus
    the step from the step's cycle on. The ring's own phase node, which
    integrates the deviation with the step, must agree with it.
    """
    cycles = np.arange(sequence.first_index, sequence.step_index + sequence.window)
    boundaries = sequence.reference_edge(np.append(cycles, cycles[-1] + 1))
    deviation = (cycle_means(time, waves["v(xringdiv.freq)"], boundaries) * 1e9 - target
                 + hertz * (cycles >= sequence.step_index))
    phase = np.diff(np.interp(boundaries, time, waves["v(xringdiv.dx)"])) / np.diff(boundaries)
    worst = float(np.max(np.abs(phase - deviation)))
    if worst > AGREEMENT * abs(hertz):
        raise measure.MeasurementError(f"the ring's phase and its frequency monitor differ by "
                                       f"{worst / 1e6:.3f} MHz in a cycle, more than {AGREEMENT:.0%} of the step")
    return deviation


def model_response(model, sequence, initial, hertz=STEP):
    """The phase-domain model's deviation (Hz) over the same cycles as spice_response, and its preset part.

    The preset leaves the ring `initial` Hz off the target at the first fb
    edge, which the loop takes as a ring step there, and the step itself
    follows `settle` cycles later. Each reaches the output through
    1 / (1 + G), averaged over every reference cycle.
    """
    cycles = np.arange(sequence.first_index, sequence.step_index + sequence.window + 1)
    boundaries = sequence.reference_edge(cycles)
    preset = initial * pll.vco_step_means(model, boundaries - sequence.first_feedback)
    after = hertz * pll.vco_step_means(model, boundaries[sequence.settle:] - sequence.step_time)
    return preset + np.concatenate((np.zeros(sequence.settle), after)), preset


def model_error_pct(spice, model, hertz):
    """Model agreement in percent of the step, and the cycle after the step where it falls.

    Model agreement is the largest difference between the output frequency
    deviation of the settling run and that of the phase-domain model after
    a step of the ring's free-running frequency, each averaged over every
    reference cycle, as a share of the step. The locked 6.0 GHz loop is
    stepped by +20 MHz and read for 200 reference cycles (800 ns), and the
    settling run's deviation is its ring model's frequency plus the step.
    """
    spice = measure.vector(spice, "settling run response")
    model = measure.vector(model, "model response")
    if spice.size != model.size:
        raise measure.MeasurementError(f"the settling run gives {spice.size} cycles and the model {model.size}")
    hertz = float(hertz)
    if not np.isfinite(hertz) or hertz == 0:
        raise measure.MeasurementError(f"the step must be finite and not zero, got {hertz}")
    difference = np.abs(spice - model)
    worst = int(np.argmax(difference))
    return 100 * float(difference[worst]) / abs(hertz), worst


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def measure_blocks(corner, folder, clock):
    """DAC levels, the logic's band and codes, and the divider, as the loop bench takes them."""
    channel = loop.INTEGER
    levels = loop.dac_levels(corner, folder / "dac")
    clock.lap("DAC levels")
    print(f"DAC levels: code 0 {levels[0]:.4f} V, code {levels.size - 1} {levels[-1]:.4f} V, "
          f"mean step {np.mean(np.diff(levels)) * 1e3:.3f} mV")

    try:
        chosen = calibration.calibrate(corner, channel, folder / "logic", levels)
    except calibration.CalibrationError as error:
        raise StepError(str(error)) from None
    clock.lap("logic and the curves it reached")
    for line in calibration.lines(chosen):
        print(line)
    if isinstance(chosen.code, bool) or not isinstance(chosen.code, int) \
            or not 0 <= chosen.code < trim.PRESET_CODES:
        raise StepError(f"the logic's preset code {chosen.code!r} is outside 0 to {trim.PRESET_CODES - 1}; "
                        f"see {folder / 'logic'}")
    curve = chosen.curve
    print(f"band {curve.band} curve: " + ", ".join(
        f"{volts:.2f} V {hertz / 1e9:.4f} GHz" for volts, hertz in zip(curve.volts, curve.hertz)))

    measured = loop.fit_divider(corner, folder / "divider", channel.target, channel.word)
    clock.lap("divider chain")
    divider = loop.model_divider(measured)
    print(f"divider: {measured.source}, ring edge to fb edge {measured.delay * 1e12:.1f} ps, "
          f"fb edge {measured.edge * 1e12:.1f} ps (model {divider.edge * 1e12:.1f} ps)")

    try:
        voltage = trim.lock_voltage(curve, channel.target)
    except ValueError as error:
        raise StepError(f"the logic's band {chosen.band}: {error}") from None

    # The run starts at the preset code, so the DAC has nothing to move. The
    # pump's current is the charge law's slope, which runs beside the deck.
    level = float(levels[chosen.code])
    setting = trim.Setting(chosen.band, channel.target, channel.division, voltage, trim.gain(curve, voltage),
                           chosen.code, level, chosen.code, level, chosen.icp, math.nan)
    return curve, divider, setting


@dataclass(frozen=True)
class LoopInputs:
    """The phase-domain loop of the step bench and what it was built from."""
    model:   pll.Loop
    errors:  tuple
    charges: tuple
    held:    float          # V, pump output during the law
    ring:    tuning.Curve
    seconds: float          # wall time of the runs


def measure_loop(corner, folder, setting):
    """The filter's AC run, the charge law near lock and the ring around the lock voltage, in turn."""
    folder = Path(folder)
    started = time.monotonic()
    freq, z = blockruns.filter_transfer(corner, folder / "filter")
    impedance = pll.MeasuredImpedance(freq, z)

    held = setting.voltage
    errors, charges, _ = blockruns.pump_law(corner, folder / "law", setting.pump, held, errors=LAW_ERRORS)
    current = charge.local_slope(errors, charges, LAW_SPAN)

    levels = [setting.voltage - KVCO_SPAN, setting.voltage + KVCO_SPAN]
    ring = tuning.sweep(corner, {setting.band: levels}, folder / "kvco", processes=1)[setting.band]
    kvco = (ring.hertz[1] - ring.hertz[0]) / (ring.volts[1] - ring.volts[0])
    return LoopInputs(pll.Loop(current, kvco, setting.division, impedance), tuple(errors), tuple(charges),
                      held, ring, time.monotonic() - started)


def segment_gain(ring, voltage):
    """Slope (Hz/V) of the behavioural ring's segment that holds `voltage`."""
    volts, hertz = np.array(ring.volts), np.array(ring.hertz)
    index = int(np.clip(np.searchsorted(volts, voltage, side="right") - 1, 0, volts.size - 2))
    return float((hertz[index + 1] - hertz[index]) / (volts[index + 1] - volts[index]))


def loop_lines(inputs, setting):
    model = inputs.model
    near = np.abs(np.array(inputs.errors)) <= LAW_SPAN + 1e-15
    return [
        f"charge law at pump code {setting.pump}, output held at {inputs.held:.4f} V (lock voltage "
        f"{setting.voltage:.4f} V): " + ", ".join(f"{error * 1e12:+.0f} ps {value * 1e15:+.2f} fC" for error, value
                                                 in zip(np.array(inputs.errors)[near], np.array(inputs.charges)[near])),
        f"ring band {inputs.ring.band}: " + ", ".join(f"{volts:.4f} V {hertz / 1e9:.5f} GHz" for volts, hertz
                                                       in zip(inputs.ring.volts, inputs.ring.hertz)),
        f"phase-domain loop: ICP {model.icp * 1e6:.2f} uA, KVCO {model.kvco / 1e9:.3f} GHz/V (band curve "
        f"{setting.kvco / 1e9:.3f}), N {model.division:g}, bandwidth {model.bandwidth() / 1e6:.3f} MHz, "
        f"phase margin {model.phase_margin():.1f} deg, peaking {model.peaking_db():.2f} dB",
    ]


def show(values, every=SHOWN):
    return " ".join(f"{value / 1e6:+.3f}" for value in values[::every])


def step_run(corner, folder, settle=SETTLE, window=WINDOW, hertz=STEP):
    """Measure the blocks, run the stepped deck beside the loop's inputs, and the model; returns the figure."""
    folder = Path(folder)
    clock = loop.Clock()
    sequence = step_sequence(settle, window)
    print(f"run kinds: {SPICE_KIND}; and the {MODEL_KIND}")
    print(f"channel: {loop.INTEGER.label}, corner {corner.name}, ring step {hertz / 1e6:+.1f} MHz "
          f"{settle} cycles after the first fb edge, {window} cycles read after it")

    curve, divider, setting = measure_blocks(corner, folder, clock)
    ring = ringmodel.fit_ring(curve)
    print(f"setting: band {setting.band}, lock voltage {setting.voltage:.4f} V, KVCO {setting.kvco / 1e9:.3f} GHz/V "
          f"on the band's curve, preset code {setting.preset} ({setting.preset_level:.4f} V, "
          f"{(setting.preset_level - setting.voltage) * 1e3:+.2f} mV), pump code {setting.pump}")
    print(f"sequence: DAC at the preset code and pump on from the start, release at {sequence.release * 1e9:.2f} ns, "
          f"first fb edge at {sequence.first_feedback * 1e9:.2f} ns ({sequence.error * 1e12:.0f} ps after ref), "
          f"step at {sequence.step_time * 1e9:.2f} ns, stop at {sequence.stop * 1e9:.1f} ns")

    text = corner.netlist.read_text()
    divisions = loop.INTEGER.divisions(sequence.cycles + 10)
    body = step_body(corner, text, setting, ring, divider, sequence, divisions, hertz)
    state, voltages = loop.operating_point(body, folder, "step_op")
    for node in ("vctrl", "xringdiv.dx", "xringdiv.p"):
        if node not in voltages:
            raise SimulationError(f"{state} sets no {node}")
    print(f"operating point: {len(voltages)} nodes, vctrl {voltages['vctrl']:.4f} V, "
          f"{clock.lap('operating point'):.1f} s CPU")

    # The loop's inputs run one at a time beside the settling run, two
    # ngspice processes at most. The early stop of the settling deck is set
    # beyond the run's end.
    step = loop.FAST_STEP if corner.name == "fast" else loop.MAX_STEP
    control = loop.settle_control(2 * sequence.stop, sequence.stop, COLUMNS, "step.txt", step)
    log = folder / "step_settle.log"
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(measure_loop, corner, folder / "loop", setting)
        try:
            own = run_timed(body + f".include {state.name}\n" + control, folder, "step_settle")[1]
        finally:
            wall = time.monotonic() - started
        inputs = side.result()
    both = clock.lap("settling run and the loop's inputs")
    print(f"settling run: {own:.0f} s CPU, {wall:.0f} s wall; loop inputs beside it {both - own:.0f} s CPU, "
          f"{inputs.seconds:.0f} s wall")
    for line in loop_lines(inputs, setting):
        print(line)

    try:
        times, waves = read_table(folder / "step.txt", COLUMNS)
        spice = spice_response(times, waves, sequence, setting.target, hertz)
        edges, errors = loop.phase_record(times, waves, corner.vdd)
    except (SimulationError, measure.MeasurementError) as error:
        raise StepError(f"settling run: {error}; see {log}") from None
    vctrl = float(np.interp(sequence.release, times, waves["v(vctrl)"]))
    start = float(np.interp(sequence.first_feedback, times, waves["v(vctrl)"]))
    initial = ring.frequency(start) - setting.target
    print(f"release: vctrl {vctrl:.4f} V against the measured level {setting.preset_level:.4f} V; at the first "
          f"fb edge {start:.4f} V, the ring {initial / 1e6:+.3f} MHz off the target")
    before = (edges > sequence.step_time - 10 * PERIOD) & (edges < sequence.step_time)
    print(f"phase error: the 10 cycles before the step within {np.max(np.abs(errors[before])) * 1e12:.1f} ps, "
          f"after it peak {np.max(np.abs(errors[edges > sequence.step_time])) * 1e12:.1f} ps")

    started = time.process_time()
    model, preset = model_response(inputs.model, sequence, initial, hertz)
    model_seconds = time.process_time() - started

    after = sequence.settle
    figure, worst = model_error_pct(spice[after:], model[after:], hertz)
    print(f"before the step (MHz, cycles -{SHOWN} to -1 every cycle): settling run "
          f"{show(spice[after - SHOWN:after], 1)}; model {show(model[after - SHOWN:after], 1)}")
    print(f"settling run response (MHz, from the step every {SHOWN} cycles): {show(spice[after:])}")
    print(f"model response (MHz, from the step every {SHOWN} cycles):         {show(model[after:])}")
    print(f"of which the preset's (MHz, from the step every {SHOWN} cycles):  {show(preset[after:])}")
    print(f"largest difference: cycle {worst} after the step, settling run {spice[after + worst] / 1e6:+.3f} MHz, "
          f"model {model[after + worst] / 1e6:+.3f} MHz")

    # The deck's ring runs on straight segments between its curve's points,
    # so its gain at the lock voltage can differ from the transistor ring's.
    gain = segment_gain(ring, setting.voltage)
    alike, _ = model_response(dataclasses.replace(inputs.model, kvco=gain), sequence, initial, hertz)
    share, cycle = model_error_pct(spice[after:], alike[after:], hertz)
    print(f"for comparison, not the figure: with the deck ring's own gain at the lock voltage, "
          f"{gain / 1e9:.3f} GHz/V, the model differs by {share:.2f} % of the step at most (cycle {cycle})")
    print("cpu time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in clock.steps)
          + f", phase-domain model {model_seconds:.1f} s, ngspice total "
          f"{sum(seconds for _, seconds in clock.steps):.0f} s")
    return figure, abs(setting.preset_level - setting.voltage)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.step")
    parser.add_argument("--settle", type=int, default=SETTLE, help="cycles from the first fb edge to the step")
    parser.add_argument("--window", type=int, default=WINDOW, help="cycles read after the step")
    args = parser.parse_args(argv)
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    try:
        corner = Corner.from_environment()
        figure, gap = step_run(corner, Path(corner.folder) / "step", args.settle, args.window)
    except (SimulationError, measure.MeasurementError, mash.BuildError, StepError, loop.BenchError,
            ImportError, ValueError, RuntimeError) as error:
        print(f"frequency step (settling run and phase-domain model) gave no figure: {error}", file=sys.stderr)
        return 1
    print(f"preset_gap_mv = {gap * 1e3:.2f}")
    print(f"model_error_pct = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
