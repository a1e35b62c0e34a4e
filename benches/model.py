# ============================================================================
# model.py    phase-domain model fed from block runs at one corner
# ============================================================================

import resource
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from model import channel, loopsim, mash, pll, trim
from sim import blockruns, charge, dac, ringnoise, tuning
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
LAW_CODE    = 10                               # pump code of the charge law and noise runs
GAIN_SPAN   = 40e-12                           # s, the law's slope near lock is fitted inside this
PLOT        = "phase_noise.png"
PLOT_SIZE   = 100_000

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


def trimmed_loop(data, pumps, impedance, integer, fraction, fractional, band=None, icp=None):
    """The loop of one channel with the model's trim, or with a given band and pump code."""
    choice = loopsim.model_trim(data, integer, fraction, fractional)
    band = choice.band if band is None else band
    icp = choice.icp if icp is None else icp
    target = choice.target
    voltage = float(np.interp(target, data.hertz[band], data.volts))
    kvco = data.slope(band, voltage)
    return pll.Loop(pumps[icp], kvco, target / channel.F_REF, impedance), band, icp, target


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

    curves = tuning.sweep(corner, {band: list(LEVELS) for band in range(tuning.BANDS)},
                          folder / "tuning", processes=2)
    runs["curves"] = {band: curve.hertz[:len(LEVELS)] for band, curve in curves.items()}
    lap("tuning curves of 32 bands")
    runs["dac"] = np.asarray(dac.dac_levels(corner, folder / "dac"), dtype=float)
    lap("DAC levels")
    runs["filter"] = blockruns.filter_transfer(corner, folder / "filter")
    lap("filter AC run")
    runs["reset"] = blockruns.reset_pulse(corner, folder / "reset")
    lap("PFD reset pulse")
    runs["pumps"] = blockruns.pump_table(corner, folder / "pump")
    lap("pump currents of 32 codes")
    runs["law"] = blockruns.pump_law(corner, folder / "pump_law", LAW_CODE)
    lap(f"pump charge against phase error at code {LAW_CODE}")
    runs["noise"] = blockruns.pump_noise(corner, folder / "pump_noise", LAW_CODE)
    lap(f"pump noise at code {LAW_CODE}")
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
    folder.mkdir(parents=True, exist_ok=True)
    print(f"run kind: {RUN_KIND}")
    rscale, cscale = header_param(corner, "rscale"), header_param(corner, "cscale")
    runs = measure(corner, folder)
    data = loopsim.CornerData.measured(corner.name, corner.vdd, rscale, cscale, LEVELS,
                                       runs["curves"], runs["dac"])
    freq, z = runs["filter"]
    impedance = pll.MeasuredImpedance(freq, z)
    table = runs["pumps"]
    reset_time = runs["reset"][0]
    errors, charges, fit = runs["law"]
    slope = charge.local_slope(errors, charges, GAIN_SPAN)
    # The law is run over +-100 ps only, and a polynomial fitted there turns
    # over within the modulator's +-0.4 ns, so the spur takes the two sides'
    # gains and no higher terms
    mismatch = charge.side_mismatch(errors, charges, GAIN_SPAN)
    pumps, gain = charge.effective_currents(table, slope, LAW_CODE)
    noise_freq, noise_current = runs["noise"]
    print(f"filter: |Z| {abs(impedance(np.array([1e5]))[0]) / 1e3:.1f} kOhm at 100 kHz, "
          f"{abs(impedance(np.array([3e6]))[0]) / 1e3:.2f} kOhm at 3 MHz")
    print(f"PFD reset pulse {reset_time * 1e12:.1f} ps; pump code 0 up {table[0][0] * 1e6:.2f} "
          f"down {table[0][1] * 1e6:.2f} uA, code 31 up {table[31][0] * 1e6:.2f} down {table[31][1] * 1e6:.2f} uA")
    print(f"pump law at code {LAW_CODE}: slope within {GAIN_SPAN * 1e12:.0f} ps {slope * 1e6:.2f} uA, "
          f"{gain:.3f} times the DC "
          f"current; mismatch {fit['mismatch'] * 100:+.2f} %, offset {fit['offset'] * 1e15:+.3f} fC, "
          f"a2 {fit['a2']:.3e} C/s^2, a3 {fit['a3']:.3e} C/s^3, zero charge at "
          f"{fit['crossing_time'] * 1e12:+.2f} ps; sides beyond {GAIN_SPAN * 1e12:.0f} ps differ by "
          f"{mismatch * 100:+.2f} %")

    # bandwidth and peaking of every channel, model's trim
    figures = []
    for integer, fraction, fractional in every_channel():
        loop, band, icp, target = trimmed_loop(data, pumps, impedance, integer, fraction, fractional)
        figures.append((loop.bandwidth(), loop.peaking_db(), integer, fraction, band, icp))

    # the logic's own calibration and lock, around the same curves
    logic_run = calibration.LogicRun(folder / "logic")
    trims = {band: trim.TuningCurve(band, LEVELS, hertz) for band, hertz in runs["curves"].items()}
    locks = []
    for chosen in LOCK_CHANNELS:
        record = calibration.lock_record(corner, chosen, folder / "logic", trims, runs["dac"],
                                         AFTER_LOCK, logic_run)
        target = chosen.target
        cycles = lock_time(record, target)
        if cycles is None:
            raise BenchError(f"{chosen.label}: the model's frequency never held within "
                             f"{TOLERANCE / 1e6:.1f} MHz (logic run in {folder / 'logic' / chosen.name})")
        loop, band, icp, _ = trimmed_loop(data, pumps, impedance, chosen.integer, chosen.fraction,
                                          chosen.fraction != 0, record["band"], record["icp"])
        figures.append((loop.bandwidth(), loop.peaking_db(), chosen.integer, chosen.fraction, band, icp))
        locks.append((cycles * PERIOD, chosen, record))
        print(f"lock {chosen.label}: band {record['band']}, pump code {record['icp']}, preset code "
              f"{record['code']}, released {record['released'] * PERIOD * 1e6:.3f} us, frequency within "
              f"{TOLERANCE / 1e6:.1f} MHz from {cycles * PERIOD * 1e6:.3f} us, bandwidth "
              f"{loop.bandwidth() / 1e6:.2f} MHz, peaking {loop.peaking_db():.2f} dB")

    bandwidths = np.array([row[0] for row in figures])
    peakings = np.array([row[1] for row in figures])
    low, high, peak = (figures[int(np.argmin(bandwidths))], figures[int(np.argmax(bandwidths))],
                       figures[int(np.argmax(peakings))])
    for name, row in (("least bandwidth", low), ("greatest bandwidth", high), ("greatest peaking", peak)):
        print(f"{name}: {row[0] / 1e6:.3f} MHz, {row[1]:.2f} dB at I {row[2]} F {row[3]} "
              f"(band {row[4]}, pump code {row[5]})")
    worst_lock = max(locks, key=lambda item: item[0])
    print(f"slowest lock: {worst_lock[1].label}, {worst_lock[0] * 1e6:.3f} us from the enable")

    # noise inputs: pump at the 6.0 GHz code, ring at the 6.0 GHz band
    _, ring_band, _, ring_target = trimmed_loop(
        data, pumps, impedance, RING_CHANNEL.integer, 0, False)
    ring_voltage = float(np.interp(ring_target, data.hertz[ring_band], data.volts))
    ring = ringnoise.ring_noise(corner, folder / "ring", ring_band, ring_voltage)
    print(f"ring: band {ring_band} at {ring_voltage:.4f} V, {ring.frequency / 1e9:.4f} GHz, "
          f"L(1 MHz) {10 * np.log10(np.interp(1e6, ring.freq, ring.s_phi) / 2):.1f} dBc/Hz, "
          f"ISF rms {ring.isf_rms:.3f}, q_max {ring.q_max * 1e15:.2f} fC")
    share = reset_time / PERIOD
    print(f"pump noise at code {LAW_CODE}: {np.sqrt(np.interp(1e6, noise_freq, noise_current)) * 1e12:.2f} "
          f"pA/rtHz at 1 MHz with both switches on, times the on-time share {share:.4f}")
    temp = corner.temp
    grid = np.logspace(4, 8, 401)

    # The pump's noise scales with its current and the ring's with the
    # square of its frequency, from the one code and band that were run
    def noise_of(loop, target, sequence=None, fraction=0):
        pump_density = pll.pump_noise(grid, noise_freq, noise_current, reset_time, loop.icp, pumps[LAW_CODE])
        vco_density = pll.ring_noise(grid, ring.freq, ring.s_phi, ring.frequency, target)
        control = pll.resistor_noise(grid, temp, *filter_values(rscale, cscale))
        reference = None
        if sequence is not None:
            reference = pll.modulator_phase_noise(sequence, fraction, grid, division=loop.division)
        return pll.output_noise(loop, grid, pump=pump_density, vco=vco_density, control=control,
                                reference=reference)

    jitters = []
    for integer in range(5):
        loop, band, icp, target = trimmed_loop(data, pumps, impedance, integer, 0, False)
        noise = noise_of(loop, target)
        jitters.append((pll.jitter_ps(grid, noise["total"], target, *JITTER_BAND), integer, noise, target))
    worst_integer = max(jitters, key=lambda item: item[0])
    for name, density in worst_integer[2].items():
        print(f"jitter I {worst_integer[1]}: {name} {pll.jitter_ps(grid, density, worst_integer[3], *JITTER_BAND):.3f} ps")
    plot(grid, worst_integer[2], f"I {worst_integer[1]} integer, {corner.name}", folder.parent / PLOT)

    # fractional: jitter and spurs over F = 1 to 63
    mash.build("sequence")
    spurs, fractional_jitter = [], []
    for fraction in range(1, 64):
        sequence = mash.sequence(SPUR_INTEGER, fraction, mash.DITHER_PERIOD)
        loop, band, icp, target = trimmed_loop(data, pumps, impedance, SPUR_INTEGER, fraction, True)
        noise = noise_of(loop, target, sequence, fraction)
        fractional_jitter.append((pll.jitter_ps(grid, noise["total"], target, *JITTER_BAND), fraction))
        level, where = pll.fractional_spur(loop, sequence, fraction, mismatch)
        spurs.append((level, where, fraction))
    worst_spur = max(spurs)
    worst_fractional = max(fractional_jitter)
    print(f"worst fractional spur {worst_spur[0]:.2f} dBc at {worst_spur[1] / 1e6:.3f} MHz (I {SPUR_INTEGER}, F {worst_spur[2]})")
    print(f"worst fractional jitter {worst_fractional[0]:.3f} ps (I {SPUR_INTEGER}, F {worst_fractional[1]})")
    print(f"cpu time {seconds():.0f} s, Python and ngspice")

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
