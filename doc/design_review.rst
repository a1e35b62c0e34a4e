.. ============================================================================
.. design_review.rst    Findings of the plan's design review
.. ============================================================================

=======================
Demtic design review
=======================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and who worked concrete cases through it. A second
reading of the plan added three cases (R2-1 to R2-3). Each finding below has its
failing case, its severity, the fix taken into the design and the run or test that
covers it. A covering run marked *not built* does not exist yet, and its rows stand
in the pending list of the sign-off configuration.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The dividers were budgeted for a 7.7 GHz ring, while the top band reaches
       about 9.8 GHz with the control at the supply, so a band search or an upset
       there drops cycles and runs away.
     - high
     - ``div2``, ``presc`` and ``pcount`` count right at 1.1 times the ring's top
       at each corner, and the top band is no faster than the slow corner needs.
     - ``div`` bench rows ``divider_top`` and ``divider_headroom`` (*not built*);
       the ``vco`` bench prints the ring's top (``ftop_ghz``).
   * - DR-2
     - From a fixed mid-rail preset the charge moved through R1 decays with
       R1 C1, so 6.0 GHz settles in 2.7 us at typical and 3.8 us at slow.
     - high
     - A 6-bit preset DAC (``vset``) sets all three filter capacitors to the lock
       voltage predicted from the tuning curve, and ``pcount`` is released just
       after a ``ref`` edge.
     - ``loop`` bench, rows ``lock_integer`` (every corner) and
       ``lock_fractional``, each run starting from the preset with a 0.5 ns phase
       error.
   * - DR-3
     - With one preset level the trim's gain measurement has no second point, so
       the pump code saturates.
     - high
     - The trim counts at two ``vset`` codes.
     - Logic bench case on the trim at 6.0 GHz (*not built*). Until the logic
       exists the ``loop`` bench computes the pump code from the measured curve.
   * - DR-4
     - Counting ``fb`` to a quarter band step, two gain counts and a weak preset
       add up to about 10.8 us at slow.
     - high
     - The search counts ``pclk`` in a ripple counter with growing windows, and
       ``vset`` has a 150 uA buffer.
     - ``lock_from_reset`` in the model at the slow corner and a timed logic
       bench case (*not built*).
   * - DR-5
     - The undithered 6-bit MASH 1-1 repeats every 64 or 128 cycles and puts
       tones up to -24 dBc inside the loop bandwidth.
     - high
     - 16-bit accumulators with F in the top 6 bits and a zero-mean pseudo-random
       dither in the lowest bit.
     - The modulator's Verilator bench (mean of c for every F, range of c); the
       ``fractional_spur`` row from the RTL's own sequence and a model test of the
       undithered F = 22 case (*not built*).
   * - DR-6
     - 100-fin pump mirrors give 12 % mismatch at 3 sigma near the top of the
       control window.
     - high
     - About 1600 fin units per mirror device, equal current density at every
       code, a replica amplifier whose offset moves the current by under 0.3 %.
     - ``cp`` bench row ``pump_mismatch`` at three codes (*not built*).
   * - DR-7
     - A beta multiplier's ICP R1 follows mobility, and a 3 pF C3 loads C2, so
       peaking reaches 1.9 dB at slow.
     - high
     - ``bias`` derives the pump reference from a supply-proportional voltage
       across a resistor of R1's kind, and R3, C3 are 10 kOhm and 0.6 pF.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` in the model,
       a bias figure of ICP R1 at -40 and 105 C, a model test of the filter's
       poles (*not built*).
   * - DR-8
     - The modulator moves single ``fb`` edges by up to 0.8 ns, so an integer-sized
       window never reports lock in fractional mode.
     - medium
     - The detector judges the share of ``near`` cycles over 64 reference cycles,
       and a wait for lock ends in ``lock timeout``.
     - Logic bench cases at I = 1, F = 40, at I = 0, F = 1 and at I = 4, F = 63
       (*not built*).
   * - DR-9
     - One bench held every transistor run, 45 min to 2 h a corner, and no run
       measured the power at 6.99 GHz.
     - high
     - The runs are split into ``loop``, ``cycles`` and ``power``; settling runs
       use a fitted behavioural ring and dividers; 50 ns of each deck is timed
       before run lengths are set.
     - CPU times recorded in the README; the ``power`` row.
   * - DR-10
     - No driver for the prescaler's modulus, no pump enable, no PFD reset, no lock
       window: during the search the pump pushes 46 uA against the preset.
     - high
     - ``pcount`` drives ``m[1:0]``, the pump has ``en``, the PFD has ``rst`` and
       gives ``near``.
     - ``loop`` runs, which go through the preset and release sequence; logic
       bench cases on the search and the lock detector (*not built*).
   * - DR-11
     - When the counter takes k was ambiguous, so one period could mix two values
       and the counts at I = 4, F = 63 come out wrong.
     - medium
     - k is captured mid-period and applied from the next period start, extra
       counts first.
     - The ``power`` run checks every period's count at I = 4, F = 63; a ``div``
       run through all 64 k transitions (*not built* as a sign-off bench).
   * - DR-12
     - Figures open to misreading: a plain charge ratio at 5 ps, lock without
       averaging, undefined start states, a spur read during the correction.
     - medium
     - Dead zone by slopes, lock averaged over 64 cycles, transistor runs start
       from set states and discard their first period, spur from a run started
       with no phase error.
     - The run definitions of ``loop``, ``cycles`` and ``power``, and the unit
       tests of the measurement code on signals with known answers.
   * - DR-13
     - The shortest ``fb`` cycle is 3.21 ns in lock and 1.8 ns during a search at
       the ring's top, tighter than the 3.56 ns constraint.
     - medium
     - The flow constrains ``fb`` at 3.2 ns and holds the modulator in reset
       during the search.
     - Flow slack rows and a logic bench case with ``fb`` at its fastest
       (*not built*).
   * - R2-1
     - A PFD whose ``near`` falls only while an overlong pulse lasts lets the
       ``ref``-clocked detector see about 99 % ``near`` cycles with the ring stuck
       60 MHz off, and report lock.
     - high
     - ``near`` is a per-cycle verdict: the PFD latches any overrun and holds it
       until the next ``ref`` edge has passed it on.
     - PFD transistor check with early and late ``fb``; the lock detector's logic
       bench case (*not built*).
   * - R2-2
     - The prescaler's modulus during the band search was undefined, so the search
       could read half the true frequency and pick a wrong band.
     - high
     - ``rst`` forces modulus 2 in ``pcount`` whatever k is, with ``pclk`` still
       running, so ``pclk`` is the ring over 4 during the search.
     - A divider run with ``rst`` asserted; the search targets in the logic
       (*not built*).
   * - R2-3
     - No bench powers up the bias, so a start-up circuit that never conducts, or
       a bias slower than the sequencer's wait, passes every row.
     - high
     - A supply ramp from zero with every node discharged at each corner, and the
       sequencer's wait set from the slowest settling time with margin.
     - Bias power-up run at each corner (a development check; a sign-off row is
       *not built*).
