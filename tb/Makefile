ROOT    := ..
BUILD   := $(ROOT)/build
MODEL   := $(addprefix $(ROOT)/model/sv/, rx_model_pkg.sv rx_time_model.sv rx_clock_model.sv \
             rx_far_end_model.sv rx_channel_model.sv rx_noise_model.sv rx_slicer_model.sv rx_sr_model.sv \
             rx_mux_model.sv rx_dff_model.sv rx_div4_model.sv rx_demux4_model.sv rx_slice_model.sv)
RTL     := $(addprefix $(ROOT)/rtl/, $(shell cat $(ROOT)/rtl/sources.f))
SOURCES := $(MODEL) $(RTL) rx_tb.sv

# the model steps at ui/32, which is not a whole number of picoseconds
VERILATOR_FLAGS := -I$(ROOT)/tb --binary --timing --no-sched-zero-delay -O3 --timescale 1ps/1fs \
                   --top-module rx_tb --build-jobs 2 -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL

.PHONY: all train logic clean

all: train logic

train: $(BUILD)/model/rx_train

logic: $(BUILD)/tb/rx_logic_tb

$(BUILD)/model/rx_train: $(SOURCES) rx_logic_ports.svh Makefile $(ROOT)/rtl/sources.f
	@mkdir -p $(BUILD)/model
	verilator $(VERILATOR_FLAGS) -Mdir $(BUILD)/model/obj -o rx_train $(SOURCES)
	cp $(BUILD)/model/obj/rx_train $@

# the testbench cases and the harness are one binary, chosen by +case
$(BUILD)/tb/rx_logic_tb: $(BUILD)/model/rx_train
	@mkdir -p $(BUILD)/tb
	cp $< $@

clean:
	rm -rf $(BUILD)/model/obj $(BUILD)/model/rx_train $(BUILD)/tb/rx_logic_tb
