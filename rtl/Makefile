# Modulator builds

BUILD ?= ../build/rtl
INT ?= 24
FRAC ?= 2048
MODULATOR = modulator.sv lfsr.sv

.PHONY: cosim clean

# Compile the loop wrapper for d_cosim simulation="ivlng"
# Rebuild every time because INT and FRAC are not visible to make as prerequisites.
cosim:
	mkdir -p $(BUILD)
	iverilog -g2012 -s loop_cosim -P loop_cosim.INT=$(INT) -P loop_cosim.FRAC=$(FRAC) -o $(BUILD)/loop_cosim.vvp loop_cosim.sv $(MODULATOR)

clean:
	rm -f $(BUILD)/loop_cosim.vvp
