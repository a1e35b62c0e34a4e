# ============================================================================
# conftest.py    settings shared by every test
# ============================================================================

import os

# Runs of the tests, some with a stand-in simulator, must never be kept for
# the benches' runs to take (sim/reuse.py).
os.environ["DEMTIC_REUSE"] = "off"
