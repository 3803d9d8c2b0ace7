.subckt rx_term inp inn cal_short vdd vss

* termination arms
* 10 um wide, so the fixed contact heads (3.5 ohm each) are a seventh of the arm and the sheet spread shrinks
* the length comes from a dc sweep of the kit model and centres 99.7 ohm at tt
xarmp inp ctap vss rppd w=10u l=1.65u
xarmn inn ctap vss rppd w=10u l=1.65u

* centre tap, ac ground only, so the sender keeps its dc common mode
xcentre ctap vss cap_cmim w=40u l=40u

* short switch
* near 0.6 V common mode at ss and 0 C both halves are in weak inversion, so the width is set
* there for 37 ohm; 0.25 um beats minimum length because its lower threshold outweighs the longer channel
xshortn inp gate_n inn vss sg13_lv_nmos w=220u l=0.25u ng=22
xshortp inp gate_p inn vdd sg13_lv_pmos w=440u l=0.25u ng=44

* switch drive
* a second stage keeps the 0.9 pF of switch gates off the cal_short pin
xinvn gate_p cal_short vss vss sg13_lv_nmos w=1u l=0.13u
xinvp gate_p cal_short vdd vdd sg13_lv_pmos w=2u l=0.13u
xbufn gate_n gate_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xbufp gate_n gate_p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

.ends rx_term
