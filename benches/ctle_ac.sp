ctle small signal, output common mode and current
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

* input stage equivalent, 200 ohm a side
vinp sp 0 dc 0.78 ac 0.5
vinn sn 0 dc 0.78 ac -0.5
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

* operating point, gain and peaking at each input common mode
foreach vcm 0.70 0.78 0.85
  alter vinp dc=$vcm
  alter vinn dc=$vcm
  op
  let outcm = (v(outp)+v(outn))/2
  let replica = v(cm)
  let supply_ma = -i(vsupply)*1e3
  let ib_ua = @n.xbias.xout2.nsg13_lv_pmos[ids]*1e6
  echo "input_cm = $vcm"
  echo "output_cm = $&outcm"
  echo "replica_cm = $&replica"
  let pair_ma = @n.xdut.xmp.nsg13_lv_nmos[ids]*1e3
  let pair_ft_ghz = @n.xdut.xmp.nsg13_lv_nmos[fug]/1e9
  let pair_vgs = @n.xdut.xmp.nsg13_lv_nmos[vgs]
  let tail_vds = v(xdut.srcp)
  let ib_pin = v(ib)
  echo "supply_ma = $&supply_ma"
  echo "pair_ma = $&pair_ma"
  echo "pair_ft_ghz = $&pair_ft_ghz"
  echo "pair_vgs = $&pair_vgs"
  echo "tail_vds = $&tail_vds"
  echo "ib_pin = $&ib_pin"
  echo "ib_ua = $&ib_ua"
  ac dec 50 100k 20g
  let gain = vdb(outp,outn)
  meas ac dc_gain_db find gain at=1e5
  meas ac gain_100m_db find gain at=100e6
  meas ac gain_800m_db find gain at=800e6
  meas ac peak_db max gain
  let peaking_800m_db = gain_800m_db - dc_gain_db
  let peak_over_dc_db = peak_db - dc_gain_db
  let shelf_100m_db = gain_100m_db - dc_gain_db
  let bw_level = peak_db - 3
  meas ac bandwidth_hz when gain=bw_level fall=last
  let input_ff = 1e15*imag((v(sp)-v(inp))/200/v(inp))/(2*pi*frequency)
  meas ac input_cap_800m_ff find input_ff at=800e6
  echo "peaking_800m_db = $&peaking_800m_db"
  echo "peak_over_dc_db = $&peak_over_dc_db"
  echo "shelf_100m_db = $&shelf_100m_db"
  destroy all
end

.endc
.end
