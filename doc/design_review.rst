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
reading of the plan added three cases (R2-1 to R2-3). The first transistor loop was
then reviewed from its netlists, benches, logs and a whole sign-off run, and the
repaired plan once more (RV-1 to RV-15, section 2). The locked loop was reviewed
from its netlists, benches, tests and a whole sign-off run (RL-1 to RL-11, section 3),
and the calibrated loop from its benches, logs and runs (RC-1 to RC-4 and RC-8, section 4). Each finding below has its
failing case, its severity, the fix taken into the design and the run or test that
covers it. A covering run marked *not built* does not exist yet, and one marked *no
figure yet* runs but gives no figure. Their rows stand in the pending list of the
sign-off configuration.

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
     - ``div`` bench rows ``divider_top`` and ``divider_headroom`` at every corner;
       the ``vco`` bench prints the ring's top (``ftop_ghz``).
   * - DR-2
     - From a fixed mid-rail preset the charge moved through R1 decays with
       R1 C1, so 6.0 GHz settles in 2.7 us at typical and 3.8 us at slow.
     - high
     - A 6-bit preset DAC (``vset``) sets all three filter capacitors to the lock
       voltage predicted from the tuning curve, and ``pcount`` is released just
       after a ``ref`` edge.
     - Rows ``lock_integer`` (``loop`` bench, every corner; 911.6 ns at typical and
       1028.5 ns at slow in the whole run of 811e270, 987.6 ns at fast in ``signoff sim`` of
       ``loop`` on 251ef3c) and
       ``lock_fractional`` (``fractional`` bench), each run starting from the preset
       with a 0.5 ns phase error.
   * - DR-3
     - With one preset level the trim's gain measurement has no second point, so
       the pump code saturates.
     - high
     - The trim counts at two ``vset`` codes.
     - Logic bench cases ``lock_integer_typical`` and ``lock_integer_slow``, whose
       pump code must land within one code of the code that KVCO over +-10 mV at the
       lock voltage gives (4 against 3 and 7 against 6). The ``loop`` bench still computes
       its pump code from the measured curve.
   * - DR-4
     - Counting ``fb`` to a quarter band step, two gain counts and a weak preset
       add up to about 10.8 us at slow.
     - high
     - The search counts ``div2_q``, the ring over 2, in a ripple counter with
       growing windows, and ``vset`` has a 150 uA buffer.
     - ``lock_from_reset`` in the ``model`` bench (5.544 us at slow, before the
       search counted ``div2_q``) and the logic bench case ``lock_integer_slow``,
       timed from the start to lock (4.044 us against 5 us, with a search of 72
       cycles against 75).
   * - DR-5
     - The undithered 6-bit MASH 1-1 repeats every 64 or 128 cycles and puts
       tones up to -24 dBc inside the loop bandwidth.
     - high
     - 16-bit accumulators with F in the top 6 bits and a zero-mean pseudo-random
       dither in the lowest bit.
     - The modulator's Verilator bench (mean of c for every F, range of c); the
       ``fractional_spur`` row from the RTL's own sequence (the ``model`` bench) and a
       model test of the undithered F = 22 case, which reads -23.6 dBc.
   * - DR-6
     - 100-fin pump mirrors give 12 % mismatch at 3 sigma near the top of the
       control window.
     - high
     - About 1600 fin units per mirror device, equal current density at every
       code, a replica amplifier whose offset moves the current by under 0.3 %.
     - ``cp`` bench row ``pump_mismatch`` at three codes and every corner.
   * - DR-7
     - A beta multiplier's ICP R1 follows mobility, and a 3 pF C3 loads C2, so
       peaking reaches 1.9 dB at slow.
     - high
     - ``bias`` derives the pump reference from a supply-proportional voltage
       across a resistor of R1's kind, and R3, C3 are 10 kOhm and 0.6 pF.
     - Rows ``bandwidth_low``, ``bandwidth_high`` and ``peaking`` in the ``model``
       bench, which reads the filter from its own AC run, a bias figure of ICP R1 at -40
       and 105 C, and a model test of the filter's zero and poles.
   * - DR-8
     - The modulator moves single ``fb`` edges by up to 0.8 ns, so an integer-sized
       window never reports lock in fractional mode.
     - medium
     - The detector judges the share of ``near`` cycles over 64 reference cycles,
       and a wait for lock ends in ``lock timeout``.
     - Logic bench cases ``lock_fractional_1_40``, ``lock_fractional_0_1``,
       ``lock_fractional_4_63`` and ``switch_to_fractional``.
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
       bench cases on the search (``search_fast_fb``, ``search_unreachable``) and
       the lock detector (``ring_offset``, ``lock_timeout``).
   * - DR-11
     - When the counter takes k was ambiguous, so one period could mix two values
       and the counts at I = 4, F = 63 come out wrong.
     - medium
     - k is captured mid-period and applied from the next period start, extra
       counts first.
     - The ``power`` run checks every period's count at I = 4, F = 63; a run of the
       ``div`` bench through all 64 k transitions at typical, made by hand outside
       sign-off (0 errors).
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
     - Flow slack rows (*not built*) and the logic bench case ``search_fast_fb``.
   * - R2-1
     - A PFD whose ``near`` falls only while an overlong pulse lasts lets the
       ``ref``-clocked detector see about 99 % ``near`` cycles with the ring stuck
       60 MHz off, and report lock.
     - high
     - ``near`` is a per-cycle verdict: the PFD latches any overrun and holds it
       until the next ``ref`` edge has passed it on.
     - PFD transistor check with early and late ``fb``; the logic bench case
       ``ring_offset``, the ring pushed 60 MHz off after lock (the detector takes
       ``near`` through a two-flop synchroniser).
   * - R2-2
     - The prescaler's modulus during the band search was undefined, so the search
       could read half the true frequency and pick a wrong band.
     - high
     - ``rst`` forces modulus 2 in ``pcount`` whatever k is, with ``pclk`` still
       running, so ``pclk`` is the ring over 4 during the search.
     - A divider run with ``rst`` asserted; the logic's search targets, which count
       the ring over 4 (logic bench, around the model).
   * - R2-3
     - No bench powers up the bias, so a start-up circuit that never conducts, or
       a bias slower than the sequencer's wait, passes every row.
     - high
     - A supply ramp from zero with every node discharged at each corner, and the
       sequencer's wait set from the slowest settling time with margin.
     - Bias power-up run at each corner (a development check; a sign-off row is
       *not built*).

2. Findings on the first loop
=============================

The first loop had not locked at any corner. The table below gives the findings of its
review and of the second reading of the repaired plan, in the same form as section 1.

.. list-table:: Findings on the first loop
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The PFD flops' output stage was pulled up by a device gated by its own clock,
       so ``up`` ended at the falling edge of ``ref``. With ``fb`` 2.6 ns late the
       detector gave a wrong-sign correction, a range of +-2 ns and no frequency
       detection.
     - high
     - TSPC flops whose second stage is pulled up through the first stage only, so
       the output holds from the clock edge until reset.
     - Row ``pfd_range`` from the ``detector`` bench at every corner, and the planted
       fault ``pfd_clock_precharge`` that restores the old flop and must fail it.
   * - RV-2
     - The pump had 550 devices, 300 of them in 20-deep stacks, and took 59 % of each
       Newton iteration of the settling run (32 s of CPU a reference cycle).
     - high
     - Stacks at most four high with the fins in nfin and m, one shared switch of
       each kind, about 130 devices for the pump and 250 for the settling deck.
     - The CPU time of every bench in the README, and ``pump_mismatch``.
   * - RV-3
     - The DAC's output only sank a fixed 240 uA into about 165 pF, and the deck
       released the loop 13 ns after a supply ramp, so the control node sat at 0.52
       to 0.57 V against a 0.306 V preset.
     - high
     - A ``vset`` buffer that drives both ways, and a release only after the bias and
       the preset have settled (the sequencer's wait, from the DAC's settling at the
       slow corner).
     - Row ``preset_error`` from the ``loop`` settling run at every corner (0.01 mV at
       typical and 0.00 mV at slow in the whole run of 811e270, 0.00 mV at fast in
       ``signoff sim`` of ``loop`` on 251ef3c).
   * - RV-4
     - The schematics were columns of devices joined by labels, written by scripts,
       and their size notes were repeated tags.
     - high
     - Each leaf block is a hand-written SPICE subcircuit with the reason for each
       size beside the device, and the top schematic is drawn with wires between
       block symbols. The schematic writers were removed.
     - The block list and device counts in the README; ``tests/test_demtic.py``
       checks the exported top's wiring.
   * - RV-5
     - ngspice's default charge tolerance (1e-14 C) is a hundred times the charge of
       an ASAP7 node, so the step control never shortened the step across an edge and
       Newton failed there. Pacer windows of 1 ps steps were the workaround.
     - high
     - Every deck sets ``method=trap reltol=1e-3 abstol=1e-10 vntol=1e-5
       chgtol=1e-16 rshunt=1e9`` (gear as the fallback), source edges of 20 ps or more
       through a real driver, no pacer, and a start from a saved operating point. The
       settling runs use gear with ``trtol=3`` at a 20 ps maximum step (15 ps at
       fast), because trap stopped at the behavioural ``fb`` edges at 10 to 50 ps, and
       every run after a settle starts from an operating point that holds the saved
       state. The ten-cycle runs set ngspice's ``xtrtol`` back to 7.
     - The settling runs at every corner (the 6.0 GHz run reaches its end at typical and
       slow but not at fast, and the 5.3125 GHz run not at typical, for their time
       limit) and the CPU times in the README.
   * - RV-6
     - The ring's gain inside a band changes by up to two to one (band 21 at typical:
       2.85 GHz/V low in the window, 1.45 GHz/V high), so a mean slope sets the
       bandwidth wrong by up to a factor of two.
     - medium
     - The trim counts at two preset codes that bracket the lock voltage and at a
       third code where their line meets the target, and takes the slope from the
       third point and the nearer one across the target. The tuning bench samples
       every band at seven control voltages.
     - The ``vco`` bench at seven levels; rows ``bandwidth_low``, ``bandwidth_high``
       and ``peaking`` over every channel's band after trim (``model`` bench).
   * - RV-7
     - The pump reference amplifier had a 2 x 8-fin input pair, about 3.5 mV sigma on
       0.15 V, which the trim cannot see.
     - medium
     - Input devices of about 200 fins each, for under 0.5 % sigma of the reference.
     - The mismatch seeds of the ``cp`` bench, which include the bias.
   * - RV-8
     - ``lpf`` had no vdd pin, so its PMOS switch bodies sat at ``presetb`` and
       forward-biased while conducting.
     - medium
     - ``lpf`` has a vdd pin and the PMOS bodies are tied to it.
     - This table and the block's netlist (no run gives a figure for it, because the
       kit's model cards carry no junction diodes; see the datasheet's notes).
   * - RV-9
     - Figures that a failing or wrong run could still print: ``int_settle_ns`` before
       a later failure, a sign check on the PFD outputs that passes a swapped pump,
       and codes from nominal formulas 17 mV and -21 to +31 % off at slow and fast.
     - high
     - A bench prints only after every run succeeded, the sign is judged from the
       control voltage's movement, and codes come from the DAC and pump measured at
       the corner in the same bench.
     - pytest cases on the benches' failure paths and on the sign check with a
       control waveform that moves the wrong way.
   * - RV-10
     - Pending reasons and the README said more than the runs showed.
     - medium
     - Every pending reason quotes its run and log line, and a covering run with no
       figure is marked so here.
     - The pending list at each landing.
   * - RV-11
     - A 1.5 us settling run is shorter than the linear loop's own settling (1.56 us
       typical, 1.85 us slow), and one bench holding every settling run needs about
       68 minutes.
     - high
     - Settling runs last 2.4 us unless the error has held for 400 ns sooner, and
       ``loop``, ``fractional`` and ``step`` are separate benches.
     - The CPU time of each bench in the README.
   * - RV-12
     - Two codes 50 mV apart and 0.5 us windows resolve the slow corner's gain to 17
       to 33 %, so the pump code lands 3 to 6 codes off.
     - high
     - Codes about 100 mV apart bracketing the lock voltage, windows of about 1 us.
     - The logic bench's trim case at the slow corner's curves (``lock_integer_slow``,
       the model's own pump and preset codes) and ``lock_from_reset`` (``model`` bench).
   * - RV-13
     - The model never simulated the filter, so a fault in ``lpf`` could not move a
       model row.
     - high
     - The ``model`` bench measures the filter's transfer by an AC run at the corner.
     - The planted fault ``lpf_c2_c3_swap`` on the ``peaking`` row.
   * - RV-14
     - A run started with ``uic`` from an operating point at the preset code reads no
       preset error, whatever the DAC does.
     - high
     - The run starts at another code, switches to the preset code at the start and
       releases after the sequencer's wait.
     - Row ``preset_error`` (0.01 mV at typical, 0.00 mV at slow and at fast, runs as
       in RV-3).
   * - RV-15
     - With equal current density the least code had about 700 fins per mirror
       device, 4.5 % at 3 sigma, and gm/Id was taken at 105 C.
     - medium
     - 1600 active fins at the least code, gm/Id checked at the fast corner.
     - ``pump_mismatch`` at the least code at every corner.

3. Findings on the locked loop
==============================

The loop that locked at typical and slow was reviewed from its netlists, benches,
tests and a whole sign-off run, with single-block runs, a trace of where every figure
comes from and a study of the settling deck's cost. The table below gives its
findings in the same form as section 1.

.. list-table:: Findings on the locked loop
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RL-1
     - The charge law was integrated at a settling run's step. At slow, code 10,
       the up and down gains beyond 40 ps differed by 8.16 % at a 50 ps step and by
       4.70 % at 1 ps, and the law was fitted over +-100 ps and extrapolated to the
       modulator's +-0.45 ns.
     - high
     - The law runs at a converged step over -0.5 to +0.5 ns and is rerun at half
       the step on a subset of its points. The bench fails when a law figure moves
       by 0.5 % or more. The spur model interpolates the measured table and refuses
       errors outside it.
     - ``cp`` bench (``pump_deadzone``) and ``model`` bench (``fractional_spur``)
       at every corner, each with its half-step check. The spur misses at every
       corner (listed in the pending list).
   * - RL-2
     - The model rows used the model's own trim. At 6.0 GHz, typical, the logic
       picks pump code 9 and the model 14, and the bandwidth falls from 3.13 to
       2.34 MHz.
     - high
     - Every model row takes the band, pump and preset codes of the logic's own
       calibration at the corner, and KVCO at the lock voltage is measured over
       +-10 mV.
     - Rows ``bandwidth_low``, ``bandwidth_high``, ``peaking`` and both jitter rows
       over all 320 channels with the logic's codes (``model`` bench). In the whole
       run of ee65bad, with the centred trim of RL-3, the least bandwidth is met at
       every corner and the greatest misses at every corner (5.084, 4.733 and
       6.470 MHz, listed in the pending list).
   * - RL-3
     - The logic misses its budgets (band search 142 reference cycles against 75,
       slow lock from reset 5.284 us against 5 us, trim code 5 codes off at
       typical), so the planted search fault cannot show.
     - high
     - The search and the trim count ``div2_q``, the ring over 2, and the trim's
       pair of counts is centred on the code that a first short count predicts.
       The pump code is judged against KVCO over +-10 mV at the lock voltage.
     - Logic bench (no miss, ``signoff sim``) and the ``logic_search_sign`` fault
       (55 misses on a patched copy, by hand).
   * - RL-4
     - The model bench's own measurement code had no tests, so doubling the reset
       share or the effective current, flipping the side mismatch or scaling the ring
       noise by f instead of f squared passed every test.
     - medium
     - The functions moved into ``sim/`` and ``model/`` with known-answer tests.
     - pytest (``tests/test_charge.py``, ``tests/test_pll.py``,
       ``tests/test_loopsim.py``). Each test was seen to fail on its variant in a
       copy outside CI.
   * - RL-5
     - The agreement row compared the settling run with the time-domain model, while
       the rows come from the phase-domain model, and the step bench was not in the
       sign-off run.
     - high
     - The step bench compares the phase-domain model's closed-loop response, built
       from its own measured inputs, with the settling run, and is declared as
       ``step``.
     - Row ``model_agreement`` from the ``step`` bench at every corner.
   * - RL-6
     - Settling runs that lock do not end inside their limit (the fast 6.0 GHz run
       settles 1187.6 ns after release when run alone, and passes 30 minutes beside
       the other benches).
     - high
     - An 8-bit preset DAC, an early stop centred on its measured offset, and no more
       ngspice processes at once than cores.
     - Built. Whole sign-off run of 811e270: preset 0.45 to 1.82 mV from the lock
       voltage, ``lock_integer`` 911.6 ns (typical) and 1028.5 ns (slow),
       ``model_agreement`` 16.58 % and 1.81 %, never more than 8 ngspice processes at
       once. The project's CI run of 251ef3c met ``lock_integer`` at fast and
       ``lock_fractional`` as well; ``signoff sim`` on that commit gave 987.6 ns (fast)
       and 1352.6 ns (fractional, typical, 29 of its 30 minutes).
       ``model_agreement`` at fast read 38.15 % there because the step ran during the
       supply ramp; mended, 1.09 % in the whole run of 350df6f.
   * - RL-7
     - With ``en`` low the pump cuts its own bias, so at the release its replica
       stands 110 to 154 mV off the output, and 3.7 uA still leaks at slow.
     - medium
     - Mirrors and replica amplifier stay biased while disabled, and ``en`` gates
       each unit's switch.
     - ``cp`` bench figures ``replica_error_mv`` and ``disabled_leak_na`` (whole
       sign-off run of 7904ba5): the replica stands 0.19, 2.71 and 0.56 mV off the
       output 152 ns after ``en`` rises (typical, slow, fast). With ``en`` low the pump
       leaks 11.6, 72.3 and 11.7 nA, so slow misses the 50 nA goal (listed in the
       pending list).
   * - RL-8
     - At slow the charge law bends by about 5 % across zero phase error while the
       modulator moves the error over +-0.45 ns, so the loop folds the modulator's
       noise into tones.
     - high
     - In fractional mode the pump adds a constant offset of about an eighth of the
       selected units, copied from its own down cells, so the loop works on one side of
       the law; the PFD's up-side ``near`` window grows with ``frac``.
     - ``fractional_spur`` at every corner (whole sign-off run of 7904ba5, ``model``
       bench): -42.74, -42.69 and -41.84 dBc, from a law measured with ``frac`` high that
       departs from a line by 0.16 to 0.31 % over +-450 ps. The integer reference spur at
       slow is -108.0 dBc (``cycles``), and the fractional reference tone is estimated at
       -51.7 to -66.5 dBc (``model``).
   * - RL-9
     - The lock-from-reset model took the PFD's reset pulse and ``near`` window from
       constants, and the ring-noise run's operating point failed at 0.31602 V, the
       6.0 GHz lock voltage at typical.
     - medium
     - Both detector figures come from the corner's block runs, and the ring-noise
       run starts from a transient.
     - ``lock_from_reset`` (``model`` bench), which prints the measured reset pulse
       and window. The ring-noise run now checks the bias point of each noise
       analysis, but at the lock voltages of typical and slow that check still fails
       and the bench moves 1 to 2 mV away (listed in the pending list).
   * - RL-10
     - The lock transient was drawn by a PNG encoder of the bench's own, with no
       axes or units.
     - low
     - matplotlib with labelled axes.
     - The committed plot of the slow 6.0 GHz settling run.
   * - RL-11
     - The pump codes in use run 0 to 18 of 31, and code 0 is chosen at fast (2 to 16,
       4 to 19 and 1 to 16 in the whole run of ee65bad).
     - medium
     - The trim range is re-centred: the least code is 6 units instead of 8, whose 6000
       fins a device still hold the mismatch (2.50 % at fast, ``cp``).
     - The ``model`` bench's line of pump codes in use (whole sign-off run of 7904ba5):
       4 to 18, 6 to 21 and 3 to 18 at typical, slow and fast.

4. Findings on the calibrated loop
==================================

The calibrated loop was reviewed from its netlists, benches and logs, from a whole
sign-off run on a clean clone and from runs of band 20 at typical with the project's own
tuning functions. The table below gives its first four findings and a later one on the
integer loop's gain (RC-8) in the same form as section 1.

.. list-table:: Findings on the calibrated loop
   :header-rows: 1
   :widths: 7 30 7 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-1
     - The benches kept the outputs of every passing run in the temporary folder and
       took them for any later run with the same key, so a green run was not a run of
       its own decks.
     - high
     - The keeping of runs, its switch and its tests are removed. Every bench run
       simulates its own decks.
     - The whole sign-off run of the final commit on a clean clone with an empty HOME
       and a fresh temporary folder (README, section 7).
   * - RC-2
     - A pytest case set a figure's move exactly at the 0.5 % half-step limit, and
       rounding on another machine decided it.
     - high
     - Cases stand clearly on each side of the limit, and the limit itself is tested
       with numbers that binary floating point holds exactly.
     - pytest (``test_half_step_shifts_at_the_limit``).
   * - RC-3
     - The tuning runs read each level half a period after its step, while the bank's
       switch drains were still settling over about 10 ns, so band 20 at typical read
       40 MHz low near 6.0 GHz and its local gain depended on the sweep's shape by up
       to 25 %.
     - high
     - Each band's run starts with its ring stages and bank drains held at their running
       levels and holds its first level for 3 ns. Every level is read over exactly 4
       periods (2 on the sweeps of the whole bank, 50 mV a level) at a 1.5 ps step,
       after 2 periods of settle. Two bands of a sweep are
       run again with every settle doubled and with the step halved, and a level that
       moves by over 0.05 % or a slope by over 2 % fails the bench with the band, level
       and both readings.
     - The check lines of the ``vco`` and ``model`` benches at every corner. Band 20 at
       typical now reads 6.0403 GHz at 0.3143 V and 2.70 GHz/V over +-10 mV
       (``sim.tuning.sweep`` run by hand, schematic transistor runs), as the review's
       settled runs did. The ``model`` bench
       also requires the law's channel to read the same KVCO on its two ring grids
       within 2 % (0.19 % at most in the whole run of 3e08791, where no checked level
       moved by over 0.037 % and no slope by over 1.01 %).
   * - RC-4
     - The greatest bandwidth missed at every corner, because the trim's gain came from
       two counts 100 mV apart, a secant below the local gain on a band's steep part.
     - high
     - The trim counts for 512 cycles at two codes 32 apart centred on the predicted lock
       code, where one count is under 3 % of the pair's difference. On a steep band the
       centre is predicted by the secant between the first count and the band's count
       at code 128. The lock budget at slow is 7.0 us.
     - ``bandwidth_high`` at every corner (``model`` bench, which prints the trim's gain
       against KVCO for every channel), ``lock_from_reset``, and the logic bench's trim,
       lock-time and band-move cases. In the whole sign-off run of 3e08791 the greatest
       bandwidth is 3.928, 3.648 and 3.484 MHz and the lock from reset 7.45 to 7.58 us.
   * - RC-8
     - Integer channels reached 4.100 MHz at slow (``signoff sim`` of b334649) with the
       pump's gain near lock, 1.09 to 1.19 times its DC current.
     - medium
     - The trim holds 2.5 uA GHz/V in integer mode.
     - ``bandwidth_high``, ``model`` bench.
   * - RC-9
     - A mode switch kept the last trim: 8.506 MHz, 4.99 dB, 75 of 635 switches outside
       the window at slow (``signoff sim`` of d80e29c).
     - high
     - A mode change restarts the sequence.
     - ``model`` bench's 85 switches, logic bench's switch cases.
