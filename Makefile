NGSPICE   ?= ngspice
BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_SO  := $(COSIM_DIR)/sar_cosim.so
RTL       := rtl/sar_cosim.sv rtl/sar_logic.sv
VERILATOR_FLAGS := --top-module sar_cosim -Wall

CORNER    ?= tt
CONFIG    := signoff/becsar.toml
BENCHES   := decision offset noise sampler dc_codes sine model
EXTRA     := cdac_step

.PHONY: build cosim layout layout-png test clean-cosim signoff breakdown crossings logic flow flow-png \
        model fault-model plots datasheet $(BENCHES) $(EXTRA)

build: cosim layout

test: build
	python3 -m pytest -q

# COSIM LIBRARY
# vlnggen names its output after an argument ending in .v, so .sv sources give .so and
# _obj_dir in the working folder. It also exits 0 on failure. It therefore runs in a clean
# folder, and the library is checked for and renamed.
cosim: $(COSIM_SO)

$(COSIM_SO): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) -- vlnggen $(VERILATOR_FLAGS) $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

clean-cosim:
	rm -rf $(COSIM_DIR)

# LAYOUT
# Magic exits 0 after a failed script or a bad command, so its log is searched and the GDS
# must be there after.
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUTS    := sr_latch clk2_delay cmp_core

layout: $(LAYOUTS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(BUILD)/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(BUILD)/gds/$*.log 2>&1 || { rm -f $@; exit 1; }
	if grep -Ei "error|unrecognized|can't" $(BUILD)/gds/$*.log; then rm -f $@; exit 1; fi
	test -s $@ || { cat $(BUILD)/gds/$*.log; exit 1; }

layout-png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: $(BUILD)/gds/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# BENCHES AT ONE CORNER
# make offset CORNER=ss_cold; signoff sim prints every figure and is no sign-off
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/sim/$@

$(EXTRA):
	signoff sim benches/extra.toml $@ --corner $(CORNER) --out $(BUILD)/sim/$@

# LOGIC AND FLOW
# Both are also benches of the sign-off run. By hand they work in build/logic and build/flow.
FLOW_GDS := $(BUILD)/flow/results/sky130hd/sar_logic/base/6_final.gds

logic:
	bash benches/logic_run.sh

flow:
	bash flow/run.sh

flow-png: doc/sar_logic_layout.png

doc/sar_logic_layout.png: $(FLOW_GDS) layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

$(FLOW_GDS):
	bash flow/run.sh

# MODEL UNDER THE ARRAY FAULT
# The swapped-bits patch is applied to a copy of the checkout, whose model bench then runs at
# the typical corner without mismatch. Its log is the record of the move of model.sndr_db.
FAULT_COPY := $(BUILD)/fault-model

fault-model: build
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY)/build
	git ls-files | tar -cf - -T - | tar -xf - -C $(FAULT_COPY)
	cp -r $(BUILD)/gds $(BUILD)/cosim $(FAULT_COPY)/build/
	cd $(FAULT_COPY) && patch -p1 < tests/faults/cdac_swapped_bits.patch
	cd $(FAULT_COPY) && signoff sim signoff/becsar.toml model --corner tt --samples 0 \
	  --out $(BUILD)/sim/model > $(CURDIR)/$(BUILD)/fault-model.log 2>&1
	grep "sndr_db" $(BUILD)/fault-model.log

# PLOTS AND DATASHEET
# Both read the folders of the last sign-off run. RUN names that run in the datasheet.
RUN ?= the last sign-off run

plots: layout-png
	python3 doc/plots.py build/signoff/becsar/spec doc

datasheet:
	python3 doc/datasheet.py build/signoff/becsar/spec "$(RUN)"

# SWEEPS OUTSIDE CI
# breakdown steps one comparator device's threshold at a time, with mismatch off, and needs
# the schematic's device names. crossings runs each block's shortest bench at the crossings of
# the specification's ranges, and the offset bench with the first ten seeds at every crossing
# of supply and temperature with each corner's devices. Each writes one log a run into build/.
SIGN_CORNERS := tt ss_cold ff_hot
CROSSINGS    := ss_cold_cap_low ff_hot_cap_high ff_hot_low_supply ss_cold_high_supply

breakdown: build
	for corner in $(SIGN_CORNERS); do \
	  signoff sim benches/extra.toml breakdown --corner $$corner --schematic \
	    --out $(BUILD)/breakdown/$$corner > $(BUILD)/breakdown-$$corner.log 2>&1 || exit 1; \
	done

crossings: build
	mkdir -p $(BUILD)/crossings
	for corner in $(CROSSINGS); do \
	  for bench in sampler cdac_step latch; do \
	    signoff sim benches/extra.toml $$bench --corner $$corner \
	      --out $(BUILD)/crossings/$$bench-$$corner > $(BUILD)/crossings/$$bench-$$corner.log 2>&1 || exit 1; \
	  done; \
	  signoff sim benches/extra.toml decision --corner $$corner --at vcm=0.6,0.1,0.015 \
	    --out $(BUILD)/crossings/decision-$$corner > $(BUILD)/crossings/decision-$$corner.log 2>&1 || exit 1; \
	done
	signoff sim $(CONFIG) offset --at vdd=1.62,1.98 --at temp=-40,105 --samples 10 \
	  --out $(BUILD)/crossings/offset > $(BUILD)/crossings/offset.log 2>&1

# SIGN-OFF
signoff: build
	signoff run $(CONFIG)
