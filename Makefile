PYTHON ?= python3
CONFIG := signoff/dowsecv.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all trim test pytest layout extract layout-plot signoff pending plots clean

all: test

# trim the macro at the typical corner and print its figures
trim:
	signoff sim $(CONFIG) transfer --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

# the drawn array; magic reports a script error only by leaving the gds unwritten
layout:
	mkdir -p build/layout
	rm -f build/layout/cap_array.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cap_array.tcl > magic.log 2>&1 < /dev/null
	test -s build/layout/cap_array.gds

# capacitance of the drawn array, with the MIM plates shielding metal 3 from metal 4
extract: layout
	$(PYTHON) layout/extract.py build/layout/cap_array.gds build/layout/cap_array.pex.spice

layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/cap_array.gds -rd png=doc/plots/cap_array.png

# every configuration in signoff/, whatever fails
signoff: extract
	status=0; for config in $(CONFIGS); do signoff run $(SIGNOFF_FLAGS) $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# signoff's verdict stays the last line of the output
test: pytest pending signoff

plots: layout-plot
	$(PYTHON) -m dowsecv.plots build/signoff/dowsecv doc/plots

clean:
	rm -rf build
