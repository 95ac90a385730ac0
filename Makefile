# cumin-ladder views, tests and sign-off

CONFIG ?= adc10
CARGO ?= cargo
PYTHON_EXE ?= /opt/eda/bin/python3
BUILD := build
CUMIN := target/release/cumin
SIGNOFF_CONFIGS := signoff/dac_adc10.toml signoff/regfile_8x8.toml

.PHONY: all sizing views layouts extracted extracted-rc ring-check commit-views calibration calibration-report calibration-proof test test-equations test-unit listed-misses signoff pending clean

all: views

# Generator
$(CUMIN): Cargo.toml Cargo.lock $(shell find src configs -name '*.rs')
	$(CARGO) build --release --locked --bin cumin

# Kit data: fitted mismatch coefficient and device on-resistance of the bit cell's
# and the switch's finger, from ngspice runs
KIT := $(BUILD)/kit/matching.toml $(BUILD)/kit/devices.toml $(BUILD)/kit/devices_switch.toml

$(BUILD)/kit/matching.toml: $(CUMIN)
	$(CUMIN) matching --out $(BUILD)

$(BUILD)/kit/devices.toml $(BUILD)/kit/devices_switch.toml &: $(CUMIN) signoff/dac_$(CONFIG).limits.toml
	$(CUMIN) devices --out $(BUILD)

# Sizing and its report
# The step tables of the trim banks, which the linearity bench reads, come with it
SIZING := $(BUILD)/$(CONFIG)/sizing.toml
TRIM_TABLE := $(BUILD)/$(CONFIG)/trim_table.inc

$(SIZING) $(TRIM_TABLE) &: $(CUMIN) $(KIT) signoff/dac_$(CONFIG).limits.toml
	$(CUMIN) size $(CONFIG) --out $(BUILD)

sizing: $(SIZING)

# Views of every cell: the array, the switch and gate cells, the trim block and the whole DAC
define draw_cells
	$(CUMIN) array $(CONFIG) --out $(BUILD)
	$(CUMIN) cells $(CONFIG) --out $(BUILD)
	$(CUMIN) trim $(CONFIG) --out $(BUILD)
	$(CUMIN) dac $(CONFIG) --out $(BUILD)
	$(CUMIN) regfile $(CONFIG) --out $(BUILD)
endef

views: $(SIZING)
	$(draw_cells)

# Redraw the cells from the sizing already built, after a change of the layout code alone
layouts: $(CUMIN)
	$(draw_cells)

# Guard ring check of the whole DAC, on the layout already drawn
ring-check:
	$(PYTHON_EXE) scripts/ring_check.py $(BUILD)/$(CONFIG)/dac_$(CONFIG).gds dac_$(CONFIG)

# Refresh the committed small views and the sizing report after a generator change
commit-views: views
	mkdir -p views/$(CONFIG)
	cp $(BUILD)/$(CONFIG)/*.spice $(BUILD)/$(CONFIG)/*.lef views/$(CONFIG)/
	cp $(BUILD)/$(CONFIG)/sizing_$(CONFIG).md doc/

# Equations first, so that no layout code runs on wrong element values
test-equations:
	$(CARGO) test --release --locked --test equations

# Extracted netlist of the whole DAC, which the bench tests simulate
extracted: views
	signoff extract signoff/dac_$(CONFIG).toml dac_$(CONFIG)

# The same netlist with wire resistance, which the sign-off leaves out; the wire allowance case reads it
extracted-rc: views
	signoff extract -D wires=rc --out $(BUILD)/extracted_rc/logs --to $(BUILD)/extracted_rc signoff/dac_$(CONFIG).toml dac_$(CONFIG)

# Calibration model of the DAC extracted with wire resistance at each corner: build/CONFIG/calibration_CORNER.toml
CALIBRATION_NETLIST := $(BUILD)/extracted_rc/dac_$(CONFIG).spice

calibration: extracted-rc
	for corner in tt slow fast; do $(CUMIN) calibrate $(CONFIG) --corner $$corner --netlist $(CALIBRATION_NETLIST) --out $(BUILD) || exit 1; done

# The model and the sizer against the benches at every corner and case, and the committed report
calibration-report: extracted-rc
	$(CUMIN) calibrate $(CONFIG) --report tests/cases/calibration --netlist $(CALIBRATION_NETLIST) --out $(BUILD)
	cp $(BUILD)/$(CONFIG)/calibration_$(CONFIG).md doc/

# The other tests read the kit data, the sizing, the views and both extracted netlists under build/
test-unit: test-equations views extracted extracted-rc
	$(CARGO) test --release --locked

# Sign-off of each configuration; OPEN and PASS exit 0, FAIL and ERROR do not
signoff: views
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Test cases that still miss, each with a row in signoff/pending; printed, not gating
listed-misses: views extracted extracted-rc
	@echo "== listed misses (not gating; see signoff/pending)"
	-$(CARGO) test --release --locked --test sizer_cases -- --ignored
	-$(CARGO) test --release --locked --test linearity_bench -- --ignored
	-$(CARGO) test --release --locked --test trim_bench -- --ignored
	-$(CARGO) test --release --locked --test calibrate_proof -- --ignored --skip outside_ci::

# Every case of the calibration proof on the netlist with wire resistance, the
# listed misses outside the CI budget included; printed, not gating
calibration-proof: views extracted-rc
	@echo "== every case of the calibration proof (listed misses fail; see signoff/pending)"
	-$(CARGO) test --release --locked --test calibrate_proof -- --include-ignored

test: test-unit listed-misses ring-check signoff

clean:
	rm -rf $(BUILD)
