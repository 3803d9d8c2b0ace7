bias start-up on slow and fast supply ramps
.include corner.spice
.include ../cir/rx_bias.sp
.include ../cir/rx_instage.sp
.include ../cir/rx_ctle.sp

* blocks fed: the input stage at 0.6 V in through 50 ohm a side, the ctle behind it, and what
* the four dacs put on ib, one diode and one decoupling cap for all four
* (four idle rx_dac gave start times within 1% of these at tt, in 12 times the cpu time)
.subckt loads ib_instage ib_ctle ib_dac vdd vss
vcm cm vss 0.6
rsp cm inp 50
rsn cm inn 50
xinstage inp inn outp outn ib_instage vdd vss rx_instage
xctle outp outn coutp coutn ctlecm ib_ctle vss vss vss vdd vss rx_ctle
xdacdiode ib_dac ib_dac vss vss sg13_lv_nmos w=0.15u l=0.5u m=12
xdacdecouple ib_dac vss cap_cmim w=20u l=20u
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_ib_instage ib_instage vss 2f
cw_ib_ctle ib_ctle vss 2f
cw_ib_dac ib_dac vss 5f
.ends loads

* supplies ramped from 0 in 10 us and in 100 ns, shared by the reference and its loads
vddslow vddslow 0 pwl(0 0 10u {vdd})
vddfast vddfast 0 pwl(0 0 100n {vdd})

vsenseslow ib_dac_slow dac_slow 0
xslow instage_slow ctle_slow ib_dac_slow vddslow 0 rx_bias
xloadsslow instage_slow ctle_slow dac_slow vddslow 0 loads

vsensefast ib_dac_fast dac_fast 0
xfast instage_fast ctle_fast ib_dac_fast vddfast 0 rx_bias
xloadsfast instage_fast ctle_fast dac_fast vddfast 0 loads

* supply already up, core held in its zero-current state until the transient starts
vddheld vddheld 0 {vdd}
vsenseheld ib_dac_held dac_held 0
xheld instage_held ctle_held ib_dac_held vddheld 0 rx_bias
xloadsheld instage_held ctle_held dac_held vddheld 0 loads
.ic v(xheld.pgate)={vdd} v(xheld.ngate)=0

.control
set num_threads=1
tran 2n 14u
let islow = i(vsenseslow)*1e6
let ifast = i(vsensefast)*1e6
let iheld = i(vsenseheld)*1e6
meas tran i_slow_ua find islow at=14u
meas tran i_fast_ua find ifast at=14u
meas tran i_fast_1us_ua find ifast at=1u
meas tran i_held_ua find iheld at=14u
meas tran t_held_start when iheld=25 rise=1
meas tran t_slow_start when islow=25 rise=1
meas tran t_fast_start when ifast=25 rise=1
.endc

.end
