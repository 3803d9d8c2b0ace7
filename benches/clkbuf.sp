clock buffer delay, duty cycle and supply current
.include corner.spice
.include ../cir/rx_clkbuf.sp

.param period=1250p
.param edge=83p

vdd vdd 0 {vdd}
* own supply of the buffers, for their current alone
vbuffer vbuffer 0 {vdd}
.csparam supply={vdd}

* bench phases, 50 ohm sources, 20 to 80% in 50 ps
vck0 source0 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vck180 source180 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rck0 source0 ck0 50
rck180 source180 ck180 50

xdut ck0 ck180 cks0 cks180 ckd0 ckd180 vbuffer 0 rx_clkbuf

* slicer clock load, the clock gates of two slicers (12 um tail, four 1 um resets)
* and two dacs (32 um of clocked switches), and 20 fF of wire
xgates0n 0 cks0 0 0 sg13_lv_nmos w=88u l=0.13u ng=44
xgates0p vdd cks0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
cwires0 cks0 0 20f
xgates180n 0 cks180 0 0 sg13_lv_nmos w=88u l=0.13u ng=44
xgates180p vdd cks180 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
cwires180 cks180 0 20f

* digital clock load, about 12 flip-flop clock inputs: 40 fF of gates and 20 fF of wire
xgated0n 0 ckd0 0 0 sg13_lv_nmos w=15u l=0.13u ng=5
xgated0p vdd ckd0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
cwired0 ckd0 0 20f
xgated180n 0 ckd180 0 0 sg13_lv_nmos w=15u l=0.13u ng=5
xgated180p vdd ckd180 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
cwired180 ckd180 0 20f

.control
set num_threads=1
tran 1p 10n

* fifth period onward, edges at the 50% level
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
meas tran t_in0_rise when v(ck0)=$&half rise=5
meas tran t_in0_fall when v(ck0)=$&half fall=5
meas tran t_in180_rise when v(ck180)=$&half rise=5
meas tran t_s0_rise when v(cks0)=$&half rise=5
meas tran t_s0_fall when v(cks0)=$&half fall=5
meas tran t_s0_next when v(cks0)=$&half rise=6
meas tran t_d0_rise when v(ckd0)=$&half rise=5
meas tran t_d0_fall when v(ckd0)=$&half fall=5
meas tran t_d0_next when v(ckd0)=$&half rise=6
meas tran t_s180_rise when v(cks180)=$&half rise=5
meas tran t_s180_fall when v(cks180)=$&half fall=5
meas tran t_s180_next when v(cks180)=$&half rise=6
meas tran t_d180_rise when v(ckd180)=$&half rise=5
meas tran t_d180_fall when v(ckd180)=$&half fall=5
meas tran t_d180_next when v(ckd180)=$&half rise=6
meas tran s0_edge_rise trig v(cks0) val=$&low rise=5 targ v(cks0) val=$&high rise=5
meas tran s0_edge_fall trig v(cks0) val=$&high fall=5 targ v(cks0) val=$&low fall=5
meas tran i_supply avg i(vbuffer) from=5n to=8.75n

let delay_cks0_ps = (t_s0_rise - t_in0_rise)*1e12
let delay_ckd0_ps = (t_d0_rise - t_in0_rise)*1e12
let delay_cks0_fall_ps = (t_s0_fall - t_in0_fall)*1e12
let delay_cks180_ps = (t_s180_rise - t_in180_rise)*1e12
let duty_cks0_pct = 100*(t_s0_fall - t_s0_rise)/(t_s0_next - t_s0_rise)
let duty_ckd0_pct = 100*(t_d0_fall - t_d0_rise)/(t_d0_next - t_d0_rise)
let duty_cks180_pct = 100*(t_s180_fall - t_s180_rise)/(t_s180_next - t_s180_rise)
let duty_ckd180_pct = 100*(t_d180_fall - t_d180_rise)/(t_d180_next - t_d180_rise)
let edge_cks0_ps = 1e12*(s0_edge_rise + s0_edge_fall)/2
let current_ma = -i_supply*1e3
print delay_cks0_ps delay_ckd0_ps delay_cks0_fall_ps delay_cks180_ps
print duty_cks0_pct duty_ckd0_pct duty_cks180_pct duty_ckd180_pct
print edge_cks0_ps current_ma
.endc

.end
