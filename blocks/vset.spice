* vset.spice: generated from vset.sch by 'make netlists'; do not edit
.subckt vset vdd vss code5 code4 code3 code2 code1 code0 iref_dac out
*.PININFO vdd:B vss:B code5:I code4:I code3:I code2:I code1:I code0:I iref_dac:I out:O
NM1 code0_b code0 vdd vdd pmos_lvt nfin=2 m=1 ; drives the tree gates, light load
NM2 code0_b code0 vss vss nmos_lvt nfin=2 m=1 ; drives the tree gates, light load
NM3 code1_b code1 vdd vdd pmos_lvt nfin=2 m=1 ; drives the tree gates, light load
NM4 code1_b code1 vss vss nmos_lvt nfin=2 m=1 ; drives the tree gates, light load
NM5 code2_b code2 vdd vdd pmos_lvt nfin=2 m=1 ; drives the tree gates, light load
NM6 code2_b code2 vss vss nmos_lvt nfin=2 m=1 ; drives the tree gates, light load
NM7 code3_b code3 vdd vdd pmos_lvt nfin=2 m=1 ; drives the tree gates, light load
NM8 code3_b code3 vss vss nmos_lvt nfin=2 m=1 ; drives the tree gates, light load
NM9 code4_b code4 vdd vdd pmos_lvt nfin=2 m=1 ; drives the tree gates, light load
NM10 code4_b code4 vss vss nmos_lvt nfin=2 m=1 ; drives the tree gates, light load
NM11 code5_b code5 vdd vdd pmos_lvt nfin=2 m=1 ; drives the tree gates, light load
NM12 code5_b code5 vss vss nmos_lvt nfin=2 m=1 ; drives the tree gates, light load
R1 tap0 vss {80k*rscale} ; 80 units below the lowest tap
R2 tap1 tap0 {1k*rscale} ; one unit, 3.125 mV at the tap
R3 tap2 tap1 {1k*rscale} ; one unit, 3.125 mV at the tap
R4 tap3 tap2 {1k*rscale} ; one unit, 3.125 mV at the tap
R5 tap4 tap3 {1k*rscale} ; one unit, 3.125 mV at the tap
R6 tap5 tap4 {1k*rscale} ; one unit, 3.125 mV at the tap
R7 tap6 tap5 {1k*rscale} ; one unit, 3.125 mV at the tap
R8 tap7 tap6 {1k*rscale} ; one unit, 3.125 mV at the tap
R9 tap8 tap7 {1k*rscale} ; one unit, 3.125 mV at the tap
R10 tap9 tap8 {1k*rscale} ; one unit, 3.125 mV at the tap
R11 tap10 tap9 {1k*rscale} ; one unit, 3.125 mV at the tap
R12 tap11 tap10 {1k*rscale} ; one unit, 3.125 mV at the tap
R13 tap12 tap11 {1k*rscale} ; one unit, 3.125 mV at the tap
R14 tap13 tap12 {1k*rscale} ; one unit, 3.125 mV at the tap
R15 tap14 tap13 {1k*rscale} ; one unit, 3.125 mV at the tap
R16 tap15 tap14 {1k*rscale} ; one unit, 3.125 mV at the tap
R17 tap16 tap15 {1k*rscale} ; one unit, 3.125 mV at the tap
R18 tap17 tap16 {1k*rscale} ; one unit, 3.125 mV at the tap
R19 tap18 tap17 {1k*rscale} ; one unit, 3.125 mV at the tap
R20 tap19 tap18 {1k*rscale} ; one unit, 3.125 mV at the tap
R21 tap20 tap19 {1k*rscale} ; one unit, 3.125 mV at the tap
R22 tap21 tap20 {1k*rscale} ; one unit, 3.125 mV at the tap
R23 tap22 tap21 {1k*rscale} ; one unit, 3.125 mV at the tap
R24 tap23 tap22 {1k*rscale} ; one unit, 3.125 mV at the tap
R25 tap24 tap23 {1k*rscale} ; one unit, 3.125 mV at the tap
R26 tap25 tap24 {1k*rscale} ; one unit, 3.125 mV at the tap
R27 tap26 tap25 {1k*rscale} ; one unit, 3.125 mV at the tap
R28 tap27 tap26 {1k*rscale} ; one unit, 3.125 mV at the tap
R29 tap28 tap27 {1k*rscale} ; one unit, 3.125 mV at the tap
R30 tap29 tap28 {1k*rscale} ; one unit, 3.125 mV at the tap
R31 tap30 tap29 {1k*rscale} ; one unit, 3.125 mV at the tap
R32 tap31 tap30 {1k*rscale} ; one unit, 3.125 mV at the tap
R33 tap32 tap31 {1k*rscale} ; one unit, 3.125 mV at the tap
R34 tap33 tap32 {1k*rscale} ; one unit, 3.125 mV at the tap
R35 tap34 tap33 {1k*rscale} ; one unit, 3.125 mV at the tap
R36 tap35 tap34 {1k*rscale} ; one unit, 3.125 mV at the tap
R37 tap36 tap35 {1k*rscale} ; one unit, 3.125 mV at the tap
R38 tap37 tap36 {1k*rscale} ; one unit, 3.125 mV at the tap
R39 tap38 tap37 {1k*rscale} ; one unit, 3.125 mV at the tap
R40 tap39 tap38 {1k*rscale} ; one unit, 3.125 mV at the tap
R41 tap40 tap39 {1k*rscale} ; one unit, 3.125 mV at the tap
R42 tap41 tap40 {1k*rscale} ; one unit, 3.125 mV at the tap
R43 tap42 tap41 {1k*rscale} ; one unit, 3.125 mV at the tap
R44 tap43 tap42 {1k*rscale} ; one unit, 3.125 mV at the tap
R45 tap44 tap43 {1k*rscale} ; one unit, 3.125 mV at the tap
R46 tap45 tap44 {1k*rscale} ; one unit, 3.125 mV at the tap
R47 tap46 tap45 {1k*rscale} ; one unit, 3.125 mV at the tap
R48 tap47 tap46 {1k*rscale} ; one unit, 3.125 mV at the tap
R49 tap48 tap47 {1k*rscale} ; one unit, 3.125 mV at the tap
R50 tap49 tap48 {1k*rscale} ; one unit, 3.125 mV at the tap
R51 tap50 tap49 {1k*rscale} ; one unit, 3.125 mV at the tap
R52 tap51 tap50 {1k*rscale} ; one unit, 3.125 mV at the tap
R53 tap52 tap51 {1k*rscale} ; one unit, 3.125 mV at the tap
R54 tap53 tap52 {1k*rscale} ; one unit, 3.125 mV at the tap
R55 tap54 tap53 {1k*rscale} ; one unit, 3.125 mV at the tap
R56 tap55 tap54 {1k*rscale} ; one unit, 3.125 mV at the tap
R57 tap56 tap55 {1k*rscale} ; one unit, 3.125 mV at the tap
R58 tap57 tap56 {1k*rscale} ; one unit, 3.125 mV at the tap
R59 tap58 tap57 {1k*rscale} ; one unit, 3.125 mV at the tap
R60 tap59 tap58 {1k*rscale} ; one unit, 3.125 mV at the tap
R61 tap60 tap59 {1k*rscale} ; one unit, 3.125 mV at the tap
R62 tap61 tap60 {1k*rscale} ; one unit, 3.125 mV at the tap
R63 tap62 tap61 {1k*rscale} ; one unit, 3.125 mV at the tap
R64 tap63 tap62 {1k*rscale} ; one unit, 3.125 mV at the tap
R65 vdd tap63 {81k*rscale} ; 81 units above the highest tap
NM13 tree1_0 code0_b tap0 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM14 tree1_0 code0 tap1 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM15 tree1_1 code0_b tap2 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM16 tree1_1 code0 tap3 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM17 tree1_2 code0_b tap4 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM18 tree1_2 code0 tap5 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM19 tree1_3 code0_b tap6 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM20 tree1_3 code0 tap7 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM21 tree1_4 code0_b tap8 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM22 tree1_4 code0 tap9 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM23 tree1_5 code0_b tap10 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM24 tree1_5 code0 tap11 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM25 tree1_6 code0_b tap12 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM26 tree1_6 code0 tap13 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM27 tree1_7 code0_b tap14 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM28 tree1_7 code0 tap15 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM29 tree1_8 code0_b tap16 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM30 tree1_8 code0 tap17 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM31 tree1_9 code0_b tap18 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM32 tree1_9 code0 tap19 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM33 tree1_10 code0_b tap20 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM34 tree1_10 code0 tap21 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM35 tree1_11 code0_b tap22 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM36 tree1_11 code0 tap23 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM37 tree1_12 code0_b tap24 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM38 tree1_12 code0 tap25 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM39 tree1_13 code0_b tap26 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM40 tree1_13 code0 tap27 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM41 tree1_14 code0_b tap28 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM42 tree1_14 code0 tap29 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM43 tree1_15 code0_b tap30 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM44 tree1_15 code0 tap31 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM45 tree1_16 code0_b tap32 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM46 tree1_16 code0 tap33 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM47 tree1_17 code0_b tap34 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM48 tree1_17 code0 tap35 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM49 tree1_18 code0_b tap36 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM50 tree1_18 code0 tap37 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM51 tree1_19 code0_b tap38 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM52 tree1_19 code0 tap39 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM53 tree1_20 code0_b tap40 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM54 tree1_20 code0 tap41 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM55 tree1_21 code0_b tap42 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM56 tree1_21 code0 tap43 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM57 tree1_22 code0_b tap44 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM58 tree1_22 code0 tap45 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM59 tree1_23 code0_b tap46 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM60 tree1_23 code0 tap47 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM61 tree1_24 code0_b tap48 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM62 tree1_24 code0 tap49 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM63 tree1_25 code0_b tap50 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM64 tree1_25 code0 tap51 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM65 tree1_26 code0_b tap52 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM66 tree1_26 code0 tap53 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM67 tree1_27 code0_b tap54 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM68 tree1_27 code0 tap55 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM69 tree1_28 code0_b tap56 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM70 tree1_28 code0 tap57 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM71 tree1_29 code0_b tap58 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM72 tree1_29 code0 tap59 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM73 tree1_30 code0_b tap60 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM74 tree1_30 code0 tap61 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM75 tree1_31 code0_b tap62 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM76 tree1_31 code0 tap63 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM77 tree2_0 code1_b tree1_0 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM78 tree2_0 code1 tree1_1 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM79 tree2_1 code1_b tree1_2 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM80 tree2_1 code1 tree1_3 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM81 tree2_2 code1_b tree1_4 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM82 tree2_2 code1 tree1_5 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM83 tree2_3 code1_b tree1_6 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM84 tree2_3 code1 tree1_7 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM85 tree2_4 code1_b tree1_8 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM86 tree2_4 code1 tree1_9 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM87 tree2_5 code1_b tree1_10 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM88 tree2_5 code1 tree1_11 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM89 tree2_6 code1_b tree1_12 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM90 tree2_6 code1 tree1_13 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM91 tree2_7 code1_b tree1_14 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM92 tree2_7 code1 tree1_15 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM93 tree2_8 code1_b tree1_16 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM94 tree2_8 code1 tree1_17 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM95 tree2_9 code1_b tree1_18 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM96 tree2_9 code1 tree1_19 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM97 tree2_10 code1_b tree1_20 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM98 tree2_10 code1 tree1_21 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM99 tree2_11 code1_b tree1_22 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM100 tree2_11 code1 tree1_23 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM101 tree2_12 code1_b tree1_24 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM102 tree2_12 code1 tree1_25 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM103 tree2_13 code1_b tree1_26 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM104 tree2_13 code1 tree1_27 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM105 tree2_14 code1_b tree1_28 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM106 tree2_14 code1 tree1_29 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM107 tree2_15 code1_b tree1_30 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM108 tree2_15 code1 tree1_31 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM109 tree3_0 code2_b tree2_0 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM110 tree3_0 code2 tree2_1 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM111 tree3_1 code2_b tree2_2 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM112 tree3_1 code2 tree2_3 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM113 tree3_2 code2_b tree2_4 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM114 tree3_2 code2 tree2_5 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM115 tree3_3 code2_b tree2_6 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM116 tree3_3 code2 tree2_7 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM117 tree3_4 code2_b tree2_8 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM118 tree3_4 code2 tree2_9 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM119 tree3_5 code2_b tree2_10 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM120 tree3_5 code2 tree2_11 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM121 tree3_6 code2_b tree2_12 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM122 tree3_6 code2 tree2_13 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM123 tree3_7 code2_b tree2_14 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM124 tree3_7 code2 tree2_15 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM125 tree4_0 code3_b tree3_0 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM126 tree4_0 code3 tree3_1 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM127 tree4_1 code3_b tree3_2 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM128 tree4_1 code3 tree3_3 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM129 tree4_2 code3_b tree3_4 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM130 tree4_2 code3 tree3_5 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM131 tree4_3 code3_b tree3_6 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM132 tree4_3 code3 tree3_7 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM133 tree5_0 code4_b tree4_0 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM134 tree5_0 code4 tree4_1 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM135 tree5_1 code4_b tree4_2 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM136 tree5_1 code4 tree4_3 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM137 dac_in code5_b tree5_0 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM138 dac_in code5 tree5_1 vss nmos_slvt nfin=1 m=1 ; tree switch, carries no current
NM139 iref_dac iref_dac iref_dac_pstack1 vdd pmos_lvt nfin=8 m=1 ; receiving diode, vdd - 0.3 V at 10 uA
NM140 iref_dac_pstack1 iref_dac vdd vdd pmos_lvt nfin=8 m=1 ; receiving diode, vdd - 0.3 V at 10 uA
NM141 bias_n iref_dac bias_n_pstack1 vdd pmos_lvt nfin=8 m=1 ; copies iref_dac into the n diode
NM142 bias_n_pstack1 iref_dac vdd vdd pmos_lvt nfin=8 m=1 ; copies iref_dac into the n diode
NM143 bias_n bias_n bias_n_nstack1 vss nmos_lvt nfin=8 m=1 ; n diode for the tail and the sink
NM144 bias_n_nstack1 bias_n vss vss nmos_lvt nfin=8 m=1 ; n diode for the tail and the sink
NM145 tail bias_n tail_nstack1 vss nmos_lvt nfin=8 m=2 ; 20 uA tail
NM146 tail_nstack1 bias_n vss vss nmos_lvt nfin=8 m=2 ; 20 uA tail
NM147 first dac_in first_nstack1 vss nmos_slvt nfin=32 m=1 ; low threshold, tail headroom at 0.24 V
NM148 first_nstack1 dac_in tail vss nmos_slvt nfin=32 m=1 ; low threshold, tail headroom at 0.24 V
NM149 first_mirror feedback first_mirror_nstack1 vss nmos_slvt nfin=32 m=1 ; low threshold, tail headroom at 0.24 V
NM150 first_mirror_nstack1 feedback tail vss nmos_slvt nfin=32 m=1 ; low threshold, tail headroom at 0.24 V
NM151 first first_mirror first_pstack1 vdd pmos_lvt nfin=16 m=1 ; load at the density of the output device
NM152 first_pstack1 first_mirror vdd vdd pmos_lvt nfin=16 m=1 ; load at the density of the output device
NM153 first_mirror first_mirror first_mirror_pstack1 vdd pmos_lvt nfin=16 m=1 ; load at the density of the output device
NM154 first_mirror_pstack1 first_mirror vdd vdd pmos_lvt nfin=16 m=1 ; load at the density of the output device
NM155 out first out_pstack1 vdd pmos_lvt nfin=8 m=48 ; load density, 0.15 V headroom at code 63
NM156 out_pstack1 first vdd vdd pmos_lvt nfin=8 m=48 ; load density, 0.15 V headroom at code 63
NM157 out bias_n out_nstack1 vss nmos_lvt nfin=8 m=24 ; 240 uA sink charges the filter down
NM158 out_nstack1 bias_n vss vss nmos_lvt nfin=8 m=24 ; 240 uA sink charges the filter down
C1 out first {8p*cscale} ; Miller, about 2 MHz crossover
R66 out feedback {100k*rscale} ; feedback = (out + vdd / 2) / 2
R67 vdd feedback {200k*rscale} ; feedback = (out + vdd / 2) / 2
R68 feedback vss {200k*rscale} ; feedback = (out + vdd / 2) / 2
C2 code0_b vss {cwire} ; wire load
C3 code1_b vss {cwire} ; wire load
C4 code2_b vss {cwire} ; wire load
C5 code3_b vss {cwire} ; wire load
C6 code4_b vss {cwire} ; wire load
C7 code5_b vss {cwire} ; wire load
C8 tap0 vss {cwire} ; wire load
C9 tap1 vss {cwire} ; wire load
C10 tap2 vss {cwire} ; wire load
C11 tap3 vss {cwire} ; wire load
C12 tap4 vss {cwire} ; wire load
C13 tap5 vss {cwire} ; wire load
C14 tap6 vss {cwire} ; wire load
C15 tap7 vss {cwire} ; wire load
C16 tap8 vss {cwire} ; wire load
C17 tap9 vss {cwire} ; wire load
C18 tap10 vss {cwire} ; wire load
C19 tap11 vss {cwire} ; wire load
C20 tap12 vss {cwire} ; wire load
C21 tap13 vss {cwire} ; wire load
C22 tap14 vss {cwire} ; wire load
C23 tap15 vss {cwire} ; wire load
C24 tap16 vss {cwire} ; wire load
C25 tap17 vss {cwire} ; wire load
C26 tap18 vss {cwire} ; wire load
C27 tap19 vss {cwire} ; wire load
C28 tap20 vss {cwire} ; wire load
C29 tap21 vss {cwire} ; wire load
C30 tap22 vss {cwire} ; wire load
C31 tap23 vss {cwire} ; wire load
C32 tap24 vss {cwire} ; wire load
C33 tap25 vss {cwire} ; wire load
C34 tap26 vss {cwire} ; wire load
C35 tap27 vss {cwire} ; wire load
C36 tap28 vss {cwire} ; wire load
C37 tap29 vss {cwire} ; wire load
C38 tap30 vss {cwire} ; wire load
C39 tap31 vss {cwire} ; wire load
C40 tap32 vss {cwire} ; wire load
C41 tap33 vss {cwire} ; wire load
C42 tap34 vss {cwire} ; wire load
C43 tap35 vss {cwire} ; wire load
C44 tap36 vss {cwire} ; wire load
C45 tap37 vss {cwire} ; wire load
C46 tap38 vss {cwire} ; wire load
C47 tap39 vss {cwire} ; wire load
C48 tap40 vss {cwire} ; wire load
C49 tap41 vss {cwire} ; wire load
C50 tap42 vss {cwire} ; wire load
C51 tap43 vss {cwire} ; wire load
C52 tap44 vss {cwire} ; wire load
C53 tap45 vss {cwire} ; wire load
C54 tap46 vss {cwire} ; wire load
C55 tap47 vss {cwire} ; wire load
C56 tap48 vss {cwire} ; wire load
C57 tap49 vss {cwire} ; wire load
C58 tap50 vss {cwire} ; wire load
C59 tap51 vss {cwire} ; wire load
C60 tap52 vss {cwire} ; wire load
C61 tap53 vss {cwire} ; wire load
C62 tap54 vss {cwire} ; wire load
C63 tap55 vss {cwire} ; wire load
C64 tap56 vss {cwire} ; wire load
C65 tap57 vss {cwire} ; wire load
C66 tap58 vss {cwire} ; wire load
C67 tap59 vss {cwire} ; wire load
C68 tap60 vss {cwire} ; wire load
C69 tap61 vss {cwire} ; wire load
C70 tap62 vss {cwire} ; wire load
C71 tap63 vss {cwire} ; wire load
C72 tree1_0 vss {cwire} ; wire load
C73 tree1_1 vss {cwire} ; wire load
C74 tree1_2 vss {cwire} ; wire load
C75 tree1_3 vss {cwire} ; wire load
C76 tree1_4 vss {cwire} ; wire load
C77 tree1_5 vss {cwire} ; wire load
C78 tree1_6 vss {cwire} ; wire load
C79 tree1_7 vss {cwire} ; wire load
C80 tree1_8 vss {cwire} ; wire load
C81 tree1_9 vss {cwire} ; wire load
C82 tree1_10 vss {cwire} ; wire load
C83 tree1_11 vss {cwire} ; wire load
C84 tree1_12 vss {cwire} ; wire load
C85 tree1_13 vss {cwire} ; wire load
C86 tree1_14 vss {cwire} ; wire load
C87 tree1_15 vss {cwire} ; wire load
C88 tree1_16 vss {cwire} ; wire load
C89 tree1_17 vss {cwire} ; wire load
C90 tree1_18 vss {cwire} ; wire load
C91 tree1_19 vss {cwire} ; wire load
C92 tree1_20 vss {cwire} ; wire load
C93 tree1_21 vss {cwire} ; wire load
C94 tree1_22 vss {cwire} ; wire load
C95 tree1_23 vss {cwire} ; wire load
C96 tree1_24 vss {cwire} ; wire load
C97 tree1_25 vss {cwire} ; wire load
C98 tree1_26 vss {cwire} ; wire load
C99 tree1_27 vss {cwire} ; wire load
C100 tree1_28 vss {cwire} ; wire load
C101 tree1_29 vss {cwire} ; wire load
C102 tree1_30 vss {cwire} ; wire load
C103 tree1_31 vss {cwire} ; wire load
C104 tree2_0 vss {cwire} ; wire load
C105 tree2_1 vss {cwire} ; wire load
C106 tree2_2 vss {cwire} ; wire load
C107 tree2_3 vss {cwire} ; wire load
C108 tree2_4 vss {cwire} ; wire load
C109 tree2_5 vss {cwire} ; wire load
C110 tree2_6 vss {cwire} ; wire load
C111 tree2_7 vss {cwire} ; wire load
C112 tree2_8 vss {cwire} ; wire load
C113 tree2_9 vss {cwire} ; wire load
C114 tree2_10 vss {cwire} ; wire load
C115 tree2_11 vss {cwire} ; wire load
C116 tree2_12 vss {cwire} ; wire load
C117 tree2_13 vss {cwire} ; wire load
C118 tree2_14 vss {cwire} ; wire load
C119 tree2_15 vss {cwire} ; wire load
C120 tree3_0 vss {cwire} ; wire load
C121 tree3_1 vss {cwire} ; wire load
C122 tree3_2 vss {cwire} ; wire load
C123 tree3_3 vss {cwire} ; wire load
C124 tree3_4 vss {cwire} ; wire load
C125 tree3_5 vss {cwire} ; wire load
C126 tree3_6 vss {cwire} ; wire load
C127 tree3_7 vss {cwire} ; wire load
C128 tree4_0 vss {cwire} ; wire load
C129 tree4_1 vss {cwire} ; wire load
C130 tree4_2 vss {cwire} ; wire load
C131 tree4_3 vss {cwire} ; wire load
C132 tree5_0 vss {cwire} ; wire load
C133 tree5_1 vss {cwire} ; wire load
C134 dac_in vss {cwire} ; wire load
C135 iref_dac_pstack1 vss {cwire} ; wire load
C136 bias_n vss {cwire} ; wire load
C137 bias_n_pstack1 vss {cwire} ; wire load
C138 bias_n_nstack1 vss {cwire} ; wire load
C139 tail vss {cwire} ; wire load
C140 tail_nstack1 vss {cwire} ; wire load
C141 first vss {cwire} ; wire load
C142 first_nstack1 vss {cwire} ; wire load
C143 first_mirror vss {cwire} ; wire load
C144 feedback vss {cwire} ; wire load
C145 first_mirror_nstack1 vss {cwire} ; wire load
C146 first_pstack1 vss {cwire} ; wire load
C147 first_mirror_pstack1 vss {cwire} ; wire load
C148 out_pstack1 vss {cwire} ; wire load
C149 out_nstack1 vss {cwire} ; wire load
.ends
