slicer decision time against input, with its dac at code 0
.include corner.spice
.include ../cir/rx_sa.sp
.include ../cir/rx_dac.sp
.include ../cir/rx_bias.sp

.param vid=10m cm=0.85 mag=0

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* 800 MHz clock through two inverters, 50 to 60 ps edges
vck ck0 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
rck ck0 ck1 50
xi1p ckb ck1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xi1n ckb ck1 0 0 sg13_lv_nmos w=3u l=0.13u
xi2p clk ckb vdd vdd sg13_lv_pmos w=24u l=0.13u
xi2n clk ckb 0 0 sg13_lv_nmos w=12u l=0.13u

* input sign alternates every cycle, changed while the clock is low
vip sp 0 pulse({cm+vid/2} {cm-vid/2} 1.0n 50p 50p 1.2n 2.5n)
vin sn 0 pulse({cm-vid/2} {cm+vid/2} 1.0n 50p 50p 1.2n 2.5n)
rp sp inp 200
rn sn inn 200

* the slicer supply also carries the charge that the dac takes from intp and intn;
* vdda feeds only the dac's static decode
vsa vdd vsa 0
xsa inp inn clk outp outn intp intn vsa 0 rx_sa
vcmr cmr 0 {cm}
rcm cmr cm 1k

* bias from rx_bias; the three diodes stand for the other dacs on the same output
xbias ibi ibc ib vdd 0 rx_bias
rli ibi 0 8k
rlc ibc 0 8k
xother ib ib 0 0 sg13_lv_nmos w=0.15u l=0.5u m=9
vmag cs 0 {mag*vdd}
rmag cs code 1k
xdac intp intn clk cm ib 0 code code code code code code vdda 0 rx_dac
cw_intp intp 0 3f
cw_intn intn 0 3f

* sr latch inputs and their wire
xlpp lp outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xlpn lp outp 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlnp ln outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xlnn ln outn 0 0 sg13_lv_nmos w=0.5u l=0.13u
cop outp 0 5f
con outn 0 5f

.tran 5p 6.3n

* decision time from clk at vdd/2 to the rising output at vdd/2, worst of a positive and a
* negative decision; current averaged over two cycles
.control
set num_threads=1
foreach v 1m 2m 5m 10m 20m 50m 100m 200m
  alterparam vid=$v
  reset
  run
  let half = vecmax(v(clk)) / 2
  let low = 0.2 * vecmax(v(clk))
  let high = 0.8 * vecmax(v(clk))
  meas tran tpos trig v(clk) val=$&half rise=3 targ v(outp) val=$&half rise=2
  meas tran tneg trig v(clk) val=$&half rise=4 targ v(outn) val=$&half rise=2
  meas tran edge trig v(clk) val=$&low rise=3 targ v(clk) val=$&high rise=3
  meas tran isa avg i(vsa) from=2.7n to=5.2n
  let worst = tpos
  if tneg > tpos
    let worst = tneg
  end
  echo "vid $v decision $&worst edge $&edge current $&isa"
end

* supply current at code +63, 10 mV in
alterparam vid=10m
alterparam mag=1
reset
run
meas tran isa avg i(vsa) from=2.7n to=5.2n
meas tran idac avg i(vdda) from=2.7n to=5.2n
echo "code 63 current $&isa dac supply $&idac"
.endc
.end
