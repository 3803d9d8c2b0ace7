rx_div4 phase after reset, rst_n release swept against one clock edge
.include corner.spice
.include ../cir/rx_div4.sp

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

* rst_n rises roff from the third clock edge (2.8125 ns at the source)
.param tper=1.25n tedge=80p roff=-300p
vdrv vdrv 0 {vdd}
vck ckg 0 pulse(0 {vdd} {0.3125n-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
vrst rstg 0 pwl(0 0 {2.8125n+roff-tedge/2} 0 {2.8125n+roff+tedge/2} {vdd})
rck ckg cks 50
rrst rstg rsts 50
xdck cks clk vdrv 0 driver wn=0.4u
xdrst rsts rst_n vdrv 0 driver wn=0.3u
xdiv clk rst_n clk200 vdrv 0 rx_div4

* both demux load inverters and the logic
xl1 clk200 vdrv 0 load
xl2 clk200 vdrv 0 load
xl3 clk200 vdrv 0 load

.control
* count the clock edges from rst_n to the first rise of clk200; 2 means the edge after rst_n counts as the first
let steps = 41
let lead = vector(41)
let edges = vector(41)
let k = 0
while k < steps
  let value = k * 10p - 300p
  alterparam roff = $&value
  reset
  tran 2p 9n
  let half = v(vdrv)[0] / 2
  meas tran t_rst when v(rst_n)=$&half rise=1
  meas tran t_clk200 when v(clk200)=$&half rise=1
  meas tran t_third when v(clk)=$&half rise=3
  if k eq 0
    let low = 0.4 * half
    let high = 1.6 * half
    meas tran edge_clk_rise trig v(clk) val=$&low rise=2 targ v(clk) val=$&high rise=2
    meas tran edge_clk_fall trig v(clk) val=$&high fall=2 targ v(clk) val=$&low fall=2
    meas tran edge_rst_rise trig v(rst_n) val=$&low rise=1 targ v(rst_n) val=$&high rise=1
  end
  let lead[k] = t_third - t_rst
  let count = 0
  let j = 1
  while j <= 7
    meas tran t_edge when v(clk)=$&half rise=$&j
    if t_edge gt t_rst and t_edge lt t_clk200
      let count = count + 1
    end
    let j = j + 1
  end
  let edges[k] = count
  let k = k + 1
end

* recovery: the shortest lead of rst_n before a clock edge for which that edge still counts
setplot const
let recovery = 1
let open = 1
let k = 0
while k < steps
  if edges[k] eq 2 and open eq 1
    let recovery = lead[k]
  else
    let open = 0
  end
  let k = k + 1
end
echo "rx_div4, clk200 rises on the second clk edge after rst_n when rst_n leads that first edge by the recovery time"
print recovery
print lead edges
.endc
.end
