NGSPICE   ?= ngspice
BUILD     := build
COSIM_DIR := $(BUILD)/cosim
COSIM_SO  := $(COSIM_DIR)/sar_cosim.so
RTL       := rtl/sar_cosim.sv rtl/sar_logic.sv
VERILATOR_FLAGS := --top-module sar_cosim -Wall

CORNER    ?= tt
CONFIG    := signoff/becsar.toml
BENCHES   := decision offset noise sampler dc_codes sine
EXTRA     := cdac_step

.PHONY: build cosim test clean-cosim signoff $(BENCHES) $(EXTRA)

build: cosim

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

# BENCHES AT ONE CORNER
# make offset CORNER=ss_cold; signoff sim prints every figure and is no sign-off
$(BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/sim/$@

$(EXTRA):
	signoff sim benches/extra.toml $@ --corner $(CORNER) --out $(BUILD)/sim/$@

# SIGN-OFF
signoff: build
	signoff run $(CONFIG)
