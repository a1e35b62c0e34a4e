v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* buf.sym    tapered clock buffer
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xbuf"
spice_sym_def=".include buf.spice"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 40 -60 40 -60 -20 {}
T {@symname} 0 4 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -44 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 0 -16 0 0 0.15 0.15 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 0 24 0 0 0.15 0.15 {hcenter=true}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.15 0.15 {}
