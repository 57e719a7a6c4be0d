# Synthesizer build and test

PYTHON ?= python3
BUILD := build
RTL := rtl/reset_sync.sv rtl/lfsr.sv rtl/modulator.sv
LOGIC_RTL := $(RTL) rtl/fdiv_counter.sv rtl/registers.sv rtl/sequencer.sv rtl/bank_search.sv \
	rtl/pump_trim.sv rtl/lock_detect.sv rtl/synth_logic.sv

.PHONY: all build layout loop loop-full loop-preset-offsets test pytest signoff clean

# Simulate the locked loop at tt
all: build loop

loop: $(BUILD)/layout/pump.gds
	signoff sim signoff/synth.toml loop --corner tt

# Run the whole transistor loop for 4 us, outside CI
loop-full: $(BUILD)/layout/pump.gds
	signoff sim signoff/synth.toml loop_full --corner tt

# Settle at ss from presets 3 and 20 mV off, one run after another, outside CI
loop-preset-offsets: $(BUILD)/layout/pump.gds
	signoff sim signoff/synth.toml loop_preset_plus3 --corner ss
	signoff sim signoff/synth.toml loop_preset_minus3 --corner ss
	signoff sim signoff/synth.toml loop_preset_plus20 --corner ss
	signoff sim signoff/synth.toml loop_preset_minus20 --corner ss

# Compile the logic, draw and extract the pump, and check the scripts
build: $(BUILD)/modulator.vvp $(BUILD)/synth_logic.json $(BUILD)/layout/pump.gds $(BUILD)/layout/pump_merged.spice
	$(PYTHON) -m py_compile scripts/*.py model/*.py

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
	$(PYTHON) scripts/merge_extraction.py $< $@

# Run the tests, then the sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# Sign off the drawn pump, then the synthesizer; both run, and either failing fails the target
signoff: $(BUILD)/layout/pump.gds
	status=0; \
	signoff run signoff/pump.toml || status=$$?; \
	signoff run signoff/synth.toml || status=$$?; \
	exit $$status

clean:
	rm -rf $(BUILD)
