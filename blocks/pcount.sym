v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 180 {}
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
B 5 -122.5 57.5 -117.5 62.5 {name=ckr dir=in}
L 4 -120 60 -100 60 {}
T {ckr} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=rst dir=in}
L 4 -120 80 -100 80 {}
T {rst} -95 75 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=k2 dir=in}
L 4 -120 100 -100 100 {}
T {k2} -95 95 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=k1 dir=in}
L 4 -120 120 -100 120 {}
T {k1} -95 115 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=k0 dir=in}
L 4 -120 140 -100 140 {}
T {k0} -95 135 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=m1 dir=out}
L 4 100 0 120 0 {}
T {m1} 95 -5 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=m0 dir=out}
L 4 100 20 120 20 {}
T {m0} 95 15 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=pclk dir=out}
L 4 100 40 120 40 {}
T {pclk} 95 35 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=fb dir=out}
L 4 100 60 120 60 {}
T {fb} 95 55 0 1 0.15 0.15 {}
