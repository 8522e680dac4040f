# unfold15t library

PYTHON ?= python3
UNFOLD ?= unfold-pass
CELLS := INV_8 TAP
BUILD := build

.PHONY: all cells views check test signoff clean

all: cells

cells:
	$(UNFOLD) build $(CELLS)

views:
	mkdir -p lef
	for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef lef/; done

check: test signoff

test:
	$(PYTHON) -m pytest tests

signoff:
	signoff run signoff/unfold.toml; status=$$?; \
	echo "Open items in signoff/pending:"; grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

clean:
	rm -rf $(BUILD)
