# ============================================================================
# cycles.py    ten locked reference cycles on transistors
# ============================================================================

import sys
from pathlib import Path

from benches import closed_loop as loop
from model import counting, mash, measure, trim
from model.measure import MeasurementError
from model.spice import Corner, SimulationError

PHASE_ERROR  = 30e-12       # s, mean fb lag imposed on the checked comparisons
SPUR_PERIODS = 5            # reference periods of the spur run after the discarded one
FRACTIONAL_CORNERS = ("typical",)


def setting_lines(name, setting, curves, start, power_up_seconds):
    return [
        f"{name}: band {setting.band}, curve lock voltage {setting.voltage:.4f} V, "
        f"gain {setting.kvco / 1e9:.3f} GHz/V, pump code {setting.pump}",
        "  curves " + "; ".join(f"band {curve.band}: " + " ".join(f"{hertz / 1e9:.3f}" for hertz in curve.hertz)
                              + " GHz" for curve in curves),
        f"  power-up and settle runs {loop.POWER_UP_TIME * 1e9:.1f} ns in {power_up_seconds:.0f} s CPU",
        f"  open-loop run {start.span * 1e9:.2f} ns in {start.seconds:.0f} s CPU: ring {1 / start.ring / 1e9:.4f} GHz "
        f"over its last divider period at the curve lock voltage",
        f"  closed runs start at {start.voltage:.4f} V (preset code {trim.preset_code(start.voltage)})",
    ]


def say(lines):
    print("\n".join(lines), flush=True)


def checked(closed):
    lines = loop.summary(closed)
    for index in closed.wrong:
        lines.append(f"  wrong count in period {index + 2}: {closed.counts[index]} ring cycles, "
                     f"{closed.wanted[index]} for c = {closed.steps[index]}")
    wrong_sign = counting.correction_error(closed.correction, closed.imposed)
    if wrong_sign:
        lines.append(f"  the net correction ({closed.correction * 1e12:.1f} ps of up time) does not oppose "
                     f"the {closed.imposed * 1e12:.0f} ps lag")
    return len(closed.wrong) + wrong_sign, lines


def main():
    corner = Corner.from_environment()
    folder = Path(corner.folder) / "cycles"
    top = loop.top_subckt(folder)
    mash.build("cosim")
    begun = loop.child_seconds()
    print(f"run kind: {loop.RUN_KIND}")
    print(f"corner {corner.name}: {corner.vdd} V, {corner.temp} C; closed runs start where the open run ends, "
          f"first period discarded, {loop.KEPT} reference periods checked")

    figures = {}

    # integer channel, every corner
    channel = loop.INTEGER
    setting, curves = loop.band_setting(corner, channel, folder / "int_band")
    state, seconds = loop.power_up(corner, folder, channel, setting, top)
    start = loop.open_loop(corner, folder, channel, setting, top, state)
    say(setting_lines("6.0 GHz integer", setting, curves, start, seconds))
    lagged = loop.closed_run(corner, folder, channel, setting, top, start, PHASE_ERROR, "int_lag")
    errors, lines = checked(lagged)
    say(lines)
    figures["int_errors"] = errors

    # reference spur from a run with no imposed error
    quiet = loop.closed_run(corner, folder, channel, setting, top, start, 0.0, "int_spur", SPUR_PERIODS)
    say(loop.summary(quiet))
    if quiet.wrong.size:
        raise loop.RunError(f"run int_spur: wrong counts in periods {list(quiet.wrong + 2)}, so its ripple "
                            f"is no locked ripple; see {quiet.record.log}")
    try:
        ripple = counting.ripple_amplitude(quiet.record.time, quiet.record["vctrl"], loop.F_REF,
                                           quiet.reference[1], SPUR_PERIODS)
        figures["ref_spur_dbc"] = measure.spur_dbc(setting.kvco, ripple, loop.F_REF)
    except MeasurementError as error:
        raise loop.RunError(f"run int_spur: {error}; see {quiet.record.log}") from None
    say([f"  ripple at 250 MHz {ripple * 1e6:.2f} uV peak over {SPUR_PERIODS} periods, "
         f"gain {setting.kvco / 1e9:.3f} GHz/V"])
    figures["ripple_uv"] = ripple * 1e6

    # fractional channel
    if corner.name in FRACTIONAL_CORNERS:
        channel = loop.FRACTIONAL
        setting, curves = loop.band_setting(corner, channel, folder / "frac_band")
        state, seconds = loop.power_up(corner, folder, channel, setting, top)
        start = loop.open_loop(corner, folder, channel, setting, top, state)
        say(setting_lines("5.3125 GHz fractional", setting, curves, start, seconds))
        lagged = loop.closed_run(corner, folder, channel, setting, top, start, PHASE_ERROR, "frac_lag")
        errors, lines = checked(lagged)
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
