v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {presc.sch    TSPC 2/3/4 prescaler clocked by div2} 0 -300 0 0 0.6 0.6 {}
T {Drawn by dividers_sch.py from its device lists} 0 -250 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=m1}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=m0}
C {devices/opin.sym} -300 150 0 0 {name=p6 lab=out}
T {modulus decode} -40 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt nfin=1 m=1 note="static select, least size"}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=select_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=m1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {symbols/nfet.sym} 0 120 0 0 {name=M2 model=nmos_lvt nfin=1 m=1 note="static select, least size"}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=select_a}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=m1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
C {symbols/nfet.sym} 0 240 0 0 {name=M3 model=nmos_lvt nfin=1 m=1 note="static select, least size"}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 lab=select_b_n}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=m1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 lab=vss}
C {symbols/nfet.sym} 0 360 0 0 {name=M4 model=nmos_lvt nfin=1 m=1 note="static select, least size"}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 lab=select_b_n}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=m0}
C {devices/lab_pin.sym} 20 390 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 360 0 1 {name=l16 lab=vss}
C {symbols/pfet.sym} 0 480 0 0 {name=M5 model=pmos_lvt nfin=1 m=1 note="static select, least size"}
C {devices/lab_pin.sym} 20 510 0 1 {name=l17 lab=select_b_n}
C {devices/lab_pin.sym} -20 480 0 0 {name=l18 lab=m1}
C {devices/lab_pin.sym} 20 450 0 1 {name=l19 lab=select_b_n_stack1}
C {devices/lab_pin.sym} 20 480 0 1 {name=l20 lab=vdd}
C {symbols/pfet.sym} 0 600 0 0 {name=M6 model=pmos_lvt nfin=1 m=1 note="static select, least size"}
C {devices/lab_pin.sym} 20 630 0 1 {name=l21 lab=select_b_n_stack1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=m0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l24 lab=vdd}
C {symbols/pfet.sym} 0 720 0 0 {name=M7 model=pmos_lvt nfin=1 m=1 note="static select, least size"}
C {devices/lab_pin.sym} 20 750 0 1 {name=l25 lab=select_b}
C {devices/lab_pin.sym} -20 720 0 0 {name=l26 lab=select_b_n}
C {devices/lab_pin.sym} 20 690 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l28 lab=vdd}
C {symbols/nfet.sym} 0 840 0 0 {name=M8 model=nmos_lvt nfin=1 m=1 note="static select, least size"}
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 lab=select_b}
C {devices/lab_pin.sym} -20 840 0 0 {name=l30 lab=select_b_n}
C {devices/lab_pin.sym} 20 870 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 840 0 1 {name=l32 lab=vss}
T {flop a} 280 -120 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 320 0 0 0 {name=M9 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, first stage"}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l33 lab=a_first}
C {devices/lab_pin.sym} 300 0 0 0 {name=l34 lab=select_a}
C {devices/lab_pin.sym} 340 30 0 1 {name=l35 lab=a_stack1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l36 lab=vss}
C {symbols/nfet.sym} 320 120 0 0 {name=M10 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, first stage"}
C {devices/lab_pin.sym} 340 90 0 1 {name=l37 lab=a_stack1}
C {devices/lab_pin.sym} 300 120 0 0 {name=l38 lab=a_late}
C {devices/lab_pin.sym} 340 150 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 340 120 0 1 {name=l40 lab=vss}
C {symbols/nfet.sym} 320 240 0 0 {name=M11 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, first stage"}
C {devices/lab_pin.sym} 340 210 0 1 {name=l41 lab=a_first}
C {devices/lab_pin.sym} 300 240 0 0 {name=l42 lab=select_b}
C {devices/lab_pin.sym} 340 270 0 1 {name=l43 lab=a_stack2}
C {devices/lab_pin.sym} 340 240 0 1 {name=l44 lab=vss}
C {symbols/nfet.sym} 320 360 0 0 {name=M12 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, first stage"}
C {devices/lab_pin.sym} 340 330 0 1 {name=l45 lab=a_stack2}
C {devices/lab_pin.sym} 300 360 0 0 {name=l46 lab=b_late}
C {devices/lab_pin.sym} 340 390 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 340 360 0 1 {name=l48 lab=vss}
C {symbols/pfet.sym} 320 480 0 0 {name=M13 model=pmos_lvt nfin=3 m=1 note="sized for 1.1 times half the ring top, first stage clock"}
C {devices/lab_pin.sym} 340 510 0 1 {name=l49 lab=a_first}
C {devices/lab_pin.sym} 300 480 0 0 {name=l50 lab=ck}
C {devices/lab_pin.sym} 340 450 0 1 {name=l51 lab=a_stack3}
C {devices/lab_pin.sym} 340 480 0 1 {name=l52 lab=vdd}
C {symbols/pfet.sym} 320 600 0 0 {name=M14 model=pmos_lvt nfin=3 m=1 note="sized for 1.1 times half the ring top, first stage"}
C {devices/lab_pin.sym} 340 630 0 1 {name=l53 lab=a_stack4}
C {devices/lab_pin.sym} 300 600 0 0 {name=l54 lab=a_late}
C {devices/lab_pin.sym} 340 570 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 340 600 0 1 {name=l56 lab=vdd}
C {symbols/pfet.sym} 320 720 0 0 {name=M15 model=pmos_lvt nfin=3 m=1 note="sized for 1.1 times half the ring top, first stage"}
C {devices/lab_pin.sym} 340 750 0 1 {name=l57 lab=a_stack4}
C {devices/lab_pin.sym} 300 720 0 0 {name=l58 lab=select_a}
C {devices/lab_pin.sym} 340 690 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 340 720 0 1 {name=l60 lab=vdd}
C {symbols/pfet.sym} 320 840 0 0 {name=M16 model=pmos_lvt nfin=3 m=1 note="sized for 1.1 times half the ring top, first stage"}
C {devices/lab_pin.sym} 340 870 0 1 {name=l61 lab=a_stack3}
C {devices/lab_pin.sym} 300 840 0 0 {name=l62 lab=b_late}
C {devices/lab_pin.sym} 340 810 0 1 {name=l63 lab=a_stack4}
C {devices/lab_pin.sym} 340 840 0 1 {name=l64 lab=vdd}
C {symbols/pfet.sym} 320 960 0 0 {name=M17 model=pmos_lvt nfin=3 m=1 note="sized for 1.1 times half the ring top, first stage"}
C {devices/lab_pin.sym} 340 990 0 1 {name=l65 lab=a_stack3}
C {devices/lab_pin.sym} 300 960 0 0 {name=l66 lab=select_b}
C {devices/lab_pin.sym} 340 930 0 1 {name=l67 lab=a_stack4}
C {devices/lab_pin.sym} 340 960 0 1 {name=l68 lab=vdd}
C {symbols/pfet.sym} 320 1080 0 0 {name=M18 model=pmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, precharge"}
C {devices/lab_pin.sym} 340 1110 0 1 {name=l69 lab=a_second}
C {devices/lab_pin.sym} 300 1080 0 0 {name=l70 lab=ck}
C {devices/lab_pin.sym} 340 1050 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 340 1080 0 1 {name=l72 lab=vdd}
C {symbols/nfet.sym} 320 1200 0 0 {name=M19 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, evaluate"}
C {devices/lab_pin.sym} 340 1170 0 1 {name=l73 lab=a_second}
C {devices/lab_pin.sym} 300 1200 0 0 {name=l74 lab=a_first}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l75 lab=a_second_stack}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l76 lab=vss}
C {symbols/nfet.sym} 320 1320 0 0 {name=M20 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, evaluate"}
C {devices/lab_pin.sym} 340 1290 0 1 {name=l77 lab=a_second_stack}
C {devices/lab_pin.sym} 300 1320 0 0 {name=l78 lab=ck}
C {devices/lab_pin.sym} 340 1350 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 340 1320 0 1 {name=l80 lab=vss}
C {symbols/pfet.sym} 320 1440 0 0 {name=M21 model=pmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, output pull-up"}
C {devices/lab_pin.sym} 340 1470 0 1 {name=l81 lab=a}
C {devices/lab_pin.sym} 300 1440 0 0 {name=l82 lab=a_second}
C {devices/lab_pin.sym} 340 1410 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 340 1440 0 1 {name=l84 lab=vdd}
C {symbols/nfet.sym} 320 1560 0 0 {name=M22 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, output pull-down"}
C {devices/lab_pin.sym} 340 1530 0 1 {name=l85 lab=a}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l86 lab=ck}
C {devices/lab_pin.sym} 340 1590 0 1 {name=l87 lab=a_stack}
C {devices/lab_pin.sym} 340 1560 0 1 {name=l88 lab=vss}
C {symbols/nfet.sym} 320 1680 0 0 {name=M23 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, output pull-down"}
C {devices/lab_pin.sym} 340 1650 0 1 {name=l89 lab=a_stack}
C {devices/lab_pin.sym} 300 1680 0 0 {name=l90 lab=a_second}
C {devices/lab_pin.sym} 340 1710 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 340 1680 0 1 {name=l92 lab=vss}
C {symbols/pfet.sym} 320 1800 0 0 {name=M24 model=pmos_lvt nfin=2 m=1 note="feeds flop b, the output and the feedback"}
C {devices/lab_pin.sym} 340 1830 0 1 {name=l93 lab=a_b}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l94 lab=a}
C {devices/lab_pin.sym} 340 1770 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 340 1800 0 1 {name=l96 lab=vdd}
C {symbols/nfet.sym} 320 1920 0 0 {name=M25 model=nmos_lvt nfin=2 m=1 note="feeds flop b, the output and the feedback"}
C {devices/lab_pin.sym} 340 1890 0 1 {name=l97 lab=a_b}
C {devices/lab_pin.sym} 300 1920 0 0 {name=l98 lab=a}
C {devices/lab_pin.sym} 340 1950 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 340 1920 0 1 {name=l100 lab=vss}
C {symbols/pfet.sym} 320 2040 0 0 {name=M26 model=pmos_lvt nfin=2 m=1 note="feedback delay"}
C {devices/lab_pin.sym} 340 2070 0 1 {name=l101 lab=a_late}
C {devices/lab_pin.sym} 300 2040 0 0 {name=l102 lab=a_b}
C {devices/lab_pin.sym} 340 2010 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 340 2040 0 1 {name=l104 lab=vdd}
C {symbols/nfet.sym} 320 2160 0 0 {name=M27 model=nmos_lvt nfin=2 m=1 note="feedback delay"}
C {devices/lab_pin.sym} 340 2130 0 1 {name=l105 lab=a_late}
C {devices/lab_pin.sym} 300 2160 0 0 {name=l106 lab=a_b}
C {devices/lab_pin.sym} 340 2190 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 340 2160 0 1 {name=l108 lab=vss}
T {flop b} 600 -120 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 640 0 0 0 {name=M28 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, first stage"}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l109 lab=b_first}
C {devices/lab_pin.sym} 620 0 0 0 {name=l110 lab=a_b}
C {devices/lab_pin.sym} 660 30 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l112 lab=vss}
C {symbols/pfet.sym} 640 120 0 0 {name=M29 model=pmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, first stage clock"}
C {devices/lab_pin.sym} 660 150 0 1 {name=l113 lab=b_first}
C {devices/lab_pin.sym} 620 120 0 0 {name=l114 lab=ck}
C {devices/lab_pin.sym} 660 90 0 1 {name=l115 lab=b_stack5}
C {devices/lab_pin.sym} 660 120 0 1 {name=l116 lab=vdd}
C {symbols/pfet.sym} 640 240 0 0 {name=M30 model=pmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, first stage"}
C {devices/lab_pin.sym} 660 270 0 1 {name=l117 lab=b_stack5}
C {devices/lab_pin.sym} 620 240 0 0 {name=l118 lab=a_b}
C {devices/lab_pin.sym} 660 210 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 660 240 0 1 {name=l120 lab=vdd}
C {symbols/pfet.sym} 640 360 0 0 {name=M31 model=pmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, precharge"}
C {devices/lab_pin.sym} 660 390 0 1 {name=l121 lab=b_second}
C {devices/lab_pin.sym} 620 360 0 0 {name=l122 lab=ck}
C {devices/lab_pin.sym} 660 330 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 660 360 0 1 {name=l124 lab=vdd}
C {symbols/nfet.sym} 640 480 0 0 {name=M32 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, evaluate"}
C {devices/lab_pin.sym} 660 450 0 1 {name=l125 lab=b_second}
C {devices/lab_pin.sym} 620 480 0 0 {name=l126 lab=b_first}
C {devices/lab_pin.sym} 660 510 0 1 {name=l127 lab=b_second_stack}
C {devices/lab_pin.sym} 660 480 0 1 {name=l128 lab=vss}
C {symbols/nfet.sym} 640 600 0 0 {name=M33 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, evaluate"}
C {devices/lab_pin.sym} 660 570 0 1 {name=l129 lab=b_second_stack}
C {devices/lab_pin.sym} 620 600 0 0 {name=l130 lab=ck}
C {devices/lab_pin.sym} 660 630 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 660 600 0 1 {name=l132 lab=vss}
C {symbols/pfet.sym} 640 720 0 0 {name=M34 model=pmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, output pull-up"}
C {devices/lab_pin.sym} 660 750 0 1 {name=l133 lab=b}
C {devices/lab_pin.sym} 620 720 0 0 {name=l134 lab=b_second}
C {devices/lab_pin.sym} 660 690 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 660 720 0 1 {name=l136 lab=vdd}
C {symbols/nfet.sym} 640 840 0 0 {name=M35 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, output pull-down"}
C {devices/lab_pin.sym} 660 810 0 1 {name=l137 lab=b}
C {devices/lab_pin.sym} 620 840 0 0 {name=l138 lab=ck}
C {devices/lab_pin.sym} 660 870 0 1 {name=l139 lab=b_stack}
C {devices/lab_pin.sym} 660 840 0 1 {name=l140 lab=vss}
C {symbols/nfet.sym} 640 960 0 0 {name=M36 model=nmos_lvt nfin=2 m=1 note="sized for 1.1 times half the ring top, output pull-down"}
C {devices/lab_pin.sym} 660 930 0 1 {name=l141 lab=b_stack}
C {devices/lab_pin.sym} 620 960 0 0 {name=l142 lab=b_second}
C {devices/lab_pin.sym} 660 990 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 660 960 0 1 {name=l144 lab=vss}
C {symbols/pfet.sym} 640 1080 0 0 {name=M37 model=pmos_lvt nfin=1 m=1 note="feedback delay"}
C {devices/lab_pin.sym} 660 1110 0 1 {name=l145 lab=b_b}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l146 lab=b}
C {devices/lab_pin.sym} 660 1050 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 660 1080 0 1 {name=l148 lab=vdd}
C {symbols/nfet.sym} 640 1200 0 0 {name=M38 model=nmos_lvt nfin=1 m=1 note="feedback delay"}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l149 lab=b_b}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l150 lab=b}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l152 lab=vss}
C {symbols/pfet.sym} 640 1320 0 0 {name=M39 model=pmos_lvt nfin=2 m=1 note="feedback delay"}
C {devices/lab_pin.sym} 660 1350 0 1 {name=l153 lab=b_late}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l154 lab=b_b}
C {devices/lab_pin.sym} 660 1290 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 660 1320 0 1 {name=l156 lab=vdd}
C {symbols/nfet.sym} 640 1440 0 0 {name=M40 model=nmos_lvt nfin=2 m=1 note="feedback delay"}
C {devices/lab_pin.sym} 660 1410 0 1 {name=l157 lab=b_late}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l158 lab=b_b}
C {devices/lab_pin.sym} 660 1470 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 660 1440 0 1 {name=l160 lab=vss}
T {output drive} 920 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 960 0 0 0 {name=M41 model=pmos_lvt nfin=3 m=1 note="drives the counter clock buffers"}
C {devices/lab_pin.sym} 980 30 0 1 {name=l161 lab=out}
C {devices/lab_pin.sym} 940 0 0 0 {name=l162 lab=a_b}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 1 {name=l164 lab=vdd}
C {symbols/nfet.sym} 960 120 0 0 {name=M42 model=nmos_lvt nfin=3 m=1 note="drives the counter clock buffers"}
C {devices/lab_pin.sym} 980 90 0 1 {name=l165 lab=out}
C {devices/lab_pin.sym} 940 120 0 0 {name=l166 lab=a_b}
C {devices/lab_pin.sym} 980 150 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 980 120 0 1 {name=l168 lab=vss}
C {symbols/cap.sym} 0 2480 0 0 {name=C1 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 0 2450 0 0 {name=l169 lab=select_a}
C {devices/lab_pin.sym} 0 2510 0 0 {name=l170 lab=vss}
C {symbols/cap.sym} 120 2480 0 0 {name=C2 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 120 2450 0 0 {name=l171 lab=select_b_n}
C {devices/lab_pin.sym} 120 2510 0 0 {name=l172 lab=vss}
C {symbols/cap.sym} 240 2480 0 0 {name=C3 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 240 2450 0 0 {name=l173 lab=select_b_n_stack1}
C {devices/lab_pin.sym} 240 2510 0 0 {name=l174 lab=vss}
C {symbols/cap.sym} 360 2480 0 0 {name=C4 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 360 2450 0 0 {name=l175 lab=select_b}
C {devices/lab_pin.sym} 360 2510 0 0 {name=l176 lab=vss}
C {symbols/cap.sym} 480 2480 0 0 {name=C5 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 480 2450 0 0 {name=l177 lab=a_first}
C {devices/lab_pin.sym} 480 2510 0 0 {name=l178 lab=vss}
C {symbols/cap.sym} 600 2480 0 0 {name=C6 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 600 2450 0 0 {name=l179 lab=a_stack1}
C {devices/lab_pin.sym} 600 2510 0 0 {name=l180 lab=vss}
C {symbols/cap.sym} 720 2480 0 0 {name=C7 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 720 2450 0 0 {name=l181 lab=a_late}
C {devices/lab_pin.sym} 720 2510 0 0 {name=l182 lab=vss}
C {symbols/cap.sym} 840 2480 0 0 {name=C8 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 840 2450 0 0 {name=l183 lab=a_stack2}
C {devices/lab_pin.sym} 840 2510 0 0 {name=l184 lab=vss}
C {symbols/cap.sym} 960 2480 0 0 {name=C9 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 960 2450 0 0 {name=l185 lab=b_late}
C {devices/lab_pin.sym} 960 2510 0 0 {name=l186 lab=vss}
C {symbols/cap.sym} 1080 2480 0 0 {name=C10 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1080 2450 0 0 {name=l187 lab=a_stack3}
C {devices/lab_pin.sym} 1080 2510 0 0 {name=l188 lab=vss}
C {symbols/cap.sym} 1200 2480 0 0 {name=C11 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1200 2450 0 0 {name=l189 lab=a_stack4}
C {devices/lab_pin.sym} 1200 2510 0 0 {name=l190 lab=vss}
C {symbols/cap.sym} 1320 2480 0 0 {name=C12 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1320 2450 0 0 {name=l191 lab=a_second}
C {devices/lab_pin.sym} 1320 2510 0 0 {name=l192 lab=vss}
C {symbols/cap.sym} 1440 2480 0 0 {name=C13 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1440 2450 0 0 {name=l193 lab=a_second_stack}
C {devices/lab_pin.sym} 1440 2510 0 0 {name=l194 lab=vss}
C {symbols/cap.sym} 1560 2480 0 0 {name=C14 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 2450 0 0 {name=l195 lab=a}
C {devices/lab_pin.sym} 1560 2510 0 0 {name=l196 lab=vss}
C {symbols/cap.sym} 1680 2480 0 0 {name=C15 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1680 2450 0 0 {name=l197 lab=a_stack}
C {devices/lab_pin.sym} 1680 2510 0 0 {name=l198 lab=vss}
C {symbols/cap.sym} 1800 2480 0 0 {name=C16 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1800 2450 0 0 {name=l199 lab=a_b}
C {devices/lab_pin.sym} 1800 2510 0 0 {name=l200 lab=vss}
C {symbols/cap.sym} 0 2640 0 0 {name=C17 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 0 2610 0 0 {name=l201 lab=b_first}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l202 lab=vss}
C {symbols/cap.sym} 120 2640 0 0 {name=C18 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 120 2610 0 0 {name=l203 lab=b_stack5}
C {devices/lab_pin.sym} 120 2670 0 0 {name=l204 lab=vss}
C {symbols/cap.sym} 240 2640 0 0 {name=C19 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 240 2610 0 0 {name=l205 lab=b_second}
C {devices/lab_pin.sym} 240 2670 0 0 {name=l206 lab=vss}
C {symbols/cap.sym} 360 2640 0 0 {name=C20 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 360 2610 0 0 {name=l207 lab=b_second_stack}
C {devices/lab_pin.sym} 360 2670 0 0 {name=l208 lab=vss}
C {symbols/cap.sym} 480 2640 0 0 {name=C21 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 480 2610 0 0 {name=l209 lab=b}
C {devices/lab_pin.sym} 480 2670 0 0 {name=l210 lab=vss}
C {symbols/cap.sym} 600 2640 0 0 {name=C22 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 600 2610 0 0 {name=l211 lab=b_stack}
C {devices/lab_pin.sym} 600 2670 0 0 {name=l212 lab=vss}
C {symbols/cap.sym} 720 2640 0 0 {name=C23 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 720 2610 0 0 {name=l213 lab=b_b}
C {devices/lab_pin.sym} 720 2670 0 0 {name=l214 lab=vss}
