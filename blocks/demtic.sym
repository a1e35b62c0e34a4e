v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* demtic.sym    Demtic analog top
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xdut"
}
V {}
S {}
E {}
P 4 5 -120 -20 120 -20 120 560 -120 560 -120 -20 {}
T {@symname} 20 250 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -44 0 0 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 0 -16 0 0 0.15 0.15 {hcenter=true}
B 5 -2.5 577.5 2.5 582.5 {name=vss dir=inout}
L 4 0 560 0 580 {}
T {vss} 0 544 0 0 0.15 0.15 {hcenter=true}
B 5 -142.5 -2.5 -137.5 2.5 {name=ref dir=in}
L 4 -140 0 -120 0 {}
T {ref} -115 -6 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=band4 dir=in}
L 4 -140 20 -120 20 {}
T {band4} -115 14 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=band3 dir=in}
L 4 -140 40 -120 40 {}
T {band3} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=band2 dir=in}
L 4 -140 60 -120 60 {}
T {band2} -115 54 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=band1 dir=in}
L 4 -140 80 -120 80 {}
T {band1} -115 74 0 0 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=band0 dir=in}
L 4 -140 100 -120 100 {}
T {band0} -115 94 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=icp4 dir=in}
L 4 -140 120 -120 120 {}
T {icp4} -115 114 0 0 0.15 0.15 {}
B 5 -142.5 137.5 -137.5 142.5 {name=icp3 dir=in}
L 4 -140 140 -120 140 {}
T {icp3} -115 134 0 0 0.15 0.15 {}
B 5 -142.5 157.5 -137.5 162.5 {name=icp2 dir=in}
L 4 -140 160 -120 160 {}
T {icp2} -115 154 0 0 0.15 0.15 {}
B 5 -142.5 177.5 -137.5 182.5 {name=icp1 dir=in}
L 4 -140 180 -120 180 {}
T {icp1} -115 174 0 0 0.15 0.15 {}
B 5 -142.5 197.5 -137.5 202.5 {name=icp0 dir=in}
L 4 -140 200 -120 200 {}
T {icp0} -115 194 0 0 0.15 0.15 {}
B 5 -142.5 217.5 -137.5 222.5 {name=code7 dir=in}
L 4 -140 220 -120 220 {}
T {code7} -115 214 0 0 0.15 0.15 {}
B 5 -142.5 237.5 -137.5 242.5 {name=code6 dir=in}
L 4 -140 240 -120 240 {}
T {code6} -115 234 0 0 0.15 0.15 {}
B 5 -142.5 257.5 -137.5 262.5 {name=code5 dir=in}
L 4 -140 260 -120 260 {}
T {code5} -115 254 0 0 0.15 0.15 {}
B 5 -142.5 277.5 -137.5 282.5 {name=code4 dir=in}
L 4 -140 280 -120 280 {}
T {code4} -115 274 0 0 0.15 0.15 {}
B 5 -142.5 297.5 -137.5 302.5 {name=code3 dir=in}
L 4 -140 300 -120 300 {}
T {code3} -115 294 0 0 0.15 0.15 {}
B 5 -142.5 317.5 -137.5 322.5 {name=code2 dir=in}
L 4 -140 320 -120 320 {}
T {code2} -115 314 0 0 0.15 0.15 {}
B 5 -142.5 337.5 -137.5 342.5 {name=code1 dir=in}
L 4 -140 340 -120 340 {}
T {code1} -115 334 0 0 0.15 0.15 {}
B 5 -142.5 357.5 -137.5 362.5 {name=code0 dir=in}
L 4 -140 360 -120 360 {}
T {code0} -115 354 0 0 0.15 0.15 {}
B 5 -142.5 377.5 -137.5 382.5 {name=k2 dir=in}
L 4 -140 380 -120 380 {}
T {k2} -115 374 0 0 0.15 0.15 {}
B 5 -142.5 397.5 -137.5 402.5 {name=k1 dir=in}
L 4 -140 400 -120 400 {}
T {k1} -115 394 0 0 0.15 0.15 {}
B 5 -142.5 417.5 -137.5 422.5 {name=k0 dir=in}
L 4 -140 420 -120 420 {}
T {k0} -115 414 0 0 0.15 0.15 {}
B 5 -142.5 437.5 -137.5 442.5 {name=div_rst dir=in}
L 4 -140 440 -120 440 {}
T {div_rst} -115 434 0 0 0.15 0.15 {}
B 5 -142.5 457.5 -137.5 462.5 {name=pfd_rst dir=in}
L 4 -140 460 -120 460 {}
T {pfd_rst} -115 454 0 0 0.15 0.15 {}
B 5 -142.5 477.5 -137.5 482.5 {name=cp_en dir=in}
L 4 -140 480 -120 480 {}
T {cp_en} -115 474 0 0 0.15 0.15 {}
B 5 -142.5 497.5 -137.5 502.5 {name=frac dir=in}
L 4 -140 500 -120 500 {}
T {frac} -115 494 0 0 0.15 0.15 {}
B 5 -142.5 517.5 -137.5 522.5 {name=preset dir=in}
L 4 -140 520 -120 520 {}
T {preset} -115 514 0 0 0.15 0.15 {}
B 5 -142.5 537.5 -137.5 542.5 {name=presetb dir=in}
L 4 -140 540 -120 540 {}
T {presetb} -115 534 0 0 0.15 0.15 {}
B 5 137.5 -2.5 142.5 2.5 {name=clk dir=out}
L 4 120 0 140 0 {}
T {clk} 115 -6 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=div2_q dir=out}
L 4 120 20 140 20 {}
T {div2_q} 115 14 0 1 0.15 0.15 {}
B 5 137.5 37.5 142.5 42.5 {name=fb dir=out}
L 4 120 40 140 40 {}
T {fb} 115 34 0 1 0.15 0.15 {}
B 5 137.5 57.5 142.5 62.5 {name=near dir=out}
L 4 120 60 140 60 {}
T {near} 115 54 0 1 0.15 0.15 {}
