CORNER ?= typ
PYTHON ?= python3
CONFIG := signoff/lompulse.toml
BLOCK_CONFIG := benches/blocks/blocks.toml
RTL := rtl/trim_ctrl.sv rtl/trim_cosim.sv rtl/trim_cosim_macro.sv
BLOCKS = $(shell awk -F'"' '/^\[\[/ { section = $$0 } section == "[[bench]]" && /^name *=/ && $$2 != "pulser" { print $$2 }' $(BLOCK_CONFIG))
CROSSED := fast_low,slow_high,slow_cold
RUN := build/sim

# matplotlib needs a writable configuration folder, and HOME may be empty
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: all deps rtl test check doublet pulser pulser_crossed blocks crossed drift model signoff plots clean logic

all: rtl

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir \
	  numpy scipy pytest matplotlib

rtl: build/rtl/trim_cosim.vvp build/rtl/trim_cosim_macro.vvp

build/rtl/trim_cosim.vvp: rtl/trim_ctrl.sv rtl/trim_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s trim_cosim -o $@ $^

build/rtl/trim_cosim_macro.vvp: rtl/trim_ctrl.sv rtl/trim_cosim_macro.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s trim_cosim_macro -o $@ $^

test: rtl
	$(PYTHON) -m pytest -q tests

check: deps rtl test

# every bench target builds the layout and the cosimulation it simulates; a deck that never
# instantiates d_cosim still reads the models of benches/fixtures.inc, which name the logic's build

# the macro at the typical search's code with one trigger, in a few minutes
# (run folder $(RUN)/doublet/$(CORNER)/spec/doublet/$(CORNER))
doublet: deps rtl layout
	signoff sim $(CONFIG) doublet --corner $(CORNER) -j 1 --out $(RUN)/doublet/$(CORNER)
	$(PYTHON) -m measurements.single --dir $(RUN)/doublet/$(CORNER)/spec/doublet/$(CORNER) \
	  --plot $(RUN)/doublet/$(CORNER)/doublet.png

# the whole pulser with its searches (run folder $(RUN)/pulser/$(CORNER)/spec/pulser/$(CORNER))
pulser: rtl layout
	signoff sim $(CONFIG) pulser --corner $(CORNER) -j 1 --out $(RUN)/pulser/$(CORNER)
	$(PYTHON) -m measurements.pulser --dir $(RUN)/pulser/$(CORNER)/spec/pulser/$(CORNER) \
	  --plot $(RUN)/pulser/$(CORNER)/doublet.png

# the whole pulser with its search at the crossed corners, one core each, with the figures in one
# dated file
PULSER_CROSSED := fast_low slow_high

pulser_crossed: rtl layout
	mkdir -p build/crossed
	status=0; result=build/crossed/pulser-$$(date -u +%Y-%m-%d).txt; \
	echo "pulser at $(PULSER_CROSSED), $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)" > $$result; \
	pids=""; for corner in $(PULSER_CROSSED); do \
	  signoff sim $(BLOCK_CONFIG) pulser --corner $$corner -j 1 --out $(RUN)/pulser_crossed/$$corner \
	    > build/crossed/pulser-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(foreach corner,$(PULSER_CROSSED),build/crossed/pulser-$(corner).log) >> $$result; \
	echo "written $$result"; exit $$status

blocks: rtl layout
	for block in $(BLOCKS); do \
	  signoff sim $(BLOCK_CONFIG) $$block --corner $(CORNER) -j 1 \
	    --out $(RUN)/blocks/$$block/$(CORNER) || exit 1; \
	done

# every block bench at the crossed corners and slow_cold, with the figures in one dated file
crossed: rtl layout
	mkdir -p build/crossed
	status=0; result=build/crossed/crossed-$$(date -u +%Y-%m-%d).txt; \
	echo "block benches at $(CROSSED), $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git rev-parse --short HEAD)" > $$result; \
	for block in $(BLOCKS); do \
	  echo "== $$block" >> $$result; \
	  signoff sim $(BLOCK_CONFIG) $$block --corner $(CROSSED) -j 1 \
	    --out $(RUN)/crossed/$$block >> $$result 2>&1 || status=1; \
	done; \
	echo "written $$result"; exit $$status

# lobes at code 6 with VDD stepped by 5 % inside the supply range, at each locked corner
drift: rtl layout
	mkdir -p build/drift
	rm -f build/drift/drift.txt
	for step in typ:1.14,1.2,1.26 slow_cold:1.08,1.134 slow_hot:1.08,1.134 fast_hot:1.254,1.32; do \
	  corner=$${step%%:*}; \
	  signoff sim $(BLOCK_CONFIG) lobes --corner $$corner --at vdd=$${step#*:} -j 1 \
	    --out $(RUN)/drift/$$corner >> build/drift/drift.txt || exit 1; \
	done
	grep '^lobes' build/drift/drift.txt

# model bench at every locked corner, then the model's records and the lobe plot in doc/
MODEL_CORNERS := typ slow_cold slow_hot fast_hot

model: rtl layout
	for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out $(RUN)/model/$$corner || exit 1; \
	done
	$(PYTHON) -m measurements.model_records --runs $(RUN)/model --out doc

signoff: rtl layout logic
	signoff run $(CONFIG)

# datasheet plots from the pulser waveforms of a sign-off run, each plot naming the run
SIGNOFF_RUN ?= build/signoff/lompulse/spec
RUN_NAME ?= $(SIGNOFF_RUN)

plots:
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots.py --dir $(SIGNOFF_RUN) --run "$(RUN_NAME)" --out doc

clean:
	rm -rf build

# drawn core: the GDS, and the cells without their estimated wire loads for the layout compare
LAYOUT_CELLS := $(wildcard cells/*.sp)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

.PHONY: layout

layout: build/layout/core_pex.spice build/layout/core_fingers.spice

# the extraction that signoff/lompulse.toml simulates: Magic's, with the fingers of each device merged
build/layout/core_pex.spice: build/layout/core.gds $(patsubst cells/%,build/layout/cells/%,$(LAYOUT_CELLS)) layout/merge.py
	signoff extract signoff/core.toml core
	$(PYTHON) layout/merge.py build/extracted/core.spice $@

# the imbalance bench's core: the same extraction with every finger its own device, because m
# copies share one width and length mismatch draw
CORE_BLOCKS := xline1_ xline2_ xglitch_ xbridge_ xarm_ xring_ xdring_ b_gap

build/layout/core_fingers.spice: build/layout/core_pex.spice layout/merge.py
	$(PYTHON) layout/merge.py $(addprefix --keep ,$(CORE_BLOCKS)) --name core_fingers \
	  build/extracted/core.spice $@

build/layout/core.gds: layout/core.py $(LAYOUT_CELLS)
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/core.py $@

build/layout/cells/%.sp: cells/%.sp
	mkdir -p $(dir $@)
	grep -v '^cw_' $< > $@

# switched trim logic: the kit's flow into build/flow, and its netlist as kit-cell SPICE
FLOW_SOURCES := rtl/trim_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl) flow/run.sh

logic: build/logic/trim_ctrl.sp

# the flow starts afresh, because its own make does not see every change of the configuration
build/logic/trim_ctrl.sp: $(FLOW_SOURCES) flow/netlist_spice.py
	rm -rf build/flow
	flow/run.sh build/flow
	$(PYTHON) flow/netlist_spice.py build/flow/results/ihp-sg13g2/trim_ctrl/base/6_final.v $@
