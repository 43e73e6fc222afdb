PYTHON ?= python3
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQUENCER_PORTS = vdd vss clk_fs rst_n mode1 mode0 data_up data_dn up dn
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PYTHONPATH := $(CURDIR)/python

# yosys-abc hangs with a long TMPDIR
export TMPDIR := /tmp

.PHONY: all build sequencer cosim cases layout merged path_resistance test pytest signoff clean

all: build
	signoff sim signoff/rfdac.toml system --corner tt

build: sequencer cosim cases layout merged

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv rtl/synth.tcl python/rfdac/gatespice.py
	mkdir -p build/sequencer
	OUT=build/sequencer yosys -q -c rtl/synth.tcl
	$(PYTHON) -m rfdac.gatespice build/sequencer/sequencer.json $(KIT_SPICE) $@ \
		--top sequencer --ports "$(SEQUENCER_PORTS)"

# the gate netlist as logic for the long benches, with the kit's functional cell models
cosim: build/cosim/sequencer.vvp

build/cosim/sequencer.vvp: benches/sequencer_cosim.v build/sequencer/sequencer.spice
	mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sequencer_cosim -o $@ benches/sequencer_cosim.v \
		build/sequencer/sequencer.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

cases: build/cases/rejection_codes.txt

layout: build/layout/npath.gds build/layout/quad_gen.gds

build/layout/npath.gds build/layout/quad_gen.gds &: layout/core.tcl layout/npath.tcl layout/quad_gen.tcl design/npath.spice
	mkdir -p build/layout
	OUT=$(CURDIR)/build/layout magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl \
		> build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s build/layout/npath.gds && test -s build/layout/quad_gen.gds

# the drawn blocks extracted, with their fingers and capacitor units merged for simulation
merged: build/merged/npath.spice build/merged/quad_gen.spice

build/merged/%.spice: build/layout/%.gds python/rfdac/merge.py
	mkdir -p build/merged
	signoff extract signoff/core.toml $*
	$(PYTHON) -m rfdac.merge build/extracted/$*.spice $@

# Magic's resistance extraction of filter path 1, at the kit's typical
# resistances and again with every metal layer and via at zero; not run by test.
# The zeroed copy of the kit's tech file is written outside the repository.
PATH_OUT ?= build/path_resistance
METAL_FREE ?= $(TMPDIR)/rfdac_metal_free
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

path_resistance: build/layout/npath.gds layout/path_resistance.tcl python/rfdac/path_resistance.py
	mkdir -p $(PATH_OUT)/kit $(PATH_OUT)/metal_free $(METAL_FREE)
	sed -E 's#^(\s*resist\s+\(allm[1-5]\)/metal[1-5]\s+)[0-9]+#\10#; s#^(\s*contact\s+(m2c|m3c|via3|via4)\s+)[0-9]+#\10#' \
		$(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech > $(METAL_FREE)/sky130A.tech
	for pass in kit metal_free; do \
		tech=; test $$pass = kit || tech=$(METAL_FREE)/sky130A.tech; \
		OUT=$(abspath $(PATH_OUT))/$$pass TECH=$$tech magic -dnull -noconsole -rcfile $(MAGICRC) \
			layout/path_resistance.tcl > $(PATH_OUT)/$$pass/magic.log 2>&1 \
			|| { tail -20 $(PATH_OUT)/$$pass/magic.log; exit 1; }; \
		test -s $(PATH_OUT)/$$pass/npath_path.res.ext || exit 1; \
	done
	$(PYTHON) -m rfdac.path_resistance $(PATH_OUT)/kit/npath_path.res.ext \
		$(PATH_OUT)/metal_free/npath_path.res.ext > $(PATH_OUT)/path_resistance.txt
	cat $(PATH_OUT)/path_resistance.txt

doc/layout.png: build/layout/npath.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

build/cases/rejection_codes.txt: $(wildcard python/rfdac/*.py)
	$(PYTHON) -m rfdac.bitstreams build/cases

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
