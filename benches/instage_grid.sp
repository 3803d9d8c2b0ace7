input stage least gain over the input common-mode grid
.include corner.spice
.include ../cir/rx_instage.sp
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

* test current for the output resistance, off in the gain run
itest outp outn dc 0 ac 0

.control
set num_threads=1
echo "cm_v  gain_db  latch_loop_gain  latch_tail_margin_v  out_cm_v"
set gain_min = 1e3
set gain_min_at = 0
set gain_max = -1e3
set gain_max_at = 0
set loop_max = 0
set margin_min = 1e3
let c = 0.2
while c < 1.0125
  alterparam cm = $&c
  reset
  op
  let gmx = @n.xdut.xmx1.nsg13_lv_nmos[gm]
  let margin = @n.xdut.xmxt.nsg13_lv_nmos[vds]-@n.xdut.xmxt.nsg13_lv_nmos[vdss]
  let ocm = (v(outp)+v(outn))/2
  set gmx = $&gmx
  set margin = $&margin
  set ocm = $&ocm

  * gain at 1 khz from the source terminals
  ac lin 1 1k 1k
  let gain = db(v(outp)-v(outn))
  set gain = $&gain

  * latch loop gain gm*r0, with r0 the half-circuit output resistance once the latch's
  * negative conductance is taken out of the resistance measured with it
  alter @vsp[acmag] = 0
  alter @vsn[acmag] = 0
  alter @itest[acmag] = 1
  ac lin 1 1k 1k
  let rhalf = abs(v(outp)-v(outn))/2
  let loop = $gmx*rhalf/(1+$gmx*rhalf)
  set loop = $&loop
  echo "$&c $gain $loop $margin $ocm"

  * extremes over the grid
  if $gain < $gain_min
    set gain_min = $gain
    set gain_min_at = $&c
  end
  if $gain > $gain_max
    set gain_max = $gain
    set gain_max_at = $&c
  end
  if $loop > $loop_max
    set loop_max = $loop
  end
  if $margin < $margin_min
    set margin_min = $margin
  end
  let c = c + 0.025
end
echo "gain_min_db = $gain_min"
echo "gain_min_cm_v = $gain_min_at"
echo "gain_max_db = $gain_max"
echo "gain_max_cm_v = $gain_max_at"
echo "latch_loop_gain_max = $loop_max"
echo "latch_tail_margin_min_v = $margin_min"
.endc
.end
