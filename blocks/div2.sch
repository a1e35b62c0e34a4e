v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2.sch    TSPC divide-by-2 of the ring output} 0 -300 0 0 0.6 0.6 {}
T {Drawn by dividers_sch.py from its device lists} 0 -250 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=q}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=qb}
T {toggle flop} -40 -120 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 0 0 0 0 {name=M1 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times the ring top, first stage"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=toggle_first}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=state}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {symbols/pfet.sym} 0 120 0 0 {name=M2 model=pmos_lvt nfin=2 m=1 note="sized for 1.1 times the ring top, first stage clock"}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 lab=toggle_first}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=toggle_stack1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
C {symbols/pfet.sym} 0 240 0 0 {name=M3 model=pmos_lvt nfin=2 m=1 note="sized for 1.1 times the ring top, first stage"}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=toggle_stack1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=state}
C {devices/lab_pin.sym} 20 210 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 lab=vdd}
C {symbols/pfet.sym} 0 360 0 0 {name=M4 model=pmos_lvt nfin=2 m=1 note="sized for 1.1 times the ring top, precharge"}
C {devices/lab_pin.sym} 20 390 0 1 {name=l13 lab=toggle_second}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 360 0 1 {name=l16 lab=vdd}
C {symbols/nfet.sym} 0 480 0 0 {name=M5 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times the ring top, evaluate"}
C {devices/lab_pin.sym} 20 450 0 1 {name=l17 lab=toggle_second}
C {devices/lab_pin.sym} -20 480 0 0 {name=l18 lab=toggle_first}
C {devices/lab_pin.sym} 20 510 0 1 {name=l19 lab=toggle_second_stack}
C {devices/lab_pin.sym} 20 480 0 1 {name=l20 lab=vss}
C {symbols/nfet.sym} 0 600 0 0 {name=M6 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times the ring top, evaluate"}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 lab=toggle_second_stack}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 20 630 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24 lab=vss}
C {symbols/pfet.sym} 0 720 0 0 {name=M7 model=pmos_lvt nfin=2 m=1 note="sized for 1.1 times the ring top, output pull-up"}
C {devices/lab_pin.sym} 20 750 0 1 {name=l25 lab=state}
C {devices/lab_pin.sym} -20 720 0 0 {name=l26 lab=toggle_second}
C {devices/lab_pin.sym} 20 690 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l28 lab=vdd}
C {symbols/nfet.sym} 0 840 0 0 {name=M8 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times the ring top, output pull-down"}
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 lab=state}
C {devices/lab_pin.sym} -20 840 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 20 870 0 1 {name=l31 lab=state_stack}
C {devices/lab_pin.sym} 20 840 0 1 {name=l32 lab=vss}
C {symbols/nfet.sym} 0 960 0 0 {name=M9 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times the ring top, output pull-down"}
C {devices/lab_pin.sym} 20 930 0 1 {name=l33 lab=state_stack}
C {devices/lab_pin.sym} -20 960 0 0 {name=l34 lab=toggle_second}
C {devices/lab_pin.sym} 20 990 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l36 lab=vss}
T {output drive} 280 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 320 0 0 0 {name=M10 model=pmos_lvt nfin=3 m=1 note="isolates the dynamic state node"}
C {devices/lab_pin.sym} 340 30 0 1 {name=l37 lab=qb}
C {devices/lab_pin.sym} 300 0 0 0 {name=l38 lab=state}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l40 lab=vdd}
C {symbols/nfet.sym} 320 120 0 0 {name=M11 model=nmos_lvt nfin=3 m=1 note="isolates the dynamic state node"}
C {devices/lab_pin.sym} 340 90 0 1 {name=l41 lab=qb}
C {devices/lab_pin.sym} 300 120 0 0 {name=l42 lab=state}
C {devices/lab_pin.sym} 340 150 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 340 120 0 1 {name=l44 lab=vss}
C {symbols/pfet.sym} 320 240 0 0 {name=M12 model=pmos_lvt nfin=8 m=1 note="sharp edges into three TSPC flops"}
C {devices/lab_pin.sym} 340 270 0 1 {name=l45 lab=q}
C {devices/lab_pin.sym} 300 240 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 340 210 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 340 240 0 1 {name=l48 lab=vdd}
C {symbols/nfet.sym} 320 360 0 0 {name=M13 model=nmos_lvt nfin=8 m=1 note="sharp edges into three TSPC flops"}
C {devices/lab_pin.sym} 340 330 0 1 {name=l49 lab=q}
C {devices/lab_pin.sym} 300 360 0 0 {name=l50 lab=qb}
C {devices/lab_pin.sym} 340 390 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 340 360 0 1 {name=l52 lab=vss}
C {symbols/cap.sym} 0 1280 0 0 {name=C1 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l53 lab=toggle_first}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l54 lab=vss}
C {symbols/cap.sym} 120 1280 0 0 {name=C2 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 120 1250 0 0 {name=l55 lab=state}
C {devices/lab_pin.sym} 120 1310 0 0 {name=l56 lab=vss}
C {symbols/cap.sym} 240 1280 0 0 {name=C3 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 240 1250 0 0 {name=l57 lab=toggle_stack1}
C {devices/lab_pin.sym} 240 1310 0 0 {name=l58 lab=vss}
C {symbols/cap.sym} 360 1280 0 0 {name=C4 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 360 1250 0 0 {name=l59 lab=toggle_second}
C {devices/lab_pin.sym} 360 1310 0 0 {name=l60 lab=vss}
C {symbols/cap.sym} 480 1280 0 0 {name=C5 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 480 1250 0 0 {name=l61 lab=toggle_second_stack}
C {devices/lab_pin.sym} 480 1310 0 0 {name=l62 lab=vss}
C {symbols/cap.sym} 600 1280 0 0 {name=C6 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 600 1250 0 0 {name=l63 lab=state_stack}
C {devices/lab_pin.sym} 600 1310 0 0 {name=l64 lab=vss}
