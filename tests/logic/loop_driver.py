# ============================================================================
# loop_driver.py    demtic_logic closed around the loop model
# ============================================================================

import copy
import heapq
import json
import os
from dataclasses import dataclass

import numpy as np

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from model import loopsim

PERIOD_PS  = 4000
HALF_PS    = 2000
EDGE_PS    = 150
RESET_PS   = 41
DIV2_EDGES = 32           # div2_q rises a period that demtic_tb can take
STATUS     = 4

# register addresses
CTRL, CHANNEL, BAND, TRIM, RESULT, PRESET = 0, 1, 2, 3, 5, 6

# CTRL bits
ENABLE, FRACTIONAL, BAND_OVERRIDE, TRIM_OVERRIDE, RESTART = 1, 2, 4, 8, 16

# states
OFF, BIAS, SEARCH, TRIMMING, PRESETTING, LOCKING, LOCKED, FAILED = range(8)

OUTPUTS = ("band", "icp", "code", "k", "div_rst", "pfd_rst", "cp_en", "preset",
           "presetb", "frac", "rdata")

# Widths of the outputs as demtic_tb packs them into its outputs port, first
# in the highest bits
WIDTHS  = {"band": 5, "icp": 5, "code": 8, "k": 3, "div_rst": 1, "pfd_rst": 1, "cp_en": 1,
           "preset": 1, "presetb": 1, "frac": 1, "rdata": 16}


class DriverError(RuntimeError):
    pass


@dataclass
class Snapshot:
    cycle:   int
    band:    int
    icp:     int
    code:    int
    k:       int
    div_rst: int
    pfd_rst: int
    cp_en:   int
    preset:  int
    presetb: int
    frac:    int
    rdata:   int
    addr:    int

    @property
    def status(self):
        return self.rdata if self.addr == STATUS else None

    @property
    def loop_open(self):
        return (self.div_rst, self.pfd_rst, self.cp_en, self.preset, self.presetb) == (1, 1, 0, 1, 0)


KNOWN = frozenset("01LH")


# The bit string is checked, because is_resolvable builds an object for
# every bit and cost an eighth of a calibration run
def resolvable(value):
    return set(str(value)) <= KNOWN


def read_int(handle, name):
    value = handle.value
    if not resolvable(value):
        raise DriverError(f"{name} is not a known value: {value}")
    return int(value)


# ----------------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------------

class Driver:
    """One ref period a step: the model runs first, then its edges drive the DUT."""

    def __init__(self, dut, corner, seed=1):
        self.dut     = dut
        self.corner  = corner
        self.loop    = loopsim.Loop(corner, seed=seed, words=[])
        self.words   = self.loop.words
        self.released  = False
        self.edges     = 0
        self.corrected = False
        self.reruns    = 0
        self.now     = 0
        self.base    = None
        self.cycle   = 0
        self.pending = []
        self.order   = 0
        self.bus     = (0, STATUS, 0)
        self.addr    = STATUS
        self.last    = None
        self.model   = None
        self.fb_rise = None
        self.fb_fall = None
        self.div2_previous = None
        self.fb_override   = None
        self.history = []
        self.div2_plan = []
        self.div2_go   = 0

    # ------------------------------------------------------------------------
    # Events
    # ------------------------------------------------------------------------

    def schedule(self, time_ps, signal, value):
        self.order += 1
        heapq.heappush(self.pending, (int(time_ps), self.order, signal, value))

    async def advance(self, time_ps):
        if time_ps < self.now:
            raise DriverError(f"event at {time_ps} ps is before the present {self.now} ps")
        if time_ps > self.now:
            await Timer(time_ps - self.now, unit="ps")
            self.now = time_ps

    async def run_events(self, stop_ps):
        while self.pending and self.pending[0][0] < stop_ps:
            time_ps, _, signal, value = heapq.heappop(self.pending)
            await self.advance(max(time_ps, self.now))
            if signal == "middle":
                self.dut.fb.value = 0
                self.take_word(value)
            elif signal == "bus":
                we, addr, wdata = value
                self.dut.we.value    = we
                self.dut.addr.value  = addr
                self.dut.wdata.value = wdata
                self.addr = addr
            else:
                getattr(self.dut, signal).value = value

    def outputs(self):
        """Every output in one read of the packed port, or each read alone to name an unknown one."""
        value = self.dut.outputs.value
        if not resolvable(value):
            return {name: read_int(getattr(self.dut, name), name) for name in OUTPUTS}
        packed, values = int(value), {}
        for name in reversed(OUTPUTS):
            values[name] = packed & ((1 << WIDTHS[name]) - 1)
            packed >>= WIDTHS[name]
        return values

    def to_ps(self, seconds):
        return self.base + round(seconds * 1e12)

    # ------------------------------------------------------------------------
    # Start
    # ------------------------------------------------------------------------

    async def start(self):
        """Drive every input to a known level and align to a ref edge."""
        dut = self.dut
        for name, value in (("ref_clk", 0), ("rst", 0), ("fb", 0), ("div2_go", 0), ("div2_count", 0),
                            ("near", 0), ("we", 0), ("addr", STATUS), ("wdata", 0)):
            getattr(dut, name).value = value
        await Timer(1, unit="ps")
        self.now  = int(get_sim_time(unit="ps"))
        self.base = -(-self.now // PERIOD_PS) * PERIOD_PS + PERIOD_PS
        await self.advance(self.base - HALF_PS)

    # ------------------------------------------------------------------------
    # One ref period
    # ------------------------------------------------------------------------

    async def step(self):
        """Run [t, t + 4 ns): ref rises, outputs are read, the model gives the period's edges."""
        t = self.base + self.cycle * PERIOD_PS
        await self.run_events(t)
        await self.advance(t)
        self.dut.ref_clk.value = 1
        await ReadOnly()

        dut = self.dut
        values = self.outputs()
        snapshot = Snapshot(cycle=self.cycle, addr=self.addr, **values)
        self.last = snapshot

        controls = loopsim.Controls(band=snapshot.band, icp=snapshot.icp, code=snapshot.code,
                                    div_rst=bool(snapshot.div_rst),
                                    pfd_rst=bool(snapshot.pfd_rst),
                                    cp_en=bool(snapshot.cp_en), frac=bool(snapshot.frac),
                                    preset=bool(snapshot.preset), k=snapshot.k)
        saved = self.prepare_words(snapshot)
        phase = self.loop.phase
        model = self.loop.cycle(controls)
        self.model = model
        if self.released and self.loop.periods != self.edges + len(model.fb):
            raise DriverError(f"model counts {self.loop.periods} fb periods, the driver "
                              f"{self.edges + len(model.fb)}")
        # The cycle's mean frequency, because the pump's offset in fractional
        # mode leaves a sawtooth on the control that biases the end sample low
        self.history.append((snapshot, model.near, model.error, model.mean_frequency))

        self.schedule(t + HALF_PS, "ref_clk", 0)
        self.schedule(t + HALF_PS, "bus", self.bus)
        self.div2_events(model, t, phase, controls.div_rst)
        self.fb_events(model, t, snapshot)
        self.near_event(model, t)

        # ReadOnly cannot be left by a write, so step 1 ps on before the first event
        await Timer(1, unit="ps")
        self.now = t + 1
        self.div2_write()
        await self.run_events(t + PERIOD_PS)
        if self.corrected:
            self.rerun(saved, controls, model)
        self.cycle += 1
        return snapshot

    # ------------------------------------------------------------------------
    # Count words
    # ------------------------------------------------------------------------

    # Period n after the release takes words[n], the k that pcount captured in
    # the middle of period n - 1. At a ref edge with m fb edges since the
    # release the DUT's k is already words[m + 1]. When a second fb edge falls
    # in the same ref period, words[m + 2] is only known at the middle of the
    # period that the first edge starts, so it is guessed, and the period is
    # run again from a copy of the model if the guess was wrong.

    def prepare_words(self, snapshot):
        released = not snapshot.div_rst
        if released and not self.released:
            self.words[:] = []
            self.edges = 0
        self.released = released
        if not released:
            return None
        while len(self.words) < self.edges + 3:
            self.words.append(snapshot.k)
        return copy.deepcopy(self.loop, memo={id(self.loop.corner): self.loop.corner,
                                              id(self.loop.filter): self.loop.filter,
                                              id(self.words): self.words})

    def take_word(self, period):
        word = read_int(self.dut.k, "k")
        index = period + 1
        if index < len(self.words):
            if self.words[index] != word and index <= self.loop.periods:
                self.corrected = True
            self.words[index] = word
        elif index == len(self.words):
            self.words.append(word)
        else:
            raise DriverError(f"count word {index} read before word {len(self.words)}")

    def rerun(self, saved, controls, first):
        self.corrected = False
        self.reruns += 1
        self.loop = saved
        again = self.loop.cycle(controls)
        same = (np.array_equal(again.fb, first.fb) and np.array_equal(again.pclk, first.pclk)
                and again.near == first.near and again.error == first.error)
        if not same:
            raise DriverError(f"the period from {first.start:.4e} s ran differently with "
                              "the corrected count word")
        self.model = again

    # The model gives pclk, every fourth ring cycle, only while pcount is held
    # in reset, and div2_q is driven only then, with a rise at every pclk
    # phase and halfway between. Times come from the ring phase, linear
    # between the cycle's start, its pclk edges and its end.

    def div2_times(self, model, phase, open_loop):
        if not open_loop:
            return []
        end_phase = self.loop.phase
        edges = list(model.pclk)
        last = self.loop.next_pclk - loopsim.PCLK_RING
        times = [model.start] + edges + [model.start + loopsim.REFERENCE]
        phases = ([phase] + [last - loopsim.PCLK_RING * (len(edges) - 1 - index)
                             for index in range(len(edges))] + [end_phase])
        if any(later < earlier for earlier, later in zip(phases, phases[1:])):
            raise DriverError(f"ring phase runs back in the period from {model.start:.4e} s")
        wanted = []
        rise = self.loop.next_pclk - loopsim.PCLK_RING / 2
        while rise > end_phase:
            rise -= loopsim.PCLK_RING / 2
        while rise > phase:
            wanted.append(rise)
            rise -= loopsim.PCLK_RING / 2
        return np.interp(wanted[::-1], phases, times).tolist()

    def div2_events(self, model, t, phase, open_loop):
        for edge in self.div2_times(model, phase, open_loop):
            rise = max(self.to_ps(edge), t + 1)
            width = EDGE_PS
            if self.div2_previous is not None:
                width = min(width, (rise - self.div2_previous) // 2)
            if width < 1:
                raise DriverError(f"div2_q edges {self.div2_previous} and {rise} ps are too close")
            self.div2_plan.append((rise, width))
            self.div2_previous = rise

    # A rise that rounds onto the next ref edge is given in the next period
    # at its start, 1 ps after the edge, as the event queue used to run it,
    # and its pulse keeps its fall.
    def div2_write(self):
        """The period's div2_q rises and widths, to the testbench's generator."""
        end = self.now - 1 + PERIOD_PS
        edges = [edge for edge in self.div2_plan if edge[0] < end]
        self.div2_plan = [edge for edge in self.div2_plan if edge[0] >= end]
        if not edges:
            return
        if len(edges) > DIV2_EDGES:
            raise DriverError(f"{len(edges)} div2_q rises in the period from {self.now - 1} ps, "
                              f"over the generator's {DIV2_EDGES}")
        rises = widths = 0
        for index, (rise, width) in enumerate(edges):
            late = max(self.now - rise, 0)
            rises |= (rise + late - self.now) << (12 * index)
            widths |= (width - late) << (8 * index)
        self.dut.div2_rise.value  = rises
        self.dut.div2_width.value = widths
        self.dut.div2_count.value = len(edges)
        self.div2_go ^= 1
        self.dut.div2_go.value = self.div2_go

    def fb_events(self, model, t, snapshot):
        k = snapshot.k
        if self.fb_override is not None and snapshot.div_rst:
            edges, half = self.fb_override(t)
        else:
            edges, half = [max(self.to_ps(edge), t + 1) for edge in model.fb], None
        for rise in edges:
            if self.fb_fall is not None and self.fb_fall >= rise:
                raise DriverError(f"fb rises at {rise} ps before its fall at {self.fb_fall} ps")
            if half is not None:
                width = half
            elif self.fb_rise is not None and rise - self.fb_rise < 20 * PERIOD_PS:
                width = (rise - self.fb_rise) // 2
            else:
                width = round(1e12 * (8 + k) / max(model.frequency, 1e9))
            self.schedule(rise, "fb", 1)
            if half is None and self.released:
                self.edges += 1
                self.schedule(rise + width, "middle", self.edges)
            else:
                self.schedule(rise + width, "fb", 0)
            self.fb_fall = rise + width
            self.fb_rise = rise

    def near_event(self, model, t):
        if model.error is None:
            when = t + RESET_PS
        else:
            when = t + max(0, round(model.error * 1e12)) + RESET_PS
        self.schedule(min(when, t + PERIOD_PS - 1), "near", int(bool(model.near)))

    # ------------------------------------------------------------------------
    # Runs and register access
    # ------------------------------------------------------------------------

    async def run(self, cycles, until=None):
        """Step up to `cycles` periods; return the first snapshot meeting `until`, else None."""
        for _ in range(cycles):
            snapshot = await self.step()
            if until is not None and until(snapshot):
                return snapshot
        return None

    async def write(self, addr, data):
        self.bus = (1, addr, data)
        await self.step()
        self.bus = (0, STATUS, 0)
        await self.step()

    async def read(self, addr):
        self.bus = (0, addr, 0)
        await self.step()
        self.bus = (0, STATUS, 0)
        snapshot = await self.step()
        if snapshot.addr != addr:
            raise DriverError(f"read of {addr} saw address {snapshot.addr}")
        return snapshot.rdata

    async def reset(self, cycles=4):
        self.dut.rst.value = 1
        await self.run(cycles)
        self.dut.rst.value = 0
        await self.run(2)

    def state(self):
        status = self.last.status
        if status is None:
            raise DriverError("STATUS is not on the bus")
        return status >> 4 & 7


def state_of(snapshot):
    return None if snapshot.status is None else snapshot.status >> 4 & 7


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def plain(value):
    if value is None:
        return None
    if isinstance(value, (bool, int, np.bool_, np.integer)):
        return int(value)
    return float(value)


class Results:
    """Figures of one case, appended to the results file as JSON lines."""

    def __init__(self, case):
        self.case    = case
        self.path    = os.environ["LOGIC_RESULTS"]
        self.records = []

    def check(self, figure, value, bound, unit=""):
        kind, limit = bound
        value = plain(value)
        if kind not in ("max", "min", "equal", "info"):
            raise ValueError(f"unknown bound {kind}")
        if kind == "info":
            passed = True
        elif value is None:
            passed = False
        else:
            passed = {"max": value <= limit, "min": value >= limit, "equal": value == limit}[kind]
        self.records.append({"case": self.case, "figure": figure, "value": value,
                             "bound": kind, "limit": limit, "unit": unit, "passed": bool(passed)})
        return passed

    def write(self):
        with open(self.path, "a") as stream:
            for record in self.records:
                stream.write(json.dumps(record) + "\n")
            stream.write(json.dumps({"case": self.case, "done": True}) + "\n")
