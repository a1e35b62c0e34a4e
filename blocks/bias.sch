v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    beta-multiplier bias with start-up and pump reference} 0 -300 0 0 0.6 0.6 {}
T {Drawn by bias_vset_sch.py from its device lists} 0 -250 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -300 60 0 0 {name=p3 lab=iref_cp}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=iref_dac}
T {beta multiplier} -40 -120 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 0 0 0 0 {name=M1 model=nmos_lvt nfin=8 m=1 note="core diode, weak inversion at 10 uA"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=core_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=core_n}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=core_n_nstack1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {symbols/nfet.sym} 0 120 0 0 {name=M2 model=nmos_lvt nfin=8 m=1 note="core diode, weak inversion at 10 uA"}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=core_n_nstack1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=core_n}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
C {symbols/nfet.sym} 0 240 0 0 {name=M3 model=nmos_lvt nfin=64 m=1 note="eight times the diode sets the current"}
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 lab=core_p}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 lab=core_n}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=core_p_nstack1}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 lab=vss}
C {symbols/nfet.sym} 0 360 0 0 {name=M4 model=nmos_lvt nfin=64 m=1 note="eight times the diode sets the current"}
C {devices/lab_pin.sym} 20 330 0 1 {name=l13 lab=core_p_nstack1}
C {devices/lab_pin.sym} -20 360 0 0 {name=l14 lab=core_n}
C {devices/lab_pin.sym} 20 390 0 1 {name=l15 lab=core_rs}
C {devices/lab_pin.sym} 20 360 0 1 {name=l16 lab=vss}
C {symbols/res.sym} 0 480 0 0 {name=R1 value="\{8k*rscale\}" note="sets about 10 uA at typical"}
C {devices/lab_pin.sym} 0 450 0 1 {name=l17 lab=core_rs}
C {devices/lab_pin.sym} 0 510 0 1 {name=l18 lab=vss}
C {symbols/pfet.sym} 0 600 0 0 {name=M5 model=pmos_lvt nfin=8 m=1 note="core mirror diode, stacked against DIBL"}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 lab=core_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l20 lab=core_p}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 lab=core_p_pstack1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l22 lab=vdd}
C {symbols/pfet.sym} 0 720 0 0 {name=M6 model=pmos_lvt nfin=8 m=1 note="core mirror diode, stacked against DIBL"}
C {devices/lab_pin.sym} 20 750 0 1 {name=l23 lab=core_p_pstack1}
C {devices/lab_pin.sym} -20 720 0 0 {name=l24 lab=core_p}
C {devices/lab_pin.sym} 20 690 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 720 0 1 {name=l26 lab=vdd}
C {symbols/pfet.sym} 0 840 0 0 {name=M7 model=pmos_lvt nfin=8 m=1 note="core mirror, stacked against DIBL"}
C {devices/lab_pin.sym} 20 870 0 1 {name=l27 lab=core_n}
C {devices/lab_pin.sym} -20 840 0 0 {name=l28 lab=core_p}
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 lab=core_n_pstack1}
C {devices/lab_pin.sym} 20 840 0 1 {name=l30 lab=vdd}
C {symbols/pfet.sym} 0 960 0 0 {name=M8 model=pmos_lvt nfin=8 m=1 note="core mirror, stacked against DIBL"}
C {devices/lab_pin.sym} 20 990 0 1 {name=l31 lab=core_n_pstack1}
C {devices/lab_pin.sym} -20 960 0 0 {name=l32 lab=core_p}
C {devices/lab_pin.sym} 20 930 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 960 0 1 {name=l34 lab=vdd}
T {start-up} 220 -120 0 0 0.3 0.3 {}
C {symbols/pfet.sym} 260 0 0 0 {name=M9 model=pmos_rvt nfin=1 m=1 note="eight in series, pull-up near 4 uA"}
C {devices/lab_pin.sym} 280 30 0 1 {name=l35 lab=start}
C {devices/lab_pin.sym} 240 0 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l37 lab=start_stack1}
C {devices/lab_pin.sym} 280 0 0 1 {name=l38 lab=vdd}
C {symbols/pfet.sym} 260 120 0 0 {name=M10 model=pmos_rvt nfin=1 m=1 note="eight in series, pull-up near 4 uA"}
C {devices/lab_pin.sym} 280 150 0 1 {name=l39 lab=start_stack1}
C {devices/lab_pin.sym} 240 120 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 280 90 0 1 {name=l41 lab=start_stack2}
C {devices/lab_pin.sym} 280 120 0 1 {name=l42 lab=vdd}
C {symbols/pfet.sym} 260 240 0 0 {name=M11 model=pmos_rvt nfin=1 m=1 note="eight in series, pull-up near 4 uA"}
C {devices/lab_pin.sym} 280 270 0 1 {name=l43 lab=start_stack2}
C {devices/lab_pin.sym} 240 240 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 280 210 0 1 {name=l45 lab=start_stack3}
C {devices/lab_pin.sym} 280 240 0 1 {name=l46 lab=vdd}
C {symbols/pfet.sym} 260 360 0 0 {name=M12 model=pmos_rvt nfin=1 m=1 note="eight in series, pull-up near 4 uA"}
C {devices/lab_pin.sym} 280 390 0 1 {name=l47 lab=start_stack3}
C {devices/lab_pin.sym} 240 360 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 280 330 0 1 {name=l49 lab=start_stack4}
C {devices/lab_pin.sym} 280 360 0 1 {name=l50 lab=vdd}
C {symbols/pfet.sym} 260 480 0 0 {name=M13 model=pmos_rvt nfin=1 m=1 note="eight in series, pull-up near 4 uA"}
C {devices/lab_pin.sym} 280 510 0 1 {name=l51 lab=start_stack4}
C {devices/lab_pin.sym} 240 480 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 280 450 0 1 {name=l53 lab=start_stack5}
C {devices/lab_pin.sym} 280 480 0 1 {name=l54 lab=vdd}
C {symbols/pfet.sym} 260 600 0 0 {name=M14 model=pmos_rvt nfin=1 m=1 note="eight in series, pull-up near 4 uA"}
C {devices/lab_pin.sym} 280 630 0 1 {name=l55 lab=start_stack5}
C {devices/lab_pin.sym} 240 600 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 280 570 0 1 {name=l57 lab=start_stack6}
C {devices/lab_pin.sym} 280 600 0 1 {name=l58 lab=vdd}
C {symbols/pfet.sym} 260 720 0 0 {name=M15 model=pmos_rvt nfin=1 m=1 note="eight in series, pull-up near 4 uA"}
C {devices/lab_pin.sym} 280 750 0 1 {name=l59 lab=start_stack6}
C {devices/lab_pin.sym} 240 720 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 280 690 0 1 {name=l61 lab=start_stack7}
C {devices/lab_pin.sym} 280 720 0 1 {name=l62 lab=vdd}
C {symbols/pfet.sym} 260 840 0 0 {name=M16 model=pmos_rvt nfin=1 m=1 note="eight in series, pull-up near 4 uA"}
C {devices/lab_pin.sym} 280 870 0 1 {name=l63 lab=start_stack7}
C {devices/lab_pin.sym} 240 840 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 280 810 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 280 840 0 1 {name=l66 lab=vdd}
C {symbols/nfet.sym} 260 960 0 0 {name=M17 model=nmos_lvt nfin=8 m=1 note="pulls start low once the core runs"}
C {devices/lab_pin.sym} 280 930 0 1 {name=l67 lab=start}
C {devices/lab_pin.sym} 240 960 0 0 {name=l68 lab=core_n}
C {devices/lab_pin.sym} 280 990 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 280 960 0 1 {name=l70 lab=vss}
C {symbols/nfet.sym} 260 1080 0 0 {name=M18 model=nmos_lvt nfin=2 m=1 note="kicks current into the core diode"}
C {devices/lab_pin.sym} 280 1050 0 1 {name=l71 lab=core_p}
C {devices/lab_pin.sym} 240 1080 0 0 {name=l72 lab=start}
C {devices/lab_pin.sym} 280 1110 0 1 {name=l73 lab=core_n}
C {devices/lab_pin.sym} 280 1080 0 1 {name=l74 lab=vss}
T {dac reference} 480 -120 0 0 0.3 0.3 {}
C {symbols/nfet.sym} 520 0 0 0 {name=M19 model=nmos_lvt nfin=8 m=1 note="copies the core diode, 10 uA"}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l75 lab=iref_dac}
C {devices/lab_pin.sym} 500 0 0 0 {name=l76 lab=core_n}
C {devices/lab_pin.sym} 540 30 0 1 {name=l77 lab=iref_dac_nstack1}
C {devices/lab_pin.sym} 540 0 0 1 {name=l78 lab=vss}
C {symbols/nfet.sym} 520 120 0 0 {name=M20 model=nmos_lvt nfin=8 m=1 note="copies the core diode, 10 uA"}
C {devices/lab_pin.sym} 540 90 0 1 {name=l79 lab=iref_dac_nstack1}
C {devices/lab_pin.sym} 500 120 0 0 {name=l80 lab=core_n}
C {devices/lab_pin.sym} 540 150 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 540 120 0 1 {name=l82 lab=vss}
T {pump reference} 740 -120 0 0 0.3 0.3 {}
C {symbols/res.sym} 780 0 0 0 {name=R2 value="\{220k*rscale\}" note="divider sets 3/14 of the supply"}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 780 30 0 1 {name=l84 lab=cp_ref}
C {symbols/res.sym} 780 120 0 0 {name=R3 value="\{60k*rscale\}" note="divider sets 3/14 of the supply"}
C {devices/lab_pin.sym} 780 90 0 1 {name=l85 lab=cp_ref}
C {devices/lab_pin.sym} 780 150 0 1 {name=l86 lab=vss}
C {symbols/pfet.sym} 780 240 0 0 {name=M21 model=pmos_lvt nfin=8 m=1 note="amplifier tail, 10 uA from the core"}
C {devices/lab_pin.sym} 800 270 0 1 {name=l87 lab=cp_tail}
C {devices/lab_pin.sym} 760 240 0 0 {name=l88 lab=core_p}
C {devices/lab_pin.sym} 800 210 0 1 {name=l89 lab=cp_tail_pstack1}
C {devices/lab_pin.sym} 800 240 0 1 {name=l90 lab=vdd}
C {symbols/pfet.sym} 780 360 0 0 {name=M22 model=pmos_lvt nfin=8 m=1 note="amplifier tail, 10 uA from the core"}
C {devices/lab_pin.sym} 800 390 0 1 {name=l91 lab=cp_tail_pstack1}
C {devices/lab_pin.sym} 760 360 0 0 {name=l92 lab=core_p}
C {devices/lab_pin.sym} 800 330 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 800 360 0 1 {name=l94 lab=vdd}
C {symbols/pfet.sym} 780 480 0 0 {name=M23 model=pmos_rvt nfin=8 m=1 note="high threshold lifts the tail node"}
C {devices/lab_pin.sym} 800 510 0 1 {name=l95 lab=cp_mirror}
C {devices/lab_pin.sym} 760 480 0 0 {name=l96 lab=cp_ref}
C {devices/lab_pin.sym} 800 450 0 1 {name=l97 lab=cp_mirror_pstack1}
C {devices/lab_pin.sym} 800 480 0 1 {name=l98 lab=vdd}
C {symbols/pfet.sym} 780 600 0 0 {name=M24 model=pmos_rvt nfin=8 m=1 note="high threshold lifts the tail node"}
C {devices/lab_pin.sym} 800 630 0 1 {name=l99 lab=cp_mirror_pstack1}
C {devices/lab_pin.sym} 760 600 0 0 {name=l100 lab=cp_ref}
C {devices/lab_pin.sym} 800 570 0 1 {name=l101 lab=cp_tail}
C {devices/lab_pin.sym} 800 600 0 1 {name=l102 lab=vdd}
C {symbols/pfet.sym} 780 720 0 0 {name=M25 model=pmos_rvt nfin=8 m=1 note="high threshold lifts the tail node"}
C {devices/lab_pin.sym} 800 750 0 1 {name=l103 lab=cp_gate}
C {devices/lab_pin.sym} 760 720 0 0 {name=l104 lab=cp_sense}
C {devices/lab_pin.sym} 800 690 0 1 {name=l105 lab=cp_gate_pstack1}
C {devices/lab_pin.sym} 800 720 0 1 {name=l106 lab=vdd}
C {symbols/pfet.sym} 780 840 0 0 {name=M26 model=pmos_rvt nfin=8 m=1 note="high threshold lifts the tail node"}
C {devices/lab_pin.sym} 800 870 0 1 {name=l107 lab=cp_gate_pstack1}
C {devices/lab_pin.sym} 760 840 0 0 {name=l108 lab=cp_sense}
C {devices/lab_pin.sym} 800 810 0 1 {name=l109 lab=cp_tail}
C {devices/lab_pin.sym} 800 840 0 1 {name=l110 lab=vdd}
C {symbols/nfet.sym} 780 960 0 0 {name=M27 model=nmos_slvt nfin=4 m=1 note="amplifier load, three in series for gain"}
C {devices/lab_pin.sym} 800 930 0 1 {name=l111 lab=cp_mirror}
C {devices/lab_pin.sym} 760 960 0 0 {name=l112 lab=cp_mirror}
C {devices/lab_pin.sym} 800 990 0 1 {name=l113 lab=cp_mirror_nstack1}
C {devices/lab_pin.sym} 800 960 0 1 {name=l114 lab=vss}
C {symbols/nfet.sym} 780 1080 0 0 {name=M28 model=nmos_slvt nfin=4 m=1 note="amplifier load, three in series for gain"}
C {devices/lab_pin.sym} 800 1050 0 1 {name=l115 lab=cp_mirror_nstack1}
C {devices/lab_pin.sym} 760 1080 0 0 {name=l116 lab=cp_mirror}
C {devices/lab_pin.sym} 800 1110 0 1 {name=l117 lab=cp_mirror_nstack2}
C {devices/lab_pin.sym} 800 1080 0 1 {name=l118 lab=vss}
C {symbols/nfet.sym} 780 1200 0 0 {name=M29 model=nmos_slvt nfin=4 m=1 note="amplifier load, three in series for gain"}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l119 lab=cp_mirror_nstack2}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l120 lab=cp_mirror}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 800 1200 0 1 {name=l122 lab=vss}
C {symbols/nfet.sym} 780 1320 0 0 {name=M30 model=nmos_slvt nfin=4 m=1 note="amplifier load, three in series for gain"}
C {devices/lab_pin.sym} 800 1290 0 1 {name=l123 lab=cp_gate}
C {devices/lab_pin.sym} 760 1320 0 0 {name=l124 lab=cp_mirror}
C {devices/lab_pin.sym} 800 1350 0 1 {name=l125 lab=cp_gate_nstack1}
C {devices/lab_pin.sym} 800 1320 0 1 {name=l126 lab=vss}
C {symbols/nfet.sym} 1040 0 0 0 {name=M31 model=nmos_slvt nfin=4 m=1 note="amplifier load, three in series for gain"}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l127 lab=cp_gate_nstack1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l128 lab=cp_mirror}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l129 lab=cp_gate_nstack2}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l130 lab=vss}
C {symbols/nfet.sym} 1040 120 0 0 {name=M32 model=nmos_slvt nfin=4 m=1 note="amplifier load, three in series for gain"}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l131 lab=cp_gate_nstack2}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l132 lab=cp_mirror}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l134 lab=vss}
C {symbols/nfet.sym} 1040 240 0 0 {name=M33 model=nmos_slvt nfin=16 m=1 note="low gate voltage saves input headroom"}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l135 lab=iref_cp}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l136 lab=cp_gate}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l137 lab=cp_sense}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l138 lab=vss}
C {symbols/res.sym} 1040 360 0 0 {name=R4 value="\{14.7k*rscale\}" note="filter resistor kind, 10 uA at typical"}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l139 lab=cp_sense}
C {devices/lab_pin.sym} 1040 390 0 1 {name=l140 lab=vss}
C {symbols/cap.sym} 1040 480 0 0 {name=C1 value="\{0.2p*cscale\}" note="dominant pole of the current loop"}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l141 lab=cp_gate}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l142 lab=vss}
T {wire loads} 1260 -120 0 0 0.3 0.3 {}
C {symbols/cap.sym} 1300 0 0 0 {name=C2 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l143 lab=core_n}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l144 lab=vss}
C {symbols/cap.sym} 1300 120 0 0 {name=C3 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 90 0 1 {name=l145 lab=core_n_nstack1}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l146 lab=vss}
C {symbols/cap.sym} 1300 240 0 0 {name=C4 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l147 lab=core_p}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l148 lab=vss}
C {symbols/cap.sym} 1300 360 0 0 {name=C5 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l149 lab=core_p_nstack1}
C {devices/lab_pin.sym} 1300 390 0 1 {name=l150 lab=vss}
C {symbols/cap.sym} 1300 480 0 0 {name=C6 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l151 lab=core_rs}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l152 lab=vss}
C {symbols/cap.sym} 1300 600 0 0 {name=C7 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l153 lab=core_p_pstack1}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l154 lab=vss}
C {symbols/cap.sym} 1300 720 0 0 {name=C8 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l155 lab=core_n_pstack1}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l156 lab=vss}
C {symbols/cap.sym} 1300 840 0 0 {name=C9 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 810 0 1 {name=l157 lab=start}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l158 lab=vss}
C {symbols/cap.sym} 1300 960 0 0 {name=C10 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l159 lab=start_stack1}
C {devices/lab_pin.sym} 1300 990 0 1 {name=l160 lab=vss}
C {symbols/cap.sym} 1300 1080 0 0 {name=C11 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 1050 0 1 {name=l161 lab=start_stack2}
C {devices/lab_pin.sym} 1300 1110 0 1 {name=l162 lab=vss}
C {symbols/cap.sym} 1300 1200 0 0 {name=C12 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l163 lab=start_stack3}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l164 lab=vss}
C {symbols/cap.sym} 1300 1320 0 0 {name=C13 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1300 1290 0 1 {name=l165 lab=start_stack4}
C {devices/lab_pin.sym} 1300 1350 0 1 {name=l166 lab=vss}
C {symbols/cap.sym} 1560 0 0 0 {name=C14 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l167 lab=start_stack5}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l168 lab=vss}
C {symbols/cap.sym} 1560 120 0 0 {name=C15 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 90 0 1 {name=l169 lab=start_stack6}
C {devices/lab_pin.sym} 1560 150 0 1 {name=l170 lab=vss}
C {symbols/cap.sym} 1560 240 0 0 {name=C16 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 210 0 1 {name=l171 lab=start_stack7}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l172 lab=vss}
C {symbols/cap.sym} 1560 360 0 0 {name=C17 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l173 lab=iref_dac_nstack1}
C {devices/lab_pin.sym} 1560 390 0 1 {name=l174 lab=vss}
C {symbols/cap.sym} 1560 480 0 0 {name=C18 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 450 0 1 {name=l175 lab=cp_ref}
C {devices/lab_pin.sym} 1560 510 0 1 {name=l176 lab=vss}
C {symbols/cap.sym} 1560 600 0 0 {name=C19 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l177 lab=cp_tail}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l178 lab=vss}
C {symbols/cap.sym} 1560 720 0 0 {name=C20 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 690 0 1 {name=l179 lab=cp_tail_pstack1}
C {devices/lab_pin.sym} 1560 750 0 1 {name=l180 lab=vss}
C {symbols/cap.sym} 1560 840 0 0 {name=C21 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 810 0 1 {name=l181 lab=cp_mirror}
C {devices/lab_pin.sym} 1560 870 0 1 {name=l182 lab=vss}
C {symbols/cap.sym} 1560 960 0 0 {name=C22 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 930 0 1 {name=l183 lab=cp_mirror_pstack1}
C {devices/lab_pin.sym} 1560 990 0 1 {name=l184 lab=vss}
C {symbols/cap.sym} 1560 1080 0 0 {name=C23 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 1050 0 1 {name=l185 lab=cp_gate}
C {devices/lab_pin.sym} 1560 1110 0 1 {name=l186 lab=vss}
C {symbols/cap.sym} 1560 1200 0 0 {name=C24 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l187 lab=cp_sense}
C {devices/lab_pin.sym} 1560 1230 0 1 {name=l188 lab=vss}
C {symbols/cap.sym} 1560 1320 0 0 {name=C25 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1560 1290 0 1 {name=l189 lab=cp_gate_pstack1}
C {devices/lab_pin.sym} 1560 1350 0 1 {name=l190 lab=vss}
C {symbols/cap.sym} 1820 0 0 0 {name=C26 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l191 lab=cp_mirror_nstack1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l192 lab=vss}
C {symbols/cap.sym} 1820 120 0 0 {name=C27 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l193 lab=cp_mirror_nstack2}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l194 lab=vss}
C {symbols/cap.sym} 1820 240 0 0 {name=C28 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l195 lab=cp_gate_nstack1}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l196 lab=vss}
C {symbols/cap.sym} 1820 360 0 0 {name=C29 value="\{cwire\}" note="wire load"}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l197 lab=cp_gate_nstack2}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l198 lab=vss}
