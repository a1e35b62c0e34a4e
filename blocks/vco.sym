v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* vco.sym    3-stage ring with 32-band bank
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xvco"
spice_sym_def=".include vco.spice"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
T {@symname} 10 64 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -44 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 0 -16 0 0 0.15 0.15 {hcenter=true}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 0 160 0 180 {}
T {vss} 0 144 0 0 0.15 0.15 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=vctrl dir=in}
L 4 -100 0 -80 0 {}
T {vctrl} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=band4 dir=in}
L 4 -100 60 -80 60 {}
T {band4} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=band3 dir=in}
L 4 -100 80 -80 80 {}
T {band3} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=band2 dir=in}
L 4 -100 100 -80 100 {}
T {band2} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=band1 dir=in}
L 4 -100 120 -80 120 {}
T {band1} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=band0 dir=in}
L 4 -100 140 -80 140 {}
T {band0} -75 134 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.15 0.15 {}
