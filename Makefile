CONFIG := signoff/buckle_quad.toml
IQ_CONFIG := signoff/bq_iq.toml
CONFIGS := signoff/bq_core.toml $(CONFIG) $(IQ_CONFIG)
TCLSH ?= tclsh
IVERILOG ?= iverilog
PYTHON_EXE ?= python3

GENERATED := cells/bq_coupler.spice benches/hbt_probes.inc benches/iq_hbt_probes.inc
SAR_IMAGE := build/sar/bq_sar.vvp
IQ_SAR_IMAGE := build/sar/bq_iq_sar.vvp
LAYOUT_GDS := build/layout/bq_core.gds

.PHONY: all generated sar test signoff pending check minutes blocks crossings startup_crossings clean

# everything the chain simulates, the drawn core among it
all: generated sar $(LAYOUT_GDS)
	signoff sim $(CONFIG) chain --corner typical

generated: $(GENERATED)

cells/bq_coupler.spice: tools/bq_coupler_gen.tcl
	$(TCLSH) tools/bq_coupler_gen.tcl -absorbed-ff 120 -output $@

benches/hbt_probes.inc: tools/hbt_probes.tcl $(filter-out cells/bq_coupler.spice,$(wildcard cells/*.spice))
	$(TCLSH) tools/hbt_probes.tcl -top bq_downconverter -instance xdut -cells cells -output $@

benches/iq_hbt_probes.inc: tools/hbt_probes.tcl $(filter-out cells/bq_coupler.spice,$(wildcard cells/*.spice))
	$(TCLSH) tools/hbt_probes.tcl -top bq_iq_downconverter -instance xdut -cells cells -output $@

sar: $(SAR_IMAGE) $(IQ_SAR_IMAGE)

$(SAR_IMAGE): rtl/bq_sar.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# the pair as d_cosim takes it, through its one input and one output vector
$(IQ_SAR_IMAGE): rtl/bq_sar.sv rtl/bq_iq_sar.sv benches/sar/bq_iq_sar_vectors.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s bq_iq_sar_vectors -o $@ $^

# the committed generated files are tested as they are, so a stale one fails
test:
	$(TCLSH) tests/all.tcl

signoff: generated sar layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test sar layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; \
	$(MAKE) --no-print-directory minutes || status=1; exit $$status

# core-minutes of each bench in the last signoff run of every configuration
minutes:
	@$(TCLSH) tools/bench_minutes.tcl $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config))))

# review runs at the corners that bind, outside CI
blocks: generated sar layout
	signoff sim $(CONFIG) follower_drive --corner slow_cold
	signoff sim $(CONFIG) comparator_cm --corner slow_cold
	signoff sim $(CONFIG) core_block --corner fast_hot

# each block's shortest bench at the crossings that the ranges allow, outside CI: slow
# and cold at the high supply, fast and hot at the low supplies, and the passives
# against the transistors, which signoff sim cannot set and plain decks carry
CROSSING_ANALOG := core_block bias_start follower_drive
CROSSING_MIXED := sink_margin levelshift_edge comparator_cm input_match conversion
CROSSING_OUT := build/crossing
CROSSING_CORE := bq_core=build/extracted/bq_core.spice

crossings: generated sar layout
	mkdir -p $(CROSSING_OUT)
	signoff extract signoff/bq_core.toml bq_core
	@status=0; for bench in $(CROSSING_ANALOG) $(CROSSING_MIXED); do \
	    logic=""; case " $(CROSSING_MIXED) " in *" $$bench "*) logic="--at vlogic=1.14";; esac; \
	    post=""; [ -f benches/post/$$bench.tcl ] && post="-post benches/post/$$bench.tcl"; \
	    signoff sim $(CONFIG) $$bench --corner slow_cold --at vdd=2.625 --out $(CROSSING_OUT)/$$bench.slow_cold_high || exit 1; \
	    signoff sim $(CONFIG) $$bench --corner fast_hot --at vdd=2.375 $$logic --out $(CROSSING_OUT)/$$bench.fast_hot_low || exit 1; \
	    echo "$$bench ss_bcs:"; $(TCLSH) tools/crossing.tcl -mos ss -passives bcs -temp -40 -vdd 2.375 -vlogic 1.14 \
	        -bench benches/$$bench.sp -netlist $(CROSSING_CORE) $$post -out $(CROSSING_OUT)/$$bench.ss_bcs || exit 1; \
	    echo "$$bench ff_wcs:"; $(TCLSH) tools/crossing.tcl -mos ff -passives wcs -temp 85 -vdd 2.625 -vlogic 1.26 \
	        -bench benches/$$bench.sp -netlist $(CROSSING_CORE) $$post -out $(CROSSING_OUT)/$$bench.ff_wcs || exit 1; \
	done > $(CROSSING_OUT)/results.txt 2>&1 || status=1; \
	cat $(CROSSING_OUT)/results.txt; exit $$status

# start-up and power cycle of both variants, each with the post script that reads it,
# at the crossings and the power cycle also at the corners, outside CI
STARTUP_BENCHES := buckle_quad:startup:startup buckle_quad:power_cycle:vce_peak \
    bq_iq:iq_startup:vce_peak bq_iq:iq_power_cycle:vce_peak
STARTUP_OUT := build/crossing_startup

startup_crossings: generated sar layout
	mkdir -p $(STARTUP_OUT)
	signoff extract signoff/bq_core.toml bq_core
	@status=0; for entry in $(STARTUP_BENCHES); do \
	    config=signoff/$$(echo $$entry | cut -d: -f1).toml; bench=$$(echo $$entry | cut -d: -f2); \
	    post=benches/post/$$(echo $$entry | cut -d: -f3).tcl; \
	    netlist=""; [ $$config = $(CONFIG) ] && netlist="-netlist $(CROSSING_CORE)"; \
	    ramps="1"; case $$bench in *startup) ramps="1 100";; esac; \
	    case $$bench in *power_cycle) for corner in typical slow_cold fast_hot; do \
	        signoff sim $$config $$bench --corner $$corner --out $(STARTUP_OUT)/$$bench.$$corner || exit 1; done;; esac; \
	    signoff sim $$config $$bench --corner slow_cold --at vdd=2.625 --out $(STARTUP_OUT)/$$bench.slow_cold_high || exit 1; \
	    signoff sim $$config $$bench --corner fast_hot --at vdd=2.375 --at vlogic=1.14 --out $(STARTUP_OUT)/$$bench.fast_hot_low || exit 1; \
	    for ramp in $$ramps; do \
	        param=""; case $$bench in *startup) param="-param ramp_us=$$ramp";; esac; \
	        echo "$$bench ss_bcs ramp $$ramp us:"; $(TCLSH) tools/crossing.tcl -mos ss -passives bcs -temp -40 -vdd 2.375 -vlogic 1.14 \
	            -bench benches/$$bench.sp $$netlist -post $$post $$param -out $(STARTUP_OUT)/$$bench.ss_bcs.$$ramp || exit 1; \
	        echo "$$bench ff_wcs ramp $$ramp us:"; $(TCLSH) tools/crossing.tcl -mos ff -passives wcs -temp 85 -vdd 2.625 -vlogic 1.26 \
	            -bench benches/$$bench.sp $$netlist -post $$post $$param -out $(STARTUP_OUT)/$$bench.ff_wcs.$$ramp || exit 1; \
	    done; \
	done > $(STARTUP_OUT)/results.txt 2>&1 || status=1; \
	cat $(STARTUP_OUT)/results.txt; exit $$status

# the drawn core, from the kit's device generators and its npn13G2 cell; layout always
# draws it again, and the file target only where it is missing or older than its script
.PHONY: layout layout_png
MAGIC_LAYOUT := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bq_core.tcl

layout:
	$(MAGIC_LAYOUT)

$(LAYOUT_GDS): layout/bq_core.tcl
	$(MAGIC_LAYOUT)

layout_png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/bq_core.gds doc/bq_core_layout.png

clean:
	rm -rf build

# model, logic and record targets
include $(wildcard mk/*.mk)
