.. ============================================================================
.. failures.rst    Design failures met, with cause and fix
.. ============================================================================

======================
Demtic design failures
======================

Each note below records a design failure met while building the first loop, what
caused it and how it was fixed. Runs named here were made at the typical corner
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
with "Timestep too small" as the code inverters switched, whatever the integration and
tolerance options. The bench forces 1 ps steps for 300 ps around each code edge with a
dummy PWL source.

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
wanted), the ``vset`` output read 0.47 V after 0.17 ns and 0.52 to 0.57 V by the
release, so the loop started outside the control window and slipped cycles. The cause is
not found yet. The ``vset`` bench alone gives 0.306 V at that code, so the top-level code
drive or the DAC's start-up within the deck is suspected. Open.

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
