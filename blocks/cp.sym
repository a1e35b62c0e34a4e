v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* cp.sym    charge pump with replica and 5-bit trim
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xcp"
spice_sym_def=".include cp.spice"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 240 -80 240 -80 -60 {}
T {@symname} 10 74 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -84 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 0 -56 0 0 0.15 0.15 {hcenter=true}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
L 4 0 240 0 260 {}
T {vss} 0 224 0 0 0.15 0.15 {hcenter=true}
B 5 -102.5 97.5 -97.5 102.5 {name=en dir=in}
L 4 -100 100 -80 100 {}
T {en} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=frac dir=in}
L 4 -100 120 -80 120 {}
T {frac} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=up dir=in}
L 4 -100 0 -80 0 {}
T {up} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=upb dir=in}
L 4 -100 20 -80 20 {}
T {upb} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=dn dir=in}
L 4 -100 40 -80 40 {}
T {dn} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=dnb dir=in}
L 4 -100 60 -80 60 {}
T {dnb} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=icp4 dir=in}
L 4 -100 140 -80 140 {}
T {icp4} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=icp3 dir=in}
L 4 -100 160 -80 160 {}
T {icp3} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=icp2 dir=in}
L 4 -100 180 -80 180 {}
T {icp2} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=icp1 dir=in}
L 4 -100 200 -80 200 {}
T {icp1} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=icp0 dir=in}
L 4 -100 220 -80 220 {}
T {icp0} -75 214 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=inout}
L 4 -100 -40 -80 -40 {}
T {iref} -75 -46 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.15 0.15 {}
