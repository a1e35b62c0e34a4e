* presc.spice: generated from presc.sch by 'make netlists'; do not edit
.subckt presc vdd vss ck m1 m0 out
*.PININFO vdd:B vss:B ck:I m1:I m0:I out:O
NM1 select_a m1 vdd vdd pmos_lvt nfin=1 m=1 ; static select, least size
NM2 select_a m1 vss vss nmos_lvt nfin=1 m=1 ; static select, least size
NM3 select_b_n m1 vss vss nmos_lvt nfin=1 m=1 ; static select, least size
NM4 select_b_n m0 vss vss nmos_lvt nfin=1 m=1 ; static select, least size
NM5 select_b_n m1 select_b_n_stack1 vdd pmos_lvt nfin=1 m=1 ; static select, least size
NM6 select_b_n_stack1 m0 vdd vdd pmos_lvt nfin=1 m=1 ; static select, least size
NM7 select_b select_b_n vdd vdd pmos_lvt nfin=1 m=1 ; static select, least size
NM8 select_b select_b_n vss vss nmos_lvt nfin=1 m=1 ; static select, least size
NM9 a_first select_a a_stack1 vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, first stage
NM10 a_stack1 a_late vss vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, first stage
NM11 a_first select_b a_stack2 vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, first stage
NM12 a_stack2 b_late vss vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, first stage
NM13 a_first ck a_stack3 vdd pmos_lvt nfin=3 m=1 ; sized for 1.1 times half the ring top, first stage clock
NM14 a_stack4 a_late vdd vdd pmos_lvt nfin=3 m=1 ; sized for 1.1 times half the ring top, first stage
NM15 a_stack4 select_a vdd vdd pmos_lvt nfin=3 m=1 ; sized for 1.1 times half the ring top, first stage
NM16 a_stack3 b_late a_stack4 vdd pmos_lvt nfin=3 m=1 ; sized for 1.1 times half the ring top, first stage
NM17 a_stack3 select_b a_stack4 vdd pmos_lvt nfin=3 m=1 ; sized for 1.1 times half the ring top, first stage
NM18 a_second ck vdd vdd pmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, precharge
NM19 a_second a_first a_second_stack vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, evaluate
NM20 a_second_stack ck vss vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, evaluate
NM21 a a_second vdd vdd pmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, output pull-up
NM22 a ck a_stack vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, output pull-down
NM23 a_stack a_second vss vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, output pull-down
NM24 a_b a vdd vdd pmos_lvt nfin=2 m=1 ; feeds flop b, the output and the feedback
NM25 a_b a vss vss nmos_lvt nfin=2 m=1 ; feeds flop b, the output and the feedback
NM26 a_late a_b vdd vdd pmos_lvt nfin=2 m=1 ; feedback delay
NM27 a_late a_b vss vss nmos_lvt nfin=2 m=1 ; feedback delay
NM28 b_first a_b vss vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, first stage
NM29 b_first ck b_stack5 vdd pmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, first stage clock
NM30 b_stack5 a_b vdd vdd pmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, first stage
NM31 b_second ck vdd vdd pmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, precharge
NM32 b_second b_first b_second_stack vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, evaluate
NM33 b_second_stack ck vss vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, evaluate
NM34 b b_second vdd vdd pmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, output pull-up
NM35 b ck b_stack vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, output pull-down
NM36 b_stack b_second vss vss nmos_lvt nfin=2 m=1 ; sized for 1.1 times half the ring top, output pull-down
NM37 b_b b vdd vdd pmos_lvt nfin=1 m=1 ; feedback delay
NM38 b_b b vss vss nmos_lvt nfin=1 m=1 ; feedback delay
NM39 b_late b_b vdd vdd pmos_lvt nfin=2 m=1 ; feedback delay
NM40 b_late b_b vss vss nmos_lvt nfin=2 m=1 ; feedback delay
NM41 out a_b vdd vdd pmos_lvt nfin=3 m=1 ; drives the counter clock buffers
NM42 out a_b vss vss nmos_lvt nfin=3 m=1 ; drives the counter clock buffers
C1 select_a vss {cwire} ; wire load
C2 select_b_n vss {cwire} ; wire load
C3 select_b_n_stack1 vss {cwire} ; wire load
C4 select_b vss {cwire} ; wire load
C5 a_first vss {cwire} ; wire load
C6 a_stack1 vss {cwire} ; wire load
C7 a_late vss {cwire} ; wire load
C8 a_stack2 vss {cwire} ; wire load
C9 b_late vss {cwire} ; wire load
C10 a_stack3 vss {cwire} ; wire load
C11 a_stack4 vss {cwire} ; wire load
C12 a_second vss {cwire} ; wire load
C13 a_second_stack vss {cwire} ; wire load
C14 a vss {cwire} ; wire load
C15 a_stack vss {cwire} ; wire load
C16 a_b vss {cwire} ; wire load
C17 b_first vss {cwire} ; wire load
C18 b_stack5 vss {cwire} ; wire load
C19 b_second vss {cwire} ; wire load
C20 b_second_stack vss {cwire} ; wire load
C21 b vss {cwire} ; wire load
C22 b_stack vss {cwire} ; wire load
C23 b_b vss {cwire} ; wire load
.ends
