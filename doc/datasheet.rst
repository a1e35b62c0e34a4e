.. ============================================================================
.. datasheet.rst    Demtic synthesizer datasheet
.. ============================================================================

=================================================
Demtic fractional-N clock synthesizer, datasheet
=================================================

1. Description
==============

Demtic multiplies a shared 250 MHz reference to 4.5 to 6.99 GHz in 7.8125 MHz steps
for the forwarded clock of a die-to-die link. It is a type-II charge-pump loop on the
ASAP7 predictive FinFET models at 0.7 V plus or minus 5 % and -40 to 105 C. A
three-stage inverter ring, tuned by the control voltage within one of 32 bands of a
switched-capacitor bank, drives the clock spine through a tapered buffer and the
divider chain. A TSPC divide-by-2, a 2/3/4 prescaler and a four-cycle counter divide
by N = 2 (9 + I + F/64), and a 6-bit MASH 1-1 modulator sets each divider period. A
tri-state PFD steers a replica-biased pump into a third-order passive filter, and a
preset DAC sets the filter to the predicted lock voltage while the loop is open. The
pump current is trimmed per band so that ICP KVCO / N, and with it the bandwidth,
stays at its nominal value in every band.

2. Frequency plan
=================

The output frequency is f = 2 (9 + I + F/64) x 250 MHz with I from 0 to 4 and F from
0 to 63. The modulator output c takes -1, 0, 1 or 2, so a divider period counts
P = 9 + I + c prescaler input cycles and the instantaneous division runs from 16 to
30. The counter takes k = P - 8 = 1 + I + c.

.. list-table:: Channels used by the loop runs
   :header-rows: 1

   * - Channel
     - I
     - F
     - Mean N
     - Output
   * - Integer
     - 3
     - 0
     - 24
     - 6.0 GHz
   * - Fractional
     - 1
     - 40
     - 21.25
     - 5.3125 GHz
   * - Top
     - 4
     - 63
     - 27.97
     - 6.99 GHz

3. Blocks and ports
===================

Each analog block is one hand-written SPICE subcircuit in ``blocks/``, with an xschem
symbol that includes it. The top ``demtic`` is an xschem schematic drawn with wires
between those symbols, and its export is the netlist that the benches include. Bus bits are separate ports, most significant first (``band4`` to
``band0``). The table below gives each block's ports in subcircuit order.

.. list-table:: Block ports
   :header-rows: 1
   :widths: 10 45 45

   * - Block
     - Ports
     - Function
   * - ``bias``
     - vdd vss iref_cp iref_dac
     - Beta multiplier with start-up. Both outputs sink 10 uA from a diode-connected
       PMOS in the receiving block. ``iref_cp`` follows a supply-proportional
       voltage across a resistor of R1's kind.
   * - ``vset``
     - vdd vss code7..code0 iref_dac out
     - Preset DAC, (96 + code) x vdd / 448, which is 0.15 V + code x 1.5625 mV at
       0.7 V. Its buffer drives about 150 uA each way into the filter capacitors.
   * - ``cp``
     - vdd vss en frac up upb dn dnb icp4..icp0 iref out
     - Pump with replica amplifier. ICP = 2.5 uA x (6 + code), 15 to 92.5 uA.
       ``en`` low opens every unit's switch, while the mirrors, the replica
       amplifier and the dump buffer stay biased. ``frac`` high adds a steady
       sink of an eighth of the selected units (section 6).
   * - ``lpf``
     - vdd vss in out preset presetb vset
     - R1 4.5 kOhm and C1 160 pF parallel to C2 4 pF, then R3 10 kOhm and
       C3 0.6 pF. Preset switches tie all three capacitors to ``vset``. The PMOS
       switch bodies sit at vdd.
   * - ``vco``
     - vdd vss vctrl band4..band0 out
     - Three-stage ring with light starving and a 32-band bank. Code 31 is the
       fastest band.
   * - ``buf``
     - vdd vss in out
     - Tapered inverter chain into the 100 fF clock spine.
   * - ``div2``
     - vdd vss ck q qb
     - TSPC divide-by-2 of the ring.
   * - ``presc``
     - vdd vss ck m1 m0 out
     - TSPC prescaler, modulus 2 + m1 + m0.
   * - ``pcount``
     - vdd vss ck ckr rst k2 k1 k0 m1 m0 pclk fb
     - Four-cycle counter. k is captured mid-period and applied from the next
       period, extra counts first. ``rst`` forces modulus 2 and holds ``fb`` low,
       and the first period starts on the first ``ck`` edge after ``rst`` falls.
   * - ``pfd``
     - vdd vss rst frac ref fb up upb dn dnb near
     - TSPC PFD with a reset delay. The flops hold from their clock edge until
       reset. ``near`` is low when a pump pulse outlasts an RC window, and it is
       updated at each reset and held until the next one. ``frac`` high
       lengthens the window of the up pulse alone (section 6). The ``model`` bench
       measures both at its corner (schematic transistor runs, whole sign-off run
       of ee65bad): a reset pulse of 38.9, 51.8 and 29.5 ps and a window of 215.8,
       323.6 and 137.2 ps at typical, slow and fast.

4. Registers
============

The logic (``rtl/demtic_logic.sv``) runs on ``ref``. Registers are written through a
synchronous port (``we``, ``addr[2:0]``, ``wdata[15:0]``) sampled on the rising ``ref``
edge, and ``rdata[15:0]`` holds, after each edge, the register that ``addr`` selected
before it. Every register is 0 after reset, and unused bits and address 7 read 0. RESULT
and PRESET are read-only. The logic's ports are listed in the table below.

.. list-table:: Logic ports
   :header-rows: 1
   :widths: 25 10 65

   * - Port
     - Dir.
     - Function
   * - ``ref_clk``
     - in
     - 250 MHz reference, the clock of the registers and the sequencer
   * - ``rst``
     - in
     - Asynchronous reset, released through a two-stage synchroniser on ``ref_clk``
   * - ``fb``
     - in
     - Divider output, the clock of the modulator
   * - ``div2_q``
     - in
     - The ring over 2 (``q`` of ``div2``), counted by the band search and the trim
   * - ``near``
     - in
     - Lock window output of the PFD
   * - ``we``, ``addr[2:0]``, ``wdata[15:0]``
     - in
     - Register write port
   * - ``rdata[15:0]``
     - out
     - Register read data
   * - ``band[4:0]``, ``icp[4:0]``, ``code[7:0]``
     - out
     - Ring band, pump code and preset DAC code
   * - ``k[2:0]``
     - out
     - Modulator word to ``pcount``
   * - ``div_rst``, ``pfd_rst``, ``cp_en``, ``preset``, ``presetb``
     - out
     - Loop controls, all holding the loop open after reset
   * - ``frac``
     - out
     - CTRL [1] (fractional), to ``cp`` and ``pfd``; low after reset

The table lists the registers.

.. list-table:: Register map
   :header-rows: 1

   * - Address
     - Name
     - Fields
   * - 0
     - CTRL
     - [0] enable, [1] fractional, [2] band override, [3] trim override, [4] restart
       (write 1; reads 0)
   * - 1
     - CHANNEL
     - [5:0] F, [8:6] I. A write with I above 4 is refused, the register keeps its value
       and STATUS [7] is set until the next accepted write.
   * - 2
     - BAND
     - [4:0] band used while band override is set
   * - 3
     - TRIM
     - [4:0] pump code used while trim override is set
   * - 4
     - STATUS
     - [0] locked, [1] lost lock (sticky, cleared by writing 1, by a start or by reset),
       [2] band search failed, [3] lock timeout, [6:4] state, [7] channel refused
   * - 5
     - RESULT
     - [4:0] band, [9:5] pump code
   * - 6
     - PRESET
     - [7:0] preset code chosen by the last trim

The state field reads 0 (off), 1 (bias wait and first preset), 2 (band search), 3 (trim),
4 (preset), 5 (locking), 6 (locked) or 7 (failed, loop left open). Setting enable, or
writing restart while enabled, starts the sequence, and clearing enable opens the loop. A
write that changes CTRL [1] while enabled starts the sequence as well, so a change of mode
needs no restart.

In integer mode STATUS locked is set after 64 near comparisons in a row, counted from the
pump's enable 38 cycles before the release, while near reads high under the PFD's reset.
It says that the phase error has stayed inside the near window, and it can be set before
the output is within 0.5 MHz of the channel.

5. Start-up
===========

After a start the sequencer holds the loop open (``div_rst`` and ``pfd_rst`` high, the
pump disabled, the preset switches closed) and steps through the states below. The band
search and the trim count ``div2_q``, the ring over 2, in a ripple counter. Counting
``pclk`` instead would need 32-cycle windows to resolve a quarter of a band step, which
leaves no room for six counts in the search's 75 cycles. The search counts over windows of
4, 4, 4, 4, 16 and 16 reference cycles, moving 8, 4, 2, 1 and 1 bands, and ends on the band
whose count at preset code 128 lies nearest the target. One count of a 16-cycle window is
31 MHz of ring.

The trim first counts for 64 cycles at the code that the band's count predicts with a
nominal gain of 1.5 GHz/V. It then counts for 512 cycles at two codes 32 apart (50 mV),
16 codes either side of the predicted lock code, so that the pair measures the ring's local
gain at the lock voltage, and the pump code that holds ICP KVCO / N is taken from that
gain. The trim holds 2.875 uA GHz/V in fractional mode and 2.5 uA GHz/V in integer mode. A
locked integer loop holds its phase error within a few picoseconds of the charge law's
zero, where the pump delivers 1.10 to 1.21 times its DC current a picosecond, while the
fractional loop works on the up side of the law at 0.94 to 0.99 times (``model`` bench at
every corner in the whole sign-off run of f71d84e, schematic transistor runs). On a steep band the nominal gain overshoots by about twice, so where the first code
lies 16 codes or more from code 128 and the two counts differ by 32 or more units of a
128-cycle window, the lock code is predicted from the line through the first count and
the band's count at code 128. Otherwise it comes from the first count with the nominal
gain, because one count of the band's 16-cycle window is 8 of those units. The window is set by the flat part of a band at the slow corner,
where about 1 GHz/V moves ``div2_q`` by 25 MHz across the pair, so that one count is 2 % of
the pair's difference. The ripple counter has 14 bits and holds a 512-cycle count of
``div2_q`` up to 8 GHz. A last count of 128 cycles is taken where the line through the
pair meets the target, and the preset code comes from the line through that count and
the count of the pair on the other side of the target, the pair's counts being rounded to
128-cycle units for this step.

A search that ends within its resolution of the midpoint of two bands can leave the lock
code outside the control window (codes 32 to 224). Around the slow corner's curves of the
whole CI run this happened for one of the 320 channels (I = 4, F = 2, band 29 to 30) with
the earlier trim of two 128-cycle counts 64 codes apart. The band is therefore moved as
soon as the first trim count predicts a lock code more than 8 codes (two counts of that
prediction) outside the window. The trim then starts again on the neighbouring band from
a count at code 128, and a move costs that count and a second first count, 161 to 201
cycles (0.64 to 0.80 us) depending on the DAC waits. A gain that falls toward the top of
a band and rises toward its bottom makes the prediction err toward the inside of the
window near either edge, and the margin covers the count's quantization, so a band that
would have locked is not moved.

A lock code that lies outside the window by less than the margin is found by the whole
trim, which then moves the band on its preset code in the same way. This late move repeats
the trim, about 1450 cycles, and the release would come about 12.4 us after the start,
past the 10 us of the specification and the 8 us lock timeout. That figure is taken from
the cycle counts, and no bench case reaches a late move. Only one move is made, none under
band override, and the sequence fails if the second band misses as well. Around the tuning
cases of the test suite no channel moved band at typical or slow with the earlier trim, and
all 320 channels were released between 6.69 and 6.93 us after the enable. That run has not
been repeated with the present sequence.

The pump is enabled with the preset code, while the PFD reset still holds its output off,
and the loop is released 38 cycles later, just after a ``ref`` edge. That wait of 152 ns is
the worst settling of a 32-code (50 mV) step of the 8-bit DAC at the slow corner, 119.6 ns,
with 25 % margin (schematic transistor runs of ``bias``, ``vset`` and ``lpf``,
``python3 -m benches.vset_check slow``). A trim count starts after the same wait when its
code has moved by up to 32 codes, and after 58 cycles (232 ns) when it has moved further.
The longer wait is the 183.0 ns that a 64-code step up takes to settle within 1 mV there,
with 25 % margin. The pair's second count is the exception. It starts 20 cycles (80 ns)
after its 32-code step, because the rest of the step, averaged over the 512-cycle window,
is about 0.15 % of the pair's difference on the model's DAC (slew, then a 30 ns time
constant). The step to the first trim code can reach 96 codes, for which no settling time
has been measured. The pump code is divided out while the third count runs. The table
gives the times of the RTL at 6.0 GHz with the slow tuning curves, in reference cycles
from the start.

.. list-table:: Start-up sequence
   :header-rows: 1

   * - Step
     - From cycle
     - Time
   * - Bias wait and first preset at code 128
     - 0
     - 0 us
   * - Band search
     - 150
     - 0.60 us
   * - Trim counts at four codes
     - 222
     - 0.89 us
   * - Preset code applied, pump enabled
     - 1603
     - 6.41 us
   * - Release
     - 1641
     - 6.56 us

The logic bench (``python3 -m benches.logic``, the RTL in Verilator around the time-domain
loop model, a model run) locked at 6.0 GHz 6.884 us after the start with the typical and
6.844 us with the slow tuning curves, and at 5.3125 GHz, at I = 0, F = 1 and at I = 4,
F = 63 after 6.972 us (typical). The budget at the slow corner is 7.0 us, made up as
follows.

.. list-table:: Lock budget at the slow corner
   :header-rows: 1

   * - Step
     - Time
   * - Bias wait and first preset
     - 0.6 us
   * - Band search
     - 0.3 us
   * - Trim counts at two codes, with their presets
     - 4.4 us
   * - Preset to the predicted voltage
     - 0.2 us
   * - Settling within 0.5 MHz
     - 1.5 us

Lock time runs from the enable to the end of the last 64-cycle (256 ns) window whose mean
output frequency lies more than 0.5 MHz from the channel.

The pair's two 512-cycle counts take 4.10 us of the sequence. The band search takes 72
cycles against a budget of 75. At 6.0 GHz the trim chose pump codes 9 (typical) and 6
(slow), equal to those that KVCO measured over 10 mV either side of the lock voltage gives
on the model's curves, and preset codes 157 and 126, one above the code for the lock
voltage at typical and equal to it at slow.
Around the tuning cases of the test suite the trim's pump code lies within one code of
that choice for 284 of the 320 channels at typical and 259 at slow (``demtic_logic`` of
f71d84e in Icarus around the model, a model run of every channel to its release, by hand). At slow the DAC step
is 1.484 mV, 5 % under the 1.5625 mV that the pump code's formula assumes, and 183 of the
320 codes lie one or two above the choice there. A lock that has not come 2000 cycles (8 us) after the start sets lock timeout, and
a target outside every band ends in the failed state with band search failed set.

A change of mode runs the whole sequence again from the bias wait, because the pump code
holds ICP KVCO / N for one mode at one lock voltage. The relock therefore takes as long as
a lock from the enable, and the lock timeout counts from the switch. The 150-cycle wait
then presets the filter from the lock voltage to code 128, a step of up to 96 codes whose
settling has not been measured on transistors. The logic bench switches a locked loop
between integer and fractional mode in both directions and restarts a fractional lock.
Every case ends locked, and after a switch the band equals that of a start in the new
mode and the pump code lies within one code of it. The model bench makes 85 switches at
every corner, from fractional mode at F = 0 and from F = 8, 16, 24, 32, 40, 48, 56 and 63
of each I to integer mode and back, and holds each entered loop, with the codes that the
logic then holds, to the same bandwidth and peaking limits as a started channel. The
switches of the other fractional channels are not run. In the whole sign-off run of
d78909f (model from schematic transistor block runs) all 85 settled locked in the control
window at every corner, 61 (typical), 43 (slow) and 54 (fast) of them on the codes of a
start. Of the rest, all at typical, all but one at slow and all but three at fast held a
pump code within one of a start's on the same band, and their loops ran from 2.751 to
3.528 MHz (typical), 3.012 to 3.879 MHz (slow) and 2.666 to 3.282 MHz (fast), with
peaking of at most 0.85, 0.67 and 1.10 dB.

Two cases of the logic bench force a move at the slow corner by running the ring fast or
slow through the band search only. The table gives their figures. In both the move came at
the end of the first trim count, 104 cycles after the search, and the loop locked on the
band nearest the target at code 128, within the 8 us lock timeout.

.. list-table:: Band move cases of the logic bench (slow corner)
   :header-rows: 1

   * - Channel
     - Ring offset in the search
     - Band searched, band locked
     - Lock from the start
   * - I = 3, F = 0 (6.0 GHz)
     - +320 MHz
     - 27, 28
     - 7.488 us
   * - I = 2, F = 48, fractional (5.875 GHz)
     - -440 MHz
     - 29, 28
     - 7.696 us

6. Fractional mode
==================

In fractional mode the modulator moves each ``fb`` edge over about +-0.45 ns, and a pump
whose charge law bends at zero phase error folds the modulator's noise into tones. With
``frac`` high the pump therefore sinks a steady current of an eighth of its selected units
from the filter, and the loop locks with ``fb`` late by that share of the period, where the
up pulse alone carries the correction and the law is straight. The offset copies the
trim's down cells at an eighth of their size, behind the same switches, so it follows the
code and the corner. A fixed delay in the down path was not taken, because the pump's
sides would still meet at the operating point. Integer mode keeps no offset, for its
reference spur.

With ``frac`` high the PFD's ``near`` window for the up pulse grows by a capacitor that the
down pulse cuts off and that is cleared while neither pulse is on, so a late ``fb`` is judged
against the offset and the modulator's swing while an early one keeps the integer window.
The lock detector declares a fractional lock when 56 of a block's 64 comparisons are near,
and sets lost lock when fewer than 48 are. A slipping loop, whose error sweeps the whole
period, finds the two windows in about 60 % of its comparisons at slow ((2120 + 340) ps of
4 ns), and a locked one was near in every comparison of the logic bench.

The table gives the offset and its cost at each corner. The figures come from the ``model``
bench in the whole sign-off run of 3e08791 (schematic transistor runs of the blocks and
the phase-domain model); the reference tone is a model estimate from the offset's pulse
train through the filter's AC run.

.. list-table:: Fractional-mode offset
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Offset over the pump current (%)
     - 12.87
     - 12.78
     - 12.97
   * - Zero charge of the law with ``frac`` high (ps)
     - 522.3
     - 523.1
     - 529.1
   * - Departure from a line over +-450 ps (% of the charge span)
     - 0.217
     - 0.299
     - 0.315
   * - Worst fractional spur (dBc)
     - -44.15
     - -36.14
     - -41.81
   * - Reference tone in fractional mode, estimate (dBc)
     - -62.7
     - -68.3
     - -55.4
   * - Worst fractional jitter (ps)
     - 2.651
     - 2.788
     - 2.627
   * - Offset noise at 1 MHz, code 10 (pA/rtHz)
     - 1.89
     - 1.75
     - 2.16
   * - Up-side ``near`` window with ``frac`` high (ps)
     - 1447
     - 2120
     - 929

The 5.3125 GHz settling run (``fractional`` bench at typical in the same run, a settling run
with the PFD, pump, filter, bias and DAC as transistors) starts 0.5 ns from the lock point
and holds within 20 ps of it 1006.6 ns after the release.

7. Notes
========

The specification asks for schematics simulated with junction areas. The kit's BSIM-CMG
model cards (typical, slow and fast) set none of the model's junction parameters (no
``CJS``, ``CJD``, ``JSS`` or ``JSD``, searched in each card), so source and drain junction
areas change no simulated figure, and the netlists give none. The wire load of 0.15 fF on
every local net and the kit's gate and overlap capacitances are the only parasitics that
the runs carry.
