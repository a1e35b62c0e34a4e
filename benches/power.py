# ============================================================================
# power.py    supply power of the locked loop at 6.99 GHz
# ============================================================================

import sys
from pathlib import Path

from benches import closed_loop as loop
from model import counting, mash
from model.measure import MeasurementError
from model.spice import Corner, SimulationError


def main():
    corner = Corner.from_environment()
    folder = Path(corner.folder) / "power"
    top = loop.top_subckt(folder)
    mash.build("cosim")
    begun = loop.child_seconds()
    print(f"run kind: {loop.RUN_KIND}")
    print("logic excluded: the modulator runs in d_cosim and draws nothing from vdd; "
          "every analog block and the top's input inverters are in the figure")

    channel = loop.TOP_RATE
    setting, curves = loop.band_setting(corner, channel, folder / "band")
    state, seconds = loop.power_up(corner, folder, channel, setting, top)
    start = loop.open_loop(corner, folder, channel, setting, top, state)
    print(f"channel I {channel.integer}, F {channel.fraction}: band {setting.band}, lock voltage "
          f"{setting.voltage:.4f} V from the curve, pump code {setting.pump}, open-loop ring "
          f"{1 / start.ring / 1e9:.4f} GHz against {setting.target / 1e9:.4f} GHz, closed run from "
          f"{start.voltage:.4f} V", flush=True)
    closed = loop.closed_run(corner, folder, channel, setting, top, start, 0.0, "top_rate")
    print("\n".join(loop.summary(closed)))

    if closed.wrong.size:
        periods = ", ".join(f"period {index + 2} ({closed.counts[index]} ring cycles, "
                            f"{closed.wanted[index]} for c = {closed.steps[index]})" for index in closed.wrong)
        raise loop.RunError(f"run top_rate: wrong counts in {periods}; see {closed.record.log}")

    # whole reference periods after the first
    record = closed.record
    try:
        watts = counting.average_power(record.time, record["supply"], corner.vdd,
                                       closed.reference[1], loop.PERIOD, loop.KEPT)
    except MeasurementError as error:
        raise loop.RunError(f"run top_rate: {error}; see {record.log}") from None
    print(f"power averaged over {loop.KEPT} whole reference periods from the second ref edge; "
          "per-block power is not given, because the blocks share the one vdd of the top")
    print(f"cpu_minutes = {(loop.child_seconds() - begun) / 60:.3g}")
    print(f"total_mw = {watts * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.RunError, SimulationError, MeasurementError, mash.BuildError, ValueError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
