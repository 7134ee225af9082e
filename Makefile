# miyodac build

BUILD := build
IVERILOG := iverilog
PDK_ROOT ?= /opt/pdk
# Each KLayout run gets a temporary folder of its own, because the kit's PCell library writes
# its preprocessed modules under fixed names there, and runs in parallel copies collided.
KLAYOUT = TMPDIR=$$(mktemp -d) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all rtl layout flow clean
.DELETE_ON_ERROR:

all: rtl layout flow

# Decoder for ngspice d_cosim, and its copy for the wake bench with the register held at code 255
rtl: $(BUILD)/rtl/miyodac_decoder.vvp $(BUILD)/rtl/miyodac_decoder_held.vvp

$(BUILD)/rtl/miyodac_decoder.vvp: rtl/miyodac_decoder.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s miyodac_decoder -o $@ $<

$(BUILD)/rtl/miyodac_decoder_held.vvp: rtl/miyodac_decoder.sv benches/miyodac_decoder_held.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s miyodac_decoder_held -o $@ $^

# Drawn blocks, one script each, the switch script with one cell per weight
SWITCH_GDS := $(foreach weight,16 8 4 2 1,$(BUILD)/gds/miyodac_switch$(weight).gds)
layout: $(BUILD)/gds/miyodac_array.gds $(BUILD)/gds/miyodac_bias.gds $(SWITCH_GDS) $(BUILD)/gds/miyodac_driver.gds $(BUILD)/gds/miyodac_term.gds

$(BUILD)/gds/miyodac_array.gds: layout/miyodac_array.py layout/miyodac_placement.py
	ARRAY_GDS=$@ $(KLAYOUT) -r $<

$(BUILD)/gds/miyodac_bias.gds: layout/miyodac_bias.py
	BIAS_GDS=$@ $(KLAYOUT) -r $<

$(SWITCH_GDS) &: layout/miyodac_switch.py
	SWITCH_GDS_DIR=$(BUILD)/gds $(KLAYOUT) -r $<

# the driver's script reads its devices and sizes from the schematic
$(BUILD)/gds/miyodac_driver.gds: layout/miyodac_driver.py ip/miyodac_driver.spice
	DRIVER_GDS=$@ $(KLAYOUT) -r $<

$(BUILD)/gds/miyodac_term.gds: layout/miyodac_term.py
	TERM_GDS=$@ $(KLAYOUT) -r $<

# Decoder through the stock flow, checked, and its routed netlist on the kit's cell SPICE
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/miyodac_decoder/base
flow: $(FLOW_WORK)/miyodac_decoder.spice

$(FLOW_WORK)/report.txt: rtl/miyodac_decoder.sv $(wildcard flow/*) miyodac_measure/flow.py scripts/gen_vectors.py
	FLOW_HOME=$(FLOW_HOME) python3 flow/run_flow.py $(FLOW_WORK)

$(FLOW_WORK)/miyodac_decoder.spice: $(FLOW_WORK)/report.txt scripts/gen_decoder_spice.py
	PDK_ROOT=$(PDK_ROOT) python3 scripts/gen_decoder_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $@

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/gds $(FLOW_WORK)

# Generated netlists and test sequences
.PHONY: generate test sine plot
generate:
	python3 scripts/gen_array.py
	python3 scripts/gen_core.py
	python3 scripts/gen_vectors.py

# Unit tests, then the whole sign-off run of each configuration
test: all
	python3 -m pytest -q tests
	signoff run signoff/miyodac_array.toml
	signoff run signoff/miyodac_bias.toml
	signoff run signoff/miyodac_switch.toml
	signoff run signoff/miyodac_driver.toml
	signoff run signoff/miyodac_term.toml
	signoff run signoff/miyodac.toml

# Main job: the whole DAC on a 1 MHz sine at the typical corner
sine: all
	signoff sim signoff/miyodac.toml sine --corner tt

# Pictures of the drawn blocks for the documents
plot: layout
	ARRAY_GDS=$(BUILD)/gds/miyodac_array.gds $(KLAYOUT) -r layout/plot_array.py
	ARRAY_GDS=$(BUILD)/gds/miyodac_bias.gds ARRAY_PNG=doc/miyodac_bias.png $(KLAYOUT) -r layout/plot_array.py
	ARRAY_GDS=$(BUILD)/gds/miyodac_switch16.gds ARRAY_PNG=doc/miyodac_switch16.png $(KLAYOUT) -r layout/plot_array.py
	ARRAY_GDS=$(BUILD)/gds/miyodac_switch4.gds ARRAY_PNG=doc/miyodac_switch4.png $(KLAYOUT) -r layout/plot_array.py
	ARRAY_GDS=$(BUILD)/gds/miyodac_driver.gds ARRAY_PNG=doc/miyodac_driver.png $(KLAYOUT) -r layout/plot_array.py
	ARRAY_GDS=$(BUILD)/gds/miyodac_term.gds ARRAY_PNG=doc/miyodac_term.png $(KLAYOUT) -r layout/plot_array.py

# Curves of the datasheet: one spectrum seed, the model bench and the wake at tt
PLOTS := build/plots
.PHONY: plots
plots: all
	signoff sim signoff/miyodac.toml spectrum --corner tt --samples 2 --out $(PLOTS)/spectrum
	signoff sim signoff/miyodac.toml model --corner tt --out $(PLOTS)/model
	signoff sim signoff/miyodac.toml wake --corner tt --out $(PLOTS)/wake
	python3 scripts/plot_datasheet.py $(PLOTS) doc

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

# Level shifter of pd: vddd ramped up under vdda at ff and 85 C, run once and recorded in doc/design_notes.md
RAMP := build/pd_ramp
.PHONY: pd_ramp
pd_ramp:
	mkdir -p $(RAMP)
	cd $(RAMP) && PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) ROOT=$(CURDIR) SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice \
		ngspice -b $(CURDIR)/benches/pd_ramp.sp > run.log 2>&1; status=$$?; grep ' = ' run.log; exit $$status
