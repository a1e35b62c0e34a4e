v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* lpf.sym    loop filter with preset switches
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xlpf"
spice_sym_def=".include lpf.spice"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
T {@symname} 0 34 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -64 0 0 0.2 0.2 {}
B 5 37.5 -42.5 42.5 -37.5 {name=vdd dir=inout}
L 4 40 -40 40 -20 {}
T {vdd} 40 -16 0 0 0.15 0.15 {hcenter=true}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {vss} 0 104 0 0 0.15 0.15 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
L 4 80 0 100 0 {}
T {out} 75 -6 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=preset dir=in}
L 4 -100 60 -80 60 {}
T {preset} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=presetb dir=in}
L 4 -100 80 -80 80 {}
T {presetb} -75 74 0 0 0.15 0.15 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=vset dir=in}
L 4 -40 -40 -40 -20 {}
T {vset} -40 -16 0 0 0.15 0.15 {hcenter=true}
