bias start-up on slow and fast supply ramps
.include corner.spice
.include ../cir/rx_bias.sp

* supplies ramped from 0 in 10 us and in 100 ns
vddslow vddslow 0 pwl(0 0 10u {vdd})
vddfast vddfast 0 pwl(0 0 100n {vdd})

vsenseslow ib_dac_slow dac_slow 0
xslow instage_slow ctle_slow ib_dac_slow vddslow 0 rx_bias
xloadslow1 instage_slow instage_slow 0 0 sg13_lv_nmos w=4u l=0.5u
xloadslow2 ctle_slow ctle_slow 0 0 sg13_lv_nmos w=4u l=0.5u
xloadslow3 dac_slow dac_slow 0 0 sg13_lv_nmos w=4u l=0.5u

vsensefast ib_dac_fast dac_fast 0
xfast instage_fast ctle_fast ib_dac_fast vddfast 0 rx_bias
xloadfast1 instage_fast instage_fast 0 0 sg13_lv_nmos w=4u l=0.5u
xloadfast2 ctle_fast ctle_fast 0 0 sg13_lv_nmos w=4u l=0.5u
xloadfast3 dac_fast dac_fast 0 0 sg13_lv_nmos w=4u l=0.5u

* supply already up, core held in its zero-current state until the transient starts
vddheld vddheld 0 {vdd}
vsenseheld ib_dac_held dac_held 0
xheld instage_held ctle_held ib_dac_held vddheld 0 rx_bias
xloadheld1 instage_held instage_held 0 0 sg13_lv_nmos w=4u l=0.5u
xloadheld2 ctle_held ctle_held 0 0 sg13_lv_nmos w=4u l=0.5u
xloadheld3 dac_held dac_held 0 0 sg13_lv_nmos w=4u l=0.5u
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
