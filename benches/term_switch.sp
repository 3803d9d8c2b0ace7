short switch resistance of the termination across input common mode
.include corner.spice
.include ../cir/rx_term.sp

.param vstep=10m

vdd vdd 0 {vdd}
.csparam supply={vdd}

* driver, 50 ohm each side
vcm cm 0 0.6
vdiffp drivep cm {vstep}
vdiffn cm driven {vstep}
rsourcep drivep inp 50
rsourcen driven inn 50

* cal_short from a logic output
vcal cal 0 0
rcal cal cal_short 1k

xdut inp inn cal_short vdd 0 rx_term

* second copy driven differentially by ideal sources, for its input capacitance with the switch open
vacp acp 0 dc 0.6 ac 0.5
vacn acn 0 dc 0.6 ac -0.5
xac acp acn 0 vdd 0 rx_term

.control
set num_threads=1
let points = 33
let cms = vector(points)*0.025 + 0.2
let ropen = vector(points)
let rclosed = vector(points)
let rswitch = vector(points)
let leak = vector(points)
let k = 0
while k < points
  alter vcm dc = cms[k]
  alter vcal dc = 0
  op
  let ropen[k] = (v(inp) - v(inn))/((-i(vdiffp) - i(vdiffn))/2)
  let leak[k] = abs(-i(vdiffp) + i(vdiffn))
  alter vcal dc = $&supply
  op
  let rclosed[k] = (v(inp) - v(inn))/((-i(vdiffp) - i(vdiffn))/2)
  let rswitch[k] = 1/(1/rclosed[k] - 1/ropen[k])
  let k = k + 1
end
print cms ropen rclosed rswitch
let rswitch_max_ohm = vecmax(rswitch)
let ropen_min_ohm = vecmin(ropen)
let ropen_max_ohm = vecmax(ropen)
let leak_max_na = vecmax(leak)*1e9
print rswitch_max_ohm ropen_min_ohm ropen_max_ohm leak_max_na

* per-side capacitance in differential mode at 0.6 V
alter vcal dc = 0
alter vcm dc = 0.6
ac lin 1 100meg 100meg
let cin_side_ff = -imag(i(vacp))/(2*pi*100e6*0.5)*1e15
print cin_side_ff
.endc

.end
