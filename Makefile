# Synthesizer build and test

BUILD := build
VENV := $(BUILD)/venv
VENV_STAMP := $(VENV)/installed
HOST_PATH := $(PATH)

# Run every recipe with the project's venv first on the PATH, so that the benches' python3 is the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Cores of the pump's and the synthesizer's sign-off, which run side by side
PUMP_CORES ?= 2
SYNTH_CORES ?= 6
SIGNOFF ?= signoff

RTL := rtl/reset_sync.sv rtl/lfsr.sv rtl/modulator.sv
LOGIC_RTL := $(RTL) rtl/fdiv_counter.sv rtl/registers.sv rtl/sequencer.sv rtl/bank_search.sv \
	rtl/pump_trim.sv rtl/lock_detect.sv rtl/synth_logic.sv

.PHONY: all venv build layout flow loop loop-full loop-preset-offsets test pytest signoff clean

# Simulate the locked loop at tt
all: build loop

# Make the project's venv from PyPI once; the stamp keeps later targets from installing again
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	@echo "making $(VENV) from requirements.txt"
	@rm -rf $(VENV)
	@PATH='$(HOST_PATH)' python3 -m venv $(VENV)
	@$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt
	@touch $@

loop: $(BUILD)/layout/pump.gds $(BUILD)/layout/pump_merged.spice $(VENV_STAMP)
	signoff sim signoff/synth.toml loop --corner tt

# Take the logic through the OpenROAD flow and record its routed P delays for the loop runs
flow: $(VENV_STAMP)
	python3 scripts/flow_bench.py --record

# Run the whole transistor loop for 4 us at one corner, outside CI (make loop-full CORNER=ss)
CORNER ?= tt
loop-full: $(BUILD)/layout/pump.gds $(BUILD)/layout/pump_merged.spice $(VENV_STAMP)
	signoff sim signoff/synth.toml loop_full --corner $(CORNER) --out $(BUILD)/loop_full_$(CORNER)

# Settle at ss from presets 3 and 20 mV off, one run after another, outside CI
# Each run has a folder of its own, so that no run empties another's
PRESET_OFFSETS := plus3 minus3 plus20 minus20
loop-preset-offsets: $(BUILD)/layout/pump.gds $(BUILD)/layout/pump_merged.spice $(VENV_STAMP)
	for offset in $(PRESET_OFFSETS); do \
		signoff sim signoff/synth.toml loop_preset_$$offset --corner ss -j 1 --out $(BUILD)/preset_$$offset || exit 1; \
	done

# Compile the logic, draw and extract the pump, and check the scripts
build: $(VENV_STAMP) $(BUILD)/modulator.vvp $(BUILD)/synth_logic.json $(BUILD)/layout/pump.gds $(BUILD)/layout/pump_merged.spice
	python3 -m py_compile scripts/*.py model/*.py

$(BUILD)/modulator.vvp: $(RTL) benches/loop_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL) benches/loop_cosim.sv

# Synthesise the logic to check that Yosys reads it
$(BUILD)/synth_logic.json: $(LOGIC_RTL)
	mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -p "read_slang $(LOGIC_RTL); hierarchy -check -top synth_logic; synth -top synth_logic; write_json $@"

# Draw the pump in Magic; the script stops short of the GDS on any error
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/pump.gds

$(BUILD)/layout/pump.gds: layout/pump.tcl spice/pump.spice
	mkdir -p $(BUILD)/layout
	rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pump.tcl </dev/null >magic.log 2>&1
	tail -n 1 $(BUILD)/layout/magic.log
	test -s $@

# Extract the drawn pump, then merge its parallel fingers for the benches
# An empty merged var leaves the project's netlist out of the configuration, since it is made from this one.
$(BUILD)/extracted/pump.spice: $(BUILD)/layout/pump.gds spice/pump.spice
	rm -f $@
	signoff extract signoff/pump.toml pump -D merged=
	test -s $@

$(BUILD)/layout/pump_merged.spice: $(BUILD)/extracted/pump.spice scripts/merge_extraction.py
	python3 scripts/merge_extraction.py $< $@

# Run the tests, then the sign-off
test: pytest signoff

# pytest exits 5 when it collects no tests, which must fail the target too
pytest: $(VENV_STAMP)
	python3 -m pytest -v tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; fi; \
	exit $$status

# Run `signoff run` on the drawn pump and the synthesizer side by side; either failing fails the target
signoff: $(BUILD)/layout/pump.gds $(BUILD)/layout/pump_merged.spice $(VENV_STAMP)
	SIGNOFF='$(SIGNOFF)' scripts/signoff_side_by_side.sh $(BUILD)/signoff-logs \
		signoff/pump.toml:$(PUMP_CORES) signoff/synth.toml:$(SYNTH_CORES)

clean:
	rm -rf $(BUILD)
