* demtic.spice: generated from demtic.sch by 'make netlists'; do not edit
.subckt demtic vdd vss ref band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 code7 code6 code5 code4 code3 code2 code1 code0
+ k2 k1 k0 div_rst pfd_rst cp_en frac preset presetb clk div2_q fb near
*.PININFO vdd:B vss:B ref:I band4:I band3:I band2:I band1:I band0:I icp4:I icp3:I icp2:I icp1:I icp0:I code7:I code6:I code5:I
*+ code4:I code3:I code2:I code1:I code0:I k2:I k1:I k0:I div_rst:I pfd_rst:I cp_en:I frac:I preset:I presetb:I clk:O div2_q:O fb:O near:O
xbias vdd vss iref_cp iref_dac bias
xvset vdd vss code7 code6 code5 code4 code3 code2 code1 code0 iref_dac vset_out vset
xpfd vdd vss pfd_rst frac ref fb up upb dn dnb near pfd
xcp vdd vss cp_en frac up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref_cp cp_out cp
xlpf vdd vss cp_out vctrl preset presetb vset_out lpf
xvco vdd vss vctrl band4 band3 band2 band1 band0 ring vco
xbuf vdd vss ring clk buf
xdiv2 vdd vss ring div2_q div2_qb div2
xpresc vdd vss div2_q m1 m0 presc_out presc
xpcount vdd vss presc_out div2_q div_rst k2 k1 k0 m1 m0 pclk fb pcount
Ciref_cp iref_cp vss {cwire}
Ciref_dac iref_dac vss {cwire}
Cvset_out vset_out vss {cwire}
Cup up vss {cwire}
Cupb upb vss {cwire}
Cdn dn vss {cwire}
Cdnb dnb vss {cwire}
Ccp_out cp_out vss {cwire}
Cvctrl vctrl vss {cwire}
Cring ring vss {cwire}
Cdiv2_q div2_q vss {cwire}
Cdiv2_qb div2_qb vss {cwire}
Cpresc_out presc_out vss {cwire}
Cm1 m1 vss {cwire}
Cm0 m0 vss {cwire}
Cclk clk vss {cwire}
Cpclk pclk vss {cwire}
Cfb fb vss {cwire}
Cnear near vss {cwire}
.ends

* expanding   symbol:  bias.sym # of pins=4
.include bias.spice

* expanding   symbol:  vset.sym # of pins=12
.include vset.spice

* expanding   symbol:  pfd.sym # of pins=11
.include pfd.spice

* expanding   symbol:  cp.sym # of pins=15
.include cp.spice

* expanding   symbol:  lpf.sym # of pins=7
.include lpf.spice

* expanding   symbol:  vco.sym # of pins=9
.include vco.spice

* expanding   symbol:  buf.sym # of pins=4
.include buf.spice

* expanding   symbol:  div2.sym # of pins=5
.include div2.spice

* expanding   symbol:  presc.sym # of pins=6
.include presc.spice

* expanding   symbol:  pcount.sym # of pins=12
.include pcount.spice
