# Gecas library build

GECAS := target/release/gecas
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
BUILD ?= build
SIZES ?= sizes
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/cells/*.rs)

.PHONY: all views test widest check clean

all: views

$(GECAS): $(SOURCES)
	cargo build --release --locked

# Draw, schematics, abstracts and models of every cell
views: $(GECAS)
	$(GECAS) draw --build $(BUILD) --sizes $(SIZES)
	$(GECAS) site --build $(BUILD)
	$(GECAS) schematic --build $(BUILD) --sizes $(SIZES)
	$(GECAS) verilog --build $(BUILD)

# Unit tests and the writers' readback
test: $(GECAS)
	cargo test --release --locked
	$(PYTHON_EXE) tests/readback.py

# The latches at the widest fingers that their footprints hold
widest: $(GECAS)
	$(MAKE) views BUILD=build/widest SIZES=tests/cases/sizes_widest
	$(SIGNOFF) run signoff/gecas.toml -D views=build/widest --only drc,lvs,abutment,lef --out build/signoff/widest

check: test views widest
	$(SIGNOFF) run signoff/gecas.toml
	@echo "Open items in signoff/pending:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
