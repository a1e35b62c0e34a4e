# ============================================================================
# mash.py    modulator sequence and cosim lines from the RTL
# ============================================================================

import numbers
import subprocess
from pathlib import Path

import numpy as np

from model import channel

ROOT    = Path(__file__).resolve().parents[1]
RTL     = ROOT / "rtl"
PROGRAM = RTL / "build" / "sequence" / "mash_sequence"
LIBRARY = RTL / "build" / "mash_cosim.so"

DITHER_PERIOD = 65535

# d_cosim and bridge timing, seconds
LOGIC_DELAY  = 100e-12
BRIDGE_DELAY = 1e-12
OUTPUT_EDGE  = 20e-12

INPUTS  = ("rst", "frac", "i2", "i1", "i0", "f5", "f4", "f3", "f2", "f1", "f0", "fb")
OUTPUTS = ("k2", "k1", "k0")


class BuildError(RuntimeError):
    pass


def build(target):
    """Bring one rtl/Makefile target up to date; make rebuilds only what changed."""
    done = subprocess.run(["make", "-s", "-C", str(RTL), target], capture_output=True, text=True)
    if done.returncode != 0:
        raise BuildError(f"make -C rtl {target} failed:\n{done.stdout}{done.stderr}")


# ----------------------------------------------------------------------------
# Output sequence
# ----------------------------------------------------------------------------

def sequence(integer, fraction, cycles, fractional=True):
    """Modulator output c after each rising fb edge from reset, from the Verilated RTL.

    c[0] follows the first edge after reset. pcount captures k = 1 + I + c in
    the middle of the period that the edge starts and applies it to the next
    period, whose count is then P = 9 + I + c. Until the first edge c is 0.
    """
    integer, fraction = channel.check(integer, fraction)
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    build("sequence")
    command = [str(PROGRAM), str(integer), str(fraction), str(int(cycles)),
               "1" if fractional else "0"]
    done = subprocess.run(command, capture_output=True)
    if done.returncode != 0:
        raise RuntimeError(f"{PROGRAM.name} failed: {done.stderr.decode(errors='replace').strip()}")
    values = np.frombuffer(done.stdout, dtype=np.int8).astype(int)
    if len(values) != cycles:
        raise RuntimeError(f"{PROGRAM.name} returned {len(values)} of {cycles} values")
    return values


# ----------------------------------------------------------------------------
# Lines for a transistor deck
# ----------------------------------------------------------------------------

def cosim_lines(vdd, inputs=INPUTS, outputs=OUTPUTS, inverted=False, library=LIBRARY):
    """Bridges and the d_cosim instance of the modulator for an ngspice deck.

    inputs are the analog nodes of rst, frac, I[2:0], F[5:0] and fb, in that
    order, and outputs those of k[2:0]. With inverted the outputs carry the
    complement of k, for a bench that drives pcount through its own inverters.
    Only one instance may share a library, because the cosim shim keeps its
    output history in a static array.
    """
    if len(inputs) != len(INPUTS) or len(outputs) != len(OUTPUTS):
        raise ValueError(f"need {len(INPUTS)} input and {len(OUTPUTS)} output nodes")
    digital_in  = " ".join(f"mash_{node}" for node in INPUTS)
    digital_out = " ".join(("~" if inverted else "") + f"mash_{node}" for node in OUTPUTS)
    driven      = " ".join(f"mash_{node}" for node in OUTPUTS)
    return "\n".join([
        f"amash_in [{' '.join(inputs)}] [{digital_in}] mash_in",
        f"amash [{digital_in}] [{digital_out}] mash",
        f"amash_out [{driven}] [{' '.join(outputs)}] mash_out",
        f".model mash_in  adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        f'.model mash     d_cosim simulation="{library}" delay={LOGIC_DELAY:g}',
        f".model mash_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        f"input_load=1e-15 t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}",
    ]) + "\n"
