input stage common-mode loop, input common mode steps
.include corner.spice
.include ../cir/rx_instage.sp
.include ../cir/rx_bias.sp
.include ../cir/rx_ctle.sp

vsup vdd 0 {vdd}
* bias from rx_bias on a supply of its own, so that its current stays out of the figure
vbias vbias 0 {vdd}
xbias ib ibc ibdac vbias 0 rx_bias
* ib_dac into one diode standing in for the four dacs, because its load does not reach the stage
* (with four idle rx_dac, instage_ac.sp gave the same figures to every digit at tt in 17 times the cpu time)
xdacload ibdac ibdac 0 0 sg13_lv_nmos w=1u l=1u m=4
cw_ib ib 0 2f
cw_ibc ibc 0 2f
cw_ibdac ibdac 0 5f

* input common mode 0.2 v to 1.0 v and back, 1 ns edges, differential input at zero
vcm cmi 0 pwl(0 0.2 20n 0.2 21n 1.0 60n 1.0 61n 0.2 100n 0.2)
rsp cmi inp 50
rsn cmi inn 50
xdut inp inn outp outn ib vdd 0 rx_instage

vld vld 0 {vdd}
xctle outp outn coutp coutn ccm ibc 0 0 0 vld 0 rx_ctle
cwp outp 0 10f
cwn outn 0 10f

.control
set num_threads=1
option noinit
tran 10p 100n
let ocm = (v(outp)+v(outn))/2
meas tran before find ocm at=19n
meas tran highmax max ocm from=20n to=60n
meas tran highmin min ocm from=20n to=60n
meas tran high find ocm at=59n
meas tran lowmax max ocm from=60n to=100n
meas tran lowmin min ocm from=60n to=100n
meas tran low find ocm at=99n
* last swing of the output common mode before each step, to catch a ringing loop
meas tran ringhigh pp ocm from=50n to=59n
meas tran ringlow pp ocm from=90n to=99n

* settling to 10 mv, counted from the start of each step
let hup = high+0.01
let hdn = high-0.01
let lup = low+0.01
let ldn = low-0.01
meas tran tu1 when ocm=hup cross=last from=20n to=59n
meas tran tu2 when ocm=hdn cross=last from=20n to=59n
meas tran td1 when ocm=lup cross=last from=60n to=99n
meas tran td2 when ocm=ldn cross=last from=60n to=99n
let settleup = (max(tu1,tu2)-20n)*1e9
let settledown = (max(td1,td2)-60n)*1e9
echo "out_cm_v before $&before after_up $&high after_down $&low"
echo "excursion_v up $&highmin to $&highmax down $&lowmin to $&lowmax"
echo "settle_10mv_ns up $&settleup down $&settledown ripple_last_9ns_v $&ringhigh $&ringlow"
.endc
.end
