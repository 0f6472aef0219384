PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin

.PHONY: setup generate test signoff sim-tt model-compare block crossings layout flow plots clean

setup: $(BIN)/pytest

$(BIN)/pytest:
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir numpy pytest

generate:
	$(BIN)/python spice/gen_array.py
	$(BIN)/python benches/gen_decks.py

test: setup
	$(BIN)/python -m pytest -q tests

signoff: setup generate
	PATH=$(CURDIR)/$(BIN):$$PATH signoff run signoff/volrin.toml

# One bench at the typical corner, e.g. make sim-tt BENCH=read
sim-tt: setup
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim signoff/volrin.toml $(BENCH) --corner tt

# The model against the whole macro's energy, leak and wake decks at tt as
# well as its read, outside CI (about 20 minutes), in build/model_compare
model-compare: setup
	PATH=$(CURDIR)/$(BIN):$$PATH VOLRIN_MODEL_COMPARE=1 signoff sim signoff/volrin.toml model --corner tt --out build/model_compare

# One block testbench at one corner, e.g. make block BENCH=slice CORNER=ss_cold
# (write_trip needs FLAGS=--schematic)
CORNER ?= tt
FLAGS ?=
block: setup
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER) $(FLAGS) --out build/blocks/$(BENCH)_$(CORNER)

# The short block testbenches at the crossings of the corner ranges, outside CI
crossings: setup generate
	PATH=$(CURDIR)/$(BIN):$$PATH $(BIN)/python benches/crossings.py

# The drawn bit slice, build/layout/bit_slice.gds. The spread floorplan is
# tried when the tight one leaves a trunk no room.
layout:
	rm -f build/layout/bit_slice.gds
	for plan in tight spread; do \
	  SLICE_PLAN=$$plan magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bit_slice.tcl < /dev/null; \
	  test -s build/layout/bit_slice.gds && break; \
	done
	test -s build/layout/bit_slice.gds

# The self-test controller through the stock OpenROAD flow, in build/flow
flow:
	flow/run.sh

# The datasheet's plots from a finished sign-off run, e.g.
# make plots LABEL="CI run of abc1234"
RUN ?= build/signoff/volrin
plots: setup
	$(BIN)/pip install --quiet --no-cache-dir matplotlib
	$(BIN)/python doc/plots.py $(RUN) "$(LABEL)"

clean:
	rm -rf build $(VENV)
