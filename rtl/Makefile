SOURCES := $(shell cat sources.f)
TOP     := rx_logic
BUILD   := ../build/rtl
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all lint synth standin clean

all: lint synth

lint:
	verilator --lint-only -Wall --top-module $(TOP) $(SOURCES)

synth: $(BUILD)/$(TOP).v
	@awk '$$NF == "cells" {print "cells = " $$1}' $(BUILD)/stat.txt
	@echo "synth: netlist $<, log $(BUILD)/synth.log"

# abc writes its scratch files under TMPDIR and hangs on a long path
$(BUILD)/$(TOP).v: $(SOURCES) sources.f synth.ys Makefile
	@test -f "$(LIBERTY)" || { echo "synth: no Liberty at $(LIBERTY)" >&2; exit 1; }
	@mkdir -p $(BUILD)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) SOURCES="$(SOURCES)" OUTPUT=$@.tmp \
	  yosys -l $(BUILD)/synth.log -c synth.ys > /dev/null
	@mv $@.tmp $@

standin: $(SOURCES) ../tb/reset/standin_tb.sv ../tb/rx_logic_ports.svh
	@mkdir -p $(BUILD)
	iverilog -g2012 -I ../tb -s standin_tb -o $(BUILD)/standin_tb.vvp $(SOURCES) ../tb/reset/standin_tb.sv
	vvp -n $(BUILD)/standin_tb.vvp | tee $(BUILD)/standin.log
	@grep -q '^failures = 0$$' $(BUILD)/standin.log

clean:
	rm -rf $(BUILD)
