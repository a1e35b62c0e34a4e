# ============================================================================
# cycles.py    ten locked reference cycles on transistors
# ============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import closed_loop as loop
from model import mash
from sim import counting, measure
from sim.measure import MeasurementError
from sim.spice import Corner, SimulationError

MARGIN       = 250e-12      # s, least lag of every checked comparison
FRACTIONAL_CORNERS = ("typical",)

# A late fb (+1) must raise the control and an early one (-1) lower it. The
# integer channel runs late at every corner and the fractional one early at
# typical, so that both directions are judged.
DIRECTIONS = {"int": +1, "frac": -1}


def say(lines):
    print("\n".join(lines), flush=True)


def judged(lagged, quiet):
    """Wrong counts of both runs plus a wrong-sign correction, with the log
    lines that show them."""
    lines = loop.summary(lagged)
    wrong = 0
    for closed in (lagged, quiet):
        for index in closed.wrong:
            lines.append(f"  {closed.record.name}: wrong count in period {index + 1}: {closed.counts[index]} "
                         f"ring cycles, {closed.wanted[index]} for c = {closed.steps[index]}")
        wrong += closed.wrong.size
    moved = loop.correction(lagged, quiet)
    sign = loop.wrong_sign(moved, lagged.imposed)
    side, wanted = ("late", "rise") if lagged.imposed > 0 else ("early", "fall")
    lines.append(f"  fb {side} by {abs(lagged.imposed) * 1e12:.0f} ps on average: against the run with no error "
                 f"the control must {wanted} by {loop.MOVE_LEAST * 1e3:.1f} mV or more, and moved "
                 f"{moved * 1e3:+.3f} mV ({lagged.movement * 1e3:+.3f} less {quiet.movement * 1e3:+.3f})"
                 + (" (wrong sign)" if sign else ""))
    return wrong + sign, lines


def channel_runs(corner, folder, channel, top):
    """Setting, calibration and the two runs of one channel: the run with no
    imposed error and the one with the channel's error, side by side.

    Returns the setting, its log lines and both runs."""
    setting, curves = loop.measured_setting(corner, channel, folder / f"{channel.name}_blocks")
    start = loop.calibrate(corner, folder, channel, setting, top)
    lines = loop.setting_lines(channel, setting, curves, start)
    edges = loop.predicted_edges(channel, start, loop.KEPT)
    lag = loop.imposed_lag(edges, DIRECTIONS[channel.name], MARGIN, loop.KEPT)
    with ThreadPoolExecutor(max_workers=2) as pool:
        quiet = pool.submit(loop.closed_run, corner, folder, channel, setting, top, start, 0.0,
                            f"{channel.name}_quiet")
        lagged = pool.submit(loop.closed_run, corner, folder, channel, setting, top, start, lag,
                             f"{channel.name}_lag")
        quiet, lagged = quiet.result(), lagged.result()
    return setting, lines + loop.summary(quiet), quiet, lagged


def main():
    corner = Corner.from_environment()
    folder = Path(corner.folder) / "cycles"
    top = loop.top_subckt(folder)
    # built once here, so that the channels' threads find them up to date
    mash.build("cosim")
    mash.build("sequence")
    begun = loop.child_seconds()
    say([f"run kind: {loop.RUN_KIND}",
         f"corner {corner.name}: {corner.vdd} V, {corner.temp} C; every run starts from the settled "
         f"state with the ring set apart, the counter's first period is discarded and "
         f"{loop.KEPT} reference periods are checked",
         "sign convention: fb lag is fb less ref, positive when fb is late; the ring speeds up as the "
         "control rises"])

    # The integer channel at every corner and the fractional one at typical
    # run side by side, each with its two runs side by side, one ngspice
    # thread a run; their logs are printed in order once all have ended.
    channels = [loop.INTEGER] + ([loop.FRACTIONAL] if corner.name in FRACTIONAL_CORNERS else [])
    with ThreadPoolExecutor(max_workers=len(channels)) as pool:
        work = [pool.submit(channel_runs, corner, folder, channel, top) for channel in channels]
        done = [job.result() for job in work]
    figures = {}

    # integer channel, every corner
    setting, lines, quiet, lagged = done[0]
    say(lines)
    errors, lines = judged(lagged, quiet)
    say(lines)

    # reference spur from the run with no imposed error
    if quiet.wrong.size:
        raise loop.RunError(f"run {quiet.record.name}: wrong counts in periods {list(quiet.wrong + 1)}, so its "
                            f"ripple is no locked ripple; see {quiet.record.log}")
    try:
        ripple = counting.ripple_amplitude(quiet.record.time, quiet.record["vctrl"], loop.F_REF,
                                           quiet.reference[0], loop.KEPT)
        spur = measure.spur_dbc(setting.kvco, ripple, loop.F_REF)
    except MeasurementError as error:
        raise loop.RunError(f"run {quiet.record.name}: {error}; see {quiet.record.log}") from None
    say([f"  ripple at 250 MHz {ripple * 1e6:.2f} uV peak over {loop.KEPT} periods from the first compared "
         f"ref edge, gain {setting.kvco / 1e9:.3f} GHz/V"])
    figures["int_errors"] = errors
    figures["ref_spur_dbc"] = spur
    figures["ripple_uv"] = ripple * 1e6

    # fractional channel
    if len(done) > 1:
        setting, lines, quiet, lagged = done[1]
        say(lines)
        errors, lines = judged(lagged, quiet)
        say(lines)
        figures["frac_errors"] = errors
    else:
        say(["fractional run left out: the specification asks it at the typical corner only"])

    figures["cpu_minutes"] = (loop.child_seconds() - begun) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.RunError, SimulationError, MeasurementError, mash.BuildError, ValueError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
