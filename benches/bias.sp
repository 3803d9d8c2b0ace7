bias reference currents against pin voltage
.include corner.spice
.include ../cir/rx_bias.sp

vdd vdd 0 {vdd}

* loads of the blocks fed, diode-connected nmos
vsenseinstage ib_instage instage 0
vsensectle ib_ctle ctle 0
vsensedac ib_dac dac 0
xloadinstage instage instage 0 0 sg13_lv_nmos w=4u l=0.5u
xloadctle ctle ctle 0 0 sg13_lv_nmos w=4u l=0.5u
xloaddac dac dac 0 0 sg13_lv_nmos w=4u l=0.5u

xdut ib_instage ib_ctle ib_dac vdd 0 rx_bias

* second copy with one pin forced, for the output resistance
vddforced vddforced 0 {vdd}
vpin pin 0 0.55
xloadforced1 forced1 forced1 0 0 sg13_lv_nmos w=4u l=0.5u
xloadforced2 forced2 forced2 0 0 sg13_lv_nmos w=4u l=0.5u
xforced forced1 forced2 pin vddforced 0 rx_bias

.control
set num_threads=1
op
let i_instage_ua = i(vsenseinstage)*1e6
let i_ctle_ua = i(vsensectle)*1e6
let i_dac_ua = i(vsensedac)*1e6
let i_supply_ua = -i(vdd)*1e6
let v_pin = v(ib_instage)
print i_instage_ua i_ctle_ua i_dac_ua i_supply_ua v_pin

dc vpin 0.3 0.8 0.05
let i_pin_ua = i(vpin)*1e6
print v(pin) i_pin_ua
let i_pin_low_ua = i_pin_ua[0]
let i_pin_high_ua = i_pin_ua[10]
print i_pin_low_ua i_pin_high_ua
.endc

.end
