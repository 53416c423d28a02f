# drystone-baseband build and checks

KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(wildcard signoff/*.toml)
# Every configuration in signoff/ runs in CI; the sweeps outside CI live in sweeps/.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VENV := build/venv
PYTHON := $(VENV)/bin/python
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t

.PHONY: all build layout layout-png test unit signoff crossings overload settle2 clean

all: build layout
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
	$(PYTHON) -m pip install --quiet pytest numpy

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
