# cumin-ladder views, tests and sign-off

CONFIG ?= adc10
CARGO ?= cargo
BUILD := build
CUMIN := target/release/cumin
SIGNOFF_CONFIGS := signoff/dac_adc10.toml

.PHONY: all views commit-views test test-equations test-unit signoff pending clean

all: views

# Generator
$(CUMIN): Cargo.toml Cargo.lock $(shell find src configs -name '*.rs')
	$(CARGO) build --release --locked --bin cumin

# Views of every cell that exists
views: $(CUMIN)
	$(CUMIN) array $(CONFIG) --out $(BUILD)

# Refresh the committed small views after a generator change
commit-views: views
	mkdir -p views/$(CONFIG)
	cp $(BUILD)/$(CONFIG)/*.spice $(BUILD)/$(CONFIG)/*.lef views/$(CONFIG)/

# Equations first, so that no layout code runs on wrong element values
test-equations:
	$(CARGO) test --release --locked --test equations

test-unit: test-equations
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

test: test-unit signoff

clean:
	rm -rf $(BUILD)
