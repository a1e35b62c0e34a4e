* ============================================================================
* vset.spice    6-bit preset DAC with two-way buffer
* ============================================================================

.subckt vset vdd vss code5 code4 code3 code2 code1 code0 iref_dac out

* bit drivers
NM1   bit5b  code5  vdd  vdd  pmos_lvt nfin=4 m=2  ; about 0.6% of its 224k leg at slow
NM2   bit5b  code5  vss  vss  nmos_lvt nfin=4 m=2  ; pairs with NM1
NM3   bit4b  code4  vdd  vdd  pmos_lvt nfin=4 m=1  ; the same share of a 448k leg
NM4   bit4b  code4  vss  vss  nmos_lvt nfin=4 m=1  ; pairs with NM3
NM5   bit3b  code3  vdd  vdd  pmos_lvt nfin=2 m=1  ; the same share of an 896k leg
NM6   bit3b  code3  vss  vss  nmos_lvt nfin=2 m=1  ; pairs with NM5
NM7   bit2b  code2  vdd  vdd  pmos_lvt nfin=2 m=1  ; least size, under 0.3% of the longer legs
NM8   bit2b  code2  vss  vss  nmos_lvt nfin=2 m=1  ; pairs with NM7
NM9   bit1b  code1  vdd  vdd  pmos_lvt nfin=2 m=1  ; least size
NM10  bit1b  code1  vss  vss  nmos_lvt nfin=2 m=1  ; pairs with NM9
NM11  bit0b  code0  vdd  vdd  pmos_lvt nfin=2 m=1  ; least size
NM12  bit0b  code0  vss  vss  nmos_lvt nfin=2 m=1  ; pairs with NM11

* Inverted bits drive binary-weighted legs into a virtual ground, so the
* inverting buffer gives a level that rises with the code. The output is
* ratiometric: 24 + code steps of vdd / 112.
R1    bit5b  sum    {224k*rscale}   ; 32 units
R2    bit4b  sum    {448k*rscale}   ; 16 units
R3    bit3b  sum    {896k*rscale}   ; 8 units
R4    bit2b  sum    {1792k*rscale}  ; 4 units
R5    bit1b  sum    {3584k*rscale}  ; 2 units
R6    bit0b  sum    {7168k*rscale}  ; 1 unit
R7    out    sum    {64k*rscale}    ; vdd / 112 a code
R8    sum    vss    {168k*rscale}   ; moves code 0 to 24 / 112 of vdd with the reference at 0.4 vdd
Cf    out    sum    {10f*cscale}    ; cancels the summing node pole, 53 degrees unloaded at fast

* reference
R9    vdd    ref    {300k*rscale}   ; 0.4 vdd keeps the input tail out of triode at slow
R10   ref    vss    {200k*rscale}

* bias
NM13  iref_dac  iref_dac  vdd  vdd  pmos_lvt nfin=4 m=1  ; receives 10 uA from bias
NM14  tail      iref_dac  vdd  vdd  pmos_lvt nfin=4 m=2  ; 20 uA tail

* input pair and mirror
NM15  mirror  sum     tail  vdd  pmos_slvt nfin=4 m=2  ; near weak inversion, gate at 0.4 vdd
NM16  drive   ref     tail  vdd  pmos_slvt nfin=4 m=2  ; pairs with NM15
NM17  mirror  mirror  vss   vss  nmos_slvt nfin=4 m=1  ; low threshold leaves the pair 0.2 V of drain headroom
NM18  drive   mirror  vss   vss  nmos_slvt nfin=4 m=1  ; pairs with NM17

* output
NM19  out  drive     vss  vss  nmos_slvt nfin=4 m=15  ; mirror density at 150 uA, no systematic offset
NM20  out  iref_dac  vdd  vdd  pmos_lvt  nfin=4 m=15  ; 150 uA pull-up, the slew limit upward
Co    out    vss    {10p*cscale}    ; dominant pole with the preset switches open

* wire load
C1    bit5b   vss  {cwire}
C2    bit4b   vss  {cwire}
C3    bit3b   vss  {cwire}
C4    bit2b   vss  {cwire}
C5    bit1b   vss  {cwire}
C6    bit0b   vss  {cwire}
C7    sum     vss  {cwire}
C8    ref     vss  {cwire}
C9    tail    vss  {cwire}
C10   mirror  vss  {cwire}
C11   drive   vss  {cwire}

.ends
