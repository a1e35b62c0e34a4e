* ============================================================================
* pcount.spice    four-cycle counter, modulus select and fb retiming
* ============================================================================
.subckt pcount vdd vss ck ckr rst k2 k1 k0 m1 m0 pclk fb

* pclk for the band-search counter
N1  pclk      ck        vdd       vdd pmos_lvt nfin=3 m=1 ; the logic's band-search counter and its wire
N2  pclk      ck        vss       vss nmos_lvt nfin=2 m=1 ; the logic's band-search counter and its wire

* cycle counter
* Johnson count c1 c0 runs 11, 10, 00, 01 for cycles 0 to 3 of a period.
* rst holds c1 low, which parks the count in cycle 3 with both modulus bits
* low, and the first period starts on the first ck edge after rst falls.
N3  c0_first  c1        vss       vss nmos_lvt nfin=2 m=1 ; c0 starts the m0 and fb paths, so 2 fins
N4  c0_first  ck        c0_up     vdd pmos_lvt nfin=2 m=1 ; clock device of a two-high pull-up
N5  c0_up     c1        vdd       vdd pmos_lvt nfin=2 m=1 ; two-high pull-up, same fins as the pull-down
N6  c0_second ck        vdd       vdd pmos_lvt nfin=2 m=1 ; recharges within the prescaler's shortest low half
N7  c0_second c0_first  c0_mid    vss nmos_lvt nfin=2 m=1 ; c0 evaluate pair, sized with the c0 output stage
N8  c0_mid    ck        vss       vss nmos_lvt nfin=2 m=1 ; c0 evaluate pair, sized with the c0 output stage
N9  c0        c0_second vdd       vdd pmos_lvt nfin=2 m=1 ; four gates and the c0_b inverter
N10 c0        ck        c0_dn     vss nmos_lvt nfin=2 m=1 ; c0 output pair, as strong as its pull-up
N11 c0_dn     c0_second vss       vss nmos_lvt nfin=2 m=1 ; c0 output pair, as strong as its pull-up
N12 c1_first  c0_b      vss       vss nmos_lvt nfin=2 m=1 ; same speed as c0
N13 c1_first  rst       vss       vss nmos_lvt nfin=1 m=1 ; reset has a whole cycle to act
N14 c1_first  ck        c1_up     vdd pmos_lvt nfin=3 m=1 ; clock device of a three-high pull-up, so 3 fins
N15 c1_up     rst       c1_up2    vdd pmos_lvt nfin=3 m=1 ; slow input placed next to the clock device
N16 c1_up2    c0_b      vdd       vdd pmos_lvt nfin=3 m=1 ; vdd end of the three-high pull-up
N17 c1_second ck        vdd       vdd pmos_lvt nfin=2 m=1 ; recharges within the prescaler's shortest low half
N18 c1_second c1_first  c1_mid    vss nmos_lvt nfin=2 m=1 ; c1 evaluate pair, as in c0
N19 c1_mid    ck        vss       vss nmos_lvt nfin=2 m=1 ; c1 evaluate pair, as in c0
N20 c1        c1_second vdd       vdd pmos_lvt nfin=2 m=1 ; drives c0, both enables and the c1_b inverter
N21 c1        ck        c1_dn     vss nmos_lvt nfin=2 m=1 ; c1 output pair, as strong as its pull-up
N22 c1_dn     c1_second vss       vss nmos_lvt nfin=2 m=1 ; c1 output pair, as strong as its pull-up
N23 c0_b      c0        vdd       vdd pmos_lvt nfin=2 m=1 ; feeds the m0 gate, which must settle within one div2 period
N24 c0_b      c0        vss       vss nmos_lvt nfin=2 m=1 ; feeds the m0 gate, which must settle within one div2 period
N25 c1_b      c1        vdd       vdd pmos_lvt nfin=2 m=1 ; feeds the m0 gate and the fb flop
N26 c1_b      c1        vss       vss nmos_lvt nfin=2 m=1 ; feeds the m0 gate and the fb flop

* latch enables: capture in cycle 1 or reset, transfer in cycle 3
N27 capture_b c1        capture_dn vss nmos_lvt nfin=1 m=1 ; the capture window opens a cycle after its data settles
N28 capture_dn c0_b     vss       vss nmos_lvt nfin=1 m=1 ; the capture window opens a cycle after its data settles
N29 capture_b rst       vss       vss nmos_lvt nfin=1 m=1 ; reset keeps the capture window open
N30 capture_b rst       capture_up vdd pmos_lvt nfin=1 m=1 ; series with the decode pair, one fin each is enough
N31 capture_up c1       vdd       vdd pmos_lvt nfin=1 m=1 ; parallel pull-up pair of the cycle 1 decode
N32 capture_up c0_b     vdd       vdd pmos_lvt nfin=1 m=1 ; parallel pull-up pair of the cycle 1 decode
N33 capture   capture_b vdd       vdd pmos_lvt nfin=1 m=1 ; drives three pass gates
N34 capture   capture_b vss       vss nmos_lvt nfin=1 m=1 ; drives three pass gates
N35 transfer  c1        vss       vss nmos_lvt nfin=1 m=1 ; cycle 3 decode, not timing critical
N36 transfer  c0_b      vss       vss nmos_lvt nfin=1 m=1 ; cycle 3 decode, not timing critical
N37 transfer  c1        transfer_up vdd pmos_lvt nfin=1 m=1 ; cycle 3 decode, series pull-up
N38 transfer_up c0_b    vdd       vdd pmos_lvt nfin=1 m=1 ; cycle 3 decode, series pull-up
N39 transfer_b transfer vdd       vdd pmos_lvt nfin=1 m=1 ; drives three clocked inverters
N40 transfer_b transfer vss       vss nmos_lvt nfin=1 m=1 ; drives three clocked inverters

* k capture in mid-period, moved to the applied word in the last cycle
* The captured nodes are read only by gates, and the applied nodes hold
* k inverted for three cycles. Both are dynamic between their windows.
N41 held2     capture   k2        vss nmos_lvt nfin=1 m=1 ; k2 capture, follows k for a whole cycle, least size
N42 held2     capture_b k2        vdd pmos_lvt nfin=1 m=1 ; k2 capture, follows k for a whole cycle, least size
N43 held1     capture   k1        vss nmos_lvt nfin=1 m=1 ; k1 capture, as k2
N44 held1     capture_b k1        vdd pmos_lvt nfin=1 m=1 ; k1 capture, as k2
N45 held0     capture   k0        vss nmos_lvt nfin=1 m=1 ; k0 capture, as k2
N46 held0     capture_b k0        vdd pmos_lvt nfin=1 m=1 ; k0 capture, as k2
N47 word2_up  held2     vdd       vdd pmos_lvt nfin=1 m=1 ; k2 transfer, charges two gates within cycle 3
N48 word2_b   transfer_b word2_up vdd pmos_lvt nfin=1 m=1 ; enable at the output, so the captured node is not disturbed
N49 word2_b   transfer  word2_dn  vss nmos_lvt nfin=1 m=1 ; enable at the output, so the captured node is not disturbed
N50 word2_dn  held2     vss       vss nmos_lvt nfin=1 m=1 ; k2 transfer, charges two gates within cycle 3
N51 word1_up  held1     vdd       vdd pmos_lvt nfin=1 m=1 ; k1 transfer, charges four gates within cycle 3
N52 word1_b   transfer_b word1_up vdd pmos_lvt nfin=1 m=1 ; enable at the output, as for k2
N53 word1_b   transfer  word1_dn  vss nmos_lvt nfin=1 m=1 ; enable at the output, as for k2
N54 word1_dn  held1     vss       vss nmos_lvt nfin=1 m=1 ; k1 transfer, charges four gates within cycle 3
N55 word0_up  held0     vdd       vdd pmos_lvt nfin=1 m=1 ; k0 transfer, charges four gates within cycle 3
N56 word0_b   transfer_b word0_up vdd pmos_lvt nfin=1 m=1 ; enable at the output, as for k2
N57 word0_b   transfer  word0_dn  vss nmos_lvt nfin=1 m=1 ; enable at the output, as for k2
N58 word0_dn  held0     vss       vss nmos_lvt nfin=1 m=1 ; k0 transfer, charges four gates within cycle 3

* m1 register, k2 of the period on every cycle, low in reset
N59 m1_first  word2_b   vss       vss nmos_lvt nfin=2 m=1 ; word2_b has all of cycle 3 to arrive
N60 m1_first  rst       vss       vss nmos_lvt nfin=1 m=1 ; reset input, least size
N61 m1_first  ck        m1_up     vdd pmos_lvt nfin=3 m=1 ; clock device of a three-high pull-up, so 3 fins
N62 m1_up     rst       m1_up2    vdd pmos_lvt nfin=3 m=1 ; slow input placed next to the clock device
N63 m1_up2    word2_b   vdd       vdd pmos_lvt nfin=3 m=1 ; vdd end of the three-high pull-up
N64 m1_second ck        vdd       vdd pmos_lvt nfin=2 m=1 ; recharges within the prescaler's shortest low half
N65 m1_second m1_first  m1_mid    vss nmos_lvt nfin=2 m=1 ; m1 evaluate pair, 2 fins suffice for a 3-fin output stage
N66 m1_mid    ck        vss       vss nmos_lvt nfin=2 m=1 ; m1 evaluate pair, 2 fins suffice for a 3-fin output stage
N67 m1        m1_second vdd       vdd pmos_lvt nfin=3 m=1 ; m1 reaches the prescaler's select within one div2 period of the clock
N68 m1        ck        m1_dn     vss nmos_lvt nfin=3 m=1 ; 3 fins, as the pull-up, for the same reason
N69 m1_dn     m1_second vss       vss nmos_lvt nfin=3 m=1 ; 3 fins, as the pull-up, for the same reason

* m0 gate, the thermometer of k1 k0 over cycles 0 to 2, low in cycle 3
N70 m0        c0        m0_dn_a   vss nmos_lvt nfin=2 m=1 ; cycle 0 and 3 branch, m0 must reach the prescaler within one div2 period
N71 m0_dn_a   c1_b      vss       vss nmos_lvt nfin=2 m=1 ; holds m0 low through cycle 3 while the applied word changes
N72 m0_dn_a   word1_b   m0_dn_b   vss nmos_lvt nfin=2 m=1 ; k1 and k0 both low clear m0 in cycle 0
N73 m0_dn_b   word0_b   vss       vss nmos_lvt nfin=2 m=1 ; k1 and k0 both low clear m0 in cycle 0
N74 m0        c0_b      m0_dn_c   vss nmos_lvt nfin=2 m=1 ; cycle 1 and 2 branch, as strong as the cycle 0 branch
N75 m0_dn_c   word1_b   vss       vss nmos_lvt nfin=2 m=1 ; k1 low clears m0 in cycles 1 and 2
N76 m0_dn_c   c1_b      m0_dn_d   vss nmos_lvt nfin=2 m=1 ; in cycle 2 k0 low clears m0 as well
N77 m0_dn_d   word0_b   vss       vss nmos_lvt nfin=2 m=1 ; in cycle 2 k0 low clears m0 as well
N78 m0_up_a   c0        vdd       vdd pmos_lvt nfin=3 m=1 ; vdd side of the cycle 1 and 2 pull-up, 3 fins for a stack up to four high
N79 m0_up_c   c1_b      vdd       vdd pmos_lvt nfin=3 m=1 ; vdd side of the cycle 0 pull-up, 3 fins for a stack up to four high
N80 m0_up_a   word1_b   m0_up_c   vdd pmos_lvt nfin=3 m=1 ; cycle 0 pull-up, set by k1
N81 m0_up_a   word0_b   m0_up_c   vdd pmos_lvt nfin=3 m=1 ; cycle 0 pull-up, set by k0
N82 m0        c0_b      m0_up_a   vdd pmos_lvt nfin=3 m=1 ; output side of the cycle 0 pull-up, on the rising m0 path
N83 m0        word1_b   m0_up_d   vdd pmos_lvt nfin=3 m=1 ; output side of the cycle 1 and 2 pull-up, set by k1
N84 m0_up_d   c1_b      m0_up_a   vdd pmos_lvt nfin=3 m=1 ; cycle 1 pull-up around k0
N85 m0_up_d   word0_b   m0_up_a   vdd pmos_lvt nfin=3 m=1 ; cycle 2 pull-up, set by k0

* first-period mask
* armed is pulled up in every cycle 1 and held between, so the release
* itself gives no fb edge; rst pulls it down.
N86 armed     rst       vss       vss nmos_lvt nfin=2 m=1 ; wins against the pull-up if reset comes in cycle 1
N87 armed     c0        armed_up  vdd pmos_lvt nfin=1 m=1 ; a whole cycle to charge the node
N88 armed_up  c1_b      vdd       vdd pmos_lvt nfin=1 m=1 ; a whole cycle to charge the node
N89 armed_b   armed     vdd       vdd pmos_lvt nfin=1 m=1 ; static copy for the fb flop
N90 armed_b   armed     vss       vss nmos_lvt nfin=1 m=1 ; static copy for the fb flop

* fb retiming on div2 q, high in cycle 0
N91 fb_first  armed_b   vss       vss nmos_lvt nfin=2 m=1 ; fb data has most of a div2 period to settle
N92 fb_first  c1_b      vss       vss nmos_lvt nfin=2 m=1 ; fb data has most of a div2 period to settle
N93 fb_first  c0_b      vss       vss nmos_lvt nfin=2 m=1 ; fb data has most of a div2 period to settle
N94 fb_first  ckr       fb_up     vdd pmos_lvt nfin=3 m=1 ; clock device of a four-high pull-up, so 3 fins
N95 fb_up     armed_b   fb_up2    vdd pmos_lvt nfin=3 m=1 ; armed in the four-high pull-up, so 3 fins
N96 fb_up2    c1_b      fb_up3    vdd pmos_lvt nfin=3 m=1 ; cycle 0 decode in the four-high pull-up, so 3 fins
N97 fb_up3    c0_b      vdd       vdd pmos_lvt nfin=3 m=1 ; cycle 0 decode at the vdd end, 3 fins
N98 fb_second ckr       vdd       vdd pmos_lvt nfin=2 m=1 ; recharges within the short low half of div2 q at the fast top
N99 fb_second fb_first  fb_mid    vss nmos_lvt nfin=2 m=1 ; fb evaluate pair, 2 fins
N100 fb_mid   ckr       vss       vss nmos_lvt nfin=2 m=1 ; fb evaluate pair, 2 fins
N101 period   fb_second vdd       vdd pmos_lvt nfin=2 m=1 ; high only in cycle 0, so its dips on ckr edges fall while fb is high
N102 period   ckr       period_dn vss nmos_lvt nfin=2 m=1 ; fb flop output pair, as strong as its pull-up
N103 period_dn fb_second vss      vss nmos_lvt nfin=2 m=1 ; fb flop output pair, as strong as its pull-up
N104 period_b period    vdd       vdd pmos_lvt nfin=2 m=1 ; squares the dips of the flop output
N105 period_b period    vss       vss nmos_lvt nfin=2 m=1 ; squares the dips of the flop output
N106 fb       period_b  vdd       vdd pmos_lvt nfin=6 m=1 ; about 10 ps edges into the PFD, the logic and 2 fF of wire
N107 fb       period_b  vss       vss nmos_lvt nfin=6 m=1 ; about 10 ps edges into the PFD, the logic and 2 fF of wire

* wire load
C1  c0_first   vss {cwire}
C2  c0_up      vss {cwire}
C3  c0_second  vss {cwire}
C4  c0_mid     vss {cwire}
C5  c0         vss {cwire}
C6  c0_dn      vss {cwire}
C7  c1_first   vss {cwire}
C8  c1_up      vss {cwire}
C9  c1_up2     vss {cwire}
C10 c1_second  vss {cwire}
C11 c1_mid     vss {cwire}
C12 c1         vss {cwire}
C13 c1_dn      vss {cwire}
C14 c0_b       vss {cwire}
C15 c1_b       vss {cwire}
C16 capture_b  vss {cwire}
C17 capture_dn vss {cwire}
C18 capture_up vss {cwire}
C19 capture    vss {cwire}
C20 transfer   vss {cwire}
C21 transfer_up vss {cwire}
C22 transfer_b vss {cwire}
C23 held2      vss {cwire}
C24 held1      vss {cwire}
C25 held0      vss {cwire}
C26 word2_up   vss {cwire}
C27 word2_b    vss {cwire}
C28 word2_dn   vss {cwire}
C29 word1_up   vss {cwire}
C30 word1_b    vss {cwire}
C31 word1_dn   vss {cwire}
C32 word0_up   vss {cwire}
C33 word0_b    vss {cwire}
C34 word0_dn   vss {cwire}
C35 m1_first   vss {cwire}
C36 m1_up      vss {cwire}
C37 m1_up2     vss {cwire}
C38 m1_second  vss {cwire}
C39 m1_mid     vss {cwire}
C40 m1_dn      vss {cwire}
C41 m0_dn_a    vss {cwire}
C42 m0_dn_b    vss {cwire}
C43 m0_dn_c    vss {cwire}
C44 m0_dn_d    vss {cwire}
C45 m0_up_a    vss {cwire}
C46 m0_up_c    vss {cwire}
C47 m0_up_d    vss {cwire}
C48 armed      vss {cwire}
C49 armed_up   vss {cwire}
C50 armed_b    vss {cwire}
C51 fb_first   vss {cwire}
C52 fb_up      vss {cwire}
C53 fb_up2     vss {cwire}
C54 fb_up3     vss {cwire}
C55 fb_second  vss {cwire}
C56 fb_mid     vss {cwire}
C57 period     vss {cwire}
C58 period_dn  vss {cwire}
C59 period_b   vss {cwire}
.ends pcount
