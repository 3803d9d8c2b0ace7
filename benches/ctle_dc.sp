ctle dc transfer and polarity
.include corner.spice
.include ../cir/rx_ctle.sp
.include ../cir/rx_bias.sp
.include ../cir/rx_sa.sp

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* bias from rx_bias on its own supply, its other outputs into the diodes of rx_instage and four rx_dac
vbias vddbias 0 {vdd}
xbias ibinstage ib ibdac vddbias vss rx_bias
xinstageload ibinstage ibinstage vss vss sg13_lv_nmos w=5u l=0.25u
xdacload ibdac ibdac vss vss sg13_lv_nmos w=1u l=1u m=4

* differential sweep about a common mode set by two equal resistors
vcommon cmx 0 0.78
vdiff sp sn 0
rcmp sp cmx 1k
rcmn sn cmx 1k
rsp sp inp 200
rsn sn inn 200

xdut inp inn outp outn cm ib vss vss vss vdd vss rx_ctle

* four slicers and the route
* one phase resets while the other evaluates, so two slicers are held in each state
vreset clkreset 0 0
veval clkeval 0 {vdd}
vslicer vddslicer 0 {vdd}
xsa1 outp outn clkreset decp1 decn1 intp1 intn1 vddslicer vss rx_sa
xsa2 outp outn clkreset decp2 decn2 intp2 intn2 vddslicer vss rx_sa
xsa3 outp outn clkeval decp3 decn3 intp3 intn3 vddslicer vss rx_sa
xsa4 outp outn clkeval decp4 decn4 intp4 intn4 vddslicer vss rx_sa
cwp outp vss 15f
cwn outn vss 15f

.control
set num_threads=1
foreach vcm 0.70 0.78 0.85
  alter vcommon dc=$vcm
  dc vdiff -1 1 2m
  let vin = v(inp,inn)
  let vout = v(outp,outn)
  let slope = deriv(vout)/deriv(vin)
  meas dc gain_small find slope at=0
  * input that gives +-250 mV out, against the small-signal gain
  meas dc vin_pos find vin when vout=0.25
  meas dc vin_neg find vin when vout=-0.25
  let deviation_pos_db = 20*log10(0.25/(gain_small*vin_pos))
  let deviation_neg_db = 20*log10(-0.25/(gain_small*vin_neg))
  let gain_small_db = 20*log10(gain_small)
  echo "input_cm = $vcm"
  if gain_small > 0
    echo "polarity = follows"
  else
    echo "polarity = inverted"
  end
  print gain_small_db deviation_pos_db deviation_neg_db
  destroy all
end
.endc
.end
