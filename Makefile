# obelisk-gauge build

# Keep the exit status of a command whose output is teed
SHELL := bash
.SHELLFLAGS := -o pipefail -c

# Every Python step runs in the project's own environment, made here from pyproject.toml
VENV ?= .venv
VENV_STAMP := $(VENV)/installed
PYTHON := $(abspath $(VENV))/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
START := design/start.json
RANGE ?= 10f:200f
SIZING := build/design/cbcm_pair.json
RING_START := design/ring_start.json
RING_RANGE ?= 20f:200f
RING_SIZING := build/design/ring_monitor.json
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TEMPLATES := $(wildcard obelisk_gauge/templates/*.j2) $(wildcard obelisk_gauge/*.py)
RUN_STAMP := build/signoff/gauge.run
RUN_OUTPUT := build/signoff/gauge.out
DATASHEET_OUT ?= doc
EXTRACTED := build/extracted/cbcm_pair.spice
DIAGRAM := build/datasheet/diagram
RANGES ?= 10f:200f 20f:500f 50f:1p 100f:2p 1p:10p
PROVE_POINTS ?= tt/27/3.3,ss/125/2.97
REAL_DUT := design/real_dut.json
REAL_DUT_SIZES := build/real_dut/real_dut_sizes.json
REAL_DUT_EXTRACTED := build/extracted/real_dut.stamp
REAL_DUT_NAMES := import json, sys; print(*(cell["name"] for cell in json.load(open(sys.argv[1]))["cells"]))

.PHONY: all setup venv size ring netlist layout real-dut lef views extract diagram crossings check-phases check-guard-ring prove run datasheet ranges test pytest pending clean

all: size netlist ring layout real-dut lef views

# Check the tools and the kit
setup:
	@bash .ci/check-setup

# Make the virtual environment when it is missing or older than pyproject.toml
venv: $(VENV_STAMP)

$(VENV_STAMP): pyproject.toml | setup
	@echo "venv: installing the Python packages of pyproject.toml into $(VENV)"
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# Size the pair from the kit's data
size: $(SIZING)

$(SIZING): $(START) $(TEMPLATES) | $(VENV_STAMP)
	$(PYTHON) -m obelisk_gauge size --range $(RANGE) --start $(START) --out $(SIZING)

# Size the ring monitor and render its schematic and bench
# The pair's netlist target leaves the ring alone, so a fault copy that renders the pair again never sizes the ring.
ring: build/netlist/ring_monitor.spice

$(RING_SIZING): $(RING_START) $(TEMPLATES) | $(VENV_STAMP)
	$(PYTHON) -m obelisk_gauge size --block ring --range $(RING_RANGE) --start $(RING_START) --out $(RING_SIZING)

build/netlist/ring_monitor.spice build/benches/ring.sp &: $(RING_SIZING) $(TEMPLATES) | $(VENV_STAMP)
	$(PYTHON) -m obelisk_gauge netlist --sizing $(RING_SIZING) --out build

# Render the schematic and the benches
netlist: build/netlist/cbcm_pair.spice

build/netlist/cbcm_pair.spice build/benches/offset.sp build/benches/linearity.sp build/benches/charge.sp build/benches/mismatch.sp build/verilog/phase_timing.vh build/netlist/real_dut.spice build/benches/real_dut.sp &: $(SIZING) $(REAL_DUT) $(TEMPLATES) | $(VENV_STAMP)
	$(PYTHON) -m obelisk_gauge netlist --sizing $(SIZING) --real-dut $(REAL_DUT) --out build

# Draw the layout in Magic
layout: build/layout/cbcm_pair.mag

build/layout/cbcm_pair.mag: $(SIZING) layout/cbcm_pair.tcl layout/mag_shapes.tcl
	@test -f "$(MAGICRC)" || { echo "error: no Magic setup for sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	SIZING=$(SIZING) LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/cbcm_pair.tcl </dev/null 2>&1 | tee build/layout.log | grep '^layout:'
	@grep -q '^layout: drc errors: 0$$' build/layout.log || { echo "error: the layout script did not finish clean, see build/layout.log"; exit 1; }

# Draw the real-DUT test cells around the built pair
# Magic exits 0 after a Tcl error, so every cell of the design file must report a clean check.
real-dut: $(REAL_DUT_SIZES)

$(REAL_DUT_SIZES): $(REAL_DUT) layout/real_dut.tcl layout/mag_shapes.tcl build/layout/cbcm_pair.mag
	@test -f "$(MAGICRC)" || { echo "error: no Magic setup for sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	REAL_DUT=$(REAL_DUT) REAL_DUT_OUT=build/real_dut LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/real_dut.tcl </dev/null 2>&1 | tee build/real_dut.log | grep '^layout:'
	@names=$$(python3 -c '$(REAL_DUT_NAMES)' $(REAL_DUT)) || exit 1; \
	for name in $$names; do \
		grep -q "^layout: $$name drc errors: 0$$" build/real_dut.log || { rm -f $@; echo "error: $$name did not finish clean, see build/real_dut.log"; exit 1; }; \
	done; \
	test -s $@ || { echo "error: the test cell script wrote no $@, see build/real_dut.log"; exit 1; }

# Write the LEF abstract from the built layout
# Magic exits 0 after a Tcl error, so any error in the log fails the target as well.
lef: build/lef/cbcm_pair.lef

build/lef/cbcm_pair.lef: build/layout/cbcm_pair.mag layout/write_lef.tcl
	@test -f "$(MAGICRC)" || { echo "error: no Magic setup for sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@mkdir -p build/lef
	LAYOUT_DIR=build/layout LEF_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/write_lef.tcl </dev/null >build/lef.log 2>&1; \
	status=$$?; grep '^lef:' build/lef.log; \
	if [ $$status -ne 0 ] || grep -qi 'error' build/lef.log || [ ! -s $@ ]; then \
		rm -f $@; grep -i 'error' build/lef.log; echo "error: the LEF script failed (exit $$status), see build/lef.log"; exit 1; \
	fi

# Compile the Verilog-A model for ngspice
views: build/views/cbcm_pair.osdi

build/views/cbcm_pair.osdi: views/cbcm_pair.va
	@command -v openvaf >/dev/null || { echo "error: openvaf is not on PATH"; exit 1; }
	@mkdir -p $(@D)
	rm -f $@
	openvaf $< -o $@

# Check the branch guard rings in KLayout
check-guard-ring: build/layout/cbcm_pair.mag
	klayout -b -r layout/check_guard_ring.py -rd gds=build/layout/cbcm_pair.gds -rd top=cbcm_pair

# Check the Verilog twin of the phase model in Icarus
check-phases: build/netlist/cbcm_pair.spice | $(VENV_STAMP)
	$(PYTHON) -m obelisk_gauge.icarus --timing build/verilog/phase_timing.vh --work build/verilog

# Prove both sizings on their own schematics at PROVE_POINTS, a fixed count of runs
prove: build/netlist/cbcm_pair.spice build/netlist/ring_monitor.spice | $(VENV_STAMP)
	$(PYTHON) -m obelisk_gauge prove --sizing $(SIZING) --netlist build/netlist/cbcm_pair.spice --points $(PROVE_POINTS) --out build/prove/pair
	$(PYTHON) -m obelisk_gauge prove --sizing $(RING_SIZING) --netlist build/netlist/ring_monitor.spice --points $(PROVE_POINTS) --out build/prove/ring

# Sign off every view that was just built, then set the mismatch spread against the sizing
# The stamp sits outside build/signoff/gauge/, which signoff empties, and names the run behind the datasheet.
run: all | $(VENV_STAMP)
	mkdir -p $(dir $(RUN_STAMP))
	commit=$$(git rev-parse HEAD) && changes=$$(git status --porcelain --untracked-files=no | wc -l) && sizing=$$(sha256sum $(SIZING) | cut -d' ' -f1) && \
	printf 'commit = %s\nchanges = %s\ndate = %s\nsizing_sha256 = %s\n' \
		"$$commit" "$$([ "$$changes" = 0 ] && echo no || echo yes)" "$$(date -u +%Y-%m-%dT%H:%M:%SZ)" "$$sizing" > $(RUN_STAMP)
	signoff run signoff/gauge.toml | tee $(RUN_OUTPUT)
	$(PYTHON) -m obelisk_gauge spread
	@# Repeat signoff's verdict, so that it stays the last line of make run
	@tail -n 1 $(RUN_OUTPUT)

# Extract the laid-out pair and the test cells with signoff's own extraction, which reads the schematics too
extract: $(EXTRACTED) $(REAL_DUT_EXTRACTED)

$(EXTRACTED): build/layout/cbcm_pair.mag build/netlist/cbcm_pair.spice
	signoff extract signoff/gauge.toml cbcm_pair

$(REAL_DUT_EXTRACTED): $(REAL_DUT_SIZES) build/netlist/real_dut.spice build/layout/cbcm_pair.mag build/netlist/cbcm_pair.spice
	names=$$(python3 -c '$(REAL_DUT_NAMES)' $(REAL_DUT)) && signoff extract signoff/gauge.toml $$names
	touch $@

# Simulate one period of the extracted pair for the datasheet's timing diagram
diagram: $(EXTRACTED) | $(VENV_STAMP)
	$(PYTHON) -m obelisk_gauge diagram --sizing $(SIZING) --extracted $(EXTRACTED) --out $(DIAGRAM)

# Write the datasheet and its plots from the run
datasheet: run diagram
	$(PYTHON) -m obelisk_gauge datasheet --sizing $(SIZING) --diagram $(DIAGRAM) --out $(DATASHEET_OUT)

# Size and bench the pair for each DUT range of RANGES, apart from the sizing of the views
ranges: | $(VENV_STAMP)
	$(PYTHON) -m obelisk_gauge ranges $(foreach range,$(RANGES),--range $(range)) --report doc/ranges.md

# Run every block at the crossings outside signoff's corners, and the resolution study, apart from make test
crossings: $(EXTRACTED) $(REAL_DUT_EXTRACTED) build/netlist/ring_monitor.spice | $(VENV_STAMP)
	$(PYTHON) -m obelisk_gauge crossings --sizing $(SIZING) --ring-sizing $(RING_SIZING)

pytest: | $(VENV_STAMP)
	$(PYTHON) -m pytest

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Exercise the datasheet on every run, away from the committed one in doc/
test: DATASHEET_OUT = build/datasheet
test: pytest check-phases check-guard-ring prove run datasheet pending

clean:
	rm -rf build
