.subckt rx_slice padp padn ck0 ck180 rst_n dac_e0_6 dac_e0_5 dac_e0_4 dac_e0_3 dac_e0_2 dac_e0_1
+ dac_e0_0 dac_e1_6 dac_e1_5 dac_e1_4 dac_e1_3 dac_e1_2 dac_e1_1 dac_e1_0 dac_o0_6 dac_o0_5 dac_o0_4
+ dac_o0_3 dac_o0_2 dac_o0_1 dac_o0_0 dac_o1_6 dac_o1_5 dac_o1_4 dac_o1_3 dac_o1_2 dac_o1_1 dac_o1_0
+ shift_on shift1 shift0 sel_force sel_value cal_short d7 d6 d5 d4 d3 d2 d1 d0 clk200 vdd vss

* pads and termination
xpadp padp vdd vss rx_pad
xpadn padn vdd vss rx_pad
xterm padp padn cal_short vdd vss rx_term

* bias
xbias ib_instage ib_ctle ib_dac vdd vss rx_bias

* front end
xinstage padp padn isp isn ib_instage vdd vss rx_instage
xctle isp isn ctp ctn cm ib_ctle shift_on shift1 shift0 vdd vss rx_ctle

* clocks
xclkbuf ck0 ck180 cks0 cks180 ckd0 ckd180 vdd vss rx_clkbuf

* slicers and their dacs, even phase on cks0, odd on cks180
xsa_e0 ctp ctn cks0 sp_e0 sn_e0 intp_e0 intn_e0 vdd vss rx_sa
xsa_e1 ctp ctn cks0 sp_e1 sn_e1 intp_e1 intn_e1 vdd vss rx_sa
xsa_o0 ctp ctn cks180 sp_o0 sn_o0 intp_o0 intn_o0 vdd vss rx_sa
xsa_o1 ctp ctn cks180 sp_o1 sn_o1 intp_o1 intn_o1 vdd vss rx_sa
xdac_e0 intp_e0 intn_e0 cks0 cm ib_dac dac_e0_6 dac_e0_5 dac_e0_4 dac_e0_3 dac_e0_2 dac_e0_1 dac_e0_0 vdd vss rx_dac
xdac_e1 intp_e1 intn_e1 cks0 cm ib_dac dac_e1_6 dac_e1_5 dac_e1_4 dac_e1_3 dac_e1_2 dac_e1_1 dac_e1_0 vdd vss rx_dac
xdac_o0 intp_o0 intn_o0 cks180 cm ib_dac dac_o0_6 dac_o0_5 dac_o0_4 dac_o0_3 dac_o0_2 dac_o0_1 dac_o0_0 vdd vss rx_dac
xdac_o1 intp_o1 intn_o1 cks180 cm ib_dac dac_o1_6 dac_o1_5 dac_o1_4 dac_o1_3 dac_o1_2 dac_o1_1 dac_o1_0 vdd vss rx_dac

* decision latches
xsr_e0 sp_e0 sn_e0 q_e0 vdd vss rx_sr
xsr_e1 sp_e1 sn_e1 q_e1 vdd vss rx_sr
xsr_o0 sp_o0 sn_o0 q_o0 vdd vss rx_sr
xsr_o1 sp_o1 sn_o1 q_o1 vdd vss rx_sr

* unrolled select, each phase chooses by the other phase's last bit
xmux_e q_e0 q_e1 mux_o sel_force sel_value mux_e vdd vss rx_mux
xmux_o q_o0 q_o1 mux_e sel_force sel_value mux_o vdd vss rx_mux

* retiming on the opposite phase
* a mux output holds only until the other phase decides, so the even one is caught on
* ckd180 and the odd one on ckd0
xret_e mux_e ckd180 ret_e vdd vss rx_dff
xret_o mux_o ckd0 ret_o vdd vss rx_dff

* divide-by-four and demux, both shift registers on ckd180
xdiv ckd0 rst_n clk200 vdd vss rx_div4
xdmx_e ret_e ckd180 clk200 d0 d2 d4 d6 vdd vss rx_demux4
xdmx_o ret_o ckd180 clk200 d1 d3 d5 d7 vdd vss rx_demux4

* top-level routes
cw_isp isp vss 3f $ wire
cw_isn isn vss 3f $ wire
cw_ctp ctp vss 5f $ wire
cw_ctn ctn vss 5f $ wire
cw_cm cm vss 5f $ wire
cw_ib_instage ib_instage vss 2f $ wire
cw_ib_ctle ib_ctle vss 2f $ wire
cw_ib_dac ib_dac vss 5f $ wire
cw_cks0 cks0 vss 5f $ wire
cw_cks180 cks180 vss 5f $ wire
cw_ckd0 ckd0 vss 5f $ wire
cw_ckd180 ckd180 vss 5f $ wire
cw_sp_e0 sp_e0 vss 2f $ wire
cw_sn_e0 sn_e0 vss 2f $ wire
cw_q_e0 q_e0 vss 2f $ wire
cw_sp_e1 sp_e1 vss 2f $ wire
cw_sn_e1 sn_e1 vss 2f $ wire
cw_q_e1 q_e1 vss 2f $ wire
cw_sp_o0 sp_o0 vss 2f $ wire
cw_sn_o0 sn_o0 vss 2f $ wire
cw_q_o0 q_o0 vss 2f $ wire
cw_sp_o1 sp_o1 vss 2f $ wire
cw_sn_o1 sn_o1 vss 2f $ wire
cw_q_o1 q_o1 vss 2f $ wire
cw_mux_e mux_e vss 2f $ wire
cw_mux_o mux_o vss 2f $ wire
cw_ret_e ret_e vss 2f $ wire
cw_ret_o ret_o vss 2f $ wire

.ends rx_slice
