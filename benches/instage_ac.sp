input stage gain, bandwidth and input capacitance against input common mode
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

* real ctle as load, on its own supply so that its current stays out of the figure
vld vld 0 {vdd}
xctle outp outn coutp coutn ccm ibc 0 0 0 vld 0 rx_ctle
cwp outp 0 10f
cwn outn 0 10f

* second copy driving the planned equivalent load (one 20 um by 0.13 um gate a side), with a bias of its own
* whose ib_ctle feeds a ctle that idles at 0.78 V in
vsq sq 0 {cm} ac 0.5
vsm sm 0 {cm} ac -0.5
rsq sq inq 50
rsm sm inm 50
xbiaseq ibe ibce ibdace vbias 0 rx_bias
xdacloadeq ibdace ibdace 0 0 sg13_lv_nmos w=1u l=1u m=4
vcmeq cmeq 0 0.78
xctleeq cmeq cmeq ceqp ceqn ceqcm ibce 0 0 0 vld 0 rx_ctle
cw_ibe ibe 0 2f
cw_ibce ibce 0 2f
cw_ibdace ibdace 0 5f
xeq inq inm eqp eqn ibe vld 0 rx_instage
vet etail 0 0.25
xlp vld eqp etail 0 sg13_lv_nmos w=20u l=0.13u ng=4
xln vld eqn etail 0 sg13_lv_nmos w=20u l=0.13u ng=4
cweqp eqp 0 10f
cweqn eqn 0 10f

.control
set num_threads=1
echo "cm_v  supply_ma  out_cm_v  gain_db  bw_ghz  cin_ff  eq_gain_db  eq_bw_ghz"
let gain_min_db = 1e3
let gain_max_db = -1e3
let bw_min_ghz = 1e3
let out_cm_min_v = 1e3
let out_cm_max_v = -1e3
let supply_max_ma = 0
foreach c 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alterparam cm = $c
  reset
  op
  let isup = -i(vsup)*1e3
  let ocm = (v(outp)+v(outn))/2
  set isup = $&isup
  set ocm = $&ocm
  ac dec 40 10meg 20g
  let gdb = db(v(outp)-v(outn))
  let edb = db(v(eqp)-v(eqn))
  meas ac g0 find gdb at=10meg
  meas ac e0 find edb at=10meg
  let g3 = g0-3
  let e3 = e0-3
  meas ac bw when gdb=g3 fall=1
  meas ac ebw when edb=e3 fall=1
  * capacitance into one input, both inputs driven in antiphase
  let cin = -imag(i(vsp))/(2*pi*frequency)/0.5
  meas ac cinp find cin at=1g
  let bw = bw/1e9
  let ebw = ebw/1e9
  let cinp = cinp*1e15
  echo "$c $isup $ocm $&g0 $&bw $&cinp $&e0 $&ebw"

  * extremes over the common-mode sweep
  if g0 < gain_min_db
    let gain_min_db = g0
  end
  if g0 > gain_max_db
    let gain_max_db = g0
  end
  if bw < bw_min_ghz
    let bw_min_ghz = bw
  end
  if $ocm < out_cm_min_v
    let out_cm_min_v = $ocm
  end
  if $ocm > out_cm_max_v
    let out_cm_max_v = $ocm
  end
  if $isup > supply_max_ma
    let supply_max_ma = $isup
  end
end
print gain_min_db gain_max_db bw_min_ghz out_cm_min_v out_cm_max_v supply_max_ma
.endc
.end
