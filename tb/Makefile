ROOT    := ..
BUILD   := $(ROOT)/build
MODEL   := $(addprefix $(ROOT)/model/sv/, rx_model_pkg.sv rx_time_model.sv rx_clock_model.sv \
             rx_far_end_model.sv rx_channel_model.sv rx_noise_model.sv rx_slicer_model.sv rx_sr_model.sv \
             rx_mux_model.sv rx_dff_model.sv rx_div4_model.sv rx_demux4_model.sv rx_slice_model.sv)
RTL     := $(addprefix $(ROOT)/rtl/, $(shell cat $(ROOT)/rtl/sources.f))
SOURCES := $(MODEL) $(RTL) rx_tb.sv

# training library, linked into the model through DPI-C
SW         := $(ROOT)/sw
SW_OBJECTS := $(BUILD)/model/sw/rx_train.o $(BUILD)/model/sw/rx_dpi.o
SW_CFLAGS  := -std=c99 -O2 -Wall -Wextra -pedantic

# the model steps at ui/32, which is not a whole number of picoseconds
VERILATOR_FLAGS := -I$(ROOT)/tb --binary --timing --no-sched-zero-delay -O3 --timescale 1ps/1fs \
                   --top-module rx_tb --build-jobs 2 -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL

.PHONY: all train logic clean

all: train logic

train: $(BUILD)/model/rx_train

logic: $(BUILD)/tb/rx_logic_tb

$(BUILD)/model/sw/%.o: $(SW)/%.c $(SW)/rx_train.h $(SW)/rx_train_regs.h Makefile
	@mkdir -p $(dir $@)
	$(CC) $(SW_CFLAGS) -c $< -o $@

# the binary is removed first, since Verilator's own make does not relink for a changed object
$(BUILD)/model/rx_train: $(SOURCES) $(SW_OBJECTS) rx_logic_ports.svh Makefile $(ROOT)/rtl/sources.f
	@mkdir -p $(BUILD)/model
	rm -f $(BUILD)/model/obj/rx_train
	verilator $(VERILATOR_FLAGS) -LDFLAGS -pthread -Mdir $(BUILD)/model/obj -o rx_train $(SOURCES) \
	  $(abspath $(SW_OBJECTS))
	cp $(BUILD)/model/obj/rx_train $@

# the testbench cases and the harness are one binary, chosen by +case
$(BUILD)/tb/rx_logic_tb: $(BUILD)/model/rx_train
	@mkdir -p $(BUILD)/tb
	cp $< $@

clean:
	rm -rf $(BUILD)/model/obj $(BUILD)/model/sw $(BUILD)/model/rx_train $(BUILD)/tb/rx_logic_tb
