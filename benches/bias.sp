bias reference currents against pin voltage
.include corner.spice
.include ../cir/rx_bias.sp
.include ../cir/rx_instage.sp
.include ../cir/rx_ctle.sp
.include ../cir/rx_dac.sp

* blocks fed: the input stage at 0.6 V in through 50 ohm a side, the ctle behind it,
* and four dacs held idle, clock low and int nodes at vdd as in the slicer's reset
.subckt loads ib_instage ib_ctle ib_dac vdd vss
vcm cm vss 0.6
rsp cm inp 50
rsn cm inn 50
xinstage inp inn outp outn ib_instage vdd vss rx_instage
xctle outp outn coutp coutn ctlecm ib_ctle vss vss vss vdd vss rx_ctle
xdac1 vdd vdd vss ctlecm ib_dac vss vss vss vss vss vss vss vdd vss rx_dac
xdac2 vdd vdd vss ctlecm ib_dac vss vss vss vss vss vss vss vdd vss rx_dac
xdac3 vdd vdd vss ctlecm ib_dac vss vss vss vss vss vss vss vdd vss rx_dac
xdac4 vdd vdd vss ctlecm ib_dac vss vss vss vss vss vss vss vdd vss rx_dac
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends loads

vdd vdd 0 {vdd}
vblocks blocks 0 {vdd}

vsenseinstage ib_instage instage 0
vsensectle ib_ctle ctle 0
vsensedac ib_dac dac 0
xloads instage ctle dac blocks 0 loads
cw_instage ib_instage 0 2f
cw_ctle ib_ctle 0 2f
cw_dac ib_dac 0 5f

xdut ib_instage ib_ctle ib_dac vdd 0 rx_bias

* second copy with its dac pin forced, for the output resistance
vddforced vddforced 0 {vdd}
vpin pin 0 0.55
xloadsforced forced1 forced2 dacforced blocks 0 loads
xforced forced1 forced2 pin vddforced 0 rx_bias

.control
set num_threads=1
op
let i_instage_ua = i(vsenseinstage)*1e6
let i_ctle_ua = i(vsensectle)*1e6
let i_dac_ua = i(vsensedac)*1e6
let i_supply_ua = -i(vdd)*1e6
let v_pin_instage = v(ib_instage)
let v_pin_ctle = v(ib_ctle)
let v_pin_dac = v(ib_dac)
print i_instage_ua i_ctle_ua i_dac_ua i_supply_ua v_pin_instage v_pin_ctle v_pin_dac

dc vpin 0.3 0.8 0.05
let i_pin_ua = i(vpin)*1e6
print v(pin) i_pin_ua
let i_pin_low_ua = i_pin_ua[0]
let i_pin_high_ua = i_pin_ua[10]
print i_pin_low_ua i_pin_high_ua
.endc

.end
