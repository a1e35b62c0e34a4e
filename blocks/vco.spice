* ============================================================================
* vco.spice    lightly starved three-stage ring with band bank
* ============================================================================

.subckt vco vdd vss vctrl band4 band3 band2 band1 band0 out

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* A stage is three stacked pull-ups over two stacked pull-downs and a split
* footer. The half of the footer that vdd holds on keeps the ring running at
* the bottom of the control window, and vctrl adds current through the other
* half, so the starving stays light.

* stage 1, ring3 to ring1
Nup1a     ring1_up1   ring3  vdd         vdd  pmos_lvt   nfin=4 m=64  ; three in series act as one long device, less flicker noise
Nup1b     ring1_up2   ring3  ring1_up1   vdd  pmos_lvt   nfin=4 m=64  ; middle of the stack, equal widths share the drop evenly
Nup1c     ring1       ring3  ring1_up2   vdd  pmos_lvt   nfin=4 m=64  ; three deep to match the two pull-downs plus footer
Ndown1a   ring1       ring3  ring1_down  vss  nmos_lvt   nfin=4 m=64  ; pull-down as wide as the pull-up for even edges
Ndown1b   ring1_down  ring3  ring1_foot  vss  nmos_lvt   nfin=4 m=64  ; second in series, lower flicker noise
Nfixed1   ring1_foot  vdd    vss         vss  nmos_lvt   nfin=2 m=64  ; always on, sets the band's floor so starving stays light
Nstarve1  ring1_foot  vctrl  vss         vss  nmos_slvt  nfin=2 m=64  ; super-low threshold, still conducts at 0.2 V
Cload1    ring1       vss    {10f*cscale}                              ; fixed load, trims the top band to what the slow corner needs

* stage 2, ring1 to ring2
Nup2a     ring2_up1   ring1  vdd         vdd  pmos_lvt   nfin=4 m=64  ; equal to stage 1, three equal delays
Nup2b     ring2_up2   ring1  ring2_up1   vdd  pmos_lvt   nfin=4 m=64  ; equal to stage 1
Nup2c     ring2       ring1  ring2_up2   vdd  pmos_lvt   nfin=4 m=64  ; equal to stage 1
Ndown2a   ring2       ring1  ring2_down  vss  nmos_lvt   nfin=4 m=64  ; equal to stage 1
Ndown2b   ring2_down  ring1  ring2_foot  vss  nmos_lvt   nfin=4 m=64  ; equal to stage 1
Nfixed2   ring2_foot  vdd    vss         vss  nmos_lvt   nfin=2 m=64  ; equal to stage 1, same floor
Nstarve2  ring2_foot  vctrl  vss         vss  nmos_slvt  nfin=2 m=64  ; equal to stage 1, same gain
Cload2    ring2       vss    {10f*cscale}                              ; as stage 1

* stage 3, ring2 to ring3
Nup3a     ring3_up1   ring2  vdd         vdd  pmos_lvt   nfin=4 m=64  ; equal to stage 1, three equal delays
Nup3b     ring3_up2   ring2  ring3_up1   vdd  pmos_lvt   nfin=4 m=64  ; equal to stage 1
Nup3c     ring3       ring2  ring3_up2   vdd  pmos_lvt   nfin=4 m=64  ; equal to stage 1
Ndown3a   ring3       ring2  ring3_down  vss  nmos_lvt   nfin=4 m=64  ; equal to stage 1
Ndown3b   ring3_down  ring2  ring3_foot  vss  nmos_lvt   nfin=4 m=64  ; equal to stage 1
Nfixed3   ring3_foot  vdd    vss         vss  nmos_lvt   nfin=2 m=64  ; equal to stage 1, same floor
Nstarve3  ring3_foot  vctrl  vss         vss  nmos_slvt  nfin=2 m=64  ; equal to stage 1, same gain
Cload3    ring3       vss    {10f*cscale}                              ; as stage 1

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------
* A low band bit switches its capacitors in, so band 31 is the fastest. The
* upper sixteen bands use the fine steps alone. Below them the 90 fF half
* step goes in, and each bit adds a second capacitor through a switch in
* series with the half switch, because the same ratio step needs about twice
* the capacitance on the heavier node. An open switch's drain is held high
* through its resistor, so the coupled ring swing can't turn it on.

* switch gate drive
Nselect0p  select0  band0  vdd  vdd  pmos_lvt  nfin=2 m=1  ; static level only, least size
Nselect0n  select0  band0  vss  vss  nmos_lvt  nfin=2 m=1  ; static level only, least size
Nselect1p  select1  band1  vdd  vdd  pmos_lvt  nfin=2 m=1  ; static level only
Nselect1n  select1  band1  vss  vss  nmos_lvt  nfin=2 m=1  ; static level only
Nselect2p  select2  band2  vdd  vdd  pmos_lvt  nfin=2 m=1  ; static level only
Nselect2n  select2  band2  vss  vss  nmos_lvt  nfin=2 m=1  ; static level only
Nselect3p  select3  band3  vdd  vdd  pmos_lvt  nfin=2 m=1  ; static level only
Nselect3n  select3  band3  vss  vss  nmos_lvt  nfin=2 m=1  ; static level only
Nselect4p  select4  band4  vdd  vdd  pmos_lvt  nfin=2 m=1  ; static level only, gates 3 half switches
Nselect4n  select4  band4  vss  vss  nmos_lvt  nfin=2 m=1  ; static level only, gates 3 half switches

* stage 1 bank
Cfine1_0   ring1        ring1_fine0  {5.5f*cscale}                         ; fine step, about 3% in the upper half
Nfine1_0   ring1_fine0  select0      vss          vss  nmos_lvt nfin=4 m=4   ; 16 fins, on resistance well below the step's reactance
Rfine1_0   ring1_fine0  band0        {1.8meg*rscale}                        ; holds the open drain at the bit, about 10 ns with the step
Cfine1_1   ring1        ring1_fine1  {11f*cscale}                          ; twice the fine step
Nfine1_1   ring1_fine1  select1      vss          vss  nmos_lvt nfin=4 m=8   ; fins scale with the capacitor, same time constant
Rfine1_1   ring1_fine1  band1        {910k*rscale}                          ; scales against the capacitor
Cfine1_2   ring1        ring1_fine2  {22f*cscale}                          ; four fine steps
Nfine1_2   ring1_fine2  select2      vss          vss  nmos_lvt nfin=4 m=16  ; fins scale with the capacitor
Rfine1_2   ring1_fine2  band2        {450k*rscale}                          ; scales against the capacitor
Cfine1_3   ring1        ring1_fine3  {44f*cscale}                          ; eight fine steps
Nfine1_3   ring1_fine3  select3      vss          vss  nmos_lvt nfin=4 m=32  ; fins scale with the capacitor
Rfine1_3   ring1_fine3  band3        {230k*rscale}                          ; scales against the capacitor
Chalf1     ring1        ring1_half   {90f*cscale}                          ; half step, takes the lower bands below 4.5 GHz at fast
Nhalf1     ring1_half   select4      vss          vss  nmos_lvt nfin=4 m=64  ; 256 fins, also carries the low steps' current
Rhalf1     ring1_half   band4        {110k*rscale}                          ; holds the open half switch and low steps high
Clow1_0    ring1        ring1_low0   {5f*cscale}                           ; second fine step of the lower half
Nlow1_0    ring1_low0   select0      ring1_half   vss  nmos_lvt nfin=4 m=3   ; 12 fins, the half switch in series adds little
Rlow1_0    ring1_low0   vdd          {2meg*rscale}                          ; held at vdd, the half switch may be open
Clow1_1    ring1        ring1_low1   {10f*cscale}                          ; twice the low step
Nlow1_1    ring1_low1   select1      ring1_half   vss  nmos_lvt nfin=4 m=6   ; fins scale with the capacitor
Rlow1_1    ring1_low1   vdd          {1meg*rscale}                          ; scales against the capacitor
Clow1_2    ring1        ring1_low2   {20f*cscale}                          ; four low steps
Nlow1_2    ring1_low2   select2      ring1_half   vss  nmos_lvt nfin=4 m=12  ; fins scale with the capacitor
Rlow1_2    ring1_low2   vdd          {500k*rscale}                          ; scales against the capacitor
Clow1_3    ring1        ring1_low3   {40f*cscale}                          ; eight low steps
Nlow1_3    ring1_low3   select3      ring1_half   vss  nmos_lvt nfin=4 m=24  ; fins scale with the capacitor
Rlow1_3    ring1_low3   vdd          {250k*rscale}                          ; scales against the capacitor

* stage 2 bank, as stage 1
Cfine2_0   ring2        ring2_fine0  {5.5f*cscale}
Nfine2_0   ring2_fine0  select0      vss          vss  nmos_lvt nfin=4 m=4   ; as stage 1, the stages load evenly
Rfine2_0   ring2_fine0  band0        {1.8meg*rscale}
Cfine2_1   ring2        ring2_fine1  {11f*cscale}
Nfine2_1   ring2_fine1  select1      vss          vss  nmos_lvt nfin=4 m=8   ; as stage 1
Rfine2_1   ring2_fine1  band1        {910k*rscale}
Cfine2_2   ring2        ring2_fine2  {22f*cscale}
Nfine2_2   ring2_fine2  select2      vss          vss  nmos_lvt nfin=4 m=16  ; as stage 1
Rfine2_2   ring2_fine2  band2        {450k*rscale}
Cfine2_3   ring2        ring2_fine3  {44f*cscale}
Nfine2_3   ring2_fine3  select3      vss          vss  nmos_lvt nfin=4 m=32  ; as stage 1
Rfine2_3   ring2_fine3  band3        {230k*rscale}
Chalf2     ring2        ring2_half   {90f*cscale}
Nhalf2     ring2_half   select4      vss          vss  nmos_lvt nfin=4 m=64  ; as stage 1
Rhalf2     ring2_half   band4        {110k*rscale}
Clow2_0    ring2        ring2_low0   {5f*cscale}
Nlow2_0    ring2_low0   select0      ring2_half   vss  nmos_lvt nfin=4 m=3   ; as stage 1
Rlow2_0    ring2_low0   vdd          {2meg*rscale}
Clow2_1    ring2        ring2_low1   {10f*cscale}
Nlow2_1    ring2_low1   select1      ring2_half   vss  nmos_lvt nfin=4 m=6   ; as stage 1
Rlow2_1    ring2_low1   vdd          {1meg*rscale}
Clow2_2    ring2        ring2_low2   {20f*cscale}
Nlow2_2    ring2_low2   select2      ring2_half   vss  nmos_lvt nfin=4 m=12  ; as stage 1
Rlow2_2    ring2_low2   vdd          {500k*rscale}
Clow2_3    ring2        ring2_low3   {40f*cscale}
Nlow2_3    ring2_low3   select3      ring2_half   vss  nmos_lvt nfin=4 m=24  ; as stage 1
Rlow2_3    ring2_low3   vdd          {250k*rscale}

* stage 3 bank, as stage 1
Cfine3_0   ring3        ring3_fine0  {5.5f*cscale}
Nfine3_0   ring3_fine0  select0      vss          vss  nmos_lvt nfin=4 m=4   ; as stage 1, the stages load evenly
Rfine3_0   ring3_fine0  band0        {1.8meg*rscale}
Cfine3_1   ring3        ring3_fine1  {11f*cscale}
Nfine3_1   ring3_fine1  select1      vss          vss  nmos_lvt nfin=4 m=8   ; as stage 1
Rfine3_1   ring3_fine1  band1        {910k*rscale}
Cfine3_2   ring3        ring3_fine2  {22f*cscale}
Nfine3_2   ring3_fine2  select2      vss          vss  nmos_lvt nfin=4 m=16  ; as stage 1
Rfine3_2   ring3_fine2  band2        {450k*rscale}
Cfine3_3   ring3        ring3_fine3  {44f*cscale}
Nfine3_3   ring3_fine3  select3      vss          vss  nmos_lvt nfin=4 m=32  ; as stage 1
Rfine3_3   ring3_fine3  band3        {230k*rscale}
Chalf3     ring3        ring3_half   {90f*cscale}
Nhalf3     ring3_half   select4      vss          vss  nmos_lvt nfin=4 m=64  ; as stage 1
Rhalf3     ring3_half   band4        {110k*rscale}
Clow3_0    ring3        ring3_low0   {5f*cscale}
Nlow3_0    ring3_low0   select0      ring3_half   vss  nmos_lvt nfin=4 m=3   ; as stage 1
Rlow3_0    ring3_low0   vdd          {2meg*rscale}
Clow3_1    ring3        ring3_low1   {10f*cscale}
Nlow3_1    ring3_low1   select1      ring3_half   vss  nmos_lvt nfin=4 m=6   ; as stage 1
Rlow3_1    ring3_low1   vdd          {1meg*rscale}
Clow3_2    ring3        ring3_low2   {20f*cscale}
Nlow3_2    ring3_low2   select2      ring3_half   vss  nmos_lvt nfin=4 m=12  ; as stage 1
Rlow3_2    ring3_low2   vdd          {500k*rscale}
Clow3_3    ring3        ring3_low3   {40f*cscale}
Nlow3_3    ring3_low3   select3      ring3_half   vss  nmos_lvt nfin=4 m=24  ; as stage 1
Rlow3_3    ring3_low3   vdd          {250k*rscale}

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* One inverter restores the edges for buf and div2. Its 10 fins add under 1%
* to the 1280 fins of gate on ring3, so the stage delays stay even.

Nout_p  out  ring3  vdd  vdd  pmos_lvt  nfin=6 m=1  ; restores a full swing for buf and div2's clock
Nout_n  out  ring3  vss  vss  nmos_lvt  nfin=4 m=1  ; trip point near vdd/2 with the 6-fin pull-up

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------

Cw_ring1        ring1        vss  {cwire}
Cw_ring2        ring2        vss  {cwire}
Cw_ring3        ring3        vss  {cwire}
Cw_ring1_up1    ring1_up1    vss  {cwire}
Cw_ring1_up2    ring1_up2    vss  {cwire}
Cw_ring1_down   ring1_down   vss  {cwire}
Cw_ring1_foot   ring1_foot   vss  {cwire}
Cw_ring2_up1    ring2_up1    vss  {cwire}
Cw_ring2_up2    ring2_up2    vss  {cwire}
Cw_ring2_down   ring2_down   vss  {cwire}
Cw_ring2_foot   ring2_foot   vss  {cwire}
Cw_ring3_up1    ring3_up1    vss  {cwire}
Cw_ring3_up2    ring3_up2    vss  {cwire}
Cw_ring3_down   ring3_down   vss  {cwire}
Cw_ring3_foot   ring3_foot   vss  {cwire}
Cw_select0      select0      vss  {cwire}
Cw_select1      select1      vss  {cwire}
Cw_select2      select2      vss  {cwire}
Cw_select3      select3      vss  {cwire}
Cw_select4      select4      vss  {cwire}
Cw_ring1_fine0  ring1_fine0  vss  {cwire}
Cw_ring1_fine1  ring1_fine1  vss  {cwire}
Cw_ring1_fine2  ring1_fine2  vss  {cwire}
Cw_ring1_fine3  ring1_fine3  vss  {cwire}
Cw_ring1_half   ring1_half   vss  {cwire}
Cw_ring1_low0   ring1_low0   vss  {cwire}
Cw_ring1_low1   ring1_low1   vss  {cwire}
Cw_ring1_low2   ring1_low2   vss  {cwire}
Cw_ring1_low3   ring1_low3   vss  {cwire}
Cw_ring2_fine0  ring2_fine0  vss  {cwire}
Cw_ring2_fine1  ring2_fine1  vss  {cwire}
Cw_ring2_fine2  ring2_fine2  vss  {cwire}
Cw_ring2_fine3  ring2_fine3  vss  {cwire}
Cw_ring2_half   ring2_half   vss  {cwire}
Cw_ring2_low0   ring2_low0   vss  {cwire}
Cw_ring2_low1   ring2_low1   vss  {cwire}
Cw_ring2_low2   ring2_low2   vss  {cwire}
Cw_ring2_low3   ring2_low3   vss  {cwire}
Cw_ring3_fine0  ring3_fine0  vss  {cwire}
Cw_ring3_fine1  ring3_fine1  vss  {cwire}
Cw_ring3_fine2  ring3_fine2  vss  {cwire}
Cw_ring3_fine3  ring3_fine3  vss  {cwire}
Cw_ring3_half   ring3_half   vss  {cwire}
Cw_ring3_low0   ring3_low0   vss  {cwire}
Cw_ring3_low1   ring3_low1   vss  {cwire}
Cw_ring3_low2   ring3_low2   vss  {cwire}
Cw_ring3_low3   ring3_low3   vss  {cwire}

.ends vco
