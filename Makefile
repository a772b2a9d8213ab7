PYTHON ?= python3
# klayout's own python, for the kit's PCells
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/wenkeep.toml
ARRAY_CONFIG := signoff/array.toml

.PHONY: all cells states layout check test signoff lowgmin cell-hold macro-typical sim clean

all: cells states layout

# generated netlists, committed beside their generators
cells: cells/wk_array.spice cells/wk_array_load.spice

cells/wk_array.spice cells/wk_array_load.spice &: tools/gen_array.py wenkeep/stimulus.py
	$(PYTHON) tools/gen_array.py cells

# starting states of the whole-macro decks, made at build time because they follow every cell
STATES := build/states/standby_state.spice build/states/power_state.spice

states: $(STATES)

build/states/%_state.spice: benches/%.sp tools/gen_state.py wenkeep/stimulus.py $(wildcard cells/*.spice)
	$(PYTHON) tools/gen_state.py $*

# the drawn array, made from the bitcell's sizes
layout: build/gds/wk_array.gds

build/gds/wk_array.gds: tools/draw_array.py cells/wk_bitcell.spice
	$(LAYOUT_PYTHON) tools/draw_array.py

# the test command of CI: unit tests, the low-GMIN cross-check, then the whole sign-off
check: test lowgmin signoff

test:
	$(PYTHON) -m pytest -q tests

# Both configurations start together at one priority. The macro's configuration gets one run a
# core and the array's three more, so that its five extracted runs end in two rounds while the
# ten whole-macro runs hold the cores.
CORES ?= $(shell nproc)
ARRAY_JOBS ?= $(shell echo $$(( $(CORES) * 3 / 8 > 0 ? $(CORES) * 3 / 8 : 1 )))
SIGNOFF_JOBS ?= $(CORES)

signoff: cells states layout
	signoff run -j $(ARRAY_JOBS) $(ARRAY_CONFIG) > build/signoff-array.log 2>&1 & array=$$!; \
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG); models=$$?; \
	wait $$array; arrays=$$?; cat build/signoff-array.log; \
	test $$models -eq 0 && test $$arrays -eq 0

# held levels, retention and standby with the kit's PSP rebuilt at a channel GMIN of 1e-21 S,
# loaded alone in plain ngspice, because signoff always loads the kit's own build first
lowgmin: cells states
	bash tools/low_gmin_psp.sh build/lowgmin
	$(PYTHON) -m wenkeep.lowgmin

# held levels through a 10,000 s sleep with both PSP builds, for the macro's cell and each recorded
# attempt, outside CI; each record lists its misses and failed runs
HOLD_CELLS ?= cells/wk_bitcell.spice $(sort $(wildcard cells/attempts/*.spice))
cell-hold:
	bash tools/low_gmin_psp.sh build/lowgmin
	mkdir -p doc/cell_hold
	status=0; for cell in $(HOLD_CELLS); do \
	  $(PYTHON) -m wenkeep.cell_hold --bitcell $$cell --jobs $(CORES) --record doc/cell_hold/$$(basename $$cell .spice).md || status=1; \
	done; exit $$status

# the whole macro writing and reading both patterns at the typical corner
macro-typical: cells states
	signoff sim $(CONFIG) macro --corner typical --samples 0 --at pattern=0,1

# one bench at one corner while designing: make sim BENCH=trim CORNER=slow
BENCH ?= macro
CORNER ?= typical
sim: cells states
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# each block's shortest bench at the crossings of the specification's ranges, outside CI
.PHONY: crossings
crossings: cells states
	$(PYTHON) tools/crossings.py

.PHONY: datasheet-plots
# plots of doc/datasheet.md from the sign-off values of the last run and a trim run at slow
datasheet-plots: cells states
	$(PYTHON) tools/plot_datasheet.py

.PHONY: read-spread
# 200 mismatched copies of one column at each 0 C corner of the read-spread rows, recorded
# outside CI
read-spread: cells states
	$(PYTHON) tools/read_spread.py --copies 200

clean:
	rm -rf build

.PHONY: model-record
# figures of the model that CI does not simulate: a held 1 over a sleep with both PSP builds, the
# die's read-error rate and standby from 0 C to 70 C, recorded outside CI
model-record: cells
	bash tools/low_gmin_psp.sh build/lowgmin
	$(PYTHON) tools/model_record.py
