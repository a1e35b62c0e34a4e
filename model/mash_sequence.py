# ============================================================================
# mash_sequence.py    print the RTL modulator sequence
# ============================================================================

import argparse
import sys

from model import mash


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.mash_sequence",
        description="Modulator output c after each rising fb edge from reset, from the Verilated RTL.")
    parser.add_argument("--I", type=int, required=True, help="integer word, 0 to 4")
    parser.add_argument("--F", type=int, required=True, help="fraction word, 0 to 63")
    parser.add_argument("--cycles", type=int, default=mash.DITHER_PERIOD)
    parser.add_argument("--integer", action="store_true", help="integer mode (frac low)")
    args = parser.parse_args(argv)

    try:
        values = mash.sequence(args.I, args.F, args.cycles, fractional=not args.integer)
    except ValueError as error:
        parser.exit(2, f"{parser.prog}: error: {error}\n")

    for start in range(0, len(values), 64):
        print(" ".join(str(value) for value in values[start:start + 64]))
    print(f"mean_c = {values.mean():.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
