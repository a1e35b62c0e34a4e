# ============================================================================
# logic_cases.py    self-checking cases of demtic_logic around the model
# ============================================================================

import dataclasses

import numpy as np

import cocotb

from model import loopsim

import loop_driver as bench
from loop_driver import (BAND, BAND_OVERRIDE, CHANNEL, CTRL, ENABLE, FAILED, FRACTIONAL, LOCKED,
                         PRESET, RESTART, RESULT, SEARCH, STATUS, TRIM, TRIM_OVERRIDE, TRIMMING,
                         Driver, Results, state_of)

REFERENCE     = 250e6
PERIOD        = 4e-9
BLOCK         = 64
HOLD          = 500
LOCK_LIMIT    = 3000
FAIL_LIMIT    = 2500
SEARCH_MAX    = 75
LOST_MAX      = 256
TIMEOUT       = 2000
TOP_CODE      = 224          # 0.5 V at 0.7 V, the top of the control window

# Lock from the enable at the slow corner: bias wait and first preset 0.6 us,
# band search 0.3 us, trim counts at two codes with their presets 4.4 us,
# preset to the predicted voltage 0.2 us and settling within 0.5 MHz 1.5 us
LOCK_MAX_US   = 7.0

# A band move adds a count at the mid code and a first count, up to 201
# cycles, which the start-up budget does not hold. A moved lock is held to
# the lock timeout instead.
MOVE_MAX      = 250          # cycles from the search's end to the move
MOVE_LOCK_US  = 8.0

LOCKED_BIT, LOST_BIT, FAILED_BIT, TIMEOUT_BIT, REFUSED_BIT = 1, 2, 4, 8, 128


def target(integer, fraction):
    return REFERENCE * (576 + 64 * integer + fraction) / 32


def model_choice(corner, band, integer, fraction, fractional):
    """Pump and preset codes on the band that the search chose, KVCO over +-10 mV.

    A search may end on a neighbour of the model's band when the target lies
    within its resolution of the midpoint, and the trim is then judged on that
    band with the same equations.
    """
    trim = loopsim.model_trim(corner, integer, fraction, fractional)
    if loopsim.band_trim(corner, trim.band, trim.target, fractional).code != trim.code:
        raise RuntimeError("band_trim no longer follows loopsim.model_trim's preset code")
    judged = loopsim.band_trim(corner, band, trim.target, fractional)
    return None if judged is None else (judged.icp, judged.code)


def frequency(corner, band, code):
    return float(corner.frequency(band, corner.preset_level(code)))


def scaled(corner, factor):
    """The corner with every band's frequency multiplied by `factor`."""
    return dataclasses.replace(corner, hertz=corner.hertz * factor)


def band_excess(corner, band, goal):
    """How much further the chosen band lies from the goal than the nearest band, and a quarter step."""
    levels = np.array([frequency(corner, number, loopsim.MID_CODE) for number in range(32)])
    distance = np.abs(levels - goal)
    nearest = int(np.argmin(distance))
    step = abs(levels[min(nearest + 1, 31)] - levels[max(nearest - 1, 0)]) / 2
    return (distance[band] - distance[nearest]) / 1e6, step / 4e6


# ----------------------------------------------------------------------------
# Shared steps
# ----------------------------------------------------------------------------

async def started(dut, corner_name, seed=1, corner=None):
    corner = corner or loopsim.CornerData.load(corner_name)
    driver = Driver(dut, corner, seed=seed)
    await driver.start()
    await driver.reset()
    return driver


async def enable(driver, integer, fraction, fractional, extra=0):
    await driver.write(CHANNEL, integer << 6 | fraction)
    start = driver.cycle + 1
    await driver.write(CTRL, ENABLE | (FRACTIONAL if fractional else 0) | extra)
    return start


def is_locked(snapshot):
    return snapshot.status is not None and bool(snapshot.status & LOCKED_BIT)


def state_cycles(driver, state, start=0):
    return sum(1 for snapshot, *_ in driver.history[start:] if state_of(snapshot) == state)


def near_share(driver, cycles):
    return float(np.mean([near for _, near, _, _ in driver.history[-cycles:]]))


def mean_frequency_error(driver, goal, cycles=BLOCK):
    return abs(np.mean([hertz for *_, hertz in driver.history[-cycles:]]) - goal) / 1e6


def mean_phase_error(driver, cycles):
    errors = [error for _, _, error, _ in driver.history[-cycles:] if error is not None]
    return float(np.mean(errors)) * 1e12 if errors else None


def frac_misses(driver, fractional, start=0):
    """Cycles from `start` whose frac disagrees with the mode: every cycle in
    integer mode, every cycle with the pump on in fractional mode."""
    return sum(1 for snapshot, *_ in driver.history[start:]
               if (snapshot.cp_en or not fractional) and snapshot.frac != int(fractional))


async def hold_without_loss(driver, results, cycles=HOLD):
    first = len(driver.history)
    await driver.run(cycles)
    lost = any(snapshot.status is not None and snapshot.status & LOST_BIT
               for snapshot, *_ in driver.history[first:])
    results.check("lost_lock", int(lost), ("equal", 0))
    results.check("near_share", round(near_share(driver, cycles), 4), ("info", None))
    error = mean_phase_error(driver, cycles)
    results.check("mean_phase_error_ps", None if error is None else round(error, 1),
                  ("info", None), "ps")


async def lock_case(dut, name, corner_name, integer, fraction, fractional, check_trim=True):
    results = Results(name)
    driver = await started(dut, corner_name)
    corner = driver.corner
    goal = target(integer, fraction)
    start = await enable(driver, integer, fraction, fractional)
    first = len(driver.history)

    snapshot = await driver.run(LOCK_LIMIT, until=is_locked)
    lock_us = None if snapshot is None else (snapshot.cycle - 1 - start) * PERIOD * 1e6
    results.check("locked", int(snapshot is not None), ("equal", 1))
    results.check("lock_time_us", None if lock_us is None else round(lock_us, 3),
                  ("max", LOCK_MAX_US) if corner_name == "slow" else ("info", None), "us")
    results.check("search_cycles", state_cycles(driver, SEARCH, first),
                  ("max", SEARCH_MAX) if corner_name == "slow" else ("info", None), "cycles")
    results.check("lock_timeout", int(bool(driver.last.status & TIMEOUT_BIT)), ("equal", 0))

    result = await driver.read(RESULT)
    band, icp = result & 31, result >> 5 & 31
    results.check("result_unused_bits", result >> 10, ("equal", 0))
    code = await driver.read(PRESET)
    results.check("preset_matches_code", int(code == driver.last.code), ("equal", 1))
    excess, quarter = band_excess(corner, band, goal)
    results.check("band_excess_mhz", round(excess, 2), ("max", round(quarter, 2)), "MHz")
    if check_trim:
        model_band = loopsim.model_trim(corner, integer, fraction, fractional).band
        results.check("band_against_model", band - model_band, ("info", None))
        choice = model_choice(corner, band, integer, fraction, fractional)
        results.check("trim_code", icp, ("info", None))
        results.check("model_trim_code", None if choice is None else choice[0], ("info", None))
        results.check("preset_code", code, ("info", None))
        results.check("model_preset_code", None if choice is None else choice[1], ("info", None))
        results.check("trim_code_error", None if choice is None else abs(icp - choice[0]),
                      ("max", 1), "codes")
        results.check("preset_code_error", None if choice is None else abs(code - choice[1]),
                      ("max", 1), "codes")

    await hold_without_loss(driver, results)
    results.check("frequency_error_mhz", round(mean_frequency_error(driver, goal), 3),
                  ("max", 0.5), "MHz")
    results.check("frac_against_mode", frac_misses(driver, fractional, first), ("equal", 0),
                  "cycles")
    dut._log.info(f"{name}: {driver.reruns} periods run again with a corrected count word")
    results.write()
    return driver


# ----------------------------------------------------------------------------
# Lock from reset
# ----------------------------------------------------------------------------

@cocotb.test()
async def lock_integer_typical(dut):
    await lock_case(dut, "lock_integer_typical", "typical", 3, 0, False)


@cocotb.test()
async def lock_integer_slow(dut):
    await lock_case(dut, "lock_integer_slow", "slow", 3, 0, False)


@cocotb.test()
async def lock_fractional_1_40(dut):
    await lock_case(dut, "lock_fractional_1_40", "typical", 1, 40, True,
                    check_trim=False)


@cocotb.test()
async def lock_fractional_0_1(dut):
    await lock_case(dut, "lock_fractional_0_1", "typical", 0, 1, True,
                    check_trim=False)


@cocotb.test()
async def lock_fractional_4_63(dut):
    await lock_case(dut, "lock_fractional_4_63", "typical", 4, 63, True,
                    check_trim=False)


# ----------------------------------------------------------------------------
# Mode switch and loss of lock
# ----------------------------------------------------------------------------

async def locked_driver(dut, name, corner_name="typical", channel=(3, 0, False)):
    results = Results(name)
    driver = await started(dut, corner_name)
    await enable(driver, *channel)
    snapshot = await driver.run(LOCK_LIMIT, until=is_locked)
    results.check("locked", int(snapshot is not None), ("equal", 1))
    return driver, results


async def switch_case(dut, name, before, after):
    """Locked on `before`, the channel and mode of `after` are written without a restart."""
    driver, results = await locked_driver(dut, name, channel=before)
    results.check("frac_before_switch", frac_misses(driver, before[2]), ("equal", 0), "cycles")
    integer, fraction, fractional = after
    first = len(driver.history)
    await driver.write(CHANNEL, integer << 6 | fraction)
    await driver.write(CTRL, ENABLE | (FRACTIONAL if fractional else 0))
    switched = len(driver.history)
    await driver.run(LOCK_LIMIT)
    statuses = [snapshot.status for snapshot, *_ in driver.history[first:] if snapshot.status is not None]
    unlocked = sum(1 for status in statuses if not status & LOCKED_BIT)
    lost = int(any(status & LOST_BIT for status in statuses))
    results.check("cycles_unlocked", unlocked, ("info", None), "cycles")
    results.check("lost_lock_at_switch", lost, ("info", None))
    results.check("locked_after_switch", int(is_locked(driver.last)), ("equal", 1))
    results.check("state_after_switch", state_of(driver.last), ("equal", LOCKED))

    await driver.write(STATUS, LOST_BIT)
    await hold_without_loss(driver, results)
    goal = target(integer, fraction if fractional else 0)
    results.check("frequency_error_mhz", round(mean_frequency_error(driver, goal), 3),
                  ("max", 0.5), "MHz")
    results.check("frac_after_switch", frac_misses(driver, fractional, switched), ("equal", 0),
                  "cycles")
    held = await driver.read(RESULT)
    results.check("restarted_at_switch", int(state_cycles(driver, SEARCH, switched) > 0), ("equal", 1))

    # The codes held after the switch against those of a start in the new mode
    started_driver = await started(dut, "typical")
    await enable(started_driver, *after)
    snapshot = await started_driver.run(LOCK_LIMIT, until=is_locked)
    results.check("locked_from_start", int(snapshot is not None), ("equal", 1))
    fresh = await started_driver.read(RESULT)
    results.check("band_against_start", (held & 31) - (fresh & 31), ("equal", 0))
    results.check("trim_code_against_start", abs((held >> 5 & 31) - (fresh >> 5 & 31)), ("max", 1),
                  "codes")
    results.write()


@cocotb.test()
async def switch_to_fractional(dut):
    await switch_case(dut, "switch_to_fractional", (3, 0, False), (3, 16, True))


@cocotb.test()
async def switch_to_integer(dut):
    await switch_case(dut, "switch_to_integer", (3, 16, True), (3, 0, False))


@cocotb.test()
async def ring_offset(dut):
    driver, results = await locked_driver(dut, "ring_offset")
    await driver.run(BLOCK * 2)
    results.check("lost_lock_before", int(bool(driver.last.status & LOST_BIT)), ("equal", 0))
    driver.loop.offset(60e6)
    start = driver.cycle
    snapshot = await driver.run(4 * LOST_MAX,
                                until=lambda s: s.status is not None and bool(s.status & LOST_BIT))
    cycles = None if snapshot is None else snapshot.cycle - 1 - start
    results.check("cycles_to_lost_lock", cycles, ("max", LOST_MAX), "cycles")
    await driver.run(BLOCK * 4)
    results.check("lost_lock_sticky", int(bool(driver.last.status & LOST_BIT)), ("equal", 1))
    results.write()


@cocotb.test()
async def lock_timeout(dut):
    """The ring is pushed 3 GHz down at the release, so the loop cannot lock within 8 us."""
    results = Results("lock_timeout")
    driver = await started(dut, "typical")
    start = await enable(driver, 3, 0, False)
    snapshot = await driver.run(LOCK_LIMIT, until=lambda s: not s.div_rst)
    results.check("released", int(snapshot is not None), ("equal", 1))
    driver.loop.offset(-3e9)
    snapshot = await driver.run(LOCK_LIMIT,
                                until=lambda s: s.status is not None and bool(s.status & TIMEOUT_BIT))
    cycles = None if snapshot is None else snapshot.cycle - 1 - start
    results.check("timeout_cycles", cycles, ("min", TIMEOUT - 4), "cycles")
    results.check("timeout_cycles", cycles, ("max", TIMEOUT + 4), "cycles")
    await driver.run(BLOCK)
    results.check("state", state_of(driver.last), ("equal", bench.LOCKING))
    results.check("loop_closed", int(driver.last.div_rst == 0 and driver.last.cp_en == 1),
                  ("equal", 1))
    results.check("locked", int(is_locked(driver.last)), ("equal", 0))
    results.write()


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@cocotb.test()
async def search_fast_fb(dut):
    """fb toggles at its fastest while the loop is open; the search must not see it."""
    results = Results("search_fast_fb")
    driver = await started(dut, "typical")
    corner = driver.corner
    top = max(frequency(corner, 31, TOP_CODE), target(4, 63))
    period = int(round(1e12 * 2 * 8 / top))

    def fastest(t):
        first = -(-(t + 1 - driver.base) // period) * period + driver.base
        return list(range(first, t + bench.PERIOD_PS, period)), period // 2

    driver.fb_override = fastest
    start = await enable(driver, 4, 63, True)
    first = len(driver.history)
    words = set()
    while driver.cycle < start + FAIL_LIMIT:
        snapshot = await driver.step()
        if not snapshot.div_rst:
            break
        words.add(snapshot.k)
    driver.fb_override = None
    driver.fb_rise = None

    results.check("fb_period_ps", period, ("info", None), "ps")
    results.check("search_cycles", state_cycles(driver, SEARCH, first), ("info", None), "cycles")
    results.check("count_words_open_loop", len(words), ("equal", 1))
    results.check("count_word_open_loop", min(words) if words else None, ("equal", 5))
    result = await driver.read(RESULT)
    excess, quarter = band_excess(corner, result & 31, target(4, 63))
    results.check("band_excess_mhz", round(excess, 2), ("max", round(quarter, 2)), "MHz")
    snapshot = await driver.run(LOCK_LIMIT, until=is_locked)
    results.check("locked", int(snapshot is not None), ("equal", 1))
    results.write()


@cocotb.test()
async def search_unreachable(dut):
    """A target above every band at the control window's top must fail without a hang."""
    results = Results("search_unreachable")
    corner = loopsim.CornerData.load("slow")
    top = frequency(corner, 31, TOP_CODE)
    goal = target(4, 63)
    if top >= goal:
        corner = scaled(corner, 0.9 * goal / top)
        top = frequency(corner, 31, TOP_CODE)
    results.check("top_band_ghz", round(top / 1e9, 4), ("info", None), "GHz")
    driver = await started(dut, "slow", corner=corner)
    start = await enable(driver, 4, 63, True)
    snapshot = await driver.run(FAIL_LIMIT, until=lambda s: state_of(s) == FAILED)
    results.check("cycles_to_failed", None if snapshot is None else snapshot.cycle - 1 - start,
                  ("max", FAIL_LIMIT), "cycles")
    await driver.run(BLOCK)
    status = driver.last.status
    results.check("state", state_of(driver.last), ("equal", FAILED))
    results.check("band_search_failed", int(bool(status & FAILED_BIT)), ("equal", 1))
    results.check("loop_open", int(driver.last.loop_open), ("equal", 1))
    results.write()


# ----------------------------------------------------------------------------
# Band move
# ----------------------------------------------------------------------------

async def move_case(dut, name, channel, shift, direction):
    """The ring runs `shift` (Hz) fast through the band search only, so that the
    search ends on a neighbour of the right band and the trim must move once."""
    results = Results(name)
    driver = await started(dut, "slow")
    corner = driver.corner
    integer, fraction, fractional = channel
    goal = target(integer, fraction)
    driver.loop.offset(shift)
    start = await enable(driver, integer, fraction, fractional)
    first = len(driver.history)
    snapshot = await driver.run(LOCK_LIMIT, until=lambda s: state_of(s) == TRIMMING)
    driver.loop.offset(-shift)
    searched = None if snapshot is None else snapshot.band
    trim_start = len(driver.history) - 1

    snapshot = await driver.run(LOCK_LIMIT, until=is_locked)
    lock_us = None if snapshot is None else (snapshot.cycle - 1 - start) * PERIOD * 1e6
    trim = [record for record, *_ in driver.history[trim_start:] if record.div_rst]
    changes = [later for earlier, later in zip(trim, trim[1:]) if later.band != earlier.band]
    move_cycles = changes[0].cycle - trim[0].cycle if changes else None
    timed_out = int(bool(driver.last.status & TIMEOUT_BIT))
    band = await driver.read(RESULT) & 31

    results.check("search_band", searched, ("info", None))
    results.check("band_moves", len(changes), ("equal", 1))
    results.check("move", None if searched is None else band - searched, ("equal", direction))
    results.check("cycles_to_move", move_cycles, ("max", MOVE_MAX), "cycles")
    results.check("locked", int(snapshot is not None), ("equal", 1))
    results.check("lock_time_us", None if lock_us is None else round(lock_us, 3),
                  ("max", MOVE_LOCK_US), "us")
    results.check("lock_timeout", timed_out, ("equal", 0))
    excess, quarter = band_excess(corner, band, goal)
    results.check("band_excess_mhz", round(excess, 2), ("max", round(quarter, 2)), "MHz")

    await hold_without_loss(driver, results)
    results.check("frequency_error_mhz", round(mean_frequency_error(driver, goal), 3),
                  ("max", 0.5), "MHz")
    results.check("frac_against_mode", frac_misses(driver, fractional, first), ("equal", 0),
                  "cycles")
    results.write()


# At the slow corner band 28 holds 6.0 GHz at code 131 and 5.875 GHz at
# code 93. Band 27 would lock 6.0 GHz above code 300 and band 29 would lock
# 5.875 GHz at code 9.

@cocotb.test()
async def move_up_slow(dut):
    await move_case(dut, "move_up_slow", (3, 0, False), 320e6, 1)


@cocotb.test()
async def move_down_slow(dut):
    await move_case(dut, "move_down_slow", (2, 48, True), -440e6, -1)


# ----------------------------------------------------------------------------
# Overrides
# ----------------------------------------------------------------------------

@cocotb.test()
async def overrides(dut):
    results = Results("overrides")
    driver = await started(dut, "typical")
    trim = loopsim.model_trim(driver.corner, 3, 0, False)
    band, icp = trim.band, trim.icp
    forced = min(icp + 3, 31)
    await driver.write(BAND, band)
    await driver.write(TRIM, forced)
    first = len(driver.history)
    await enable(driver, 3, 0, False, extra=BAND_OVERRIDE | TRIM_OVERRIDE)
    snapshot = await driver.run(LOCK_LIMIT, until=is_locked)
    results.check("locked", int(snapshot is not None), ("equal", 1))
    results.check("search_cycles", state_cycles(driver, SEARCH, first), ("equal", 0), "cycles")
    result = await driver.read(RESULT)
    results.check("result_band", result & 31, ("equal", band))
    results.check("result_trim", result >> 5 & 31, ("equal", forced))
    results.check("pump_code", driver.last.icp, ("equal", forced))
    results.write()


# ----------------------------------------------------------------------------
# Registers
# ----------------------------------------------------------------------------

@cocotb.test()
async def registers(dut):
    results = Results("registers")
    driver = await started(dut, "typical")
    misses = []

    async def expect(addr, value, label):
        seen = await driver.read(addr)
        if seen != value:
            misses.append(f"{label}: address {addr} read {seen:#06x}, expected {value:#06x}")

    for addr in range(8):
        await expect(addr, 0, "after reset")

    await driver.write(CTRL, 0xFFFF & ~(ENABLE | RESTART))
    await expect(CTRL, FRACTIONAL | BAND_OVERRIDE | TRIM_OVERRIDE, "CTRL unused bits and restart")
    await driver.write(CTRL, 0)
    await driver.write(CHANNEL, 2 << 6 | 37)
    await expect(CHANNEL, 2 << 6 | 37, "CHANNEL")
    await driver.write(CHANNEL, 0xFFFF & ~(7 << 6) | 4 << 6)
    await expect(CHANNEL, 4 << 6 | 63, "CHANNEL unused bits")
    await driver.write(CHANNEL, 2 << 6 | 37)

    await driver.write(CHANNEL, 5 << 6 | 1)
    await expect(CHANNEL, 2 << 6 | 37, "CHANNEL after refused write")
    await expect(STATUS, REFUSED_BIT, "STATUS after refused write")
    await driver.write(STATUS, 0xFFFF)
    await expect(STATUS, REFUSED_BIT, "STATUS after a write of ones")
    await driver.write(CHANNEL, 1 << 6 | 40)
    await expect(STATUS, 0, "STATUS after accepted write")

    await driver.write(BAND, 0xFFFF)
    await expect(BAND, 31, "BAND")
    await driver.write(TRIM, 0xFFEA)
    await expect(TRIM, 10, "TRIM")
    await driver.write(PRESET, 0xFFFF)
    await expect(PRESET, 0, "PRESET, read-only")
    await driver.write(7, 0xFFFF)
    await expect(7, 0, "unused address")
    await expect(RESULT, 0, "RESULT before a run")

    for miss in misses:
        dut._log.warning(miss)
    results.check("register_mismatches", len(misses), ("equal", 0))
    results.write()


# ----------------------------------------------------------------------------
# Restart and reset
# ----------------------------------------------------------------------------

async def restart_case(dut, name, channel):
    driver, results = await locked_driver(dut, name, channel=channel)
    mode = ENABLE | (FRACTIONAL if channel[2] else 0)
    await driver.write(CTRL, mode | RESTART)
    snapshot = await driver.run(8, until=lambda s: state_of(s) == bench.BIAS)
    results.check("bias_after_restart", int(snapshot is not None), ("equal", 1))
    results.check("loop_open_after_restart",
                  int(snapshot is not None and snapshot.loop_open), ("equal", 1))
    results.check("ctrl_reads", await driver.read(CTRL), ("equal", mode))
    snapshot = await driver.run(LOCK_LIMIT, until=is_locked)
    results.check("relocked", int(snapshot is not None), ("equal", 1))
    return driver, results


@cocotb.test()
async def restart(dut):
    driver, results = await restart_case(dut, "restart", (3, 0, False))
    results.check("frac_against_mode", frac_misses(driver, False), ("equal", 0), "cycles")
    results.write()


@cocotb.test()
async def restart_fractional(dut):
    driver, results = await restart_case(dut, "restart_fractional", (1, 40, True))
    await hold_without_loss(driver, results)
    results.check("frequency_error_mhz", round(mean_frequency_error(driver, target(1, 40)), 3),
                  ("max", 0.5), "MHz")
    results.check("frac_against_mode", frac_misses(driver, True), ("equal", 0), "cycles")
    results.write()


def reset_misses(snapshot):
    expected = {"band": 16, "icp": 10, "code": loopsim.MID_CODE, "k": 1, "div_rst": 1,
                "pfd_rst": 1, "cp_en": 0, "preset": 1, "presetb": 0, "frac": 0}
    return [f"{name} {getattr(snapshot, name)} after reset, expected {value}"
            for name, value in expected.items() if getattr(snapshot, name) != value]


async def reset_case(dut, name, when):
    results = Results(name)
    driver = await started(dut, "typical")
    await enable(driver, 3, 0, False)
    snapshot = await driver.run(LOCK_LIMIT, until=when)
    results.check("reached", int(snapshot is not None), ("equal", 1))
    await driver.run(10)
    await driver.reset(cycles=3)
    misses = reset_misses(driver.last)
    for addr in range(8):
        value = await driver.read(addr)
        if value:
            misses.append(f"address {addr} read {value:#06x} after reset")
    for miss in misses:
        dut._log.warning(miss)
    results.check("reset_mismatches", len(misses), ("equal", 0))
    await enable(driver, 3, 0, False)
    snapshot = await driver.run(LOCK_LIMIT, until=is_locked)
    results.check("relocked", int(snapshot is not None), ("equal", 1))
    results.write()


@cocotb.test()
async def reset_in_search(dut):
    await reset_case(dut, "reset_in_search", lambda s: state_of(s) == SEARCH)


@cocotb.test()
async def reset_in_lock(dut):
    await reset_case(dut, "reset_in_lock", is_locked)
