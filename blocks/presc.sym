v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* presc.sym    TSPC 2/3/4 prescaler
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xpresc"
spice_sym_def=".include presc.spice"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 60 -80 60 -80 -20 {}
T {@symname} 0 4 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -44 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 0 -16 0 0 0.15 0.15 {hcenter=true}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
L 4 -40 60 -40 80 {}
T {vss} -40 44 0 0 0.15 0.15 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=ck dir=in}
L 4 -100 0 -80 0 {}
T {ck} -75 -6 0 0 0.15 0.15 {}
B 5 17.5 77.5 22.5 82.5 {name=m1 dir=in}
L 4 20 60 20 80 {}
T {m1} 20 44 0 0 0.15 0.15 {hcenter=true}
B 5 57.5 77.5 62.5 82.5 {name=m0 dir=in}
L 4 60 60 60 80 {}
T {m0} 60 44 0 0 0.15 0.15 {hcenter=true}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.15 0.15 {}
