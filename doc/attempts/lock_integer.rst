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

The third attempt rebuilt the deck on the repaired blocks, and it is recorded below with
the corner of each figure.

.. list-table:: Attempt on the repaired blocks
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - What was tried
     - Figure
     - Why it fell short
   * - 3
     - Lean blocks (PFD 58, pump 106, bias 24, DAC 20 and filter 6 transistors), the
       PFD's flops holding until reset, a two-way DAC buffer, the simulator options
       with ``chgtol=1e-16``, gear at a 20 ps maximum step, no pacer, a start from a
       saved operating point (a supply-ramp transient where the operating point fails),
       the DAC moved from the trim's last code to the preset code and the loop released
       after the 152 ns wait, and an early stop once the error has held (``signoff sim``
       of ``loop`` at each corner, settling runs).
     - Typical: settled in 494.6 ns, preset error 0.00 mV, 223 cycles, about 16 min of
       CPU. Slow: 745.9 ns, 0.01 mV, 365 cycles, about 20 min. Fast: no figure. After
       the ring model's phase table was changed to bend only where the divider output
       is flat (for the fractional run), the whole sign-off run gave no figure at
       typical either: the run stopped at 165.8 ns, two cycles after the release, on
       the same NaN.
     - At fast the run stops at the first ``fb`` edge into the PFD, one cycle after the
       release ("Timestep too small", node ``ref_mid``, a NaN in the solution). A 5 ps
       maximum step gets an open-loop fast deck past that edge, at about five times the
       time points, which the 30-minute run limit does not allow for a whole run.

The fourth attempt changed the start of the run and the simulator's step control, and
kept the blocks.

.. list-table:: Attempt on the start of the run
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - What was tried
     - Figure
     - Why it fell short
   * - 4
     - Truncation tolerance ``trtol=3`` in the settling deck and a 15 ps maximum step at
       fast, a start from an operating point that holds every node of the saved state
       (no ``uic``, which started the transistors' internal nodes at zero), and the pump
       enabled with the preset code change, 152 ns before the release, as the sequencer
       now does (``signoff sim`` of ``loop`` at each corner and of ``fractional`` at
       typical, settling runs).
     - Slow: 722.5 ns, preset error 0.01 mV. Fast: 293.0 ns, 0.00 mV. Fractional at
       typical: 518.4 ns. Typical: no figure, the bench passed its 30 minutes at 2.23 us
       of its 2.56 us run.
     - At typical the loop holds a steady error just over the bound. A hand run of the
       same deck to 750 ns held 23 to 24 ps on the phase monitor from 500 ns on, and the
       monitor reads about 5 ps under the measured error. The PFD and pump give net
       charge at zero phase error: with the filter and a fixed phase error, they need
       ``fb`` 20.1 ps late for no net charge (hand runs at typical, pump code 4), and
       22.5 ps with the dump-side switches changed from rvt to lvt. An earlier
       typical run, started with ``uic`` and the pump enabled at the release, had held
       within 19.2 ps from 497.7 ns on.

The fifth attempt mended the pump's static offset, which the fourth had found.

.. list-table:: Attempt on the pump switches
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - What was tried
     - Figure
     - Why it fell short
   * - 5
     - The pump's output and dump switches at a quarter of their size (52 up and 28 down
       fins, the replica's switches scaled alike), after held-output runs showed that the
       switches' channel charge set the offset (``doc/failures.rst``, section 6), with
       the bench's own trim of the measured curves (``signoff sim`` of ``loop`` at
       typical, settling run).
     - Typical: settled in 211.1 ns, preset error 0.01 mV, 695 s of CPU (band 20,
       preset code 26, pump code 2).
     - Met at typical. The preset code came from a bench script, not from the logic.

The sixth attempt took the band and codes from the logic, as the product does.

.. list-table:: Attempts with the logic's codes
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - What was tried
     - Figure
     - Why it fell short
   * - 6a
     - Band, pump and preset codes from ``demtic_logic`` in Icarus around the loop model
       with the corner's measured curves and DAC levels, the trim taking a chord between
       two counts 100 mV apart (``signoff sim`` of ``loop`` at every corner).
     - No figure at any corner: every run passed its 30 minutes. A hand run of the
       typical deck to 2.33 us settled in 1412 ns (2162 s of CPU).
     - The chord put the preset 4.0 mV (typical) and 8.3 mV (slow) above the lock
       voltage, and the loop's tail through R1 outlasted the runs' time.
   * - 6b
     - The trim's third count at the predicted code and the secant across the target,
       and lvt dump switches in the pump (``signoff sim`` of ``loop`` at every corner).
     - Typical 327.6 ns and 0.01 mV (913 s of CPU), slow 818.3 ns and 0.00 mV (1256 s
       of CPU, 27 minutes of wall time beside other runs). Fast: no figure, the run
       passed its 30 minutes.
     - At fast the logic's preset code sat 5.5 mV above the lock voltage on band 9's
       curve, for which a linear model of the loop settles in 1.77 us, and the fast
       deck costs about 1.2 s of CPU a nanosecond at its 15 ps step.
   * - 7
     - The 8-bit preset DAC, so that the logic's preset lands within about 2 mV of the lock
       voltage, the early-stop monitor centred on its offset from the edges (+5.27 ps at
       fast, bound 19.39 ps), and every ngspice run holding one of the machine's cores
       (whole sign-off run of 811e270 on a clean clone).
     - Typical 911.6 ns (preset 0.45 mV off, 1257 s of CPU in the settling run, 29.0
       minutes of wall time), slow 1028.5 ns (0.67 mV, 1358 s, 27.3 minutes). Fast: no
       figure, the bench passed its 30 minutes with the settling run at 0.72 us.
     - At fast the preset sat 1.82 mV above the lock voltage of band 9's curve, and the
       bench's block runs took 16 minutes of wall time beside the other benches. The runs no longer end at
       the preset's tail but at the 0.5 ns start error's: the error overshoots to -55 to
       -72 ps and decays over about 0.55 us, so a run needs 1.3 to 1.6 us after the
       release, about 1900 s of CPU at fast's 15 ps step, more than the limit even alone.


The row is met at every corner since attempt 7. The project's CI run of 251ef3c reported no
miss under the row at any corner, and ``signoff sim signoff/demtic.toml loop --corner fast``
on that commit, beside the fractional bench and other runs, gave 987.6 ns with the preset
1.82 mV from the lock voltage and 0.00 mV preset error (1327 s of CPU in the settling run,
1632 s in the bench, 26 minutes of wall time).
