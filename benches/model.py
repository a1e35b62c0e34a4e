# ============================================================================
# model.py    phase-domain model fed from block runs at one corner
# ============================================================================

import copy
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from model import channel, loopsim, mash, pll, trim
from sim import blockruns, charge, dac, near_window, pump, ringnoise, tuning
from sim.measure import MeasurementError
from sim.spice import Corner, SimulationError

from benches import calibration
from benches.closed_loop import Channel

RUN_KIND = ("model: the phase-domain loop model (model/pll.py) and the time-domain loop "
            "model with the logic's RTL, fed from schematic transistor runs of every block "
            "at this corner; jitter and phase noise are estimates from simulated noise "
            "sensitivities and device noise")

LEVELS      = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
PERIOD      = 1 / channel.F_REF
NOISE_GRID  = np.logspace(3, 9, 601)           # Hz
JITTER_BAND = (10e3, 100e6)                    # Hz
SPUR_INTEGER = 1                               # I of the fractional sweep
AVERAGE     = 64                               # reference cycles, lock row's average
TOLERANCE   = 0.5e6                            # Hz
AFTER_LOCK  = 600                              # reference cycles run on after LOCKED
NOISE_CODE  = 10                               # pump code of the noise run
LAW_CHANNEL = (1, 40, True)                    # the fractional law serves this channel's code and voltage
GAIN_SPAN   = 40e-12                           # s, the fractional law's slope near its lock point
OFFSET_CODES = (0, 10, 31)                     # pump codes of the offset's share
SWING       = 0.45e-9                          # s, the modulator's phase swing either side
PLOT        = "phase_noise.png"
PLOT_SIZE   = 100_000
GRID_STEP   = 10e-3                            # V, ring runs near the lock voltages
GRID_MARGIN = 20e-3                            # V, beyond the span of a band's lock voltages
GAIN_STEP   = 10e-3                            # V, KVCO from the frequencies this far either side
RING_OFFSETS = (0.0, 1e-3, -1e-3, 2e-3, -2e-3)    # V, from the lock voltage, taken in turn
RING_RUNS   = 2                                # ring-noise runs side by side
LOCK_RUNS   = 4                                # lock records side by side

RING_CHANNEL = Channel("int", "6.0 GHz integer", 3, 0)
LOCK_CHANNELS = [Channel(f"i{integer}", f"I {integer} integer", integer, 0) for integer in range(5)] + [
    Channel("f0_1", "I 0, F 1", 0, 1), Channel("f1_40", "I 1, F 40", 1, 40),
    Channel("f2_32", "I 2, F 32", 2, 32), Channel("f4_63", "I 4, F 63", 4, 63)]


class BenchError(RuntimeError):
    pass


def seconds():
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def header_param(corner, name):
    try:
        return calibration.header_param(corner, name)
    except calibration.CalibrationError as error:
        raise BenchError(str(error)) from None


# ----------------------------------------------------------------------------
# Trim of every channel
# ----------------------------------------------------------------------------

def every_channel():
    for integer in range(5):
        yield integer, 0, False
        for fraction in range(1, 64):
            yield integer, fraction, True


# The runs of fractional mode at F = 0 and of every eighth fractional
# channel, once locked, switch to integer mode, and those channels' runs then
# switch back, without a restart. Each switch runs the whole sequence again,
# and the switches of all 315 fractional channels held the bench past its
# time limit. A switched entry's key is the channel entered and the one left.
SWITCH_FRACTIONS = (8, 16, 24, 32, 40, 48, 56, 63)


def switch_sources():
    """{source channel: modes switched to in turn}."""
    sources = {}
    for integer in range(5):
        sources[(integer, 0, True)] = (False,)
        for fraction in SWITCH_FRACTIONS:
            sources[(integer, fraction, True)] = (False, True)
    return sources


def switch_keys(source, modes):
    """Key of each leg: (I, F, mode) entered, then (F, mode) of the channel left."""
    integer, fraction, fractional = source
    keys, left = [], (fraction, fractional)
    for mode in modes:
        entered = (integer, fraction if mode else 0, mode)
        keys.append(entered + left)
        left = entered[1:]
    return keys


def entry_name(key):
    integer, fraction, fractional = key[:3]
    name = f"I {integer} F {fraction}{'' if fractional else ' integer'}"
    if len(key) == 3:
        return name
    return f"{name} switched from {'F ' + str(key[3]) if key[4] else 'integer mode'}"


@dataclass(frozen=True)
class Point:
    integer:  int
    fraction: int
    band:     int
    icp:      int
    code:     int
    target:   float              # Hz
    voltage:  float              # V, lock voltage on the band's 10 mV grid
    kvco:     float              # Hz/V, over GAIN_STEP either side
    key:      tuple = None       # a switched entry's key, None for a channel started in its mode

    @property
    def name(self):
        return f"I {self.integer} F {self.fraction}" if self.key is None else entry_name(self.key)

    def line(self):
        return (f"{self.name} (band {self.band}, pump code {self.icp}, preset code {self.code}, "
                f"lock voltage {self.voltage:.4f} V, KVCO {self.kvco / 1e9:.3f} GHz/V)")


def coarse_voltage(data, band, target, where):
    """Lock voltage on a band's measured curve, which must hold the target in the control window."""
    curve = data.hertz[band]
    if not curve[0] <= target <= curve[-1]:
        raise BenchError(f"{where}: the logic chose band {band}, whose curve runs "
                         f"{curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz over {data.volts[0]} to "
                         f"{data.volts[-1]} V, for {target / 1e9:.4f} GHz")
    return float(np.interp(target, curve, data.volts))


def grid_levels(voltages):
    """10 mV grid over the lock voltages of a band, GRID_MARGIN beyond both ends."""
    low = np.floor(min(voltages) / GRID_STEP) * GRID_STEP - GRID_MARGIN
    high = np.ceil(max(voltages) / GRID_STEP) * GRID_STEP + GRID_MARGIN
    count = int(round((high - low) / GRID_STEP)) + 1
    return [round(float(low + index * GRID_STEP), 6) for index in range(count)]


def lock_point(volts, hertz, target):
    """(lock voltage, KVCO) on a band's fine grid, KVCO over GAIN_STEP either side of the lock."""
    volts, hertz = np.asarray(volts, dtype=float), np.asarray(hertz, dtype=float)
    if volts.size < 3 or np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise MeasurementError("the fine grid must rise in both voltage and frequency")
    if not hertz[0] <= target <= hertz[-1]:
        raise MeasurementError(f"{target / 1e9:.4f} GHz is outside the grid's "
                               f"{hertz[0] / 1e9:.4f} to {hertz[-1] / 1e9:.4f} GHz")
    voltage = float(np.interp(target, hertz, volts))
    if voltage - GAIN_STEP < volts[0] - 1e-9 or voltage + GAIN_STEP > volts[-1] + 1e-9:
        raise MeasurementError(f"the lock voltage {voltage:.4f} V lies within {GAIN_STEP * 1e3:.0f} mV "
                               f"of the grid's end ({volts[0]:.3f} to {volts[-1]:.3f} V)")
    above, below = np.interp([voltage + GAIN_STEP, voltage - GAIN_STEP], volts, hertz)
    return voltage, float((above - below) / (2 * GAIN_STEP))


def grid_repeat(first, second):
    """Share by which two grids' KVCO of one channel differ; raises over tuning.GAIN_MOVE."""
    values = np.array([first.kvco, second.kvco], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError(f"KVCO of the law's channel is {values[0]:.4g} and {values[1]:.4g} Hz/V on its two grids")
    share = abs(values[1] - values[0]) / values[0]
    if share > tuning.GAIN_MOVE:
        raise BenchError(f"the law's channel reads KVCO {values[0] / 1e9:.4f} and {values[1] / 1e9:.4f} GHz/V on "
                         f"two ring grids of band {first.band}, over {tuning.GAIN_MOVE * 100:g} % apart")
    return share


def lock_points(corner, folder, data, codes, logs):
    """Point of every channel: the logic's codes, and the lock voltage and KVCO on 10 mV ring runs.

    A key is a channel (I, F, fractional) or a switched entry's key, whose
    first three terms are the channel entered."""
    coarse, wanted = {}, {}
    for item, chosen in codes.items():
        target = loopsim.target_frequency(*item[:3])
        where = f"{entry_name(item)}, logic run {logs[item]}"
        coarse[item] = coarse_voltage(data, chosen.band, target, where)
        wanted.setdefault(chosen.band, []).append(coarse[item])
    levels = {band: grid_levels(voltages) for band, voltages in sorted(wanted.items())}
    curves = tuning.sweep(corner, levels, folder)
    points = {}
    for item, chosen in codes.items():
        curve = curves[chosen.band]
        target = loopsim.target_frequency(*item[:3])
        try:
            voltage, kvco = lock_point(curve.volts, curve.hertz, target)
        except MeasurementError as error:
            raise BenchError(f"{entry_name(item)} on band {chosen.band}: {error}; see {folder}") from None
        points[item] = Point(item[0], item[1], chosen.band, chosen.icp, chosen.code, target, voltage, kvco,
                             None if len(item) == 3 else item)
    return points, levels, curves


def switched_entries(data, codes, logs, limit):
    """({key: Leg} of the switches that settled locked in the control window, [misses])."""
    entries, misses = {}, []
    for source, modes in switch_sources().items():
        keys = switch_keys(source, modes)
        legs = codes[source].legs
        if not legs:
            misses.append(f"{entry_name(source)}: never locked, so no switch was made; see {logs[source]}")
            continue
        for key, leg in zip(keys, legs):
            held = f"band {leg.band}, pump code {leg.icp}, preset code {leg.code}"
            if leg.locked is None:
                misses.append(f"{entry_name(key)}: not settled within {limit} cycles of the switch, "
                              f"holding {held}; see {logs[source]}")
                continue
            try:
                coarse_voltage(data, leg.band, loopsim.target_frequency(*key[:3]), entry_name(key))
            except BenchError as error:
                misses.append(f"{error}; see {logs[source]}")
                continue
            entries[key] = leg
    return entries, misses


# The ring-noise run can still refuse a control voltage (its kick-linearity
# check failed at 0.2 and 0.35 V at slow in runs of the ring alone), so the
# run is taken at the nearest voltage within 2 mV that passes, and the log
# says so. Its noise is scaled to each channel's frequency in any case.
def ring_at(corner, folder, band, voltage, measure=ringnoise.ring_noise):
    """(ring noise, voltage run, first failure or None) near `voltage`.

    The offsets run RING_RUNS at a time, and the first in RING_OFFSETS's
    order that solves is taken."""
    def one(index):
        try:
            return measure(corner, Path(folder) / ("ring" if index == 0 else f"ring{index + 1}"), band,
                           voltage + RING_OFFSETS[index]), None
        except (MeasurementError, SimulationError) as error:
            return None, error

    first = None
    indices = list(range(len(RING_OFFSETS)))
    for start in range(0, len(indices), RING_RUNS):
        batch = indices[start:start + RING_RUNS]
        with ThreadPoolExecutor(max_workers=len(batch)) as pool:
            outcomes = list(pool.map(one, batch))
        for index, (ring, error) in zip(batch, outcomes):
            if ring is not None:
                return ring, voltage + RING_OFFSETS[index], first
            first = first or error
    raise BenchError(f"ring noise of band {band}: no run within {max(RING_OFFSETS) * 1e3:.0f} mV of "
                     f"{voltage:.4f} V solved; the first said: {first}")


def pump_line(points):
    """The pump codes in use and their distance from both ends of the range."""
    used = sorted({point.icp for point in points})
    top = loopsim.PUMP_CODES - 1
    counts = {code: sum(point.icp == code for point in points) for code in used}
    listed = ", ".join(f"{code} ({counts[code]})" for code in used)
    return (f"pump codes in use (channels): {listed}; the lowest, {used[0]}, is {used[0]} codes above 0 "
            f"and the highest, {used[-1]}, is {top - used[-1]} codes below {top}")


def trim_gain_line(points, gains):
    """The trim's gain between its pair of codes against KVCO at the lock voltage, every channel."""
    if not points or set(gains) != set(points):
        raise BenchError(f"trim gains for {len(gains)} channels against {len(points)} points")
    ratios = {}
    for item, point in points.items():
        gain, kvco = gains[item], point.kvco
        if gain is None or kvco is None or not (np.isfinite(gain) and np.isfinite(kvco) and kvco > 0):
            raise BenchError(f"{point.name}: trim gain {gain!r} Hz/V against KVCO {kvco!r} Hz/V")
        ratios[item] = gain / kvco
    worst = max(ratios, key=lambda item: abs(ratios[item] - 1))
    mean = float(np.mean(list(ratios.values())))
    share = float(np.mean([abs(ratio - 1) <= 0.1 for ratio in ratios.values()]))
    return (f"trim's gain against KVCO: worst {ratios[worst]:.3f} at {points[worst].name}, "
            f"mean {mean:.3f}, {share * 100:.1f} % of {len(ratios)} channels within 10 %")


# A switched integer entry at the lock voltage of the channel started in
# integer mode takes that channel's law, scaled by the DC currents of the two
# codes, as every fractional channel takes the one fractional law. Entries
# of another lock voltage differ only in their pump code, and the bandwidth
# rises with the law's slope, which rises with the code, while the peaking is
# least between the ends, so their laws run at the least and greatest code
# of each lock voltage only.
def law_plan(points):
    """({(pump code, lock voltage): first key}, [switched integer keys left between them],
    {switched integer key: started channel whose law it scales})."""
    items = sorted((item for item in points if not item[2]), key=lambda item: (len(item), item))
    if not items:
        raise BenchError("no integer channel to take a law near lock from")
    started = {points[item].voltage: item for item in items if len(item) == 3}
    groups, scaled = {}, {}
    for item in items:
        if len(item) > 3 and points[item].voltage in started:
            scaled[item] = started[points[item].voltage]
        elif len(item) > 3:
            groups.setdefault(points[item].voltage, []).append(points[item].icp)
    ends = {(min(codes), voltage) for voltage, codes in groups.items()}
    ends |= {(max(codes), voltage) for voltage, codes in groups.items()}
    laws, between = {}, []
    for item in items:
        if item in scaled:
            continue
        law = (points[item].icp, points[item].voltage)
        if len(item) == 3 or law in ends or law in laws:
            laws.setdefault(law, item)
        else:
            between.append(item)
    return laws, between, scaled


def near_gains(corner, folder, points):
    """{integer key: near_law at its pump code and lock voltage}, the laws side by side.

    Keys with the same pump code and lock voltage share one law, named by
    the first of them; switched keys that law_plan leaves between or scales are left out."""
    laws, _, scaled = law_plan(points)
    items = [item for item in points if not item[2] and item not in scaled
             and (points[item].icp, points[item].voltage) in laws]

    def one(item):
        point = points[item]
        name = f"i{point.integer}" if len(item) == 3 else f"i{point.integer}_band{point.band}_code{point.icp}"
        return blockruns.near_law(corner, Path(folder) / name, point.icp, point.voltage)

    firsts = list(laws.values())
    with ThreadPoolExecutor(max_workers=len(firsts)) as pool:
        found = dict(zip(firsts, pool.map(one, firsts)))
    return {item: found[laws[(points[item].icp, points[item].voltage)]] for item in items}


def lock_time(record, target):
    """Reference cycles from the enable to lock in a logic run's record."""
    try:
        return loopsim.lock_cycles(record["frequency"], record["first"], target, AVERAGE, TOLERANCE,
                                   AFTER_LOCK // 2)
    except ValueError as error:
        raise BenchError(f"lock record: {error}") from None


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot(freq, noise, label, path):
    figure = Figure(figsize=(5, 3.6), dpi=80)
    axes = figure.subplots()
    for name, density in noise.items():
        axes.semilogx(freq, 10 * np.log10(np.maximum(density / 2, 1e-30)), linewidth=0.9,
                      label=name, color="black" if name == "total" else None)
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"phase noise by source, {label} (model estimate)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    if path.stat().st_size > PLOT_SIZE:
        raise MeasurementError(f"{path} is {path.stat().st_size} bytes, over {PLOT_SIZE}")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def block_runs(corner, folder):
    """The block runs that need no tuning curve, one after another."""
    runs = {"dac": np.asarray(dac.dac_levels(corner, folder / "dac"), dtype=float),
            "filter": blockruns.filter_transfer(corner, folder / "filter"),
            "reset": blockruns.reset_pulse(corner, folder / "reset")}
    with ThreadPoolExecutor(max_workers=2) as pool:
        windows = [pool.submit(near_window.near_window, corner, folder / name, frac=frac)
                   for name, frac in (("near", False), ("near_frac", True))]
        runs["near"], runs["near_frac"] = [window.result() for window in windows]
    runs["pumps"] = blockruns.pump_table(corner, folder / "pump")
    runs["offsets"] = pump.offset_currents(corner, folder / "offset", OFFSET_CODES)
    runs["noise"] = blockruns.pump_noise(corner, folder / "pump_noise", NOISE_CODE)
    runs["offset_noise"] = blockruns.pump_noise(corner, folder / "offset_noise", NOISE_CODE, offset=True)
    return runs


def measure(corner, folder):
    """Every block run that the model takes, at this corner, the tuning sweep beside the others."""
    started = seconds()

    # The vco bench checks the convergence of this same sweep at every corner,
    # so it is checked here only on the lock voltages' grid
    with ThreadPoolExecutor(max_workers=1) as pool:
        others = pool.submit(block_runs, corner, folder)
        curves = tuning.sweep(corner, {band: list(LEVELS) for band in range(tuning.BANDS)},
                              folder / "tuning", check=0, periods=tuning.BANK_PERIODS)
        runs = others.result()
    runs["curves"] = {band: curve.hertz[:len(LEVELS)] for band, curve in curves.items()}
    print(f"cpu: tuning curves of 32 bands, and beside them the DAC levels, filter AC run, PFD reset "
          f"pulse and near windows, pump currents, offset currents and noise runs {seconds() - started:.0f} s")
    return runs


def main():
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)
    try:
        corner = Corner.from_environment()
        return run(corner, Path(corner.folder) / "model")
    except (SimulationError, MeasurementError, calibration.CalibrationError, BenchError,
            mash.BuildError, ValueError, KeyError) as error:
        print(f"model bench gave no figure: {error}", file=sys.stderr)
        return 1


def run(corner, folder):
    begun = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"run kind: {RUN_KIND}")
    rscale, cscale = header_param(corner, "rscale"), header_param(corner, "cscale")
    runs = measure(corner, folder)
    reset_time = runs["reset"][0]
    near, near_frac = runs["near"], runs["near_frac"]
    shares = {code: offset / ((up + down) / 2) for code, (up, down, offset) in runs["offsets"].items()}
    bleed = float(np.mean(list(shares.values())))
    detector = (reset_time, near.window, near_frac.up.passed, bleed)
    data = loopsim.CornerData.measured(corner.name, corner.vdd, rscale, cscale, LEVELS,
                                       runs["curves"], runs["dac"], reset=reset_time, window=near.window,
                                       window_frac=near_frac.up.passed, bleed=bleed)
    freq, z = runs["filter"]
    impedance = pll.MeasuredImpedance(freq, z)
    table = runs["pumps"]
    noise_freq, noise_current = runs["noise"]
    print(f"filter: |Z| {abs(impedance(np.array([1e5]))[0]) / 1e3:.1f} kOhm at 100 kHz, "
          f"{abs(impedance(np.array([3e6]))[0]) / 1e3:.2f} kOhm at 3 MHz")
    print(f"PFD reset pulse {reset_time * 1e12:.1f} ps; pump code 0 up {table[0][0] * 1e6:.2f} "
          f"down {table[0][1] * 1e6:.2f} uA, code 31 up {table[31][0] * 1e6:.2f} down {table[31][1] * 1e6:.2f} uA")
    for side, judged in (("up", near.up), ("down", near.down)):
        print(f"PFD near window, {side} pulse the wider: high to {judged.passed * 1e12:.2f} ps, low from "
              f"{judged.failed * 1e12:.2f} ps (phase errors {judged.error * 1e12:.2f} ps and "
              f"{judged.bracket * 1e12:.2f} ps beyond)")
    print(f"PFD near window taken {near.window * 1e12:.2f} ps, {near.runs} runs at a "
          f"{near.step * 1e12:g} ps step, bracket held at {near.check * 1e12:g} ps")
    for side, judged in (("up", near_frac.up), ("down", near_frac.down)):
        print(f"PFD near window with frac high, {side} pulse the wider: high to {judged.passed * 1e12:.2f} ps, "
              f"low from {judged.failed * 1e12:.2f} ps (phase error {judged.error * 1e12:.2f} ps)")
    print("fractional-mode offset against the mean pump current at 0.35 V: "
          + ", ".join(f"code {code} {share * 100:.2f} %" for code, share in shares.items())
          + f"; taken {bleed * 100:.2f} %, {bleed * PERIOD * 1e12:.1f} ps of the period")

    # The fractional law needs the code and lock voltage of the channel it
    # serves, so that channel is calibrated alone on a short ring grid of
    # its band, beside the calibration of every channel, which must then
    # agree with it. The law is taken from where the offset's charge
    # balances the up pulse's, estimated from the DC currents at its code.
    trims = {band: trim.TuningCurve(band, LEVELS, hertz) for band, hertz in runs["curves"].items()}
    law_logic = calibration.LogicRun(folder / "law_logic")
    law_logs = {LAW_CHANNEL: folder / "law_logic" / "codes0" / "run.log"}

    def law_side():
        law_codes = calibration.channel_codes(corner, [LAW_CHANNEL], trims, runs["dac"], law_logic, detector,
                                              processes=1)
        served = lock_points(corner, folder / "law_curve", data, law_codes, law_logs)[0][LAW_CHANNEL]
        up, down, offset = pump.offset_currents(corner, folder / "law_offset", (served.icp,),
                                                served.voltage)[served.icp]
        estimate = pump.lock_point(up, down, offset, PERIOD, reset_time)
        print(f"fractional law about {estimate * 1e12:+.1f} ps, from the DC currents: "
              f"offset {offset * 1e6:.3f} uA, up {up * 1e6:.3f} uA, "
              f"down {down * 1e6:.3f} uA at code {served.icp} and {served.voltage:.4f} V")
        return served, blockruns.pump_law(corner, folder / "pump_law_frac", served.icp, served.voltage,
                                          frac=True, centre=estimate)

    with ThreadPoolExecutor(max_workers=1) as pool:
        law_run = pool.submit(law_side)

        # the logic's codes for every channel, around this corner's curves
        started = seconds()
        logic_run = calibration.LogicRun(folder / "logic", built=law_logic)
        channels = list(every_channel())
        sources = switch_sources()
        listed = channels + [item for item in sources if item not in channels]
        codes = calibration.channel_codes(corner, listed, trims, runs["dac"], logic_run, detector, legs=sources)
        logs = {item: folder / "logic" / f"codes{index % calibration.PROCESSES}" / "run.log"
                for index, item in enumerate(listed)}
        entries, switch_misses = switched_entries(data, codes, logs, calibration.LIMIT)
        for source, modes in sources.items():
            for key in switch_keys(source, modes):
                logs[key] = logs[source]
        print(f"cpu: logic's calibration of {len(channels)} channels, with {len(entries) + len(switch_misses)} "
              f"switches of mode without a restart, and the law's channel beside it {seconds() - started:.0f} s")
        started = seconds()
        every_point, grids, _ = lock_points(corner, folder / "lock_curves", data,
                                            {**{item: codes[item] for item in channels}, **entries}, logs)
        points = {item: every_point[item] for item in channels}
        switched = {key: every_point[key] for key in entries}
        print(f"cpu: ring at {sum(len(volts) for volts in grids.values())} levels of {len(grids)} bands "
              f"near the lock voltages {seconds() - started:.0f} s")
        for band, volts in grids.items():
            print(f"band {band}: {volts[0]:.3f} to {volts[-1]:.3f} V in {GRID_STEP * 1e3:.0f} mV steps")
        served, (frac_errors, frac_charges, frac_fit) = law_run.result()
        centre = frac_fit["centre"]
        print(f"cpu: fractional charge law {sum(frac_fit['cpu'].values()):.0f} s in its runs, beside the calibration")
    # The law's channel is run on two ring grids of its band, a short one and
    # the one of every channel, so both must give the same codes and KVCO
    among = points[LAW_CHANNEL]
    if (among.band, among.icp, among.code) != (served.band, served.icp, served.code):
        raise BenchError(f"the law's channel came out as {served.line()} alone and as "
                         f"{among.line()} among every channel; see {law_logs[LAW_CHANNEL]} "
                         f"and {logs[LAW_CHANNEL]}")
    repeat = grid_repeat(served, among)
    print(f"ring grids of the law's channel: lock voltage {served.voltage:.4f} and {among.voltage:.4f} V, "
          f"KVCO {served.kvco / 1e9:.4f} and {among.kvco / 1e9:.4f} GHz/V, {repeat * 100:.2f} % apart")

    # In fractional mode the loop works on the up side of the law, around
    # the point where the offset balances it
    frac_slope = charge.local_slope(frac_errors, frac_charges, GAIN_SPAN)
    frac_pumps, frac_gain = charge.effective_currents(table, frac_slope, served.icp)
    swing = np.abs(frac_errors) <= SWING + 1e-15
    line = np.polyval(np.polyfit(frac_errors[swing], frac_charges[swing], 1), frac_errors[swing])
    bend = np.max(np.abs(frac_charges[swing] - line)) / np.ptp(frac_charges[swing])
    print(f"fractional pump law at {served.line()}, frac high, {frac_fit['step'] * 1e12:g} ps time marks: zero charge at "
          f"{(centre + frac_fit['crossing_time']) * 1e12:+.2f} ps, slope within {GAIN_SPAN * 1e12:.0f} ps of "
          f"{centre * 1e12:+.0f} ps {frac_slope * 1e6:.2f} uA, {frac_gain:.3f} times the DC current; sides beyond "
          f"{GAIN_SPAN * 1e12:.0f} ps differ by {charge.side_mismatch(frac_errors, frac_charges, GAIN_SPAN) * 100:+.2f} %, "
          f"a straight line over +-{SWING * 1e12:.0f} ps departs by {bend * 100:.3f} % of the charge span")
    frac_table = pll.ChargeTable(frac_errors + centre, frac_charges, frac_pumps[served.icp])

    # The integer channels' laws near lock run beside the lock records and
    # the ring's noise
    background = ThreadPoolExecutor(max_workers=1)
    near_run = background.submit(near_gains, corner, folder / "near_law", {**points, **switched})

    # lock from reset, the logic around the same curves
    def record_of(chosen):
        return calibration.lock_record(corner, chosen, folder / "logic", trims, runs["dac"], AFTER_LOCK,
                                       logic_run, detector, copy.copy(logic_run.runner))

    with ThreadPoolExecutor(max_workers=LOCK_RUNS) as pool:
        records = list(pool.map(record_of, LOCK_CHANNELS))
    locks = []
    for chosen, record in zip(LOCK_CHANNELS, records):
        point = points[(chosen.integer, chosen.fraction, chosen.fraction != 0)]
        if (record["band"], record["icp"], record["code"]) != (point.band, point.icp, point.code):
            raise BenchError(f"{chosen.label}: the lock run chose band {record['band']}, pump code "
                             f"{record['icp']}, preset code {record['code']}, and the calibration run "
                             f"{point.line()}; see {folder / 'logic' / chosen.name / 'run.log'}")
        cycles = lock_time(record, chosen.target)
        if cycles is None:
            raise BenchError(f"{chosen.label}: the model's frequency never held within "
                             f"{TOLERANCE / 1e6:.1f} MHz (logic run in {folder / 'logic' / chosen.name})")
        locks.append((cycles * PERIOD, chosen, record))
        print(f"lock {chosen.label}: released {record['released'] * PERIOD * 1e6:.3f} us, frequency within "
              f"{TOLERANCE / 1e6:.1f} MHz from {cycles * PERIOD * 1e6:.3f} us at {point.line()}")
    worst_lock = max(locks, key=lambda item: item[0])
    print(f"slowest lock: {worst_lock[1].label}, {worst_lock[0] * 1e6:.3f} us from the enable")

    # noise inputs: ring at the 6.0 GHz channel's band and lock voltage
    ring_point = points[(RING_CHANNEL.integer, 0, False)]
    ring, ring_voltage, failure = ring_at(corner, folder, ring_point.band, ring_point.voltage)
    if failure is not None:
        print(f"ring: the run at the lock voltage {ring_point.voltage:.4f} V failed ({failure}), "
              f"so it is taken {(ring_voltage - ring_point.voltage) * 1e3:+.0f} mV away")
    print(f"ring: band {ring_point.band} at {ring_voltage:.4f} V, {ring.frequency / 1e9:.4f} GHz, "
          f"L(1 MHz) {10 * np.log10(np.interp(1e6, ring.freq, ring.s_phi) / 2):.1f} dBc/Hz, "
          f"ISF rms {ring.isf_rms:.3f}, q_max {ring.q_max * 1e15:.2f} fC")
    slopes = near_run.result()
    background.shutdown()

    # loop gain of every channel: the law's slope near lock in integer mode,
    # the fractional law's slope around its lock point in fractional mode
    dc = {code: (up + down) / 2 for code, (up, down) in table.items()}
    loops = {}
    for item, point in points.items():
        current = frac_pumps[point.icp] if item[2] else slopes[item][0]
        loops[item] = pll.Loop(current, point.kvco, point.target / channel.F_REF, impedance)
    _, between, scaled = law_plan({**points, **switched})
    for key in between:
        del switched[key]
    for key, point in switched.items():
        if key[2]:
            current = frac_pumps[point.icp]
        elif key in scaled:
            current = slopes[scaled[key]][0] * dc[point.icp] / dc[points[scaled[key]].icp]
        else:
            current = slopes[key][0]
        loops[key] = pll.Loop(current, point.kvco, point.target / channel.F_REF, impedance)
    laws = {}
    for item in sorted(slopes, key=lambda item: (len(item), item)):
        if item in scaled:
            continue
        laws.setdefault((every_point[item].icp, every_point[item].voltage), item)
    for item in laws.values():
        slope, zero, _, _, step = slopes[item]
        loop = loops[item]
        print(f"integer {every_point[item].line()}: pump law at the lock voltage, {step * 1e12:g} ps time marks, zero "
              f"charge at {zero * 1e12:+.2f} ps, slope within {blockruns.NEAR_SPAN * 1e12:.0f} ps of it "
              f"{slope * 1e6:.2f} uA, {slope / dc[every_point[item].icp]:.3f} times the DC current at "
              f"{pump.MIDDLE:g} V; bandwidth {loop.bandwidth() / 1e6:.3f} MHz, peaking {loop.peaking_db():.2f} dB")

    # Switched entries, against the channel started in the entered mode
    same = 0
    for key, point in sorted(switched.items()):
        started_point = points[key[:3]]
        if (point.band, point.icp, point.code) == (started_point.band, started_point.icp, started_point.code):
            same += 1
            continue
        print(f"switch: {point.line()}, bandwidth {loops[key].bandwidth() / 1e6:.3f} MHz, peaking "
              f"{loops[key].peaking_db():.2f} dB; started in its mode, band {started_point.band}, pump code "
              f"{started_point.icp}, preset code {started_point.code}")
    print(f"switches of mode without a restart: {len(switched) + len(between) + len(switch_misses)}, "
          f"{len(switched) + len(between)} settled locked in the control window, {len(switch_misses)} missed; "
          f"{same} of the {len(switched)} with a loop gain on the codes of a start in the entered mode; "
          f"{sum(key in switched for key in scaled)} integer entries at the lock voltage of the channel started "
          f"in integer mode take its law scaled by the DC currents of the two codes; {len(between)} integer "
          f"entries lie between the least and greatest pump code of their lock voltage, whose laws bound their "
          f"bandwidth and peaking, and run no law of their own")
    for miss in switch_misses:
        print(f"switch missed: {miss}")
    if switched:
        rows = [(loops[key].bandwidth(), loops[key].peaking_db(), point) for key, point in switched.items()]
        for name, row in (("least", min(rows, key=lambda row: row[0])), ("greatest", max(rows, key=lambda row: row[0])),
                          ("most peaking", max(rows, key=lambda row: row[1]))):
            print(f"switched entry, {name}: {row[0] / 1e6:.3f} MHz, {row[1]:.2f} dB at {row[2].line()}")

    # bandwidth and peaking of every channel and every switched entry
    figures = [(loops[item].bandwidth(), loops[item].peaking_db(), every_point[item])
               for item in channels + sorted(switched)]
    low = min(figures, key=lambda row: row[0])
    high = max(figures, key=lambda row: row[0])
    peak = max(figures, key=lambda row: row[1])
    for name, row in (("least bandwidth", low), ("greatest bandwidth", high), ("greatest peaking", peak)):
        print(f"{name}: {row[0] / 1e6:.3f} MHz, {row[1]:.2f} dB at {row[2].line()}")
    print(pump_line(points.values()))
    print(trim_gain_line(points, {item: codes[item].gain for item in points}))

    share = reset_time / PERIOD
    print(f"pump noise at code {NOISE_CODE}: {np.sqrt(np.interp(1e6, noise_freq, noise_current)) * 1e12:.2f} "
          f"pA/rtHz at 1 MHz with both switches on, times the on-time share {share:.4f}")
    temp = corner.temp
    grid = np.logspace(4, 8, 401)

    # The pump's noise scales with its current and the ring's with the
    # square of its frequency, from the one code and band that were run
    # In fractional mode the up pulse lasts the offset's share of the
    # period beyond the reset pulse, and both sources are counted for it,
    # and the offset's own noise flows for the whole period
    offset_freq, offset_current = runs["offset_noise"]
    print(f"offset noise at code {NOISE_CODE}: {np.sqrt(np.interp(1e6, offset_freq, offset_current)) * 1e12:.2f} "
          f"pA/rtHz at 1 MHz, on for the whole period in fractional mode")

    def noise_of(loop, point, sequence=None, fraction=0):
        current, run_current = dc[point.icp], dc[NOISE_CODE]
        if sequence is None:
            pump_density = pll.pump_noise(grid, noise_freq, noise_current, reset_time, current, run_current)
        else:
            pump_density = (pll.pump_noise(grid, noise_freq, noise_current, reset_time + bleed * PERIOD, current,
                                           run_current)
                            + pll.offset_noise(grid, offset_freq, offset_current, current, run_current))
        vco_density = pll.ring_noise(grid, ring.freq, ring.s_phi, ring.frequency, point.target)
        control = pll.resistor_noise(grid, temp, *filter_values(rscale, cscale))
        reference = None
        if sequence is not None:
            reference = pll.modulator_phase_noise(sequence, fraction, grid, division=loop.division)
        return pll.output_noise(loop, grid, pump=pump_density, vco=vco_density, control=control,
                                reference=reference)

    jitters = []
    for integer in range(5):
        point = points[(integer, 0, False)]
        noise = noise_of(loops[(integer, 0, False)], point)
        jitters.append((pll.jitter_ps(grid, noise["total"], point.target, *JITTER_BAND), point, noise))
    worst_integer = max(jitters, key=lambda item: item[0])
    for name, density in worst_integer[2].items():
        print(f"jitter {worst_integer[1].name}: {name} "
              f"{pll.jitter_ps(grid, density, worst_integer[1].target, *JITTER_BAND):.3f} ps")
    print(f"worst integer jitter {worst_integer[0]:.3f} ps at {worst_integer[1].line()}")
    plot(grid, worst_integer[2], f"I {worst_integer[1].integer} integer, {corner.name}", folder.parent / PLOT)

    # fractional jitter over every fractional channel
    mash.build("sequence")
    started = seconds()
    fractional_jitter = []
    for integer, fraction, fractional in channels:
        if not fractional:
            continue
        sequence = mash.sequence(integer, fraction, mash.DITHER_PERIOD)
        point = points[(integer, fraction, True)]
        noise = noise_of(loops[(integer, fraction, True)], point, sequence, fraction)
        fractional_jitter.append((pll.jitter_ps(grid, noise["total"], point.target, *JITTER_BAND), point))
    worst_fractional = max(fractional_jitter, key=lambda item: item[0])
    print(f"worst fractional jitter {worst_fractional[0]:.3f} ps at {worst_fractional[1].line()}")
    print(f"cpu: fractional jitter of {len(fractional_jitter)} channels {seconds() - started:.0f} s")

    # The spur takes the measured law of one channel, scaled to each
    # channel's pump current; the held output stands at that channel's lock
    # voltage, not at each channel's own.
    spurs = []
    for fraction in range(1, 64):
        item = (SPUR_INTEGER, fraction, True)
        sequence = mash.sequence(SPUR_INTEGER, fraction, mash.DITHER_PERIOD)
        try:
            level, where = pll.fractional_spur(loops[item], sequence, fraction, frac_table)
        except ValueError as error:
            raise BenchError(f"fractional spur at {points[item].name}: {error}") from None
        spurs.append((level, where, points[item]))
    worst_spur = max(spurs, key=lambda row: row[0])
    print(f"worst fractional spur {worst_spur[0]:.2f} dBc at {worst_spur[1] / 1e6:.3f} MHz at "
          f"{worst_spur[2].line()}, measured law with frac high")

    # Reference spur of fractional mode: the up pulse of the offset's width
    # against the offset's steady current, through the measured filter
    tones = []
    for item, point in points.items():
        if item[2]:
            current = loops[item].icp
            tone = pll.offset_reference_tone(current, bleed * PERIOD, impedance, point.kvco)
            tones.append((tone, point))
    worst_tone = max(tones, key=lambda row: row[0])
    print(f"fractional reference spur estimate {worst_tone[0]:.2f} dBc at {worst_tone[1].line()} "
          f"(model: the offset's pulse train through the filter's AC run)")
    print(f"cpu time {seconds():.0f} s, Python, Verilator and ngspice; wall time {time.monotonic() - begun:.0f} s")

    print(f"bw_min_mhz = {low[0] / 1e6:.3f}")
    print(f"bw_max_mhz = {high[0] / 1e6:.3f}")
    print(f"peaking_db = {peak[1]:.3f}")
    print(f"jitter_int_ps = {worst_integer[0]:.3f}")
    print(f"jitter_frac_ps = {worst_fractional[0]:.3f}")
    print(f"frac_spur_dbc = {worst_spur[0]:.2f}")
    print(f"lock_us = {worst_lock[0] * 1e6:.3f}")
    if switch_misses:
        print(f"model bench: {len(switch_misses)} switches of mode did not settle locked in the control window",
              file=sys.stderr)
        return 1
    return 0


def filter_values(rscale, cscale):
    return (loopsim.R1 * rscale, loopsim.C1 * cscale, loopsim.C2 * cscale,
            loopsim.R3 * rscale, loopsim.C3 * cscale)


if __name__ == "__main__":
    sys.exit(main())
