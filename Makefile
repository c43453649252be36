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
STUDY_RUNS := combined_20f combined_30f combined_40f ngspice_20f ngspice_40f ngspice_80f

study: $(STUDY_RUNS:%=build/study/%/table.md)

build/study/%/table.md: benches/hbrm_study.tcl $(wildcard tcl/alocap/calibration/*.tcl tcl/alocap/dac/*.tcl tcl/alocap/kits/*.tcl)
	mkdir -p $(@D)
	tclsh benches/hbrm_study.tcl -models $(word 1,$(subst _, ,$*)) -unit $(word 2,$(subst _, ,$*)) -out $(@D) > /dev/null 2> $(@D)/progress.log

clean:
	rm -rf build
