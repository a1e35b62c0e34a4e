v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* vset.sym    8-bit preset DAC with buffer
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xvset"
spice_sym_def=".include vset.spice"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 200 -80 200 -80 -20 {}
T {@symname} 10 84 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -44 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 0 -16 0 0 0.15 0.15 {hcenter=true}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 200 0 220 {}
T {vss} 0 184 0 0 0.15 0.15 {hcenter=true}
B 5 -102.5 37.5 -97.5 42.5 {name=code7 dir=in}
L 4 -100 40 -80 40 {}
T {code7} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=code6 dir=in}
L 4 -100 60 -80 60 {}
T {code6} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=code5 dir=in}
L 4 -100 80 -80 80 {}
T {code5} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=code4 dir=in}
L 4 -100 100 -80 100 {}
T {code4} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=code3 dir=in}
L 4 -100 120 -80 120 {}
T {code3} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=code2 dir=in}
L 4 -100 140 -80 140 {}
T {code2} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=code1 dir=in}
L 4 -100 160 -80 160 {}
T {code1} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=code0 dir=in}
L 4 -100 180 -80 180 {}
T {code0} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref_dac dir=in}
L 4 -100 0 -80 0 {}
T {iref_dac} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.15 0.15 {}
