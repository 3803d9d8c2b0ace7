.subckt rx_demux4 din clk clk200 q0 q1 q2 q3 vdd vss

* shift register on the rising edge of clk, newest bit in stage3
xshift3 din clk stage3 vdd vss rx_dff
xshift2 stage3 clk stage2 vdd vss rx_dff
xshift1 stage2 clk stage1 vdd vss rx_dff
xshift0 stage1 clk stage0 vdd vss rx_dff

* load clock, inverted so that the output flops take the falling edge of clk200, sized for four flop clock inputs
xldn load clk200 vss vss sg13_lv_nmos w=0.4u l=0.13u
xldp load clk200 vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* output registers, q0 takes the oldest bit
xout0 stage0 load q0 vdd vss rx_dff
xout1 stage1 load q1 vdd vss rx_dff
xout2 stage2 load q2 vdd vss rx_dff
xout3 stage3 load q3 vdd vss rx_dff

cw_stage3 stage3 vss 2f $ wire
cw_stage2 stage2 vss 2f $ wire
cw_stage1 stage1 vss 2f $ wire
cw_stage0 stage0 vss 2f $ wire
cw_load load vss 3f $ wire

.ends rx_demux4
