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
RING_RUNS   = 3                                # ring-noise runs side by side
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

    @property
    def name(self):
        return f"I {self.integer} F {self.fraction}"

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
    """Point of every channel: the logic's codes, and the lock voltage and KVCO on 10 mV ring runs."""
    coarse, wanted = {}, {}
    for item, chosen in codes.items():
        target = loopsim.target_frequency(*item)
        where = f"I {item[0]} F {item[1]}, logic run {logs[item]}"
        coarse[item] = coarse_voltage(data, chosen.band, target, where)
        wanted.setdefault(chosen.band, []).append(coarse[item])
    levels = {band: grid_levels(voltages) for band, voltages in sorted(wanted.items())}
    curves = tuning.sweep(corner, levels, folder)
    points = {}
    for item, chosen in codes.items():
        curve = curves[chosen.band]
        target = loopsim.target_frequency(*item)
        try:
            voltage, kvco = lock_point(curve.volts, curve.hertz, target)
        except MeasurementError as error:
            raise BenchError(f"I {item[0]} F {item[1]} on band {chosen.band}: {error}; see {folder}") from None
        points[item] = Point(item[0], item[1], chosen.band, chosen.icp, chosen.code, target, voltage, kvco)
    return points, levels, curves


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


def near_gains(corner, folder, points):
    """{integer channel: near_law at its pump code and lock voltage}, the laws side by side."""
    items = sorted(item for item in points if not item[2])
    if not items:
        raise BenchError("no integer channel to take a law near lock from")

    def one(item):
        point = points[item]
        return blockruns.near_law(corner, Path(folder) / f"i{point.integer}", point.icp, point.voltage)

    with ThreadPoolExecutor(max_workers=len(items)) as pool:
        return dict(zip(items, pool.map(one, items)))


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

def measure(corner, folder):
    """Every block run that the model takes, at this corner."""
    runs = {}
    started = seconds()

    def lap(name):
        nonlocal started
        now = seconds()
        print(f"cpu: {name} {now - started:.0f} s")
        started = now

    # The vco bench checks the convergence of this same sweep at every corner,
    # so it is checked here only on the lock voltages' grid
    curves = tuning.sweep(corner, {band: list(LEVELS) for band in range(tuning.BANDS)},
                          folder / "tuning", check=0)
    runs["curves"] = {band: curve.hertz[:len(LEVELS)] for band, curve in curves.items()}
    lap("tuning curves of 32 bands")
    runs["dac"] = np.asarray(dac.dac_levels(corner, folder / "dac"), dtype=float)
    lap("DAC levels")
    runs["filter"] = blockruns.filter_transfer(corner, folder / "filter")
    lap("filter AC run")
    runs["reset"] = blockruns.reset_pulse(corner, folder / "reset")
    lap("PFD reset pulse")
    runs["near"] = near_window.near_window(corner, folder / "near")
    lap("PFD near window")
    runs["near_frac"] = near_window.near_window(corner, folder / "near_frac", frac=True)
    lap("PFD near window with frac high")
    runs["pumps"] = blockruns.pump_table(corner, folder / "pump")
    lap("pump currents of 32 codes")
    runs["offsets"] = pump.offset_currents(corner, folder / "offset", OFFSET_CODES)
    lap("fractional-mode offset currents")
    runs["noise"] = blockruns.pump_noise(corner, folder / "pump_noise", NOISE_CODE)
    lap(f"pump noise at code {NOISE_CODE}")
    runs["offset_noise"] = blockruns.pump_noise(corner, folder / "offset_noise", NOISE_CODE, offset=True)
    lap(f"offset noise at code {NOISE_CODE}")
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

    # The charge law needs the code and lock voltage of the channel it
    # serves, and runs beside the calibration of the other channels, which
    # must then agree with it.
    started = seconds()
    trims = {band: trim.TuningCurve(band, LEVELS, hertz) for band, hertz in runs["curves"].items()}
    law_logic = calibration.LogicRun(folder / "law_logic")
    law_codes = calibration.channel_codes(corner, [LAW_CHANNEL], trims, runs["dac"], law_logic, detector,
                                          processes=1)
    law_logs = {LAW_CHANNEL: folder / "law_logic" / "codes0" / "run.log"}
    served = lock_points(corner, folder / "law_curve", data, law_codes, law_logs)[0][LAW_CHANNEL]
    print(f"cpu: the law's channel, its code and lock voltage {seconds() - started:.0f} s")

    # The fractional law is taken from where the offset's charge balances
    # the up pulse's, estimated from the DC currents at the law's code
    up, down, offset = pump.offset_currents(corner, folder / "law_offset", (served.icp,), served.voltage)[served.icp]
    estimate = pump.lock_point(up, down, offset, PERIOD, reset_time)
    print(f"fractional law about {estimate * 1e12:+.1f} ps, from the DC currents: "
          f"offset {offset * 1e6:.3f} uA, up {up * 1e6:.3f} uA, "
          f"down {down * 1e6:.3f} uA at code {served.icp} and {served.voltage:.4f} V")
    with ThreadPoolExecutor(max_workers=1) as pool:
        frac_run = pool.submit(blockruns.pump_law, corner, folder / "pump_law_frac", served.icp, served.voltage,
                               frac=True, centre=estimate)

        # the logic's codes for every channel, around this corner's curves
        started = seconds()
        logic_run = calibration.LogicRun(folder / "logic")
        channels = list(every_channel())
        codes = calibration.channel_codes(corner, channels, trims, runs["dac"], logic_run, detector)
        logs = {item: folder / "logic" / f"codes{index % calibration.PROCESSES}" / "run.log"
                for index, item in enumerate(channels)}
        print(f"cpu: logic's calibration of {len(channels)} channels {seconds() - started:.0f} s")
        started = seconds()
        points, grids, _ = lock_points(corner, folder / "lock_curves", data, codes, logs)
        print(f"cpu: ring at {sum(len(volts) for volts in grids.values())} levels of {len(grids)} bands "
              f"near the lock voltages {seconds() - started:.0f} s")
        for band, volts in grids.items():
            print(f"band {band}: {volts[0]:.3f} to {volts[-1]:.3f} V in {GRID_STEP * 1e3:.0f} mV steps")
        frac_errors, frac_charges, frac_fit = frac_run.result()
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
    print(f"fractional pump law at {served.line()}, frac high, {frac_fit['step'] * 1e12:g} ps step: zero charge at "
          f"{(centre + frac_fit['crossing_time']) * 1e12:+.2f} ps, slope within {GAIN_SPAN * 1e12:.0f} ps of "
          f"{centre * 1e12:+.0f} ps {frac_slope * 1e6:.2f} uA, {frac_gain:.3f} times the DC current; sides beyond "
          f"{GAIN_SPAN * 1e12:.0f} ps differ by {charge.side_mismatch(frac_errors, frac_charges, GAIN_SPAN) * 100:+.2f} %, "
          f"a straight line over +-{SWING * 1e12:.0f} ps departs by {bend * 100:.3f} % of the charge span")
    frac_table = pll.ChargeTable(frac_errors + centre, frac_charges, frac_pumps[served.icp])

    # The integer channels' laws near lock run beside the lock records and
    # the ring's noise
    background = ThreadPoolExecutor(max_workers=1)
    near_run = background.submit(near_gains, corner, folder / "near_law", points)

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
    for item in sorted(slopes):
        slope, zero, _, _, step = slopes[item]
        loop = loops[item]
        print(f"integer {points[item].line()}: pump law at the lock voltage, {step * 1e12:g} ps step, zero charge "
              f"at {zero * 1e12:+.2f} ps, slope within {blockruns.NEAR_SPAN * 1e12:.0f} ps of it {slope * 1e6:.2f} uA, "
              f"{slope / dc[points[item].icp]:.3f} times the DC current at {pump.MIDDLE:g} V; "
              f"bandwidth {loop.bandwidth() / 1e6:.3f} MHz, peaking {loop.peaking_db():.2f} dB")

    # bandwidth and peaking of every channel
    figures = [(loops[item].bandwidth(), loops[item].peaking_db(), points[item]) for item in channels]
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
    print(f"cpu time {seconds():.0f} s, Python, Icarus and ngspice; wall time {time.monotonic() - begun:.0f} s")

    print(f"bw_min_mhz = {low[0] / 1e6:.3f}")
    print(f"bw_max_mhz = {high[0] / 1e6:.3f}")
    print(f"peaking_db = {peak[1]:.3f}")
    print(f"jitter_int_ps = {worst_integer[0]:.3f}")
    print(f"jitter_frac_ps = {worst_fractional[0]:.3f}")
    print(f"frac_spur_dbc = {worst_spur[0]:.2f}")
    print(f"lock_us = {worst_lock[0] * 1e6:.3f}")
    return 0


def filter_values(rscale, cscale):
    return (loopsim.R1 * rscale, loopsim.C1 * cscale, loopsim.C2 * cscale,
            loopsim.R3 * rscale, loopsim.C3 * cscale)


if __name__ == "__main__":
    sys.exit(main())
