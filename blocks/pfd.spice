* pfd.spice: generated from pfd.sch by 'make netlists'; do not edit
.subckt pfd vdd vss rst ref fb up upb dn dnb near
*.PININFO vdd:B vss:B rst:I ref:I fb:I up:O upb:O dn:O dnb:O near:O
NM1 ref_b ref vdd vdd pmos_lvt nfin=2 m=1 ; input buffer
NM2 ref_b ref vss vss nmos_lvt nfin=2 m=1 ; input buffer
NM3 ref_ck ref_b vdd vdd pmos_lvt nfin=2 m=1 ; clocks the up flop
NM4 ref_ck ref_b vss vss nmos_lvt nfin=2 m=1 ; clocks the up flop
NM5 fb_b fb vdd vdd pmos_lvt nfin=2 m=1 ; input buffer
NM6 fb_b fb vss vss nmos_lvt nfin=2 m=1 ; input buffer
NM7 fb_ck fb_b vdd vdd pmos_lvt nfin=2 m=1 ; clocks the down flop
NM8 fb_ck fb_b vss vss nmos_lvt nfin=2 m=1 ; clocks the down flop
NM9 rst_b rst vdd vdd pmos_lvt nfin=1 m=1 ; input buffer
NM10 rst_b rst vss vss nmos_lvt nfin=1 m=1 ; input buffer
NM11 up_first_p reset vdd vdd pmos_lvt nfin=2 m=1 ; precharge
NM12 up_first ref_ck up_first_p vdd pmos_lvt nfin=2 m=1 ; precharge
NM13 up_first reset vss vss nmos_lvt nfin=2 m=1 ; reset pull-down
NM14 up_second ref_ck vdd vdd pmos_lvt nfin=2 m=1 ; output pull-up
NM15 up_second up_first vdd vdd pmos_lvt nfin=2 m=1 ; clears second on reset
NM16 up_second ref_ck up_second_n vss nmos_lvt nfin=2 m=1 ; evaluate
NM17 up_second_n up_first vss vss nmos_lvt nfin=2 m=1 ; evaluate
NM18 up_q up_second vdd vdd pmos_lvt nfin=2 m=1 ; flop output
NM19 up_q up_second vss vss nmos_lvt nfin=2 m=1 ; flop output
NM20 dn_first_p reset vdd vdd pmos_lvt nfin=2 m=1 ; precharge
NM21 dn_first fb_ck dn_first_p vdd pmos_lvt nfin=2 m=1 ; precharge
NM22 dn_first reset vss vss nmos_lvt nfin=2 m=1 ; reset pull-down
NM23 dn_second fb_ck vdd vdd pmos_lvt nfin=2 m=1 ; output pull-up
NM24 dn_second dn_first vdd vdd pmos_lvt nfin=2 m=1 ; clears second on reset
NM25 dn_second fb_ck dn_second_n vss nmos_lvt nfin=2 m=1 ; evaluate
NM26 dn_second_n dn_first vss vss nmos_lvt nfin=2 m=1 ; evaluate
NM27 dn_q dn_second vdd vdd pmos_lvt nfin=2 m=1 ; flop output
NM28 dn_q dn_second vss vss nmos_lvt nfin=2 m=1 ; flop output
NM29 both_b up_q vdd vdd pmos_lvt nfin=2 m=1 ; both flops set
NM30 both_b dn_q vdd vdd pmos_lvt nfin=2 m=1 ; both flops set
NM31 both_b up_q both_b_n1 vss nmos_lvt nfin=2 m=1 ; both flops set
NM32 both_b_n1 dn_q vss vss nmos_lvt nfin=2 m=1 ; both flops set
NM33 both_late_d1 both_b vdd vdd pmos_lvt nfin=1 m=1 ; reset delay
NM34 both_late_d1 both_b vss vss nmos_lvt nfin=1 m=1 ; reset delay
NM35 both_late both_late_d1 vdd vdd pmos_lvt nfin=1 m=1 ; reset delay
NM36 both_late both_late_d1 vss vss nmos_lvt nfin=1 m=1 ; reset delay
NM37 reset both_late vdd vdd pmos_lvt nfin=2 m=1 ; reset, or held while rst is high
NM38 reset rst_b vdd vdd pmos_lvt nfin=2 m=1 ; reset, or held while rst is high
NM39 reset both_late reset_n1 vss nmos_lvt nfin=2 m=1 ; reset, or held while rst is high
NM40 reset_n1 rst_b vss vss nmos_lvt nfin=2 m=1 ; reset, or held while rst is high
NM41 up_i up_q vdd vdd pmos_lvt nfin=2 m=1 ; output buffer
NM42 up_i up_q vss vss nmos_lvt nfin=2 m=1 ; output buffer
NM43 up up_i vdd vdd pmos_lvt nfin=4 m=1 ; drives the pump gates
NM44 up up_i vss vss nmos_lvt nfin=4 m=1 ; drives the pump gates
NM45 upb_t vdd up_q vss nmos_lvt nfin=2 m=1 ; always on, matches one inverter
NM46 upb_t vss up_q vdd pmos_lvt nfin=2 m=1 ; always on, matches one inverter
NM47 upb upb_t vdd vdd pmos_lvt nfin=4 m=1 ; drives the pump gates
NM48 upb upb_t vss vss nmos_lvt nfin=4 m=1 ; drives the pump gates
NM49 dn_i dn_q vdd vdd pmos_lvt nfin=2 m=1 ; output buffer
NM50 dn_i dn_q vss vss nmos_lvt nfin=2 m=1 ; output buffer
NM51 dn dn_i vdd vdd pmos_lvt nfin=4 m=1 ; drives the pump gates
NM52 dn dn_i vss vss nmos_lvt nfin=4 m=1 ; drives the pump gates
NM53 dnb_t vdd dn_q vss nmos_lvt nfin=2 m=1 ; always on, matches one inverter
NM54 dnb_t vss dn_q vdd pmos_lvt nfin=2 m=1 ; always on, matches one inverter
NM55 dnb dnb_t vdd vdd pmos_lvt nfin=4 m=1 ; drives the pump gates
NM56 dnb dnb_t vss vss nmos_lvt nfin=4 m=1 ; drives the pump gates
NM57 up_late_d1 up_q vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM58 up_late_d1 up_q vss vss nmos_lvt nfin=1 m=1 ; window delay
Cup_late1 up_late_d1 vss {1.2f*cscale} ; delay load
NM59 up_late_d2 up_late_d1 vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM60 up_late_d2 up_late_d1 vss vss nmos_lvt nfin=1 m=1 ; window delay
Cup_late2 up_late_d2 vss {1.2f*cscale} ; delay load
NM61 up_late_d3 up_late_d2 vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM62 up_late_d3 up_late_d2 vss vss nmos_lvt nfin=1 m=1 ; window delay
Cup_late3 up_late_d3 vss {1.2f*cscale} ; delay load
NM63 up_late_d4 up_late_d3 vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM64 up_late_d4 up_late_d3 vss vss nmos_lvt nfin=1 m=1 ; window delay
Cup_late4 up_late_d4 vss {1.2f*cscale} ; delay load
NM65 up_late_d5 up_late_d4 vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM66 up_late_d5 up_late_d4 vss vss nmos_lvt nfin=1 m=1 ; window delay
Cup_late5 up_late_d5 vss {1.2f*cscale} ; delay load
NM67 up_late up_late_d5 vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM68 up_late up_late_d5 vss vss nmos_lvt nfin=1 m=1 ; window delay
NM69 dn_late_d1 dn_q vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM70 dn_late_d1 dn_q vss vss nmos_lvt nfin=1 m=1 ; window delay
Cdn_late1 dn_late_d1 vss {1.2f*cscale} ; delay load
NM71 dn_late_d2 dn_late_d1 vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM72 dn_late_d2 dn_late_d1 vss vss nmos_lvt nfin=1 m=1 ; window delay
Cdn_late2 dn_late_d2 vss {1.2f*cscale} ; delay load
NM73 dn_late_d3 dn_late_d2 vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM74 dn_late_d3 dn_late_d2 vss vss nmos_lvt nfin=1 m=1 ; window delay
Cdn_late3 dn_late_d3 vss {1.2f*cscale} ; delay load
NM75 dn_late_d4 dn_late_d3 vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM76 dn_late_d4 dn_late_d3 vss vss nmos_lvt nfin=1 m=1 ; window delay
Cdn_late4 dn_late_d4 vss {1.2f*cscale} ; delay load
NM77 dn_late_d5 dn_late_d4 vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM78 dn_late_d5 dn_late_d4 vss vss nmos_lvt nfin=1 m=1 ; window delay
Cdn_late5 dn_late_d5 vss {1.2f*cscale} ; delay load
NM79 dn_late dn_late_d5 vdd vdd pmos_lvt nfin=1 m=1 ; window delay
NM80 dn_late dn_late_d5 vss vss nmos_lvt nfin=1 m=1 ; window delay
NM81 over_b up_q over_b_n1 vss nmos_lvt nfin=1 m=1 ; pulse outlasts the window
NM82 over_b_n1 up_late vss vss nmos_lvt nfin=1 m=1 ; pulse outlasts the window
NM83 over_b dn_q over_b_n2 vss nmos_lvt nfin=1 m=1 ; pulse outlasts the window
NM84 over_b_n2 dn_late vss vss nmos_lvt nfin=1 m=1 ; pulse outlasts the window
NM85 over_b up_q over_b_p1 vdd pmos_lvt nfin=1 m=1 ; pulse outlasts the window
NM86 over_b up_late over_b_p1 vdd pmos_lvt nfin=1 m=1 ; pulse outlasts the window
NM87 over_b_p1 dn_q vdd vdd pmos_lvt nfin=1 m=1 ; pulse outlasts the window
NM88 over_b_p1 dn_late vdd vdd pmos_lvt nfin=1 m=1 ; pulse outlasts the window
NM89 over over_b vdd vdd pmos_lvt nfin=1 m=1 ; sets the flag
NM90 over over_b vss vss nmos_lvt nfin=1 m=1 ; sets the flag
NM91 clear_start_d1 ref_b vdd vdd pmos_lvt nfin=1 m=1 ; clear after the hand-over
NM92 clear_start_d1 ref_b vss vss nmos_lvt nfin=1 m=1 ; clear after the hand-over
Cclear_start1 clear_start_d1 vss {1.5f*cscale} ; delay load
NM93 clear_start clear_start_d1 vdd vdd pmos_lvt nfin=1 m=1 ; clear after the hand-over
NM94 clear_start clear_start_d1 vss vss nmos_lvt nfin=1 m=1 ; clear after the hand-over
NM95 clear_end_d1 clear_start vdd vdd pmos_lvt nfin=1 m=1 ; clear width
NM96 clear_end_d1 clear_start vss vss nmos_lvt nfin=1 m=1 ; clear width
Cclear_end1 clear_end_d1 vss {1.5f*cscale} ; delay load
NM97 clear_end clear_end_d1 vdd vdd pmos_lvt nfin=1 m=1 ; clear width
NM98 clear_end clear_end_d1 vss vss nmos_lvt nfin=1 m=1 ; clear width
NM99 clear_end_b clear_end vdd vdd pmos_lvt nfin=1 m=1 ; clear width
NM100 clear_end_b clear_end vss vss nmos_lvt nfin=1 m=1 ; clear width
NM101 clear_b clear_start vdd vdd pmos_lvt nfin=1 m=1 ; clear pulse
NM102 clear_b clear_end_b vdd vdd pmos_lvt nfin=1 m=1 ; clear pulse
NM103 clear_b clear_start clear_b_n1 vss nmos_lvt nfin=1 m=1 ; clear pulse
NM104 clear_b_n1 clear_end_b vss vss nmos_lvt nfin=1 m=1 ; clear pulse
NM105 seen_b over vss vss nmos_lvt nfin=1 m=1 ; collector latch, set wins
NM106 seen_b seen seen_b_n2 vss nmos_lvt nfin=1 m=1 ; collector latch, set wins
NM107 seen_b_n2 clear_b vss vss nmos_lvt nfin=1 m=1 ; collector latch, set wins
NM108 seen_b over seen_b_p1 vdd pmos_lvt nfin=1 m=1 ; collector latch, set wins
NM109 seen_b_p1 seen vdd vdd pmos_lvt nfin=1 m=1 ; collector latch, set wins
NM110 seen_b_p1 clear_b vdd vdd pmos_lvt nfin=1 m=1 ; collector latch, set wins
NM111 seen seen_b vdd vdd pmos_lvt nfin=1 m=1 ; collector latch
NM112 seen seen_b vss vss nmos_lvt nfin=1 m=1 ; collector latch
NM113 hold_master ref_ck seen vss nmos_lvt nfin=1 m=1 ; master pass gate
NM114 hold_master ref_b seen vdd pmos_lvt nfin=1 m=1 ; master pass gate
NM115 hold_master_b hold_master vdd vdd pmos_lvt nfin=1 m=1 ; master latch
NM116 hold_master_b hold_master vss vss nmos_lvt nfin=1 m=1 ; master latch
NM117 hold_master ref_ck hold_master_up vdd pmos_lvt nfin=1 m=1 ; master keeper
NM118 hold_master_up hold_master_b vdd vdd pmos_lvt nfin=1 m=1 ; master keeper
NM119 hold_master ref_b hold_master_down vss nmos_lvt nfin=1 m=1 ; master keeper
NM120 hold_master_down hold_master_b vss vss nmos_lvt nfin=1 m=1 ; master keeper
NM121 hold_slave ref_b hold_master_b vss nmos_lvt nfin=1 m=1 ; slave pass gate
NM122 hold_slave ref_ck hold_master_b vdd pmos_lvt nfin=1 m=1 ; slave pass gate
NM123 held hold_slave vdd vdd pmos_lvt nfin=1 m=1 ; slave latch
NM124 held hold_slave vss vss nmos_lvt nfin=1 m=1 ; slave latch
NM125 hold_slave ref_b hold_slave_up vdd pmos_lvt nfin=1 m=1 ; slave keeper
NM126 hold_slave_up held vdd vdd pmos_lvt nfin=1 m=1 ; slave keeper
NM127 hold_slave ref_ck hold_slave_down vss nmos_lvt nfin=1 m=1 ; slave keeper
NM128 hold_slave_down held vss vss nmos_lvt nfin=1 m=1 ; slave keeper
NM129 near held vdd vdd pmos_lvt nfin=2 m=1 ; drives the logic input
NM130 near held vss vss nmos_lvt nfin=2 m=1 ; drives the logic input
C13 ref_b vss {cwire} ; wire load
C14 ref_ck vss {cwire} ; wire load
C15 fb_b vss {cwire} ; wire load
C16 fb_ck vss {cwire} ; wire load
C17 rst_b vss {cwire} ; wire load
C18 up_first_p vss {cwire} ; wire load
C19 reset vss {cwire} ; wire load
C20 up_first vss {cwire} ; wire load
C21 up_second vss {cwire} ; wire load
C22 up_second_n vss {cwire} ; wire load
C23 up_q vss {cwire} ; wire load
C24 dn_first_p vss {cwire} ; wire load
C25 dn_first vss {cwire} ; wire load
C26 dn_second vss {cwire} ; wire load
C27 dn_second_n vss {cwire} ; wire load
C28 dn_q vss {cwire} ; wire load
C29 both_b vss {cwire} ; wire load
C30 both_b_n1 vss {cwire} ; wire load
C31 both_late_d1 vss {cwire} ; wire load
C32 both_late vss {cwire} ; wire load
C33 reset_n1 vss {cwire} ; wire load
C34 up_i vss {cwire} ; wire load
C35 upb_t vss {cwire} ; wire load
C36 dn_i vss {cwire} ; wire load
C37 dnb_t vss {cwire} ; wire load
C38 up_late_d1 vss {cwire} ; wire load
C39 up_late_d2 vss {cwire} ; wire load
C40 up_late_d3 vss {cwire} ; wire load
C41 up_late_d4 vss {cwire} ; wire load
C42 up_late_d5 vss {cwire} ; wire load
C43 up_late vss {cwire} ; wire load
C44 dn_late_d1 vss {cwire} ; wire load
C45 dn_late_d2 vss {cwire} ; wire load
C46 dn_late_d3 vss {cwire} ; wire load
C47 dn_late_d4 vss {cwire} ; wire load
C48 dn_late_d5 vss {cwire} ; wire load
C49 dn_late vss {cwire} ; wire load
C50 over_b vss {cwire} ; wire load
C51 over_b_n1 vss {cwire} ; wire load
C52 over_b_n2 vss {cwire} ; wire load
C53 over_b_p1 vss {cwire} ; wire load
C54 over vss {cwire} ; wire load
C55 clear_start_d1 vss {cwire} ; wire load
C56 clear_start vss {cwire} ; wire load
C57 clear_end_d1 vss {cwire} ; wire load
C58 clear_end vss {cwire} ; wire load
C59 clear_end_b vss {cwire} ; wire load
C60 clear_b vss {cwire} ; wire load
C61 clear_b_n1 vss {cwire} ; wire load
C62 seen_b vss {cwire} ; wire load
C63 seen vss {cwire} ; wire load
C64 seen_b_n2 vss {cwire} ; wire load
C65 seen_b_p1 vss {cwire} ; wire load
C66 hold_master vss {cwire} ; wire load
C67 hold_master_b vss {cwire} ; wire load
C68 hold_master_up vss {cwire} ; wire load
C69 hold_master_down vss {cwire} ; wire load
C70 hold_slave vss {cwire} ; wire load
C71 held vss {cwire} ; wire load
C72 hold_slave_up vss {cwire} ; wire load
C73 hold_slave_down vss {cwire} ; wire load
.ends
