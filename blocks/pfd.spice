* ============================================================================
* pfd.spice    phase-frequency detector with reset delay
* ============================================================================

.subckt pfd vdd vss rst frac ref fb up upb dn dnb near

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

NI1  ref_bar   ref       vdd       vdd pmos_lvt nfin=1 m=1 ; light load on the logic driver
NI2  ref_bar   ref       vss       vss nmos_lvt nfin=1 m=1 ; light load on the logic driver
NI3  ref_clock ref_bar   vdd       vdd pmos_lvt nfin=2 m=1 ; five fins of flop gates
NI4  ref_clock ref_bar   vss       vss nmos_lvt nfin=2 m=1 ; five fins of flop gates
NI5  fb_bar    fb        vdd       vdd pmos_lvt nfin=1 m=1 ; matches the ref buffer
NI6  fb_bar    fb        vss       vss nmos_lvt nfin=1 m=1 ; matches the ref buffer
NI7  fb_clock  fb_bar    vdd       vdd pmos_lvt nfin=2 m=1 ; matches the ref buffer
NI8  fb_clock  fb_bar    vss       vss nmos_lvt nfin=2 m=1 ; matches the ref buffer

* ----------------------------------------------------------------------------
* Up flop
* ----------------------------------------------------------------------------

* up_second is pulled up through up_first alone, so up holds from the ref
* edge until reset whatever ref does in between
NU1  up_top    reset     vdd       vdd pmos_lvt nfin=2 m=1 ; precharge opens only out of reset
NU2  up_first  ref_clock up_top    vdd pmos_lvt nfin=2 m=1 ; precharge while ref is low
NU3  up_first  reset     vss       vss nmos_lvt nfin=2 m=1 ; clears within the reset pulse
NU4  up_second up_first  vdd       vdd pmos_lvt nfin=3 m=1 ; restores against the driver load
NU5  up_second ref_clock up_foot   vss nmos_lvt nfin=3 m=1 ; evaluates into the driver load
NU6  up_foot   up_first  vss       vss nmos_lvt nfin=3 m=1 ; evaluates into the driver load

* ----------------------------------------------------------------------------
* Down flop
* ----------------------------------------------------------------------------

* dn_second is pulled up through dn_first alone, as in the up flop
ND1  dn_top    reset     vdd       vdd pmos_lvt nfin=2 m=1 ; same as the up flop
ND2  dn_first  fb_clock  dn_top    vdd pmos_lvt nfin=2 m=1 ; same as the up flop
ND3  dn_first  reset     vss       vss nmos_lvt nfin=2 m=1 ; same as the up flop
ND4  dn_second dn_first  vdd       vdd pmos_lvt nfin=3 m=1 ; same as the up flop
ND5  dn_second fb_clock  dn_foot   vss nmos_lvt nfin=3 m=1 ; same as the up flop
ND6  dn_foot   dn_first  vss       vss nmos_lvt nfin=3 m=1 ; same as the up flop

* ----------------------------------------------------------------------------
* Reset delay
* ----------------------------------------------------------------------------

* regular-threshold (rvt) devices stretch the reset pulse so that it stays
* within 30 to 60 ps from the fast to the slow corner
NR1  both_top  up_second vdd       vdd pmos_lvt nfin=2 m=1 ; series pair, both flops set
NR2  both      dn_second both_top  vdd pmos_lvt nfin=2 m=1 ; series pair, both flops set
NR3  both      up_second vss       vss nmos_rvt nfin=1 m=1 ; slow release lengthens the reset
NR4  both      dn_second vss       vss nmos_rvt nfin=1 m=1 ; slow release lengthens the reset
NR5  reset_top rst       vdd       vdd pmos_rvt nfin=1 m=1 ; slow release lengthens the reset
NR6  reset_b   both      reset_top vdd pmos_rvt nfin=1 m=1 ; slow release lengthens the reset
NR7  reset_b   both      vss       vss nmos_rvt nfin=1 m=1 ; late reset widens the zero-error pulses
NR8  reset_b   rst       vss       vss nmos_lvt nfin=1 m=1 ; holds both flops in reset
NR9  reset     reset_b   vdd       vdd pmos_lvt nfin=3 m=1 ; drives both flops and the near sampler
NR10 reset     reset_b   vss       vss nmos_lvt nfin=3 m=1 ; drives both flops and the near sampler

* ----------------------------------------------------------------------------
* Pump drivers
* ----------------------------------------------------------------------------

* each pass gate stands in for one inverter, so up and upb (dn and dnb) switch
* together. The down side's first stage is wider than the up side's, so that
* dn_second rises with up_second behind the smaller down drivers. At the up
* side's size the pump held a static offset of 3.0 ps at typical, against
* 0.25 ps as sized.
NO1  up_pass   vdd       up_second vss nmos_lvt nfin=3 m=1 ; always on, delay of one inverter
NO2  up_pass   vss       up_second vdd pmos_lvt nfin=3 m=1 ; always on, delay of one inverter
NO3  up        up_pass   vdd       vdd pmos_lvt nfin=4 m=3 ; 52 fins of up-switch gate, fanout about 2
NO4  up        up_pass   vss       vss nmos_lvt nfin=4 m=3 ; 52 fins of up-switch gate, fanout about 2
NO5  up_mid    up_second vdd       vdd pmos_lvt nfin=3 m=1 ; matches the pass gate
NO6  up_mid    up_second vss       vss nmos_lvt nfin=3 m=1 ; matches the pass gate
NO7  upb       up_mid    vdd       vdd pmos_lvt nfin=4 m=3 ; same as up
NO8  upb       up_mid    vss       vss nmos_lvt nfin=4 m=3 ; same as up
NO9  dn_pass   vdd       dn_second vss nmos_lvt nfin=6 m=1 ; loads dn_second as the up side loads up_second
NO10 dn_pass   vss       dn_second vdd pmos_lvt nfin=6 m=1 ; loads dn_second as the up side loads up_second
NO11 dn        dn_pass   vdd       vdd pmos_lvt nfin=3 m=2 ; 28 fins of down-switch gate, fanout about 2
NO12 dn        dn_pass   vss       vss nmos_lvt nfin=3 m=2 ; 28 fins of down-switch gate, fanout about 2
NO13 dn_mid    dn_second vdd       vdd pmos_lvt nfin=6 m=1 ; loads dn_second as the up side loads up_second
NO14 dn_mid    dn_second vss       vss nmos_lvt nfin=6 m=1 ; loads dn_second as the up side loads up_second
NO15 dnb       dn_mid    vdd       vdd pmos_lvt nfin=3 m=2 ; same as dn
NO16 dnb       dn_mid    vss       vss nmos_lvt nfin=3 m=2 ; same as dn

* ----------------------------------------------------------------------------
* Near flag
* ----------------------------------------------------------------------------

* either pump pulse charges an RC delay, and the reset pulse samples its end
* into a clocked inverter, so near changes just after each comparison and
* holds until the next one, a whole ref cycle in lock
NN1  any       up_second vdd       vdd pmos_lvt nfin=1 m=1 ; drives only the delay resistor
NN2  any       dn_second vdd       vdd pmos_lvt nfin=1 m=1 ; drives only the delay resistor
NN3  any       up_second any_foot  vss nmos_lvt nfin=1 m=1 ; drives only the delay resistor
NN4  any_foot  dn_second vss       vss nmos_lvt nfin=1 m=1 ; drives only the delay resistor
RN1  any       any_late  {18k*rscale}                      ; window of about 200 ps with CN1
CN1  any_late  vss       {10f*cscale}                      ; window of about 200 ps with RN1
NN5  late_b    any_late  vdd       vdd pmos_lvt nfin=1 m=1 ; squares the slow ramp
NN6  late_b    any_late  vss       vss nmos_lvt nfin=1 m=1 ; squares the slow ramp
NN7  over_top  late_b    vdd       vdd pmos_lvt nfin=1 m=1 ; sampler, loads only the near inverter
NN8  over      reset_b   over_top  vdd pmos_lvt nfin=1 m=1 ; transparent during reset
NN9  over      reset     over_foot vss nmos_lvt nfin=1 m=1 ; transparent during reset
NN10 over_foot late_b    vss       vss nmos_lvt nfin=1 m=1 ; sampler, loads only the near inverter
NN11 near      over      vdd       vdd pmos_lvt nfin=2 m=1 ; drives the logic input
NN12 near      over      vss       vss nmos_lvt nfin=2 m=1 ; drives the logic input

* In fractional mode the pump's offset holds the up pulse near 0.5 ns, so
* with frac high CN2 lengthens the window to about 1.4 ns while no down
* pulse is on. A down pulse cuts CN2 off at once, so fb leading ref is
* still judged against the short window. Through RN1 alone CN2 kept a
* tenth of its charge into the next comparison, which moved the window
* by over 50 ps with the cycles before it, so NN15 and NN16 clear CN2
* while neither pulse is on. They load up_second and dn_second alike.
NN13 frac_mid  frac      any_late  vss nmos_lvt nfin=2 m=1 ; static, next to the delay node
NN14 frac_cap  dnb       frac_mid  vss nmos_lvt nfin=2 m=1 ; opens with the down pulse
CN2  frac_cap  vss       {100f*cscale}                     ; about 0.9 ns of up pulse at fast
NN15 frac_cap  up_second clear_mid vss nmos_lvt nfin=4 m=1 ; clears CN2 in about 0.5 ns
NN16 clear_mid dn_second vss       vss nmos_lvt nfin=4 m=1 ; clears CN2 in about 0.5 ns

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CW1  ref_bar   vss {cwire}
CW2  ref_clock vss {cwire}
CW3  fb_bar    vss {cwire}
CW4  fb_clock  vss {cwire}
CW5  up_top    vss {cwire}
CW6  up_first  vss {cwire}
CW7  up_second vss {cwire}
CW8  up_foot   vss {cwire}
CW9  dn_top    vss {cwire}
CW10 dn_first  vss {cwire}
CW11 dn_second vss {cwire}
CW12 dn_foot   vss {cwire}
CW13 both_top  vss {cwire}
CW14 both      vss {cwire}
CW15 reset_top vss {cwire}
CW16 reset_b   vss {cwire}
CW17 reset     vss {cwire}
CW18 up_pass   vss {cwire}
CW19 up_mid    vss {cwire}
CW20 dn_pass   vss {cwire}
CW21 dn_mid    vss {cwire}
CW22 any       vss {cwire}
CW23 any_foot  vss {cwire}
CW24 any_late  vss {cwire}
CW25 late_b    vss {cwire}
CW26 over_top  vss {cwire}
CW27 over      vss {cwire}
CW28 over_foot vss {cwire}
CW29 frac_mid  vss {cwire}
CW30 clear_mid vss {cwire}

.ends pfd
