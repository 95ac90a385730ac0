# Study runs

NGSPICE ?= ngspice
RUNS ?= /tmp/cumin-study
SPINIT = $(PDK_ROOT)/sky130A/libs.tech/combined/spinit

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

# corner, temperature, supply
tt := tt 27 1.8
ss := ss -40 1.62

# Copy a deck into its own run folder with the corner lines rewritten, then run it
define run
	@echo "run $(1) at $($(2))"
	rm -rf $(RUNS)/$(1)-$(2)
	mkdir -p $(RUNS)/$(1)-$(2)
	cp $(SPINIT) $(RUNS)/$(1)-$(2)/.spiceinit
	sed -e 's/^\(\.lib .*sky130\.lib\.spice\) tt$$/\1 $(word 1,$($(2)))/' \
	    -e 's/^\.temp .*/.temp $(word 2,$($(2)))/' \
	    -e 's/^\.param vdd=.*/.param vdd=$(word 3,$($(2)))/' \
	    $(1).sp > $(RUNS)/$(1)-$(2)/deck.sp
	cd $(RUNS)/$(1)-$(2) && $(NGSPICE) -b deck.sp > run.log 2>&1
	@grep -e 'TEMP =' -e ' = ' $(RUNS)/$(1)-$(2)/run.log
endef

.PHONY: all midrail ladder

all: midrail ladder

midrail:
	$(call run,midrail_switch,tt)
	$(call run,midrail_switch,ss)

ladder:
	$(call run,ladder_series_switch,tt)
	$(call run,ladder_series_switch,ss)
