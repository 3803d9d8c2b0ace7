current_design rx_logic
source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk200 -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk200]
set_clock_uncertainty -hold 0.05 [get_clocks clk200]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set slice_outputs [get_ports {dac_e0[*] dac_e1[*] dac_o0[*] dac_o1[*] shift_on shift[*] sel_force sel_value
                              cal_short sender_idle train_done train_fail}]

# d leaves the slice's demux 0.14 to 0.35 ns after the fall of clk200 at the port (its flip-flop's clock
# to q at ff and ss), plus an inverter and the wire, and is taken on the next rise
set_input_delay -clock clk200 -clock_fall -max 0.8 [get_ports {d[*]}]
set_input_delay -clock clk200 -clock_fall -min 0.1 [get_ports {d[*]}]

# the APB master is a digital block on clk200 whose registers take the clock about when these do, so its
# budgets count from the mean clock arrival at the registers: 30% of the period for its clock to q and
# the bus, and 30% for the bus and its setup on the read data, which leaves 40% for the paths that run
# straight through (penable to pslverr)
set apb_clock [at_mean_arrival clk200]
set_input_delay {*}$apb_clock -max 1.5 $apb_inputs
set_input_delay {*}$apb_clock -min 0.2 $apb_inputs
set_output_delay {*}$apb_clock -max 1.5 $apb_outputs
set_output_delay {*}$apb_clock -min 0.0 $apb_outputs

# paddr and psel are set in the APB setup phase and held through the access phase, at whose end the
# master takes prdata and pslverr, so the paths between them have two periods
set apb_setup_inputs [get_ports {psel paddr[*]}]
set apb_read_outputs [get_ports {prdata[*] pslverr}]
set_multicycle_path -setup 2 -from $apb_setup_inputs -to $apb_read_outputs
set_multicycle_path -hold 1 -from $apb_setup_inputs -to $apb_read_outputs

# the codes and controls reach the slice's DACs, muxes and switches, which hold no register of this
# clock, and a flush of 16 cycles follows every change; train_done and train_fail are status levels.
# One period less 1 ns is left for the wire and the receiving gates.
set_output_delay -clock clk200 -max 1.0 $slice_outputs
set_output_delay -clock clk200 -min 0.0 $slice_outputs

# rst_n is asynchronous and clears only the reset synchroniser, which retimes its release: bound the
# path within one period and leave it without a hold check
set_input_delay -clock clk200 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# word_clk is the gearbox's toggle flop, divided by 2 from clk200, and word is timed against it at the
# port. A generated clock on the flop's own output crashes the tree builder, one on the port crashes
# timing-driven placement, and with two corners in one session OpenSTA gives it the fast corner's
# latency against slow data and the reverse, which the flow would repair with delay cells on word.
# word_clk and word's budgets are therefore created only once the tree is built and one corner is
# loaded, as in flow/sta.tcl, and word is left unconstrained in the flow.
if {[info exists ::clock_tree_built] && $::clock_tree_built && ![sta::multi_scene]} {
  create_generated_clock -name word_clk -source [get_ports clk] -divide_by 2 [get_ports word_clk]
  set_propagated_clock [get_clocks word_clk]

  # 0.5 ns for the user's setup and the skew between the pins, and a clock tree of up to 4 ns at the user
  set_output_delay -clock word_clk -max 0.5 [get_ports {word[*]}]
  set_output_delay -clock word_clk -min -4.0 [get_ports {word[*]}]

  # word changes only on the clk200 edge that takes word_clk low, never on the one that takes it high,
  # so its hold check moves one clk200 period later, to the change that follows the capture edge
  set_multicycle_path -hold 1 -start -from [get_clocks clk200] -to [get_ports {word[*]}]
} else {
  # until then word_clk is timed as data of clk200, so that placement and repair keep its port within 0.9 ns
  # of the registers' clock. The user's hold budget above lets word_clk trail word by about 1 ns, and
  # without this the fanout buffers of the toggle flop put the port two buffers deep.
  set_output_delay {*}[at_mean_arrival clk200] -max 4.0 [get_ports word_clk]
}
