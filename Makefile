# ZAP-HUSH build and test

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/zh_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists layout crossings restart-accuracy input-range comparator-offset test rtl-test flow \
	gl-test demo signoff clean

all: netlists layout

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $(abspath $<) >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; rm -f $@; exit 1; }

# Magic exits 0 even when its script fails, so the script removes the old GDS
# first and the rule checks that a new one exists
layout: build/layout/zh_ota.gds doc/plots/zh_ota_layout.png \
	build/layout/zh_comparator.gds doc/plots/zh_comparator_layout.png

build/layout/zh_ota.gds: layout/zh_ota.tcl layout/rows.tcl layout/extblock.py
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc layout/zh_ota.tcl </dev/null
	test -s $@

doc/plots/zh_ota_layout.png: build/layout/zh_ota.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

build/layout/zh_comparator.gds: layout/zh_comparator.tcl layout/rows.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc layout/zh_comparator.tcl </dev/null
	test -s $@

doc/plots/zh_comparator_layout.png: build/layout/zh_comparator.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 600 1140

# Crossings of process, supply, temperature and passives, outside CI. sf and fs
# run only where an NMOS and a PMOS share the work. signoff exits 1 on the
# typical-only rows, which are printed here but not judged.
CROSSINGS := signoff/crossings/zap_hush_crossings.toml
CROSSING_CORNERS := ss_1p32V_0C,ff_1p08V_70C,ss_1p08V_0C_bcs,ff_1p32V_70C_wcs
SKEWED_CORNERS := sf_1p08V_0C,fs_1p08V_0C
SKEWED_BENCHES := switches comparator clockgen
CROSSING_BENCHES := dac_logic dac_reset bias_startup ota1 ota2 cmfb sampling int1_headroom
TYPICAL_ONLY := ota1_supply_current|ota2_supply_current|bias_supply_current

crossings: netlists layout
	signoff validate $(CROSSINGS)
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(SKEWED_BENCHES) $(CROSSING_BENCHES); do \
		corners=$(CROSSING_CORNERS); \
		case " $(SKEWED_BENCHES) " in *" $$bench "*) corners=$$corners,$(SKEWED_CORNERS);; esac; \
		signoff sim $(CROSSINGS) $$bench --corner $$corners -j 2 --out build/crossings/$$bench \
			>build/crossings/$$bench.log 2>&1; \
		cat build/crossings/$$bench.log; \
		grep -q '^row ' build/crossings/$$bench.log || status=1; \
		grep -E '^row [a-z0-9_]+, (missed|not measured)' build/crossings/$$bench.log \
			| grep -Evq '^row ($(TYPICAL_ONLY)),' && status=1; \
	done; \
	exit $$status

# Long whole-circuit runs outside CI: the restart runner against the deck in one run
# (the modulator at typical and fast, the offset bench on two mismatch samples), and
# the modulator at DC inputs up to +-0.35 V at every corner
RUNS := signoff/runs/zap_hush_runs.toml

restart-accuracy: netlists layout
	signoff sim $(RUNS) restart_accuracy --corner typ_1p20V_27C,fast_1p32V_70C -j 2 \
		--out build/runs/restart_accuracy
	signoff sim $(RUNS) offset_chunking --corner typ_1p20V_27C --samples 2 -j 1 \
		--out build/runs/offset_chunking

input-range: netlists layout
	signoff sim $(RUNS) input_range --corner typ_1p20V_27C,slow_1p08V_0C,fast_1p32V_70C -j 6 \
		--out build/runs/input_range

# input offset of the extracted comparator over 40 mismatch samples at slow
comparator-offset: netlists layout
	signoff sim $(RUNS) comparator_offset --corner slow_1p08V_0C --samples 40 -j 2 \
		--out build/runs/comparator_offset

test: rtl-test
	python3 -m pytest -q tests

# decimator testbenches (Icarus, a few seconds)
rtl-test:
	bash benches/rtl_bench.sh zh_sinc3_tb tb/zh_sinc3_tb.sv model/zh_modulator_model.sv rtl/zh_sinc3.sv
	@grep -q '^failures = 0$$' build/rtl/zh_sinc3_tb/zh_sinc3_tb.log
	bash benches/rtl_bench.sh zh_sinc3_reset_tb tb/zh_sinc3_reset_tb.sv rtl/zh_sinc3.sv
	@grep -q '^unknown_outputs = 0$$' build/rtl/zh_sinc3_reset_tb/zh_sinc3_reset_tb.log

# zh_sinc3 through OpenROAD-flow-scripts into build/flow, with its slack and route figures
flow:
	bash flow/run.sh

# both decimator testbenches on the routed netlist of the last flow run
STDCELL_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog
ROUTED := build/flow/results/ihp-sg13g2/zh_sinc3/base/6_final.v
gl-test: $(ROUTED)
	SIGNOFF_DIR=build/gl/zh_sinc3_tb bash benches/rtl_bench.sh zh_sinc3_tb tb/zh_sinc3_tb.sv \
		model/zh_modulator_model.sv $(ROUTED) $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v
	@grep -q '^failures = 0$$' build/gl/zh_sinc3_tb/zh_sinc3_tb.log
	SIGNOFF_DIR=build/gl/zh_sinc3_reset_tb bash benches/rtl_bench.sh zh_sinc3_reset_tb tb/zh_sinc3_reset_tb.sv \
		$(ROUTED) $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v
	@grep -q '^unknown_outputs = 0$$' build/gl/zh_sinc3_reset_tb/zh_sinc3_reset_tb.log

# Whole modulator at typical; prints the bitstream mean and the other figures.
# signoff sim prints nothing until the bench ends, so the bench's own log is
# followed meanwhile, where the restart runner reports every chunk.
demo: netlists layout
	@mkdir -p build; \
	log=build/demo/spec/modulator/typ_1p20V_27C/command.log; \
	signoff sim signoff/zap_hush.toml modulator --corner typ_1p20V_27C --out build/demo \
		> build/demo.out 2>&1 & \
	pid=$$!; \
	echo "the run's progress goes to $$log"; \
	tail --pid=$$pid -F $$log 2>/dev/null; \
	wait $$pid; status=$$?; \
	cat build/demo.out; \
	exit $$status

signoff: netlists layout
	signoff run signoff/zap_hush.toml

clean:
	rm -rf build
