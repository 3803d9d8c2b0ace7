PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := "tt 1.2 27" "ss 1.14 100" "ff 1.26 0"
CROSSED := "ss 1.14 0" "ff 1.26 100"

.PHONY: all test unit signoff lane model channel instage-sweeps instage-benches clean

all: channel

channel:
	$(PYTHON) model/channel.py

unit: channel
	$(PYTHON) -m pytest -q tests

signoff: channel
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

lane: channel
	signoff sim signoff/rx.toml lane --corner tt

model: channel
	signoff sim signoff/rx.toml model --corner tt

instage-sweeps:
	@for corner in $(CORNERS) $(CROSSED); do \
	  tools/bench.sh benches/instage_devices.sp $$corner || exit 1; \
	  tools/bench.sh benches/instage_gm.sp $$corner || exit 1; \
	done

instage-benches:
	@for corner in $(CORNERS) $(CROSSED); do for deck in ac dc; do \
	  tools/bench.sh benches/instage_$$deck.sp $$corner || exit 1; done; done
	@for corner in $(CORNERS); do for deck in op hyst tran cmstep; do \
	  tools/bench.sh benches/instage_$$deck.sp $$corner || exit 1; done; done

clean:
	rm -rf build
