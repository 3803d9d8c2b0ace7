.subckt rx_mux d0 d1 sel force value q vdd vss

* data inverters, sized to drive the pass gates and the output inverter
xd0n d0b d0 vss vss sg13_lv_nmos w=0.8u l=0.13u
xd0p d0b d0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xd1n d1b d1 vss vss sg13_lv_nmos w=0.8u l=0.13u
xd1p d1b d1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* force inverter, minimum because force is static
xfn forceb force vss vss sg13_lv_nmos w=0.15u l=0.13u
xfp forceb force vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* select inverters, value side minimum
xnsn nsel sel vss vss sg13_lv_nmos w=0.6u l=0.13u
xnsp nsel sel vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnvn nvalue value vss vss sg13_lv_nmos w=0.15u l=0.13u
xnvp nvalue value vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* force pass gates
* sel and its inverse are passed rather than gated in logic, so both polarities arrive within one stage of sel
xgsn sel forceb seli vss sg13_lv_nmos w=0.6u l=0.13u
xgsp sel force seli vdd sg13_lv_pmos w=0.6u l=0.13u
xgvn value force seli vss sg13_lv_nmos w=0.15u l=0.13u
xgvp value forceb seli vdd sg13_lv_pmos w=0.15u l=0.13u
xgbn nsel forceb selb vss sg13_lv_nmos w=0.6u l=0.13u
xgbp nsel force selb vdd sg13_lv_pmos w=0.6u l=0.13u
xgwn nvalue force selb vss sg13_lv_nmos w=0.15u l=0.13u
xgwp nvalue forceb selb vdd sg13_lv_pmos w=0.15u l=0.13u

* data pass gates
xt1n d1b seli x vss sg13_lv_nmos w=0.8u l=0.13u
xt1p d1b selb x vdd sg13_lv_pmos w=0.8u l=0.13u
xt0n d0b selb x vss sg13_lv_nmos w=0.8u l=0.13u
xt0p d0b seli x vdd sg13_lv_pmos w=0.8u l=0.13u

* output inverter, sized for the other mux's select, the retiming flop and 5 fF of route
xqn q x vss vss sg13_lv_nmos w=1.2u l=0.13u
xqp q x vdd vdd sg13_lv_pmos w=2.4u l=0.13u

cw_d0b d0b vss 1f $ wire
cw_d1b d1b vss 1f $ wire
cw_forceb forceb vss 1f $ wire
cw_selb selb vss 1f $ wire
cw_seli seli vss 1f $ wire
cw_x x vss 1f $ wire
cw_nsel nsel vss 1f $ wire
cw_nvalue nvalue vss 1f $ wire

.ends rx_mux
