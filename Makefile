PYTHON ?= python3
CONFIG := signoff/dowsecv.toml

.PHONY: all trim test pytest signoff pending plots clean

all: test

# trim the macro at the typical corner and print its figures
trim:
	signoff sim $(CONFIG) transfer --corner tt --samples 0

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# signoff's verdict stays the last line of the output
test: pytest pending signoff

plots:
	$(PYTHON) -m dowsecv.plots build/signoff/dowsecv doc/plots

clean:
	rm -rf build
