# ============================================================================
# sequence.py    preset, release and edge timing of settling runs
# ============================================================================

import math
from dataclasses import dataclass

F_REF          = 250e6
PERIOD         = 1 / F_REF

REF_DELAY      = 1e-9       # s, start of the first reference rise
EDGE           = 20e-12     # s, every bench source
CODE_CHANGE    = 2e-9       # s, DAC code moves from the trim's last code to the preset
RELEASE_AFTER  = 0.2e-9     # s, loop release after a reference edge
PHASE_ERROR    = 0.5e-9     # s, first fb edge late on its reference edge


@dataclass(frozen=True)
class Sequence:
    """Timing of one settling run: code change, sequencer wait and release.

    Reference edges are counted from zero at the first rise of the source,
    each stamped at the middle of its ramp. The loop is released RELEASE_AFTER
    past the first reference edge that follows the wait, and the counter is
    started so that its first fb edge comes PHASE_ERROR after the next one.
    """
    wait:   float
    cycles: int

    def __post_init__(self):
        if not (math.isfinite(self.wait) and self.wait > 0):
            raise ValueError(f"the sequencer wait must be positive, got {self.wait}")
        if isinstance(self.cycles, bool) or not isinstance(self.cycles, int) or self.cycles < 1:
            raise ValueError(f"cycles must be a whole number of at least 1, got {self.cycles!r}")

    @staticmethod
    def reference_edge(index):
        return REF_DELAY + EDGE / 2 + index * PERIOD

    @property
    def release_index(self):
        """The reference edge just before the release."""
        return math.ceil((CODE_CHANGE + self.wait - self.reference_edge(0) - RELEASE_AFTER) / PERIOD - 1e-9)

    @property
    def release(self):
        return self.reference_edge(self.release_index) + RELEASE_AFTER

    @property
    def first_index(self):
        """The reference edge that the first fb edge follows."""
        return self.release_index + 1

    @property
    def first_feedback(self):
        return self.reference_edge(self.first_index) + PHASE_ERROR

    @property
    def stop(self):
        return self.release + self.cycles * PERIOD

    def counter_start(self, delay, first_division, target):
        """Counter release for a divider delay and the ring cycles of the first period."""
        return self.first_feedback - delay - first_division / target
