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
          |  +-----+           ^ icp[4:0]| R3C3      |<-- vset (preset DAC) <-- code[5:0]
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
otherwise. Every figure comes from the whole sign-off run (`signoff run
signoff/demtic.toml`) of this revision, and `signoff sim signoff/demtic.toml BENCH --corner
CORNER` of each loop bench gave the same loop figures. The table gives each measured row
against the specification's limit.

| Row | Limit | Typical | Slow | Fast | Bench, kind of run |
|-----|-------|---------|------|------|--------------------|
| Lowest frequency (GHz) | at most 4.5 | 2.72 | 1.76 | 4.19 | `vco`, transistor |
| Highest frequency (GHz) | at least 6.99 | 9.86 | 7.34 | 12.73 | `vco`, transistor |
| Band overlap (%) | at least 15 | 53.0 | 33.9 | 64.5 | `vco`, transistor |
| Ring top, band 31 at vdd (GHz) | (for the dividers) | 10.00 | 7.44 | 12.89 | `vco`, transistor |
| Pump mismatch, \|mean\| + 3 sigma (%) | at most 3 | 1.76 | 1.54 | 2.22 | `cp`, 30 mismatch seeds, transistor |
| Gain near zero phase error (%) | at least 80 | 116.0 | 114.3 | 118.5 | `cp`, transistor |
| PFD range (ns) | at least 3.5 | 3.8 | 3.8 | 3.8 | `detector`, transistor (3.8 ns is the sweep's end) |
| Divider top (GHz) | at least 7.69 | 20.95 | 15.61 | 22.14 or more | `div`, transistor |
| Divider headroom (%) | at least 0 | 109.3 | 109.5 | 71.7 or more | `div`, transistor |
| Preset error at release (mV) | at most 5 | none | 0.01 | 0.00 | `loop`, settling run |
| 6.0 GHz settling (ns) | at most 2000 | none | 722.5 | 293.0 | `loop`, settling run |
| 5.3125 GHz settling (ns) | at most 2000 | 518.4 | | | `fractional`, settling run |
| Ten cycles at 6.0 GHz, errors | 0 | 0 | 0 | 0 | `cycles`, transistor, modulator in `d_cosim` |
| Ten cycles at 5.3125 GHz, errors | 0 | 0 | | | `cycles`, transistor, modulator in `d_cosim` |
| Reference spur at 6.0 GHz (dBc) | at most -35 | -82.5 | -95.0 | -83.7 | `cycles`, control ripple of the locked transistor run |
| Power at 6.99 GHz (mW) | at most 12 | 2.307 | | | `power`, transistor, every period's count checked |
| Logic bench, failed checks | 0 | 3 | | | `logic`, the RTL in Verilator around the time-domain loop model (model) |
| Unknown outputs after reset | 0 | 0 | | | `logic`, Icarus reset test of the RTL |

The settling runs use a behavioural ring and divider chain fitted at the corner to the
band in use and to the transistor dividers, with the PFD, pump, filter, bias and preset DAC
as transistors. They start with the preset DAC at the trim's last code, change it to the
preset code and enable the pump, and release the loop after the sequencer's wait of 152 ns
(the DAC's worst 8-code settling at the slow corner, 119.5 ns, with 25 % margin). At
typical the 6.0 GHz run holds a steady phase error just over the 20 ps bound and gives no
figure (section 3). An earlier whole sign-off run of the same benches, with more of them
side by side at the time, stopped the slow run at its 30-minute limit 1.557 us into its
1.61 us. The ten-cycle runs start from a settled state with the ring set apart,
discard the counter's first period and check every count and the sign of the control's
movement against a run with no phase error. With `fb` 297 ps late at typical the control
rose 6.5 mV against that run, and with `fb` 546 ps early in the fractional run it fell
12.6 mV.

The plots below were written by the benches: the tuning curves at typical (`vco`), and
the control voltage (top) and phase error (bottom, dotted lines at 0 and +-20 ps) of the
5.3125 GHz settling run at typical (`fractional`, 64-cycle mean in green) and of the
6.0 GHz run at slow (`loop`). The settling plots carry no axis labels; each bench's log
gives their scales.

![Tuning curves at typical](doc/vco_tuning.png)
![5.3125 GHz settling run at typical](doc/fractional_lock.png)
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
| `vset` | 6-bit preset DAC, two-way buffer | 20 | 40 |
| `cp` | pump, replica amplifier, 5-bit trim | 106 | 130 |
| `lpf` | R1 C1 parallel C2, R3 C3, preset switches | 6 | 6 |
| `vco` | three-stage ring, 32-band bank | 60 | 60 |
| `buf` | tapered inverter chain | 8 | 8 |
| `div2` | TSPC divide-by-2 | 13 | 13 |
| `presc` | TSPC 2/3/4 prescaler | 40 | 40 |
| `pcount` | four-cycle counter, modulus select, retiming | 107 | 110 |
| `pfd` | TSPC PFD, reset delay, near flag | 58 | 60 |

The settling deck holds 214 of these (PFD, pump, filter, bias and DAC) and 20 bench
inverters (one for each of the 15 logic inputs, two each for the reference and feedback
clocks, and a load on `near`), 254 transistors in all. The whole loop holds 442.

## 3. Open rows

At typical the 6.0 GHz settling run holds a steady phase error of about 24 ps on its phase
monitor from 500 ns on, just over the 20 ps bound, so it runs its whole 2.4 us and passes
the bench's 30-minute limit. The PFD and pump with the filter give no net charge only with
`fb` 26.5 ps late at the run's pump code (hand runs at typical), and the source of that
charge is not found. The slow `loop` bench, 20 minutes of CPU, settled in 722.5 ns in the
last whole sign-off run but passed its 30-minute limit in an earlier one, with more benches
beside it. The
logic bench misses three checks: its band search takes 142 reference cycles against the
75 of the plan, and the trim lands 3 and 2 pump codes from the model's own choice at
typical and slow, because the logic measures the ring's gain as the chord between its two
trim codes. The model bench, the step comparison and the flow are not built, and the loop
benches still take their codes from the trim of the measured curves rather than from the
RTL. `signoff/pending` lists each open row and part with its run and log line, and the
sign-off run prints them. `doc/failures.rst` and `doc/attempts/` record what was tried.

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
| `model/` | measurement code, tuning, trim, DAC and pump measurements, run timing, ngspice runner, the behavioural ring and the time-domain loop model of the logic bench |
| `benches/` | sign-off benches (`vco`, `cp`, `detector`, `div`, `loop`, `fractional`, `cycles`, `power`, `logic`) and development checks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, the cocotb cases of the logic bench in `tests/logic/`, inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, attempts at missed rows |

## 7. Bench time

The table gives the wall time of each bench at each corner in the whole sign-off run of
this revision on an 8-core machine (CI on a clean clone with an empty HOME, 44 minutes in
all, pytest 597 passed, `SIGNOFF OPEN`), with the benches running side by side. Most
benches run one ngspice thread at a time. `vco` runs two side by side, and `cycles` runs
both runs of a channel, and at typical both channels, side by side, so its wall time is
well under its CPU time (printed in the last column where the bench prints it).

| Bench | Typical | Slow | Fast | CPU, note |
|-------|---------|------|------|-----------|
| `vco` | 3.7 min | 4.0 min | 3.7 min | 312, 355 and 321 s; 32 bands at seven control levels, band 31 also at vdd |
| `cp` | 9.4 min | 8.8 min | 12.7 min | 30 mismatch seeds at three codes, then the charge against phase error |
| `detector` | 3.1 min | 2.8 min | 3.0 min | 18 to 24 phase points; the planted faults took 2.5 min in all |
| `div` | 9.1 min | 12.4 min | 5.9 min | every k at each input rate, and the ring itself at its top |
| `loop` | 30 min | 25.3 min | 22.1 min | typical passed the limit (section 3); 1214 and 1017 s of CPU at slow and fast |
| `fractional` | 24.4 min | | | 1183 s of CPU, 320 cycles after release |
| `cycles` | 16.7 min | 16.8 min | 16.7 min | 38.9, 19.1 and 19.3 min of CPU |
| `power` | 14.0 min | | | 10.2 min of CPU |
| `logic` | 0.7 min | | | 40 s of CPU, most of it the Verilator build |

`cycles` runs up to four ngspice processes beside the other benches. In an earlier whole
run of the same benches, 52 minutes long, `fractional` took 28.7 minutes and the slow
`loop` bench passed its limit.
