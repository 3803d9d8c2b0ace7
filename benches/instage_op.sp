input stage operating points at three input common modes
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
vsp sp 0 {cm}
vsn sn 0 {cm}
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn ib vdd 0 rx_instage

vld vld 0 {vdd}
xctle outp outn coutp coutn ccm ibc 0 0 0 vld 0 rx_ctle
cwp outp 0 10f
cwn outn 0 10f

* test current for the output resistance
itest outp outn dc 0 ac 1

.control
set num_threads=1
set loop_worst = 0
set margin_worst = 1e3
foreach c 0.2 0.6 1.0
  alterparam cm = $c
  reset
  op
  let isup = -i(vsup)*1e3
  echo "cm $c supply_ma $&isup outp $&v(outp) ib $&v(ib)"
  echo "  fold $&v(xdut.fold_n) sum $&v(xdut.sum_n) sn $&v(xdut.sn1) sp $&v(xdut.sp1) vsw $&v(xdut.vsw) vref $&v(xdut.vref) vctl $&v(xdut.vctl) sx $&v(xdut.sx)"
  let in = @n.xdut.xmn1.nsg13_lv_nmos[ids]*1e6
  let ip = @n.xdut.xmp1.nsg13_lv_pmos[ids]*1e6
  let isw = @n.xdut.xms1.nsg13_lv_pmos[ids]*1e6
  let ic = @n.xdut.xmc1.nsg13_lv_pmos[ids]*1e6
  let ig = @n.xdut.xmg1.nsg13_lv_nmos[ids]*1e6
  let ix = @n.xdut.xmx1.nsg13_lv_nmos[ids]*1e6
  let im = @n.xdut.xmm1.nsg13_lv_nmos[ids]*1e6
  echo "  ua nmos_pair $&in pmos_pair $&ip steer $&isw cascode $&ic common_gate $&ig latch $&ix cm_sink $&im"
  * moderate inversion check on the input devices
  let gidn = @n.xdut.xmn1.nsg13_lv_nmos[gm]/@n.xdut.xmn1.nsg13_lv_nmos[ids]
  let gidp = @n.xdut.xmp1.nsg13_lv_pmos[gm]/@n.xdut.xmp1.nsg13_lv_pmos[ids]
  let vovn = @n.xdut.xmn1.nsg13_lv_nmos[vgs]-@n.xdut.xmn1.nsg13_lv_nmos[vth]
  let vovp = abs(@n.xdut.xmp1.nsg13_lv_pmos[vgs])-abs(@n.xdut.xmp1.nsg13_lv_pmos[vth])
  echo "  nmos gm/id $&gidn vov $&vovn  pmos gm/id $&gidp vov $&vovp"
  let vdc = @n.xdut.xmc1.nsg13_lv_pmos[vds]
  let vdsatc = @n.xdut.xmc1.nsg13_lv_pmos[vdss]
  echo "  pmos cascode vds $&vdc vdsat $&vdsatc"

  * latch loop gain gm*r0, with r0 the half-circuit output resistance once the latch's
  * negative conductance is taken out of the resistance measured with it
  let gmx = @n.xdut.xmx1.nsg13_lv_nmos[gm]
  let margin = @n.xdut.xmxt.nsg13_lv_nmos[vds]-@n.xdut.xmxt.nsg13_lv_nmos[vdss]
  set gmx = $&gmx
  set margin = $&margin
  ac lin 1 1k 1k
  let rhalf = abs(v(outp)-v(outn))/2
  let loop = $gmx*rhalf/(1+$gmx*rhalf)
  let gmxms = $gmx*1e3
  echo "  latch gm_ms $&gmxms loop_gain $&loop tail_vds_over_vdsat $margin"
  if loop > $loop_worst
    set loop_worst = $&loop
  end
  if $margin < $margin_worst
    set margin_worst = $margin
  end
end
echo "loop_worst = $loop_worst"
echo "tail_margin_worst_v = $margin_worst"
.endc
.end
