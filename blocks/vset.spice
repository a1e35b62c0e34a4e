* ============================================================================
* vset.spice    8-bit preset DAC with two-way buffer
* ============================================================================

.subckt vset vdd vss code7 code6 code5 code4 code3 code2 code1 code0 iref_dac out

* bit drivers
* Each driver's on-resistance stays the same share of its leg from bit 7 to
* bit 5 and halves for every bit below, so no major transition loses a code.
NM1   bit7b  code7  vdd  vdd  pmos_lvt nfin=4 m=2  ; about 0.6% of its 224k leg at slow
NM2   bit7b  code7  vss  vss  nmos_lvt nfin=4 m=2  ; pairs with NM1
NM3   bit6b  code6  vdd  vdd  pmos_lvt nfin=4 m=1  ; the same share of a 448k leg
NM4   bit6b  code6  vss  vss  nmos_lvt nfin=4 m=1  ; pairs with NM3
NM5   bit5b  code5  vdd  vdd  pmos_lvt nfin=2 m=1  ; the same share of an 896k leg
NM6   bit5b  code5  vss  vss  nmos_lvt nfin=2 m=1  ; pairs with NM5
NM7   bit4b  code4  vdd  vdd  pmos_lvt nfin=2 m=1  ; least size, about 0.3% of its 1792k leg
NM8   bit4b  code4  vss  vss  nmos_lvt nfin=2 m=1  ; pairs with NM7
NM9   bit3b  code3  vdd  vdd  pmos_lvt nfin=2 m=1  ; least size
NM10  bit3b  code3  vss  vss  nmos_lvt nfin=2 m=1  ; pairs with NM9
NM11  bit2b  code2  vdd  vdd  pmos_lvt nfin=2 m=1  ; least size
NM12  bit2b  code2  vss  vss  nmos_lvt nfin=2 m=1  ; pairs with NM11
NM13  bit1b  code1  vdd  vdd  pmos_lvt nfin=2 m=1  ; least size
NM14  bit1b  code1  vss  vss  nmos_lvt nfin=2 m=1  ; pairs with NM13
NM15  bit0b  code0  vdd  vdd  pmos_lvt nfin=2 m=1  ; least size
NM16  bit0b  code0  vss  vss  nmos_lvt nfin=2 m=1  ; pairs with NM15

* binary legs
* Inverted bits drive the legs into a virtual ground, so the inverting buffer
* gives a level that rises with the code. The output is ratiometric: 96 + code
* steps of vdd / 448.
R1    bit7b  sum    {224k*rscale}    ; 128 units
R2    bit6b  sum    {448k*rscale}    ; 64 units
R3    bit5b  sum    {896k*rscale}    ; 32 units
R4    bit4b  sum    {1792k*rscale}   ; 16 units
R5    bit3b  sum    {3584k*rscale}   ; 8 units
R6    bit2b  sum    {7168k*rscale}   ; 4 units
R7    bit1b  sum    {14336k*rscale}  ; 2 units
R8    bit0b  sum    {28672k*rscale}  ; 1 unit
R9    out    sum    {64k*rscale}     ; vdd / 448 a code
R10   sum    vss    {164.3k*rscale}  ; moves code 0 to 96 / 448 of vdd with the reference at 0.4 vdd
Cf    out    sum    {10f*cscale}     ; cancels the summing node pole, 53 degrees unloaded at fast

* reference
R11   vdd    ref    {300k*rscale}    ; 0.4 vdd keeps the input tail out of triode at slow
R12   ref    vss    {200k*rscale}

* bias
NM17  iref_dac  iref_dac  vdd  vdd  pmos_lvt nfin=4 m=1  ; receives 10 uA from bias
NM18  tail      iref_dac  vdd  vdd  pmos_lvt nfin=4 m=2  ; 20 uA tail

* input pair and mirror
NM19  mirror  sum     tail  vdd  pmos_slvt nfin=4 m=2  ; near weak inversion, gate at 0.4 vdd
NM20  drive   ref     tail  vdd  pmos_slvt nfin=4 m=2  ; pairs with NM19
NM21  mirror  mirror  vss   vss  nmos_slvt nfin=4 m=1  ; low threshold leaves the pair 0.2 V of drain headroom
NM22  drive   mirror  vss   vss  nmos_slvt nfin=4 m=1  ; pairs with NM21

* output
NM23  out  drive     vss  vss  nmos_slvt nfin=4 m=15  ; mirror density at 150 uA, no systematic offset
NM24  out  iref_dac  vdd  vdd  pmos_lvt  nfin=4 m=15  ; 150 uA pull-up, the slew limit upward
Co    out    vss    {10p*cscale}     ; dominant pole with the preset switches open

* wire load
C1    bit7b   vss  {cwire}
C2    bit6b   vss  {cwire}
C3    bit5b   vss  {cwire}
C4    bit4b   vss  {cwire}
C5    bit3b   vss  {cwire}
C6    bit2b   vss  {cwire}
C7    bit1b   vss  {cwire}
C8    bit0b   vss  {cwire}
C9    sum     vss  {cwire}
C10   ref     vss  {cwire}
C11   tail    vss  {cwire}
C12   mirror  vss  {cwire}
C13   drive   vss  {cwire}

.ends
