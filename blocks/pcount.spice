* pcount.spice: generated from pcount.sch by 'make netlists'; do not edit
.subckt pcount vdd vss ck ckr rst k2 k1 k0 m1 m0 pclk fb
*.PININFO vdd:B vss:B ck:I ckr:I rst:I k2:I k1:I k0:I m1:O m0:O pclk:O fb:O
NM1 ck_b ck vdd vdd pmos_lvt nfin=3 m=1 ; first stage of the pclk buffer
NM2 ck_b ck vss vss nmos_lvt nfin=3 m=1 ; first stage of the pclk buffer
NM3 pclk ck_b vdd vdd pmos_lvt nfin=6 m=1 ; drives eleven flops and the band-search counter
NM4 pclk ck_b vss vss nmos_lvt nfin=6 m=1 ; drives eleven flops and the band-search counter
NM5 reset_first rst vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM6 reset_first pclk reset_stack1 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage clock
NM7 reset_stack1 rst vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM8 reset_second pclk vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, precharge
NM9 reset_second reset_first reset_second_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM10 reset_second_stack pclk vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM11 reset_b reset_second vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-up
NM12 reset_b pclk reset_b_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM13 reset_b_stack reset_second vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM14 reset reset_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, light load
NM15 reset reset_b vss vss nmos_lvt nfin=1 m=1 ; least size, light load
NM16 count0_first reset vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM17 count0_first count1 vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM18 count0_first pclk count0_stack2 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage clock
NM19 count0_stack3 reset vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM20 count0_stack2 count1 count0_stack3 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM21 count0_second pclk vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, precharge
NM22 count0_second count0_first count0_second_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM23 count0_second_stack pclk vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM24 count0 count0_second vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-up
NM25 count0 pclk count0_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM26 count0_stack count0_second vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM27 count1_first reset_b count1_stack4 vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM28 count1_stack4 count0_b vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM29 count1_first pclk count1_stack5 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage clock
NM30 count1_stack5 reset_b vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM31 count1_stack5 count0_b vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM32 count1_second pclk vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, precharge
NM33 count1_second count1_first count1_second_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM34 count1_second_stack pclk vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM35 count1 count1_second vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-up
NM36 count1 pclk count1_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM37 count1_stack count1_second vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM38 count0_b count0 vdd vdd pmos_lvt nfin=1 m=1 ; least size, light load
NM39 count0_b count0 vss vss nmos_lvt nfin=1 m=1 ; least size, light load
NM40 count1_b count1 vdd vdd pmos_lvt nfin=1 m=1 ; least size, light load
NM41 count1_b count1 vss vss nmos_lvt nfin=1 m=1 ; least size, light load
NM42 cycle1_b count0 vdd vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM43 cycle1_b count1_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM44 cycle1_b count0 cycle1_b_stack1 vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM45 cycle1_b_stack1 count1_b vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM46 capture cycle1_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM47 capture reset_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM48 capture cycle1_b capture_stack1 vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM49 capture_stack1 reset_b vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM50 capture_b capture vdd vdd pmos_lvt nfin=1 m=1 ; least size, light load
NM51 capture_b capture vss vss nmos_lvt nfin=1 m=1 ; least size, light load
NM52 held2_next capture k2 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM53 held2_next capture_b k2 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM54 held2_next capture_b held2 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM55 held2_next capture held2 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM56 held2_first held2_next vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM57 held2_first pclk held2_stack6 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage clock
NM58 held2_stack6 held2_next vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM59 held2_second pclk vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, precharge
NM60 held2_second held2_first held2_second_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM61 held2_second_stack pclk vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM62 held2_b held2_second vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-up
NM63 held2_b pclk held2_b_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM64 held2_b_stack held2_second vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM65 held2 held2_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, light load
NM66 held2 held2_b vss vss nmos_lvt nfin=1 m=1 ; least size, light load
NM67 held1_next capture k1 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM68 held1_next capture_b k1 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM69 held1_next capture_b held1 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM70 held1_next capture held1 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM71 held1_first held1_next vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM72 held1_first pclk held1_stack7 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage clock
NM73 held1_stack7 held1_next vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM74 held1_second pclk vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, precharge
NM75 held1_second held1_first held1_second_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM76 held1_second_stack pclk vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM77 held1_b held1_second vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-up
NM78 held1_b pclk held1_b_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM79 held1_b_stack held1_second vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM80 held1 held1_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, light load
NM81 held1 held1_b vss vss nmos_lvt nfin=1 m=1 ; least size, light load
NM82 held0_next capture k0 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM83 held0_next capture_b k0 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM84 held0_next capture_b held0 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM85 held0_next capture held0 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM86 held0_first held0_next vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM87 held0_first pclk held0_stack8 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage clock
NM88 held0_stack8 held0_next vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM89 held0_second pclk vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, precharge
NM90 held0_second held0_first held0_second_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM91 held0_second_stack pclk vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM92 held0_b held0_second vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-up
NM93 held0_b pclk held0_b_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM94 held0_b_stack held0_second vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM95 held0 held0_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, light load
NM96 held0 held0_b vss vss nmos_lvt nfin=1 m=1 ; least size, light load
NM97 seven_first held2_b vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM98 seven_first held1_b vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM99 seven_first held0_b vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM100 seven_first pclk seven_stack9 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage clock
NM101 seven_stack10 held2_b vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM102 seven_stack11 held1_b seven_stack10 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM103 seven_stack9 held0_b seven_stack11 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM104 seven_second pclk vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, precharge
NM105 seven_second seven_first seven_second_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM106 seven_second_stack pclk vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM107 seven seven_second vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-up
NM108 seven pclk seven_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM109 seven_stack seven_second vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM110 above2 held2_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM111 above2 held1_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM112 above2 held2_b above2_stack1 vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM113 above2_stack1 held1_b vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM114 above6 held2_b vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM115 above6 held1_b vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM116 above6 held2_b above6_stack1 vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM117 above6_stack1 held1_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM118 twice_even count1 above2 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM119 twice_even count1_b above2 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM120 twice_even count1_b held2 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM121 twice_even count1 held2 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM122 twice_odd count1 vss vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM123 twice_odd count1_b vss vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM124 twice_odd count1_b above6 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM125 twice_odd count1 above6 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM126 twice count0_b twice_even vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM127 twice count0 twice_even vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM128 twice count0 twice_odd vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM129 twice count0_b twice_odd vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM130 m1_first reset_b m1_stack12 vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, first stage
NM131 m1_stack12 twice vss vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, first stage
NM132 m1_first pclk m1_stack13 vdd pmos_lvt nfin=2 m=1 ; modulus register, fast path, first stage clock
NM133 m1_stack13 reset_b vdd vdd pmos_lvt nfin=2 m=1 ; modulus register, fast path, first stage
NM134 m1_stack13 twice vdd vdd pmos_lvt nfin=2 m=1 ; modulus register, fast path, first stage
NM135 m1_second pclk vdd vdd pmos_lvt nfin=2 m=1 ; modulus register, fast path, precharge
NM136 m1_second m1_first m1_second_stack vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, evaluate
NM137 m1_second_stack pclk vss vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, evaluate
NM138 m1_b m1_second vdd vdd pmos_lvt nfin=2 m=1 ; modulus register, fast path, output pull-up
NM139 m1_b pclk m1_b_stack vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, output pull-down
NM140 m1_b_stack m1_second vss vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, output pull-down
NM141 m1 m1_b vdd vdd pmos_lvt nfin=2 m=1 ; drives the prescaler select
NM142 m1 m1_b vss vss nmos_lvt nfin=2 m=1 ; drives the prescaler select
NM143 equal1 held2 vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM144 equal1 held1 vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM145 equal1 held0_b vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM146 equal1 held2 equal1_stack1 vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM147 equal1_stack1 held1 equal1_stack2 vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM148 equal1_stack2 held0_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM149 equal3 held2 vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM150 equal3 held1_b vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM151 equal3 held0_b vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM152 equal3 held2 equal3_stack1 vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM153 equal3_stack1 held1_b equal3_stack2 vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM154 equal3_stack2 held0_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM155 equal5 held2_b vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM156 equal5 held1 vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM157 equal5 held0_b vss vss nmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM158 equal5 held2_b equal5_stack1 vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM159 equal5_stack1 held1 equal5_stack2 vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM160 equal5_stack2 held0_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, settles within the cycle
NM161 once_even count1 equal1 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM162 once_even count1_b equal1 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM163 once_even count1_b equal3 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM164 once_even count1 equal3 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM165 once_odd count1 seven vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM166 once_odd count1_b seven vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM167 once_odd count1_b equal5 vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM168 once_odd count1 equal5 vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM169 once count0_b once_even vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM170 once count0 once_even vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM171 once count0 once_odd vss nmos_lvt nfin=1 m=1 ; least size pass gate
NM172 once count0_b once_odd vdd pmos_lvt nfin=1 m=1 ; least size pass gate
NM173 m0_first reset_b m0_stack14 vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, first stage
NM174 m0_stack14 once vss vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, first stage
NM175 m0_first pclk m0_stack15 vdd pmos_lvt nfin=2 m=1 ; modulus register, fast path, first stage clock
NM176 m0_stack15 reset_b vdd vdd pmos_lvt nfin=2 m=1 ; modulus register, fast path, first stage
NM177 m0_stack15 once vdd vdd pmos_lvt nfin=2 m=1 ; modulus register, fast path, first stage
NM178 m0_second pclk vdd vdd pmos_lvt nfin=2 m=1 ; modulus register, fast path, precharge
NM179 m0_second m0_first m0_second_stack vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, evaluate
NM180 m0_second_stack pclk vss vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, evaluate
NM181 m0_b m0_second vdd vdd pmos_lvt nfin=2 m=1 ; modulus register, fast path, output pull-up
NM182 m0_b pclk m0_b_stack vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, output pull-down
NM183 m0_b_stack m0_second vss vss nmos_lvt nfin=2 m=1 ; modulus register, fast path, output pull-down
NM184 m0 m0_b vdd vdd pmos_lvt nfin=2 m=1 ; drives the prescaler select
NM185 m0 m0_b vss vss nmos_lvt nfin=2 m=1 ; drives the prescaler select
NM186 armed_first reset_b armed_stack16 vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM187 armed_stack16 armed vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM188 armed_stack16 count1 armed_stack17 vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM189 armed_stack17 count0 vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM190 armed_first pclk armed_stack18 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage clock
NM191 armed_stack18 reset_b vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM192 armed_stack19 armed vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM193 armed_stack18 count1 armed_stack19 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM194 armed_stack18 count0 armed_stack19 vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, first stage
NM195 armed_second pclk vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, precharge
NM196 armed_second armed_first armed_second_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM197 armed_second_stack pclk vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, evaluate
NM198 armed_b armed_second vdd vdd pmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-up
NM199 armed_b pclk armed_b_stack vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM200 armed_b_stack armed_second vss vss nmos_lvt nfin=1 m=1 ; counter flop, least size, output pull-down
NM201 armed armed_b vdd vdd pmos_lvt nfin=1 m=1 ; least size, light load
NM202 armed armed_b vss vss nmos_lvt nfin=1 m=1 ; least size, light load
NM203 retime_first armed_b vss vss nmos_lvt nfin=2 m=1 ; retiming flop on div2 q, first stage
NM204 retime_first count1 vss vss nmos_lvt nfin=2 m=1 ; retiming flop on div2 q, first stage
NM205 retime_first ckr retime_stack20 vdd pmos_lvt nfin=2 m=1 ; retiming flop on div2 q, first stage clock
NM206 retime_stack21 armed_b vdd vdd pmos_lvt nfin=2 m=1 ; retiming flop on div2 q, first stage
NM207 retime_stack20 count1 retime_stack21 vdd pmos_lvt nfin=2 m=1 ; retiming flop on div2 q, first stage
NM208 retime_second ckr vdd vdd pmos_lvt nfin=2 m=1 ; retiming flop on div2 q, precharge
NM209 retime_second retime_first retime_second_stack vss nmos_lvt nfin=2 m=1 ; retiming flop on div2 q, evaluate
NM210 retime_second_stack ckr vss vss nmos_lvt nfin=2 m=1 ; retiming flop on div2 q, evaluate
NM211 period retime_second vdd vdd pmos_lvt nfin=2 m=1 ; retiming flop on div2 q, output pull-up
NM212 period ckr period_stack vss nmos_lvt nfin=2 m=1 ; retiming flop on div2 q, output pull-down
NM213 period_stack retime_second vss vss nmos_lvt nfin=2 m=1 ; retiming flop on div2 q, output pull-down
NM214 period_b period vdd vdd pmos_lvt nfin=2 m=1 ; squares the flop output
NM215 period_b period vss vss nmos_lvt nfin=2 m=1 ; squares the flop output
NM216 fb period_b vdd vdd pmos_lvt nfin=6 m=1 ; about 10 ps edges into the PFD, the logic and 2 fF of wire
NM217 fb period_b vss vss nmos_lvt nfin=6 m=1 ; about 10 ps edges into the PFD, the logic and 2 fF of wire
C1 ck_b vss {cwire} ; wire load
C2 reset_first vss {cwire} ; wire load
C3 reset_stack1 vss {cwire} ; wire load
C4 reset_second vss {cwire} ; wire load
C5 reset_second_stack vss {cwire} ; wire load
C6 reset_b vss {cwire} ; wire load
C7 reset_b_stack vss {cwire} ; wire load
C8 reset vss {cwire} ; wire load
C9 count0_first vss {cwire} ; wire load
C10 count1 vss {cwire} ; wire load
C11 count0_stack2 vss {cwire} ; wire load
C12 count0_stack3 vss {cwire} ; wire load
C13 count0_second vss {cwire} ; wire load
C14 count0_second_stack vss {cwire} ; wire load
C15 count0 vss {cwire} ; wire load
C16 count0_stack vss {cwire} ; wire load
C17 count1_first vss {cwire} ; wire load
C18 count1_stack4 vss {cwire} ; wire load
C19 count0_b vss {cwire} ; wire load
C20 count1_stack5 vss {cwire} ; wire load
C21 count1_second vss {cwire} ; wire load
C22 count1_second_stack vss {cwire} ; wire load
C23 count1_stack vss {cwire} ; wire load
C24 count1_b vss {cwire} ; wire load
C25 cycle1_b vss {cwire} ; wire load
C26 cycle1_b_stack1 vss {cwire} ; wire load
C27 capture vss {cwire} ; wire load
C28 capture_stack1 vss {cwire} ; wire load
C29 capture_b vss {cwire} ; wire load
C30 held2_next vss {cwire} ; wire load
C31 held2 vss {cwire} ; wire load
C32 held2_first vss {cwire} ; wire load
C33 held2_stack6 vss {cwire} ; wire load
C34 held2_second vss {cwire} ; wire load
C35 held2_second_stack vss {cwire} ; wire load
C36 held2_b vss {cwire} ; wire load
C37 held2_b_stack vss {cwire} ; wire load
C38 held1_next vss {cwire} ; wire load
C39 held1 vss {cwire} ; wire load
C40 held1_first vss {cwire} ; wire load
C41 held1_stack7 vss {cwire} ; wire load
C42 held1_second vss {cwire} ; wire load
C43 held1_second_stack vss {cwire} ; wire load
C44 held1_b vss {cwire} ; wire load
C45 held1_b_stack vss {cwire} ; wire load
C46 held0_next vss {cwire} ; wire load
C47 held0 vss {cwire} ; wire load
C48 held0_first vss {cwire} ; wire load
C49 held0_stack8 vss {cwire} ; wire load
C50 held0_second vss {cwire} ; wire load
C51 held0_second_stack vss {cwire} ; wire load
C52 held0_b vss {cwire} ; wire load
C53 held0_b_stack vss {cwire} ; wire load
C54 seven_first vss {cwire} ; wire load
C55 seven_stack9 vss {cwire} ; wire load
C56 seven_stack10 vss {cwire} ; wire load
C57 seven_stack11 vss {cwire} ; wire load
C58 seven_second vss {cwire} ; wire load
C59 seven_second_stack vss {cwire} ; wire load
C60 seven vss {cwire} ; wire load
C61 seven_stack vss {cwire} ; wire load
C62 above2 vss {cwire} ; wire load
C63 above2_stack1 vss {cwire} ; wire load
C64 above6 vss {cwire} ; wire load
C65 above6_stack1 vss {cwire} ; wire load
C66 twice_even vss {cwire} ; wire load
C67 twice_odd vss {cwire} ; wire load
C68 twice vss {cwire} ; wire load
C69 m1_first vss {cwire} ; wire load
C70 m1_stack12 vss {cwire} ; wire load
C71 m1_stack13 vss {cwire} ; wire load
C72 m1_second vss {cwire} ; wire load
C73 m1_second_stack vss {cwire} ; wire load
C74 m1_b vss {cwire} ; wire load
C75 m1_b_stack vss {cwire} ; wire load
C76 equal1 vss {cwire} ; wire load
C77 equal1_stack1 vss {cwire} ; wire load
C78 equal1_stack2 vss {cwire} ; wire load
C79 equal3 vss {cwire} ; wire load
C80 equal3_stack1 vss {cwire} ; wire load
C81 equal3_stack2 vss {cwire} ; wire load
C82 equal5 vss {cwire} ; wire load
C83 equal5_stack1 vss {cwire} ; wire load
C84 equal5_stack2 vss {cwire} ; wire load
C85 once_even vss {cwire} ; wire load
C86 once_odd vss {cwire} ; wire load
C87 once vss {cwire} ; wire load
C88 m0_first vss {cwire} ; wire load
C89 m0_stack14 vss {cwire} ; wire load
C90 m0_stack15 vss {cwire} ; wire load
C91 m0_second vss {cwire} ; wire load
C92 m0_second_stack vss {cwire} ; wire load
C93 m0_b vss {cwire} ; wire load
C94 m0_b_stack vss {cwire} ; wire load
C95 armed_first vss {cwire} ; wire load
C96 armed_stack16 vss {cwire} ; wire load
C97 armed vss {cwire} ; wire load
C98 armed_stack17 vss {cwire} ; wire load
C99 armed_stack18 vss {cwire} ; wire load
C100 armed_stack19 vss {cwire} ; wire load
C101 armed_second vss {cwire} ; wire load
C102 armed_second_stack vss {cwire} ; wire load
C103 armed_b vss {cwire} ; wire load
C104 armed_b_stack vss {cwire} ; wire load
C105 retime_first vss {cwire} ; wire load
C106 retime_stack20 vss {cwire} ; wire load
C107 retime_stack21 vss {cwire} ; wire load
C108 retime_second vss {cwire} ; wire load
C109 retime_second_stack vss {cwire} ; wire load
C110 period vss {cwire} ; wire load
C111 period_stack vss {cwire} ; wire load
C112 period_b vss {cwire} ; wire load
.ends
