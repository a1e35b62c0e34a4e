* bias.spice: generated from bias.sch by 'make netlists'; do not edit
.subckt bias vdd vss iref_cp iref_dac
*.PININFO vdd:B vss:B iref_cp:O iref_dac:O
NM1 core_n core_n core_n_nstack1 vss nmos_lvt nfin=8 m=1 ; core diode, weak inversion at 10 uA
NM2 core_n_nstack1 core_n vss vss nmos_lvt nfin=8 m=1 ; core diode, weak inversion at 10 uA
NM3 core_p core_n core_p_nstack1 vss nmos_lvt nfin=64 m=1 ; eight times the diode sets the current
NM4 core_p_nstack1 core_n core_rs vss nmos_lvt nfin=64 m=1 ; eight times the diode sets the current
R1 core_rs vss {8k*rscale} ; sets about 10 uA at typical
NM5 core_p core_p core_p_pstack1 vdd pmos_lvt nfin=8 m=1 ; core mirror diode, stacked against DIBL
NM6 core_p_pstack1 core_p vdd vdd pmos_lvt nfin=8 m=1 ; core mirror diode, stacked against DIBL
NM7 core_n core_p core_n_pstack1 vdd pmos_lvt nfin=8 m=1 ; core mirror, stacked against DIBL
NM8 core_n_pstack1 core_p vdd vdd pmos_lvt nfin=8 m=1 ; core mirror, stacked against DIBL
NM9 start vss start_stack1 vdd pmos_rvt nfin=1 m=1 ; eight in series, pull-up near 4 uA
NM10 start_stack1 vss start_stack2 vdd pmos_rvt nfin=1 m=1 ; eight in series, pull-up near 4 uA
NM11 start_stack2 vss start_stack3 vdd pmos_rvt nfin=1 m=1 ; eight in series, pull-up near 4 uA
NM12 start_stack3 vss start_stack4 vdd pmos_rvt nfin=1 m=1 ; eight in series, pull-up near 4 uA
NM13 start_stack4 vss start_stack5 vdd pmos_rvt nfin=1 m=1 ; eight in series, pull-up near 4 uA
NM14 start_stack5 vss start_stack6 vdd pmos_rvt nfin=1 m=1 ; eight in series, pull-up near 4 uA
NM15 start_stack6 vss start_stack7 vdd pmos_rvt nfin=1 m=1 ; eight in series, pull-up near 4 uA
NM16 start_stack7 vss vdd vdd pmos_rvt nfin=1 m=1 ; eight in series, pull-up near 4 uA
NM17 start core_n vss vss nmos_lvt nfin=8 m=1 ; pulls start low once the core runs
NM18 core_p start core_n vss nmos_lvt nfin=2 m=1 ; kicks current into the core diode
NM19 iref_dac core_n iref_dac_nstack1 vss nmos_lvt nfin=8 m=1 ; copies the core diode, 10 uA
NM20 iref_dac_nstack1 core_n vss vss nmos_lvt nfin=8 m=1 ; copies the core diode, 10 uA
R2 vdd cp_ref {220k*rscale} ; divider sets 3/14 of the supply
R3 cp_ref vss {60k*rscale} ; divider sets 3/14 of the supply
NM21 cp_tail core_p cp_tail_pstack1 vdd pmos_lvt nfin=8 m=1 ; amplifier tail, 10 uA from the core
NM22 cp_tail_pstack1 core_p vdd vdd pmos_lvt nfin=8 m=1 ; amplifier tail, 10 uA from the core
NM23 cp_mirror cp_ref cp_mirror_pstack1 vdd pmos_rvt nfin=8 m=1 ; high threshold lifts the tail node
NM24 cp_mirror_pstack1 cp_ref cp_tail vdd pmos_rvt nfin=8 m=1 ; high threshold lifts the tail node
NM25 cp_gate cp_sense cp_gate_pstack1 vdd pmos_rvt nfin=8 m=1 ; high threshold lifts the tail node
NM26 cp_gate_pstack1 cp_sense cp_tail vdd pmos_rvt nfin=8 m=1 ; high threshold lifts the tail node
NM27 cp_mirror cp_mirror cp_mirror_nstack1 vss nmos_slvt nfin=4 m=1 ; amplifier load, three in series for gain
NM28 cp_mirror_nstack1 cp_mirror cp_mirror_nstack2 vss nmos_slvt nfin=4 m=1 ; amplifier load, three in series for gain
NM29 cp_mirror_nstack2 cp_mirror vss vss nmos_slvt nfin=4 m=1 ; amplifier load, three in series for gain
NM30 cp_gate cp_mirror cp_gate_nstack1 vss nmos_slvt nfin=4 m=1 ; amplifier load, three in series for gain
NM31 cp_gate_nstack1 cp_mirror cp_gate_nstack2 vss nmos_slvt nfin=4 m=1 ; amplifier load, three in series for gain
NM32 cp_gate_nstack2 cp_mirror vss vss nmos_slvt nfin=4 m=1 ; amplifier load, three in series for gain
NM33 iref_cp cp_gate cp_sense vss nmos_slvt nfin=16 m=1 ; low gate voltage saves input headroom
R4 cp_sense vss {14.7k*rscale} ; filter resistor kind, 10 uA at typical
C1 cp_gate vss {0.2p*cscale} ; dominant pole of the current loop
C2 core_n vss {cwire} ; wire load
C3 core_n_nstack1 vss {cwire} ; wire load
C4 core_p vss {cwire} ; wire load
C5 core_p_nstack1 vss {cwire} ; wire load
C6 core_rs vss {cwire} ; wire load
C7 core_p_pstack1 vss {cwire} ; wire load
C8 core_n_pstack1 vss {cwire} ; wire load
C9 start vss {cwire} ; wire load
C10 start_stack1 vss {cwire} ; wire load
C11 start_stack2 vss {cwire} ; wire load
C12 start_stack3 vss {cwire} ; wire load
C13 start_stack4 vss {cwire} ; wire load
C14 start_stack5 vss {cwire} ; wire load
C15 start_stack6 vss {cwire} ; wire load
C16 start_stack7 vss {cwire} ; wire load
C17 iref_dac_nstack1 vss {cwire} ; wire load
C18 cp_ref vss {cwire} ; wire load
C19 cp_tail vss {cwire} ; wire load
C20 cp_tail_pstack1 vss {cwire} ; wire load
C21 cp_mirror vss {cwire} ; wire load
C22 cp_mirror_pstack1 vss {cwire} ; wire load
C23 cp_gate vss {cwire} ; wire load
C24 cp_sense vss {cwire} ; wire load
C25 cp_gate_pstack1 vss {cwire} ; wire load
C26 cp_mirror_nstack1 vss {cwire} ; wire load
C27 cp_mirror_nstack2 vss {cwire} ; wire load
C28 cp_gate_nstack1 vss {cwire} ; wire load
C29 cp_gate_nstack2 vss {cwire} ; wire load
.ends
