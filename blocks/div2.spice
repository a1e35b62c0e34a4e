* div2.spice: generated from div2.sch by 'make netlists'; do not edit
.subckt div2 vdd vss ck q qb
*.PININFO vdd:B vss:B ck:I q:O qb:O
NM1 toggle_first state vss vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times the ring top, first stage
NM2 toggle_first ck toggle_stack1 vdd pmos_lvt nfin=2 m=1 ; sized for 1.1 times the ring top, first stage clock
NM3 toggle_stack1 state vdd vdd pmos_lvt nfin=2 m=1 ; sized for 1.1 times the ring top, first stage
NM4 toggle_second ck vdd vdd pmos_lvt nfin=2 m=1 ; sized for 1.1 times the ring top, precharge
NM5 toggle_second toggle_first toggle_second_stack vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times the ring top, evaluate
NM6 toggle_second_stack ck vss vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times the ring top, evaluate
NM7 state toggle_second vdd vdd pmos_lvt nfin=2 m=1 ; sized for 1.1 times the ring top, output pull-up
NM8 state ck state_stack vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times the ring top, output pull-down
NM9 state_stack toggle_second vss vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times the ring top, output pull-down
NM10 qb state vdd vdd pmos_lvt nfin=3 m=1 ; isolates the dynamic state node
NM11 qb state vss vss nmos_lvt nfin=3 m=1 ; isolates the dynamic state node
NM12 q qb vdd vdd pmos_lvt nfin=8 m=1 ; sharp edges into three TSPC flops
NM13 q qb vss vss nmos_lvt nfin=8 m=1 ; sharp edges into three TSPC flops
C1 toggle_first vss {cwire} ; wire load
C2 state vss {cwire} ; wire load
C3 toggle_stack1 vss {cwire} ; wire load
C4 toggle_second vss {cwire} ; wire load
C5 toggle_second_stack vss {cwire} ; wire load
C6 state_stack vss {cwire} ; wire load
.ends
