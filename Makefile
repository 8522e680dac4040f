# unfold15t library

VENV := .venv
PYTHON3 := $(shell command -v python3.11 || command -v python3)
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CELLS := INV_8 MUX2_4 XOR2_4 GDIAND2_4 TAP
BUILD := build

SOURCES := $(wildcard unfold_pass/*.py) templates/unfold15t.toml

.PHONY: all cells views check test signoff study clean

all: cells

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

# Copy built views into their committed folders
views:
	mkdir -p lef
	for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef lef/; done

check: test signoff

test: $(VENV)/bin/unfold-pass
	$(PYTHON) -m pytest tests

signoff: $(VENV)/bin/unfold-pass
	signoff run signoff/unfold.toml; status=$$?; \
	echo "Open items in signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

# Compare the Euler placer with the exact placer
study: $(VENV)/bin/unfold-pass
	$(PYTHON) -m unfold_pass.study

clean:
	rm -rf $(BUILD)
