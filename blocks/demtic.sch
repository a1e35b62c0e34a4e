v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* demtic.sch    Demtic analog top
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {demtic.sch    Demtic analog top} -560 -840 0 0 0.6 0.6 {}
T {Every net driven by a block carries one cwire capacitor to vss on this sheet,
the output ports clk, div2_q, fb and near included. A testbench must not add another on these nets.} -560 -780 0 0 0.3 0.3 {}

C {bias.sym} 400 -500 0 0 {name=xbias}
C {vset.sym} 1000 -500 0 0 {name=xvset}
C {pfd.sym} 0 0 0 0 {name=xpfd}
C {cp.sym} 840 0 0 0 {name=xcp}
C {lpf.sym} 1340 0 0 0 {name=xlpf}
C {vco.sym} 1840 0 0 0 {name=xvco}
C {buf.sym} 2300 0 0 0 {name=xbuf}
C {div2.sym} 1700 600 0 1 {name=xdiv2}
C {presc.sym} 1240 600 0 1 {name=xpresc}
C {pcount.sym} 700 600 0 1 {name=xpcount}

C {devices/iopin.sym} -560 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 2720 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -160 0 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 1680 60 0 0 {name=p4 lab=band4}
C {devices/ipin.sym} 1680 80 0 0 {name=p5 lab=band3}
C {devices/ipin.sym} 1680 100 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} 1680 120 0 0 {name=p7 lab=band1}
C {devices/ipin.sym} 1680 140 0 0 {name=p8 lab=band0}
C {devices/ipin.sym} 680 140 0 0 {name=p9 lab=icp4}
C {devices/ipin.sym} 680 160 0 0 {name=p10 lab=icp3}
C {devices/ipin.sym} 680 180 0 0 {name=p11 lab=icp2}
C {devices/ipin.sym} 680 200 0 0 {name=p12 lab=icp1}
C {devices/ipin.sym} 680 220 0 0 {name=p13 lab=icp0}
C {devices/ipin.sym} 840 -460 0 0 {name=p32 lab=code7}
C {devices/ipin.sym} 840 -440 0 0 {name=p33 lab=code6}
C {devices/ipin.sym} 840 -420 0 0 {name=p14 lab=code5}
C {devices/ipin.sym} 840 -400 0 0 {name=p15 lab=code4}
C {devices/ipin.sym} 840 -380 0 0 {name=p16 lab=code3}
C {devices/ipin.sym} 840 -360 0 0 {name=p17 lab=code2}
C {devices/ipin.sym} 840 -340 0 0 {name=p18 lab=code1}
C {devices/ipin.sym} 840 -320 0 0 {name=p19 lab=code0}
C {devices/ipin.sym} 480 840 0 0 {name=p20 lab=k2}
C {devices/ipin.sym} 480 820 0 0 {name=p21 lab=k1}
C {devices/ipin.sym} 480 800 0 0 {name=p22 lab=k0}
C {devices/ipin.sym} 480 860 0 0 {name=p23 lab=div_rst}
C {devices/ipin.sym} -160 80 0 0 {name=p24 lab=pfd_rst}
C {devices/ipin.sym} 680 100 0 0 {name=p25 lab=cp_en}
C {devices/ipin.sym} -160 100 0 0 {name=p34 lab=frac}
C {devices/ipin.sym} 1180 60 0 0 {name=p26 lab=preset}
C {devices/ipin.sym} 1180 80 0 0 {name=p27 lab=presetb}
C {devices/opin.sym} 2520 0 0 0 {name=p28 lab=clk}
C {devices/opin.sym} 700 540 0 1 {name=p29 lab=div2_q}
C {devices/opin.sym} -360 600 0 1 {name=p30 lab=fb}
C {devices/opin.sym} 180 100 0 0 {name=p31 lab=near}

C {devices/lab_wire.sym} 700 -40 0 0 {name=l1 lab=iref_cp}
C {devices/lab_wire.sym} 800 -500 0 0 {name=l2 lab=iref_dac}
C {devices/lab_wire.sym} 1260 -500 0 0 {name=l3 lab=vset_out}
C {devices/lab_wire.sym} 700 0 0 0 {name=l4 lab=up}
C {devices/lab_wire.sym} 700 20 0 0 {name=l5 lab=upb}
C {devices/lab_wire.sym} 700 40 0 0 {name=l6 lab=dn}
C {devices/lab_wire.sym} 700 60 0 0 {name=l7 lab=dnb}
C {devices/lab_wire.sym} 1120 0 0 0 {name=l8 lab=cp_out}
C {devices/lab_wire.sym} 1640 0 0 0 {name=l9 lab=vctrl}
C {devices/lab_wire.sym} 2180 0 0 0 {name=l10 lab=ring}
C {devices/lab_wire.sym} 1500 600 0 0 {name=l11 lab=div2_q}
C {devices/lab_wire.sym} 420 640 0 0 {name=l16 lab=pclk}
C {devices/lab_wire.sym} 1590 640 0 0 {name=l12 lab=div2_qb}
C {devices/lab_wire.sym} 1120 600 0 0 {name=l13 lab=presc_out}
C {devices/lab_wire.sym} 1200 760 0 0 {name=l14 lab=m1}
C {devices/lab_wire.sym} 1160 740 0 0 {name=l15 lab=m0}

C {symbols/cap.sym} 560 -320 0 0 {name=Ciref_cp value="\{cwire\}"}
C {symbols/cap.sym} 680 -320 0 0 {name=Ciref_dac value="\{cwire\}"}
C {symbols/cap.sym} 1180 -320 0 0 {name=Cvset_out value="\{cwire\}"}
C {symbols/cap.sym} 260 260 0 0 {name=Cup value="\{cwire\}"}
C {symbols/cap.sym} 340 260 0 0 {name=Cupb value="\{cwire\}"}
C {symbols/cap.sym} 420 260 0 0 {name=Cdn value="\{cwire\}"}
C {symbols/cap.sym} 500 260 0 0 {name=Cdnb value="\{cwire\}"}
C {symbols/cap.sym} 1000 260 0 0 {name=Ccp_out value="\{cwire\}"}
C {symbols/cap.sym} 1500 260 0 0 {name=Cvctrl value="\{cwire\}"}
C {symbols/cap.sym} 2060 260 0 0 {name=Cring value="\{cwire\}"}
C {symbols/cap.sym} 1400 830 0 0 {name=Cdiv2_q value="\{cwire\}"}
C {symbols/cap.sym} 1520 830 0 0 {name=Cdiv2_qb value="\{cwire\}"}
C {symbols/cap.sym} 900 830 0 0 {name=Cpresc_out value="\{cwire\}"}
C {symbols/cap.sym} 1100 830 0 0 {name=Cm1 value="\{cwire\}"}
C {symbols/cap.sym} 1000 830 0 0 {name=Cm0 value="\{cwire\}"}
C {symbols/cap.sym} 2420 260 0 0 {name=Cclk value="\{cwire\}"}
C {symbols/cap.sym} 300 830 0 0 {name=Cpclk value="\{cwire\}"}
C {symbols/cap.sym} -200 830 0 0 {name=Cfb value="\{cwire\}"}
C {symbols/cap.sym} 140 260 0 0 {name=Cnear value="\{cwire\}"}

N -560 -600 -500 -600 {lab=vdd}
N -500 -600 1000 -600 {lab=vdd}
N -500 -600 -500 480 {lab=vdd}
N 400 -600 400 -540 {lab=vdd}
N 1000 -600 1000 -540 {lab=vdd}
N -500 -160 2300 -160 {lab=vdd}
N 0 -160 0 -40 {lab=vdd}
N 840 -160 840 -80 {lab=vdd}
N 1380 -160 1380 -40 {lab=vdd}
N 1840 -160 1840 -40 {lab=vdd}
N 2300 -160 2300 -40 {lab=vdd}
N -500 480 1700 480 {lab=vdd}
N 620 480 620 560 {lab=vdd}
N 1240 480 1240 560 {lab=vdd}
N 1700 480 1700 560 {lab=vdd}

N 2660 -260 2720 -260 {lab=vss}
N 400 -260 2660 -260 {lab=vss}
N 2660 -260 2660 880 {lab=vss}
N 400 -420 400 -260 {lab=vss}
N 1000 -280 1000 -260 {lab=vss}
N 560 -290 560 -260 {lab=vss}
N 680 -290 680 -260 {lab=vss}
N 1180 -290 1180 -260 {lab=vss}
N 0 320 2660 320 {lab=vss}
N 0 140 0 320 {lab=vss}
N 840 260 840 320 {lab=vss}
N 1340 140 1340 320 {lab=vss}
N 1840 180 1840 320 {lab=vss}
N 2300 60 2300 320 {lab=vss}
N 260 290 260 320 {lab=vss}
N 340 290 340 320 {lab=vss}
N 420 290 420 320 {lab=vss}
N 500 290 500 320 {lab=vss}
N 1000 290 1000 320 {lab=vss}
N 1500 290 1500 320 {lab=vss}
N 2060 290 2060 320 {lab=vss}
N 2420 290 2420 320 {lab=vss}
N 140 290 140 320 {lab=vss}
N -200 880 2660 880 {lab=vss}
N 740 700 740 880 {lab=vss}
N 1280 680 1280 880 {lab=vss}
N 1700 680 1700 880 {lab=vss}
N 900 860 900 880 {lab=vss}
N 1000 860 1000 880 {lab=vss}
N 1100 860 1100 880 {lab=vss}
N 1400 860 1400 880 {lab=vss}
N 1520 860 1520 880 {lab=vss}
N 300 860 300 880 {lab=vss}
N -200 860 -200 880 {lab=vss}

N 500 -500 900 -500 {lab=iref_dac}
N 680 -500 680 -350 {lab=iref_dac}
N 500 -460 640 -460 {lab=iref_cp}
N 640 -460 640 -40 {lab=iref_cp}
N 640 -40 740 -40 {lab=iref_cp}
N 560 -460 560 -350 {lab=iref_cp}
N 840 -460 900 -460 {lab=code7}
N 840 -440 900 -440 {lab=code6}
N 840 -420 900 -420 {lab=code5}
N 840 -400 900 -400 {lab=code4}
N 840 -380 900 -380 {lab=code3}
N 840 -360 900 -360 {lab=code2}
N 840 -340 900 -340 {lab=code1}
N 840 -320 900 -320 {lab=code0}
N 1100 -500 1300 -500 {lab=vset_out}
N 1300 -500 1300 -40 {lab=vset_out}
N 1180 -500 1180 -350 {lab=vset_out}

N -160 0 -100 0 {lab=ref}
N -160 80 -100 80 {lab=pfd_rst}
N -160 100 -100 100 {lab=frac}
N -130 100 -130 400 {lab=frac}
N -130 400 720 400 {lab=frac}
N 720 400 720 120 {lab=frac}
N 720 120 740 120 {lab=frac}
N -300 40 -100 40 {lab=fb}
N -300 40 -300 600 {lab=fb}
N -360 600 540 600 {lab=fb}
N -200 600 -200 800 {lab=fb}
N 100 100 180 100 {lab=near}
N 140 100 140 230 {lab=near}
N 100 0 740 0 {lab=up}
N 100 20 740 20 {lab=upb}
N 100 40 740 40 {lab=dn}
N 100 60 740 60 {lab=dnb}
N 260 0 260 230 {lab=up}
N 340 20 340 230 {lab=upb}
N 420 40 420 230 {lab=dn}
N 500 60 500 230 {lab=dnb}
N 680 100 740 100 {lab=cp_en}
N 680 140 740 140 {lab=icp4}
N 680 160 740 160 {lab=icp3}
N 680 180 740 180 {lab=icp2}
N 680 200 740 200 {lab=icp1}
N 680 220 740 220 {lab=icp0}
N 940 0 1240 0 {lab=cp_out}
N 1000 0 1000 230 {lab=cp_out}
N 1180 60 1240 60 {lab=preset}
N 1180 80 1240 80 {lab=presetb}
N 1440 0 1740 0 {lab=vctrl}
N 1500 0 1500 230 {lab=vctrl}
N 1680 60 1740 60 {lab=band4}
N 1680 80 1740 80 {lab=band3}
N 1680 100 1740 100 {lab=band2}
N 1680 120 1740 120 {lab=band1}
N 1680 140 1740 140 {lab=band0}
N 1940 0 2220 0 {lab=ring}
N 2060 0 2060 230 {lab=ring}
N 1980 0 1980 600 {lab=ring}
N 1980 600 1800 600 {lab=ring}
N 2380 0 2520 0 {lab=clk}
N 2420 0 2420 230 {lab=clk}

N 1600 600 1340 600 {lab=div2_q}
N 1400 600 1400 800 {lab=div2_q}
N 1540 600 1540 520 {lab=div2_q}
N 1540 520 780 520 {lab=div2_q}
N 780 520 780 560 {lab=div2_q}
N 780 540 700 540 {lab=div2_q}
N 1600 640 1520 640 {lab=div2_qb}
N 1520 640 1520 800 {lab=div2_qb}
N 1140 600 860 600 {lab=presc_out}
N 900 600 900 800 {lab=presc_out}
N 820 700 820 740 {lab=m0}
N 820 740 1180 740 {lab=m0}
N 1180 740 1180 680 {lab=m0}
N 1000 740 1000 800 {lab=m0}
N 780 700 780 760 {lab=m1}
N 780 760 1220 760 {lab=m1}
N 1220 760 1220 680 {lab=m1}
N 1100 760 1100 800 {lab=m1}
N 540 640 300 640 {lab=pclk}
N 300 640 300 800 {lab=pclk}
N 480 800 580 800 {lab=k0}
N 580 800 580 700 {lab=k0}
N 480 820 620 820 {lab=k1}
N 620 820 620 700 {lab=k1}
N 480 840 660 840 {lab=k2}
N 660 840 660 700 {lab=k2}
N 480 860 700 860 {lab=div_rst}
N 700 860 700 700 {lab=div_rst}
