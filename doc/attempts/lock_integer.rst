.. ============================================================================
.. lock_integer.rst    Attempts at the 6.0 GHz settling row
.. ============================================================================

==========================
Attempts at lock_integer
==========================

The row asks the 6.0 GHz integer settling run (behavioural ring and dividers fitted at
the corner, PFD, pump, filter, bias and preset DAC as transistors) to hold its phase
error within 20 ps by 2000 ns. Each attempt below names its runs, all at the typical
corner.

.. list-table:: Attempts
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - What was tried
     - Figure
     - Why it fell short
   * - 1
     - The ``loop`` bench as first built: pacer windows of about 1 ps steps around the
       ``ref`` and ``fb`` edges, 100 ps maximum step, 10 preset cycles, 600 settling
       cycles (``signoff sim`` of ``loop``, schematic transistor run).
     - Stopped with "Timestep too small" at 50.9 ns, 2.4 cycles after release;
       16 to 27 s of CPU a reference cycle before that.
     - ngspice does not recover from one failed Newton step in the PFD flops, and the
       pacer let the step alias over edges.
   * - 2
     - Pacer reworked: a broad window ahead of every edge, fine steps on falling edges,
       a window over the release, 50 ps maximum step, 3 preset cycles (decks built by
       the bench's own ``settling_deck``).
     - No solver failure through 16 reference cycles (77 ns); 32 s of CPU a cycle,
       so 600 cycles need about 5 hours.
     - Too slow for the 30-minute run limit. The pump's 20-deep series stacks take
       59 % of each Newton iteration. The loop also started from 0.52 to 0.57 V
       instead of the 0.306 V preset, so it slipped cycles instead of settling.

The next attempt must cut the pump's device count (stacks about 4 deep would roughly
halve the cost of an iteration), find why the preset voltage is wrong in the deck, and
move the edge steps to breakpoints where the edge times are known in advance.
