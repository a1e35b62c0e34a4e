v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf.sch    loop filter with preset switches} 0 -300 0 0 0.6 0.6 {}
T {Drawn by pump_sch.py from its device lists} 0 -250 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 30 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=preset}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=presetb}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=vset}
T {filter} -40 -120 0 0 0.3 0.3 {}
C {symbols/res.sym} 0 0 0 0 {name=R1 value="\{4.5k*rscale\}" note="sets the zero"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
C {symbols/cap.sym} 0 120 0 0 {name=C1 value="\{160p*cscale\}" note="integrating capacitor"}
C {devices/lab_pin.sym} 0 90 0 0 {name=l3 lab=zero}
C {devices/lab_pin.sym} 0 150 0 0 {name=l4 lab=vss}
C {symbols/cap.sym} 0 240 0 0 {name=C2 value="\{4p*cscale\}" note="ripple capacitor"}
C {devices/lab_pin.sym} 0 210 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 0 270 0 0 {name=l6 lab=vss}
C {symbols/res.sym} 0 360 0 0 {name=R3 value="\{10k*rscale\}" note="third pole"}
C {devices/lab_pin.sym} 0 330 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 0 390 0 0 {name=l8 lab=out}
C {symbols/cap.sym} 0 480 0 0 {name=C3 value="\{0.6p*cscale\}" note="third pole"}
C {devices/lab_pin.sym} 0 450 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 0 510 0 0 {name=l10 lab=vss}
T {preset switches} 280 -120 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 320 0 0 0 {name=M1 model=nmos_lvt nfin=4 m=40 note="about 100 Ohm, C1 settles in 20 ns"}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l11 lab=zero}
C {devices/lab_pin.sym} 300 0 0 0 {name=l12 lab=preset}
C {devices/lab_pin.sym} 340 30 0 1 {name=l13 lab=vset}
C {devices/lab_pin.sym} 340 0 0 1 {name=l14 lab=vss}
C {symbols/pfet.sym} 320 120 0 0 {name=M2 model=pmos_lvt nfin=4 m=40 note="about 100 Ohm, C1 settles in 20 ns"}
C {devices/lab_pin.sym} 340 150 0 1 {name=l15 lab=zero}
C {devices/lab_pin.sym} 300 120 0 0 {name=l16 lab=presetb}
C {devices/lab_pin.sym} 340 90 0 1 {name=l17 lab=vset}
C {devices/lab_pin.sym} 340 120 0 1 {name=l18 lab=presetb}
C {symbols/nfet.sym} 320 240 0 0 {name=M3 model=nmos_lvt nfin=4 m=4 note="about 1 kOhm into C2"}
C {devices/lab_pin.sym} 340 210 0 1 {name=l19 lab=in}
C {devices/lab_pin.sym} 300 240 0 0 {name=l20 lab=preset}
C {devices/lab_pin.sym} 340 270 0 1 {name=l21 lab=vset}
C {devices/lab_pin.sym} 340 240 0 1 {name=l22 lab=vss}
C {symbols/pfet.sym} 320 360 0 0 {name=M4 model=pmos_lvt nfin=4 m=4 note="about 1 kOhm into C2"}
C {devices/lab_pin.sym} 340 390 0 1 {name=l23 lab=in}
C {devices/lab_pin.sym} 300 360 0 0 {name=l24 lab=presetb}
C {devices/lab_pin.sym} 340 330 0 1 {name=l25 lab=vset}
C {devices/lab_pin.sym} 340 360 0 1 {name=l26 lab=presetb}
C {symbols/nfet.sym} 320 480 0 0 {name=M5 model=nmos_lvt nfin=2 m=1 note="C3 alone, least size"}
C {devices/lab_pin.sym} 340 450 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 300 480 0 0 {name=l28 lab=preset}
C {devices/lab_pin.sym} 340 510 0 1 {name=l29 lab=vset}
C {devices/lab_pin.sym} 340 480 0 1 {name=l30 lab=vss}
C {symbols/pfet.sym} 320 600 0 0 {name=M6 model=pmos_lvt nfin=2 m=1 note="C3 alone, least size"}
C {devices/lab_pin.sym} 340 630 0 1 {name=l31 lab=out}
C {devices/lab_pin.sym} 300 600 0 0 {name=l32 lab=presetb}
C {devices/lab_pin.sym} 340 570 0 1 {name=l33 lab=vset}
C {devices/lab_pin.sym} 340 600 0 1 {name=l34 lab=presetb}
C {symbols/cap.sym} 0 1640 0 0 {name=C4 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 0 1610 0 0 {name=l35 lab=zero}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l36 lab=vss}
