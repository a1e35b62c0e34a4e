* buf.spice: generated from buf.sch by 'make netlists'; do not edit
.subckt buf vdd vss in out
*.PININFO vdd:B vss:B in:I out:O
NM1 stage1 in vdd vdd pmos_lvt nfin=3 m=1 ; light load on the ring output
NM2 stage1 in vss vss nmos_lvt nfin=2 m=1 ; light load on the ring output
NM3 stage2 stage1 vdd vdd pmos_lvt nfin=5 m=4 ; taper
NM4 stage2 stage1 vss vss nmos_lvt nfin=4 m=4 ; taper
NM5 stage3 stage2 vdd vdd pmos_lvt nfin=5 m=16 ; taper
NM6 stage3 stage2 vss vss nmos_lvt nfin=4 m=16 ; taper
NM7 out stage3 vdd vdd pmos_lvt nfin=5 m=64 ; 10 ps edges into 100 fF
NM8 out stage3 vss vss nmos_lvt nfin=4 m=64 ; 10 ps edges into 100 fF
C1 stage1 vss {cwire} ; wire load
C2 stage2 vss {cwire} ; wire load
C3 stage3 vss {cwire} ; wire load
.ends
