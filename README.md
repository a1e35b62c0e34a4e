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

## Results

Each figure below names the run that made it and its kind. Every run is an ngspice
simulation of the schematics (pre-layout), started by `signoff sim` or `signoff run`
on the configuration `signoff/demtic.toml`. The table introduces the measured
figures and the misses.

| Row | Limit | Typical | Slow | Fast | Run, kind |
|-----|-------|---------|------|------|-----------|
| Lowest frequency (GHz) | at most 4.5 | 2.72 | 1.76 | 4.19 | `vco` bench, schematic transistor run |
| Highest frequency (GHz) | at least 6.99 | 9.86 | 7.33 | 12.71 | `vco` bench, schematic transistor run |
| Band overlap (%) | at least 15 | 53.5 | 33.8 | 63.5 | `vco` bench, schematic transistor run |
| Ring top, band 31 at vdd (GHz) | (for the dividers) | 9.99 | 7.45 | 12.88 | `vco` bench, schematic transistor run |
| 6.0 GHz settling (ns) | at most 2000 | none | none | none | `loop` bench, settling run with a fitted behavioural ring and dividers: no figure yet (see below) |
| 6.0 GHz ten cycles, errors | 0 | none | none | none | `cycles` bench, all-transistor run: fails at its operating point |
| 6.99 GHz power (mW) | at most 12 | none | | | `power` bench, all-transistor run: fails at its operating point |

The modulator's Verilator bench passes for every F from 0 to 63 (`make -C rtl test`, the
RTL). The bias and preset DAC were run by hand with `benches/bias_check.py` and
`benches/vset_check.py` at the three corners (schematic transistor runs): `iref_cp` is
10.04, 7.96 and 13.17 uA at typical, slow and fast, `iref_cp` times the resistor scale
moves by at most 0.6 % over -40 to 105 C, and the bias settles within 103 ns of a 100 ns
supply ramp from zero at every corner. The pump was run by hand with `benches/pump_check.py`
at typical (schematic transistor runs): ICP is 20.0, 45.0 and 97.4 uA at codes 0, 10 and 31,
the PFD and pump charge slope over -5 to +5 ps is 101.8 % of that over -50 to +50 ps, the
reset pulse is 42 to 45 ps, and 22 of 30 fixed-seed mismatch samples at code 10 give
|mean| + 3 sigma = 1.77 % (the other eight did not finish; one has no operating point).

The loop does not lock on transistors yet. The settling run now passes 16 reference
cycles without a solver failure at typical, but costs about 32 s of CPU a cycle, and the
preset voltage in that deck is wrong. At slow and fast it still stops with "Timestep too
small" within the first 30 ns. The all-transistor runs fail at their operating
point. `doc/failures.rst` and `doc/attempts/` record what was tried.

The rows of the specification that are not listed above are not met yet or not built;
`signoff/pending` lists each with its reason, and the sign-off run prints them.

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

