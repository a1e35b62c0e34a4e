.. ============================================================================
.. lock_fractional.rst    Attempts at the 5.3125 GHz settling row
.. ============================================================================

=============================
Attempts at lock_fractional
=============================

The row asks the 5.3125 GHz fractional settling run at typical (behavioural ring and
dividers fitted at the corner, PFD, pump, filter, bias and preset DAC as transistors) to
hold its 64-cycle mean phase error within 20 ps by 2000 ns. It was met at 518.4 ns in
the whole sign-off run while the bench took the DAC level nearest the predicted lock
voltage from its own script. The attempt below takes the codes from the logic.

.. list-table:: Attempts
   :header-rows: 1
   :widths: 5 40 25 30

   * - No.
     - What was tried
     - Figure
     - Why it fell short
   * - 1
     - Band, pump and preset codes from ``demtic_logic`` in Icarus around the loop model
       with the corner's measured curves and DAC levels, with the trim's third count
       (``signoff sim`` of ``fractional`` at typical, settling run).
     - No figure: the bench passed its 30 minutes with the settling run unfinished (band
       15, pump code 7, preset code 39).
     - The preset sat 3.0 mV above the lock voltage of band 15's curve. A linear model of
       the loop holds within 20 ps only after 1.3 us from that start with the run's
       0.5 ns phase error, so the run lasts about 1.9 us at about 0.9 s of CPU a
       nanosecond.
   * - 2
     - The 8-bit preset DAC, the early-stop monitor centred on its offset from the edges
       (+5.36 ps, bound 19.16 ps), and every ngspice run holding one of the machine's cores
       (whole sign-off run of 811e270 on a clean clone).
     - No figure: the bench passed its 30 minutes with the settling run at 1.9 us, 1.74 us
       after the release (band 16, pump code 2, preset code 113, 0.47 mV above the lock
       voltage), after about 1500 s of CPU in the settling run.
     - The bench started 48 minutes into the whole run, when signoff reached its row. The
       0.5 ns start error's tail, about 0.55 us at typical, and the 400 ns and 64-cycle
       hold of the mean leave the run longer than 1.74 us at about 0.9 s of CPU a
       nanosecond.


The row is met since attempt 2. The project's CI run of 251ef3c reported no miss under the
row, and ``signoff sim signoff/demtic.toml fractional --corner typical`` on that commit,
beside the loop bench and other runs, gave 1352.6 ns with the preset 0.47 mV from the lock
voltage (1615 s of CPU in the settling run, 1817 s in the bench, 29 minutes of wall time
against the bench's 30).
