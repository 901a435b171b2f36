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

SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/cells/*.rs src/liberty/*.rs src/size/*.rs)
CLOCKED := $(addprefix gecas16__,c2lat_1 c2lat_2 c2nand2_1 c2nand2_2 c2nor2_1 c2nor2_2 c2xor2_1 c2xor2_2)
CHARACTERISED := $(CLOCKED) $(addprefix gecas16__,inv_1 inv_4 buf_8 clkinv_16 tie_1)
TYPICAL := $(BUILD)/lib/gecas16__tt_027C_1v80.lib
# ngspice sessions at once; one thread each
JOBS ?= $(shell nproc)

.PHONY: all views extract liberty models committed test widest row4 row4-sim check clean

all: views

$(GECAS): $(SOURCES)
	$(TIMED) cargo build --release --locked

# Draw, schematics and abstracts of every cell
views: $(GECAS)
	$(TIMED) $(GECAS) draw --build $(BUILD) --sizes $(SIZES)
	$(GECAS) site --build $(BUILD)
	$(GECAS) schematic --build $(BUILD) --sizes $(SIZES)

# Extract the characterised cells as sign-off does, into build/extracted
extract: views
	$(TIMED) $(SIGNOFF) extract signoff/gecas.toml $(CHARACTERISED)

# Characterise the extracted cells at the typical and slow corners
liberty: extract
	$(TIMED) $(GECAS) liberty --build $(BUILD) --sizes $(SIZES) --jobs $(JOBS)

# Behavioural models with delays from the typical library
models: $(GECAS)
	$(GECAS) verilog --build $(BUILD) --liberty $(TYPICAL)

# Copy the rebuilt abstracts, libraries and models over the committed ones
committed: liberty models
	cp $(BUILD)/lef/*.lef lef/
	mkdir -p lib
	cp $(BUILD)/lib/*.lib lib/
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

# Place and route the row4 block, then merge its GDS
ROW4_NETLIST ?= flow/row4/row4.v
ROW4_UTILISATION ?= 50
TECH_LEF := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
ROW4_LIBERTY := lib/gecas16__tt_027C_1v80.lib

row4: views
	rm -f $(BUILD)/row4/row4.odb $(BUILD)/row4/row4.def $(BUILD)/row4/row4.gds
	flow/row4/views.sh $(ROW4_NETLIST) $(BUILD) $(TECH_LEF) $(ROW4_LIBERTY)
	mkdir -p $(BUILD)/row4
	ROW4_NETLIST=$(ROW4_NETLIST) ROW4_LEF=$(BUILD)/lef ROW4_LIBERTY=$(ROW4_LIBERTY) ROW4_OUT=$(BUILD)/row4 ROW4_UTILISATION=$(ROW4_UTILISATION) \
	    $(TIMED) openroad -no_init -exit -log $(BUILD)/row4/pnr.log flow/row4/pnr.tcl
	$(TIMED) $(PYTHON_EXE) flow/row4/gds.py --def $(BUILD)/row4/row4.def --tech-lef $(TECH_LEF) \
	    --lef $(BUILD)/lef --gds $(BUILD)/gds --map flow/row4/sky130.map --out $(BUILD)/row4/row4.gds

# Row4 netlist against the cells' models
row4-sim:
	$(TIMED) env PYTHON_EXE=$(PYTHON_EXE) tests/row4/run.sh

check: test views widest liberty models row4 row4-sim
	$(TIMED) tests/read_views.sh
	$(TIMED) tests/row4/pnr_errors.sh
	$(TIMED) $(PYTHON_EXE) tests/liberty_checks.py
	$(PYTHON_EXE) tests/liberty_checks.py --self-test
	$(TIMED) $(PYTHON_EXE) tests/setup_load.py --jobs $(JOBS)
	$(PYTHON_EXE) tests/setup_load.py --self-test
	$(TIMED) $(PYTHON_EXE) tests/xor_latch_pins.py
	$(PYTHON_EXE) tests/xor_latch_pins.py --self-test
	$(TIMED) $(SIGNOFF) run signoff/gecas.toml
	@echo "Open items in signoff/pending:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
