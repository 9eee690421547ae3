PYTHON ?= python3
CONFIG := signoff/dowsecv.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all trim test pytest layout layout-plot signoff pending plots datasheet clean crossings

all: test

# trim the macro at the typical corner and print its figures
trim: layout
	signoff sim $(CONFIG) transfer --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn array; magic reports a script error only by leaving the gds unwritten
layout:
	mkdir -p build/layout
	rm -f build/layout/cap_array.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cap_array.tcl > magic.log 2>&1 < /dev/null
	test -s build/layout/cap_array.gds

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/cap_array.gds -rd png=doc/plots/cap_array.png

# every configuration in signoff/, whatever fails
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $(SIGNOFF_FLAGS) $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# signoff's verdict stays the last line of the output
test: pytest pending signoff

plots: layout-plot
	$(PYTHON) -m dowsecv.plots build/signoff/dowsecv doc/plots

# tables of the datasheet and the README from the last sign-off run
datasheet:
	$(PYTHON) -m dowsecv.datasheet

build/layout/cap_array.gds: layout/cap_array.tcl
	$(MAKE) layout

clean:
	rm -rf build

# crossings of the specification's ranges, outside CI
CROSSING_CONFIG := crossings/dowsecv.toml
CROSSINGS := ss_4v5_125c ss_5v5_m40c ss_5v5_125c ff_4v5_m40c ff_4v5_125c ff_5v5_m40c \
	tt_5v0_m40c tt_5v0_125c ss_passives_low ff_passives_high
CROSSING_BENCHES := phases switches loop trim_dnl function noise startup transfer
# cores of each signoff sim, while make -j 8 spreads the runs over the machine
SIM_JOBS ?= 1

at_ss_4v5_125c := --corner ss_cold --at vdd=4.5 --at temp=125
at_ss_5v5_m40c := --corner ss_cold --at vdd=5.5 --at temp=-40
at_ss_5v5_125c := --corner ss_cold --at vdd=5.5 --at temp=125
at_ff_4v5_m40c := --corner ff_hot --at vdd=4.5 --at temp=-40
at_ff_4v5_125c := --corner ff_hot --at vdd=4.5 --at temp=125
at_ff_5v5_m40c := --corner ff_hot --at vdd=5.5 --at temp=-40
at_tt_5v0_m40c := --corner tt --at vdd=5.0 --at temp=-40
at_tt_5v0_125c := --corner tt --at vdd=5.0 --at temp=125
at_ss_passives_low := --corner ss_passives_low
at_ff_passives_high := --corner ff_passives_high

# the mismatch row of transfer is left out, trim_dnl keeps its 20 samples
samples_transfer := --samples 0

CROSSING_PLAN := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing)/$(bench).run))

# the longest runs first, so that make -j starts them early
CROSSING_RUNS ?= $(filter %/transfer.run %/trim_dnl.run,$(CROSSING_PLAN)) \
	$(filter-out %/transfer.run %/trim_dnl.run,$(CROSSING_PLAN))
CROSSING_INPUTS := $(CROSSING_CONFIG) build/layout/cap_array.gds $(wildcard signoff/*.toml cells/*.spice benches/*) \
	$(filter-out dowsecv/crossings.py dowsecv/plots.py dowsecv/datasheet.py,$(wildcard dowsecv/*.py))
crossing_command = $(strip signoff sim $(CROSSING_CONFIG) $(*F) $(at_$(*D)) $(samples_$(*F)) \
	--out build/crossings/$* -j $(SIM_JOBS))

crossings: $(CROSSING_RUNS)
	$(PYTHON) -m dowsecv.crossings --output doc/crossings.rst $(CROSSING_PLAN)

# a failed run is recorded with its exit status, so make goes on to the document
build/crossings/%.run: $(CROSSING_INPUTS)
	@mkdir -p $(@D)
	@echo "$(crossing_command)"
	@date=$$(date -u +%Y-%m-%dT%H:%M:%SZ); start=$$(date +%s); \
	$(crossing_command) > build/crossings/$*.log 2>&1; status=$$?; \
	printf 'command: %s\ndate: %s\nexit: %s\nseconds: %s\n' "$(crossing_command)" $$date $$status \
		$$(( $$(date +%s) - start )) > $@
