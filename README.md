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
simulation of the schematics (pre-layout, schematic transistor runs unless the row says
otherwise), made by `signoff sim` on the configuration `signoff/demtic.toml`, one bench
at one corner. The table gives each measured row against the specification's limit.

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
| Preset error at release (mV) | at most 5 | 0.00 | PRESET_SLOW | PRESET_FAST | `loop`, settling run |
| 6.0 GHz settling (ns) | at most 2000 | 494.6 | SETTLE_SLOW | SETTLE_FAST | `loop`, settling run |
| 5.3125 GHz settling (ns) | at most 2000 | FRACTIONAL | | | `fractional`, settling run |
| Ten cycles at 6.0 GHz, errors | 0 | none | none | none | `cycles`, transistor: no figure (section 4) |
| Power at 6.99 GHz (mW) | at most 12 | none | | | `power`, transistor: no figure (section 4) |

The settling runs use a behavioural ring and divider chain fitted at the corner to the
band in use and to the transistor dividers, with the PFD, pump, filter, bias and preset DAC
as transistors. They start with the preset DAC at the trim's last code, change it to the
preset code, and release the loop after the sequencer's wait of 152 ns (the DAC's worst
8-code settling at the slow corner, 119.5 ns, with 25 % margin). The plot below is the
6.0 GHz settling run at typical, written by the `loop` bench.

![6.0 GHz settling run at typical](doc/loop_lock.png)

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

The settling deck holds 214 of these (PFD, pump, filter, bias and DAC) plus one inverter
for each of the 15 logic inputs and the reference and feedback drivers. The whole loop
holds 442.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine, not part of
this repository). `signoff run signoff/demtic.toml` runs every bench at the typical,
slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run ends
`SIGNOFF OPEN`, which is not a sign-off.

## Use

| Command | What it does |
|---------|--------------|
| `make` | exports the netlists, builds the modulator and runs the 6.0 GHz loop at the typical corner, printing its figures |
| `make test` | the CI test command: pytest, then `signoff run signoff/demtic.toml` whole |
| `make netlists` | exports every `blocks/*.sch` to its SPICE subcircuit |
| `make rtl` | lints the modulator, builds its Verilator bench, sequence tool and `d_cosim` library |
| `signoff sim signoff/demtic.toml BENCH --corner typical` | runs one bench at one corner while designing |

`.ci/run` installs what the tests use (Debian's `make`, `g++`, `patch`; numpy, scipy,
matplotlib and pytest from PyPI in a venv under `build/`) and runs `make test`. It needs
ngspice 45, xschem, Verilator, Icarus, `signoff` and the ASAP7 kit under `$PDK_ROOT`,
which the machine provides.

## Layout of the repository

| Folder | Contents |
|--------|----------|
| `blocks/` | xschem schematics, symbols and exported subcircuits of the ten blocks and the top `demtic`; the `*_sch.py` scripts generate the schematics |
| `rtl/` | the MASH 1-1 modulator, its `d_cosim` wrapper and Verilator bench |
| `model/` | measurement code, tuning and trim, ngspice runner and the behavioural ring |
| `benches/` | sign-off benches (`vco`, `loop`, `cycles`, `power`) and development checks |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest, with inputs in `tests/cases/` |
| `doc/` | datasheet, design review table, design failures, attempts at missed rows |

## Bench CPU time

The table below gives the time of each bench a corner, one ngspice thread each, from the
sign-off run of this revision's predecessor on an 8-core machine shared by other runs.
The `vco` times are CPU seconds from `signoff sim`, the others wall time.

| Bench | Typical | Slow | Fast | Note |
|-------|---------|------|------|------|
| `vco` | 133 s | 151 s | 210 s | 32 bands, seven control points each |
| `loop` | 11 min | 11 min | 11 min | wall time to the solver failure of the first pacer; the revised pacer costs about 32 s a reference cycle (deck runs at typical), so 600 cycles exceed the 30-minute run limit |
| `cycles` | 11 min | over 27 min | 11 min | wall time; fails at the closed run's operating point |
| `power` | 12 min | | | wall time; fails at the operating point |

