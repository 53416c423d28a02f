# drystone-baseband build and checks

KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(wildcard signoff/*.toml)
# Every configuration in signoff/ runs in CI; the sweeps outside CI live in sweeps/.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VENV := build/venv
PYTHON := $(VENV)/bin/python
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t

.PHONY: all transistors build layout layout-png test unit signoff crossings overload settle2 clean spectrum spectrum-record

# The main job is the model at tt: its block runs, the trim search and the 65536-sample records, in a few minutes.
MODEL_RUN := build/signoff/model_tt

all: build layout $(PYTHON)
	signoff sim signoff/modulator.toml model --corner tt --out $(MODEL_RUN)
	$(PYTHON) scripts/spectrum.py $(MODEL_RUN)/spec/model/tt/worst_tone.txt --plot build/model_spectrum.png \
		--title "model at tt, G = 1, -3 dBFS, worst tone (make)"
	@echo "spectrum plot: build/model_spectrum.png"

# the transistor modulator at G = 8 and tt, about 20 minutes
transistors: build layout
	signoff sim signoff/modulator.toml mean_g8 --corner tt

build: build/testctl.spice build/testctl_cosim.vvp

build/testctl.json: rtl/testctl.sv scripts/synth_testctl.ys
	@mkdir -p build
	sed 's#LIBERTY_FILE#$(LIBERTY)#' scripts/synth_testctl.ys > build/synth_testctl.ys
	TMPDIR=/tmp yosys -q -l build/synth_testctl.log -s build/synth_testctl.ys

build/testctl.spice: build/testctl.json scripts/json2spice.py
	python3 scripts/json2spice.py build/testctl.json $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@

build/testctl_cosim.vvp: rtl/testctl.sv benches/testctl_cosim.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s testctl_cosim -o $@ rtl/testctl.sv benches/testctl_cosim.sv

layout: build/layout/integ1.gds

build/layout/integ1.gds: layout/integ1.py layout/ota1.py layout/rbank.py layout/cbank.py layout/kit.py
	LAYOUT_OUT=$@ $(KLAYOUT) -r layout/integ1.py

# The PNG in doc/ is generated from the GDS and committed; the GDS is not.
layout-png: build/layout/integ1.gds
	$(KLAYOUT) -r scripts/layout_png.py -rd gds=$< -rd png=doc/integ1_layout.png

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pytest numpy matplotlib

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

test: build unit

# The configurations run side by side, each log printed whole when both are done.
signoff: build layout
	@rm -f build/signoff-*.log build/signoff-*.status
	@for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait
	@failed=0; for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/signoff-$$name.log; \
		[ "$$(cat build/signoff-$$name.status)" = 0 ] || failed=1; \
	done; exit $$failed

crossings: build layout
	signoff run sweeps/crossings.toml

overload: build layout
	signoff sim sweeps/crossings.toml overload --corner tt

settle2: build layout
	signoff sim sweeps/crossings.toml settle2 --corner tt

clean:
	rm -rf build

# Transistor spectrum, outside CI: about two hours on one core at tt. spectrum-record analyses the run's
# record and writes doc/ whether or not the run and its figures hold, so a failed run is kept as well.
SPECTRUM_RUN := build/signoff/crossings.sim.spectrum/spec/spectrum/tt

# The status file keeps the commit that the run started from, with a 1 when the tree had changes.
spectrum: layout
	@start=$$(date +%s); commit=$$(git rev-parse --short HEAD); \
	changed=$$([ -z "$$(git status --porcelain -- cells benches sweeps)" ] && echo 0 || echo 1); \
	signoff sim sweeps/crossings.toml spectrum --corner tt > build/spectrum.log 2>&1; \
	echo "$$? $$start $$(date +%s) $$commit $$changed" > build/spectrum.status
	@$(MAKE) --no-print-directory spectrum-record

# The record is too short for an SNDR (4 of the band's 16 bins are left for noise), so its third harmonic is
# compared with the noiseless model's at the same tone and length, with the parameters of make's model run.
SPECTRUM_PARAMETERS := $(MODEL_RUN)/spec/model/tt/model_parameters.json
SPECTRUM_COMPARE := build/spectrum_compare

$(SPECTRUM_PARAMETERS):
	@echo "$@: no model run at tt to compare with; run make first" >&2; exit 1

spectrum-record: $(PYTHON) $(SPECTRUM_PARAMETERS)
	@read status start end commit changed < build/spectrum.status || { echo "build/spectrum.status: no run of make spectrum" >&2; exit 1; }; \
	rm -f doc/spectrum_transistor.png; \
	figures=$$($(PYTHON) scripts/spectrum.py $(SPECTRUM_RUN)/spectrum_bits.txt --harmonic 3 --plot doc/spectrum_transistor.png \
		--title "Transistor modulator at tt, G = 1, -3 dBFS at 7812.5 Hz" 2>&1); analysed=$$?; \
	rm -rf $(SPECTRUM_COMPARE); \
	comparison=$$($(PYTHON) scripts/spectrum_compare.py $(SPECTRUM_RUN)/spectrum_bits.txt \
		--parameters $(SPECTRUM_PARAMETERS) --work $(SPECTRUM_COMPARE) 2>&1); compared=$$?; \
	[ -n "$$commit" ] || { commit=$$(git rev-parse --short HEAD); changed=1; }; \
	[ "$$changed" = 0 ] || commit="$$commit with uncommitted changes"; \
	{ echo "Transistor spectrum at tt (1.2 V, 27 C), G = 1, 0.4247 V differential peak (-3 dBFS) at 7812.5 Hz"; \
	  echo "Run: signoff sim sweeps/crossings.toml spectrum --corner tt, then scripts/spectrum.py --harmonic 3 on its record"; \
	  echo "Commit: $$commit"; \
	  echo "Simulation finished: $$(date -u -d @$$end '+%Y-%m-%d %H:%M UTC') after $$((end - start)) s, exit status $$status (log in build/spectrum.log)"; \
	  echo "Cycles: 200 skipped, then the record"; \
	  echo "Analysed: $$(date -u '+%Y-%m-%d %H:%M UTC'), exit status $$analysed"; \
	  echo "$$figures"; \
	  echo; \
	  echo "Noiseless model, same tone and length, first of 16 windows against the record: scripts/spectrum_compare.py, exit status $$compared"; \
	  echo "Model parameters: $(SPECTRUM_PARAMETERS), written $$(date -u -r $(SPECTRUM_PARAMETERS) '+%Y-%m-%d %H:%M UTC'), noise sources off"; \
	  echo "$$comparison"; } > doc/spectrum_transistor.txt; \
	cat doc/spectrum_transistor.txt; \
	[ "$$status" = 0 ] && [ "$$analysed" = 0 ] && [ "$$compared" = 0 ]

# The test controller through the stock OpenROAD flow, about a minute on two cores
.PHONY: flow
flow:
	signoff sim signoff/modulator.toml flow

# Datasheet plots in doc/ from recorded runs: the model bench and gain at three corners, power at tt, each on one
# core, the SNDR sweep over amplitude of the tt model run, and the R * C1 sweep of all three, which runs three
# models at a time. TRANSISTOR_RUN=build/signoff/crossings.sim.spectrum adds the overlay of the transistor spectrum.
PLOTS := build/signoff/plots
PLOTS_SWEEP := build/datasheet_sweep
PLOTS_CORNERS := tt ss_cold ff_hot
PLOTS_MODELS := $(foreach corner,$(PLOTS_CORNERS),--model-run $(PLOTS)_model_$(corner))
.PHONY: datasheet-plots
datasheet-plots: build layout $(PYTHON)
	for corner in $(PLOTS_CORNERS); do \
		signoff sim signoff/modulator.toml model --corner $$corner -j 1 --out $(PLOTS)_model_$$corner || exit 1; \
		signoff sim signoff/modulator.toml gain --corner $$corner -j 1 --out $(PLOTS)_gain_$$corner || exit 1; \
	done
	signoff sim signoff/modulator.toml power --corner tt -j 1 --out $(PLOTS)_power
	$(PYTHON) scripts/datasheet_plots.py sweep --model-run $(PLOTS)_model_tt --work $(PLOTS_SWEEP) \
		--table $(PLOTS_SWEEP)/sndr_sweep.csv
	$(PYTHON) scripts/datasheet_plots.py rc-sweep $(PLOTS_MODELS) --work $(PLOTS_SWEEP)/rc \
		--table $(PLOTS_SWEEP)/sndr_vs_rc.csv
	$(PYTHON) scripts/datasheet_plots.py plots --model-run $(PLOTS)_model_tt --sweep $(PLOTS_SWEEP)/sndr_sweep.csv \
		--gain-run $(PLOTS)_gain_tt --gain-run $(PLOTS)_gain_ss_cold --gain-run $(PLOTS)_gain_ff_hot \
		--power-run $(PLOTS)_power $(if $(TRANSISTOR_RUN),--transistor-run $(TRANSISTOR_RUN)) --out doc
	$(PYTHON) scripts/datasheet_plots.py rc-plot --table $(PLOTS_SWEEP)/sndr_vs_rc.csv --out doc
	$(PYTHON) scripts/datasheet_plots.py code-plot $(PLOTS_MODELS) --out doc
