v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* pfd.sym    phase-frequency detector with near flag
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xpfd"
spice_sym_def=".include pfd.spice"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
T {@symname} 0 34 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -44 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 0 -16 0 0 0.15 0.15 {hcenter=true}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {vss} 0 104 0 0 0.15 0.15 {hcenter=true}
B 5 -102.5 77.5 -97.5 82.5 {name=rst dir=in}
L 4 -100 80 -80 80 {}
T {rst} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=frac dir=in}
L 4 -100 100 -80 100 {}
T {frac} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in}
L 4 -100 0 -80 0 {}
T {ref} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=fb dir=in}
L 4 -100 40 -80 40 {}
T {fb} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=up dir=out}
L 4 80 0 100 0 {}
T {up} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=upb dir=out}
L 4 80 20 100 20 {}
T {upb} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=dn dir=out}
L 4 80 40 100 40 {}
T {dn} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=dnb dir=out}
L 4 80 60 100 60 {}
T {dnb} 75 54 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=near dir=out}
L 4 80 100 100 100 {}
T {near} 75 94 0 1 0.15 0.15 {}
