# Gecas library build

GECAS := target/release/gecas
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
BUILD ?= build
SIZES ?= sizes
# Set to .ci/timed to print each step's wall and CPU time
TIMED ?=
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/cells/*.rs)

.PHONY: all views committed test widest check clean

all: views

$(GECAS): $(SOURCES)
	$(TIMED) cargo build --release --locked

# Draw, schematics, abstracts and models of every cell
views: $(GECAS)
	$(TIMED) $(GECAS) draw --build $(BUILD) --sizes $(SIZES)
	$(GECAS) site --build $(BUILD)
	$(GECAS) schematic --build $(BUILD) --sizes $(SIZES)
	$(GECAS) verilog --build $(BUILD)

# Copy the rebuilt abstracts and models over the committed ones
committed: views
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/verilog/*.v verilog/

# Unit tests and the writers' readback
test: $(GECAS)
	$(TIMED) cargo test --release --locked
	$(TIMED) $(PYTHON_EXE) tests/readback.py
	$(PYTHON_EXE) tests/readback.py --self-test

# Every sized cell at the widest fingers that its footprint holds, and with
# a width step in every series pair in both directions
WIDTH_CASES := widest step_data_wide step_clock_wide

widest: $(GECAS)
	for case in $(WIDTH_CASES); do \
	    $(TIMED) $(MAKE) views BUILD=build/$$case SIZES=tests/cases/sizes_$$case || exit 1; \
	    $(TIMED) $(SIGNOFF) run signoff/gecas.toml -D views=build/$$case --only drc,lvs,abutment,lef \
	        --out build/signoff/$$case || exit 1; \
	done

check: test views widest
	$(TIMED) tests/read_views.sh
	$(TIMED) $(SIGNOFF) run signoff/gecas.toml
	@echo "Open items in signoff/pending:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
