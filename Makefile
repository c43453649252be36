# alocap build

KIT ?= sky130A
BUILD := build/$(KIT)
XSCHEMRC := $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc

.PHONY: all test signoff check-layout views views-signoff study mc fracq clean

BENCHES := linearity convert read

# Views that come from the built cells: signoff's [[rebuilt]] compares them with views/KIT/.
# The ROM's Verilog takes its specify block from the kit's committed Liberty,
# so it is built only for a kit that has one (not ihp-sg13g2 yet).
BUILT_VIEWS := $(BUILD)/views/bridge_dac.lef $(BUILD)/views/rom.lef $(if $(wildcard views/$(KIT)/rom__*.lib),$(BUILD)/views/rom.v)

all: $(BUILD)/spice/bridge_dac.spice $(BENCHES:%=$(BUILD)/benches/%.spice) $(BUILT_VIEWS)

# The reference design writes the DAC and then the ROM, so the DAC's netlist stands for both
$(BUILD)/spice/bridge_dac.spice: designs/reference.tcl $(wildcard tcl/alocap/*.tcl tcl/alocap/*/*.tcl) $(wildcard tests/cases/*.hex)
	tclsh designs/reference.tcl $(KIT)

$(BUILD)/benches/%.spice: benches/%.sch benches/deck_params.tcl $(BUILD)/spice/bridge_dac.spice
	mkdir -p $(BUILD)/benches $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/$(BUILD)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(BUILD)/benches --netlist_filename $*.raw.spice benches/$*.sch
	# Drop the copies of the cell's subcircuits, because sign-off supplies the cell
	# Give the deck the kit's parameters
	awk '/^\.subckt /{skip=1} !skip{print} /^\.ends/{skip=0}' $(BUILD)/benches/$*.raw.spice | \
		tclsh benches/deck_params.tcl $(KIT) $* > $@.new
	mv $@.new $@
	grep -q '^xdut ' $@

$(BUILD)/views/%.lef: $(BUILD)/spice/bridge_dac.spice designs/views.tcl tcl/alocap/views/lef.tcl
	tclsh designs/views.tcl $(KIT) lef $* $@

$(BUILD)/views/rom.v: designs/reference.tcl designs/views.tcl tcl/alocap/views/verilog.tcl tcl/alocap/views/liberty.tcl $(wildcard tests/cases/*.hex views/$(KIT)/rom__*.lib)
	tclsh designs/views.tcl $(KIT) verilog rom $@

test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/alocap_$(KIT).toml

# Dummy rings and the tap ring of the built DAC, judged on its flattened geometry
check-layout: $(BUILD)/spice/bridge_dac.spice
	tclsh check/layout.tcl $(KIT) $(BUILD)/mag/bridge_dac.mag

# Views of the reference design (make -j8 views KIT=...), outside CI
# make views writes views/KIT/bridge_dac.lef, rom.lef and rom.v (copies of the
# built ones) and rom__CORNER.lib for every corner of the ROM's locked limits,
# characterised by benches/characterise.tcl on the ROM that signoff extract
# writes. Each corner's runs are jobs of their own in build/KIT/char/CORNER/.
ROM_CONFIG := signoff/alocap_rom_$(KIT).toml
ROM_LIMITS := signoff/alocap_rom_$(KIT).limits.toml
ROM_NETLIST := $(BUILD)/extracted/rom.spice
CONTENT = $(shell sed -n 's/^ *$(KIT) *{unit .* content \([^ }]*\)}.*/\1/p' designs/reference.tcl)
CORNERS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(ROM_LIMITS))
CHAR := $(BUILD)/char
GRID = $(shell tclsh benches/characterise.tcl grid)
REFERENCE_POINT = $(shell tclsh benches/characterise.tcl reference)
SEARCHES := setup_rise setup_fall hold_rise hold_fall high_clk low_clk period_clk
CHARACTERISE := tclsh benches/characterise.tcl

views: $(BUILT_VIEWS) $(foreach corner,$(CORNERS),views/$(KIT)/rom__$(corner).lib)
	cp $(BUILT_VIEWS) views/$(KIT)/
	@echo "make views: wrote views/$(KIT)/bridge_dac.lef, rom.lef and rom.v, and rom__CORNER.lib for $(CORNERS)"

# The ROM's models configuration whole, outside CI: logic and arcs run every corner again in ngspice
views-signoff: all
	signoff run $(ROM_CONFIG)

# signoff extract writes build/extracted/, which both kits share, so the netlist is copied at once
$(ROM_NETLIST): $(BUILD)/spice/bridge_dac.spice $(ROM_CONFIG)
	signoff extract $(ROM_CONFIG) rom
	mkdir -p $(@D)
	cp build/extracted/rom.spice $@

define corner_views
$(CHAR)/$(1)/delay_$(REFERENCE_POINT).txt: $(ROM_NETLIST) benches/characterise.tcl
	$(CHARACTERISE) delay $(KIT) $(1) $(ROM_LIMITS) $(ROM_NETLIST) $(CONTENT) $(REFERENCE_POINT) $(CHAR)/$(1)

$(CHAR)/$(1)/delay_%.txt: $(CHAR)/$(1)/delay_$(REFERENCE_POINT).txt
	$(CHARACTERISE) delay $(KIT) $(1) $(ROM_LIMITS) $(ROM_NETLIST) $(CONTENT) $$* $(CHAR)/$(1)

$(CHAR)/$(1)/search_%.txt: $(ROM_NETLIST) benches/characterise.tcl
	$(CHARACTERISE) search $(KIT) $(1) $(ROM_LIMITS) $(ROM_NETLIST) $(CONTENT) $$(subst _, ,$$*) $(CHAR)/$(1)

$(CHAR)/$(1)/static.txt: $(ROM_NETLIST) benches/characterise.tcl
	$(CHARACTERISE) static $(KIT) $(1) $(ROM_LIMITS) $(ROM_NETLIST) $(CONTENT) $(CHAR)/$(1)

views/$(KIT)/rom__$(1).lib: $(foreach point,$(GRID),$(CHAR)/$(1)/delay_$(point).txt) $(foreach search,$(SEARCHES),$(CHAR)/$(1)/search_$(search).txt) $(CHAR)/$(1)/static.txt $(BUILD)/views/rom.lef
	$(CHARACTERISE) liberty $(KIT) $(1) $(ROM_LIMITS) $(CONTENT) $(BUILD)/views/rom.lef $(CHAR)/$(1) $$@
endef
ifneq ($(filter views,$(MAKECMDGOALS)),)
$(foreach corner,$(CORNERS),$(eval $(call corner_views,$(corner))))
endif

# Monte Carlo of the linearity bench at tt on the extracted DAC (make mc N=200 SEED=7), outside CI
# SEED picks another draw of the samples (signoff sim --seed), 0 being the
# draw that sign-off runs. The summary names the seed and the commit as it was
# when the run started. signoff sim exits non-zero when a sample fails a row,
# so the summary is written first and the target then ends with that status.
N ?= 200
SEED ?= 0
MC := build/mc/$(KIT)/seed$(SEED)
MC_SIM = signoff sim signoff/alocap_$(KIT).toml linearity --corner tt --samples $(N) --seed $(SEED) --out $(MC)

ifneq ($(filter mc,$(MAKECMDGOALS)),)
ifeq ($(shell printf '%s' '$(N)' | grep -Ex '[2-9]|[1-9][0-9]+'),)
$(error make mc: N must be a whole number of 2 or more (signoff sim and the sigma need two samples), not '$(N)')
endif
ifeq ($(shell printf '%s' '$(SEED)' | grep -Ex '0|[1-9][0-9]{0,4}'),)
$(error make mc: SEED must be a whole number from 0 to 99999 (signoff sim takes the seed modulo 100000), not '$(SEED)')
endif
endif

mc: all
	made=$$(tclsh benches/mc_summary.tcl commit) || exit 1; \
	status=0; $(MC_SIM) || status=$$?; \
	tclsh benches/mc_summary.tcl collect -runs $(MC)/spec/linearity -samples $(N) -seed $(SEED) -out $(MC)/values.tsv && \
	tclsh benches/mc_summary.tcl report -values $(MC)/values.tsv -config signoff/alocap_$(KIT).toml -samples $(N) -seed $(SEED) \
		-kit $(KIT) -command '$(MC_SIM)' -commit "$$made" -out $(MC)/summary.md || exit 1; \
	[ $$status -eq 0 ] || echo "make mc: signoff sim exited with $$status, because a sample failed a row or a run failed (see above)"; \
	exit $$status

# Sweep of frac(Q) on the dies of make mc (make -j8 fracq KIT=ihp-sg13g2), outside CI
# Each point scales every die of the draws SEEDS as a change of Ca would and
# runs the behavioural loop and HBRM on it. DRAWN is the alpha that the draws'
# DAC was drawn at, by default the reference design's.
SEEDS ?= 0 7
DRAWN ?= $(shell sed -n 's/^ *$(KIT) *{unit [^ ]* alpha \([0-9.]*\) .*/\1/p' designs/reference.tcl)
FRACQ_POINTS := 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95
FRACQ := build/fracq/$(KIT)
FRACQ_RUNS = $(SEEDS:%=build/mc/$(KIT)/seed%/spec/linearity)

fracq: $(FRACQ)/table.md

$(FRACQ)/table.md: $(FRACQ_POINTS:%=$(FRACQ)/point_%.tsv)
	tclsh benches/fracq_sweep.tcl report -points '$^' -title "$(KIT), seeds $(SEEDS) of make mc, drawn alpha $(DRAWN)" -out $@

$(FRACQ)/point_%.tsv: benches/fracq_sweep.tcl $(wildcard tcl/alocap/calibration/*.tcl)
	@[ -n "$(DRAWN)" ] || { echo "make fracq: no alpha of $(KIT) in designs/reference.tcl, give DRAWN="; exit 1; }
	tclsh benches/fracq_sweep.tcl point -runs '$(FRACQ_RUNS)' -nominal build/mc/$(KIT)/seed$(firstword $(SEEDS))/spec/linearity/tt \
		-frac $* -drawn $(DRAWN) -out $@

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
