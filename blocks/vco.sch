v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco.sch    three-stage starved ring with a band bank} 0 -300 0 0 0.6 0.6 {}
T {Drawn by ring_sch.py from its device lists} 0 -250 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=band4}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=band3}
C {devices/ipin.sym} -300 150 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} -300 180 0 0 {name=p7 lab=band1}
C {devices/ipin.sym} -300 210 0 0 {name=p8 lab=band0}
C {devices/opin.sym} -300 240 0 0 {name=p9 lab=out}
T {stage 1} -40 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ring1_up1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ring3}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {symbols/pfet.sym} 0 120 0 0 {name=M2 model=pmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5 lab=ring1_up2}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=ring3}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=ring1_up1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vdd}
C {symbols/pfet.sym} 0 240 0 0 {name=M3 model=pmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=ring1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=ring3}
C {devices/lab_pin.sym} 20 210 0 1 {name=l11 lab=ring1_up2}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 lab=vdd}
C {symbols/nfet.sym} 0 360 0 0 {name=M4 model=nmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 lab=ring1}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=ring3}
C {devices/lab_pin.sym} 20 390 0 1 {name=l15 lab=ring1_down}
C {devices/lab_pin.sym} 20 360 0 1 {name=l16 lab=vss}
C {symbols/nfet.sym} 0 480 0 0 {name=M5 model=nmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 20 450 0 1 {name=l17 lab=ring1_down}
C {devices/lab_pin.sym} -20 480 0 0 {name=l18 lab=ring3}
C {devices/lab_pin.sym} 20 510 0 1 {name=l19 lab=ring1_foot}
C {devices/lab_pin.sym} 20 480 0 1 {name=l20 lab=vss}
C {symbols/nfet.sym} 0 600 0 0 {name=M6 model=nmos_lvt nfin=2 m=64 note="fixed footer, keeps the starving light"}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 lab=ring1_foot}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24 lab=vss}
C {symbols/nfet.sym} 0 720 0 0 {name=M7 model=nmos_slvt nfin=2 m=64 note="starving by vctrl, low threshold for 0.2 V"}
C {devices/lab_pin.sym} 20 690 0 1 {name=l25 lab=ring1_foot}
C {devices/lab_pin.sym} -20 720 0 0 {name=l26 lab=vctrl}
C {devices/lab_pin.sym} 20 750 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l28 lab=vss}
C {symbols/cap.sym} 0 840 0 0 {name=C1 value="\{10f*cscale\}" note="fixed load, sets the top band"}
C {devices/lab_pin.sym} 0 810 0 0 {name=l29 lab=ring1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l30 lab=vss}
T {stage 2} 280 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 320 0 0 0 {name=M8 model=pmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 340 30 0 1 {name=l31 lab=ring2_up1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l32 lab=ring1}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 340 0 0 1 {name=l34 lab=vdd}
C {symbols/pfet.sym} 320 120 0 0 {name=M9 model=pmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 340 150 0 1 {name=l35 lab=ring2_up2}
C {devices/lab_pin.sym} 300 120 0 0 {name=l36 lab=ring1}
C {devices/lab_pin.sym} 340 90 0 1 {name=l37 lab=ring2_up1}
C {devices/lab_pin.sym} 340 120 0 1 {name=l38 lab=vdd}
C {symbols/pfet.sym} 320 240 0 0 {name=M10 model=pmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 340 270 0 1 {name=l39 lab=ring2}
C {devices/lab_pin.sym} 300 240 0 0 {name=l40 lab=ring1}
C {devices/lab_pin.sym} 340 210 0 1 {name=l41 lab=ring2_up2}
C {devices/lab_pin.sym} 340 240 0 1 {name=l42 lab=vdd}
C {symbols/nfet.sym} 320 360 0 0 {name=M11 model=nmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 340 330 0 1 {name=l43 lab=ring2}
C {devices/lab_pin.sym} 300 360 0 0 {name=l44 lab=ring1}
C {devices/lab_pin.sym} 340 390 0 1 {name=l45 lab=ring2_down}
C {devices/lab_pin.sym} 340 360 0 1 {name=l46 lab=vss}
C {symbols/nfet.sym} 320 480 0 0 {name=M12 model=nmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 340 450 0 1 {name=l47 lab=ring2_down}
C {devices/lab_pin.sym} 300 480 0 0 {name=l48 lab=ring1}
C {devices/lab_pin.sym} 340 510 0 1 {name=l49 lab=ring2_foot}
C {devices/lab_pin.sym} 340 480 0 1 {name=l50 lab=vss}
C {symbols/nfet.sym} 320 600 0 0 {name=M13 model=nmos_lvt nfin=2 m=64 note="fixed footer, keeps the starving light"}
C {devices/lab_pin.sym} 340 570 0 1 {name=l51 lab=ring2_foot}
C {devices/lab_pin.sym} 300 600 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 340 630 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 340 600 0 1 {name=l54 lab=vss}
C {symbols/nfet.sym} 320 720 0 0 {name=M14 model=nmos_slvt nfin=2 m=64 note="starving by vctrl, low threshold for 0.2 V"}
C {devices/lab_pin.sym} 340 690 0 1 {name=l55 lab=ring2_foot}
C {devices/lab_pin.sym} 300 720 0 0 {name=l56 lab=vctrl}
C {devices/lab_pin.sym} 340 750 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 340 720 0 1 {name=l58 lab=vss}
C {symbols/cap.sym} 320 840 0 0 {name=C2 value="\{10f*cscale\}" note="fixed load, sets the top band"}
C {devices/lab_pin.sym} 320 810 0 0 {name=l59 lab=ring2}
C {devices/lab_pin.sym} 320 870 0 0 {name=l60 lab=vss}
T {stage 3} 600 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 640 0 0 0 {name=M15 model=pmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 660 30 0 1 {name=l61 lab=ring3_up1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l62 lab=ring2}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l64 lab=vdd}
C {symbols/pfet.sym} 640 120 0 0 {name=M16 model=pmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 660 150 0 1 {name=l65 lab=ring3_up2}
C {devices/lab_pin.sym} 620 120 0 0 {name=l66 lab=ring2}
C {devices/lab_pin.sym} 660 90 0 1 {name=l67 lab=ring3_up1}
C {devices/lab_pin.sym} 660 120 0 1 {name=l68 lab=vdd}
C {symbols/pfet.sym} 640 240 0 0 {name=M17 model=pmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 660 270 0 1 {name=l69 lab=ring3}
C {devices/lab_pin.sym} 620 240 0 0 {name=l70 lab=ring2}
C {devices/lab_pin.sym} 660 210 0 1 {name=l71 lab=ring3_up2}
C {devices/lab_pin.sym} 660 240 0 1 {name=l72 lab=vdd}
C {symbols/nfet.sym} 640 360 0 0 {name=M18 model=nmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 660 330 0 1 {name=l73 lab=ring3}
C {devices/lab_pin.sym} 620 360 0 0 {name=l74 lab=ring2}
C {devices/lab_pin.sym} 660 390 0 1 {name=l75 lab=ring3_down}
C {devices/lab_pin.sym} 660 360 0 1 {name=l76 lab=vss}
C {symbols/nfet.sym} 640 480 0 0 {name=M19 model=nmos_lvt nfin=4 m=64 note="stacked for lower flicker noise"}
C {devices/lab_pin.sym} 660 450 0 1 {name=l77 lab=ring3_down}
C {devices/lab_pin.sym} 620 480 0 0 {name=l78 lab=ring2}
C {devices/lab_pin.sym} 660 510 0 1 {name=l79 lab=ring3_foot}
C {devices/lab_pin.sym} 660 480 0 1 {name=l80 lab=vss}
C {symbols/nfet.sym} 640 600 0 0 {name=M20 model=nmos_lvt nfin=2 m=64 note="fixed footer, keeps the starving light"}
C {devices/lab_pin.sym} 660 570 0 1 {name=l81 lab=ring3_foot}
C {devices/lab_pin.sym} 620 600 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 660 630 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 660 600 0 1 {name=l84 lab=vss}
C {symbols/nfet.sym} 640 720 0 0 {name=M21 model=nmos_slvt nfin=2 m=64 note="starving by vctrl, low threshold for 0.2 V"}
C {devices/lab_pin.sym} 660 690 0 1 {name=l85 lab=ring3_foot}
C {devices/lab_pin.sym} 620 720 0 0 {name=l86 lab=vctrl}
C {devices/lab_pin.sym} 660 750 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 660 720 0 1 {name=l88 lab=vss}
C {symbols/cap.sym} 640 840 0 0 {name=C3 value="\{10f*cscale\}" note="fixed load, sets the top band"}
C {devices/lab_pin.sym} 640 810 0 0 {name=l89 lab=ring3}
C {devices/lab_pin.sym} 640 870 0 0 {name=l90 lab=vss}
T {bank 1} 920 -120 0 0 0.3 0.3 {}
C {symbols/cap.sym} 960 0 0 0 {name=C4 value="\{5.5f*cscale\}" note="fine step 1"}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l91 lab=ring1}
C {devices/lab_pin.sym} 960 30 0 0 {name=l92 lab=ring1_fine0}
C {symbols/nfet.sym} 960 120 0 0 {name=M22 model=nmos_lvt nfin=4 m=4 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 980 90 0 1 {name=l93 lab=ring1_fine0}
C {devices/lab_pin.sym} 940 120 0 0 {name=l94 lab=select0}
C {devices/lab_pin.sym} 980 150 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 980 120 0 1 {name=l96 lab=vss}
C {symbols/res.sym} 960 240 0 0 {name=R1 value="\{1.8meg*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 960 210 0 0 {name=l97 lab=ring1_fine0}
C {devices/lab_pin.sym} 960 270 0 0 {name=l98 lab=band0}
C {symbols/cap.sym} 960 360 0 0 {name=C5 value="\{11f*cscale\}" note="fine step 2"}
C {devices/lab_pin.sym} 960 330 0 0 {name=l99 lab=ring1}
C {devices/lab_pin.sym} 960 390 0 0 {name=l100 lab=ring1_fine1}
C {symbols/nfet.sym} 960 480 0 0 {name=M23 model=nmos_lvt nfin=4 m=8 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 980 450 0 1 {name=l101 lab=ring1_fine1}
C {devices/lab_pin.sym} 940 480 0 0 {name=l102 lab=select1}
C {devices/lab_pin.sym} 980 510 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 980 480 0 1 {name=l104 lab=vss}
C {symbols/res.sym} 960 600 0 0 {name=R2 value="\{910k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 960 570 0 0 {name=l105 lab=ring1_fine1}
C {devices/lab_pin.sym} 960 630 0 0 {name=l106 lab=band1}
C {symbols/cap.sym} 960 720 0 0 {name=C6 value="\{22f*cscale\}" note="fine step 4"}
C {devices/lab_pin.sym} 960 690 0 0 {name=l107 lab=ring1}
C {devices/lab_pin.sym} 960 750 0 0 {name=l108 lab=ring1_fine2}
C {symbols/nfet.sym} 960 840 0 0 {name=M24 model=nmos_lvt nfin=4 m=16 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 980 810 0 1 {name=l109 lab=ring1_fine2}
C {devices/lab_pin.sym} 940 840 0 0 {name=l110 lab=select2}
C {devices/lab_pin.sym} 980 870 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 980 840 0 1 {name=l112 lab=vss}
C {symbols/res.sym} 960 960 0 0 {name=R3 value="\{450k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 960 930 0 0 {name=l113 lab=ring1_fine2}
C {devices/lab_pin.sym} 960 990 0 0 {name=l114 lab=band2}
C {symbols/cap.sym} 960 1080 0 0 {name=C7 value="\{44f*cscale\}" note="fine step 8"}
C {devices/lab_pin.sym} 960 1050 0 0 {name=l115 lab=ring1}
C {devices/lab_pin.sym} 960 1110 0 0 {name=l116 lab=ring1_fine3}
C {symbols/nfet.sym} 960 1200 0 0 {name=M25 model=nmos_lvt nfin=4 m=32 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l117 lab=ring1_fine3}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l118 lab=select3}
C {devices/lab_pin.sym} 980 1230 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 980 1200 0 1 {name=l120 lab=vss}
C {symbols/res.sym} 960 1320 0 0 {name=R4 value="\{230k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 960 1290 0 0 {name=l121 lab=ring1_fine3}
C {devices/lab_pin.sym} 960 1350 0 0 {name=l122 lab=band3}
C {symbols/cap.sym} 960 1440 0 0 {name=C8 value="\{5f*cscale\}" note="low half step 1"}
C {devices/lab_pin.sym} 960 1410 0 0 {name=l123 lab=ring1}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l124 lab=ring1_low0}
C {symbols/nfet.sym} 960 1560 0 0 {name=M26 model=nmos_lvt nfin=4 m=3 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 980 1530 0 1 {name=l125 lab=ring1_low0}
C {devices/lab_pin.sym} 940 1560 0 0 {name=l126 lab=select0}
C {devices/lab_pin.sym} 980 1590 0 1 {name=l127 lab=ring1_half}
C {devices/lab_pin.sym} 980 1560 0 1 {name=l128 lab=vss}
C {symbols/res.sym} 960 1680 0 0 {name=R5 value="\{2meg*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 960 1650 0 0 {name=l129 lab=ring1_low0}
C {devices/lab_pin.sym} 960 1710 0 0 {name=l130 lab=vdd}
C {symbols/cap.sym} 960 1800 0 0 {name=C9 value="\{10f*cscale\}" note="low half step 2"}
C {devices/lab_pin.sym} 960 1770 0 0 {name=l131 lab=ring1}
C {devices/lab_pin.sym} 960 1830 0 0 {name=l132 lab=ring1_low1}
C {symbols/nfet.sym} 960 1920 0 0 {name=M27 model=nmos_lvt nfin=4 m=6 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 980 1890 0 1 {name=l133 lab=ring1_low1}
C {devices/lab_pin.sym} 940 1920 0 0 {name=l134 lab=select1}
C {devices/lab_pin.sym} 980 1950 0 1 {name=l135 lab=ring1_half}
C {devices/lab_pin.sym} 980 1920 0 1 {name=l136 lab=vss}
C {symbols/res.sym} 960 2040 0 0 {name=R6 value="\{1meg*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 960 2010 0 0 {name=l137 lab=ring1_low1}
C {devices/lab_pin.sym} 960 2070 0 0 {name=l138 lab=vdd}
C {symbols/cap.sym} 960 2160 0 0 {name=C10 value="\{20f*cscale\}" note="low half step 4"}
C {devices/lab_pin.sym} 960 2130 0 0 {name=l139 lab=ring1}
C {devices/lab_pin.sym} 960 2190 0 0 {name=l140 lab=ring1_low2}
C {symbols/nfet.sym} 960 2280 0 0 {name=M28 model=nmos_lvt nfin=4 m=12 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 980 2250 0 1 {name=l141 lab=ring1_low2}
C {devices/lab_pin.sym} 940 2280 0 0 {name=l142 lab=select2}
C {devices/lab_pin.sym} 980 2310 0 1 {name=l143 lab=ring1_half}
C {devices/lab_pin.sym} 980 2280 0 1 {name=l144 lab=vss}
C {symbols/res.sym} 960 2400 0 0 {name=R7 value="\{500k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 960 2370 0 0 {name=l145 lab=ring1_low2}
C {devices/lab_pin.sym} 960 2430 0 0 {name=l146 lab=vdd}
C {symbols/cap.sym} 960 2520 0 0 {name=C11 value="\{40f*cscale\}" note="low half step 8"}
C {devices/lab_pin.sym} 960 2490 0 0 {name=l147 lab=ring1}
C {devices/lab_pin.sym} 960 2550 0 0 {name=l148 lab=ring1_low3}
C {symbols/nfet.sym} 960 2640 0 0 {name=M29 model=nmos_lvt nfin=4 m=24 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 980 2610 0 1 {name=l149 lab=ring1_low3}
C {devices/lab_pin.sym} 940 2640 0 0 {name=l150 lab=select3}
C {devices/lab_pin.sym} 980 2670 0 1 {name=l151 lab=ring1_half}
C {devices/lab_pin.sym} 980 2640 0 1 {name=l152 lab=vss}
C {symbols/res.sym} 960 2760 0 0 {name=R8 value="\{250k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 960 2730 0 0 {name=l153 lab=ring1_low3}
C {devices/lab_pin.sym} 960 2790 0 0 {name=l154 lab=vdd}
C {symbols/cap.sym} 960 2880 0 0 {name=C12 value="\{90f*cscale\}" note="half step"}
C {devices/lab_pin.sym} 960 2850 0 0 {name=l155 lab=ring1}
C {devices/lab_pin.sym} 960 2910 0 0 {name=l156 lab=ring1_half}
C {symbols/nfet.sym} 960 3000 0 0 {name=M30 model=nmos_lvt nfin=4 m=64 note="switch, carries the half and low capacitors"}
C {devices/lab_pin.sym} 980 2970 0 1 {name=l157 lab=ring1_half}
C {devices/lab_pin.sym} 940 3000 0 0 {name=l158 lab=select4}
C {devices/lab_pin.sym} 980 3030 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 980 3000 0 1 {name=l160 lab=vss}
C {symbols/res.sym} 960 3120 0 0 {name=R9 value="\{110k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 960 3090 0 0 {name=l161 lab=ring1_half}
C {devices/lab_pin.sym} 960 3150 0 0 {name=l162 lab=band4}
T {bank 2} 1240 -120 0 0 0.3 0.3 {}
C {symbols/cap.sym} 1280 0 0 0 {name=C13 value="\{5.5f*cscale\}" note="fine step 1"}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l163 lab=ring2}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l164 lab=ring2_fine0}
C {symbols/nfet.sym} 1280 120 0 0 {name=M31 model=nmos_lvt nfin=4 m=4 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 1300 90 0 1 {name=l165 lab=ring2_fine0}
C {devices/lab_pin.sym} 1260 120 0 0 {name=l166 lab=select0}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1300 120 0 1 {name=l168 lab=vss}
C {symbols/res.sym} 1280 240 0 0 {name=R10 value="\{1.8meg*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1280 210 0 0 {name=l169 lab=ring2_fine0}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l170 lab=band0}
C {symbols/cap.sym} 1280 360 0 0 {name=C14 value="\{11f*cscale\}" note="fine step 2"}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l171 lab=ring2}
C {devices/lab_pin.sym} 1280 390 0 0 {name=l172 lab=ring2_fine1}
C {symbols/nfet.sym} 1280 480 0 0 {name=M32 model=nmos_lvt nfin=4 m=8 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l173 lab=ring2_fine1}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l174 lab=select1}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l176 lab=vss}
C {symbols/res.sym} 1280 600 0 0 {name=R11 value="\{910k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l177 lab=ring2_fine1}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l178 lab=band1}
C {symbols/cap.sym} 1280 720 0 0 {name=C15 value="\{22f*cscale\}" note="fine step 4"}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l179 lab=ring2}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l180 lab=ring2_fine2}
C {symbols/nfet.sym} 1280 840 0 0 {name=M33 model=nmos_lvt nfin=4 m=16 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l181 lab=ring2_fine2}
C {devices/lab_pin.sym} 1260 840 0 0 {name=l182 lab=select2}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1300 840 0 1 {name=l184 lab=vss}
C {symbols/res.sym} 1280 960 0 0 {name=R12 value="\{450k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l185 lab=ring2_fine2}
C {devices/lab_pin.sym} 1280 990 0 0 {name=l186 lab=band2}
C {symbols/cap.sym} 1280 1080 0 0 {name=C16 value="\{44f*cscale\}" note="fine step 8"}
C {devices/lab_pin.sym} 1280 1050 0 0 {name=l187 lab=ring2}
C {devices/lab_pin.sym} 1280 1110 0 0 {name=l188 lab=ring2_fine3}
C {symbols/nfet.sym} 1280 1200 0 0 {name=M34 model=nmos_lvt nfin=4 m=32 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l189 lab=ring2_fine3}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l190 lab=select3}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l192 lab=vss}
C {symbols/res.sym} 1280 1320 0 0 {name=R13 value="\{230k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1280 1290 0 0 {name=l193 lab=ring2_fine3}
C {devices/lab_pin.sym} 1280 1350 0 0 {name=l194 lab=band3}
C {symbols/cap.sym} 1280 1440 0 0 {name=C17 value="\{5f*cscale\}" note="low half step 1"}
C {devices/lab_pin.sym} 1280 1410 0 0 {name=l195 lab=ring2}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l196 lab=ring2_low0}
C {symbols/nfet.sym} 1280 1560 0 0 {name=M35 model=nmos_lvt nfin=4 m=3 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 1300 1530 0 1 {name=l197 lab=ring2_low0}
C {devices/lab_pin.sym} 1260 1560 0 0 {name=l198 lab=select0}
C {devices/lab_pin.sym} 1300 1590 0 1 {name=l199 lab=ring2_half}
C {devices/lab_pin.sym} 1300 1560 0 1 {name=l200 lab=vss}
C {symbols/res.sym} 1280 1680 0 0 {name=R14 value="\{2meg*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1280 1650 0 0 {name=l201 lab=ring2_low0}
C {devices/lab_pin.sym} 1280 1710 0 0 {name=l202 lab=vdd}
C {symbols/cap.sym} 1280 1800 0 0 {name=C18 value="\{10f*cscale\}" note="low half step 2"}
C {devices/lab_pin.sym} 1280 1770 0 0 {name=l203 lab=ring2}
C {devices/lab_pin.sym} 1280 1830 0 0 {name=l204 lab=ring2_low1}
C {symbols/nfet.sym} 1280 1920 0 0 {name=M36 model=nmos_lvt nfin=4 m=6 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 1300 1890 0 1 {name=l205 lab=ring2_low1}
C {devices/lab_pin.sym} 1260 1920 0 0 {name=l206 lab=select1}
C {devices/lab_pin.sym} 1300 1950 0 1 {name=l207 lab=ring2_half}
C {devices/lab_pin.sym} 1300 1920 0 1 {name=l208 lab=vss}
C {symbols/res.sym} 1280 2040 0 0 {name=R15 value="\{1meg*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1280 2010 0 0 {name=l209 lab=ring2_low1}
C {devices/lab_pin.sym} 1280 2070 0 0 {name=l210 lab=vdd}
C {symbols/cap.sym} 1280 2160 0 0 {name=C19 value="\{20f*cscale\}" note="low half step 4"}
C {devices/lab_pin.sym} 1280 2130 0 0 {name=l211 lab=ring2}
C {devices/lab_pin.sym} 1280 2190 0 0 {name=l212 lab=ring2_low2}
C {symbols/nfet.sym} 1280 2280 0 0 {name=M37 model=nmos_lvt nfin=4 m=12 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 1300 2250 0 1 {name=l213 lab=ring2_low2}
C {devices/lab_pin.sym} 1260 2280 0 0 {name=l214 lab=select2}
C {devices/lab_pin.sym} 1300 2310 0 1 {name=l215 lab=ring2_half}
C {devices/lab_pin.sym} 1300 2280 0 1 {name=l216 lab=vss}
C {symbols/res.sym} 1280 2400 0 0 {name=R16 value="\{500k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1280 2370 0 0 {name=l217 lab=ring2_low2}
C {devices/lab_pin.sym} 1280 2430 0 0 {name=l218 lab=vdd}
C {symbols/cap.sym} 1280 2520 0 0 {name=C20 value="\{40f*cscale\}" note="low half step 8"}
C {devices/lab_pin.sym} 1280 2490 0 0 {name=l219 lab=ring2}
C {devices/lab_pin.sym} 1280 2550 0 0 {name=l220 lab=ring2_low3}
C {symbols/nfet.sym} 1280 2640 0 0 {name=M38 model=nmos_lvt nfin=4 m=24 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 1300 2610 0 1 {name=l221 lab=ring2_low3}
C {devices/lab_pin.sym} 1260 2640 0 0 {name=l222 lab=select3}
C {devices/lab_pin.sym} 1300 2670 0 1 {name=l223 lab=ring2_half}
C {devices/lab_pin.sym} 1300 2640 0 1 {name=l224 lab=vss}
C {symbols/res.sym} 1280 2760 0 0 {name=R17 value="\{250k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1280 2730 0 0 {name=l225 lab=ring2_low3}
C {devices/lab_pin.sym} 1280 2790 0 0 {name=l226 lab=vdd}
C {symbols/cap.sym} 1280 2880 0 0 {name=C21 value="\{90f*cscale\}" note="half step"}
C {devices/lab_pin.sym} 1280 2850 0 0 {name=l227 lab=ring2}
C {devices/lab_pin.sym} 1280 2910 0 0 {name=l228 lab=ring2_half}
C {symbols/nfet.sym} 1280 3000 0 0 {name=M39 model=nmos_lvt nfin=4 m=64 note="switch, carries the half and low capacitors"}
C {devices/lab_pin.sym} 1300 2970 0 1 {name=l229 lab=ring2_half}
C {devices/lab_pin.sym} 1260 3000 0 0 {name=l230 lab=select4}
C {devices/lab_pin.sym} 1300 3030 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1300 3000 0 1 {name=l232 lab=vss}
C {symbols/res.sym} 1280 3120 0 0 {name=R18 value="\{110k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1280 3090 0 0 {name=l233 lab=ring2_half}
C {devices/lab_pin.sym} 1280 3150 0 0 {name=l234 lab=band4}
T {bank 3} 1560 -120 0 0 0.3 0.3 {}
C {symbols/cap.sym} 1600 0 0 0 {name=C22 value="\{5.5f*cscale\}" note="fine step 1"}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l235 lab=ring3}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l236 lab=ring3_fine0}
C {symbols/nfet.sym} 1600 120 0 0 {name=M40 model=nmos_lvt nfin=4 m=4 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 1620 90 0 1 {name=l237 lab=ring3_fine0}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l238 lab=select0}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l240 lab=vss}
C {symbols/res.sym} 1600 240 0 0 {name=R19 value="\{1.8meg*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1600 210 0 0 {name=l241 lab=ring3_fine0}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l242 lab=band0}
C {symbols/cap.sym} 1600 360 0 0 {name=C23 value="\{11f*cscale\}" note="fine step 2"}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l243 lab=ring3}
C {devices/lab_pin.sym} 1600 390 0 0 {name=l244 lab=ring3_fine1}
C {symbols/nfet.sym} 1600 480 0 0 {name=M41 model=nmos_lvt nfin=4 m=8 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l245 lab=ring3_fine1}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l246 lab=select1}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l248 lab=vss}
C {symbols/res.sym} 1600 600 0 0 {name=R20 value="\{910k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l249 lab=ring3_fine1}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l250 lab=band1}
C {symbols/cap.sym} 1600 720 0 0 {name=C24 value="\{22f*cscale\}" note="fine step 4"}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l251 lab=ring3}
C {devices/lab_pin.sym} 1600 750 0 0 {name=l252 lab=ring3_fine2}
C {symbols/nfet.sym} 1600 840 0 0 {name=M42 model=nmos_lvt nfin=4 m=16 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l253 lab=ring3_fine2}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l254 lab=select2}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1620 840 0 1 {name=l256 lab=vss}
C {symbols/res.sym} 1600 960 0 0 {name=R21 value="\{450k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l257 lab=ring3_fine2}
C {devices/lab_pin.sym} 1600 990 0 0 {name=l258 lab=band2}
C {symbols/cap.sym} 1600 1080 0 0 {name=C25 value="\{44f*cscale\}" note="fine step 8"}
C {devices/lab_pin.sym} 1600 1050 0 0 {name=l259 lab=ring3}
C {devices/lab_pin.sym} 1600 1110 0 0 {name=l260 lab=ring3_fine3}
C {symbols/nfet.sym} 1600 1200 0 0 {name=M43 model=nmos_lvt nfin=4 m=32 note="switch, on resistance well below the capacitor's"}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l261 lab=ring3_fine3}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l262 lab=select3}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l264 lab=vss}
C {symbols/res.sym} 1600 1320 0 0 {name=R22 value="\{230k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1600 1290 0 0 {name=l265 lab=ring3_fine3}
C {devices/lab_pin.sym} 1600 1350 0 0 {name=l266 lab=band3}
C {symbols/cap.sym} 1600 1440 0 0 {name=C26 value="\{5f*cscale\}" note="low half step 1"}
C {devices/lab_pin.sym} 1600 1410 0 0 {name=l267 lab=ring3}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l268 lab=ring3_low0}
C {symbols/nfet.sym} 1600 1560 0 0 {name=M44 model=nmos_lvt nfin=4 m=3 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l269 lab=ring3_low0}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l270 lab=select0}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l271 lab=ring3_half}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l272 lab=vss}
C {symbols/res.sym} 1600 1680 0 0 {name=R23 value="\{2meg*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1600 1650 0 0 {name=l273 lab=ring3_low0}
C {devices/lab_pin.sym} 1600 1710 0 0 {name=l274 lab=vdd}
C {symbols/cap.sym} 1600 1800 0 0 {name=C27 value="\{10f*cscale\}" note="low half step 2"}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l275 lab=ring3}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l276 lab=ring3_low1}
C {symbols/nfet.sym} 1600 1920 0 0 {name=M45 model=nmos_lvt nfin=4 m=6 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 1620 1890 0 1 {name=l277 lab=ring3_low1}
C {devices/lab_pin.sym} 1580 1920 0 0 {name=l278 lab=select1}
C {devices/lab_pin.sym} 1620 1950 0 1 {name=l279 lab=ring3_half}
C {devices/lab_pin.sym} 1620 1920 0 1 {name=l280 lab=vss}
C {symbols/res.sym} 1600 2040 0 0 {name=R24 value="\{1meg*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1600 2010 0 0 {name=l281 lab=ring3_low1}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l282 lab=vdd}
C {symbols/cap.sym} 1600 2160 0 0 {name=C28 value="\{20f*cscale\}" note="low half step 4"}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l283 lab=ring3}
C {devices/lab_pin.sym} 1600 2190 0 0 {name=l284 lab=ring3_low2}
C {symbols/nfet.sym} 1600 2280 0 0 {name=M46 model=nmos_lvt nfin=4 m=12 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l285 lab=ring3_low2}
C {devices/lab_pin.sym} 1580 2280 0 0 {name=l286 lab=select2}
C {devices/lab_pin.sym} 1620 2310 0 1 {name=l287 lab=ring3_half}
C {devices/lab_pin.sym} 1620 2280 0 1 {name=l288 lab=vss}
C {symbols/res.sym} 1600 2400 0 0 {name=R25 value="\{500k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l289 lab=ring3_low2}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l290 lab=vdd}
C {symbols/cap.sym} 1600 2520 0 0 {name=C29 value="\{40f*cscale\}" note="low half step 8"}
C {devices/lab_pin.sym} 1600 2490 0 0 {name=l291 lab=ring3}
C {devices/lab_pin.sym} 1600 2550 0 0 {name=l292 lab=ring3_low3}
C {symbols/nfet.sym} 1600 2640 0 0 {name=M47 model=nmos_lvt nfin=4 m=24 note="switch, in series with the half switch"}
C {devices/lab_pin.sym} 1620 2610 0 1 {name=l293 lab=ring3_low3}
C {devices/lab_pin.sym} 1580 2640 0 0 {name=l294 lab=select3}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l295 lab=ring3_half}
C {devices/lab_pin.sym} 1620 2640 0 1 {name=l296 lab=vss}
C {symbols/res.sym} 1600 2760 0 0 {name=R26 value="\{250k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1600 2730 0 0 {name=l297 lab=ring3_low3}
C {devices/lab_pin.sym} 1600 2790 0 0 {name=l298 lab=vdd}
C {symbols/cap.sym} 1600 2880 0 0 {name=C30 value="\{90f*cscale\}" note="half step"}
C {devices/lab_pin.sym} 1600 2850 0 0 {name=l299 lab=ring3}
C {devices/lab_pin.sym} 1600 2910 0 0 {name=l300 lab=ring3_half}
C {symbols/nfet.sym} 1600 3000 0 0 {name=M48 model=nmos_lvt nfin=4 m=64 note="switch, carries the half and low capacitors"}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l301 lab=ring3_half}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l302 lab=select4}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1620 3000 0 1 {name=l304 lab=vss}
C {symbols/res.sym} 1600 3120 0 0 {name=R27 value="\{110k*rscale\}" note="holds the open switch off"}
C {devices/lab_pin.sym} 1600 3090 0 0 {name=l305 lab=ring3_half}
C {devices/lab_pin.sym} 1600 3150 0 0 {name=l306 lab=band4}
T {band select} 1880 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 1920 0 0 0 {name=M49 model=pmos_lvt nfin=2 m=1 note="static, drives the switch gates"}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l307 lab=select0}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l308 lab=band0}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l310 lab=vdd}
C {symbols/nfet.sym} 1920 120 0 0 {name=M50 model=nmos_lvt nfin=2 m=1 note="static, drives the switch gates"}
C {devices/lab_pin.sym} 1940 90 0 1 {name=l311 lab=select0}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l312 lab=band0}
C {devices/lab_pin.sym} 1940 150 0 1 {name=l313 lab=vss}
C {devices/lab_pin.sym} 1940 120 0 1 {name=l314 lab=vss}
C {symbols/pfet.sym} 1920 240 0 0 {name=M51 model=pmos_lvt nfin=2 m=1 note="static, drives the switch gates"}
C {devices/lab_pin.sym} 1940 270 0 1 {name=l315 lab=select1}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l316 lab=band1}
C {devices/lab_pin.sym} 1940 210 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l318 lab=vdd}
C {symbols/nfet.sym} 1920 360 0 0 {name=M52 model=nmos_lvt nfin=2 m=1 note="static, drives the switch gates"}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l319 lab=select1}
C {devices/lab_pin.sym} 1900 360 0 0 {name=l320 lab=band1}
C {devices/lab_pin.sym} 1940 390 0 1 {name=l321 lab=vss}
C {devices/lab_pin.sym} 1940 360 0 1 {name=l322 lab=vss}
C {symbols/pfet.sym} 1920 480 0 0 {name=M53 model=pmos_lvt nfin=2 m=1 note="static, drives the switch gates"}
C {devices/lab_pin.sym} 1940 510 0 1 {name=l323 lab=select2}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l324 lab=band2}
C {devices/lab_pin.sym} 1940 450 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1940 480 0 1 {name=l326 lab=vdd}
C {symbols/nfet.sym} 1920 600 0 0 {name=M54 model=nmos_lvt nfin=2 m=1 note="static, drives the switch gates"}
C {devices/lab_pin.sym} 1940 570 0 1 {name=l327 lab=select2}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l328 lab=band2}
C {devices/lab_pin.sym} 1940 630 0 1 {name=l329 lab=vss}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l330 lab=vss}
C {symbols/pfet.sym} 1920 720 0 0 {name=M55 model=pmos_lvt nfin=2 m=1 note="static, drives the switch gates"}
C {devices/lab_pin.sym} 1940 750 0 1 {name=l331 lab=select3}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l332 lab=band3}
C {devices/lab_pin.sym} 1940 690 0 1 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 1940 720 0 1 {name=l334 lab=vdd}
C {symbols/nfet.sym} 1920 840 0 0 {name=M56 model=nmos_lvt nfin=2 m=1 note="static, drives the switch gates"}
C {devices/lab_pin.sym} 1940 810 0 1 {name=l335 lab=select3}
C {devices/lab_pin.sym} 1900 840 0 0 {name=l336 lab=band3}
C {devices/lab_pin.sym} 1940 870 0 1 {name=l337 lab=vss}
C {devices/lab_pin.sym} 1940 840 0 1 {name=l338 lab=vss}
C {symbols/pfet.sym} 1920 960 0 0 {name=M57 model=pmos_lvt nfin=2 m=1 note="static, drives the switch gates"}
C {devices/lab_pin.sym} 1940 990 0 1 {name=l339 lab=select4}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l340 lab=band4}
C {devices/lab_pin.sym} 1940 930 0 1 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 1940 960 0 1 {name=l342 lab=vdd}
C {symbols/nfet.sym} 1920 1080 0 0 {name=M58 model=nmos_lvt nfin=2 m=1 note="static, drives the switch gates"}
C {devices/lab_pin.sym} 1940 1050 0 1 {name=l343 lab=select4}
C {devices/lab_pin.sym} 1900 1080 0 0 {name=l344 lab=band4}
C {devices/lab_pin.sym} 1940 1110 0 1 {name=l345 lab=vss}
C {devices/lab_pin.sym} 1940 1080 0 1 {name=l346 lab=vss}
T {output} 2200 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 2240 0 0 0 {name=M59 model=pmos_lvt nfin=3 m=1 note="light tap on the ring"}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l347 lab=tap}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l348 lab=ring3}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l349 lab=vdd}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l350 lab=vdd}
C {symbols/nfet.sym} 2240 120 0 0 {name=M60 model=nmos_lvt nfin=2 m=1 note="light tap on the ring"}
C {devices/lab_pin.sym} 2260 90 0 1 {name=l351 lab=tap}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l352 lab=ring3}
C {devices/lab_pin.sym} 2260 150 0 1 {name=l353 lab=vss}
C {devices/lab_pin.sym} 2260 120 0 1 {name=l354 lab=vss}
C {symbols/pfet.sym} 2240 240 0 0 {name=M61 model=pmos_lvt nfin=6 m=1 note="full swing into buf and div2"}
C {devices/lab_pin.sym} 2260 270 0 1 {name=l355 lab=out}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l356 lab=tap}
C {devices/lab_pin.sym} 2260 210 0 1 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 2260 240 0 1 {name=l358 lab=vdd}
C {symbols/nfet.sym} 2240 360 0 0 {name=M62 model=nmos_lvt nfin=4 m=1 note="full swing into buf and div2"}
C {devices/lab_pin.sym} 2260 330 0 1 {name=l359 lab=out}
C {devices/lab_pin.sym} 2220 360 0 0 {name=l360 lab=tap}
C {devices/lab_pin.sym} 2260 390 0 1 {name=l361 lab=vss}
C {devices/lab_pin.sym} 2260 360 0 1 {name=l362 lab=vss}
C {symbols/cap.sym} 0 3440 0 0 {name=C31 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 0 3410 0 0 {name=l363 lab=ring1_up1}
C {devices/lab_pin.sym} 0 3470 0 0 {name=l364 lab=vss}
C {symbols/cap.sym} 120 3440 0 0 {name=C32 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 120 3410 0 0 {name=l365 lab=ring3}
C {devices/lab_pin.sym} 120 3470 0 0 {name=l366 lab=vss}
C {symbols/cap.sym} 240 3440 0 0 {name=C33 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 240 3410 0 0 {name=l367 lab=ring1_up2}
C {devices/lab_pin.sym} 240 3470 0 0 {name=l368 lab=vss}
C {symbols/cap.sym} 360 3440 0 0 {name=C34 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 360 3410 0 0 {name=l369 lab=ring1}
C {devices/lab_pin.sym} 360 3470 0 0 {name=l370 lab=vss}
C {symbols/cap.sym} 480 3440 0 0 {name=C35 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 480 3410 0 0 {name=l371 lab=ring1_down}
C {devices/lab_pin.sym} 480 3470 0 0 {name=l372 lab=vss}
C {symbols/cap.sym} 600 3440 0 0 {name=C36 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 600 3410 0 0 {name=l373 lab=ring1_foot}
C {devices/lab_pin.sym} 600 3470 0 0 {name=l374 lab=vss}
C {symbols/cap.sym} 720 3440 0 0 {name=C37 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 720 3410 0 0 {name=l375 lab=ring2_up1}
C {devices/lab_pin.sym} 720 3470 0 0 {name=l376 lab=vss}
C {symbols/cap.sym} 840 3440 0 0 {name=C38 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 840 3410 0 0 {name=l377 lab=ring2_up2}
C {devices/lab_pin.sym} 840 3470 0 0 {name=l378 lab=vss}
C {symbols/cap.sym} 960 3440 0 0 {name=C39 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 960 3410 0 0 {name=l379 lab=ring2}
C {devices/lab_pin.sym} 960 3470 0 0 {name=l380 lab=vss}
C {symbols/cap.sym} 1080 3440 0 0 {name=C40 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1080 3410 0 0 {name=l381 lab=ring2_down}
C {devices/lab_pin.sym} 1080 3470 0 0 {name=l382 lab=vss}
C {symbols/cap.sym} 1200 3440 0 0 {name=C41 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1200 3410 0 0 {name=l383 lab=ring2_foot}
C {devices/lab_pin.sym} 1200 3470 0 0 {name=l384 lab=vss}
C {symbols/cap.sym} 1320 3440 0 0 {name=C42 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1320 3410 0 0 {name=l385 lab=ring3_up1}
C {devices/lab_pin.sym} 1320 3470 0 0 {name=l386 lab=vss}
C {symbols/cap.sym} 1440 3440 0 0 {name=C43 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1440 3410 0 0 {name=l387 lab=ring3_up2}
C {devices/lab_pin.sym} 1440 3470 0 0 {name=l388 lab=vss}
C {symbols/cap.sym} 1560 3440 0 0 {name=C44 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 3410 0 0 {name=l389 lab=ring3_down}
C {devices/lab_pin.sym} 1560 3470 0 0 {name=l390 lab=vss}
C {symbols/cap.sym} 1680 3440 0 0 {name=C45 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1680 3410 0 0 {name=l391 lab=ring3_foot}
C {devices/lab_pin.sym} 1680 3470 0 0 {name=l392 lab=vss}
C {symbols/cap.sym} 1800 3440 0 0 {name=C46 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1800 3410 0 0 {name=l393 lab=ring1_fine0}
C {devices/lab_pin.sym} 1800 3470 0 0 {name=l394 lab=vss}
C {symbols/cap.sym} 0 3600 0 0 {name=C47 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 0 3570 0 0 {name=l395 lab=select0}
C {devices/lab_pin.sym} 0 3630 0 0 {name=l396 lab=vss}
C {symbols/cap.sym} 120 3600 0 0 {name=C48 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 120 3570 0 0 {name=l397 lab=ring1_fine1}
C {devices/lab_pin.sym} 120 3630 0 0 {name=l398 lab=vss}
C {symbols/cap.sym} 240 3600 0 0 {name=C49 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 240 3570 0 0 {name=l399 lab=select1}
C {devices/lab_pin.sym} 240 3630 0 0 {name=l400 lab=vss}
C {symbols/cap.sym} 360 3600 0 0 {name=C50 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 360 3570 0 0 {name=l401 lab=ring1_fine2}
C {devices/lab_pin.sym} 360 3630 0 0 {name=l402 lab=vss}
C {symbols/cap.sym} 480 3600 0 0 {name=C51 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 480 3570 0 0 {name=l403 lab=select2}
C {devices/lab_pin.sym} 480 3630 0 0 {name=l404 lab=vss}
C {symbols/cap.sym} 600 3600 0 0 {name=C52 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 600 3570 0 0 {name=l405 lab=ring1_fine3}
C {devices/lab_pin.sym} 600 3630 0 0 {name=l406 lab=vss}
C {symbols/cap.sym} 720 3600 0 0 {name=C53 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 720 3570 0 0 {name=l407 lab=select3}
C {devices/lab_pin.sym} 720 3630 0 0 {name=l408 lab=vss}
C {symbols/cap.sym} 840 3600 0 0 {name=C54 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 840 3570 0 0 {name=l409 lab=ring1_low0}
C {devices/lab_pin.sym} 840 3630 0 0 {name=l410 lab=vss}
C {symbols/cap.sym} 960 3600 0 0 {name=C55 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 960 3570 0 0 {name=l411 lab=ring1_half}
C {devices/lab_pin.sym} 960 3630 0 0 {name=l412 lab=vss}
C {symbols/cap.sym} 1080 3600 0 0 {name=C56 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1080 3570 0 0 {name=l413 lab=ring1_low1}
C {devices/lab_pin.sym} 1080 3630 0 0 {name=l414 lab=vss}
C {symbols/cap.sym} 1200 3600 0 0 {name=C57 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1200 3570 0 0 {name=l415 lab=ring1_low2}
C {devices/lab_pin.sym} 1200 3630 0 0 {name=l416 lab=vss}
C {symbols/cap.sym} 1320 3600 0 0 {name=C58 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1320 3570 0 0 {name=l417 lab=ring1_low3}
C {devices/lab_pin.sym} 1320 3630 0 0 {name=l418 lab=vss}
C {symbols/cap.sym} 1440 3600 0 0 {name=C59 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1440 3570 0 0 {name=l419 lab=select4}
C {devices/lab_pin.sym} 1440 3630 0 0 {name=l420 lab=vss}
C {symbols/cap.sym} 1560 3600 0 0 {name=C60 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 3570 0 0 {name=l421 lab=ring2_fine0}
C {devices/lab_pin.sym} 1560 3630 0 0 {name=l422 lab=vss}
C {symbols/cap.sym} 1680 3600 0 0 {name=C61 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1680 3570 0 0 {name=l423 lab=ring2_fine1}
C {devices/lab_pin.sym} 1680 3630 0 0 {name=l424 lab=vss}
C {symbols/cap.sym} 1800 3600 0 0 {name=C62 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1800 3570 0 0 {name=l425 lab=ring2_fine2}
C {devices/lab_pin.sym} 1800 3630 0 0 {name=l426 lab=vss}
C {symbols/cap.sym} 0 3760 0 0 {name=C63 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 0 3730 0 0 {name=l427 lab=ring2_fine3}
C {devices/lab_pin.sym} 0 3790 0 0 {name=l428 lab=vss}
C {symbols/cap.sym} 120 3760 0 0 {name=C64 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 120 3730 0 0 {name=l429 lab=ring2_low0}
C {devices/lab_pin.sym} 120 3790 0 0 {name=l430 lab=vss}
C {symbols/cap.sym} 240 3760 0 0 {name=C65 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 240 3730 0 0 {name=l431 lab=ring2_half}
C {devices/lab_pin.sym} 240 3790 0 0 {name=l432 lab=vss}
C {symbols/cap.sym} 360 3760 0 0 {name=C66 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 360 3730 0 0 {name=l433 lab=ring2_low1}
C {devices/lab_pin.sym} 360 3790 0 0 {name=l434 lab=vss}
C {symbols/cap.sym} 480 3760 0 0 {name=C67 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 480 3730 0 0 {name=l435 lab=ring2_low2}
C {devices/lab_pin.sym} 480 3790 0 0 {name=l436 lab=vss}
C {symbols/cap.sym} 600 3760 0 0 {name=C68 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 600 3730 0 0 {name=l437 lab=ring2_low3}
C {devices/lab_pin.sym} 600 3790 0 0 {name=l438 lab=vss}
C {symbols/cap.sym} 720 3760 0 0 {name=C69 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 720 3730 0 0 {name=l439 lab=ring3_fine0}
C {devices/lab_pin.sym} 720 3790 0 0 {name=l440 lab=vss}
C {symbols/cap.sym} 840 3760 0 0 {name=C70 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 840 3730 0 0 {name=l441 lab=ring3_fine1}
C {devices/lab_pin.sym} 840 3790 0 0 {name=l442 lab=vss}
C {symbols/cap.sym} 960 3760 0 0 {name=C71 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 960 3730 0 0 {name=l443 lab=ring3_fine2}
C {devices/lab_pin.sym} 960 3790 0 0 {name=l444 lab=vss}
C {symbols/cap.sym} 1080 3760 0 0 {name=C72 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1080 3730 0 0 {name=l445 lab=ring3_fine3}
C {devices/lab_pin.sym} 1080 3790 0 0 {name=l446 lab=vss}
C {symbols/cap.sym} 1200 3760 0 0 {name=C73 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1200 3730 0 0 {name=l447 lab=ring3_low0}
C {devices/lab_pin.sym} 1200 3790 0 0 {name=l448 lab=vss}
C {symbols/cap.sym} 1320 3760 0 0 {name=C74 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1320 3730 0 0 {name=l449 lab=ring3_half}
C {devices/lab_pin.sym} 1320 3790 0 0 {name=l450 lab=vss}
C {symbols/cap.sym} 1440 3760 0 0 {name=C75 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1440 3730 0 0 {name=l451 lab=ring3_low1}
C {devices/lab_pin.sym} 1440 3790 0 0 {name=l452 lab=vss}
C {symbols/cap.sym} 1560 3760 0 0 {name=C76 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 3730 0 0 {name=l453 lab=ring3_low2}
C {devices/lab_pin.sym} 1560 3790 0 0 {name=l454 lab=vss}
C {symbols/cap.sym} 1680 3760 0 0 {name=C77 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1680 3730 0 0 {name=l455 lab=ring3_low3}
C {devices/lab_pin.sym} 1680 3790 0 0 {name=l456 lab=vss}
C {symbols/cap.sym} 1800 3760 0 0 {name=C78 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1800 3730 0 0 {name=l457 lab=tap}
C {devices/lab_pin.sym} 1800 3790 0 0 {name=l458 lab=vss}
