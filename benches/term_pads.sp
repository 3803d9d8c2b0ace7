termination resistance at dc seen at the pads, esd clamps included, short switch open

.param cm=0.6
.param vstep=10m

vdd vdd 0 {vdd}

* driver, 50 ohm each side
vdrivep drivep 0 {cm+vstep}
vdriven driven 0 {cm-vstep}
rsourcep drivep inp 50
rsourcen driven inn 50

* the sender sees the clamps' leakage beside the arms
xpadp inp vdd 0 rx_pad
xpadn inn vdd 0 rx_pad
xdut inp inn 0 vdd 0 rx_term

.control
set num_threads=1
op
let idiff = (-i(vdrivep) + i(vdriven))/2
let rdiff_ohm = (v(inp) - v(inn))/idiff
print rdiff_ohm
.endc

.end
