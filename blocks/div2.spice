* ============================================================================
* div2.spice    TSPC divide-by-2 of the ring output
* ============================================================================
.subckt div2 vdd vss ck q qb

* toggle flop, fed back from its own output
N1  first      state  vss        vss nmos_lvt nfin=2 m=1 ; 2 fins close the toggle loop within half a period at 1.1 times the fast ring top
N2  first      ck     first_up   vdd pmos_lvt nfin=2 m=1 ; clock device, the ring's only load besides buf
N3  first_up   state  vdd        vdd pmos_lvt nfin=2 m=1 ; two-high pull-up, same fins as the pull-down
N4  second     ck     vdd        vdd pmos_lvt nfin=2 m=1 ; recharges within the ring's low half
N5  second     first  second_dn  vss nmos_lvt nfin=2 m=1 ; evaluate pair, 2 fins each
N6  second_dn  ck     vss        vss nmos_lvt nfin=2 m=1 ; evaluate pair, 2 fins each
N7  state      second vdd        vdd pmos_lvt nfin=2 m=1 ; drives the feedback and the qb inverter
N8  state      ck     state_dn   vss nmos_lvt nfin=2 m=1 ; output pair, as strong as the pull-up
N9  state_dn   second vss        vss nmos_lvt nfin=2 m=1 ; output pair, as strong as the pull-up

* output drive
N10 qb         state  vdd        vdd pmos_lvt nfin=3 m=1 ; small, so the dynamic state node sees little load
N11 qb         state  vss        vss nmos_lvt nfin=3 m=1 ; small, so the dynamic state node sees little load
N12 q          qb     vdd        vdd pmos_lvt nfin=8 m=1 ; sharp edges into the prescaler's two flops and the retiming flop
N13 q          qb     vss        vss nmos_lvt nfin=8 m=1 ; sharp edges into the prescaler's two flops and the retiming flop

* wire load
C1 first     vss {cwire}
C2 first_up  vss {cwire}
C3 second    vss {cwire}
C4 second_dn vss {cwire}
C5 state     vss {cwire}
C6 state_dn  vss {cwire}
.ends div2
