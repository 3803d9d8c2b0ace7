rx_dff setup and hold, data edge swept against the clock edge
.include corner.spice
.include ../cir/rx_dff.sp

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

* the data edge moves by toff from the clock edge at 1.5625 ns
.param tper=1.25n tedge=80p toff=-300p
vdrv vdrv 0 {vdd}
vclk clkg 0 pulse(0 {vdd} {0.3125n-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vup upg 0 pwl(0 0 {1.5625n+toff-tedge/2} 0 {1.5625n+toff+tedge/2} {vdd})
vdown downg 0 pwl(0 {vdd} {1.5625n+toff-tedge/2} {vdd} {1.5625n+toff+tedge/2} 0)
rclk clkg clks 50
rup upg ups 50
rdown downg downs 50
xdclk clks clk vdrv 0 driver wn=0.3u
xdup ups up vdrv 0 driver wn=0.35u
xddown downs down vdrv 0 driver wn=0.35u

* one flop sees a rising data edge, the other a falling one
xffup up clk qup vdrv 0 rx_dff
xffdown down clk qdown vdrv 0 rx_dff
xlup qup vdrv 0 load
xldown qdown vdrv 0 load

.control
* data edges from 150 ps before to 150 ps after the clock edge in 5 ps steps
let steps = 61
let skew_rise = vector(61)
let skew_fall = vector(61)
let delay_rise = vector(61)
let delay_fall = vector(61)
let clean_rise = vector(61)
let clean_fall = vector(61)
let k = 0
while k < steps
  let value = k * 5p - 150p
  alterparam toff = $&value
  reset
  tran 2p 2.6n
  let supply = v(vdrv)[0]
  let half = supply / 2
  meas tran t_clk when v(clk)=$&half rise=2
  meas tran t_up when v(up)=$&half rise=1
  meas tran t_down when v(down)=$&half fall=1
  meas tran v_up find v(qup) at=2.5n
  meas tran v_down find v(qdown) at=2.5n
  meas tran peak_up max v(qup) from=1.6n to=2.5n
  meas tran dip_down min v(qdown) from=1.6n to=2.5n
  if k eq 0
    let low = 0.4 * half
    let high = 1.6 * half
    meas tran edge_clk_rise trig v(clk) val=$&low rise=2 targ v(clk) val=$&high rise=2
    meas tran edge_up_rise trig v(up) val=$&low rise=1 targ v(up) val=$&high rise=1
    meas tran edge_down_fall trig v(down) val=$&high fall=1 targ v(down) val=$&low fall=1
  end
  let skew_rise[k] = t_up - t_clk
  let skew_fall[k] = t_down - t_clk
  let delay_rise[k] = -1
  let delay_fall[k] = -1
  let clean_rise[k] = peak_up lt 0.1 * supply
  let clean_fall[k] = dip_down gt 0.9 * supply
  if v_up gt half
    meas tran t_qup when v(qup)=$&half rise=1
    let delay_rise[k] = t_qup - t_clk
  end
  if v_down lt half
    meas tran t_qdown when v(qdown)=$&half fall=1
    let delay_fall[k] = t_qdown - t_clk
  end
  let k = k + 1
end

* a value of 1 s means the sweep did not reach the edge
* setup: the latest edge still taken with clk to q within 10% of its value for the earliest edge
* hold: the earliest edge after which every later one leaves the old value with no glitch over 10% of vdd
setplot const
let clk_q_rise = delay_rise[0]
let clk_q_fall = delay_fall[0]
let setup_rise = 1
let setup_fall = 1
let open_rise = 1
let open_fall = 1
let k = 0
while k < steps
  if delay_rise[k] gt 0 and delay_rise[k] le 1.1 * clk_q_rise and open_rise eq 1
    let setup_rise = -skew_rise[k]
  else
    let open_rise = 0
  end
  if delay_fall[k] gt 0 and delay_fall[k] le 1.1 * clk_q_fall and open_fall eq 1
    let setup_fall = -skew_fall[k]
  else
    let open_fall = 0
  end
  let k = k + 1
end
let hold_rise = 1
let hold_fall = 1
let open_rise = 1
let open_fall = 1
let k = steps - 1
while k ge 0
  if delay_rise[k] lt 0 and clean_rise[k] gt 0 and open_rise eq 1
    let hold_rise = skew_rise[k]
  else
    let open_rise = 0
  end
  if delay_fall[k] lt 0 and clean_fall[k] gt 0 and open_fall eq 1
    let hold_fall = skew_fall[k]
  else
    let open_fall = 0
  end
  let k = k - 1
end
let setup = setup_rise
if setup_fall gt setup
  let setup = setup_fall
end
let hold = hold_rise
if hold_fall gt hold
  let hold = hold_fall
end
echo "rx_dff window, data edge against clock edge at the pins"
print clk_q_rise clk_q_fall setup_rise setup_fall setup hold_rise hold_fall hold
print skew_rise delay_rise clean_rise skew_fall delay_fall clean_fall
.endc
.end
