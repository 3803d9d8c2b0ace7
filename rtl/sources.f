rx_pkg.sv
rx_gearbox.sv
rx_prbs_check.sv
rx_regs.sv
rx_thresholds.sv
rx_sequencer.sv
rx_logic.sv
