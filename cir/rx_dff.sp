.subckt rx_dff d clk q vdd vss

* local clock, minimum inverters
* the two extra inverters move the sampling instant later on purpose. this shortens setup, which closes
* the retiming window at ss, and lengthens hold, where the window has hundreds of ps to spare
xc1n ck1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1p ck1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc2n ckd ck1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc2p ckd ck1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xckn clkb ckd vss vss sg13_lv_nmos w=0.3u l=0.13u
xckp clkb ckd vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* master pass gate, open while ckd is low, pmos wider so that a rising d gets in before it closes
xmpn d clkb m1 vss sg13_lv_nmos w=0.4u l=0.13u
xmpp d ckd m1 vdd sg13_lv_pmos w=0.6u l=0.13u

* master inverter
xmin m2 m1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xmip m2 m1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* master keeper, minimum size so that d overrides it
xmkn1 mkn m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmkn2 m1 ckd mkn vss sg13_lv_nmos w=0.15u l=0.13u
xmkp1 mkp m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmkp2 m1 clkb mkp vdd sg13_lv_pmos w=0.15u l=0.13u

* slave pass gate, open while ckd is high, pmos wider for the falling q
xspn m2 ckd s1 vss sg13_lv_nmos w=0.3u l=0.13u
xspp m2 clkb s1 vdd sg13_lv_pmos w=0.6u l=0.13u

* output inverter, sized for the next flop and its route
xqn q s1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xqp q s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* slave keeper, minimum size
xskn1 skn q vss vss sg13_lv_nmos w=0.15u l=0.13u
xskn2 s1 clkb skn vss sg13_lv_nmos w=0.15u l=0.13u
xskp1 skp q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xskp2 s1 ckd skp vdd sg13_lv_pmos w=0.15u l=0.13u

cw_ck1 ck1 vss 0.5f $ wire
cw_ckd ckd vss 1.5f $ wire
cw_clkb clkb vss 1.5f $ wire
cw_m1 m1 vss 0.5f $ wire
cw_m2 m2 vss 1f $ wire
cw_s1 s1 vss 0.5f $ wire
cw_mkn mkn vss 0.2f $ wire
cw_mkp mkp vss 0.2f $ wire
cw_skn skn vss 0.2f $ wire
cw_skp skp vss 0.2f $ wire

.ends rx_dff
