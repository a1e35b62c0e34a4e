* ============================================================================
* bias.spice    beta multiplier and supply-proportional pump reference
* ============================================================================
.subckt bias vdd vss iref_cp iref_dac

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
NM1  core_n   core_n   core_n1  vss nmos_lvt nfin=8 m=1   ; core diode, weak inversion at 10 uA
NM2  core_n1  core_n   vss      vss nmos_lvt nfin=8 m=1   ; core diode
NM3  core_p   core_n   core_p1  vss nmos_lvt nfin=64 m=1  ; eight times the diode sets the current
NM4  core_p1  core_n   core_rs  vss nmos_lvt nfin=64 m=1  ; eight times the diode
R1   core_rs  vss      {8k*rscale}                        ; about 10 uA at typical
R5   vdd      core_n   {5meg*rscale}                      ; 80 nA bleed, leaves no zero-current state
NM5  core_p   core_p   core_p2  vdd pmos_lvt nfin=8 m=1   ; mirror diode, stacked against DIBL
NM6  core_p2  core_p   vdd      vdd pmos_lvt nfin=8 m=1   ; mirror diode
NM7  core_n   core_p   core_n2  vdd pmos_lvt nfin=8 m=1   ; mirror
NM8  core_n2  core_p   vdd      vdd pmos_lvt nfin=8 m=1   ; mirror

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* start is pulled up by four weak devices in series and held low by NM13 once
* the core runs; while it is high NM14 kicks current into the core diode.
NM9  start    vss      start1   vdd pmos_rvt nfin=1 m=1   ; weak pull-up, a few uA
NM10 start1   vss      start2   vdd pmos_rvt nfin=1 m=1   ; weak pull-up
NM11 start2   vss      start3   vdd pmos_rvt nfin=1 m=1   ; weak pull-up
NM12 start3   vss      vdd      vdd pmos_rvt nfin=1 m=1   ; weak pull-up
NM13 start    core_n   vss      vss nmos_lvt nfin=4 m=8   ; outruns the pull-up once the core runs
NM14 core_p   start    core_n   vss nmos_lvt nfin=2 m=1   ; kick

* ----------------------------------------------------------------------------
* DAC reference
* ----------------------------------------------------------------------------
NM15 iref_dac core_n   dac1     vss nmos_lvt nfin=8 m=1   ; copies the core diode, 10 uA sink
NM16 dac1     core_n   vss      vss nmos_lvt nfin=8 m=1   ; copies the core diode

* ----------------------------------------------------------------------------
* Pump reference
* ----------------------------------------------------------------------------
* (3/7) vdd across R4, a resistor of the loop filter's kind, so ICP R1 tracks
* neither the resistor corner nor temperature.
R2   vdd      cp_ref   {160k*rscale}                      ; 3/7 of the supply
R3   cp_ref   vss      {120k*rscale}                      ; 3/7 of the supply
NM17 cp_tail  core_n   vss      vss nmos_lvt nfin=4 m=1   ; amplifier tail, about 10 uA
NM18 cp_load  cp_ref   cp_tail  vss nmos_lvt nfin=4 m=50  ; 200 fins, 0.7 mV offset sigma
NM19 cp_gate  cp_sense cp_tail  vss nmos_lvt nfin=4 m=50  ; 200 fins
NM20 cp_load  cp_load  load1    vdd pmos_lvt nfin=4 m=50  ; mirror load, 200 fins, stacked for gain
NM21 load1    cp_load  vdd      vdd pmos_lvt nfin=4 m=50  ; mirror load
NM22 cp_gate  cp_load  load2    vdd pmos_lvt nfin=4 m=50  ; mirror load, 200 fins, stacked for gain
NM23 load2    cp_load  vdd      vdd pmos_lvt nfin=4 m=50  ; mirror load
NM24 iref_cp  cp_gate  cp_sense vss nmos_rvt nfin=4 m=10  ; rvt lifts cp_gate to the load's level
R4   cp_sense vss      {30k*rscale}                       ; 10 uA at 0.3 V
C1   cp_gate  vss      {0.2p*cscale}                      ; dominant pole of the current loop

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
C2  core_n   vss {cwire}
C3  core_n1  vss {cwire}
C4  core_p   vss {cwire}
C5  core_p1  vss {cwire}
C6  core_rs  vss {cwire}
C7  core_p2  vss {cwire}
C8  core_n2  vss {cwire}
C9  start    vss {cwire}
C10 start1   vss {cwire}
C11 start2   vss {cwire}
C12 start3   vss {cwire}
C13 dac1     vss {cwire}
C14 cp_ref   vss {cwire}
C15 cp_tail  vss {cwire}
C16 cp_load  vss {cwire}
C17 cp_gate  vss {cwire}
C18 cp_sense vss {cwire}
C19 load1    vss {cwire}
C20 load2    vss {cwire}
.ends bias
