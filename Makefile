# alocap build

KIT ?= sky130A
BUILD := build/$(KIT)
XSCHEMRC := $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc

.PHONY: all test signoff study clean

all: $(BUILD)/spice/bridge_dac.spice $(BUILD)/benches/linearity.spice

$(BUILD)/spice/bridge_dac.spice: designs/reference.tcl $(wildcard tcl/alocap/*.tcl tcl/alocap/*/*.tcl)
	tclsh designs/reference.tcl $(KIT)

$(BUILD)/benches/linearity.spice: benches/linearity.sch $(BUILD)/spice/bridge_dac.spice
	mkdir -p $(BUILD)/benches $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/$(BUILD)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(BUILD)/benches --netlist_filename linearity.raw.spice benches/linearity.sch
	# Drop the copies of the DAC's subcircuits, because sign-off supplies the cell
	awk '/^\.subckt /{skip=1} !skip{print} /^\.ends/{skip=0}' $(BUILD)/benches/linearity.raw.spice > $@
	grep -q '^xdut ' $@

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/alocap_$(KIT).toml

# Behavioural Monte Carlo of HBRM, one folder a configuration (make -j4 study)
# A folder is named [KIT_]MODELS_UNIT, and a name without a kit runs on sky130A.
STUDY_RUNS := combined_20f combined_30f combined_40f ngspice_20f ngspice_40f ngspice_80f \
	ihp-sg13g2_combined_40f ihp-sg13g2_combined_50f ihp-sg13g2_combined_60f ihp-sg13g2_combined_80f

study: $(STUDY_RUNS:%=build/study/%/table.md)

build/study/%/table.md: benches/hbrm_study.tcl $(wildcard tcl/alocap/calibration/*.tcl tcl/alocap/dac/*.tcl tcl/alocap/kits/*.tcl)
	mkdir -p $(@D)
	set -- $(subst _, ,$*); [ $$# -eq 3 ] || set -- sky130A "$$@"; \
	tclsh benches/hbrm_study.tcl -kit $$1 -models $$2 -unit $$3 -out $(@D) > /dev/null 2> $(@D)/progress.log

clean:
	rm -rf build
