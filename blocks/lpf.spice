* ============================================================================
* lpf.spice    third-order loop filter with preset switches
* ============================================================================

.subckt lpf vdd vss in out preset presetb vset

* filter
R1    in    zero  {4.5k*rscale}     ; zero at 0.22 MHz with C1
C1    zero  vss   {160p*cscale}     ; integrating capacitor
C2    in    vss   {4p*cscale}       ; ripple capacitor, second pole near 9 MHz
R3    in    out   {10k*rscale}      ; third pole near 27 MHz with C3
C3    out   vss   {0.6p*cscale}     ; kept near C2 / 6 so it does not pull the second pole in

* preset switches
NM1   zero  preset   vset  vss  nmos_slvt nfin=4 m=60  ; about 35 Ohm at mid rail at slow, C1 follows within 7 ns
NM2   zero  presetb  vset  vdd  pmos_slvt nfin=4 m=60  ; pairs with NM1, bodies at vdd so no well forward-biases
NM3   in    preset   vset  vss  nmos_slvt nfin=4 m=2   ; about 1 kOhm into C2
NM4   in    presetb  vset  vdd  pmos_slvt nfin=4 m=2   ; pairs with NM3
NM5   out   preset   vset  vss  nmos_slvt nfin=2 m=1   ; C3 alone, least size
NM6   out   presetb  vset  vdd  pmos_slvt nfin=2 m=1   ; pairs with NM5

* wire load
C4    zero  vss   {cwire}

.ends
