input stage transconductance against input common mode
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
vsp sp 0 {cm} ac 0.5
vsn sn 0 {cm} ac -0.5
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn ib vdd 0 rx_instage

* outputs held at the output common mode, so the loads carry no signal
vop outp ocm 0
von outn ocm 0
vocm ocm 0 {0.63*vdd}

* ctle on the held outputs, as the load of ib_ctle
vld vld 0 {vdd}
xctle outp outn coutp coutn ccm ibc 0 0 0 vld 0 rx_ctle

.control
set num_threads=1
echo "cm_v  gm_ms  nmos_pair_ua  pmos_pair_ua  supply_ma"
let gm_max = 0
let gm_min = 1e3
foreach c 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0
  alterparam cm = $c
  reset
  op
  let isup = -i(vsup)*1e3
  set isup = $&isup
  let idn = 2e6*@n.xdut.xmn1.nsg13_lv_nmos[ids]
  let idp = 2e6*@n.xdut.xmp1.nsg13_lv_pmos[ids]
  set idn = $&idn
  set idp = $&idp
  ac lin 1 1meg 1meg
  let gm = real(i(vop)-i(von))*1e3
  echo "$c $&gm $idn $idp $isup"
  if gm > gm_max
    let gm_max = gm
  end
  if gm < gm_min
    let gm_min = gm
  end
end
let gm_ratio = gm_max/gm_min
print gm_max
print gm_min
print gm_ratio
.endc
.end
