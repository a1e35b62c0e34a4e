v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* div2.sym    TSPC divide-by-2
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdiv2"
spice_sym_def=".include div2.spice"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 60 -80 60 -80 -20 {}
T {@symname} 0 14 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -44 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 0 -16 0 0 0.15 0.15 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 0 44 0 0 0.15 0.15 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=ck dir=in}
L 4 -100 0 -80 0 {}
T {ck} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=q dir=out}
L 4 80 0 100 0 {}
T {q} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=qb dir=out}
L 4 80 40 100 40 {}
T {qb} 75 34 0 1 0.15 0.15 {}
