* vco.spice: generated from vco.sch by 'make netlists'; do not edit
.subckt vco vdd vss vctrl band4 band3 band2 band1 band0 out
*.PININFO vdd:B vss:B vctrl:I band4:I band3:I band2:I band1:I band0:I out:O
NM1 ring1_up1 ring3 vdd vdd pmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM2 ring1_up2 ring3 ring1_up1 vdd pmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM3 ring1 ring3 ring1_up2 vdd pmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM4 ring1 ring3 ring1_down vss nmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM5 ring1_down ring3 ring1_foot vss nmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM6 ring1_foot vdd vss vss nmos_lvt nfin=2 m=64 ; fixed footer, keeps the starving light
NM7 ring1_foot vctrl vss vss nmos_slvt nfin=2 m=64 ; starving by vctrl, low threshold for 0.2 V
C1 ring1 vss {10f*cscale} ; fixed load, sets the top band
NM8 ring2_up1 ring1 vdd vdd pmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM9 ring2_up2 ring1 ring2_up1 vdd pmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM10 ring2 ring1 ring2_up2 vdd pmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM11 ring2 ring1 ring2_down vss nmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM12 ring2_down ring1 ring2_foot vss nmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM13 ring2_foot vdd vss vss nmos_lvt nfin=2 m=64 ; fixed footer, keeps the starving light
NM14 ring2_foot vctrl vss vss nmos_slvt nfin=2 m=64 ; starving by vctrl, low threshold for 0.2 V
C2 ring2 vss {10f*cscale} ; fixed load, sets the top band
NM15 ring3_up1 ring2 vdd vdd pmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM16 ring3_up2 ring2 ring3_up1 vdd pmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM17 ring3 ring2 ring3_up2 vdd pmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM18 ring3 ring2 ring3_down vss nmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM19 ring3_down ring2 ring3_foot vss nmos_lvt nfin=4 m=64 ; stacked for lower flicker noise
NM20 ring3_foot vdd vss vss nmos_lvt nfin=2 m=64 ; fixed footer, keeps the starving light
NM21 ring3_foot vctrl vss vss nmos_slvt nfin=2 m=64 ; starving by vctrl, low threshold for 0.2 V
C3 ring3 vss {10f*cscale} ; fixed load, sets the top band
C4 ring1 ring1_fine0 {5.5f*cscale} ; fine step 1
NM22 ring1_fine0 select0 vss vss nmos_lvt nfin=4 m=4 ; switch, on resistance well below the capacitor's
R1 ring1_fine0 band0 {1.8meg*rscale} ; holds the open switch off
C5 ring1 ring1_fine1 {11f*cscale} ; fine step 2
NM23 ring1_fine1 select1 vss vss nmos_lvt nfin=4 m=8 ; switch, on resistance well below the capacitor's
R2 ring1_fine1 band1 {910k*rscale} ; holds the open switch off
C6 ring1 ring1_fine2 {22f*cscale} ; fine step 4
NM24 ring1_fine2 select2 vss vss nmos_lvt nfin=4 m=16 ; switch, on resistance well below the capacitor's
R3 ring1_fine2 band2 {450k*rscale} ; holds the open switch off
C7 ring1 ring1_fine3 {44f*cscale} ; fine step 8
NM25 ring1_fine3 select3 vss vss nmos_lvt nfin=4 m=32 ; switch, on resistance well below the capacitor's
R4 ring1_fine3 band3 {230k*rscale} ; holds the open switch off
C8 ring1 ring1_low0 {5f*cscale} ; low half step 1
NM26 ring1_low0 select0 ring1_half vss nmos_lvt nfin=4 m=3 ; switch, in series with the half switch
R5 ring1_low0 vdd {2meg*rscale} ; holds the open switch off
C9 ring1 ring1_low1 {10f*cscale} ; low half step 2
NM27 ring1_low1 select1 ring1_half vss nmos_lvt nfin=4 m=6 ; switch, in series with the half switch
R6 ring1_low1 vdd {1meg*rscale} ; holds the open switch off
C10 ring1 ring1_low2 {20f*cscale} ; low half step 4
NM28 ring1_low2 select2 ring1_half vss nmos_lvt nfin=4 m=12 ; switch, in series with the half switch
R7 ring1_low2 vdd {500k*rscale} ; holds the open switch off
C11 ring1 ring1_low3 {40f*cscale} ; low half step 8
NM29 ring1_low3 select3 ring1_half vss nmos_lvt nfin=4 m=24 ; switch, in series with the half switch
R8 ring1_low3 vdd {250k*rscale} ; holds the open switch off
C12 ring1 ring1_half {90f*cscale} ; half step
NM30 ring1_half select4 vss vss nmos_lvt nfin=4 m=64 ; switch, carries the half and low capacitors
R9 ring1_half band4 {110k*rscale} ; holds the open switch off
C13 ring2 ring2_fine0 {5.5f*cscale} ; fine step 1
NM31 ring2_fine0 select0 vss vss nmos_lvt nfin=4 m=4 ; switch, on resistance well below the capacitor's
R10 ring2_fine0 band0 {1.8meg*rscale} ; holds the open switch off
C14 ring2 ring2_fine1 {11f*cscale} ; fine step 2
NM32 ring2_fine1 select1 vss vss nmos_lvt nfin=4 m=8 ; switch, on resistance well below the capacitor's
R11 ring2_fine1 band1 {910k*rscale} ; holds the open switch off
C15 ring2 ring2_fine2 {22f*cscale} ; fine step 4
NM33 ring2_fine2 select2 vss vss nmos_lvt nfin=4 m=16 ; switch, on resistance well below the capacitor's
R12 ring2_fine2 band2 {450k*rscale} ; holds the open switch off
C16 ring2 ring2_fine3 {44f*cscale} ; fine step 8
NM34 ring2_fine3 select3 vss vss nmos_lvt nfin=4 m=32 ; switch, on resistance well below the capacitor's
R13 ring2_fine3 band3 {230k*rscale} ; holds the open switch off
C17 ring2 ring2_low0 {5f*cscale} ; low half step 1
NM35 ring2_low0 select0 ring2_half vss nmos_lvt nfin=4 m=3 ; switch, in series with the half switch
R14 ring2_low0 vdd {2meg*rscale} ; holds the open switch off
C18 ring2 ring2_low1 {10f*cscale} ; low half step 2
NM36 ring2_low1 select1 ring2_half vss nmos_lvt nfin=4 m=6 ; switch, in series with the half switch
R15 ring2_low1 vdd {1meg*rscale} ; holds the open switch off
C19 ring2 ring2_low2 {20f*cscale} ; low half step 4
NM37 ring2_low2 select2 ring2_half vss nmos_lvt nfin=4 m=12 ; switch, in series with the half switch
R16 ring2_low2 vdd {500k*rscale} ; holds the open switch off
C20 ring2 ring2_low3 {40f*cscale} ; low half step 8
NM38 ring2_low3 select3 ring2_half vss nmos_lvt nfin=4 m=24 ; switch, in series with the half switch
R17 ring2_low3 vdd {250k*rscale} ; holds the open switch off
C21 ring2 ring2_half {90f*cscale} ; half step
NM39 ring2_half select4 vss vss nmos_lvt nfin=4 m=64 ; switch, carries the half and low capacitors
R18 ring2_half band4 {110k*rscale} ; holds the open switch off
C22 ring3 ring3_fine0 {5.5f*cscale} ; fine step 1
NM40 ring3_fine0 select0 vss vss nmos_lvt nfin=4 m=4 ; switch, on resistance well below the capacitor's
R19 ring3_fine0 band0 {1.8meg*rscale} ; holds the open switch off
C23 ring3 ring3_fine1 {11f*cscale} ; fine step 2
NM41 ring3_fine1 select1 vss vss nmos_lvt nfin=4 m=8 ; switch, on resistance well below the capacitor's
R20 ring3_fine1 band1 {910k*rscale} ; holds the open switch off
C24 ring3 ring3_fine2 {22f*cscale} ; fine step 4
NM42 ring3_fine2 select2 vss vss nmos_lvt nfin=4 m=16 ; switch, on resistance well below the capacitor's
R21 ring3_fine2 band2 {450k*rscale} ; holds the open switch off
C25 ring3 ring3_fine3 {44f*cscale} ; fine step 8
NM43 ring3_fine3 select3 vss vss nmos_lvt nfin=4 m=32 ; switch, on resistance well below the capacitor's
R22 ring3_fine3 band3 {230k*rscale} ; holds the open switch off
C26 ring3 ring3_low0 {5f*cscale} ; low half step 1
NM44 ring3_low0 select0 ring3_half vss nmos_lvt nfin=4 m=3 ; switch, in series with the half switch
R23 ring3_low0 vdd {2meg*rscale} ; holds the open switch off
C27 ring3 ring3_low1 {10f*cscale} ; low half step 2
NM45 ring3_low1 select1 ring3_half vss nmos_lvt nfin=4 m=6 ; switch, in series with the half switch
R24 ring3_low1 vdd {1meg*rscale} ; holds the open switch off
C28 ring3 ring3_low2 {20f*cscale} ; low half step 4
NM46 ring3_low2 select2 ring3_half vss nmos_lvt nfin=4 m=12 ; switch, in series with the half switch
R25 ring3_low2 vdd {500k*rscale} ; holds the open switch off
C29 ring3 ring3_low3 {40f*cscale} ; low half step 8
NM47 ring3_low3 select3 ring3_half vss nmos_lvt nfin=4 m=24 ; switch, in series with the half switch
R26 ring3_low3 vdd {250k*rscale} ; holds the open switch off
C30 ring3 ring3_half {90f*cscale} ; half step
NM48 ring3_half select4 vss vss nmos_lvt nfin=4 m=64 ; switch, carries the half and low capacitors
R27 ring3_half band4 {110k*rscale} ; holds the open switch off
NM49 select0 band0 vdd vdd pmos_lvt nfin=2 m=1 ; static, drives the switch gates
NM50 select0 band0 vss vss nmos_lvt nfin=2 m=1 ; static, drives the switch gates
NM51 select1 band1 vdd vdd pmos_lvt nfin=2 m=1 ; static, drives the switch gates
NM52 select1 band1 vss vss nmos_lvt nfin=2 m=1 ; static, drives the switch gates
NM53 select2 band2 vdd vdd pmos_lvt nfin=2 m=1 ; static, drives the switch gates
NM54 select2 band2 vss vss nmos_lvt nfin=2 m=1 ; static, drives the switch gates
NM55 select3 band3 vdd vdd pmos_lvt nfin=2 m=1 ; static, drives the switch gates
NM56 select3 band3 vss vss nmos_lvt nfin=2 m=1 ; static, drives the switch gates
NM57 select4 band4 vdd vdd pmos_lvt nfin=2 m=1 ; static, drives the switch gates
NM58 select4 band4 vss vss nmos_lvt nfin=2 m=1 ; static, drives the switch gates
NM59 tap ring3 vdd vdd pmos_lvt nfin=3 m=1 ; light tap on the ring
NM60 tap ring3 vss vss nmos_lvt nfin=2 m=1 ; light tap on the ring
NM61 out tap vdd vdd pmos_lvt nfin=6 m=1 ; full swing into buf and div2
NM62 out tap vss vss nmos_lvt nfin=4 m=1 ; full swing into buf and div2
C31 ring1_up1 vss {cwire} ; wire load
C32 ring3 vss {cwire} ; wire load
C33 ring1_up2 vss {cwire} ; wire load
C34 ring1 vss {cwire} ; wire load
C35 ring1_down vss {cwire} ; wire load
C36 ring1_foot vss {cwire} ; wire load
C37 ring2_up1 vss {cwire} ; wire load
C38 ring2_up2 vss {cwire} ; wire load
C39 ring2 vss {cwire} ; wire load
C40 ring2_down vss {cwire} ; wire load
C41 ring2_foot vss {cwire} ; wire load
C42 ring3_up1 vss {cwire} ; wire load
C43 ring3_up2 vss {cwire} ; wire load
C44 ring3_down vss {cwire} ; wire load
C45 ring3_foot vss {cwire} ; wire load
C46 ring1_fine0 vss {cwire} ; wire load
C47 select0 vss {cwire} ; wire load
C48 ring1_fine1 vss {cwire} ; wire load
C49 select1 vss {cwire} ; wire load
C50 ring1_fine2 vss {cwire} ; wire load
C51 select2 vss {cwire} ; wire load
C52 ring1_fine3 vss {cwire} ; wire load
C53 select3 vss {cwire} ; wire load
C54 ring1_low0 vss {cwire} ; wire load
C55 ring1_half vss {cwire} ; wire load
C56 ring1_low1 vss {cwire} ; wire load
C57 ring1_low2 vss {cwire} ; wire load
C58 ring1_low3 vss {cwire} ; wire load
C59 select4 vss {cwire} ; wire load
C60 ring2_fine0 vss {cwire} ; wire load
C61 ring2_fine1 vss {cwire} ; wire load
C62 ring2_fine2 vss {cwire} ; wire load
C63 ring2_fine3 vss {cwire} ; wire load
C64 ring2_low0 vss {cwire} ; wire load
C65 ring2_half vss {cwire} ; wire load
C66 ring2_low1 vss {cwire} ; wire load
C67 ring2_low2 vss {cwire} ; wire load
C68 ring2_low3 vss {cwire} ; wire load
C69 ring3_fine0 vss {cwire} ; wire load
C70 ring3_fine1 vss {cwire} ; wire load
C71 ring3_fine2 vss {cwire} ; wire load
C72 ring3_fine3 vss {cwire} ; wire load
C73 ring3_low0 vss {cwire} ; wire load
C74 ring3_half vss {cwire} ; wire load
C75 ring3_low1 vss {cwire} ; wire load
C76 ring3_low2 vss {cwire} ; wire load
C77 ring3_low3 vss {cwire} ; wire load
C78 tap vss {cwire} ; wire load
.ends
