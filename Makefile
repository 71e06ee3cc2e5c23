SPEC ?= specs/reference.toml
NAME := $(basename $(notdir $(SPEC)))
BUILD := build/$(NAME)
TOLKET := target/debug/tolket
SIGNOFF := signoff/correlator.toml
SOURCES := $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock

.PHONY: all views extract bench-boot test design clean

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
	signoff extract $(SIGNOFF) boot_switch

bench-boot: extract
	python3 tools/boot_bench.py --netlist build/extracted/boot_switch.spice --out build/boot_switch_bench

# TESTS AND SIGN-OFF
test: views
	cargo test --locked
	python3 -m unittest discover -s tests -p 'test_*.py'
	$(MAKE) bench-boot
	signoff run $(SIGNOFF)

# Refreshes the committed small views of the reference from a fresh build.
design: views
	cp $(BUILD)/spice/*.spice $(BUILD)/lef/*.lef design/reference/

clean:
	rm -rf build target
