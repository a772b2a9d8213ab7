PYTHON ?= python3
CONFIG := signoff/wenkeep.toml

.PHONY: all cells states check test signoff macro-typical sim clean

all: cells

# generated netlists, committed beside their generators
cells: cells/wk_array.spice

cells/wk_array.spice: tools/gen_array.py
	$(PYTHON) tools/gen_array.py $@

# starting states of the whole-macro decks, remade after a change to any cell's nodes
states:
	$(PYTHON) tools/gen_state.py standby power

# the test command of CI: unit tests, then the whole sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run $(CONFIG)

# the whole macro writing and reading both patterns at the typical corner
macro-typical: cells
	signoff sim $(CONFIG) macro --corner typical --samples 0 --at pattern=0,1

# one bench at one corner while designing: make sim BENCH=trim CORNER=slow
BENCH ?= macro
CORNER ?= typical
sim: cells
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

clean:
	rm -rf build
