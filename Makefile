CONFIG := signoff/buckle_quad.toml
TCLSH ?= tclsh
IVERILOG ?= iverilog

GENERATED := cells/bq_coupler.spice benches/hbt_probes.inc
SAR_IMAGE := build/sar/bq_sar.vvp

.PHONY: all generated sar test signoff pending check blocks clean

all: generated sar
	signoff sim $(CONFIG) chain --corner typical

generated: $(GENERATED)

cells/bq_coupler.spice: tools/bq_coupler_gen.tcl
	$(TCLSH) tools/bq_coupler_gen.tcl -absorbed-ff 120 -output $@

benches/hbt_probes.inc: tools/hbt_probes.tcl $(filter-out cells/bq_coupler.spice,$(wildcard cells/*.spice))
	$(TCLSH) tools/hbt_probes.tcl -top bq_downconverter -instance xdut -cells cells -output $@

sar: $(SAR_IMAGE)

$(SAR_IMAGE): rtl/bq_sar.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# the committed generated files are tested as they are, so a stale one fails
test:
	$(TCLSH) tests/all.tcl

signoff: generated sar
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test sar
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

# review runs at the corners that bind, outside CI
blocks: generated sar
	signoff sim $(CONFIG) follower_drive --corner slow_cold
	signoff sim $(CONFIG) comparator_cm --corner slow_cold
	signoff sim $(CONFIG) core_block --corner fast_hot

clean:
	rm -rf build
