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
