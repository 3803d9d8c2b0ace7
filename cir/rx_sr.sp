.subckt rx_sr s r q vdd vss

* set inverter, wide enough to turn on the pull-up in one stage
xsbn sb s vss vss sg13_lv_nmos w=0.8u l=0.13u
xsbp sb s vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* output drivers, sized for the mux input and its route
* s pulls q up through sb, r pulls it down directly
xdrp q sb vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdrn q r vss vss sg13_lv_nmos w=1u l=0.13u

* hold loop
* each half is cut off by the input that overrides it, so nothing fights the drivers
* and q stays a strong static output while the slicer resets
xqkn qk q vss vss sg13_lv_nmos w=0.15u l=0.13u
xqkp qk q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkp1 kp qk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xkp2 q r kp vdd sg13_lv_pmos w=0.6u l=0.13u
xkn1 kn qk vss vss sg13_lv_nmos w=0.3u l=0.13u
xkn2 q sb kn vss sg13_lv_nmos w=0.3u l=0.13u

cw_sb sb vss 1f $ wire
cw_qk qk vss 0.5f $ wire
cw_kp kp vss 0.2f $ wire
cw_kn kn vss 0.2f $ wire

.ends rx_sr
