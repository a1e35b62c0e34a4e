.. ============================================================================
.. failures.rst    Design failures met, with cause and fix
.. ============================================================================

======================
Demtic design failures
======================

Each note below records a design failure met while building the first loop and
repairing it, what caused it and how it was fixed. Runs named here were made at the typical corner
unless a note says otherwise.

1. Oscillator
=============

**Binary bank steps.** A plain binary bank sized for the fast corner's coverage (C0 to
C31 ratio about 3.35) gave 7 to 8 % steps at the top, and adjacent top bands did not
overlap by 15 % at slow. The bank was split into fine, low and half segments, which
keeps every step within about 5 %.

**Band decode did not converge.** Stacked-PMOS NOR gates for the band decode left inner
nodes with no DC path at the fast corner (-40 C), and the operating point failed. The
decode was replaced by routing the low capacitors in series through the half switch,
with no logic gates.

**Pull-ups loaded the bank.** Minimum PMOS pull-ups on the open capacitor nodes had a low
enough impedance to load the small capacitors and gave alternating step sizes. They were
replaced by hold resistors sized at about 10 ns over the capacitance.

**Hold resistors latched the half bank.** The first 5 kOhm hold resistors pulled
``band4`` below its driver's threshold, so bands 16 to 31 repeated bands 0 to 15. The
hold resistance was raised to at least 30 kOhm a band bit and the low resistors were
returned to vdd.

**Switch parasitics cut the top band.** The off capacitance of the switches, about
0.012 fF a fin, cost 16 % of the top frequency. The half and low switches were shrunk,
which their on-resistance allows at about 3 GHz.

**Operating point with the real divider.** The dynamic nodes of the TSPC ``div2`` float
while its clock is static, and the operating point of the tuning deck diverged. The
tuning decks use ``noopiter`` and a 1 GOhm ``rshunt``.

**Long steps abort.** An 8 ps maximum step aborted the tuning runs with "Timestep too
small". The step is capped at 4 ps, and a run that still aborts is repeated at half the
step.

2. Bias and preset DAC
======================

**Pump reference drifted at 105 C.** The first loop that forced 0.1 V across the pump
resistor lost gain at 105 C, which spread ``iref_cp`` R by 2.9 %. The sense voltage was
raised to 3/14 of the supply and the loads stacked three high, which cut the spread to
0.4 % (``bias_check`` runs at -40 and 105 C).

**DAC buffer offset.** The first-stage load of the ``vset`` buffer ran at a different
current density from the output device, which left 2 to 4 mV of systematic error. Matching
the load's stack and density cut the error under 0.5 mV.

**Low first-stage gain.** A single-device input pair gave a gain of about 6. The pair was
stacked two high.

**Code edges stopped the solver.** With a 1 ns step limit the ``vset`` step run stopped
with "Timestep too small" as the code inverters switched, and the log named ``iref_dac``.
The first fix forced 1 ps steps around each code edge with a dummy source. The cause was
the bench driver's output node, about 0.07 fF behind 3 kOhm, a sub-picosecond node. Each
driven logic net now carries 1 fF of routing, and the dummy source is gone.

3. Modulator
============

**Sequence ran undithered.** In Verilator a reset that is already high at the first
evaluation is not an edge, so the registers and the LFSR were never reset, and the spur
estimate read -24 dBc. Every build now uses ``--x-initial-edge`` and the harnesses drive
reset low and then high.

**Synchronous reset could not act.** ``pcount`` holds ``fb`` low during reset, so a reset
clocked on ``fb`` never takes effect. The modulator's reset is asynchronous.

**First-difference dither was weak.** The first difference of one LFSR bit telescopes
inside the first accumulator and leaves its carries periodic. The dither is the difference
of two distant phases of the same m-sequence, which still sums to zero over its period.

**vlnggen output name.** With ``.sv`` sources vlnggen writes a library named ``.so``, and
ngspice exits 0 when the script fails. The Makefile renames the library and checks that
it exists.

4. Settling run
===============

**ngspice does not recover from a failed Newton step on ASAP7 devices.** After one failed
step, smaller steps keep failing until "Timestep too small". Bench driver nodes carry
1 fF, and a pacer source shortens the step near every edge. This is not solved for the
settling run (see the attempts for the ``lock_integer`` row).

**PFD flops need 1 ps steps on their edges.** With 2.5 to 4 ps steps on ``ref`` and ``fb``
edges the PFD does not converge. About 3 ps is enough while it is held in reset, but not
once it runs. The pacer windows give 1 to 1.6 ps steps there.

**Behavioural divider amplified the control node's tolerance.** The divider delay term
multiplied by f(vctrl) passed the control node's Newton tolerance into the sharp ``fb``
edge, so those nodes never converged. The delay is taken at the nominal frequency, the
ring model works in GHz, and the phase deviation sits on 1 nF.

**Operating point of the settling deck.** With the transistor pump and PFD the DC
operating point failed. The deck ramps the supply from zero with ``uic`` and sets the
filter nodes to the preset voltage with ``.ic``.

**Pacer aliasing.** A windowed sine whose amplitude fell to zero let the step grow past
its period, alias and jump over an ``fb`` edge. The pacer keeps a constant amplitude,
raises its frequency inside windows through a phase integrator, places a broad window
ahead of every edge and caps the step at 50 ps.

**Unpaced release.** The release came 200 ps after a ``ref`` edge, outside any fine-step
window, and four drivers switching inside one long step stopped the run. A pacer window
now covers the release.

**Narrow rising-edge window.** An up or down pulse that outlasts the PFD's window sets its
overrun latch about 180 ps after the edge, outside a 50 ps window. The rising-edge windows
are about 70 ps rms and centred 100 ps after the edge.

**Unbraced parameter in a B-source.** A parameter written without braces inside a
B-source expression was not read as the ``.param`` value and the run failed at the first
edge. Every parameter in the behavioural ring is braced.

**Preset voltage far above the code.** In the settling run with preset code 25 (0.306 V
wanted), the ``vset`` output read 0.52 to 0.57 V at the release. The DAC's output could
only sink a fixed 240 uA, so it could not pull the filter up, and the deck released the
loop 13 ns after the supply ramp, before the bias had settled. Fixed by the two-way DAC
buffer and the release after the sequencer's wait (section 6).

5. PFD, pump and filter
=======================

**DC sweeps returned garbage silently.** A ``dc`` sweep of an 8-high PMOS stack returned
about 1e8 A with no error, and ``alter`` with ``op`` loops sometimes gave wrong values.
Every point of the pump checks is solved as its own operating point, and the mismatch
check rejects any reading over 20 %.

**Stacks did not converge at the fast corner.** Operating points of the series stacks at
-40 C failed. ``itl1=1000`` fixed them.

**Slow-corner transients stall.** Once the preset switches or other wide devices settle
to a drain-source voltage near zero, slow-corner transients crawl to "Timestep too small".
The models' current noise there is above the default ``abstol`` of 1 pA, and
``abstol=1e-10`` fixes it in the pump checks. The loop, cycles and power decks do not set
it yet.

**Stacks shorted together.** The schematic generator named the inner nodes of a stack
after its drain, so stacks sharing a drain were shorted and the replica was off by 8 to
39 mV. Each stack's nodes are now numbered.

**Replica amplifier lost its gain.** The first five-transistor complementary stage put its
n pair into triode at a 0.5 V input, which gave 0.6 to 7.8 % mismatch. It was replaced by
pairs folded into diode loads, and the fold's polarity, first wired wrong so that the loop
latched at a rail, was corrected.

**Diode loads left no headroom.** Diodes at the mirror density left the input pairs about
20 mV at the ends of the window, which gave 6 mV of offset at slow. Weak-inversion diodes
brought the offset to 0.1 mV.

**First near flag missed an overrun.** It was cleared about 100 ps after the ``ref`` edge
and missed a down-pulse overrun detected just after it. The overrun is now handed to
``near`` at the falling edge of ``ref`` through a flop.

6. Repairs of the first loop
============================

The notes below were met while the blocks were rewritten by hand and the settling runs
rebuilt. Runs are schematic transistor runs unless a note says otherwise.

**PFD flops dropped their state.** The output stage of each flop was pulled up by a device
gated by its own clock, so ``up`` and ``dn`` ended on the falling clock and the detector's
range folded at about 2 ns. The second stage is now pulled up through the first stage
only, and the ``detector`` bench reads 3.8 ns, the end of its sweep, at every corner. The
old flop is kept as a planted fault.

**Runt pump pulses.** The pump's switch gates (100 to 200 fins) left the 35 ps pulse at
zero phase error at 0.54 V with 4-fin drivers. The PFD's output inverters became nfin=4
m=3, with 3-fin stages ahead of them.

**Short reset at the fast corner.** With low-threshold devices throughout, the reset pulse
was 27 ps at fast. High-threshold devices in the reset path's NOR gates give 31, 41 and
57 ps at fast, typical and slow.

**Unloaded bench nodes.** Load inverters with no capacitance on their outputs stopped trap
and gear with "Timestep too small", naming an unrelated node, and so did a bare driver
into one inverter input. Every bench node carries at least ``{cwire}``, and every driven
logic net 1 fF of routing.

**Large m broke DC convergence.** With m of about 500 or more, BSIM-CMG under OSDI sent the
operating point to NaN. The pump takes its fins through nfin with m of 50 at most.

**Off pump cells leaked.** An off rvt stack with its gate at the rail leaks several percent
of its on current at 105 C. Each unit cell has a switch at its drain side. A switch at the
rail side left the stack's inner nodes floating, and the operating point went to NaN.

**Weak dump buffer.** With tails of a few uA the pump's ``dump`` node ran to a rail in the
one-sided DC states, the off steering switch leaked (1.2 % mismatch at slow, code 0), and
transients stopped. The dump follower's tails are about 70 and 100 uA.

**Mirror sizing.** The plan sized the pump mirrors at gm/Id of 20 /V. At the density used,
gm/Id is 38, 30 and 48 /V at typical, slow and fast, so the least code has 8000 fins an
instance in three-high stacks, which gives 2.2 % at fast.

**Reference amplifier offset.** With single-device loads the pump reference amplifier had
6.6 mV of systematic offset at slow. Stacked loads and an rvt output device removed it.

**Beta multiplier operating point.** The bias's DC solution failed for some mismatch seeds
("trouble with node xbias.core_n"). A 5 MOhm bleed removes the zero-current state, and the
pump measurements fall back to a larger minimum conductance, then gear.

**Initial conditions and OSDI nodes.** ``.ic`` with ``uic`` cannot set the internal nodes
of the OSDI devices, so a ``uic`` start jumped (``iref`` to 1.2 V). Runs that need the pump's
bias settled hold their saved node voltages with ``.ic`` without ``uic``.

**Wrong operating points of the DAC.** A plain ``op`` at reltol 1e-3 stopped short of the
solution (9 mV high at fast, code 59). The DAC levels use gmin stepping first
(``noopiter``), and a code whose amplifier inputs differ by more than 3 mV is rejected.

**DAC bit drivers.** With 2 and 4-fin drivers the top bit's PMOS took 1.2 % of its leg, and
the mid-scale step was 8 % short. The top three drivers hold the same share of their legs,
about 0.6 %.

**DAC buffer stability.** With only 4 pF on the output, the phase margin with the preset
open was 28 degrees at fast. 10 pF on the output and 10 fF across the feedback resistor give
53 degrees or more, and slvt mirror and output devices raised the crossover from 8 to
12 MHz at slow.

**Ring operating point.** A failed plain Newton start on the held ring left NaN on internal
nodes, and every stepping method failed after it. The tuning runs use gmin stepping first,
with the free ring's balance point as the fallback. Trap at a 4 ps step stopped on 6 of 32
bands at fast, so the step is 3 ps, and frequencies are read over two periods because
``div2`` loads alternate ring cycles.

**Counter over budget.** Every ``pcount`` that kept k captured mid-period with a
per-cycle modulus decode came to 111 to 125 devices. The prescaler now takes 2 + m1 + m0,
with k2 as the modulus level and k1 k0 filled from cycle 0, and k moves through pass gates
in cycle 1 and clocked inverters in cycle 3, for 107 devices.

**Divider start state.** With ``rst`` high the chain's operating point puts ``fb`` and the
counter outputs near vdd, because TSPC nodes have no DC drive. The divider runs set the
flop nodes before their ``uic`` start, and the ten-cycle runs skip an ``fb`` edge that ends
no period, since the retiming flop's state after reset differs between corners.

**Behavioural divider edges.** Trap stopped at the first behavioural ``fb`` edges at 10 to
50 ps maximum steps, and so did a conditional on the divided phase or an ideal source
driving a gate. The edge is computed from time and the phase integrator, drives the
gate through 10 kOhm, and the settling deck runs gear at a 20 ps maximum step.

**Stop and resume.** The first step after each ``stop`` and ``resume`` failed. The settling
run ends early through one ``stop when`` on a behavioural monitor that charges while the
phase error stays within its bound.

**Negative base in a B-source.** ``pow()`` of a negative base gave NaN during Newton
iterations. The expressions use products.

**Missing plotting package.** The python3 that a bench found had no matplotlib, so a run
simulated for minutes and then failed at its plot. The settling benches draw their PNG
with numpy, and the tuning bench imports matplotlib at its start.

**Pump start-up kick.** When ``en`` rises at the release, the first up pulses pull
``cp_out`` down about 3 mV, and the control falls 2.7 mV below the preset before the loop
turns round, which caps the phase error near 0.82 ns at typical. A disabled pump holds its
reference gate at the supply and the replica amplifier's output at ground, and from there
the reference takes tens of nanoseconds to come back. The pump is now enabled with the
preset code, 152 ns before the release, while the PFD reset holds its output switches
off, and the sequencer does the same. In a hand run of the typical settling deck the
control then rose from the release on (0.3137 V at the release, 0.3244 V 43 ns later).
The replica node still stood 110 mV above the output at the release in that run. The
mirrors, the replica amplifier and the dump buffer now stay biased while the pump is
disabled, and ``en`` gates each unit's switch instead. The ``cp`` bench (``signoff sim``,
schematic transistor runs from the disabled operating point) then reads the replica
0.19 mV (typical), 2.75 mV (slow) and 0.56 mV (fast) off the output 152 ns after ``en``
rises, the worse of the greatest and the least code.

**Wrong-sign correction in the ten-cycle run.** With ``fb`` 251 ps late at typical the
control moved 0.07 to 1.7 mV down against a run with no phase error. The runs started
from a 40 ns static settle, but the bias alone needs 99 ns, and the replica node still
sat at 0.10 V. With a 400 ns settle the pump's nodes were right in the start state, yet
the runs then threw the pump reference to 1.2 V at their first step and the replica and
dump nodes drifted 200 mV in 12 ns, because ``uic`` starts the transistors' internal
nodes at zero. Each pump pulse then moved ``src_p`` by about 150 mV and took its charge
from ``cp_out``. The runs now start from an operating point that holds the start state's
nodes (4 s of CPU) and leaves the internal nodes to the solver. With both changes the
run with ``fb`` 297 ps late moved the control 6.4 mV up against the run with no error.
The settling deck also starts from such an operating point now.

**Whole-top operating point.** No operating point of the whole top converges, with gmin
or source stepping. The ten-cycle runs start from a static settle run with the ring held,
the preset open and the filter at the DAC's measured level.

**Pump currents at slow.** The pump-current deck (bias and pump) failed at slow with
"trouble with node xbias.core_n" for some states. Its retry with a minimum conductance of
1e-10 S, at most 70 pA a device, converges.

**Settling deck operating point at fast.** The ``op`` of the open-loop settling deck fails
at fast from every start tried (plain, node sets from the typical solution, a supply DC
sweep, output pins clamped). Its start state comes from a supply-ramp transient from zero
instead, with the loop open and the ring held. The cause is not found.

**Settling run at fast.** The run stops at the first ``fb`` edge into the PFD, one cycle after
the release, at a 20 ps maximum step with trap or gear, with or without the pump. Gear at
5 ps gets an open-loop deck past it. In the sign-off run the typical deck stopped the same
way at 165.8 ns, and the same deck at a 15 ps maximum step ran past it to 200 ns (a hand
run of the sign-off deck, 167 s of CPU).

**Settling run at the end of the near window.** Every node of the failing typical deck was
written up to its last point: the run stops about 300 ps after the second ``fb`` edge, as the
PFD's near window ends (``late_b`` rising, the sampler's foot node falling), with the step
at its 20 ps limit. The monitor sources are not the cause (the deck without them stops at
the same time), nor are ``itl4``, ``gmin`` or ``maxord = 2``; a smaller truncation
tolerance is. Hand runs of the sign-off decks with ``trtol = 3``: typical and fast past
200 ns, slow to 300 ns at 10 % more CPU (184 against 167 s), the fractional deck to 400 ns
at 6 % more (310 against 292 s). A 50 ps maximum step with ``trtol = 3`` still stops at the
first ``fb`` edge. The settling deck now runs gear, ``trtol = 3``, 20 ps (15 ps at fast,
where the run then stopped at the fourth behavioural ``fb`` fall).

**Ten-cycle runs slow under XSPICE.** Each ten-cycle run cost about 20 minutes of CPU, 27 s a
nanosecond, three times the architecture's estimate. Its log says "Reducing trtol to 1 for
xspice 'A' devices": the modulator in ``d_cosim`` made ngspice tighten the truncation
tolerance of the whole circuit sevenfold, and the step fell to a 0.9 ps median. ``set
xtrtol=7`` keeps the default. Over 12 ns of the typical run against ``trtol = 1``: ring
period 166.13 against 166.09 ps, supply charge within 0.04 %, control within 0.01 mV, at
45 % of the CPU (144 against 320 s). Gear at 50 ps with the default took 248 s and trap at
4 ps 133 s, so trap at 2 ps is kept.

**Stray ``fb`` edge counted by the modulator.** The fractional ten-cycle run at typical
failed its word check: the counter's words ran one period ahead of the modulator's own
sequence. The static settle leaves the retiming flop so that ``fb`` rises once 0.27 ns after
the counter's release, and the modulator, out of reset at 0.2 ns, counted that edge. The
modulator now leaves reset at 1.5 ns, and the calibration run refuses an ``fb`` edge
between that and ``fb`` edge 1.

**Record too short for a late last edge.** At 6.99 GHz the loop, released with no imposed
error, left the last ``fb`` edge 0.22 ns after its reference edge, and the run, stopped
0.3 ns after the predicted edge, held no ring edge after it, so the count check refused the
record. Runs now go on 0.6 ns past the predicted edge.

**Fractional run stopped at a period change.** The run stopped at 410 ns, 63 cycles after
the release, on a NaN that ngspice reported as node ``ref_mid``. The ring model's phase
table bent at each divider edge, so every change of period put a slope change on the
steepest part of an ``fb`` edge. The table now bends a quarter period either side of each
edge, where the divider output sits at a rail, and the run reaches its end. A 40 ps ``fb``
edge still stops a run at an edge, and the element that makes the NaN is not found.

**Static settle at slow and fast.** The ten-cycle benches' static settle from a supply
ramp stopped with "Timestep too small" at 20.5 ns at slow with a 1 ns maximum step, and
at 7.7 ns (slow) and 0.9 ns (fast) once ``xtrtol`` was 7 there too. The settle keeps
ngspice's XSPICE value (``trtol = 1``) and runs at a 0.1 ns maximum step, 59 s of CPU at
slow.

**Steady phase error at typical.** The 6.0 GHz settling run at typical holds 23 to 24 ps
on its phase monitor, just over the 20 ps bound, so it never settles by the row's
definition. With the PFD, pump and filter alone (hand runs at typical, a fixed phase
error, the control's drift over nine periods), no net charge needs ``fb`` 26.5 ps late at
pump code 2 and 20.1 ps at code 4. Doubling the drivers of the up switches moved it to
39.8 ps, and lvt dump-side switches to 22.5 ps at code 4; a stronger down driver and a
weaker up driver stopped with "Timestep too small" in that deck. The faster up edge
raising the error points at the charge that the switches inject as they turn off. At zero
error the switch gates are on for nearly the same time (up 36.4 ps, down 38.2 ps at
mid-rail), and half-size dummy switches on the output, driven by the complements, brought
the error from 26.5 to 19.2 ps at pump code 2. With the output held by a source and the
net charge of six reference periods integrated (hand runs at typical, pump code 2), no net
charge needed ``fb`` 23.4 ps late; holding ``dump`` at ``out`` with an ideal source
changed nothing (29.0 ps), halving the down switches gave 20.8 ps, halving the up
switches 12.2 ps and halving both 9.8 ps, so the switches' own channel charge set the
offset, most of it on the up side. The four output and dump switches are now a quarter
of their size (52 up and 28 down fins), with the replica's switches scaled alike: the
offset is 0.3 ps at typical, +5.0 ps at slow and -4.8 ps at fast (code 2), -4.4 ps at
typical and +0.2 ps at slow (code 31), in the same held-output runs. The model bench's
charge-law runs at code 10 read +4.0, +7.6 and -1.0 ps at typical, slow and fast.

7. Logic
========

**Stale count after a restart.** A restart or disable during a count let the old count
finish into the next sequence, which then chose band 16 and code 56. The ``pclk``
counter had no abort. Any start or disable now clears it and returns it to idle.

**One count word a reference period.** The loop model first took one ``k`` for each
reference period, but in fractional lock two ``fb`` periods start in the same reference
period in about a third of the cycles, and the second took a stale word: the mean
division came out 21.077 against 21.25. The model takes a word for each ``fb`` period,
and the logic bench fills it from the RTL's ``k`` in the middle of each period, running
a period again from a copy of the model when its guess of the word was wrong.

**Band choice at a fixed voltage.** The model first chose its band at 0.35 V, but the
search holds the control at code 32, which is 0.3325 V at slow. At 0.35 V two channels at
slow fell outside their band's window and preset codes reached 59. The model now chooses
at code 32's level.

**A pump test that read the model's own current.** The test of the model's pump charge
took the expected current from the model itself, so a halved pump current passed. The
test now holds written-in currents for each corner.

**Info lines marked failed.** The logic bench wrote an info figure with no value as a
failed check. It now recomputes every pass or miss from the value and its bound, which
caught the driver's mistake.

**Preset from the chord of two counts.** Once the settling benches took the logic's codes,
the preset at slow sat 8.3 mV (1.4 DAC steps) above the lock voltage and at typical 4.0
mV above it, because the chord between two codes 100 mV apart runs under the concave
tuning curve. The charge that the loop then moves through R1 decays with about R1 C1, so
a linear model of the loop settled within 20 ps only after 1.3 to 1.8 us, and the loop
and fractional benches at every corner passed their 30 minutes (a hand run of the typical
deck to 2.33 us settled in 1412 ns, 2162 s of CPU). The trim now counts a third time at
the predicted code and takes the preset and the pump code from the secant across the
target, which puts the preset within a code on every channel of the model's curves.

**Ten-cycle settle at slow.** After the pump's dump switches became lvt and the benches took
the logic's codes, the static settle of the whole transistor loop at slow stopped with
"Timestep too small" 12.3 ns into its supply ramp at a 0.1 ns maximum step, and at 21.3 ns
at 0.2 ns (a whole sign-off run and hand runs of its deck). At 50 ps it ends at every
corner, and the ten-cycle benches now settle at that step.

8. Phase-domain model
=====================

**Channel check refused F = 32.** The model's check that N belongs to F used Python's
``round()``, which rounds halves to even, so N = 25 was refused. It now rounds N/2 - 9 -
F/64.

**Tolerances that hid small charges.** ``pytest.approx`` keeps an absolute floor of
1e-12, so charges and densities near 1e-16 passed at any value, a flipped mismatch sign
among them. The model's tests and the charge test now compare with no absolute floor.

**Start from a saved state with uic.** The charge-law and pulse runs first started with
``uic`` from a saved operating point. The devices' internal nodes then began at zero, the
pump's dump and replica nodes took over 100 ns to recover, and the charge at zero error
read -10 fC a cycle against -0.26 fC. The runs now start from the end of a 300 ns power-up.

**Pump currents of every code.** A cold operating point for each of the 64 states took
194 s, a DC sweep through the codes stopped mid-ramp, and 64 copies in one deck failed
source stepping at fast. The single-bit states are solved cold and the others start Newton
from the sum of those bits' node changes, four states a deck (5 s at a corner).

**Ring noise deck with its loads.** With ``buf`` and ``div2`` in the held-ring noise deck
the operating point gave branch currents near 2^64 A, because ``div2``'s dynamic nodes
float at a static clock. The loads are left out of the noise deck, which they reach only
through the output inverter. A stack's inner node of another stage also ran to -23 kV after
gmin stepping, so those nodes are now held at their transient values.

**Ring noise at the 6.0 GHz lock voltage.** On band 20 at 0.31602 V one of the 24 noise
runs gave 1.05e-15 A^2/Hz from a single pull-up device, five decades above the other
bias points, and L(1 MHz) read -47.8 dBc/Hz against -91.6 dBc/Hz at 0.3159 V. Only the
deck's first analysis, a plain ``op``, was checked. The ``.noise`` and AC analyses after it
solve their own operating points, and after a failed plain Newton start these ended with
``ring1_up2`` at -5.4 kV. The noise deck now starts with gmin stepping (``noopiter``),
runs no separate ``op``, and checks the bias point that each analysis used
(``keepopinfo``). The ring's start state is checked the same way, with the free ring's
balance point as its fallback.

**Pump gain above its DC current.** Within a few picoseconds of the charge law's zero the
pump delivers 1.10 to 1.21 times its DC current a picosecond, more at low codes, and a
locked integer loop works there (``model`` bench, whole sign-off run of f71d84e). With each
integer channel's gain taken from that slope, the greatest bandwidth read 4.100 MHz at slow
(I = 3, F = 0, pump code 9, ``signoff sim`` of ``model`` on b334649), because the trim held
ICP KVCO / N with the DC current. The trim now holds
2.5 uA GHz/V in integer mode and 2.875 in fractional mode, where the loop sees 0.94 to 0.99
times the DC current. The cause of the excess is not found; charge stored on the pump's
source nodes and released into the output is the suspect.

**Charge law at a settling run's step.** The charge law of the model bench ran at a 50 ps
maximum step and the cp bench's gain run at 20 ps. At slow, code 10, the up and down gains
beyond 40 ps differed by 8.16 % at 50 ps and by 4.70 % at 1 ps, and the cp bench's gain near
zero read 114.3 % at 20 ps and 108.6 % at 1 ps. The gain run now takes a 1 ps step and the
model bench's law 2 ps (at 1 ps its figures moved by under 0.03 % at 0.5 ps). Both rerun
their check points at half the step and fail when a law figure moves by 0.5 % or more. At
fast the gain run's charge at -5 ps moved 0.85 % between 1 and 0.5 ps, so a law whose check
fails is run once more at half its step and checked at a quarter.

**Integer laws at a 2 ps step.** The integer channels' laws near lock first ran at a 2 ps
step. At fast the slope within 10 ps moved by up to 1.97 % when the step was halved, and at
typical one deck (pump code 7, 0.352 V) stopped on a step too small at an ``fb`` edge 10 ps
after ``ref`` (``signoff sim`` of ``model`` on b334649). The laws now start at 1 ps at every
corner, as the cp bench's gain run does, and in the whole sign-off run of f71d84e the slope
moved by 0.36 % at most at 0.5 ps.

**Charge law that depends on the cycle before.** At slow, code 10, 1 ps step, the charge
at +5 ps read 0.2727 fC after a cycle at zero error, 0.2823 fC after one at -500 ps and
0.2663 fC after one at +500 ps. With the half-step check points placed among the law's own
cycles the side mismatch over 40 to 100 ps read 7.57 %, against 4.08 % in a plain sweep.
The law is now one sweep down from +500 ps, and the check cycles serve the half-step
comparison only. In lock the modulator moves the error by hundreds of picoseconds a cycle,
so a swept table still carries about 1 % at +-100 ps.

**First fb edge inside the reset.** A law run that began at -500 ps put its first ``fb``
edge inside the PFD's reset, the detector slipped a cycle and read +130 fC at -500 ps, and
the half-step check passed because both runs slipped alike. Law runs now place their first
``ref`` edge 2 ns in, and a charge of the wrong sign beyond 50 ps fails the run.

**Step that ran during the stand-in for the operating point.** At fast the step bench's
operating point fails and a supply ramp to 600 ns stands in, with the ring's start moved
out of reach. The ring's 20 MHz step was added after the start factor, so it switched on
at 217 ns inside the ramp and left 7.66 ring cycles on the phase integrator. The run then
began with ``fb`` 1.27 ns early, was still pulling in that error when the step came, and
read 38.15 % against the model (whole sign-off run of 811e270). The step now carries the
ring's start factor, and a test runs the stepped ring under the ramp.

**Settling slower with a closer preset.** With the 8-bit DAC the logic's preset lands
0.45 mV (typical) and 0.67 mV (slow) from the lock voltage, yet the 6.0 GHz runs settled in
911.6 and 1028.5 ns against 327.6 and 818.3 ns with the 6-bit DAC (whole sign-off run of
811e270). The run's 0.5 ns start error leaves C1 charged once the phase is pulled in, so the
error overshoots to -55 ps (typical) and -72 ps (slow) and decays over about 0.55 us. That
the 6-bit preset's offset had cancelled part of this charge is likely but not checked. The
400 ns hold then ends the run 1.3 to 1.4 us after the release.

**Divider chain with an unloaded node.** When the logic's counter load moved from ``pclk``
to ``div2_q``, the loop bench's divider-chain deck left ``pclk`` with no capacitance, and
the chain run at fast stopped at 1.2 ns with "Timestep too small" at the ring node (whole
run of 51ffa04, stopped by hand). The top gives ``pclk`` one wire load, and with it in the
deck the same run reached its end.

**Trim on a band whose lock code lies outside the window.** The faster band search may end
on either of two bands when the target lies within its resolution of their midpoint. For
I = 4, F = 2 at slow it ended on band 29, whose lock code lies above code 224, and the trim
failed, so the model bench gave no figure (whole run of 8a71c2e, stopped). The trim now
starts once more on the neighbouring band when its lock code falls outside the window. With
the later 512-cycle pair a move decided at the preset code would have released about
12.6 us after the start, so the move is now decided at the first trim count whenever that
count predicts a lock code more than 8 codes outside the window (Demtic fractional-N
clock synthesizer, datasheet, section 5).

**Trim gain below the ring's gain at the lock voltage.** With the trim's two counts 100 mV
apart and centred on the predicted lock code, the logic's pump codes land within one code
of the code that KVCO over +-10 mV gives for only 262 of 320 channels at typical and 231 at
slow (demtic_logic in Icarus around the model, by hand). Where the lock voltage sits on a
band's steep part the pair's gain is low, the code high, and the greatest bandwidth rose to
5.084, 4.733 and 6.470 MHz (whole run of ee65bad). Not yet mended.

**A history in the fractional near window.** The first fractional window charged its 100 fF
through the 18 kOhm delay resistor alone and discharged the same way, which at 2.5 ns or
more takes most of a reference cycle. About a tenth of the charge was left for the next
comparison, and at typical the verdict at the window's edge moved by more than 50 ps
between a run at a 10 ps step and its check at 5 ps, whose cycles before differed
(``sim.near_window`` with frac high, by hand). Two transistors on ``up_second`` and
``dn_second`` now clear the capacitor while neither pulse is on, and the window grew by a
fifth with the charge no longer left over.

**A pump unit of 2.0 uA.** To re-centre the trim range the unit was first cut from 2.5 to
2.0 uA with the same floor of 8 units. The logic's pump code at 6.0 GHz came out two codes
above the model's code at typical (logic bench, by hand), because the trim's gain error
stays the same in current and a smaller unit makes it more codes. The unit is back at
2.5 uA and the floor is 6 units instead.

**Two benches past their time limits.** In the whole run of 7904ba5 the detector bench at
typical reached 16 of its points in its 15 minutes, because the benches that run several
simulations side by side took every freed core before its next point asked, and the
fractional bench's settling run reached 1.35 of its 1.72 us in its 30 minutes beside the
model and step benches (1419 s of CPU alone on b20fd21). The detector bench now looks for
a free core as often as the settling benches, and the fractional bench's limit is 45
minutes.

**A fractional law stopped on its edges.** The first fractional charge law was centred at the
DC estimate of the lock point, +511 ps at slow, so every ``fb`` edge fell 11 ps after a ref
edge's 20 ps ramp, and its first deck stopped at 6 ns with "Timestep too small" on the
``fb`` source (``signoff sim`` of ``model`` at slow on 05b9fd5). The law runner now takes the
centre to the law's 20 ps grid, where the integer law's edges have always run, and the same
corner's law then ran to its end.

**Runs taken from earlier runs.** The benches kept the logs and outputs of every run that
passed its checks in a store in the temporary folder, and a later run with the same key
took them instead of simulating. A whole run on a machine that had run the design before
took almost every run from the store, so a green run was not a run of its own decks, and
a flaw in the key would have passed silently. The store, its tests and its switch are
removed, and every bench simulates its own decks.

**A test decided by rounding.** A half-step case set a figure's move exactly at the 0.5 %
limit and expected a failure, which rounding on another machine turned into a pass. The
cases now stand clearly on each side of the limit, and the limit itself is tested with
numbers that binary floating point holds exactly.

**Tuning curves read before the bank settled.** The tuning runs read each control level
half a period after its step, while every open switch drain of the band bank sat a few
hundred millivolts off its running level. A run started from the operating point with the
ring stages set apart, and that start moved each drain through its coupling capacitor. The
drains came back through their resistors over about 10 ns (14 ns at slow), and the ring
rose by up to 0.6 % meanwhile, so band 20 at typical read 40 MHz low near 6.0 GHz and its
local gain depended on the sweep's shape. The run now starts with the ring held and each
drain held at its operating point shifted by its stage's held level less the stage's
running mean, then holds the first level for 6 ns. A check run with every settle doubled
moves no level by more than 0.003 % (``signoff sim`` of ``vco`` at typical and of ``model``
at slow and fast on 03f3ea6, schematic transistor runs).

**An odd count of periods.** The tuning window's frequency was taken over every rising
edge that the window held, which was sometimes one more than planned. The divider's load
makes alternate ring periods unequal, so an odd count read up to 0.04 % off (band 20 at
typical, a ring run by hand, schematic transistor run), and the
reading jumped as the window's phase drifted. The frequency is now taken over exactly the
planned even count from the window's first edge.

**A ring step too coarse for 0.05 %.** At a 3 ps step a ring level moved by 0.08 % when the
step was halved (band 20 at typical, ``sim.tuning.sweep`` run by hand, schematic transistor
runs). The tuning runs now take at most 1.5 ps and 100
steps a period, where halving moves a level by at most 0.037 % (whole sign-off run of 3e08791, schematic
transistor runs).

**A centring secant on one coarse count.** The trim pair was first centred by the secant
between the first count and the band's count at code 128 wherever the first code lay 16
codes or more from code 128. On a flat band at slow that secant rose by about one count of
the band's 16-cycle window, so it set the pair 46 codes off the lock code, and the
greatest bandwidth read 4.586 MHz (I 0, F 13, pump code 23, ``signoff sim`` of ``model`` at
slow, model from schematic transistor block runs). The secant is now taken only over a rise of 32 units of the 128-cycle scale, four
counts of that window.

**A mode switch that kept the last trim.** A write of CTRL [1] without a restart kept the
band and codes of the trim made in the other mode, so the pump code held that mode's
ICP KVCO / N at the other channel's lock voltage. The model bench's switches of every
fractional channel to integer mode and back (``signoff sim`` of ``model`` at slow on
d80e29c, model from schematic transistor block runs) put integer entries at up to
8.506 MHz and 4.99 dB (I 4 entered from F 49, band 30, pump code 25, against code 20 on
band 29 from a start), and 75 of the 635 switches settled on a band that does not hold
the new channel between 0.2 and 0.5 V (I 0, 1, 2 and 4 entered from F above 40). A write
that changes the mode while enabled now starts the sequence again, so the search and trim
run for the new mode. With it the 85 switches that the bench now makes all settle locked at
slow, between 2.937 and 3.824 MHz (``signoff sim`` of ``model`` on f88d33e's bench).

**Switches past the bench's time limit.** With a restart on every change of mode, the model
bench's 635 switches (every fractional channel to integer mode and back) each ran the
search and trim again, about 1700 s of CPU a corner on top of the 320 channels'
calibration, and the integer entries that settled one pump code from a start ran charge
laws of their own. Run at all three corners side by side (``signoff sim`` on 9f7a8cc), the
bench passed its 60 minutes at every corner. An integer entry at the started channel's
lock voltage now scales that channel's law by the DC currents of the two codes, and the
switches run from F = 0 and every eighth fractional channel, 85 a corner.

**A whole run past its two hours.** The model bench runs at the three corners and three
times more for the planted filter fault. With the switches of mode it took 7164 s of CPU
alone at slow and 7930 s at typical beside the other two corners (``signoff sim`` on
f88d33e's bench), and in CI of 0afd6e7 the three model runs had not finished after their
60 minutes, so the whole run passed 120 minutes. The tuning runs now hold their first level
for 6 ns instead of 12 (the settle-doubled check moved no level by more than 0.003 %), the
bench builds the logic once, the calibration's driver reads the packed outputs' bit string
and skips the path of a settled DAC (the same codes, 26 % less time for four channels), the
ring-noise offsets run two at a time instead of three, and the PFD windows, the block runs and the tuning sweep, and the law's channel and the
calibration run side by side. Alone at slow the model bench took 6709 s of CPU and
21 minutes on 03f3ea6, with the same figures within 0.03 MHz. In the whole run of 5f2fc03
the model runs also looked for a free core as often as the settling runs, and pytest ran
beside signoff. The model runs then ended within 48 minutes, but ``vco`` at slow and fast,
``div`` at slow and ``cycles`` at typical and slow passed their limits, and the run was
stopped after 142.8 minutes in the filter fault. Both changes were undone. The charge-law
decks then took time marks around each clock edge (a zero-volt PWL source whose corners
ngspice lands on) in place of a 1 ps maximum step through the whole 4 ns cycle, and the
tuning runs read 4 periods a level after a 3 ns first hold; the model bench fell to 3158 s
of CPU alone at slow, every figure within 1.4 % and every check passing, and the whole run
of 5bdfb1d took 110.3 minutes. The cp bench's gain runs at 2.5 ps marks moved the charge at
-5 ps by 0.61 % (slow) and 0.82 % (typical) at the half spacing, so they start at 1.25 ps.
The project's CI of that tree then failed its spec group after 6822 s, and the part of its
output that was kept names no row. In the whole run of 5bdfb1d the loop bench at fast, one
settling run of 744 s of CPU alone (``signoff sim`` on 4c9b26a), had ended 27 minutes into
its 30, the nearest any bench came to its limit, so its limit is now 45 minutes, as for the
other settling benches. The sweeps of the whole bank now read 2 periods a level instead of
4, a quarter less ring time; the grids keep 4, because over 2 their slope between check
levels moved by 1.51 % with the settle doubled (model bench at slow, band 25). The PFD's
near-window runs were also tried with time marks around each clock edge and a 200 ps
maximum step between them (``sim.near_window`` by hand at every corner): with ``frac`` low
the windows came within 2.4 ps of the 10 ps runs', but with ``frac`` high the up side's
first run stopped with "Timestep too small" at typical and fast, in trap and again in gear,
so those runs keep their 10 ps step. The run is still over its 60 minutes.
