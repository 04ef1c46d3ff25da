# arrayramp build and run targets

PYTHON ?= python3
BUILD := build
VVP := $(BUILD)/rtl/arrayramp_ctrl.vvp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl deps convert test check signoff clean

all: rtl

# install the Python packages that the scripts import (quick when present)
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# compile the control logic for d_cosim
rtl: $(VVP)

$(VVP): rtl/arrayramp_ctrl.sv rtl/arrayramp_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# run the whole channel at the typical corner and plot it
convert: deps rtl
	signoff sim signoff/arrayramp.toml convert --corner tt --out $(BUILD)/convert
	$(PYTHON) scripts/plot_convert.py $$(dirname $$(find $(BUILD)/convert -name convert_waves.txt | head -1)) $(BUILD)/convert.png

# run the script and logic tests, then every sign-off configuration
test: check signoff

check: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)

# draw the OTA core from its netlists, with a picture of it for the documents
.PHONY: layout lvs-kit
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $${PYTHON_EXE:-$(PYTHON)} layout/ota_core.py --gds $(BUILD)/gds/ota_core.gds --png doc/ota_core_layout.png

# compare the drawn OTA core with its schematic in the kit's own LVS deck
lvs-kit: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/kit_lvs.py --gds $(BUILD)/gds/ota_core.gds --out $(BUILD)/lvs_kit
