.subckt rx_dac intp intn clk cm ib c6 c5 c4 c3 c2 c1 c0 vdd vss

* bias of the mirror devices
* ib from rx_bias is shared by the four dacs, so each diode carries about 12 ua at tt and the
* mirror device of a unit about 4 ua
xib ib ib vss vss sg13_lv_nmos w=0.15u l=0.5u m=3
xdecb ib vss cap_cmim w=10u l=10u

* cm decoupling, placed over the unit array
* the replica gates couple the clocked unit nodes into cm, which would move it by several mv
xdec cm vss cap_cmim w=50u l=50u

* code decode
* gn = c and not c6 enables a unit on intn (positive code), gp = not c and c6 on intp;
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
* the int node charges dn or dp and the enabled units from 0 v at the rising edge
xkn intn clk dn vss sg13_lv_nmos w=12u l=0.13u
xkp intp clk dp vss sg13_lv_nmos w=12u l=0.13u

* dn and dp are grounded while clk is low; left floating, the falling clock pulls them to
* -0.2 v on a side without an enabled cell only, which shifts the trip of codes near 0 by 10 mv
xicp clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xicn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xrdn dn clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xrdp dp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u

* unit cells
* each side of a unit passes through two 0.15 um by 0.16 um switches in series, the upper one
* always on; they hold the unit's share near 2 mV a code at tt, and because every unit limits
* its own transfer the weights add without a shared element
* the replica device (gate cm, about 16 ua at tt) gives a current that rises with the slicer's
* overdrive, the mirror device (gate ib, about 4 ua) one that does not, so the mirror's share of
* the step grows where the slicer is weak
* every weight is m copies of one unit so that its parasitics scale with it

* weight 1
xefn0 dn vdd bnf0 vss sg13_lv_nmos w=0.15u l=0.16u m=1
xefp0 dp vdd bpf0 vss sg13_lv_nmos w=0.15u l=0.16u m=1
xsfn0 bnf0 gn0 mf0 vss sg13_lv_nmos w=0.15u l=0.16u m=1
xsfp0 bpf0 gp0 mf0 vss sg13_lv_nmos w=0.15u l=0.16u m=1
xrf0 mf0 cm vss vss sg13_lv_nmos w=0.15u l=0.5u m=1
xbf0 mf0 ib vss vss sg13_lv_nmos w=0.15u l=0.5u m=1

* weight 2
xefn1 dn vdd bnf1 vss sg13_lv_nmos w=0.15u l=0.16u m=2
xefp1 dp vdd bpf1 vss sg13_lv_nmos w=0.15u l=0.16u m=2
xsfn1 bnf1 gn1 mf1 vss sg13_lv_nmos w=0.15u l=0.16u m=2
xsfp1 bpf1 gp1 mf1 vss sg13_lv_nmos w=0.15u l=0.16u m=2
xrf1 mf1 cm vss vss sg13_lv_nmos w=0.15u l=0.5u m=2
xbf1 mf1 ib vss vss sg13_lv_nmos w=0.15u l=0.5u m=2

* weight 4
xefn2 dn vdd bnf2 vss sg13_lv_nmos w=0.15u l=0.16u m=4
xefp2 dp vdd bpf2 vss sg13_lv_nmos w=0.15u l=0.16u m=4
xsfn2 bnf2 gn2 mf2 vss sg13_lv_nmos w=0.15u l=0.16u m=4
xsfp2 bpf2 gp2 mf2 vss sg13_lv_nmos w=0.15u l=0.16u m=4
xrf2 mf2 cm vss vss sg13_lv_nmos w=0.15u l=0.5u m=4
xbf2 mf2 ib vss vss sg13_lv_nmos w=0.15u l=0.5u m=4

* weight 8
xefn3 dn vdd bnf3 vss sg13_lv_nmos w=0.15u l=0.16u m=8
xefp3 dp vdd bpf3 vss sg13_lv_nmos w=0.15u l=0.16u m=8
xsfn3 bnf3 gn3 mf3 vss sg13_lv_nmos w=0.15u l=0.16u m=8
xsfp3 bpf3 gp3 mf3 vss sg13_lv_nmos w=0.15u l=0.16u m=8
xrf3 mf3 cm vss vss sg13_lv_nmos w=0.15u l=0.5u m=8
xbf3 mf3 ib vss vss sg13_lv_nmos w=0.15u l=0.5u m=8

* weight 16
xefn4 dn vdd bnf4 vss sg13_lv_nmos w=0.15u l=0.16u m=16
xefp4 dp vdd bpf4 vss sg13_lv_nmos w=0.15u l=0.16u m=16
xsfn4 bnf4 gn4 mf4 vss sg13_lv_nmos w=0.15u l=0.16u m=16
xsfp4 bpf4 gp4 mf4 vss sg13_lv_nmos w=0.15u l=0.16u m=16
xrf4 mf4 cm vss vss sg13_lv_nmos w=0.15u l=0.5u m=16
xbf4 mf4 ib vss vss sg13_lv_nmos w=0.15u l=0.5u m=16

* weight 32
xefn5 dn vdd bnf5 vss sg13_lv_nmos w=0.15u l=0.16u m=32
xefp5 dp vdd bpf5 vss sg13_lv_nmos w=0.15u l=0.16u m=32
xsfn5 bnf5 gn5 mf5 vss sg13_lv_nmos w=0.15u l=0.16u m=32
xsfp5 bpf5 gp5 mf5 vss sg13_lv_nmos w=0.15u l=0.16u m=32
xrf5 mf5 cm vss vss sg13_lv_nmos w=0.15u l=0.5u m=32
xbf5 mf5 ib vss vss sg13_lv_nmos w=0.15u l=0.5u m=32

* weight 1, extra unit of a negative code
xefnx dn vdd bnfx vss sg13_lv_nmos w=0.15u l=0.16u m=1
xefpx dp vdd bpfx vss sg13_lv_nmos w=0.15u l=0.16u m=1
xsfnx bnfx vss mfx vss sg13_lv_nmos w=0.15u l=0.16u m=1
xsfpx bpfx c6 mfx vss sg13_lv_nmos w=0.15u l=0.16u m=1
xrfx mfx cm vss vss sg13_lv_nmos w=0.15u l=0.5u m=1
xbfx mfx ib vss vss sg13_lv_nmos w=0.15u l=0.5u m=1

* wire, the unit nodes are abutted diffusion with almost no route
cw_clkb clkb vss 1f
cw_dn dn vss 3f
cw_dp dp vss 3f
cw_cb0 cb0 vss 1f
cw_cb1 cb1 vss 1f
cw_cb2 cb2 vss 1f
cw_cb3 cb3 vss 1f
cw_cb4 cb4 vss 1f
cw_cb5 cb5 vss 1f
cw_cb6 cb6 vss 1f
cw_gn0 gn0 vss 2f
cw_gp0 gp0 vss 2f
cw_gn0a gn0a vss 0.1f
cw_gp0a gp0a vss 0.1f
cw_gn1 gn1 vss 2f
cw_gp1 gp1 vss 2f
cw_gn1a gn1a vss 0.1f
cw_gp1a gp1a vss 0.1f
cw_gn2 gn2 vss 2f
cw_gp2 gp2 vss 2f
cw_gn2a gn2a vss 0.1f
cw_gp2a gp2a vss 0.1f
cw_gn3 gn3 vss 2f
cw_gp3 gp3 vss 2f
cw_gn3a gn3a vss 0.1f
cw_gp3a gp3a vss 0.1f
cw_gn4 gn4 vss 2f
cw_gp4 gp4 vss 2f
cw_gn4a gn4a vss 0.1f
cw_gp4a gp4a vss 0.1f
cw_gn5 gn5 vss 2f
cw_gp5 gp5 vss 2f
cw_gn5a gn5a vss 0.1f
cw_gp5a gp5a vss 0.1f
cw_bnf0 bnf0 vss 0.05f
cw_bpf0 bpf0 vss 0.05f
cw_mf0 mf0 vss 0.05f
cw_bnf1 bnf1 vss 0.10f
cw_bpf1 bpf1 vss 0.10f
cw_mf1 mf1 vss 0.10f
cw_bnf2 bnf2 vss 0.20f
cw_bpf2 bpf2 vss 0.20f
cw_mf2 mf2 vss 0.20f
cw_bnf3 bnf3 vss 0.40f
cw_bpf3 bpf3 vss 0.40f
cw_mf3 mf3 vss 0.40f
cw_bnf4 bnf4 vss 0.80f
cw_bpf4 bpf4 vss 0.80f
cw_mf4 mf4 vss 0.80f
cw_bnf5 bnf5 vss 1.60f
cw_bpf5 bpf5 vss 1.60f
cw_mf5 mf5 vss 1.60f
cw_bnfx bnfx vss 0.05f
cw_bpfx bpfx vss 0.05f
cw_mfx mfx vss 0.05f
.ends rx_dac
