.subckt rx_bias ib_instage ib_ctle ib_dac vdd vss

* pmos mirror
* 1 um length for output resistance, wide for a small overdrive, so an output pin at 0.8 V
* still leaves the mirror saturated at 1.14 V
xmirror1 ngate pgate vdd vdd sg13_lv_pmos w=8u l=1u m=2
xmirror2 pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u m=2
cw_pgate pgate vss 4f $ wire

* beta multiplier, 12.5 uA a branch
* the diode sits in the branch whose pmos is not a diode, so no two gate-source drops stack
xdiode ngate ngate vss vss sg13_lv_nmos w=5u l=1u m=2
xwide pgate ngate source vss sg13_lv_nmos w=5u l=1u m=8
* 6 kohm sets 50 uA out at tt
xdegen source vss vss rppd w=1u l=23u
cw_ngate ngate vss 3f $ wire
cw_source source vss 2f $ wire

* outputs, four times the branch current
xout1 ib_instage pgate vdd vdd sg13_lv_pmos w=8u l=1u m=8
xout2 ib_ctle pgate vdd vdd sg13_lv_pmos w=8u l=1u m=8
xout3 ib_dac pgate vdd vdd sg13_lv_pmos w=8u l=1u m=8

* start-up
* while ngate is low the weak pull-up holds kick high and xkick pulls pgate down;
* once the core runs, xsense clamps kick near vss and the pull-up costs under 1 uA
xpullup kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u
xsense kick ngate vss vss sg13_lv_nmos w=2u l=0.5u
xkick pgate kick vss vss sg13_lv_nmos w=1u l=0.5u
cw_kick kick vss 2f $ wire

.ends rx_bias
