input stage large-signal transfer and 1 db compression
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
vcm cmi 0 {cm}
vdiff vd 0 0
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
echo "cm_v  small_signal_gain  compression_at_250mv_db  out_at_250mv_v  out_at_350mv_v"
let compression_max_db = -1e3
foreach c 0.2 0.4 0.6 0.8 1.0
  alterparam cm = $c
  reset
  dc vdiff -0.4 0.4 2m
  let vout = v(outp)-v(outn)
  let slope = deriv(vout)
  meas dc g0 find slope at=0
  meas dc vp find vout at=0.25
  meas dc vm find vout at=-0.25
  meas dc v350 find vout at=0.35
  * large-signal gain across +-250 mv against the small-signal gain
  let drop = 20*log10(g0*0.5/(vp-vm))
  echo "$c $&g0 $&drop $&vp $&v350"
  if drop > compression_max_db
    let compression_max_db = drop
  end
end
print compression_max_db
.endc
.end
