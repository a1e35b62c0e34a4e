# ============================================================================
# near_window.py    widest pump pulse the PFD still calls near
# ============================================================================

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import blockruns
from sim.blockruns import FIRST_EDGE, PERIOD, clock_edges, clocks_from_two_sources, cycle_pulses
from sim.measure import MeasurementError
from sim.spice import SimulationError, read_table, run

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CODE        = 10                                 # pump code of the runs
LEAD_IN     = 1                                  # zero-error cycles before the judged ones
FIRST_GRID  = tuple(step * 80e-12 for step in range(1, 7))    # s, each side
FRAC_GRID   = tuple(step * 250e-12 for step in range(1, 11))  # s, up side with frac high
INSIDE      = 4                                  # errors placed inside each bracket a run
RESOLUTION  = 4e-12                              # s, bracket on the phase error at the end
FRAC_RESOLUTION = 50e-12                         # s, the same for the up side with frac high
MOST_RUNS   = 6                                  # narrowing runs before the search gives up
MAX_STEP    = 10e-12                             # s, search runs; trap stopped at 20 ps
SAMPLE      = 0.95                               # share of the cycle at which near is read
FB_HIGH     = 1e-9                               # s, fb's high time, so an error of 2.5 ns ends before the next edge
SIDES       = ("up", "down")


@dataclass(frozen=True)
class Side:
    passed:  float               # s, widest pulse with near high
    failed:  float               # s, narrowest pulse with near low
    error:   float               # s, phase error of the widest passing pulse
    bracket: float               # s, phase errors of the two apart


@dataclass(frozen=True)
class Window:
    up:     Side                 # fb after ref, the up pulse the wider
    down:   Side                 # fb before ref
    runs:   int                  # search runs of the longer side, before its check
    step:   float                # s, maximum time step of the search runs
    check:  float                # s, maximum time step of the check run

    @property
    def window(self):
        """The narrower side's widest passing pulse, the window that the loop model takes."""
        return min(self.up.passed, self.down.passed)


# ----------------------------------------------------------------------------
# One record
# ----------------------------------------------------------------------------

# Close to the window's edge the sampler is left between the rails, and what
# it then reads depends on its state before the comparison. Each judged
# cycle therefore follows a cycle at zero error, which sets near high as in
# lock, so the run asks whether near stays high.
def cycle_edges(errors, lead_in=LEAD_IN):
    """ref and fb edges of a run, the error of every cycle, and the index of each judged cycle.

    After the lead-in each error takes one cycle, behind a cycle at zero error."""
    errors = np.asarray(errors, dtype=float)
    pairs = np.column_stack((np.zeros(errors.size), errors)).ravel()
    cycle_errors = np.concatenate((np.zeros(lead_in), pairs))
    ref = FIRST_EDGE + np.arange(cycle_errors.size) * PERIOD
    return ref, ref + cycle_errors, cycle_errors, lead_in + 1 + 2 * np.arange(errors.size)


def verdicts(time, columns, vdd, errors, lead_in=LEAD_IN):
    """(wider pulse width, near) of each judged cycle of a record.

    The pulses are read at half the supply on up and dn in a window from a
    quarter period before each ref edge, as the reset pulse run reads them.
    near is read at half the supply late in the cycle, as the logic's ref
    flop takes it. A pulse that ends as the delay crosses the sampler's
    threshold leaves near between the rails and drifting, so the verdict
    is read just before the next comparison, not just after its own."""
    for probe in ("v(ref)", "v(fb)", "v(up)", "v(dn)", "v(near)"):
        if probe not in columns:
            raise MeasurementError(f"the record has no {probe}")
    errors = np.asarray(errors, dtype=float)
    ref_rising, _, cycle_errors, chosen = cycle_edges(errors, lead_in)
    ref_seen, fb_seen = clock_edges(time, columns, vdd)
    blockruns.check_errors(ref_seen, fb_seen, ref_rising, cycle_errors)
    starts = ref_seen[chosen] - PERIOD / 4
    up = cycle_pulses(time, columns["v(up)"], vdd / 2, starts)
    down = cycle_pulses(time, columns["v(dn)"], vdd / 2, starts)
    samples = ref_seen[chosen] + SAMPLE * PERIOD
    if samples[-1] > time[-1]:
        raise MeasurementError(f"the record ends at {time[-1] * 1e9:.3f} ns, before the last cycle's sample")
    levels = np.interp(samples, time, columns["v(near)"])
    return np.maximum(up, down), levels >= vdd / 2


def bracket(errors, widths, near):
    """(widest passing, narrowest failing) as (error, width) pairs of one side's cycles.

    `errors` are the sizes of the phase errors on that side. near must be
    high up to some size and low beyond it, and both must be seen."""
    errors, widths, near = (np.asarray(values) for values in (errors, widths, near))
    if not (errors.shape == widths.shape == near.shape) or errors.ndim != 1 or errors.size == 0:
        raise MeasurementError("errors, widths and near verdicts must be equal lists")
    order = np.argsort(errors)
    errors, widths, near = errors[order], widths[order], near[order].astype(bool)
    if np.any(np.diff(widths) <= 0):
        raise MeasurementError("the pump pulse does not widen with the phase error")
    if not near[0]:
        raise MeasurementError(f"near is low already at {errors[0] * 1e12:.2f} ps")
    if near[-1]:
        raise MeasurementError(f"near is still high at {errors[-1] * 1e12:.2f} ps")
    last = int(np.flatnonzero(near)[-1])
    if not np.all(near[:last + 1]) or np.any(near[last + 1:]):
        raise MeasurementError("near is high again beyond a phase error at which it fell")
    return (float(errors[last]), float(widths[last])), (float(errors[last + 1]), float(widths[last + 1]))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def transient(corner, folder, name, errors, step, frac=False):
    """(time, columns) of one run of pfd, cp and bias judging one cycle at each error."""
    folder = Path(folder)
    ref, fb, _, _ = cycle_edges(errors)
    stop = ref[-1] + PERIOD
    probes = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(near)"]
    state, _ = blockruns.start_state(corner, folder, name, CODE, clocks_from_two_sources([], []), frac=frac)
    title = (f"{name}: schematic transistor run of pfd, cp and bias, near against the pump pulse, "
             f"pump code {CODE}, frac {'high' if frac else 'low'}, {step * 1e12:g} ps maximum step")
    control = [f".include {state.name}", ".control", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=12", f"tran 1p {stop:.6e} 0 {step:.3e}",
               f"wrdata {name}.txt {' '.join(probes)}", ".endc"]
    deck = blockruns.pfd_pump_deck(corner, title, CODE, clocks_from_two_sources(ref, fb, FB_HIGH), control,
                                   frac=frac)

    # a trap run that stops on a step too small is run again with gear
    try:
        run(deck, folder, name)
    except SimulationError as error:
        if "Timestep too small" not in str(error) or "method=trap" not in deck:
            raise
        (folder / f"{name}.txt").unlink(missing_ok=True)
        run(deck.replace("method=trap", "method=gear").replace(f"wrdata {name}.txt", f"wrdata {name}_gear.txt"),
            folder, f"{name}_gear")
        name = f"{name}_gear"
    time, columns = read_table(folder / f"{name}.txt", probes)
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the record ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return time, columns


def judged(corner, folder, name, errors, step, record=transient):
    """(widths, near) of a run at signed `errors`, naming the run and its log on failure."""
    try:
        time, columns = record(corner, folder, name, errors, step)
        return verdicts(time, columns, corner.vdd, errors)
    except (MeasurementError, SimulationError) as error:
        raise SimulationError(f"run {name}: {error}; see {Path(folder) / (name + '.log')}") from None


def inside(low, high, count=INSIDE):
    return list(np.linspace(low, high, count + 2)[1:-1])


def search_side(corner, folder, side, record, step, grid=FIRST_GRID, resolution=RESOLUTION):
    """Side of one sign of phase error, (Side, runs); see near_window."""
    sign = 1.0 if side == "up" else -1.0
    seen = ([], [], [])

    def take(name, sizes, at=step):
        widths, near = judged(corner, folder, name, [sign * size for size in sizes], at, record)
        for store, values in zip(seen, (sizes, widths, near)):
            store.extend(float(value) for value in values)
        return near

    take(f"near_{side}1", list(grid))
    for runs in range(1, MOST_RUNS + 1):
        try:
            passed, failed = bracket(*seen)
        except MeasurementError as error:
            raise MeasurementError(f"{error}, after run near_{side}{runs}; see {folder}") from None
        if failed[0] - passed[0] <= resolution:
            break
        if runs == MOST_RUNS:
            raise MeasurementError(f"the near window's {side} side is still bracketed by "
                                   f"{(failed[0] - passed[0]) * 1e12:.2f} ps after {MOST_RUNS} runs; see {folder}")
        take(f"near_{side}{runs + 1}", inside(passed[0], failed[0]))

    # the bracket must hold at half the step
    check = [max(passed[0] - resolution, 0.0), failed[0] + resolution]
    near = judged(corner, folder, f"near_{side}_check", [sign * size for size in check], step / 2, record)[1]
    if list(near) != [True, False]:
        raise MeasurementError(f"at a {step / 2 * 1e12:g} ps step the {side} side's near verdicts one "
                               f"resolution either side of the bracket read {list(near)}; see {folder}")
    return Side(passed[1], failed[1], passed[0], failed[0] - passed[0]), runs


def near_window(corner, folder, record=transient, step=MAX_STEP, frac=False):
    """Window of the PFD's near flag at this corner, each side to RESOLUTION in phase error.

    With frac high the up side's window ends on a slow ramp, and its long
    delay capacitor keeps part of the cycles before, so the verdict moved
    by about 30 ps when the step was halved (typical corner), and that side
    is taken to FRAC_RESOLUTION.

    Each side (fb after ref, and fb before it) is searched in its own runs,
    the two sides side by side. A first run steps the phase error by 80 ps
    up to 480 ps (the up side 250 ps up to 2.5 ns with frac high), and each further run
    places INSIDE errors between the widest passing and the narrowest
    failing one. A last run at half the step takes the errors one
    resolution inside and outside the bracket, and they must keep their
    verdicts. `record` is called as transient is, frac included."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    grids = {"up": (FRAC_GRID, FRAC_RESOLUTION) if frac else (FIRST_GRID, RESOLUTION),
             "down": (FIRST_GRID, RESOLUTION)}
    judge = lambda *args: record(*args, frac=frac)
    with ThreadPoolExecutor(max_workers=len(SIDES)) as pool:
        found = dict(zip(SIDES, pool.map(lambda side: search_side(corner, folder, side, judge, step, *grids[side]),
                                         SIDES)))
    return Window(found["up"][0], found["down"][0], max(runs for _, runs in found.values()), step, step / 2)
