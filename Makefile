SPEC ?= specs/reference.toml
NAME := $(basename $(notdir $(SPEC)))
BUILD := build/$(NAME)
TOLKET := target/debug/tolket
SIGNOFF := signoff/correlator.toml
SIGNOFF_OUT := build/signoff/$(basename $(notdir $(SIGNOFF)))
LIMITS := signoff/correlator.limits.toml
BANK := $(wildcard design/$(NAME)/bank_parasitics.toml)
WIRING := $(wildcard design/$(NAME)/boot_switch_wiring.toml)
TRIM := $(wildcard design/$(NAME)/bank_trim.toml)
SLICE := $(wildcard design/$(NAME)/slice_parasitics.toml)
WORKERS ?= 2
SOURCES := $(shell find crates -name '*.rs' -o -name '*.sp' -o -name Cargo.toml) Cargo.toml Cargo.lock

.PHONY: all size views extract bench-boot bench-bank bench-branch bench-booster trim-bank slice-wiring check-layout check-noise check-track test design clean

all: views

# BUILD
$(TOLKET): $(SOURCES)
	cargo build --locked -p tolket
	@touch $@

# The sizer keeps each fit run in $(BUILD)/fits and runs a deck again only when its text changes.
size: $(BUILD)/size.stamp

$(BUILD)/size.stamp: $(TOLKET) $(SPEC) $(LIMITS) $(BANK) $(WIRING) $(SLICE)
	$(TOLKET) size $(SPEC) --limits $(LIMITS) $(if $(BANK),--bank $(BANK)) $(if $(WIRING),--wiring $(WIRING)) $(if $(SLICE),--slice $(SLICE)) --workers $(WORKERS) --out $(BUILD)
	@touch $@

views: $(BUILD)/views.stamp

$(BUILD)/views.stamp: $(BUILD)/size.stamp $(TRIM)
	rm -rf $(BUILD)/spice $(BUILD)/gds $(BUILD)/lef
	$(TOLKET) views $(SPEC) --design $(BUILD)/design.toml $(if $(TRIM),--trim $(TRIM)) --out $(BUILD)
	@touch $@

# BENCHES
extract: views
	signoff extract $(SIGNOFF) boot_switch cap_bank branch_c3 booster_s booster_r corr_slice

bench-boot: extract
	python3 tools/cell_wiring.py --netlist build/extracted/boot_switch.spice --design $(BUILD)/design.toml --write $(BUILD)/boot_switch_wiring.toml
	python3 tools/boot_bench.py --netlist build/extracted/boot_switch.spice --design $(BUILD)/design.toml

bench-branch: extract
	python3 tools/branch_bench.py --netlist build/extracted/branch_c3.spice --bank design/$(NAME)/bank_parasitics.toml $(foreach cell,c1 c2 c3 c4,--lef $(BUILD)/lef/branch_$(cell).lef)

bench-booster: extract
	python3 tools/booster_bench.py --share build/extracted/booster_s.spice --reset build/extracted/booster_r.spice --design $(BUILD)/design.toml --lef $(BUILD)/lef/booster_s.lef --lef $(BUILD)/lef/booster_r.lef

bench-bank: extract
	python3 tools/bank_bench.py --netlist build/extracted/cap_bank.spice --schematic $(BUILD)/spice/cap_bank.spice --design $(BUILD)/design.toml --write $(BUILD)/bank_parasitics.toml

# A fixed number of passes, each one drawing, extracting and measuring the bank once
TRIM_PASSES ?= 2

trim-bank:
	for pass in $$(seq $(TRIM_PASSES)); do \
		$(MAKE) extract && \
		python3 tools/bank_bench.py --netlist build/extracted/cap_bank.spice --schematic $(BUILD)/spice/cap_bank.spice \
			--design $(BUILD)/design.toml --write $(BUILD)/bank_share.toml && \
		python3 tools/bank_trim.py --netlist build/extracted/cap_bank.spice --schematic $(BUILD)/spice/cap_bank.spice \
			--share $(BUILD)/bank_share.toml --trim design/$(NAME)/bank_trim.toml --write design/$(NAME)/bank_trim.toml || exit 1; \
	done
	$(MAKE) extract
	python3 tools/bank_trim.py --netlist build/extracted/cap_bank.spice --schematic $(BUILD)/spice/cap_bank.spice --trim design/$(NAME)/bank_trim.toml

# The sizer reads the extracted wiring of every plate and of in from the slice that it sized last. Run this after a
# change of the slice's layout, then make views again.
slice-wiring: extract
	python3 tools/slice_wiring.py --netlist build/extracted/corr_slice.spice --write design/$(NAME)/slice_parasitics.toml

# LAYOUT CHECK
check-layout: views
	python3 tools/check_layout.py $(BUILD)/gds/cap_bank.gds $(BUILD)/gds/boot_switch.gds

check-noise: views
	python3 tools/noise_check.py --report $(BUILD)/sizing.md

# Reads the track bench's figures from the last signoff run, so it follows signoff run in make test.
check-track: views
	python3 tools/track_check.py --design $(BUILD)/design.toml --log $(SIGNOFF_OUT)/spec/track/tt/post.log --held

# TESTS AND SIGN-OFF
test: views
	cargo test --locked
	$(MAKE) extract
	python3 -m unittest discover -s tests -p 'test_*.py'
	$(MAKE) check-layout check-noise bench-boot bench-bank bench-branch bench-booster
	signoff run $(SIGNOFF)
	$(MAKE) check-track

# Refreshes the committed small views of the reference from a fresh build.
design: views
	cp $(BUILD)/spice/*.spice $(BUILD)/lef/*.lef $(BUILD)/design.toml $(BUILD)/sizing.md design/reference/
	for file in bank_parasitics.toml boot_switch_wiring.toml; do test ! -f $(BUILD)/$$file || cp $(BUILD)/$$file design/reference/; done

clean:
	rm -rf build target
