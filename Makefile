# miyodac build

BUILD := build
IVERILOG := iverilog

.PHONY: all rtl clean

all: rtl

# Decoder for ngspice d_cosim
rtl: $(BUILD)/rtl/miyodac_decoder.vvp

$(BUILD)/rtl/miyodac_decoder.vvp: rtl/miyodac_decoder.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s miyodac_decoder -o $@ $<

clean:
	rm -rf $(BUILD)/rtl

# Generated netlists and test sequences
.PHONY: generate test sine
generate:
	python3 scripts/gen_array.py
	python3 scripts/gen_core.py
	python3 scripts/gen_vectors.py

# Unit tests, then the whole sign-off run
test: all
	python3 -m pytest -q tests
	signoff run signoff/miyodac.toml

# Main job: the whole DAC on a 1 MHz sine at the typical corner
sine: all
	signoff sim signoff/miyodac.toml sine --corner tt
