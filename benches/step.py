# ============================================================================
# step.py    frequency step on the locked loop, model against transistors
# ============================================================================

import argparse
import dataclasses
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import calibration, loop
from model import loopsim, mash, ringmodel, trim
from sim import measure
from model.sequence import CODE_CHANGE, PERIOD, Sequence
from sim.spice import Corner, SimulationError, read_table, run

# ----------------------------------------------------------------------------
# Run settings
# ----------------------------------------------------------------------------

STEP        = 20e6       # Hz, on the ring's free-running frequency
WAIT        = 8e-9       # s, start to release
SETTLE      = 50         # reference cycles from the first fb edge to the step
WINDOW      = 250        # reference cycles read after the step (1 us)
SHOWN       = 10         # cycles between logged values
START_ERROR = 0.0        # s, first fb edge after its reference edge
MODEL_LEAD  = 200        # model cycles of preset before the deck's first cycle
MODEL_SEED  = 1
DAC_MATCH   = 0.1e-3     # V, model DAC against its preset level at release
AGREEMENT   = 0.01       # share of the step, ring phase against its monitor

# The step stands well above what is left of the preset error when it comes
# (2.1 MHz at most, at slow) and far inside the PFD's range (the phase error
# peaked at 350 to 480 ps after it over the three corners).

SPICE_KIND = ("settling run, behavioural ring and dividers fitted at this corner, PFD, pump, filter, "
              "bias and preset DAC as transistors")
MODEL_KIND = ("time-domain loop model (model.loopsim), one reference cycle a step, on this corner's "
              "measured band curve, DAC levels and pump current")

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
    """The ring model's text with its free-running frequency stepped by `hertz` at `moment` (s)."""
    found = BDEV.findall(text)
    if len(found) != 1:
        raise StepError(f"the ring model holds {len(found)} Bdev current lines into dx, one expected")
    term = f" + {hertz / 1e9:.12g} * (time > {moment:.12g} ? 1 : 0)"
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


def model_corner(corner, curve, levels, setting, rscale, cscale):
    """The model's corner: the band's measured curve, DAC levels, and the pump measured at its code."""
    data = loopsim.CornerData.measured(corner.name, corner.vdd, rscale, cscale, curve.volts,
                                       {curve.band: curve.hertz}, levels)
    currents = [data.pump_current(code) for code in range(loopsim.PUMP_CODES)]
    currents[setting.pump] = setting.current
    return dataclasses.replace(data, pump=tuple(currents))


def model_response(data, setting, sequence, word, hertz=STEP, lead=MODEL_LEAD):
    """The model's deviation (Hz) over the same cycles as spice_response.

    The model starts with its DAC and filter at 0 V, so it runs `lead`
    cycles of preset ahead of the deck's first cycle, enough for the DAC
    to reach its level, and its cycle m is the deck's cycle m - lead.
    """
    model = loopsim.Loop(data, seed=MODEL_SEED, start_error=sequence.error)
    release = lead + sequence.release_index
    stepped = lead + sequence.step_index
    deviation = []
    for index in range(stepped + sequence.window):
        opened = index >= release
        if index == release:
            level = data.preset_level(setting.preset)
            if abs(model.dac - level) > DAC_MATCH:
                raise StepError(f"the model's DAC reached {model.dac:.4f} V of {level:.4f} V by the release; "
                                f"its lead of {lead} cycles is too short")
        if index == stepped:
            model.offset(hertz)
        before = model.phase
        model.cycle(loopsim.Controls(setting.band, setting.pump, setting.preset, div_rst=not opened,
                                     pfd_rst=not opened, cp_en=True, preset=not opened, k=word))
        deviation.append((model.phase - before) / PERIOD - setting.target)
    return np.array(deviation[lead + sequence.first_index:])


def model_error_pct(spice, model, hertz):
    """Model agreement in percent of the step, and the cycle after the step where it falls.

    Model agreement is the largest difference between the output frequency
    deviation of the settling run and that of the time-domain model after a
    step of the ring's free-running frequency, each averaged over every
    reference cycle, as a share of the step. The locked 6.0 GHz loop is
    stepped by +20 MHz and read for 250 reference cycles (1 us), and the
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
    """DAC levels, the logic's band and codes, the divider and the pump, as the loop bench takes them."""
    channel = loop.INTEGER
    levels = loop.dac_levels(corner, folder / "dac")
    clock.lap("DAC levels")
    print(f"DAC levels: code 0 {levels[0]:.4f} V, code 63 {levels[-1]:.4f} V, "
          f"mean step {np.mean(np.diff(levels)) * 1e3:.3f} mV")

    try:
        chosen = calibration.calibrate(corner, channel, folder / "logic", levels)
        rscale = calibration.header_param(corner, "rscale")
        cscale = calibration.header_param(corner, "cscale")
    except calibration.CalibrationError as error:
        raise StepError(str(error)) from None
    clock.lap("logic and the curves it reached")
    for line in calibration.lines(chosen):
        print(line)
    curve = chosen.curve
    print(f"band {curve.band} curve: " + ", ".join(
        f"{volts:.2f} V {hertz / 1e9:.4f} GHz" for volts, hertz in zip(curve.volts, curve.hertz)))

    measured = loop.fit_divider(corner, folder / "divider", channel.target, channel.word)
    clock.lap("divider chain")
    divider = loop.model_divider(measured)
    print(f"divider: {measured.source}, ring edge to fb edge {measured.delay * 1e12:.1f} ps, "
          f"fb edge {measured.edge * 1e12:.1f} ps (model {divider.edge * 1e12:.1f} ps)")

    current = loop.pump_currents(corner, folder / "pump", (chosen.icp,))[chosen.icp]
    clock.lap("pump current")
    try:
        voltage = trim.lock_voltage(curve, channel.target)
    except ValueError as error:
        raise StepError(f"the logic's band {chosen.band}: {error}") from None

    # the run starts at the preset code, so the DAC has nothing to move
    level = float(levels[chosen.code])
    setting = trim.Setting(chosen.band, channel.target, channel.division, voltage, trim.gain(curve, voltage),
                           chosen.code, level, chosen.code, level, chosen.icp, current)
    return curve, levels, divider, setting, rscale, cscale


def show(values, every=SHOWN):
    return " ".join(f"{value / 1e6:+.3f}" for value in values[::every])


def step_run(corner, folder, settle=SETTLE, window=WINDOW, hertz=STEP):
    """Measure the blocks, run the stepped deck and the model; returns the figure."""
    folder = Path(folder)
    clock = loop.Clock()
    sequence = step_sequence(settle, window)
    print(f"run kinds: {SPICE_KIND}; and the {MODEL_KIND}")
    print(f"channel: {loop.INTEGER.label}, corner {corner.name}, ring step {hertz / 1e6:+.1f} MHz "
          f"{settle} cycles after the first fb edge, {window} cycles read after it")

    curve, levels, divider, setting, rscale, cscale = measure_blocks(corner, folder, clock)
    ring = ringmodel.fit_ring(curve)
    print(f"setting: band {setting.band}, lock voltage {setting.voltage:.4f} V, KVCO {setting.kvco / 1e9:.3f} GHz/V, "
          f"preset code {setting.preset} ({setting.preset_level:.4f} V, "
          f"{(setting.preset_level - setting.voltage) * 1e3:+.2f} mV), pump code {setting.pump} "
          f"({setting.current * 1e6:.1f} uA)")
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

    # the early stop of the settling deck is set beyond the run's end
    step = loop.FAST_STEP if corner.name == "fast" else loop.MAX_STEP
    control = loop.settle_control(2 * sequence.stop, sequence.stop, COLUMNS, "step.txt", step)
    log = folder / "step_settle.log"
    try:
        run(body + f".include {state.name}\n" + control, folder, "step_settle")
    finally:
        print(f"settling run: {clock.lap('settling run'):.0f} s CPU")
    try:
        times, waves = read_table(folder / "step.txt", COLUMNS)
        spice = spice_response(times, waves, sequence, setting.target, hertz)
        edges, errors = loop.phase_record(times, waves, corner.vdd)
    except (SimulationError, measure.MeasurementError) as error:
        raise StepError(f"settling run: {error}; see {log}") from None
    vctrl = float(np.interp(sequence.release, times, waves["v(vctrl)"]))
    print(f"release: vctrl {vctrl:.4f} V against the measured level {setting.preset_level:.4f} V")
    before = (edges > sequence.step_time - 10 * PERIOD) & (edges < sequence.step_time)
    print(f"phase error: the 10 cycles before the step within {np.max(np.abs(errors[before])) * 1e12:.1f} ps, "
          f"after it peak {np.max(np.abs(errors[edges > sequence.step_time])) * 1e12:.1f} ps")

    started = time.process_time()
    data = model_corner(corner, curve, levels, setting, rscale, cscale)
    model = model_response(data, setting, sequence, loop.INTEGER.word, hertz)
    model_seconds = time.process_time() - started

    after = sequence.settle
    figure, worst = model_error_pct(spice[after:], model[after:], hertz)
    print(f"before the step (MHz, cycles -{SHOWN} to -1 every cycle): settling run "
          f"{show(spice[after - SHOWN:after], 1)}; model {show(model[after - SHOWN:after], 1)}")
    print(f"settling run response (MHz, from the step every {SHOWN} cycles): {show(spice[after:])}")
    print(f"model response (MHz, from the step every {SHOWN} cycles):         {show(model[after:])}")
    print(f"largest difference: cycle {worst} after the step, settling run {spice[after + worst] / 1e6:+.3f} MHz, "
          f"model {model[after + worst] / 1e6:+.3f} MHz")
    print("cpu time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in clock.steps)
          + f", time-domain model {model_seconds:.1f} s, ngspice total "
          f"{sum(seconds for _, seconds in clock.steps):.0f} s")
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.step")
    parser.add_argument("--settle", type=int, default=SETTLE, help="cycles from the first fb edge to the step")
    parser.add_argument("--window", type=int, default=WINDOW, help="cycles read after the step")
    args = parser.parse_args(argv)
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    try:
        corner = Corner.from_environment()
        figure = step_run(corner, Path(corner.folder) / "step", args.settle, args.window)
    except (SimulationError, measure.MeasurementError, mash.BuildError, StepError, loop.BenchError,
            loopsim.MissingBand, ImportError, ValueError, RuntimeError) as error:
        print(f"frequency step (settling run and time-domain model) gave no figure: {error}", file=sys.stderr)
        return 1
    print(f"model_error_pct = {figure:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
