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

# Crossings of the corners, run once before the corners close and recorded in doc/design_notes.md.
# Every run goes ahead, and the target fails at the end if any of them missed a row or broke.
CROSSINGS := build/crossings
SIM := signoff sim signoff/miyodac.toml
.PHONY: crossings
crossings: all
	mkdir -p $(CROSSINGS)
	status=0; \
	$(SIM) fullscale settling wake --corner ss_cold --at temp=85 > $(CROSSINGS)/ss_hot.log 2>&1 || status=1; \
	$(SIM) fullscale settling --corner ff_hot --at temp=-20 > $(CROSSINGS)/ff_cold.log 2>&1 || status=1; \
	$(SIM) fullscale settling powerdown --corner ff_hot --at vdd=1.08 --at vddd=1.08 > $(CROSSINGS)/ff_hot_low_supply.log 2>&1 || status=1; \
	$(SIM) fullscale --corner ss_cold --at vdd=1.08,1.14,1.2 --at vddd=1.08,1.14,1.2 > $(CROSSINGS)/ss_cold_supply.log 2>&1 || status=1; \
	tail -n 4 $(CROSSINGS)/*.log; exit $$status
