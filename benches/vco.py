# ============================================================================
# vco.py    tuning curves of every band at one corner
# ============================================================================

import resource
import sys

import numpy as np
from matplotlib.figure import Figure

from sim import tuning
from sim.measure import MeasurementError
from sim.spice import Corner, SimulationError

LEVELS    = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)   # V, across the control window
PLOT      = "vco_tuning.png"
PLOT_SIZE = 100_000              # bytes, at most


def plot(curves, corner, path):
    figure = Figure(figsize=(5, 3.6), dpi=80)
    axes = figure.subplots()
    for band, curve in sorted(curves.items()):
        inside = [(volts, hertz) for volts, hertz in zip(curve.volts, curve.hertz) if volts <= max(LEVELS) + 1e-9]
        axes.plot([volts for volts, _ in inside], [hertz / 1e9 for _, hertz in inside],
                  color="tab:blue" if band % 2 else "tab:orange", linewidth=0.8, marker=".", markersize=2)
    axes.axhspan(4.5, 6.99, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"vco bands 0 to 31, {corner.name} corner (schematic transistor runs)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    if path.stat().st_size > PLOT_SIZE:
        raise MeasurementError(f"{path} is {path.stat().st_size} bytes, over {PLOT_SIZE}")


def main():
    try:
        corner = Corner.from_environment()
        folder = corner.folder / "vco_runs"
        levels = {band: list(LEVELS) for band in range(tuning.BANDS)}
        levels[tuning.TOP_BAND] = list(LEVELS) + [corner.vdd]
        if not tuning.has_div2(corner):
            print("note: the netlist holds no div2, so a TSPC stand-in of equal clock load is used")
        curves = tuning.sweep(corner, levels, folder, periods=tuning.BANK_PERIODS)

        low = [tuning.frequency_at(curves[band], min(LEVELS)) for band in range(tuning.BANDS)]
        high = [tuning.frequency_at(curves[band], max(LEVELS)) for band in range(tuning.BANDS)]
        share, pair = tuning.least_overlap(low, high)
        gains = [tuning.mean_gain(curves[band]) for band in range(tuning.BANDS)]
        slopes = [tuning.local_gains(curves[band]) for band in range(tuning.BANDS)]
        top = tuning.frequency_at(curves[tuning.TOP_BAND], corner.vdd)
        plot(curves, corner, corner.folder / PLOT)
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1

    print(f"vco tuning at the {corner.name} corner: schematic transistor runs, one a band, in {folder}")
    print("band  " + "".join(f"{volts:8.2f}" for volts in LEVELS) + "   GHz/V least  most   mW at 0.5 V")
    for band in range(tuning.BANDS):
        curve, slope = curves[band], slopes[band]
        print(f"{band:4d}  " + "".join(f"{hertz / 1e9:8.3f}" for hertz in curve.hertz[:len(LEVELS)])
              + f"   {slope.min() / 1e9:11.2f} {slope.max() / 1e9:5.2f}   {curve.watts[len(LEVELS) - 1] * 1e3:6.2f}")
    ratios = [slope.max() / slope.min() for slope in slopes]
    print(f"least overlap between bands {pair} and {pair + 1}")
    print(f"gain inside a band changes by up to {max(ratios):.1f} to 1 (band {int(np.argmax(ratios))})")
    print(f"ring top, band {tuning.TOP_BAND} at {corner.vdd} V: {top / 1e9:.3f} GHz")
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time {sum(usage.ru_utime + usage.ru_stime for usage in used):.0f} s, Python and ngspice")

    print(f"fmin_ghz = {min(low) / 1e9:.4f}")
    print(f"fmax_ghz = {max(high) / 1e9:.4f}")
    print(f"overlap_pct = {share * 100:.2f}")
    for band, gain in enumerate(gains):
        print(f"gain_b{band:02d}_ghz_per_v = {gain / 1e9:.4f}")
    print(f"ftop_ghz = {top / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
