digital back end function: rx_div4 and two rx_demux4 behind their retiming flops
.include corner.spice
.include ../cir/rx_dff.sp
.include ../cir/rx_div4.sp
.include ../cir/rx_demux4.sp

* two-inverter driver behind each 50 ohm source, its last stage sized per net for 40 to 60 ps edges
.subckt driver in out vdd vss wn=0.15u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w={wn} l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w={2.5*wn} l=0.13u
cw out vss 3f
.ends driver

* next stage, 5 fF of wire plus an inverter
.subckt load in vdd vss
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
cw in vss 5f
.ends load

.param tper=1.25n tedge=80p trst=2.5n
vdrv vdrv 0 {vdd}
vchain vchain 0 {vdd}

* clocks, ck180 is ck0 delayed by half a period
vck0 ck0g 0 pulse(0 {vdd} 0.2725n {tedge} {tedge} {tper/2-tedge} {tper})
vck180 ck180g 0 pulse(0 {vdd} 0.8975n {tedge} {tedge} {tper/2-tedge} {tper})
rck0 ck0g ck0s 50
rck180 ck180g ck180s 50
xdck0 ck0s ckd0 vdrv 0 driver wn=0.45u
xdck180 ck180s ckd180 vdrv 0 driver wn=1u

* reset, released between two ckd0 edges
vrst rstg 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
rrst rstg rsts 50
xdrst rsts rst_n vdrv 0 driver wn=0.3u

* even bits 1 0 0 0 1 1 0 1, changing on ck0 so that ckd180 samples them
veven eveng 0 pwl(0 {vdd} 1.5625n {vdd} 1.6425n 0 5.3125n 0 5.3925n {vdd} 7.8125n {vdd} 7.8925n 0
+ 9.0625n 0 9.1425n {vdd} 10n {vdd}) r=0
* odd bits, the inverse, changing on ck180 so that ckd0 samples them
vodd oddg 0 pwl(0 0 2.1875n 0 2.2675n {vdd} 5.9375n {vdd} 6.0175n 0 8.4375n 0 8.5175n {vdd}
+ 9.6875n {vdd} 9.7675n 0 10n 0) r=0
reven eveng evens 50
rodd oddg odds 50
xdeven evens even vdrv 0 driver
xdodd odds odd vdrv 0 driver

* retiming on the opposite phase, then both shift registers on ckd180 and the divider on ckd0
xreteven even ckd180 reteven vchain 0 rx_dff
xretodd odd ckd0 retodd vchain 0 rx_dff
xdiv ckd0 rst_n clk200 vchain 0 rx_div4
xdmxeven reteven ckd180 clk200 qe0 qe1 qe2 qe3 vchain 0 rx_demux4
xdmxodd retodd ckd180 clk200 qo0 qo1 qo2 qo3 vchain 0 rx_demux4
cw_reteven reteven 0 5f
cw_retodd retodd 0 5f

* logic inputs
xlclk clk200 vdrv 0 load
cw_clk200 clk200 0 5f
xle0 qe0 vdrv 0 load
xle1 qe1 vdrv 0 load
xle2 qe2 vdrv 0 load
xle3 qe3 vdrv 0 load
xlo0 qo0 vdrv 0 load
xlo1 qo1 vdrv 0 load
xlo2 qo2 vdrv 0 load
xlo3 qo3 vdrv 0 load

.control
tran 2p 22n
let half = v(vdrv)[0] / 2
let low = 0.4 * half
let high = 1.6 * half

* phase after reset: count the ckd0 edges from rst_n to the first rise of clk200
meas tran t_rst when v(rst_n)=$&half rise=1
meas tran t_clk200 when v(clk200)=$&half rise=1
let edges = 0
let k = 1
while k <= 8
  meas tran t_edge when v(ckd0)=$&half rise=$&k
  if t_edge > t_rst
    if t_edge < t_clk200
      let edges = edges + 1
    end
  end
  let k = k + 1
end
print edges

* words at the rising edges of clk200 after the first load, read as q0 + 2 q1 + 4 q2 + 8 q3
* even words 1 0 0 0 and 1 1 0 1 give 1 and 11, odd words 0 1 1 1 and 0 0 1 0 give 14 and 4
let errors = 0
let word = 0
while word < 3
  let edge = word + 2
  meas tran e0 find v(qe0) when v(clk200)=$&half rise=$&edge
  meas tran e1 find v(qe1) when v(clk200)=$&half rise=$&edge
  meas tran e2 find v(qe2) when v(clk200)=$&half rise=$&edge
  meas tran e3 find v(qe3) when v(clk200)=$&half rise=$&edge
  meas tran o0 find v(qo0) when v(clk200)=$&half rise=$&edge
  meas tran o1 find v(qo1) when v(clk200)=$&half rise=$&edge
  meas tran o2 find v(qo2) when v(clk200)=$&half rise=$&edge
  meas tran o3 find v(qo3) when v(clk200)=$&half rise=$&edge
  let even_word = (e0 gt half) + 2 * (e1 gt half) + 4 * (e2 gt half) + 8 * (e3 gt half)
  let odd_word = (o0 gt half) + 2 * (o1 gt half) + 4 * (o2 gt half) + 8 * (o3 gt half)
  if word eq 1
    let even_expected = 11
    let odd_expected = 4
  else
    let even_expected = 1
    let odd_expected = 14
  end
  print word even_word even_expected odd_word odd_expected
  if even_word ne even_expected
    let errors = errors + 1
  end
  if odd_word ne odd_expected
    let errors = errors + 1
  end
  let word = word + 1
end
print errors
if errors eq 0 and edges eq 2
  echo "demux function: pass"
else
  echo "demux function: FAIL"
end

* chain current over two clk200 periods
meas tran i_chain avg i(vchain) from=7n to=17n
meas tran edge_ckd180_rise trig v(ckd180) val=$&low td=5n rise=1 targ v(ckd180) val=$&high td=5n rise=1
meas tran edge_even_rise trig v(even) val=$&low rise=1 targ v(even) val=$&high rise=1
meas tran edge_rst_rise trig v(rst_n) val=$&low rise=1 targ v(rst_n) val=$&high rise=1
meas tran edge_ckd0_rise trig v(ckd0) val=$&low td=5n rise=1 targ v(ckd0) val=$&high td=5n rise=1
meas tran clk200_fall_after_ckd0 trig v(ckd0) val=$&half td=6n rise=1 targ v(clk200) val=$&half td=6n fall=1
meas tran t_load when v(clk200)=$&half fall=1 td=6n
meas tran t_shift_after when v(ckd180)=$&half rise=1 td=$&t_load
let t_from = t_load - 1.2n
meas tran t_shift_before when v(ckd180)=$&half rise=1 td=$&t_from
let load_after_shift = t_load - t_shift_before
let load_before_shift = t_shift_after - t_load
print load_after_shift load_before_shift
.endc
.end
