v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ck dir=in}
L 4 -120 40 -100 40 {}
T {ck} -95 35 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=q dir=out}
L 4 100 0 120 0 {}
T {q} 95 -5 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=qb dir=out}
L 4 100 20 120 20 {}
T {qb} 95 15 0 1 0.15 0.15 {}
