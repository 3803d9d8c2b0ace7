input stage gain, bandwidth and input capacitance against input common mode
.include corner.spice
.include ../cir/rx_instage.sp
.include ../cir/rx_ctle.sp

.param cm=0.6
vsup vdd 0 {vdd}
vbias vbias 0 {vdd}
iib vbias ib 50u
vsp sp 0 {cm} ac 0.5
vsn sn 0 {cm} ac -0.5
rsp sp inp 50
rsn sn inn 50
xdut inp inn outp outn ib vdd 0 rx_instage

* real ctle as load, on its own supply so that its current stays out of the figure
vld vld 0 {vdd}
ictle vld ibc 50u
xctle outp outn coutp coutn ccm ibc vld 0 rx_ctle
cwp outp 0 10f
cwn outn 0 10f

* second copy driving the planned equivalent load (one 20 um by 0.13 um gate a side)
vsq sq 0 {cm} ac 0.5
vsm sm 0 {cm} ac -0.5
rsq sq inq 50
rsm sm inm 50
iibe vbias ibe 50u
xeq inq inm eqp eqn ibe vld 0 rx_instage
vet etail 0 0.25
xlp vld eqp etail 0 sg13_lv_nmos w=20u l=0.13u ng=4
xln vld eqn etail 0 sg13_lv_nmos w=20u l=0.13u ng=4
cweqp eqp 0 10f
cweqn eqn 0 10f

.control
set num_threads=1
echo "cm_v  supply_ma  out_cm_v  gain_db  bw_ghz  cin_ff  eq_gain_db  eq_bw_ghz"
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
end
.endc
.end
