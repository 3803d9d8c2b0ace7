digital back end delays: rx_sr, rx_mux and rx_dff clock to q
.include corner.spice
.include ../cir/rx_sr.sp
.include ../cir/rx_mux.sp
.include ../cir/rx_dff.sp

* two-inverter driver behind each 50 ohm source, its last stage sized per pin for 40 to 60 ps edges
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

.param tper=1.25n tedge=80p
vdrv vdrv 0 {vdd}
vsr vsr 0 {vdd}
vmux vmux 0 {vdd}
vdff vdff 0 {vdd}

* latch with a decision every 1.25 ns, alternating, both inputs low in the slicer's reset half
vs sg 0 pulse(0 {vdd} 1.875n {tedge} {tedge} {tper/2-tedge} {2*tper})
vr rg 0 pulse(0 {vdd} 0.625n {tedge} {tedge} {tper/2-tedge} {2*tper})
rs sg sin 50
rr rg rin 50
xds sin s vdrv 0 driver wn=0.35u
xdr rin r vdrv 0 driver wn=0.25u
xsr s r qsr vsr 0 rx_sr
xsrload qsr 0 0 0 vdrv qsrload vdrv 0 rx_mux
cw_qsr qsr 0 3f

* mux select moving with d1 = 1 and d0 = 0, then with d1 = 0 and d0 = 1, then d1 moving with sel = 1
vsel selg 0 pwl(0 0 1n 0 1.08n {vdd} 2n {vdd} 2.08n 0 5n 0 5.08n {vdd} 6n {vdd} 6.08n 0 7n 0 7.08n {vdd})
vd1 d1g 0 pwl(0 {vdd} 4n {vdd} 4.08n 0 8n 0 8.08n {vdd} 9n {vdd} 9.08n 0)
vd0 d0g 0 pwl(0 0 4n 0 4.08n {vdd})
rsel selg seld 50
rd1 d1g d1d 50
rd0 d0g d0d 50
xdsel seld sel vdrv 0 driver wn=0.6u
xdd1 d1d d1 vdrv 0 driver wn=0.35u
xdd0 d0d d0 vdrv 0 driver wn=0.35u
xmux d0 d1 sel 0 0 qmux vmux 0 rx_mux
xmuxsel 0 vdrv qmux 0 0 qmuxsel vdrv 0 rx_mux
xmuxff qmux clk qmuxff vdrv 0 rx_dff
cw_qmux qmux 0 5f

* forced mux on drivers of its own, value picks the input while sel keeps moving
vvalue valueg 0 pwl(0 0 5n 0 5.08n {vdd})
rvalue valueg valued 50
xdvalue valued value vdrv 0 driver
xdself seld self vdrv 0 driver wn=0.6u
xdd1f d1d d1f vdrv 0 driver wn=0.35u
xdd0f d0d d0f vdrv 0 driver wn=0.35u
xmuxforce d0f d1f self vdrv value qforce vdrv 0 rx_mux
xforceload qforce vdrv 0 load

* mux at its highest rate, q toggling every clock period, for the supply current
vmuxact vmuxact 0 {vdd}
vtog togg 0 pulse(0 {vdd} 0.3125n {tedge} {tedge} {tper-tedge} {2*tper})
rtog togg togd 50
xdtog togd tog vdrv 0 driver wn=0.6u
xmuxact 0 vdrv tog 0 0 qact vmuxact 0 rx_mux
xmuxactsel 0 vdrv qact 0 0 qactsel vdrv 0 rx_mux
xmuxactff qact clk qactff vdrv 0 rx_dff
cw_qact qact 0 5f

* flop at 800 MHz, data moving midway between edges every second cycle
vclk clkg 0 pulse(0 {vdd} 0.3125n {tedge} {tedge} {tper/2-tedge} {tper})
vdat datg 0 pulse(0 {vdd} 0.9375n {tedge} {tedge} {2*tper-tedge} {4*tper})
rclk clkg clkd 50
rdat datg datd 50
xdclk clkd clk vdrv 0 driver wn=0.4u
xddat datd dat vdrv 0 driver wn=0.2u
xdff dat clk qff vdff 0 rx_dff
xffload qff vdrv 0 load

.tran 2p 10n

.meas tran sr_set trig v(s) val='vdd/2' td=1.5n rise=1 targ v(qsr) val='vdd/2' td=1.5n rise=1
.meas tran sr_reset trig v(r) val='vdd/2' td=2.5n rise=1 targ v(qsr) val='vdd/2' td=2.5n fall=1
.meas tran mux_sel_up_q_up trig v(sel) val='vdd/2' td=0.5n rise=1 targ v(qmux) val='vdd/2' td=0.5n rise=1
.meas tran mux_sel_down_q_down trig v(sel) val='vdd/2' td=1.5n fall=1 targ v(qmux) val='vdd/2' td=1.5n fall=1
.meas tran mux_d0_up_q_up trig v(d0) val='vdd/2' td=3.5n rise=1 targ v(qmux) val='vdd/2' td=3.5n rise=1
.meas tran mux_sel_up_q_down trig v(sel) val='vdd/2' td=4.5n rise=1 targ v(qmux) val='vdd/2' td=4.5n fall=1
.meas tran mux_sel_down_q_up trig v(sel) val='vdd/2' td=5.5n fall=1 targ v(qmux) val='vdd/2' td=5.5n rise=1
.meas tran mux_d1_up_q_up trig v(d1) val='vdd/2' td=7.5n rise=1 targ v(qmux) val='vdd/2' td=7.5n rise=1
.meas tran mux_d1_down_q_down trig v(d1) val='vdd/2' td=8.5n fall=1 targ v(qmux) val='vdd/2' td=8.5n fall=1
.meas tran dff_clk_q_up trig v(clk) val='vdd/2' td=1.3n rise=1 targ v(qff) val='vdd/2' td=1.3n rise=1
.meas tran dff_clk_q_down trig v(clk) val='vdd/2' td=3.8n rise=1 targ v(qff) val='vdd/2' td=3.8n fall=1
.meas tran edge_clk_rise trig v(clk) val='0.2*vdd' td=2n rise=1 targ v(clk) val='0.8*vdd' td=2n rise=1
.meas tran edge_clk_fall trig v(clk) val='0.8*vdd' td=2n fall=1 targ v(clk) val='0.2*vdd' td=2n fall=1
.meas tran edge_s_rise trig v(s) val='0.2*vdd' td=1.5n rise=1 targ v(s) val='0.8*vdd' td=1.5n rise=1
.meas tran edge_sel_rise trig v(sel) val='0.2*vdd' td=0.5n rise=1 targ v(sel) val='0.8*vdd' td=0.5n rise=1
.meas tran edge_d1_rise trig v(d1) val='0.2*vdd' td=7.5n rise=1 targ v(d1) val='0.8*vdd' td=7.5n rise=1
.meas tran edge_r_rise trig v(r) val='0.2*vdd' td=2.5n rise=1 targ v(r) val='0.8*vdd' td=2.5n rise=1
.meas tran edge_dat_rise trig v(dat) val='0.2*vdd' rise=1 targ v(dat) val='0.8*vdd' rise=1
.meas tran edge_dat_fall trig v(dat) val='0.8*vdd' fall=1 targ v(dat) val='0.2*vdd' fall=1
.meas tran edge_d1_fall trig v(d1) val='0.8*vdd' td=8.5n fall=1 targ v(d1) val='0.2*vdd' td=8.5n fall=1
.meas tran edge_sel_fall trig v(sel) val='0.8*vdd' td=1.5n fall=1 targ v(sel) val='0.2*vdd' td=1.5n fall=1
.meas tran force_a find v(qforce) at=3n
.meas tran force_b find v(qforce) at=4.8n
.meas tran force_c find v(qforce) at=5.8n
.meas tran force_d find v(qforce) at=8.8n
.meas tran force_errors param='(force_a > vdd/2) + (force_b < vdd/2) + (force_c > vdd/2) + (force_d < vdd/2)'
.meas tran i_sr avg i(vsr) from=2.5n to=7.5n
.meas tran i_mux avg i(vmuxact) from=0.5625n to=8.0625n
.meas tran i_dff avg i(vdff) from=1.5625n to=6.5625n
.end
