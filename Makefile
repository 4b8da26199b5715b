# mbark-stage

CONFIG := signoff/mbark_stage.toml
CORNER ?= tt
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all stage logic layout test unit signoff bench offset-windup deps clean

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: stage

# the whole stage converting a sine near Nyquist at typical
stage: logic layout
	signoff sim $(CONFIG) sine --corner $(CORNER)

# decoder synthesised to kit cells: a SPICE subcircuit for the decks, the same cells in Verilog for the flow
logic: build/mcs_decoder.sp build/mcs_decoder_syn.v

build/mcs_decoder.sp build/mcs_decoder_syn.v &: rtl/mcs_decoder.sv mbark/logic_netlist.py
	$(PYTHON) -m mbark.logic_netlist

# drawn core: Magic scripts write build/layout/NAME.gds
layout: build/layout/ota.gds build/layout/caparray.gds

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null

# layout plots: doc/layout_NAME.png for every drawn block, by KLayout
PYTHON_EXE ?= python3
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
.PHONY: layout-plots
layout-plots: $(DRAWN:%=build/layout/%.gds)
	$(PYTHON_EXE) layout/plot.py $(DRAWN)

# unit tests, then the whole sign-off run
test: deps logic layout unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@echo "Open rows and unbuilt parts (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# one bench at one corner: make bench BENCH=loop CORNER=ss_hot
bench: logic layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# MDAC residue with a 4 mV OTA input offset at ss_hot, on a patched copy (a recorded run, not in CI)
offset-windup: layout
	rm -rf build/offset_copy && mkdir -p build/offset_copy/build
	git ls-files --cached --others --exclude-standard | tar -cf - -T - | tar -xf - -C build/offset_copy
	cp -r build/layout build/offset_copy/build/
	cd build/offset_copy && patch -p1 < tests/cases/ota_offset_4mv.patch && \
	  signoff sim signoff/mbark_stage.toml offset_windup --corner ss_hot

# MDAC residue with the kit's mismatch at tt and ss_cold, part 1, two fixed-seed samples each, and a
# table of each run's error and offset (a recorded run, not in CI). Its row may fail, so the table
# script judges whether every run gave its figures and whether the samples differ.
.PHONY: residue-mismatch
residue-mismatch: layout
	rm -rf build/residue_mismatch
	-signoff sim mismatch/residue_mismatch.toml residue --corner tt,ss_cold --at part=1 --samples 2 -j 2 \
	  --out build/residue_mismatch
	$(PYTHON) -m mbark.residue_mismatch build/residue_mismatch

# one comparator's trim curve at ss_cold, ss_hot and ff_cold against the plan's bounds, and its plot
# (a recorded run, not in CI)
.PHONY: trim-sweep
trim-sweep:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	signoff sim $(CONFIG) trim_sweep --corner ss_cold,ss_hot,ff_cold -j 3 --out build/trim_sweep
	$(PYTHON) -m mbark.trim_sweep table build/trim_sweep doc/trim_sweep.png

deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

clean:
	rm -rf build

# each block's shortest bench at the crossings of the ranges (a recorded run, not in CI)
.PHONY: crossings
crossings: logic layout
	crossings/run.sh

# stage logic through the stock OpenROAD flow, to a routed design under build/flow; the decoder's
# cells come from make logic
.PHONY: flow
flow: logic
	flow/run.sh

# datasheet plots from the last sign-off run of the stage (run make test or signoff run first)
.PHONY: datasheet-plots
datasheet-plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m mbark.datasheet_plots build/signoff/mbark_stage doc

# the whole calibration on transistors at tt, entered from conversion mode, and its codes against
# the trim bench's at the same models (a recorded run, not in CI)
.PHONY: calibration-run
calibration-run: logic
	signoff sim $(CONFIG) trim --corner tt --samples 0 --out build/calibration/trim_nominal
	signoff sim $(CONFIG) calibration --corner tt --out build/calibration/run
	$(PYTHON) -m mbark.calibration_run table build/calibration/trim_nominal/spec/trim/tt/command.log \
	  build/calibration/run/spec/calibration/tt/command.log build/calibration/table.md
