* ============================================================================
* buf.spice    tapered inverter chain into the clock spine
* ============================================================================

.subckt buf vdd vss in out

* four stages, non-inverting
Nfirst_p   first   in      vdd  vdd  pmos_lvt  nfin=3 m=1   ; five fins in all, a light load beside div2 on the ring's output
Nfirst_n   first   in      vss  vss  nmos_lvt  nfin=2 m=1   ; 3 to 2 puts the trip point near vdd/2
Nsecond_p  second  first   vdd  vdd  pmos_lvt  nfin=5 m=4   ; 36 fins, about seven times the first stage
Nsecond_n  second  first   vss  vss  nmos_lvt  nfin=4 m=4   ; 5 to 4 from here on for equal rise and fall
Nthird_p   third   second  vdd  vdd  pmos_lvt  nfin=5 m=16  ; fan-out of four
Nthird_n   third   second  vss  vss  nmos_lvt  nfin=4 m=16  ; fan-out of four
Nspine_p   out     third   vdd  vdd  pmos_lvt  nfin=5 m=64  ; 320 fins, about 10 ps rise into 100 fF at typical
Nspine_n   out     third   vss  vss  nmos_lvt  nfin=4 m=64  ; 256 fins, about 10 ps fall into 100 fF at typical

* wire load
Cw_first   first   vss  {cwire}
Cw_second  second  vss  {cwire}
Cw_third   third   vss  {cwire}

.ends buf
