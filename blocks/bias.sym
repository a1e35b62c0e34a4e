v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* bias.sym    beta multiplier and reference currents
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbias"
spice_sym_def=".include bias.spice"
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
B 5 97.5 37.5 102.5 42.5 {name=iref_cp dir=out}
L 4 80 40 100 40 {}
T {iref_cp} 75 34 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=iref_dac dir=out}
L 4 80 0 100 0 {}
T {iref_dac} 75 -6 0 1 0.15 0.15 {}
