* ============================================================================
* presc.spice    TSPC 2/3/4 prescaler clocked by div2
* ============================================================================
.subckt presc vdd vss ck m1 m0 out

* modulus decode
* The modulus is 2 + m1 + m0. Flop a takes not (a sa + b sb), with
* sa = not (m1 m0) and sb = m1 + m0, and flop b follows a one cycle late.
N1  select_a    m1       vdd         vdd pmos_lvt nfin=1 m=1 ; one gate load on pcount's m1 flop
N2  select_a    m0       vdd         vdd pmos_lvt nfin=1 m=1 ; one gate load on pcount's m0 gate
N3  select_a    m1       select_dn   vss nmos_lvt nfin=2 m=1 ; stacked pair, doubled to match the pull-up
N4  select_dn   m0       vss         vss nmos_lvt nfin=2 m=1 ; stacked pair, doubled to match the pull-up

* flop a, first stage
* The selects sit next to the first-stage node, so that a branch that is
* switched off cannot share charge into it.
N5  a_first     select_a a_dn_a      vss nmos_lvt nfin=2 m=1 ; the a branch must fall within half a div2 period at the fast top
N6  a_dn_a      a_late   vss         vss nmos_lvt nfin=2 m=1 ; same strength as the select above it
N7  a_first     m1       a_dn_b      vss nmos_lvt nfin=2 m=1 ; either bit opens the b branch, each as strong as the a select
N8  a_first     m0       a_dn_b      vss nmos_lvt nfin=2 m=1 ; either bit opens the b branch, each as strong as the a select
N9  a_dn_b      b_late   vss         vss nmos_lvt nfin=2 m=1 ; carries the b branch alone
N10 a_first     ck       a_up_c      vdd pmos_lvt nfin=3 m=1 ; clock device at the top of a pull-up up to four high
N11 a_up_c      b_late   a_up_b      vdd pmos_lvt nfin=3 m=1 ; 3 fins so the four-high pull-up keeps pace with the 2-fin pull-down
N12 a_up_c      m1       a_up_m      vdd pmos_lvt nfin=3 m=1 ; m1 and m0 in series stand for sb low
N13 a_up_m      m0       a_up_b      vdd pmos_lvt nfin=3 m=1 ; m1 and m0 in series stand for sb low
N14 a_up_b      a_late   vdd         vdd pmos_lvt nfin=3 m=1 ; vdd side of the pull-up, shared by both branches
N15 a_up_b      select_a vdd         vdd pmos_lvt nfin=3 m=1 ; vdd side of the pull-up, shared by both branches

* flop a, second and output stages
N16 a_second    ck       vdd         vdd pmos_lvt nfin=2 m=1 ; recharges within the short low half at the fast top
N17 a_second    a_first  a_second_dn vss nmos_lvt nfin=2 m=1 ; evaluate pair, 2 fins each
N18 a_second_dn ck       vss         vss nmos_lvt nfin=2 m=1 ; evaluate pair, 2 fins each
N19 a           a_second vdd         vdd pmos_lvt nfin=2 m=1 ; loaded by the a_b inverter only
N20 a           ck       a_dn        vss nmos_lvt nfin=2 m=1 ; output pair, as strong as the pull-up
N21 a_dn        a_second vss         vss nmos_lvt nfin=2 m=1 ; output pair, as strong as the pull-up

* a fan-out and feedback
N22 a_b         a        vdd         vdd pmos_lvt nfin=2 m=1 ; drives flop b, the feedback inverter and the output driver
N23 a_b         a        vss         vss nmos_lvt nfin=2 m=1 ; drives flop b, the feedback inverter and the output driver
N24 a_late      a_b      vdd         vdd pmos_lvt nfin=2 m=1 ; second inverter delay, so flop a has closed before its new state returns
N25 a_late      a_b      vss         vss nmos_lvt nfin=2 m=1 ; second inverter delay, so flop a has closed before its new state returns

* flop b
N26 b_first     a_b      vss         vss nmos_lvt nfin=2 m=1 ; flop b matches flop a in speed
N27 b_first     ck       b_up        vdd pmos_lvt nfin=2 m=1 ; two-high pull-up needs no more than 2 fins
N28 b_up        a_b      vdd         vdd pmos_lvt nfin=2 m=1 ; two-high pull-up needs no more than 2 fins
N29 b_second    ck       vdd         vdd pmos_lvt nfin=2 m=1 ; recharges within the short low half at the fast top
N30 b_second    b_first  b_second_dn vss nmos_lvt nfin=2 m=1 ; evaluate pair, 2 fins each
N31 b_second_dn ck       vss         vss nmos_lvt nfin=2 m=1 ; evaluate pair, 2 fins each
N32 b           b_second vdd         vdd pmos_lvt nfin=2 m=1 ; loaded by one small inverter
N33 b           ck       b_dn        vss nmos_lvt nfin=2 m=1 ; output pair, as strong as the pull-up
N34 b_dn        b_second vss         vss nmos_lvt nfin=2 m=1 ; output pair, as strong as the pull-up
N35 b_b         b        vdd         vdd pmos_lvt nfin=1 m=1 ; adds delay only, least size
N36 b_b         b        vss         vss nmos_lvt nfin=1 m=1 ; adds delay only, least size
N37 b_late      b_b      vdd         vdd pmos_lvt nfin=2 m=1 ; drives gates in both branches of flop a
N38 b_late      b_b      vss         vss nmos_lvt nfin=2 m=1 ; drives gates in both branches of flop a

* output to pcount
N39 out         a_b      vdd         vdd pmos_lvt nfin=5 m=1 ; clocks three flops in pcount and its pclk inverter, about 30 fins of gate
N40 out         a_b      vss         vss nmos_lvt nfin=4 m=1 ; clocks three flops in pcount and its pclk inverter, about 30 fins of gate

* wire load
C1  select_a    vss {cwire}
C2  select_dn   vss {cwire}
C3  a_first     vss {cwire}
C4  a_dn_a      vss {cwire}
C5  a_dn_b      vss {cwire}
C6  a_up_c      vss {cwire}
C7  a_up_m      vss {cwire}
C8  a_up_b      vss {cwire}
C9  a_second    vss {cwire}
C10 a_second_dn vss {cwire}
C11 a           vss {cwire}
C12 a_dn        vss {cwire}
C13 a_b         vss {cwire}
C14 a_late      vss {cwire}
C15 b_first     vss {cwire}
C16 b_up        vss {cwire}
C17 b_second    vss {cwire}
C18 b_second_dn vss {cwire}
C19 b           vss {cwire}
C20 b_dn        vss {cwire}
C21 b_b         vss {cwire}
C22 b_late      vss {cwire}
.ends presc
