* ============================================================================
* cp.spice    replica-biased charge pump with 5-bit current trim
* ============================================================================
.subckt cp vdd vss en frac up upb dn dnb icp4 icp3 icp2 icp1 icp0 iref out

* ----------------------------------------------------------------------------
* Unit cells
* ----------------------------------------------------------------------------
* A unit is 2.5 uA. Every mirror is a three-high rvt stack at 1000 fins an
* instance and unit, about 2.5 nA a fin, with an rvt switch of 5 fins a
* unit at its drain, so every code runs at one current density. The stacks sit deep in
* weak inversion, where gm/Id reaches 48 /V at -40 C. The least code is 6
* units, so that the codes the trim picks at every corner sit at least two
* inside both ends, and its 6000 fins an instance hold the 3-sigma up/down
* mismatch under 3 %. The switch,
* not the gate, turns a cell off, because an off stack with its gate at the
* rail leaks several percent of its on current at 105 C.

* reference diode, 4 units from the 10 uA of iref
NM1  ref_a  iref   vdd    vdd pmos_rvt nfin=84 m=50  ; 4 units, 5 % wide for its lower drain voltage
NM2  ref_b  iref   ref_a  vdd pmos_rvt nfin=84 m=50  ; 4 units, 5 % wide for its lower drain voltage
NM3  ref_c  iref   ref_b  vdd pmos_rvt nfin=84 m=50  ; 4 units, 5 % wide for its lower drain voltage
NM4  iref   vss    ref_c  vdd pmos_rvt nfin=4 m=5    ; always on, matches the cell switches

* up cells, gates on iref
NM5  pf_a   iref   vdd    vdd pmos_rvt nfin=120 m=50 ; 6 units, the least code
NM6  pf_b   iref   pf_a   vdd pmos_rvt nfin=120 m=50 ; 6 units
NM7  pf_c   iref   pf_b   vdd pmos_rvt nfin=120 m=50 ; 6 units
NM8  src_p  enb    pf_c   vdd pmos_rvt nfin=3 m=10   ; 6 units, cut while disabled
NM9  p0_a   iref   vdd    vdd pmos_rvt nfin=20 m=50  ; 1 unit
NM10 p0_b   iref   p0_a   vdd pmos_rvt nfin=20 m=50  ; 1 unit
NM11 p0_c   iref   p0_b   vdd pmos_rvt nfin=20 m=50  ; 1 unit
NM12 src_p  on0b   p0_c   vdd pmos_rvt nfin=5 m=1    ; 1 unit
NM13 p1_a   iref   vdd    vdd pmos_rvt nfin=40 m=50  ; 2 units
NM14 p1_b   iref   p1_a   vdd pmos_rvt nfin=40 m=50  ; 2 units
NM15 p1_c   iref   p1_b   vdd pmos_rvt nfin=40 m=50  ; 2 units
NM16 src_p  on1b   p1_c   vdd pmos_rvt nfin=2 m=5    ; 2 units
NM17 p2_a   iref   vdd    vdd pmos_rvt nfin=80 m=50  ; 4 units
NM18 p2_b   iref   p2_a   vdd pmos_rvt nfin=80 m=50  ; 4 units
NM19 p2_c   iref   p2_b   vdd pmos_rvt nfin=80 m=50  ; 4 units
NM20 src_p  on2b   p2_c   vdd pmos_rvt nfin=4 m=5    ; 4 units
NM21 p3_a   iref   vdd    vdd pmos_rvt nfin=160 m=50 ; 8 units
NM22 p3_b   iref   p3_a   vdd pmos_rvt nfin=160 m=50 ; 8 units
NM23 p3_c   iref   p3_b   vdd pmos_rvt nfin=160 m=50 ; 8 units
NM24 src_p  on3b   p3_c   vdd pmos_rvt nfin=4 m=10   ; 8 units
NM25 p4_a   iref   vdd    vdd pmos_rvt nfin=320 m=50 ; 16 units
NM26 p4_b   iref   p4_a   vdd pmos_rvt nfin=320 m=50 ; 16 units
NM27 p4_c   iref   p4_b   vdd pmos_rvt nfin=320 m=50 ; 16 units
NM28 src_p  on4b   p4_c   vdd pmos_rvt nfin=4 m=20   ; 16 units

* down cells, gates on the replica amplifier's output
NM29 nf_a   gate_n vss    vss nmos_rvt nfin=120 m=50 ; 6 units, the least code
NM30 nf_b   gate_n nf_a   vss nmos_rvt nfin=120 m=50 ; 6 units
NM31 nf_c   gate_n nf_b   vss nmos_rvt nfin=120 m=50 ; 6 units
NM32 src_n  en     nf_c   vss nmos_rvt nfin=3 m=10   ; 6 units, cut while disabled
NM33 n0_a   gate_n vss    vss nmos_rvt nfin=20 m=50  ; 1 unit
NM34 n0_b   gate_n n0_a   vss nmos_rvt nfin=20 m=50  ; 1 unit
NM35 n0_c   gate_n n0_b   vss nmos_rvt nfin=20 m=50  ; 1 unit
NM36 src_n  on0    n0_c   vss nmos_rvt nfin=5 m=1    ; 1 unit
NM37 n1_a   gate_n vss    vss nmos_rvt nfin=40 m=50  ; 2 units
NM38 n1_b   gate_n n1_a   vss nmos_rvt nfin=40 m=50  ; 2 units
NM39 n1_c   gate_n n1_b   vss nmos_rvt nfin=40 m=50  ; 2 units
NM40 src_n  on1    n1_c   vss nmos_rvt nfin=2 m=5    ; 2 units
NM41 n2_a   gate_n vss    vss nmos_rvt nfin=80 m=50  ; 4 units
NM42 n2_b   gate_n n2_a   vss nmos_rvt nfin=80 m=50  ; 4 units
NM43 n2_c   gate_n n2_b   vss nmos_rvt nfin=80 m=50  ; 4 units
NM44 src_n  on2    n2_c   vss nmos_rvt nfin=4 m=5    ; 4 units
NM45 n3_a   gate_n vss    vss nmos_rvt nfin=160 m=50 ; 8 units
NM46 n3_b   gate_n n3_a   vss nmos_rvt nfin=160 m=50 ; 8 units
NM47 n3_c   gate_n n3_b   vss nmos_rvt nfin=160 m=50 ; 8 units
NM48 src_n  on3    n3_c   vss nmos_rvt nfin=4 m=10   ; 8 units
NM49 n4_a   gate_n vss    vss nmos_rvt nfin=320 m=50 ; 16 units
NM50 n4_b   gate_n n4_a   vss nmos_rvt nfin=320 m=50 ; 16 units
NM51 n4_c   gate_n n4_b   vss nmos_rvt nfin=320 m=50 ; 16 units
NM52 src_n  on4    n4_c   vss nmos_rvt nfin=4 m=20   ; 16 units

* ----------------------------------------------------------------------------
* Output switches and steering
* ----------------------------------------------------------------------------
* The current is steered, never stopped, so src_p and src_n stay near out.
* The switches are as small as their drop allows: each cycle's channel charge
* does not cancel between the out and dump sides, and at four times this
* size it set a static phase offset of 23 ps at typical (pump code 2).
* With rvt dump switches the source node stepped by the difference of the
* two drops at every pulse, and the pump gave 1.4 times its DC current in
* charge a picosecond of phase error.
NM53 out    upb   src_p  vdd pmos_lvt nfin=4 m=13    ; about 30 mV at 97.5 uA, slow corner; offset under 8 ps
NM54 dump   up    src_p  vdd pmos_lvt nfin=4 m=13    ; as the out switch, so src_p does not step when steered
NM55 out    dn    src_n  vss nmos_lvt nfin=4 m=7     ; about 25 mV at 97.5 uA, slow corner
NM56 dump   dnb   src_n  vss nmos_lvt nfin=4 m=7     ; as the out switch, so src_n does not step when steered

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
NM57 rp_a   iref   vdd    vdd pmos_rvt nfin=160 m=50 ; 8 units
NM58 rp_b   iref   rp_a   vdd pmos_rvt nfin=160 m=50 ; 8 units
NM59 rp_c   iref   rp_b   vdd pmos_rvt nfin=160 m=50 ; 8 units
NM60 rp_d   vss    rp_c   vdd pmos_rvt nfin=4 m=10   ; always on, as the cell switch
NM61 rep    vss    rp_d   vdd pmos_lvt nfin=4 m=6    ; up switch drop near the middle code's
NM62 rep    vdd    rn_d   vss nmos_lvt nfin=4 m=3    ; down switch drop near the middle code's
NM63 rn_d   vdd    rn_c   vss nmos_rvt nfin=4 m=10   ; always on, as the cell switch
NM64 rn_c   gate_n rn_b   vss nmos_rvt nfin=160 m=50 ; 8 units
NM65 rn_b   gate_n rn_a   vss nmos_rvt nfin=160 m=50 ; 8 units
NM66 rn_a   gate_n vss    vss nmos_rvt nfin=160 m=50 ; 8 units

* ----------------------------------------------------------------------------
* Replica amplifier
* ----------------------------------------------------------------------------
* Both pairs fold into diodes, so gate_n can sit near 0.2 V while the inputs
* span 0.2 to 0.5 V; the p pair works at the low end, the n pair at the top.
NM67 bias_n iref  vdd    vdd pmos_rvt nfin=40 m=10   ; about 4 uA for the n tails
NM68 bias_n bias_n vss   vss nmos_lvt nfin=4 m=10    ; n tail reference
NM69 a_nt   bias_n vss   vss nmos_lvt nfin=4 m=10    ; n pair tail, about 4 uA
NM70 fold_p rep   a_nt   vss nmos_lvt nfin=4 m=50    ; 200 fins, 0.7 mV offset sigma
NM71 load_p out   a_nt   vss nmos_lvt nfin=4 m=50    ; 200 fins
NM72 a_pt   iref  vdd    vdd pmos_rvt nfin=4 m=10    ; p pair tail, about 0.3 uA; more adds fold offset
NM73 fold_n rep   a_pt   vdd pmos_lvt nfin=4 m=50    ; 200 fins, 0.7 mV offset sigma
NM74 load_n out   a_pt   vdd pmos_lvt nfin=4 m=50    ; 200 fins
NM75 load_p load_p vdd   vdd pmos_lvt nfin=4 m=25    ; n pair load
NM76 fold_n load_p vdd   vdd pmos_lvt nfin=4 m=25    ; folds into the sink side
NM77 load_n load_n vss   vss nmos_lvt nfin=4 m=25    ; p pair load
NM78 fold_p load_n vss   vss nmos_lvt nfin=4 m=25    ; folds into the source side
NM79 fold_p fold_p vdd   vdd pmos_lvt nfin=4 m=25    ; source side sum
NM80 gate_n fold_p vdd   vdd pmos_lvt nfin=4 m=25    ; output source
NM81 fold_n fold_n vss   vss nmos_lvt nfin=4 m=25    ; sink side sum
NM82 gate_n fold_n vss   vss nmos_lvt nfin=4 m=25    ; output sink
Cm   gate_n rep   {1p*cscale}                        ; Miller, splits the gate_n and rep poles

* ----------------------------------------------------------------------------
* Dump buffer
* ----------------------------------------------------------------------------
* dump follows out so that the steered current returns to out with no step.
* Each pair can source or sink its whole tail, so dump holds even while one
* side is on for good (a DC state), and no off switch sees a large drop.
NM83 b_nt   bias_n vss   vss nmos_lvt nfin=20 m=50   ; about 100 uA, near the largest pump current
NM84 b_nl   out   b_nt   vss nmos_lvt nfin=4 m=10    ; n pair
NM85 dump   dump  b_nt   vss nmos_lvt nfin=4 m=10    ; n pair, unity feedback
NM86 b_nl   b_nl  vdd    vdd pmos_lvt nfin=4 m=20    ; mirror load
NM87 dump   b_nl  vdd    vdd pmos_lvt nfin=4 m=20    ; mirror load
NM88 b_pt   iref  vdd    vdd pmos_rvt nfin=200 m=50  ; about 70 uA
NM89 b_pl   out   b_pt   vdd pmos_lvt nfin=4 m=10    ; p pair
NM90 dump   dump  b_pt   vdd pmos_lvt nfin=4 m=10    ; p pair, unity feedback
NM91 b_pl   b_pl  vss    vss nmos_lvt nfin=4 m=20    ; mirror load
NM92 dump   b_pl  vss    vss nmos_lvt nfin=4 m=20    ; mirror load
Cd   dump   vss   {0.5p*cscale}                      ; holds dump across a pump pulse

* ----------------------------------------------------------------------------
* Trim and enable gates
* ----------------------------------------------------------------------------
* en gates every unit's switch, and the mirrors, replica and amplifier stay
* biased while disabled, so the replica has settled when the pump is enabled.
* The five NAND gates share one en foot, which carries no current in a
* steady state.
NM93  on0b  icp0  vdd    vdd pmos_lvt nfin=1 m=1    ; least size, the code is static
NM94  on0b  en    vdd    vdd pmos_lvt nfin=1 m=1    ; least size, en changes once a lock
NM95  on0b  icp0  foot   vss nmos_lvt nfin=1 m=1    ; least size, into the shared foot
NM96  on0   on0b  vdd    vdd pmos_lvt nfin=1 m=1    ; least size, drives static switch gates
NM97  on0   on0b  vss    vss nmos_lvt nfin=1 m=1    ; least size, drives static switch gates
NM98  on1b  icp1  vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM99  on1b  en    vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM100 on1b  icp1  foot   vss nmos_lvt nfin=1 m=1    ; as bit 0
NM101 on1   on1b  vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM102 on1   on1b  vss    vss nmos_lvt nfin=1 m=1    ; as bit 0
NM103 on2b  icp2  vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM104 on2b  en    vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM105 on2b  icp2  foot   vss nmos_lvt nfin=1 m=1    ; as bit 0
NM106 on2   on2b  vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM107 on2   on2b  vss    vss nmos_lvt nfin=1 m=1    ; as bit 0
NM108 on3b  icp3  vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM109 on3b  en    vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM110 on3b  icp3  foot   vss nmos_lvt nfin=1 m=1    ; as bit 0
NM111 on3   on3b  vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM112 on3   on3b  vss    vss nmos_lvt nfin=1 m=1    ; as bit 0
NM113 on4b  icp4  vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM114 on4b  en    vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM115 on4b  icp4  foot   vss nmos_lvt nfin=1 m=1    ; as bit 0
NM116 on4   on4b  vdd    vdd pmos_lvt nfin=1 m=1    ; as bit 0
NM117 on4   on4b  vss    vss nmos_lvt nfin=1 m=1    ; as bit 0
NM118 foot  en    vss    vss nmos_lvt nfin=2 m=1    ; two fins, pulls down up to five gates at once
NM119 enb   en    vdd    vdd pmos_lvt nfin=1 m=1    ; least size, drives the least code's up switch
NM120 enb   en    vss    vss nmos_lvt nfin=1 m=1    ; least size, drives the least code's up switch

* ----------------------------------------------------------------------------
* Fractional-mode offset
* ----------------------------------------------------------------------------
* With frac high an eighth of the selected down current sinks from out for
* the whole cycle, so the loop locks with the up pulse about 0.5 ns wide and
* the modulator moves the error over one side of the charge law only. The
* copies take the trim cells' gate and switches, so the offset follows the
* code and the corner. They are two-high stacks with two thirds of a cell's
* fins for each unit, because the device budget leaves no room for three.
NB1  bf_a   gate_n vss    vss nmos_rvt nfin=15 m=33  ; three quarters of a unit, an eighth of the least code
NB2  bf_b   gate_n bf_a   vss nmos_rvt nfin=15 m=33  ; three quarters of a unit
NB3  bleed  en     bf_b   vss nmos_rvt nfin=4 m=1    ; cut while disabled
NB4  b0_a   gate_n vss    vss nmos_rvt nfin=3 m=28   ; an eighth of a unit
NB5  b0_b   gate_n b0_a   vss nmos_rvt nfin=3 m=28   ; an eighth of a unit
NB6  bleed  on0    b0_b   vss nmos_rvt nfin=1 m=1    ; least size
NB7  b1_a   gate_n vss    vss nmos_rvt nfin=3 m=56   ; a quarter of a unit
NB8  b1_b   gate_n b1_a   vss nmos_rvt nfin=3 m=56   ; a quarter of a unit
NB9  bleed  on1    b1_b   vss nmos_rvt nfin=1 m=1    ; least size
NB10 b2_a   gate_n vss    vss nmos_rvt nfin=5 m=67   ; half a unit
NB11 b2_b   gate_n b2_a   vss nmos_rvt nfin=5 m=67   ; half a unit
NB12 bleed  on2    b2_b   vss nmos_rvt nfin=3 m=1    ; half a unit
NB13 b3_a   gate_n vss    vss nmos_rvt nfin=20 m=33  ; 1 unit
NB14 b3_b   gate_n b3_a   vss nmos_rvt nfin=20 m=33  ; 1 unit
NB15 bleed  on3    b3_b   vss nmos_rvt nfin=5 m=1    ; 1 unit
NB16 b4_a   gate_n vss    vss nmos_rvt nfin=40 m=33  ; 2 units
NB17 b4_b   gate_n b4_a   vss nmos_rvt nfin=40 m=33  ; 2 units
NB18 bleed  on4    b4_b   vss nmos_rvt nfin=2 m=5    ; 2 units
NB19 out    frac   bleed  vss nmos_lvt nfin=4 m=2    ; up to 12 uA at a few mV

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
C1  ref_c  vss {cwire}
C2  ref_a  vss {cwire}
C3  ref_b  vss {cwire}
C4  pf_c   vss {cwire}
C5  pf_a   vss {cwire}
C6  pf_b   vss {cwire}
C7  p0_c   vss {cwire}
C8  p0_a   vss {cwire}
C9  p0_b   vss {cwire}
C10 p1_c   vss {cwire}
C11 p1_a   vss {cwire}
C12 p1_b   vss {cwire}
C13 p2_c   vss {cwire}
C14 p2_a   vss {cwire}
C15 p2_b   vss {cwire}
C16 p3_c   vss {cwire}
C17 p3_a   vss {cwire}
C18 p3_b   vss {cwire}
C19 p4_c   vss {cwire}
C20 p4_a   vss {cwire}
C21 p4_b   vss {cwire}
C22 src_p  vss {cwire}
C23 nf_c   vss {cwire}
C24 nf_a   vss {cwire}
C25 nf_b   vss {cwire}
C26 n0_c   vss {cwire}
C27 n0_a   vss {cwire}
C28 n0_b   vss {cwire}
C29 n1_c   vss {cwire}
C30 n1_a   vss {cwire}
C31 n1_b   vss {cwire}
C32 n2_c   vss {cwire}
C33 n2_a   vss {cwire}
C34 n2_b   vss {cwire}
C35 n3_c   vss {cwire}
C36 n3_a   vss {cwire}
C37 n3_b   vss {cwire}
C38 n4_c   vss {cwire}
C39 n4_a   vss {cwire}
C40 n4_b   vss {cwire}
C41 src_n  vss {cwire}
C42 gate_n vss {cwire}
C43 dump   vss {cwire}
C44 rp_d   vss {cwire}
C45 rp_a   vss {cwire}
C46 rp_b   vss {cwire}
C47 rp_c   vss {cwire}
C48 rep    vss {cwire}
C49 rn_c   vss {cwire}
C50 rn_b   vss {cwire}
C51 rn_a   vss {cwire}
C52 rn_d   vss {cwire}
C53 bias_n vss {cwire}
C54 a_nt   vss {cwire}
C55 a_pt   vss {cwire}
C56 load_p vss {cwire}
C57 load_n vss {cwire}
C58 fold_p vss {cwire}
C59 fold_n vss {cwire}
C60 b_nt   vss {cwire}
C61 b_nl   vss {cwire}
C62 b_pt   vss {cwire}
C63 b_pl   vss {cwire}
C64 on0b   vss {cwire}
C65 on1b   vss {cwire}
C66 on2b   vss {cwire}
C67 on3b   vss {cwire}
C68 on4b   vss {cwire}
C69 on0    vss {cwire}
C70 on1    vss {cwire}
C71 on2    vss {cwire}
C72 on3    vss {cwire}
C73 on4    vss {cwire}
C74 foot   vss {cwire}
C75 enb    vss {cwire}
C76 bf_a   vss {cwire}
C77 bf_b   vss {cwire}
C78 b0_a   vss {cwire}
C79 b0_b   vss {cwire}
C80 b1_a   vss {cwire}
C81 b1_b   vss {cwire}
C82 b2_a   vss {cwire}
C83 b2_b   vss {cwire}
C84 b3_a   vss {cwire}
C85 b3_b   vss {cwire}
C86 b4_a   vss {cwire}
C87 b4_b   vss {cwire}
C88 bleed  vss {cwire}
.ends cp
