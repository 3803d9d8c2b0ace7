.subckt rx_clkbuf ck0 ck180 cks0 cks180 ckd0 ckd180 vdd vss

* two inversions per slicer path and four per digital path keep each output in phase with its input

* phase 0 input stage, fan-out of about 3
xin0n ck0_n ck0 vss vss sg13_lv_nmos w=7u l=0.13u ng=7
xin0p ck0_n ck0 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
cw_ck0_n ck0_n vss 3f $ wire

* phase 0 slicer clock
* drives 96 um of clock gates in two slicers and two dacs; the pmos is only 1.6 times the nmos
* because that mostly nmos load slows the falling edge, which keeps the duty cycle near 50%
xs0n cks0 ck0_n vss vss sg13_lv_nmos w=16u l=0.13u ng=16
xs0p cks0 ck0_n vdd vdd sg13_lv_pmos w=26u l=0.13u ng=13

* phase 0 digital clock delay
* a decision at 2 mv reaches the mux output up to 610 ps after its slicer edge at ss and 0 c, so
* the retiming edge is moved later. this pair adds about 115 ps at tt, 160 ps at ss and 85 ps at
* ff, which the hold side at ff can spare
* first stage small, so that ck0_n stays light and the second stage sees a fan-out of about 4;
* its pmos is 1.7 times the nmos, which centres the duty cycle of ckd0
xa0n ck0_delay ck0_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xa0p ck0_delay ck0_n vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_ck0_delay ck0_delay vss 1f $ wire
* second stage, a fan-out of about 3 into the output inverter
xb0n ck0_delay_n ck0_delay vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xb0p ck0_delay_n ck0_delay vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
cw_ck0_delay_n ck0_delay_n vss 2f $ wire

* phase 0 digital clock, 60 fF
xd0n ckd0 ck0_delay_n vss vss sg13_lv_nmos w=6u l=0.13u ng=6
xd0p ckd0 ck0_delay_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* phase 180 input stage
xin180n ck180_n ck180 vss vss sg13_lv_nmos w=7u l=0.13u ng=7
xin180p ck180_n ck180 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
cw_ck180_n ck180_n vss 3f $ wire

* phase 180 slicer clock
xs180n cks180 ck180_n vss vss sg13_lv_nmos w=16u l=0.13u ng=16
xs180p cks180 ck180_n vdd vdd sg13_lv_pmos w=26u l=0.13u ng=13

* phase 180 digital clock delay
xa180n ck180_delay ck180_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xa180p ck180_delay ck180_n vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_ck180_delay ck180_delay vss 1f $ wire
xb180n ck180_delay_n ck180_delay vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
xb180p ck180_delay_n ck180_delay vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
cw_ck180_delay_n ck180_delay_n vss 2f $ wire

* phase 180 digital clock
xd180n ckd180 ck180_delay_n vss vss sg13_lv_nmos w=6u l=0.13u ng=6
xd180p ckd180 ck180_delay_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

.ends rx_clkbuf
