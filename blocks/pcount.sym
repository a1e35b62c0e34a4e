v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* pcount.sym    four-cycle counter, modulus decode and retime
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xpcount"
spice_sym_def=".include pcount.spice"
}
V {}
S {}
E {}
P 4 5 -140 -20 140 -20 140 80 -140 80 -140 -20 {}
T {@symname} 0 14 0 0 0.3 0.3 {hcenter=true}
T {@name} -140 -44 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
L 4 80 -40 80 -20 {}
T {vdd} 80 -16 0 0 0.15 0.15 {hcenter=true}
B 5 -42.5 97.5 -37.5 102.5 {name=vss dir=inout}
L 4 -40 80 -40 100 {}
T {vss} -40 64 0 0 0.15 0.15 {hcenter=true}
B 5 -162.5 -2.5 -157.5 2.5 {name=ck dir=in}
L 4 -160 0 -140 0 {}
T {ck} -135 -6 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ckr dir=in}
L 4 -80 -40 -80 -20 {}
T {ckr} -80 -16 0 0 0.15 0.15 {hcenter=true}
B 5 -2.5 97.5 2.5 102.5 {name=rst dir=in}
L 4 0 80 0 100 {}
T {rst} 0 64 0 0 0.15 0.15 {hcenter=true}
B 5 37.5 97.5 42.5 102.5 {name=k2 dir=in}
L 4 40 80 40 100 {}
T {k2} 40 64 0 0 0.15 0.15 {hcenter=true}
B 5 77.5 97.5 82.5 102.5 {name=k1 dir=in}
L 4 80 80 80 100 {}
T {k1} 80 64 0 0 0.15 0.15 {hcenter=true}
B 5 117.5 97.5 122.5 102.5 {name=k0 dir=in}
L 4 120 80 120 100 {}
T {k0} 120 64 0 0 0.15 0.15 {hcenter=true}
B 5 -82.5 97.5 -77.5 102.5 {name=m1 dir=out}
L 4 -80 80 -80 100 {}
T {m1} -80 64 0 0 0.15 0.15 {hcenter=true}
B 5 -122.5 97.5 -117.5 102.5 {name=m0 dir=out}
L 4 -120 80 -120 100 {}
T {m0} -120 64 0 0 0.15 0.15 {hcenter=true}
B 5 157.5 37.5 162.5 42.5 {name=pclk dir=out}
L 4 140 40 160 40 {}
T {pclk} 135 34 0 1 0.15 0.15 {}
B 5 157.5 -2.5 162.5 2.5 {name=fb dir=out}
L 4 140 0 160 0 {}
T {fb} 135 -6 0 1 0.15 0.15 {}
