# arrayramp build and run targets

PYTHON ?= python3
BUILD := build
VVP := $(BUILD)/rtl/arrayramp_ctrl.vvp

# every sign-off configuration, by name, so that a missing one stops the run
CONFIGS := signoff/arrayramp.toml signoff/ota_core.toml

.PHONY: all rtl deps convert test check signoff clean layout extracted rules lvs-kit cal30 cal-supply seeds crossings calibration supply hold model-params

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
convert: deps rtl extracted
	signoff sim signoff/arrayramp.toml convert --corner tt --out $(BUILD)/convert
	$(PYTHON) scripts/plot_convert.py $$(dirname $$(find $(BUILD)/convert -name convert_waves.txt | head -1)) $(BUILD)/convert.png

# datasheet curves from the settle, loop, cal, model and supply_ac benches at the typical corner
.PHONY: plots
plots: deps rtl extracted
	signoff sim signoff/arrayramp.toml settle loop cal model supply_ac --corner tt --samples 0 --out $(BUILD)/plots | tee $(BUILD)/plots.txt
	$(PYTHON) scripts/plot_datasheet.py $(BUILD)/plots/spec doc

# run the script and logic tests, the layout checks of our own, then every sign-off configuration
test: check rules lvs-kit signoff

check: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl extracted $(CONFIGS)
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)

# draw the OTA core from its netlists, with a picture of it for the documents
layout: deps
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $${PYTHON_EXE:-$(PYTHON)} layout/ota_core.py --gds $(BUILD)/gds/ota_core.gds --png doc/ota_core_layout.png

# compare the drawn OTA core with its schematic in the kit's own LVS deck
lvs-kit: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/kit_lvs.py --gds $(BUILD)/gds/ota_core.gds --out $(BUILD)/lvs_kit

# extract the drawn OTA core and merge its parallel fingers, the netlist that the benches simulate
extracted: layout
	signoff extract signoff/ota_core.toml ota_core -D extracted=
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/ota_core.spice $(BUILD)/extracted/ota_core_merged.spice

# measure the latch-up distance and the wide-line spaces on the drawn OTA core
rules: layout
	$(PYTHON) scripts/rules.py $(BUILD)/gds/ota_core.gds --cell ota_core

# run the control logic through the OpenROAD flow and draw the routed block
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py $(BUILD)/flow
	$${PYTHON_EXE:-$(PYTHON)} flow/draw_layout.py $(BUILD)/flow/results/ihp-sg13g2/arrayramp_ctrl/base/6_final.gds doc/ctrl_layout.png

# Long runs outside CI. Each writes its summary into records/, which is committed.
# JOBS simulations run side by side, one ngspice thread each (make JOBS=8 supply).
JOBS ?= 2

# calibration bench, 30 mismatch samples at the fast corner
cal30: deps rtl extracted
	mkdir -p records
	signoff sim signoff/arrayramp.toml cal --corner fast --samples 30 -j $(JOBS) --out $(BUILD)/cal30 | tee $(BUILD)/cal30.txt
	$(PYTHON) scripts/record.py --title "cal, 30 samples at the fast corner (make cal30)" $(BUILD)/cal30.txt > records/cal30.txt

# calibration at one end of the supply range and conversion at the other, both
# ways, 8 mismatch samples at the slow and fast corners
cal-supply: deps rtl extracted
	mkdir -p records
	signoff sim signoff/arrayramp.toml cal_supply --corner slow,fast --samples 8 --at vdd=1.08 --at vdd_convert=1.32 -j $(JOBS) --out $(BUILD)/cal_supply_up | tee $(BUILD)/cal_supply_up.txt
	signoff sim signoff/arrayramp.toml cal_supply --corner slow,fast --samples 8 --at vdd=1.32 --at vdd_convert=1.08 -j $(JOBS) --out $(BUILD)/cal_supply_down | tee $(BUILD)/cal_supply_down.txt
	$(PYTHON) scripts/record.py --title "cal_supply, calibrated at one supply and converted at the other, 8 samples at the slow and fast corners (make cal-supply)" $(BUILD)/cal_supply_up.txt $(BUILD)/cal_supply_down.txt > records/cal_supply.txt

# offset benches on two more draws of the mismatch samples, at the slow and fast corners
SEEDS := 1 2
seeds: deps rtl extracted
	mkdir -p records
	for seed in $(SEEDS); do \
	  signoff sim signoff/arrayramp.toml cal trim --corner slow,fast --seed $$seed -j $(JOBS) --out $(BUILD)/seed$$seed | tee $(BUILD)/seed$$seed.txt; \
	done
	$(PYTHON) scripts/record.py --title "cal and trim, seeds $(SEEDS), slow and fast corners (make seeds)" $(foreach seed,$(SEEDS),$(BUILD)/seed$(seed).txt) > records/seeds.txt

# shortest bench of each block at the crossings of the specification's ranges
CROSSINGS := ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs
crossings: deps rtl extracted
	mkdir -p records
	signoff sim sweeps/crossings.toml startup integ comparator trim settle loop cal delay --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out $(BUILD)/crossings | tee $(BUILD)/crossings.txt
	$(PYTHON) scripts/record.py --title "block benches at the crossings (make crossings)" $(BUILD)/crossings.txt > records/crossings.txt

# model parameters of each corner for the logic testbenches, from the model
# bench's block runs, into model/params and records/model_params.txt
model-params: deps extracted
	mkdir -p records
	signoff sim signoff/arrayramp.toml model --corner tt,slow,fast -j $(JOBS) --out $(BUILD)/model-params | tee $(BUILD)/model-params.txt
	$(PYTHON) model/write_params.py --run $(BUILD)/model-params --out model/params tt slow fast
	$(PYTHON) scripts/record.py --title "model bench at every corner (make model-params)" $(BUILD)/model-params.txt > records/model_params.txt

# calibration of the logic around the channel model over 1000 fixed-seed
# offsets with each corner's parameters, one record a corner
calibration:
	mkdir -p records
	$(PYTHON) scripts/logic_calibration.py --build $(BUILD)/calibration --records records

# linearity of the channel model over 20 k to 800 k at every gain, with the
# parameters that the model bench measures at tt
.PHONY: linearity
linearity: deps extracted
	mkdir -p records
	signoff sim signoff/arrayramp.toml model --corner tt -j $(JOBS) --out $(BUILD)/linearity | tee $(BUILD)/linearity.txt
	$(PYTHON) model/linearity.py --params $(BUILD)/linearity/spec/model/tt/model_params.svh --transcript $(BUILD)/linearity.txt --build $(BUILD)/linearity/model --out records/linearity.txt

# supply steps at the start, middle and end of integration and ripple at
# three frequencies and four phases, at every corner
supply: deps rtl extracted
	mkdir -p records
	signoff sim signoff/arrayramp.toml supply --corner tt,slow,fast --at step_at=0,0.5,1 -j $(JOBS) --out $(BUILD)/supply_step | tee $(BUILD)/supply_step.txt
	signoff sim signoff/arrayramp.toml supply --corner tt,slow,fast --at frq=100k,1meg,13.56meg --at phase=0,1.5708,3.1416,4.7124 -j $(JOBS) --out $(BUILD)/supply_ripple | tee $(BUILD)/supply_ripple.txt
	signoff sim signoff/arrayramp.toml supply_ac --corner tt,slow,fast -j $(JOBS) --out $(BUILD)/supply_ac | tee $(BUILD)/supply_ac.txt
	$(PYTHON) scripts/record.py --title "supply steps and ripple, and the supply's transfer to the integrator, every corner (make supply)" $(BUILD)/supply_step.txt $(BUILD)/supply_ripple.txt $(BUILD)/supply_ac.txt > records/supply.txt

# the PGA holding its output for 100 us after the settle bench's step, slow and fast
hold: deps rtl extracted
	mkdir -p records
	signoff sim signoff/arrayramp.toml settle --corner slow,fast --at thold=106u -j $(JOBS) --out $(BUILD)/hold | tee $(BUILD)/hold.txt
	$(PYTHON) scripts/record.py --title "held output over 100 us, slow and fast corners (make hold)" $(BUILD)/hold.txt > records/hold.txt
