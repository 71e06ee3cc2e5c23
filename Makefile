SPEC ?= specs/reference.toml
NAME := $(basename $(notdir $(SPEC)))
BUILD := build/$(NAME)
TOLKET := target/debug/tolket
SIGNOFF := signoff/correlator.toml
SOURCES := $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock

.PHONY: all views extract bench-boot bench-bank check-layout test design clean

all: views

# BUILD
$(TOLKET): $(SOURCES)
	cargo build --locked -p tolket
	@touch $@

views: $(BUILD)/views.stamp

$(BUILD)/views.stamp: $(TOLKET) $(SPEC)
	rm -rf $(BUILD)
	$(TOLKET) views $(SPEC) --out $(BUILD)
	@touch $@

# BENCHES
extract: views
	signoff extract $(SIGNOFF) boot_switch cap_bank

bench-boot: extract
	python3 tools/boot_bench.py --netlist build/extracted/boot_switch.spice

bench-bank: extract
	python3 tools/bank_bench.py --netlist build/extracted/cap_bank.spice --schematic $(BUILD)/spice/cap_bank.spice

# LAYOUT CHECK
check-layout: views
	python3 tools/check_layout.py $(BUILD)/gds/cap_bank.gds $(BUILD)/gds/boot_switch.gds

# TESTS AND SIGN-OFF
test: views
	cargo test --locked
	$(MAKE) extract
	python3 -m unittest discover -s tests -p 'test_*.py'
	$(MAKE) check-layout bench-boot bench-bank
	signoff run $(SIGNOFF)

# Refreshes the committed small views of the reference from a fresh build.
design: views
	cp $(BUILD)/spice/*.spice $(BUILD)/lef/*.lef design/reference/

clean:
	rm -rf build target
