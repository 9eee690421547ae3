PYTHON ?= python3
CONFIG := signoff/dowsecv.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all trim test pytest layout layout-plot signoff pending plots datasheet clean crossings model-test logic-test

all: test

TRIM_PROGRESS := build/trim/spec/transfer/tt/progress.txt

# trim the macro at the typical corner and print its figures. signoff shows a bench's output
# only when the bench ends, so the trim's progress file is followed meanwhile.
trim: layout
	rm -rf build/trim build/trim.log
	signoff sim -j 2 --out build/trim $(CONFIG) transfer --corner tt --samples 0 > build/trim.log 2>&1 & \
	signoff=$$!; \
	tail --pid=$$signoff -n +1 -F $(TRIM_PROGRESS) 2>/dev/null; \
	wait $$signoff; status=$$?; \
	cat build/trim.log; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# the model's known answers; each tests/cases/model/NAME.parameters is read by the models of +NAME
MODEL_CASES := $(wildcard tests/cases/model/*.parameters)

model-test:
	mkdir -p build/model
	iverilog -g2012 -c model/sources.f -s tb_dowsecv_model -o build/model/tb_dowsecv_model.vvp \
		model/sensor.sv model/tb_dowsecv_model.sv
	vvp -n build/model/tb_dowsecv_model.vvp $(foreach case,$(MODEL_CASES),+$(basename $(notdir $(case)))=$(case))

# known answers of the loop logic, ending in a line 'failures = N'. A sign-off run points
# LOGIC_BUILD at its own folder, so that runs at the same time never share a build.
logic-test: LOGIC_BUILD ?= build/logic
logic-test:
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -s tb_dowsecv_loop -o $(LOGIC_BUILD)/tb_dowsecv_loop.vvp $(wildcard logic/*.sv)
	vvp -n $(LOGIC_BUILD)/tb_dowsecv_loop.vvp

# the drawn blocks, redrawn on every call so that a fault patch takes effect; magic reports a
# script error only by leaving the gds unwritten
DRAWN := cap_array ota cds_sample_hold
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout:
	mkdir -p build/layout
	for cell in $(DRAWN); do \
		rm -f build/layout/$$cell.gds; \
		(cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl \
			> $$cell.log 2>&1 < /dev/null); \
		test -s build/layout/$$cell.gds || { echo "layout/$$cell.tcl wrote no gds, see build/layout/$$cell.log"; exit 1; }; \
	done

layout-plot: layout
	for cell in $(DRAWN); do \
		klayout -zz -r layout/plot.py -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$$cell.png || exit 1; \
	done

# every configuration in signoff/, whatever fails
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $(SIGNOFF_FLAGS) $$config || status=1; done; exit $$status

pending:
	@if [ -s signoff/pending ]; then echo "signoff/pending:"; cat signoff/pending; \
	else echo "signoff/pending: nothing is open"; fi

# signoff's verdict stays the last line of the output
test: pytest model-test pending signoff

# curves of the last sign-off run, and of the records from their committed tables
plots: layout-plot
	$(PYTHON) -m dowsecv.plots build/signoff/dowsecv doc/plots
	$(PYTHON) -m dowsecv.records plots

# tables of the datasheet and the README from the last sign-off run
datasheet:
	$(PYTHON) -m dowsecv.datasheet

$(LAYOUTS) &: $(wildcard layout/*.tcl)
	$(MAKE) layout

clean:
	rm -rf build

# crossings of the specification's ranges, outside CI
CROSSING_CONFIG := crossings/dowsecv.toml
CROSSINGS := ss_4v5_125c ss_5v5_m40c ss_5v5_125c ff_4v5_m40c ff_4v5_125c ff_5v5_m40c \
	tt_5v0_m40c tt_5v0_125c ss_passives_low ff_passives_high
CROSSING_BENCHES := phases switches loop trim_dnl function noise startup transfer self_test self_test_modes \
	self_test_direction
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
at_tt_imbalance_reversed := --corner tt_imbalance_reversed

# the mismatch row of transfer is left out, trim_dnl keeps its 20 samples
samples_transfer := --samples 0

CROSSING_PLAN := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(crossing)/$(bench).run)) \
	build/crossings/tt_imbalance_reversed/self_test.run

# the longest runs first, so that make -j starts them early
CROSSING_RUNS ?= $(filter %/transfer.run %/trim_dnl.run %/self_test.run,$(CROSSING_PLAN)) \
	$(filter-out %/transfer.run %/trim_dnl.run %/self_test.run,$(CROSSING_PLAN))
CROSSING_INPUTS := $(CROSSING_CONFIG) $(LAYOUTS) $(wildcard signoff/*.toml cells/*.spice benches/*) \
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

# records outside CI: the model on parameters simulated at each point, committed with their date
RECORD_CONFIG := records/dowsecv.toml
RECORD_RUNS := build/records/parameters
DRIFT_TEMPS := -40 -15 0 27 50 75 100 125
DRIFT_SUPPLIES := 4.5 5 5.5
DRIFT_POINTS := $(foreach temp,$(DRIFT_TEMPS),$(foreach vdd,$(DRIFT_SUPPLIES),drift_$(temp)_$(vdd)))

at_tt := --corner tt
at_ss_cold := --corner ss_cold
at_ff_hot := --corner ff_hot
at_ss_cold_trim := --corner ss_cold --at vdd=5.0 --at temp=27
at_ff_hot_trim := --corner ff_hot --at vdd=5.0 --at temp=27
point_arguments = $(if $(filter drift_%,$(1)),--corner tt --at vdd=$(word 3,$(subst _, ,$(1))) \
	--at temp=$(word 2,$(subst _, ,$(1))),$(at_$(1)))
parameter_command = signoff sim $(RECORD_CONFIG) parameters $(call point_arguments,$*) --samples 0 \
	--out $(RECORD_RUNS)/$* -j 1
RECORD_INPUTS := $(RECORD_CONFIG) $(LAYOUTS) $(wildcard signoff/*.toml cells/*.spice \
	benches/*.spi benches/model/*.spi) dowsecv/model.py dowsecv/blocks.py dowsecv/icarus.py

.PHONY: records record-linearity record-frequency record-drift record-self-test record-closed-loop

records: record-linearity record-frequency record-drift record-self-test record-noise record-closed-loop

# a failed run is recorded with its exit status, and the record then says that it failed
$(RECORD_RUNS)/%.run: $(RECORD_INPUTS)
	@mkdir -p $(@D)
	@echo "$(parameter_command)"
	@date=$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
	$(parameter_command) > $(RECORD_RUNS)/$*.log 2>&1; status=$$?; \
	printf 'command: %s\ndate: %s\nexit: %s\n' "$(parameter_command)" $$date $$status > $@

record-linearity: $(addprefix $(RECORD_RUNS)/,$(addsuffix .run,tt ss_cold ff_hot ss_cold_trim ff_hot_trim))
	$(PYTHON) -m dowsecv.records linearity --runs $(RECORD_RUNS)

record-frequency: $(RECORD_RUNS)/tt.run
	$(PYTHON) -m dowsecv.records frequency --runs $(RECORD_RUNS)
	$(PYTHON) -m dowsecv.records plots frequency

record-drift: $(addprefix $(RECORD_RUNS)/,$(addsuffix .run,$(DRIFT_POINTS)))
	$(PYTHON) -m dowsecv.records drift --runs $(RECORD_RUNS)
	$(PYTHON) -m dowsecv.records plots drift

record-self-test: $(addprefix $(RECORD_RUNS)/,$(addsuffix .run,tt ss_cold ff_hot))
	$(PYTHON) -m dowsecv.records self_test --runs $(RECORD_RUNS)
	$(PYTHON) -m dowsecv.records plots self_test

# folded noise spectrum at the three corners, outside CI
NOISE_RECORD_CORNERS := tt ss_cold ff_hot
NOISE_RECORD_RUNS := $(NOISE_RECORD_CORNERS:%=record-noise-%)

.PHONY: record-noise $(NOISE_RECORD_RUNS)

record-noise: $(NOISE_RECORD_RUNS)
	$(PYTHON) -m dowsecv.records noise build/records/noise --command "make record-noise"

# a failed run leaves its exit status for the record, so make goes on to it
$(NOISE_RECORD_RUNS): record-noise-%: $(LAYOUTS)
	@mkdir -p build/records/noise
	rm -f build/records/noise/$*.status
	signoff sim -j 1 $(CONFIG) noise --corner $* --samples 0 --out build/records/noise/$* \
		> build/records/noise/$*.log 2>&1; echo $$? > build/records/noise/$*.status
	@tail -n 3 build/records/noise/$*.log

# the closed loop's noise spectra, step and overload on the model at tt, outside CI
record-closed-loop: $(LAYOUTS)
	rm -rf build/records/closed_loop && mkdir -p build/records
	signoff sim -j 1 $(RECORD_CONFIG) closed_loop_records --corner tt --samples 0 --out build/records/closed_loop \
		> build/records/closed_loop.log 2>&1 || { tail -n 20 build/records/closed_loop.log; exit 1; }
	cp build/records/closed_loop/spec/closed_loop_records/tt/closed_loop.csv \
		build/records/closed_loop/spec/closed_loop_records/tt/closed_loop.summary.csv doc/records/
	$(PYTHON) -m dowsecv.closed_loop --plot doc/records/closed_loop.csv doc/plots/closed_loop.png

# the loop logic from RTL to a routed and checked GDS on sky130hd, ending in its figures. A sign-off
# run points FLOW_BUILD at its own folder, so that runs at the same time never share a build.
FLOW_BUILD ?= build/flow
flow_dir = $(abspath $(FLOW_BUILD))
# yosys's abc can hang where TMPDIR is a long path and TERM is unset
flow_make = cd $(flow_dir) && TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(flow_dir)

.PHONY: flow flow-report

# every run starts afresh, because the flow's own dependencies miss changes to flow/config.mk
flow:
	rm -rf $(addprefix $(flow_dir)/,logs objects reports results flow.log report.log)
	mkdir -p $(flow_dir)
	$(flow_make) finish drc > $(flow_dir)/flow.log 2>&1 || { tail -n 20 $(flow_dir)/flow.log; exit 1; }
	$(MAKE) --no-print-directory flow-report

flow-report:
	$(flow_make) run RUN_SCRIPT=$(CURDIR)/flow/report.tcl RUN_LOG_NAME_STEM=report \
		> $(flow_dir)/report.log 2>&1 || { cat $(flow_dir)/report.log; exit 1; }
	grep -E '^[a-z0-9_]+ = ' $(flow_dir)/report.log
