v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buf.sch    tapered inverter chain into the clock spine} 0 -300 0 0 0.6 0.6 {}
T {Drawn by ring_sch.py from its device lists} 0 -250 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=out}
T {chain} -40 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=3 m=1 note="light load on the ring output"}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=stage1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {symbols/nfet.sym} 0 120 0 0 {name=M2 model=nmos_lvt nfin=2 m=1 note="light load on the ring output"}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=stage1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
C {symbols/pfet.sym} 0 240 0 0 {name=M3 model=pmos_lvt nfin=5 m=4 note="taper"}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=stage2}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=stage1}
C {devices/lab_pin.sym} 20 210 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 lab=vdd}
C {symbols/nfet.sym} 0 360 0 0 {name=M4 model=nmos_lvt nfin=4 m=4 note="taper"}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 lab=stage2}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=stage1}
C {devices/lab_pin.sym} 20 390 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 360 0 1 {name=l16 lab=vss}
C {symbols/pfet.sym} 0 480 0 0 {name=M5 model=pmos_lvt nfin=5 m=16 note="taper"}
C {devices/lab_pin.sym} 20 510 0 1 {name=l17 lab=stage3}
C {devices/lab_pin.sym} -20 480 0 0 {name=l18 lab=stage2}
C {devices/lab_pin.sym} 20 450 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l20 lab=vdd}
C {symbols/nfet.sym} 0 600 0 0 {name=M6 model=nmos_lvt nfin=4 m=16 note="taper"}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 lab=stage3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=stage2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24 lab=vss}
C {symbols/pfet.sym} 0 720 0 0 {name=M7 model=pmos_lvt nfin=5 m=64 note="10 ps edges into 100 fF"}
C {devices/lab_pin.sym} 20 750 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 720 0 0 {name=l26 lab=stage3}
C {devices/lab_pin.sym} 20 690 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l28 lab=vdd}
C {symbols/nfet.sym} 0 840 0 0 {name=M8 model=nmos_lvt nfin=4 m=64 note="10 ps edges into 100 fF"}
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} -20 840 0 0 {name=l30 lab=stage3}
C {devices/lab_pin.sym} 20 870 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l32 lab=vss}
C {symbols/cap.sym} 0 1160 0 0 {name=C1 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l33 lab=stage1}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l34 lab=vss}
C {symbols/cap.sym} 120 1160 0 0 {name=C2 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l35 lab=stage2}
C {devices/lab_pin.sym} 120 1190 0 0 {name=l36 lab=vss}
C {symbols/cap.sym} 240 1160 0 0 {name=C3 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 240 1130 0 0 {name=l37 lab=stage3}
C {devices/lab_pin.sym} 240 1190 0 0 {name=l38 lab=vss}
