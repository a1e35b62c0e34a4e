# ============================================================================
# cosim_smoke.py    modulator RTL in ngspice through d_cosim
# ============================================================================

import sys
import time
from pathlib import Path

import numpy as np

from model import mash
from sim import spice

ROOT   = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "logic" / "cosim_smoke"

VDD     = 0.7
I, F    = 1, 40
PERIOD  = 4e-9
RELEASE = 10e-9
START   = 12e-9
CYCLES  = 640
EDGE    = 10e-12


def level(bit):
    return f"{VDD if bit else 0:g}"


def deck(library=mash.LIBRARY):
    stop = START + CYCLES * PERIOD + PERIOD / 2
    words = [("i2", I >> 2 & 1), ("i1", I >> 1 & 1), ("i0", I & 1)]
    words += [(f"f{bit}", F >> bit & 1) for bit in range(5, -1, -1)]
    sources = "\n".join(f"v{node} {node} 0 {level(bit)}" for node, bit in words)
    return f"""cosim_smoke: modulator RTL in ngspice through d_cosim
* ============================================================================
* cosim_smoke.sp    modulator RTL in ngspice through d_cosim
* ============================================================================

* rst rises after t = 0 so that the reset is an edge in any build
vrst  rst  0 pwl(0 0 0.1n 0 {0.1e-9 + EDGE:g} {VDD:g} {RELEASE:g} {VDD:g} {RELEASE + EDGE:g} 0)
vfrac frac 0 {VDD:g}
vfb   fb   0 pulse(0 {VDD:g} {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
{sources}

{mash.cosim_lines(VDD, library=library)}
cload2 k2 0 1f
cload1 k1 0 1f
cload0 k0 0 1f

.options interp
.control
tran 0.5n {stop:g} 0 20p
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.txt v(k2) v(k1) v(k0)
.endc
.end
"""


def main():
    mash.build("cosim")
    begun = time.process_time()
    wall = time.time()
    spice.run(deck(), FOLDER, "cosim_smoke")
    wall = time.time() - wall

    data = np.loadtxt(FOLDER / "cosim_smoke.txt", skiprows=1)
    times = data[:, 0]
    k = (4 * data[:, 1] + 2 * data[:, 2] + data[:, 3]) / VDD

    # k is read in the middle of each period, where pcount captures it
    middles = START + PERIOD * np.arange(CYCLES) + PERIOD / 2
    sampled = np.interp(middles, times, k)
    levels = np.rint(sampled).astype(int)
    steps = levels - 1 - I
    before = int(np.rint(np.interp(START - PERIOD / 4, times, k)))

    expected = mash.sequence(I, F, CYCLES)
    mismatches = int(np.sum(steps != expected))
    off_level = int(np.sum(np.abs(sampled - levels) > 0.05))
    mean = steps.mean()

    print(f"cycles = {CYCLES}")
    print(f"k_before_first_edge = {before}")
    print(f"mean_c = {mean:.6f}")
    print(f"mean_c_expected = {F / 64:.6f}")
    print(f"sequence_mismatches = {mismatches}")
    print(f"off_level_samples = {off_level}")
    print(f"ngspice_wall_seconds = {wall:.2f}")
    print(f"python_cpu_seconds = {time.process_time() - begun:.2f}")

    # the sum over 640 cycles from reset lies within one step of 400
    failed = (mismatches or off_level or before != 1 + I
              or abs(steps.sum() - CYCLES * F / 64) > 1)
    print("cosim smoke " + ("FAILED" if failed else "passed"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
