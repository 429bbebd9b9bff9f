CORNER ?= typ
PYTHON ?= python3
RTL := rtl/trim_ctrl.sv rtl/trim_cosim.sv
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

.PHONY: all rtl test pulser blocks signoff clean

all: rtl

rtl: build/rtl/trim_cosim.vvp

build/rtl/trim_cosim.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

test: rtl
	$(PYTHON) -m pytest -q tests

pulser: rtl
	$(PYTHON) scripts/rundeck.py benches/pulser.sp --corner $(CORNER) --out build/sim/pulser/$(CORNER)
	$(PYTHON) -m measurements.pulser --dir build/sim/pulser/$(CORNER) --plot build/sim/pulser/$(CORNER)/doublet.png

blocks: rtl
	for block in $(BLOCKS); do \
	  $(PYTHON) scripts/rundeck.py benches/blocks/$$block.sp --corner $(CORNER) --out build/sim/blocks/$$block/$(CORNER) || exit 1; \
	done

signoff: rtl
	signoff run signoff/lompulse.toml

clean:
	rm -rf build
