# ============================================================================
# power.py    supply power of the locked loop at 6.99 GHz
# ============================================================================

import sys
from pathlib import Path

from benches import closed_loop as loop
from model import mash
from sim import counting
from sim.measure import MeasurementError
from sim.spice import Corner, SimulationError

# The power figure reads no control movement, so the stretch before the PFD
# release only has to be there. At 6.99 GHz fb edge 1 comes 2.86 ns after the
# start and ref, at no mean lag, 2.60 ns (typical), which leaves 1.3 ns before
# a release 1 ns ahead of it, too little for the 1.5 ns of the cycles bench.
QUIET = 0.3e-9      # s

def main():
    corner = Corner.from_environment()
    folder = Path(corner.folder) / "power"
    top = loop.top_subckt(folder)
    mash.build("cosim")
    begun = loop.child_seconds()
    print(f"run kind: {loop.RUN_KIND}")
    print("the figure is the top's own vdd: the logic's output inverters, the loads on div2_q, fb and near "
          "and the modulator in d_cosim are left out, and the 100 fF clock spine is in", flush=True)

    channel = loop.TOP_RATE
    setting, curves = loop.measured_setting(corner, channel, folder / "blocks")
    start = loop.calibrate(corner, folder, channel, setting, top)
    print("\n".join(loop.setting_lines(channel, setting, curves, start)), flush=True)
    closed = loop.closed_run(corner, folder, channel, setting, top, start, 0.0, "top_rate", quiet=QUIET)
    print("\n".join(loop.summary(closed)), flush=True)

    # every period's count against the word captured in the period before
    if closed.wrong.size:
        periods = ", ".join(f"period {index + 1} ({closed.counts[index]} ring cycles, "
                            f"{closed.wanted[index]} for c = {closed.steps[index]})" for index in closed.wrong)
        raise loop.RunError(f"run top_rate: wrong counts in {periods}; see {closed.record.log}")

    record = closed.record
    try:
        watts = counting.average_power(record.time, record["supply"], corner.vdd,
                                       closed.reference[0], loop.PERIOD, loop.KEPT)
    except MeasurementError as error:
        raise loop.RunError(f"run top_rate: {error}; see {record.log}") from None
    print(f"power averaged over {loop.KEPT} whole reference periods from the first compared ref edge, "
          f"all {loop.KEPT} counts right")
    print(f"cpu_minutes = {(loop.child_seconds() - begun) / 60:.3g}")
    print(f"total_mw = {watts * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.RunError, SimulationError, MeasurementError, mash.BuildError, ValueError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
