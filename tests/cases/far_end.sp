far-end driver, dc levels and edge into 100 ohm
.include ../../model/far_end.sp
vcm cm 0 0.6
vdata data 0 dc 0 pwl(0 -1 1n -1 1.06n 1)
xdriver outp outn data cm far_end
rload outp outn 100
.control
set num_threads=1
dc vdata -1 1 1
let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn)) / 2
let minus = vdiff[0]
let idle = vdiff[1]
let common = vcommon[1]
let plus = vdiff[2]
echo "dc_minus $&minus"
echo "dc_idle $&idle $&common"
echo "dc_plus $&plus"
tran 1p 3n
let vdiff = v(outp) - v(outn)
meas tran t20 when vdiff=-0.21 rise=1
meas tran t80 when vdiff=0.21 rise=1
let edge = t80 - t20
echo "edge $&edge"
.endc
.end
