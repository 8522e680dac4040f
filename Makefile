# unfold15t library

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV := .venv
PYTHON3 := $(shell command -v python3.11 || command -v python3)
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CELLS := INV_8 MUX2_4 MUX4_4 XOR2_4 GDIAND2_4 TAP FILL1 FILL4
BUILD := build
BLOCK := $(BUILD)/block
TECH_LEF := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
TECHNOLOGY := $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt
BLOCK_LEFS := lef/unfold15t.tlef $(CELLS:%=$(BUILD)/lef/%.lef)
MODELS := $(CELLS:%=$(BUILD)/verilog/%.v)
TIMEFORMAT := %R s elapsed, %U s user, %S s system
export TIMEFORMAT

# No half-written targets
.DELETE_ON_ERROR:

# Generator sources, without the characteriser and the model writers
SOURCES := $(filter-out unfold_pass/liberty.py unfold_pass/specify.py,$(wildcard unfold_pass/*.py)) templates/unfold15t.toml
CORNERS := tt_025C_1v80 ss_100C_1v60
TYPICAL := tt_025C_1v80
LOGIC_CELLS := INV_8 MUX2_4 MUX4_4 XOR2_4 GDIAND2_4
LIBS := $(CORNERS:%=$(BUILD)/lib/unfold15t__%.lib)
RECIPES := $(LOGIC_CELLS:%=cells/%/recipe.toml)
JOBS ?=

.PHONY: all cells block lib views check test signoff study clean

all: cells block lib

# Set up the Python environment
$(VENV)/bin/unfold-pass: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# Build every cell whose schematic, recipe, rule table or generator changed
cells: $(CELLS:%=$(BUILD)/gds/%.gds)

.SECONDEXPANSION:
$(BUILD)/gds/%.gds: cells/$$*/$$*.cdl $$(wildcard cells/$$*/recipe.toml) $(SOURCES) $(VENV)/bin/unfold-pass
	unfold-pass build --build $(BUILD) $*

# Map, place and route the block
block: $(BLOCK)/proof.log $(BLOCK)/6_final.gds $(BLOCK)/simulation.log

$(BLOCK)/shifter.v: block/rtl/shifter.sv block/map.tcl block/techmap.v block/cells.v
	@echo "== mapping"
	rm -f $(BLOCK)/proof.log* $(BLOCK)/6_final.* $(BLOCK)/simulation.log*
	time TMPDIR=/tmp BLOCK_NETLIST=$@ yosys -q -c block/map.tcl

# Prove the mapped netlist equal to the RTL
$(BLOCK)/proof.log: $(BLOCK)/shifter.v block/prove.tcl block/rtl/shifter.sv $(CELLS:%=$(BUILD)/gds/%.gds)
	@echo "== equivalence proof"
	time TMPDIR=/tmp BLOCK_NETLIST=$< BLOCK_MODELS="$(MODELS)" yosys -q -c block/prove.tcl | tee $@.part
	mv $@.part $@

# Simulate the routed netlist against the RTL
$(BLOCK)/simulation.log: $(BLOCK)/6_final.odb block/simulate.sh block/shifter_tb.v block/rtl/shifter.sv $(CELLS:%=$(BUILD)/gds/%.gds)
	@echo "== gate-level simulation"
	time TMPDIR=/tmp BLOCK_NETLIST=$(BLOCK)/6_final.v BLOCK_MODELS="$(MODELS)" BLOCK_WORK=$(BLOCK) block/simulate.sh | tee $@.part
	mv $@.part $@

$(BLOCK)/settings.tcl: templates/unfold15t.toml unfold_pass/template.py $(VENV)/bin/unfold-pass
	mkdir -p $(BLOCK)
	$(PYTHON) -m unfold_pass.template > $@

# Route only a proven netlist
$(BLOCK)/6_final.odb: $(BLOCK)/shifter.v $(BLOCK)/proof.log $(BLOCK)/settings.tcl flow/block.tcl $(BLOCK_LEFS)
	@echo "== place and route"
	rm -f $(BLOCK)/6_final.* $(BLOCK)/simulation.log*
	time BLOCK_SETTINGS=$(BLOCK)/settings.tcl BLOCK_NETLIST=$< BLOCK_TOP=shifter BLOCK_OUT=$(BLOCK) \
	  BLOCK_LEFS="$(BLOCK_LEFS)" TECH_LEF=$(TECH_LEF) BLOCK_THREADS=$$(nproc) \
	  openroad -exit -no_init flow/block.tcl > $(BLOCK)/block.log 2>&1 \
	  || { rm -f $(BLOCK)/6_final.*; tail -20 $(BLOCK)/block.log; exit 1; }
	grep -E '^block: ' $(BLOCK)/block.log
	grep -E '^Total (wire length|number of vias) =' $(BLOCK)/block.log | tail -2

$(BLOCK)/6_final.gds: $(BLOCK)/6_final.odb flow/merge_gds.py $(CELLS:%=$(BUILD)/gds/%.gds)
	@echo "== block GDS"
	time $(PYTHON) flow/merge_gds.py --def $(BLOCK)/6_final.def --design shifter \
	  --lef $(TECH_LEF) $(BLOCK_LEFS:%=--lef %) --cells "$(CELLS)" --gds $(BUILD)/gds \
	  --technology $(TECHNOLOGY) --output $@

# Characterise the logic cells at each CI corner, then write the libraries and the models' delays
lib: $(LIBS) $(BUILD)/lib/specify.done

$(BUILD)/extracted/done: $(LOGIC_CELLS:%=$(BUILD)/gds/%.gds) signoff/unfold.toml
	@echo "== extraction"
	signoff extract signoff/unfold.toml $(LOGIC_CELLS)
	touch $@

$(BUILD)/char/done: $(BUILD)/extracted/done $(RECIPES) $(wildcard unfold_pass/characterise/*.py)
	@echo "== characterisation"
	time $(PYTHON) -m unfold_pass.characterise $(if $(JOBS),--jobs $(JOBS)) $(CORNERS:%=--corner %) $(LOGIC_CELLS)
	touch $@

$(BUILD)/lib/unfold15t__%.lib: $(BUILD)/char/done $(CELLS:%=$(BUILD)/gds/%.gds) unfold_pass/liberty.py
	$(PYTHON) -m unfold_pass.liberty --corner $* --output $@ --check $(CELLS)

$(BUILD)/lib/specify.done: $(BUILD)/lib/unfold15t__$(TYPICAL).lib $(MODELS) $(RECIPES) unfold_pass/specify.py
	$(PYTHON) -m unfold_pass.specify --lib $< --verilog $(BUILD)/verilog
	touch $@

# Copy current views into their committed folders
views: $(LIBS) $(BUILD)/lib/specify.done $(CELLS:%=$(BUILD)/gds/%.gds)
	missing=0; for path in $(CELLS:%=$(BUILD)/lef/%.lef) $(MODELS) $(LIBS); do \
	  [[ -f $$path ]] || { echo "views: $$path is missing" >&2; missing=1; }; done; exit $$missing
	mkdir -p lef verilog lib
	cp $(CELLS:%=$(BUILD)/lef/%.lef) lef/
	cp $(MODELS) verilog/
	cp $(LIBS) lib/

check: test signoff

test: $(VENV)/bin/unfold-pass
	$(PYTHON) -m pytest tests

signoff: $(VENV)/bin/unfold-pass block lib
	signoff run signoff/unfold.toml; status=$$?; \
	echo "Open items in signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

# Compare the Euler placer with the exact placer
study: $(VENV)/bin/unfold-pass
	$(PYTHON) -m unfold_pass.study

clean:
	rm -rf $(BUILD)
