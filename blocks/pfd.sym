v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 120 {}
T {@symname} -40 -50 0 0 0.3 0.3 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=rst dir=in}
L 4 -120 40 -100 40 {}
T {rst} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ref dir=in}
L 4 -120 60 -100 60 {}
T {ref} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=fb dir=in}
L 4 -120 80 -100 80 {}
T {fb} -95 75 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=up dir=out}
L 4 100 0 120 0 {}
T {up} 95 -5 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=upb dir=out}
L 4 100 20 120 20 {}
T {upb} 95 15 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=dn dir=out}
L 4 100 40 120 40 {}
T {dn} 95 35 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=dnb dir=out}
L 4 100 60 120 60 {}
T {dnb} 95 55 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=near dir=out}
L 4 100 80 120 80 {}
T {near} 95 75 0 1 0.15 0.15 {}
