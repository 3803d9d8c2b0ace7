input stage dc gain from the pads into rx_ctle, biased by rx_bias
.include ../cir/rx_bias.sp
.include ../cir/rx_ctle.sp

.param cm=0.6
vsup vdd 0 {vdd}

* bias from rx_bias on a supply of its own
vbias vbias 0 {vdd}
xbias ib ibc ibdac vbias 0 rx_bias
* one diode stands in for the four dacs on ib_dac, whose load does not reach the stage
xdacload ibdac ibdac 0 0 sg13_lv_nmos w=1u l=1u m=4
cw_ib ib 0 2f
cw_ibc ibc 0 2f
cw_ibdac ibdac 0 5f

* sender at the pads, 50 ohm a side
vsp sp 0 {cm} ac 0.5
vsn sn 0 {cm} ac -0.5
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn ib vdd 0 rx_instage

* rx_ctle as the load, on its own supply
vld vld 0 {vdd}
xctle outp outn coutp coutn ccm ibc 0 0 0 vld 0 rx_ctle
cwp outp 0 10f
cwn outn 0 10f

.control
set num_threads=1
* small-signal gain at 1 khz, differential from the source terminals
ac lin 1 1k 1k
let gain_db = db(v(outp)-v(outn))
print gain_db
.endc
.end
