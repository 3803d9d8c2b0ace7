.subckt rx_dac intp intn clk cm ib range c6 c5 c4 c3 c2 c1 c0 vdd vss

* ib is not used, the replica takes its bias from cm; the diode only loads rx_bias
xib ib ib vss vss sg13_lv_nmos w=1u l=1u

* cm decoupling, placed over the unit array
* the replica gates draw charge from cm at every clock edge, which would move cm by several mV
xdec cm vss cap_cmim w=50u l=50u

* code decode
* gn = c and not c6 sinks on intn (positive code), gp = not c and c6 sinks on intp;
* a negative code takes not(c5..c0) plus the extra unit, which is its magnitude
xivp0 cb0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xivn0 cb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xivp1 cb1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xivn1 cb1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xivp2 cb2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xivn2 cb2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xivp3 cb3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xivn3 cb3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xivp4 cb4 c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xivn4 cb4 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xivp5 cb5 c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xivn5 cb5 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xivp6 cb6 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xivn6 cb6 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnp0 gn0a cb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgnq0 gn0 c6 gn0a vdd sg13_lv_pmos w=0.6u l=0.13u
xgnn0 gn0 cb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnm0 gn0 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpp0 gp0a c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgpq0 gp0 cb6 gp0a vdd sg13_lv_pmos w=0.6u l=0.13u
xgpn0 gp0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpm0 gp0 cb6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnp1 gn1a cb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgnq1 gn1 c6 gn1a vdd sg13_lv_pmos w=0.6u l=0.13u
xgnn1 gn1 cb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnm1 gn1 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpp1 gp1a c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgpq1 gp1 cb6 gp1a vdd sg13_lv_pmos w=0.6u l=0.13u
xgpn1 gp1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpm1 gp1 cb6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnp2 gn2a cb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgnq2 gn2 c6 gn2a vdd sg13_lv_pmos w=0.6u l=0.13u
xgnn2 gn2 cb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnm2 gn2 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpp2 gp2a c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgpq2 gp2 cb6 gp2a vdd sg13_lv_pmos w=0.6u l=0.13u
xgpn2 gp2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpm2 gp2 cb6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnp3 gn3a cb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgnq3 gn3 c6 gn3a vdd sg13_lv_pmos w=0.6u l=0.13u
xgnn3 gn3 cb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnm3 gn3 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpp3 gp3a c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgpq3 gp3 cb6 gp3a vdd sg13_lv_pmos w=0.6u l=0.13u
xgpn3 gp3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpm3 gp3 cb6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnp4 gn4a cb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgnq4 gn4 c6 gn4a vdd sg13_lv_pmos w=0.6u l=0.13u
xgnn4 gn4 cb4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnm4 gn4 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpp4 gp4a c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgpq4 gp4 cb6 gp4a vdd sg13_lv_pmos w=0.6u l=0.13u
xgpn4 gp4 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpm4 gp4 cb6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnp5 gn5a cb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgnq5 gn5 c6 gn5a vdd sg13_lv_pmos w=0.6u l=0.13u
xgnn5 gn5 cb5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnm5 gn5 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpp5 gp5a c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgpq5 gp5 cb6 gp5a vdd sg13_lv_pmos w=0.6u l=0.13u
xgpn5 gp5 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xgpm5 gp5 cb6 vss vss sg13_lv_nmos w=0.3u l=0.13u

* clock switches, one a side, shared by every cell
* the int node charges dn or dp and the enabled mid nodes from 0 V at the rising edge, and that
* charge is most of the threshold shift, so the cell nodes are not precharged
xkn intn clk dn vss sg13_lv_nmos w=12u l=0.13u ng=12
xkp intp clk dp vss sg13_lv_nmos w=12u l=0.13u ng=12

* dn and dp are grounded while clk is low; left floating, the falling clock pulls them to
* -0.2 V on a side without an enabled cell only, which shifts the trip of codes near 0 by 10 mV
xicp clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xicn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xrdn dn clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xrdp dp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u

* unit cells
* a fine unit is four 0.3 um fingers of the input-pair device in series, about a quarter of the
* current of one finger; the stacks stay on, so mid is at 0 V before every edge and cm sees no
* clocked gate; every weight is built of equal units so that its parasitics scale with it
* range adds six units behind a switch for every fine unit, sized on the trip bench for a ratio
* near four

* weight 1
xsn0 dn gn0 mid0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
xsp0 dp gp0 mid0 vss sg13_lv_nmos w=0.15u l=0.13u m=1
xra0 mid0 cm sa0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xrb0 sa0 cm sb0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xrc0 sb0 cm sc0 vss sg13_lv_nmos w=0.3u l=0.13u m=1
xrd0 sc0 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xgc0 mid0 range mc0 vss sg13_lv_nmos w=0.15u l=0.13u m=2
xca0 mc0 cm ka0 vss sg13_lv_nmos w=0.3u l=0.13u m=6
xcb0 ka0 cm kb0 vss sg13_lv_nmos w=0.3u l=0.13u m=6
xcc0 kb0 cm kc0 vss sg13_lv_nmos w=0.3u l=0.13u m=6
xcd0 kc0 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=6

* weight 2
xsn1 dn gn1 mid1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
xsp1 dp gp1 mid1 vss sg13_lv_nmos w=0.15u l=0.13u m=2
xra1 mid1 cm sa1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xrb1 sa1 cm sb1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xrc1 sb1 cm sc1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xrd1 sc1 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
xgc1 mid1 range mc1 vss sg13_lv_nmos w=0.15u l=0.13u m=4
xca1 mc1 cm ka1 vss sg13_lv_nmos w=0.3u l=0.13u m=12
xcb1 ka1 cm kb1 vss sg13_lv_nmos w=0.3u l=0.13u m=12
xcc1 kb1 cm kc1 vss sg13_lv_nmos w=0.3u l=0.13u m=12
xcd1 kc1 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=12

* weight 4
xsn2 dn gn2 mid2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
xsp2 dp gp2 mid2 vss sg13_lv_nmos w=0.15u l=0.13u m=4
xra2 mid2 cm sa2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xrb2 sa2 cm sb2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xrc2 sb2 cm sc2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xrd2 sc2 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
xgc2 mid2 range mc2 vss sg13_lv_nmos w=0.15u l=0.13u m=8
xca2 mc2 cm ka2 vss sg13_lv_nmos w=0.3u l=0.13u m=24
xcb2 ka2 cm kb2 vss sg13_lv_nmos w=0.3u l=0.13u m=24
xcc2 kb2 cm kc2 vss sg13_lv_nmos w=0.3u l=0.13u m=24
xcd2 kc2 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=24

* weight 8
xsn3 dn gn3 mid3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
xsp3 dp gp3 mid3 vss sg13_lv_nmos w=0.15u l=0.13u m=8
xra3 mid3 cm sa3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xrb3 sa3 cm sb3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xrc3 sb3 cm sc3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xrd3 sc3 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
xgc3 mid3 range mc3 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xca3 mc3 cm ka3 vss sg13_lv_nmos w=0.3u l=0.13u m=48
xcb3 ka3 cm kb3 vss sg13_lv_nmos w=0.3u l=0.13u m=48
xcc3 kb3 cm kc3 vss sg13_lv_nmos w=0.3u l=0.13u m=48
xcd3 kc3 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=48

* weight 16
xsn4 dn gn4 mid4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xsp4 dp gp4 mid4 vss sg13_lv_nmos w=0.15u l=0.13u m=16
xra4 mid4 cm sa4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xrb4 sa4 cm sb4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xrc4 sb4 cm sc4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xrd4 sc4 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
xgc4 mid4 range mc4 vss sg13_lv_nmos w=0.15u l=0.13u m=32
xca4 mc4 cm ka4 vss sg13_lv_nmos w=0.3u l=0.13u m=96
xcb4 ka4 cm kb4 vss sg13_lv_nmos w=0.3u l=0.13u m=96
xcc4 kb4 cm kc4 vss sg13_lv_nmos w=0.3u l=0.13u m=96
xcd4 kc4 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=96

* weight 32
xsn5 dn gn5 mid5 vss sg13_lv_nmos w=0.15u l=0.13u m=32
xsp5 dp gp5 mid5 vss sg13_lv_nmos w=0.15u l=0.13u m=32
xra5 mid5 cm sa5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xrb5 sa5 cm sb5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xrc5 sb5 cm sc5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xrd5 sc5 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=32
xgc5 mid5 range mc5 vss sg13_lv_nmos w=0.15u l=0.13u m=64
xca5 mc5 cm ka5 vss sg13_lv_nmos w=0.3u l=0.13u m=192
xcb5 ka5 cm kb5 vss sg13_lv_nmos w=0.3u l=0.13u m=192
xcc5 kb5 cm kc5 vss sg13_lv_nmos w=0.3u l=0.13u m=192
xcd5 kc5 cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=192

* weight 1, extra unit of a negative code
xsnx dn vss midx vss sg13_lv_nmos w=0.15u l=0.13u m=1
xspx dp c6 midx vss sg13_lv_nmos w=0.15u l=0.13u m=1
xrax midx cm sax vss sg13_lv_nmos w=0.3u l=0.13u m=1
xrbx sax cm sbx vss sg13_lv_nmos w=0.3u l=0.13u m=1
xrcx sbx cm scx vss sg13_lv_nmos w=0.3u l=0.13u m=1
xrdx scx cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=1
xgcx midx range mcx vss sg13_lv_nmos w=0.15u l=0.13u m=2
xcax mcx cm kax vss sg13_lv_nmos w=0.3u l=0.13u m=6
xcbx kax cm kbx vss sg13_lv_nmos w=0.3u l=0.13u m=6
xccx kbx cm kcx vss sg13_lv_nmos w=0.3u l=0.13u m=6
xcdx kcx cm vss vss sg13_lv_nmos w=0.3u l=0.13u m=6

* wire, the stack nodes are abutted diffusion with almost no route
cw_clkb clkb vss 1f
cw_dn dn vss 2f
cw_dp dp vss 2f
cw_cb0 cb0 vss 1f
cw_cb1 cb1 vss 1f
cw_cb2 cb2 vss 1f
cw_cb3 cb3 vss 1f
cw_cb4 cb4 vss 1f
cw_cb5 cb5 vss 1f
cw_cb6 cb6 vss 1f
cw_gn0 gn0 vss 1f
cw_gp0 gp0 vss 1f
cw_gn0a gn0a vss 0.1f
cw_gp0a gp0a vss 0.1f
cw_gn1 gn1 vss 1f
cw_gp1 gp1 vss 1f
cw_gn1a gn1a vss 0.1f
cw_gp1a gp1a vss 0.1f
cw_gn2 gn2 vss 1f
cw_gp2 gp2 vss 1f
cw_gn2a gn2a vss 0.1f
cw_gp2a gp2a vss 0.1f
cw_gn3 gn3 vss 1f
cw_gp3 gp3 vss 1f
cw_gn3a gn3a vss 0.1f
cw_gp3a gp3a vss 0.1f
cw_gn4 gn4 vss 1f
cw_gp4 gp4 vss 1f
cw_gn4a gn4a vss 0.1f
cw_gp4a gp4a vss 0.1f
cw_gn5 gn5 vss 1f
cw_gp5 gp5 vss 1f
cw_gn5a gn5a vss 0.1f
cw_gp5a gp5a vss 0.1f
cw_mid0 mid0 vss 0.1f
cw_mc0 mc0 vss 0.6f
cw_sa0 sa0 vss 0.1f
cw_sb0 sb0 vss 0.1f
cw_sc0 sc0 vss 0.1f
cw_ka0 ka0 vss 0.1f
cw_kb0 kb0 vss 0.1f
cw_kc0 kc0 vss 0.1f
cw_mid1 mid1 vss 0.2f
cw_mc1 mc1 vss 1.2f
cw_sa1 sa1 vss 0.1f
cw_sb1 sb1 vss 0.1f
cw_sc1 sc1 vss 0.1f
cw_ka1 ka1 vss 0.1f
cw_kb1 kb1 vss 0.1f
cw_kc1 kc1 vss 0.1f
cw_mid2 mid2 vss 0.4f
cw_mc2 mc2 vss 2.4f
cw_sa2 sa2 vss 0.1f
cw_sb2 sb2 vss 0.1f
cw_sc2 sc2 vss 0.1f
cw_ka2 ka2 vss 0.1f
cw_kb2 kb2 vss 0.1f
cw_kc2 kc2 vss 0.1f
cw_mid3 mid3 vss 0.8f
cw_mc3 mc3 vss 4.8f
cw_sa3 sa3 vss 0.1f
cw_sb3 sb3 vss 0.1f
cw_sc3 sc3 vss 0.1f
cw_ka3 ka3 vss 0.1f
cw_kb3 kb3 vss 0.1f
cw_kc3 kc3 vss 0.1f
cw_mid4 mid4 vss 1.6f
cw_mc4 mc4 vss 9.6f
cw_sa4 sa4 vss 0.1f
cw_sb4 sb4 vss 0.1f
cw_sc4 sc4 vss 0.1f
cw_ka4 ka4 vss 0.1f
cw_kb4 kb4 vss 0.1f
cw_kc4 kc4 vss 0.1f
cw_mid5 mid5 vss 3.2f
cw_mc5 mc5 vss 19.2f
cw_sa5 sa5 vss 0.1f
cw_sb5 sb5 vss 0.1f
cw_sc5 sc5 vss 0.1f
cw_ka5 ka5 vss 0.1f
cw_kb5 kb5 vss 0.1f
cw_kc5 kc5 vss 0.1f
cw_midx midx vss 0.1f
cw_mcx mcx vss 0.6f
cw_sax sax vss 0.1f
cw_sbx sbx vss 0.1f
cw_scx scx vss 0.1f
cw_kax kax vss 0.1f
cw_kbx kbx vss 0.1f
cw_kcx kcx vss 0.1f
.ends rx_dac
