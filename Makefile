CONFIG := signoff/agave.toml
PYTHON ?= python3
VVP := build/rtl/agave_ctrl.vvp
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
ARRAY_GDS := build/gds/vcfr_array.gds

.PHONY: all main rtl generated unit-tests rtl-tests layout layout-rules layout-png signoff-array signoff test clean

all: main

# MAIN JOB
# The whole stage at typical: gain in transient with the controller running, and both -3 dB points.
main: rtl layout
	signoff sim $(CONFIG) function pole --corner tt

rtl: $(VVP)

$(VVP): rtl/agave_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# LAYOUT
# Redrawn on every call: it takes seconds, and a planted fault edits the script in a copy.
layout:
	mkdir -p $(dir $(ARRAY_GDS))
	$(KLAYOUT) -r layout/vcfr_array.py -rd output=$(ARRAY_GDS)

layout-rules: layout
	$(PYTHON) layout/check_rules.py $(ARRAY_GDS)

layout-png: layout
	$(KLAYOUT) -r layout/vcfr_array_png.py -rd gds=$(ARRAY_GDS) -rd png=layout/vcfr_array.png

# TESTS
generated:
	mkdir -p build/generated
	$(PYTHON) cells/vcfr_array.py > build/generated/vcfr_array.spice
	diff -u cells/vcfr_array.spice build/generated/vcfr_array.spice
	$(PYTHON) benches/mux_stimulus.py build/generated/mux_stimulus.spice
	diff -u benches/mux_stimulus.spice build/generated/mux_stimulus.spice

unit-tests:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

rtl-tests:
	sh tests/ctrl/run.sh

signoff-array: layout
	signoff run signoff/vcfr_array.toml

signoff: rtl layout
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

test: generated unit-tests rtl-tests layout layout-rules signoff-array signoff

clean:
	rm -rf build
