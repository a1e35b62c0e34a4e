<!-- ========================================================================
     README.md    Demtic clock synthesizer IP
     ======================================================================== -->

# Demtic

Demtic is a fractional-N clock synthesizer IP for the forwarded clock of a die-to-die
link. It multiplies a shared 250 MHz reference to 4.5 to 6.99 GHz in 7.8125 MHz steps,
f = 2 (9 + I + F/64) x 250 MHz, on the ASAP7 predictive FinFET models at 0.7 V
plus or minus 5 % and -40 to 105 C. A per-band pump-current trim holds ICP KVCO / N,
and so the loop bandwidth, at its nominal value in every band.

```
             +-----+  up/dn  +----+      +-----------+ vctrl +-------------+  clk   +-----+
 ref ------->| pfd |-------->| cp |----->|    lpf    |------>|  vco 32 band|------->| buf |--> spine
 250 MHz  +->|     |-- near  +----+      | R1C1 C2   |       +-------------+        +-----+
          |  +-----+           ^ icp[4:0]| R3C3      |<-- vset (preset DAC) <-- code[7:0]
          |                    |         +-----------+            |
          |  fb  +--------+  pclk  +-------+    q   +------+      |
          +------| pcount |<-------| presc |<-------| div2 |<-----+
                 +--------+  m[1:0]+-------+        +------+
                   ^ k[2:0] from the MASH 1-1 modulator (clocked on fb)
                 bias: pump reference (VDD/R) and DAC reference
```

## 1. Results

Each figure below names the run that made it and its kind. Every run is an ngspice
simulation of the schematics (pre-layout), a schematic transistor run unless the row says
otherwise. The figures come from the whole sign-off run of d78909f (`signoff run
signoff/demtic.toml`, through `.ci/run` on a clean clone with an empty HOME and a fresh
temporary folder, section 7), in which every bench simulated its own decks and every row
gave its figure. The table gives each measured row against the specification's limit.

| Row | Limit | Typical | Slow | Fast | Bench, kind of run |
|-----|-------|---------|------|------|--------------------|
| Lowest frequency (GHz) | at most 4.5 | 2.72 | 1.76 | 4.19 | `vco`, transistor |
| Highest frequency (GHz) | at least 6.99 | 9.87 | 7.35 | 12.72 | `vco`, transistor |
| Band overlap (%) | at least 15 | 53.2 | 34.7 | 64.4 | `vco`, transistor |
| Ring top, band 31 at vdd (GHz) | (for the dividers) | 10.01 | 7.45 | 12.90 | `div`, transistor |
| Pump mismatch, \|mean\| + 3 sigma (%) | at most 3 | 2.03 | 1.75 | 2.50 | `cp`, 30 mismatch seeds, transistor |
| Gain near zero phase error (%) | at least 80 | 110.7 | 108.2 | 113.8 | `cp`, charge law at 1.25 ps time marks checked at 0.625 ps, transistor |
| PFD range (ns) | at least 3.5 | 3.8 | 3.8 | 3.8 | `detector`, transistor (3.8 ns is the sweep's end) |
| Divider top (GHz) | at least 7.69 | 20.95 | 15.61 | 22.14 or more | `div`, transistor |
| Divider headroom (%) | at least 0 | 109.3 | 109.5 | 71.7 or more | `div`, transistor |
| Least bandwidth (MHz) | at least 2 | 2.751 | 2.903 | 2.539 | `model`, model from block runs, the logic's codes for 320 channels and 85 switches of mode |
| Greatest bandwidth (MHz) | at most 4 | 3.717 | 3.879 | 3.482 | `model`, as above |
| Peaking (dB) | at most 1.5 | 0.848 | 0.685 | 1.140 | `model`, as above |
| Integer jitter, 10 kHz to 100 MHz (ps) | at most 5 | 1.351 | 1.729 | 1.123 | `model`, estimate from simulated noise |
| Fractional jitter (ps), stretch | at most 12 | 2.639 | 2.780 | 2.622 | `model`, estimate from simulated noise with the offset's, 315 channels |
| Fractional spur, F = 1 to 63 (dBc) | at most -35 | -44.18 | -36.14 | -42.76 | `model`, the charge law measured with `frac` high and the RTL's sequence |
| Lock from reset (us) | at most 10 | 7.932 | 7.508 | 7.720 | `model`, the RTL around the time-domain loop model |
| Model against transistors, frequency step (%) | at most 20 | 3.11 | 4.43 | 1.72 | `step`, settling run against the phase-domain model |
| Preset error at release (mV) | at most 5 | 0.00 | 0.01 | 0.00 | `loop`, settling run |
| 6.0 GHz settling (ns) | at most 2000 | 737.4 | 336.8 | 916.0 | `loop`, settling run |
| 5.3125 GHz settling (ns) | at most 2000 | 379.7 | | | `fractional`, settling run from 0.5 ns off the offset's lock point |
| Ten cycles at 6.0 GHz, errors | 0 | 0 | 0 | 0 | `cycles`, transistor, modulator in `d_cosim` |
| Ten cycles at 5.3125 GHz, errors | 0 | 0 | | | `cycles`, transistor, modulator in `d_cosim` |
| Reference spur at 6.0 GHz (dBc) | at most -35 | -87.4 | -101.2 | -97.5 | `cycles`, control ripple of the locked transistor run |
| Power at 6.99 GHz (mW) | at most 12 | 2.27 | | | `power`, transistor, every period's count checked |
| Logic bench, failed checks | 0 | 0 | | | `logic`, the RTL in Verilator around the time-domain loop model (model) |
| Unknown outputs after reset | 0 | 0 | | | `logic`, Icarus reset test of the RTL |

Every measured row of the table met its limit in that run. Lock time runs from the enable
to the end of the last 64-cycle (256 ns) window whose mean output frequency lies more than
0.5 MHz from the channel.

The settling runs use a behavioural ring and divider chain fitted at the corner to the
band in use and to the transistor dividers, with the PFD, pump, filter, bias and preset DAC
as transistors. Every closed-loop bench takes its band, pump code and preset code from the
logic: `demtic_logic` runs in Verilator around the time-domain loop model built from the
curves and DAC levels that the bench measures at its corner, and the bench drives the codes
that the RTL chose. The settling runs start with the preset DAC at the trim's last code,
change it to the preset code and enable the pump, and release the loop after the
sequencer's wait of 152 ns (the 8-bit DAC's worst 32-code, 50 mV settling at the slow
corner, 119.6 ns, with 25 % margin; `python3 -m benches.vset_check slow`). Each settling
run prints the preset's distance from the lock voltage on the band's curve
(`preset_gap_mv`). A run ends early once its phase monitor has held within the 20 ps bound
for 400 ns. The monitor reads the ring model's phase, so before the run a short run of the
ring model, the drivers and the PFD at the corner measures its offset from the edges
(+5.27 to +5.43 ps in the whole run of 811e270), the monitor is moved by that offset, and
the bound is 20 ps less that run's spread and 0.5 ps. The ten-cycle runs start from a
settled state with the ring set apart, discard the counter's first period and check every
count and the sign of the control's movement against a run with no phase error.

The model rows come from the `model` bench, which measures every band's tuning curve, the
DAC, the filter by an AC run, the PFD's reset pulse and `near` window, the pump's current
by code and its noise, and the ring's phase noise from its impulse sensitivity and device
noise, all at the corner. The logic's RTL then calibrates every channel of the
specification (I = 0 to 4, F = 0 to 63) around the time-domain loop model built from those
curves, and each row takes the band, pump code and preset code that the logic chose. KVCO
is measured over 10 mV on each side of every channel's lock voltage, on a 10 mV grid of
ring runs over each band in use. Every tuning run starts its band with the ring
stages and the bank's switch drains held at their running levels, holds its first level
for 3 ns, and reads each level over an even count of ring periods (the divider loads
alternate periods) after 2 periods of settle, at a step of at most 1.5 ps: 4 periods on
the 10 mV grids and the step bench's KVCO runs, 2 on the sweeps of the whole bank, whose
levels lie 50 mV apart. Read over 2 periods, a grid's slope between check levels moved by
1.51 % with the settle doubled (model bench at slow, band 25), against 0.26 % over 4. The vco bench runs its lowest and highest bands again at three
levels with every settle doubled and with the step halved, and the model bench does the
same on the grid of the lock voltages. A level that moves by over 0.05 % or a slope by
over 2 % fails the bench. In the whole run of d78909f no checked level of any bench moved
by more than 0.037 % and no slope by more than 1.12 %, and the law's channel read the same
KVCO on its two ring grids within 0.35 %. A locked integer loop holds its phase error within a few
picoseconds of the zero of the pump's charge against phase error, where the short pulses
deliver more charge a picosecond than the DC current. Each integer channel therefore
takes its loop gain from a charge law of its own, run at its pump code with the output
held at its lock voltage from -10 to +15 ps in 5 ps steps, with time marks every 2.5 ps
and again every 1.25 ps (halved once more where the slope moves by 0.5 % or more). A law
deck's charge moves only within a few hundred picoseconds of a clock edge, so each deck
carries a source of zero volts, read by nothing, whose PWL corners lie one mark spacing
apart from 10 ps before each clock source edge to 300 ps after a rising edge and 100 ps
after a falling one. ngspice lands a time point on every corner and cuts its step after
each, so the points there come at most about half a spacing apart (1.31 ps at 2.5 ps in a
near-law deck at typical, code 7, run by hand),
and the maximum step is 20 spacings elsewhere; the half-step run halves both. Before, a
1 ps maximum step through the whole of every 4 ns cycle cost three to four times the CPU. The gain is the
least-squares slope of the points within 10 ps of that law's zero. The fractional channels
take their gain and the fractional spur from a law with `frac` high at the pump code and
lock voltage of I = 1, F = 40, measured over 0.5 ns either side of the point where the
offset's charge balances the up pulse's (estimated from the DC currents and taken to the
law's 20 ps grid, +520 ps at every corner), with 5 ps time marks whose check points are
rerun at 2.5 ps. In the whole run of d78909f no integer slope moved by more than 0.41 % and no figure
of the fractional law by more than 0.242 % at the half spacing, so no law was run again. The
phase-domain model (`model/pll.py`) gives bandwidth, peaking, jitter and spur, and
jitter and phase noise are estimates from simulated noise sensitivities and device noise.
Lock from reset runs the logic's RTL around the time-domain loop model for five integer and
four fractional channels, with the corner's own reset pulse and `near` window.

A write that changes the mode while enabled starts the search and trim again. The bandwidth
and peaking rows therefore also hold the loops entered by a switch of mode without a
restart: the calibration runs of F = 8, 16, 24, 32, 40, 48, 56 and 63 of each I, once
locked, switch to integer mode and back, and fractional mode at F = 0 switches to integer
mode, 85 switches at each corner. The other fractional channels' switches are not run
(`signoff/pending`), because each switch runs the whole sequence again.
Each leg runs until STATUS reads locked with the last 64 cycles' mean frequency within
0.5 MHz of the new channel, and the codes held then give the entry's lock voltage and KVCO
on the same ring grids. A fractional entry takes the fractional law's gain at its code. An
integer entry at the lock voltage of the channel started in integer mode takes that
channel's law scaled by the DC currents of the two codes, and integer entries of another
lock voltage run their own laws at the least and greatest code of that voltage, which bound
the codes between. A switch that does not settle locked inside the control window fails
the bench. In the whole run of d78909f all 85 switches settled locked in the window at
every corner, and the model rows of the table include them. The greatest bandwidth at
slow, 3.879 MHz, is that of I 3 integer entered from F 0 (band 28, pump code 8, lock
voltage 0.3283 V).

The plots below were written by the benches: the tuning curves at typical (`vco`, whole run
of d78909f), the phase noise by source at the worst integer channel at typical (`model`,
an estimate, whole run of d78909f), and
the control voltage (top) and phase error (bottom, dotted lines at 0 and +-20 ps) of the
6.0 GHz run at slow (`loop`). The settling plot is the `loop` bench's own PNG from an
earlier `signoff sim signoff/demtic.toml loop --corner slow` on unsettled curves, a settling run with the behavioural
ring and dividers and the PFD, pump, filter, bias and DAC as transistors. Its time axis
counts from the release, and its title names the channel, corner and kind of run.

![Tuning curves at typical](doc/vco_tuning.png)
![Phase noise by source at typical](doc/phase_noise.png)
![6.0 GHz settling run at slow](doc/loop_lock_slow.png)

The `fast` divider top is a lower bound, because the bench's 20 ps source edges reach no
higher. The modulator's Verilator bench passes for every F from 0 to 63 (`make -C rtl
test`, the RTL).

## 2. Blocks

Each leaf block is one hand-written SPICE subcircuit in `blocks/`, with the reason for each
size beside the device. The top `demtic` is an xschem schematic drawn with wires between
the block symbols, exported by `make netlists`. The table gives each block's transistor
count against the plan's budget.

| Block | Function | Transistors | Budget |
|-------|----------|-------------|--------|
| `bias` | beta multiplier, supply-proportional pump reference | 24 | 25 |
| `vset` | 8-bit preset DAC, two-way buffer | 24 | 44 |
| `cp` | pump, replica amplifier, 5-bit trim, fractional-mode offset | 139 | 140 |
| `lpf` | R1 C1 parallel C2, R3 C3, preset switches | 6 | 6 |
| `vco` | three-stage ring, 32-band bank | 60 | 60 |
| `buf` | tapered inverter chain | 8 | 8 |
| `div2` | TSPC divide-by-2 | 13 | 13 |
| `presc` | TSPC 2/3/4 prescaler | 40 | 40 |
| `pcount` | four-cycle counter, modulus select, retiming | 107 | 110 |
| `pfd` | TSPC PFD, reset delay, near flag with a fractional-mode window | 62 | 64 |

The settling deck holds 255 of these (PFD, pump, filter, bias and DAC) and 23 bench
inverters (one for each of the 18 logic inputs, two each for the reference and feedback
clocks, and a load on `near`), 301 transistors in all. The whole loop holds 483.

## 3. Open rows

The model rows take the band, pump and preset codes that the logic's own calibration
picks for every channel, KVCO over 10 mV on each side of the lock voltage, and the pump's
charge laws at a converged step. The figures in this section come from the whole sign-off
run of d78909f unless they name another run. The trim takes the ring's local gain from two
512-cycle counts 32 codes (50 mV) apart, centred on the predicted lock code. It holds
ICP KVCO / N at 2.5 uA GHz/V in integer mode and 2.875 uA GHz/V in fractional mode,
because an integer channel's gain is the charge law's slope within 10 ps of its zero,
1.10 to 1.21 times the DC current, against 0.94 to 0.99 times in fractional mode. The
greatest bandwidth is 3.717, 3.879 and 3.482 MHz at typical, slow and fast (`model`
bench, limit 4 MHz), at I = 4 integer, at I = 3 integer entered from F = 0, and at I = 4,
F = 61. On a steep band the
pair is centred by the secant between the first count and the band's count at code 128,
because the nominal gain of the first prediction overshoots there by about twice.
The bench prints the trim's gain against KVCO for every channel. Its mean ratio is 0.986,
0.997 and 0.983, with 99.7, 99.7 and 94.7 % of the 320 channels within 10 %, and the worst
is 0.897, 1.104 and 0.833. The pump codes in use run 4 to 18, 5 to 25 and 2 to 16, at
least two codes inside both ends of the range. The lock from reset is 7.51 to 7.93 us with
the pair's 2 us counts, inside the 10 us limit. The worst fractional spur at slow is
-36.14 dBc, 1.1 dB inside its limit.

In fractional mode the pump sinks an eighth of its selected units (12.87, 12.78 and
12.97 % at typical, slow and fast) for the whole cycle, so the loop locks with `fb` about
0.52 ns late and the modulator's swing stays on the up side of the charge law. That law,
measured with `frac` high around its zero at 505.7 to 529.3 ps, departs from a straight
line by 0.16 to 0.31 % of its span over +-450 ps (whole run of 7904ba5), and the worst
fractional spur is -44.18, -36.14 and -42.76 dBc (whole run of d78909f). The offset's pulse train puts a reference tone of about
-60.3, -66.5 and -51.7 dBc on the output in fractional mode (whole run of 7904ba5) (a model estimate from the
filter's AC run and the pump current). The datasheet (section 6) gives the offset's
figures.

The pump stays biased while disabled, and `en` gates each unit's switch through a NAND
gate. Its replica stands 0.19, 2.71 and 0.56 mV off the output 152 ns after the enable
(`cp` bench, schematic transistor runs), against a goal of 5 mV, but with `en` low and
code 31 it still leaks 72.3 nA at slow (through the off unit switches at 105 C) against a
goal of 50 nA.

The settling runs (behavioural ring, the rest as transistors) hold within 20 ps in 336.8
to 916.0 ns at 6.0 GHz and are set by the run's 0.5 ns start error, whose charge on C1
leaves the error overshooting before it decays over about 0.55 us. The 5.3125 GHz run
starts 0.5 ns from the lock point that the offset sets and is judged from the mean error
of its last 100 cycles, and held in 379.7 ns at typical (whole run of d78909f; 800.0 ns in
that of 5f2fc03, with the tuning curves read over 8 periods and the charge laws at a
uniform step). The settling deck costs 0.86 s (typical) to 1.2 s (fast, 15 ps step) of CPU a
nanosecond alone, and more with every core busy.

The step bench compares a 20 MHz ring frequency step on the locked 6.0 GHz settling deck
with the phase-domain model, built from the bench's own AC run of the filter, charge-law
slope at the lock voltage and KVCO. On the settled curves it reads 3.11, 4.43 and 1.72 %
at typical, slow and fast (whole run of d78909f), where it read 17.23 % at typical on the unsettled ones. The
behavioural ring of the settling runs is still fitted on 50 mV segments of the curve.

The ring-noise run checks the bias point of each of its noise analyses. At the 6.0 GHz
lock voltage of typical and slow that check still fails in one sample, so the model bench
takes the ring 1 mV away and says so. The flow is not built. `signoff/pending` lists each
open row and part with its run and log line, and the sign-off run prints them.
`doc/failures.rst` and `doc/attempts/` record what was tried.

## 4. Sign-off

The project needs the sign-off command `signoff` (installed on the machine, not part of
this repository). `signoff run signoff/demtic.toml` runs every bench at the typical,
slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run ends
`SIGNOFF OPEN`, which is not a sign-off.

## 5. Use

The table lists the make targets and the command for one bench.

| Command | What it does |
|---------|--------------|
| `make` | exports the top netlist, builds the modulator and runs the 6.0 GHz loop at the typical corner, printing its figures |
| `make test` | the CI test command: pytest, then `signoff run signoff/demtic.toml` whole |
| `make netlists` | exports the top schematic `blocks/demtic.sch` to `blocks/demtic.spice` |
| `make rtl` | lints the modulator and the logic, builds the modulator's Verilator bench, sequence tool and `d_cosim` library |
| `make -C rtl reset-test` | the Icarus reset test of the logic, printing `unknown_outputs` |
| `make tuning-cases` | reruns the vco bench at typical and slow and writes the logic bench's tuning cases |
| `signoff sim signoff/demtic.toml BENCH --corner typical` | runs one bench at one corner while designing |

`.ci/run` installs what the tests use (Debian's `make`, `g++`, `patch`; numpy, scipy,
matplotlib, pytest and cocotb from PyPI in a venv under `build/`) and runs `make test`. It needs
ngspice 45, xschem, Verilator, Icarus, `signoff` and the ASAP7 kit under `$PDK_ROOT`,
which the machine provides.

## 6. Repository

The table gives the folders of the repository.

| Folder | Contents |
|--------|----------|
| `blocks/` | the hand-written leaf subcircuits, their xschem symbols, the top schematic and its export |
| `rtl/` | the logic (`demtic_logic`: sequencer, band search, trim, lock detector, registers), the MASH 1-1 modulator, its `d_cosim` wrapper, Verilator bench and the Icarus reset test |
| `model/` | the loop's equations: the phase-domain and time-domain loop models, the trim arithmetic, the behavioural ring, the modulator and its sequence, the channel plan |
| `sim/` | the ngspice runner, the core pool that every simulator run takes a core from, and the measurement of block runs: tuning, DAC, pump, charge law, the model's block runs, the ring's phase noise, dividers, counting, detector and bias |
| `benches/` | sign-off benches (`vco`, `cp`, `detector`, `div`, `model`, `loop`, `fractional`, `step`, `cycles`, `power`, `logic`), the logic's calibration for the closed-loop benches and development checks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, the cocotb cases of the logic bench in `tests/logic/`, inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, attempts at missed rows |

## 7. Bench time

signoff starts up to one bench command a core (eight here), in the order of the
specification's rows, not of the list in `signoff/demtic.toml`, and plants the faults
after the rows, side by side. Each fault's own sign-off run gets an equal share of the
eight bench slots, two, so the filter fault runs the model bench at typical and slow side
by side and then at fast. Several benches run two to eight simulator processes of their
own side by side. The project holds the total to the cores: every ngspice run and every
Verilator run of the logic first takes one of eight lock files in the temporary folder
(`sim/cores.py`), shared by every bench and by the copies that the planted faults make,
and waits while all eight are held. The loop and fractional benches, whose settling runs
each hold one core for most of their limit, and the detector bench look for a free core
every 20 ms against 0.5 s for the others.

The last whole run, of d78909f (`.ci/run` on a clean clone with an empty HOME and a fresh
temporary folder, 8 cores, nothing else running), took 69.0 minutes and ended
`SIGNOFF OPEN` with exit 0: pytest 1048 passed in 79 s, signoff began 2.2 minutes in,
judged the rows 48.8 minutes later (24 of 29 met, the five flow rows open and pending), and
the planted faults took 18 minutes (1082 s, 3 of 3 caught). That is over the 60 minutes
that CI is held to and the specification's aim of 30 (`signoff/pending`, `ci_time`). The
machine's speed is not steady: the model bench at slow printed 2006 s of CPU in this run
against 3561 s in the whole run of 5bdfb1d, which took 110.3 minutes on the tree before the
sweeps of the whole bank read 2 periods a level instead of 4, and the project's CI of that
tree ran 6822 s. Read over 2 periods, a band's run of the bank sweep is a quarter shorter
(band 16 at slow, 13.70 against 17.98 ns of simulated time in the sweep decks of `signoff sim` of model), and at slow the model bench's sweep with the
block runs beside it took 803 s of CPU against 954 s over 4 periods (`signoff sim` of model
on this machine), under a tenth of that bench.

The table gives each bench's start and end, in minutes from signoff's start and taken
from its log files, and the CPU that it printed.

| Bench | Typical | Slow | Fast | CPU (s), note |
|-------|---------|------|------|---------------|
| `vco` | 0 to 8 | 0 to 8 | 0 to 8 | 446, 566 and 463 |
| `cp` | 0 to 7 | 0 to 9 | 0 to 7 | 550, 516 and 732 |
| `detector` | 0 to 1 | 0 to 1 | 1 to 3 | |
| `div` | 1 to 12 | 3 to 18 | 7 to 12 | 293, 347 and 167 |
| `model` | 7 to 35 | 8 to 35 | 8 to 36 | 1907, 2006 and 1969 |
| `loop` | 8 to 22 | 9 to 18 | 12 to 28 | 765, 520 and 992 |
| `cycles` | 12 to 28 | 18 to 31 | 18 to 34 | 1494, 754 and 876 |
| `fractional` | 22 to 37 | | | 851 |
| `step` | 28 to 44 | 28 to 44 | 31 to 49 | 811, 764 and 965 |
| `power` | 34 to 43 | | | 505 |
| `logic` | 35 to 36 | | | |
| faults | | | | from 49: logic fault 1 minute (68 failures), PFD fault's `detector` runs to 53 (1.9 ns), filter fault's `model` at typical and slow side by side to 60 (2126 and 2183 s), then fast to 67 (2012 s; peaking 2.062, 3.075 and 1.494 dB, caught at typical and slow) |

The `model` bench is still the largest part, six runs in all, about half the CPU of the
whole run. At slow on this machine alone it spends about 800 s on its 32-band tuning sweep
with the block runs beside it (the PFD's near windows 288 s of them, `sim.near_window` run
by hand), 230 s on the
logic's calibration, 430 s on the lock voltages' ring grids, 320 s on the five integer laws
and 100 s on the fractional law. The `step` benches, which signoff starts last, end last,
at 44 to 49 minutes, and the filter fault runs the `model` bench twice in turn.
