dac trip point against code, one slicer with its dac
.include corner.spice
.include ../cir/rx_sa.sp
.include ../cir/rx_dac.sp
.include ../cir/rx_bias.sp

.param code=0 cm=0.85 vcm=0.85
.param vstart=-20m vstop=20m ncyc=24
.param tper=1.25n twarm=5n
.param tend={twarm+ncyc*tper}
.param nc={code+128}
.param b0={nc-2*floor(nc/2)}
.param b1={floor(nc/2)-2*floor(nc/4)}
.param b2={floor(nc/4)-2*floor(nc/8)}
.param b3={floor(nc/8)-2*floor(nc/16)}
.param b4={floor(nc/16)-2*floor(nc/32)}
.param b5={floor(nc/32)-2*floor(nc/64)}
.param b6={floor(nc/64)-2*floor(nc/128)}

vdd vdd 0 {vdd}

* 800 MHz clock through two inverters, 50 to 60 ps edges
vck ck0 0 pulse(0 {vdd} 0.2n 50p 50p 575p {tper})
rck ck0 ck1 50
xi1p ckb ck1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xi1n ckb ck1 0 0 sg13_lv_nmos w=3u l=0.13u
xi2p clk ckb vdd vdd sg13_lv_pmos w=24u l=0.13u
xi2n clk ckb 0 0 sg13_lv_nmos w=12u l=0.13u

* slow differential ramp behind the ctle output resistance
vip sp 0 pwl(0 {cm+vstart/2} {twarm} {cm+vstart/2} {tend} {cm+vstop/2})
vin sn 0 pwl(0 {cm-vstart/2} {twarm} {cm-vstart/2} {tend} {cm-vstop/2})
rp sp inp 200
rn sn inn 200

* replica common mode, bias and code
vcmr cmr 0 {vcm}
rcm cmr cm 1k

* bias from rx_bias; the three diodes stand for the other dacs on the same output
xbias ibi ibc ib vdd 0 rx_bias
rli ibi 0 8k
rlc ibc 0 8k
xother ib ib 0 0 sg13_lv_nmos w=0.15u l=0.5u m=9
v6 s6 0 {b6*vdd}
v5 s5 0 {b5*vdd}
v4 s4 0 {b4*vdd}
v3 s3 0 {b3*vdd}
v2 s2 0 {b2*vdd}
v1 s1 0 {b1*vdd}
v0 s0 0 {b0*vdd}
r6 s6 c6 1k
r5 s5 c5 1k
r4 s4 c4 1k
r3 s3 c3 1k
r2 s2 c2 1k
r1 s1 c1 1k
r0 s0 c0 1k

xsa inp inn clk outp outn intp intn vdd 0 rx_sa
xdac intp intn clk cm ib c6 c5 c4 c3 c2 c1 c0 vdd 0 rx_dac
cw_intp intp 0 3f
cw_intn intn 0 3f

* sr latch inputs and their wire
xlpp lp outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xlpn lp outp 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlnp ln outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xlnn ln outn 0 0 sg13_lv_nmos w=0.5u l=0.13u
cop outp 0 5f
con outn 0 5f

.tran 40p {tend}

* Each code takes two runs. The first ramps 20 cycles around the expected trip. The second ramps
* 56 cycles from two steps of the first plus 3 mV below its first 1 to 6 mV above, which gives
* 0.25 to 0.5 mV a cycle. The margins cover a first 1 that comes a cycle late and the band in
* which the decisions alternate near the trip. The second run is written to trip_r0_c<code>.txt,
* which model/trip.py reads as its table 0.
* Options: -D common=0.75 moves both the input and the replica common mode, -D codelist=5 runs
* one other code.
.control
set num_threads=1
if $?common
  alterparam vcm=$common
  alterparam cm=$common
end
let gain = 2.0e-3
let widen = 0.5
let base = 20e-3
let fine = 56
set codes = ( -64 -63 -62 -56 -48 -40 -32 -24 -16 -8 -2 -1 0 1 2 8 16 24 32 40 48 56 61 62 63 )
if $?codelist
  set codes = ( $codelist )
end
foreach c $codes
  alterparam code=$c
  let est = $c * gain
  let half = base + widen * abs(est)
  let lo = est - half
  let hi = est + half
  let step = 2 * half / 20
  alterparam vstart=$&lo
  alterparam vstop=$&hi
  alterparam ncyc=20
  reset
  run
  meas tran tone when v(outp)=0.6 rise=1 td=5n
  let ttrip = tone - 0.3e-9
  let vd = v(inp) - v(inn)
  meas tran vone find vd at=$&ttrip
  let lo = vone - 2 * step - 3e-3
  let hi = vone + 6e-3
  alterparam vstart=$&lo
  alterparam vstop=$&hi
  alterparam ncyc=$&fine
  reset
  run
  set fn = trip_r0_c{$c}.txt
  wrdata $fn v(clk) v(outp) v(outn) v(inp)-v(inn) v(cm)
end
.endc
.end
