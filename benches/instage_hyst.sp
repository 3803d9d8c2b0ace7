input stage hysteresis, slow differential triangle up and down
.include corner.spice
.include ../cir/rx_instage.sp
.include ../cir/rx_bias.sp
.include ../cir/rx_ctle.sp

.param cm=0.6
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

* +-100 mv triangle over 400 ns, each slope slow against the stage
vcm cmi 0 {cm}
vdiff vd 0 pwl(0 0 100n -0.1 300n 0.1 500n -0.1)
esp sp cmi vd 0 0.5
esn sn cmi vd 0 -0.5
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn ib vdd 0 rx_instage

vld vld 0 {vdd}
xctle outp outn coutp coutn ccm ibc 0 0 0 vld 0 rx_ctle
cwp outp 0 10f
cwn outn 0 10f

.control
set num_threads=1
option noinit
echo "cm_v  switch_up_mv  switch_down_mv  hysteresis_mv  gain_up  gain_down"
foreach c 0.2 0.6 1.0
  alterparam cm = $c
  reset
  tran 0.2n 500n
  let vout = v(outp)-v(outn)
  let vin = v(vd)
  * input at the output zero crossing, rising then falling
  meas tran tup when vout=0 rise=1 from=100n
  meas tran tdn when vout=0 fall=1 from=300n
  meas tran vup find vin at=tup
  meas tran vdn find vin at=tdn
  let hyst = (vup-vdn)*1e3
  let vup = vup*1e3
  let vdn = vdn*1e3
  meas tran oup find vout at=250n
  meas tran odn find vout at=450n
  let gup = oup/0.05
  let gdn = odn/(-0.05)
  echo "$c $&vup $&vdn $&hyst $&gup $&gdn"
end
.endc
.end
