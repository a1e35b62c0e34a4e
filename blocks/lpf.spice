* lpf.spice: generated from lpf.sch by 'make netlists'; do not edit
.subckt lpf in out vss preset presetb vset
*.PININFO in:I out:O vss:B preset:I presetb:I vset:I
R1 in zero {4.5k*rscale} ; sets the zero
C1 zero vss {160p*cscale} ; integrating capacitor
C2 in vss {4p*cscale} ; ripple capacitor
R3 in out {10k*rscale} ; third pole
C3 out vss {0.6p*cscale} ; third pole
NM1 zero preset vset vss nmos_lvt nfin=4 m=40 ; about 100 Ohm, C1 settles in 20 ns
NM2 zero presetb vset presetb pmos_lvt nfin=4 m=40 ; about 100 Ohm, C1 settles in 20 ns
NM3 in preset vset vss nmos_lvt nfin=4 m=4 ; about 1 kOhm into C2
NM4 in presetb vset presetb pmos_lvt nfin=4 m=4 ; about 1 kOhm into C2
NM5 out preset vset vss nmos_lvt nfin=2 m=1 ; C3 alone, least size
NM6 out presetb vset presetb pmos_lvt nfin=2 m=1 ; C3 alone, least size
C4 zero vss {cwire} ; wire load
.ends
