# ============================================================================
# cores.py    one machine core for each simulator run
# ============================================================================

import contextlib
import fcntl
import os
import tempfile
import time
from pathlib import Path

# signoff starts up to one bench command a core, and several benches run
# two or three simulators of their own side by side. Every simulator run
# of every bench, and of every copy of the project that a planted fault
# makes, first takes one of these lock files, so that no more simulators
# run at once than the machine has cores. The lock goes with the process,
# so a bench that is killed frees its core.
FOLDER = Path(tempfile.gettempdir()) / "demtic-cores"
POLL   = 0.5       # s, between tries for a free core
HURRY  = 0.02      # s, the same for a bench on the whole run's longest path

# The loop and fractional benches hold one core for most of their limit, and
# the detector bench runs its points one at a time, so their runs look for a
# free core more often than the others and take it first.
_poll = POLL


def hurry():
    """Look for a free core every HURRY seconds from now on, in this process."""
    global _poll
    _poll = HURRY


def count():
    return max(1, os.cpu_count() or 1)


@contextlib.contextmanager
def core(folder=FOLDER, cores=None, poll=None):
    """Hold one core's lock file while the block runs; waits until one is free."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cores = count() if cores is None else cores
    poll = _poll if poll is None else poll
    while True:
        for index in range(cores):
            handle = open(folder / f"core{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(poll)
