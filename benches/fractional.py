# ============================================================================
# fractional.py    5.3125 GHz fractional settling run
# ============================================================================

import sys

from benches import loop

if __name__ == "__main__":
    sys.exit(loop.main(loop.FRACTIONAL))
