CONFIG := signoff/agave.toml
PYTHON ?= python3
VVP := build/rtl/agave_ctrl.vvp
PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes its preprocessed modules to fixed names in the temporary folder
# and deletes them, so two copies of the project drawing at once (the planted faults' builds)
# must not share one.
KLAYOUT := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all main rtl generated unit-tests rtl-tests layout reduced layout-rules layout-png flow signoff-blocks signoff test breakdown crossings supply-events model-records plots stopband-plot model-flags rejection noise-plot thd-amplitude standby-length clean

all: main

# MAIN JOB
# The whole stage at typical: gain in transient with the controller running, and both -3 dB points.
main: rtl reduced
	signoff sim $(CONFIG) function pole --corner tt

rtl: $(VVP)

$(VVP): rtl/agave_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# LAYOUT
# Every block script in layout/ (all but the shared helper, the rule check, the renderer and the reduction) draws
# build/gds/BLOCK.gds. Redrawn on every call: it takes seconds, and a planted fault edits a script
# in a copy.
LAYOUT_BLOCKS := $(sort $(basename $(notdir $(filter-out layout/pcells.py layout/check_rules.py layout/layout_png.py layout/reduce_extracted.py,$(wildcard layout/*.py)))))

layout:
	mkdir -p build/gds build/tmp
	set -e; for block in $(LAYOUT_BLOCKS); do \
		$(KLAYOUT) -r layout/$$block.py -rd output=build/gds/$$block.gds; \
	done

# The stage simulates these drawn blocks from the project's own extraction: Magic's netlist with
# each multi-finger transistor and each resistor drawn in pieces one device again, and each
# floating resistor body eliminated (layout/reduce_extracted.py). Each block's configuration of
# kind analog keeps Magic's netlist.
REDUCED_BLOCKS := opamp cmfb bias vt_replica_core vcfr_gen_core

reduced: layout
	mkdir -p build/reduced
	set -e; for block in $(REDUCED_BLOCKS); do \
		signoff extract signoff/$$block.toml $$block; \
		$(PYTHON) layout/reduce_extracted.py build/extracted/$$block.spice cells/$$block.spice build/reduced/$$block.spice --merge-series; \
	done

# The output filter holds no transistor, so it has no N+ area for LU.b to judge.
PASSIVE_BLOCKS := out_filter

layout-rules: layout
	set -e; for block in $(LAYOUT_BLOCKS); do \
		echo "$$block:"; \
		$(PYTHON) layout/check_rules.py build/gds/$$block.gds $$(case " $(PASSIVE_BLOCKS) " in *" $$block "*) echo --passive;; esac); \
	done

layout-png: layout
	set -e; for block in $(LAYOUT_BLOCKS); do \
		$(KLAYOUT) -r layout/layout_png.py -rd gds=build/gds/$$block.gds -rd png=layout/$$block.png; \
	done

# CONTROLLER FLOW
# The kit's stock OpenROAD flow on the controller, then timing at the slow and fast corners.
# signoff runs the same script as the testbench flow.
flow:
	sh flow/run.sh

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

# Each drawn block's configuration of kind analog: DRC, LVS, extraction and its row on the block alone.
BLOCK_CONFIGS := $(sort $(filter-out $(CONFIG) signoff/%.limits.toml,$(wildcard signoff/*.toml)))

signoff-blocks: layout
	set -e; for config in $(BLOCK_CONFIGS); do signoff run $$config; done

signoff: rtl reduced
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

test: generated unit-tests rtl-tests layout layout-rules signoff-blocks signoff

# MISMATCH BREAKDOWN
# Outside CI. The gain testbench on the gain_error row's samples, with mismatch left in one group
# of devices at a time; signoff prints each group's sigma. It runs on the schematic array, since
# the extracted netlist keeps every unit's mismatch. Narrow a run with, for example,
# make breakdown BREAKDOWN_GROUPS="generator vcfr" BREAKDOWN_CORNERS=tt BREAKDOWN_VC=0.8
BREAKDOWN_GROUPS ?= all generator vcfr replica amplifier support
BREAKDOWN_CORNERS ?= tt,fast_hot
BREAKDOWN_VC ?= 0.3

breakdown: rtl
	mkdir -p build/breakdown
	set -e; for group in $(BREAKDOWN_GROUPS); do \
		$(PYTHON) measure/mismatch_groups.py $$group build/breakdown/cells/$$group; \
		signoff sim $(CONFIG) gain --schematic -D cell_folder=build/breakdown/cells/$$group --corner $(BREAKDOWN_CORNERS) \
			--at vc=$(BREAKDOWN_VC) -j 2 --out build/breakdown/$$group-vc$(BREAKDOWN_VC) \
			> build/breakdown/$$group-vc$(BREAKDOWN_VC).log 2>&1; \
		grep mismatch build/breakdown/$$group-vc$(BREAKDOWN_VC).log; \
	done

# CROSSINGS
# Outside CI, once. Each block's shortest testbench at the corners the specification's ranges allow
# but the lock does not run (benches/crossings.toml), beside slow_cold for comparison; the table
# is doc/crossings.rst. The unit testbench has no supply or passives: its crossings are the
# lock's slow_cold and fast_hot. A bench that ends with an error or a missed row does not stop the
# others: each log ends with the exit status. Narrow a run with CROSSING_BENCHES="gen eps".
CROSSING_BENCHES ?= shifter detect mux_leak hold gen gen_loop replica replica_loop eps amp
CROSSING_CORNERS ?= slow_cold,ss_cold_3v0_fast_passives,ff_hot_3v0,ff_hot_3v0_slow_passives,tt_slow_passives,tt_fast_passives

crossings: rtl
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) -j 2 \
			--out build/crossings/$$bench > build/crossings/$$bench.log 2>&1; \
		echo "$$bench: signoff sim exit $$?" >> build/crossings/$$bench.log; \
		tail -n 8 build/crossings/$$bench.log; \
	done

# SUPPLY EVENTS
# Outside CI. A 5 ms ramp of vdd and the bench's source supply, a 20 us dip of vdd to 1.0 V, and
# ibias arriving 100 us after vdd, each with 10 mismatch samples at the lock's corners; the
# record is in doc/measurements.rst. The dip also runs in CI, nominal, as the row supply_dip. A
# bench that ends with an error or a missed row does not stop the others: each log ends with the
# exit status.
SUPPLY_EVENTS ?= supply_ramp supply_dip late_bias
SUPPLY_CORNERS ?= tt,slow_cold,fast_hot

supply-events: rtl reduced
	mkdir -p build/supply-events
	for bench in $(SUPPLY_EVENTS); do \
		signoff sim $(CONFIG) $$bench --corner $(SUPPLY_CORNERS) --samples 10 -j 2 \
			--out build/supply-events/$$bench > build/supply-events/$$bench.log 2>&1; \
		echo "$$bench: signoff sim exit $$?" >> build/supply-events/$$bench.log; \
		grep -v '^row' build/supply-events/$$bench.log; \
	done

# MODEL RECORDS
# Outside CI. The model testbench at the lock's corners and at both ends of the temperature range
# leaves its parameters in each run folder; the model then gives its pole against vc and
# temperature, its gain, and the tester procedure with the vc that it sets for each pole target.
MODEL_RECORDS := build/model-records

model-records: rtl reduced
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot -j 2 --out $(MODEL_RECORDS)/corners
	signoff sim $(CONFIG) model --corner tt --at temp=-40,125 -j 2 --out $(MODEL_RECORDS)/temperature
	$(PYTHON) model/model_records.py $(MODEL_RECORDS)/corners/spec $(MODEL_RECORDS)/temperature/spec --out $(MODEL_RECORDS)

# DATASHEET
# Outside CI. The plots of doc/datasheet.rst from the transistors at tt with the extracted array,
# and the transistors past the kit's model flags at 3.6 V, in operation and in standby. The plot scripts need matplotlib.
PLOTS := build/plots
DATASHEET := benches/datasheet/datasheet.toml
VC_STEPS := vc=0.3,0.4,0.5,0.6,0.7,0.8

plots: rtl reduced
	signoff sim $(DATASHEET) response --corner tt --at $(VC_STEPS) -j 2 --out $(PLOTS)/response
	signoff sim $(DATASHEET) response --corner tt --at temp=-40 --at vc=0.3,0.8 -j 2 --out $(PLOTS)/cold
	signoff sim $(DATASHEET) response --corner tt --at temp=125 --at vc=0.3,0.8 -j 2 --out $(PLOTS)/hot
	signoff sim $(CONFIG) thd --corner tt --samples 0 --at $(VC_STEPS) -j 2 --out $(PLOTS)/thd
	$(PYTHON) doc/plots/bode.py $(PLOTS)/response doc/plots/bode.png
	$(PYTHON) doc/plots/tuning.py $(PLOTS)/response doc/plots/tuning.png
	$(PYTHON) doc/plots/drift.py $(PLOTS)/response $(PLOTS)/cold $(PLOTS)/hot doc/plots/drift.png
	$(PYTHON) doc/plots/thd.py $(PLOTS)/thd doc/plots/thd.png
	$(PYTHON) doc/plots/stopband.py $(PLOTS)/response doc/plots/stopband.png

stopband-plot: rtl reduced
	signoff sim $(DATASHEET) response --corner tt --at vc=0.3,0.8 -j 2 --out $(PLOTS)/stopband
	$(PYTHON) doc/plots/stopband.py $(PLOTS)/stopband doc/plots/stopband.png

model-flags: rtl reduced
	signoff sim $(DATASHEET) model_flags --corner fast_hot,slow_cold --at vdd=3.6 --at route=0,1,2,3,4,5,6,7 \
		--at vc=0.3,0.8 -j 2 --out $(PLOTS)/model_flags
	signoff sim $(DATASHEET) model_flags --corner fast_hot,slow_cold --at vdd=3.6 --at standby=1 --at vc=0.3 \
		-j 2 --out $(PLOTS)/model_flags/standby
	$(PYTHON) measure/model_flags.py $$(find $(PLOTS)/model_flags -name flags_netlist -printf '%h\n' | sort) \
		> $(PLOTS)/model_flags.txt
	cat $(PLOTS)/model_flags.txt

# VIEWS OF THE DATASHEET
# Outside CI. Supply and common-mode rejection on 10 mismatch samples at tt (the noise testbench,
# whose CI rows run without mismatch), the noise spectrum at both ends of vc, and THD against
# output amplitude up to clipping. Each log keeps the figures that doc/measurements.rst and
# doc/datasheet.rst give.
VIEWS := build/views
THD_AMPLITUDES := vpp=0.5,1,1.5,2,2.25,2.5,2.75,3

rejection: rtl reduced
	mkdir -p $(VIEWS)
	signoff sim $(CONFIG) noise --corner tt --at vc=0.3 --samples 10 -j 2 --out $(VIEWS)/rejection \
		> $(VIEWS)/rejection.log 2>&1 || { cat $(VIEWS)/rejection.log; exit 1; }
	cat $(VIEWS)/rejection.log

noise-plot: rtl reduced
	mkdir -p $(VIEWS)
	signoff sim $(CONFIG) noise --corner tt --at vc=0.3,0.8 -j 2 --out $(PLOTS)/noise \
		> $(VIEWS)/noise.log 2>&1 || { cat $(VIEWS)/noise.log; exit 1; }
	$(PYTHON) doc/plots/noise.py $(PLOTS)/noise doc/plots/noise.png

thd-amplitude: rtl reduced
	mkdir -p $(VIEWS)
	signoff sim $(DATASHEET) thd_amplitude --corner tt,slow_cold --at vc=0.3,0.8 --at $(THD_AMPLITUDES) -j 2 \
		--out $(PLOTS)/thd_amplitude > $(VIEWS)/thd_amplitude.log 2>&1 || { cat $(VIEWS)/thd_amplitude.log; exit 1; }
	$(PYTHON) doc/plots/thd_amplitude.py $(PLOTS)/thd_amplitude doc/plots/thd_amplitude.png

# STANDBY LENGTH
# Outside CI. The wake-up testbench after 100 us, 1 ms and 10 ms of standby at tt, nominal; every
# loop node sits at a rail in standby, so the three must wake alike. The record is in
# doc/measurements.rst.
STANDBY_LENGTHS ?= sleep=100u,1m,10m

standby-length: rtl reduced
	mkdir -p build/standby-length
	signoff sim $(CONFIG) wake_up --corner tt --samples 0 --at $(STANDBY_LENGTHS) -j 2 --out build/standby-length/runs \
		> build/standby-length/wake_up.log 2>&1 || { cat build/standby-length/wake_up.log; exit 1; }
	cat build/standby-length/wake_up.log

clean:
	rm -rf build
