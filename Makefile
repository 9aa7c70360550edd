SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
ANVET := $(VENV)/bin/anvet
CORNER ?= typ_1p20V_25C
SAMPLE_CORNERS := typ_1p20V_25C
COMMITTED_CORNERS := slow_0p90V_m40C
MAP_CELLS = sg13g2_dfrbp_2 -unused sg13g2_sdfrbpq_1
LIBERTY ?= build/lib/anvet_sg13g2_$(CORNER).lib

# Copies the committed per-cell file, run record and check verdict of each cell in the shell variable
# cells. A cell with no committed file or verdict is left to the merge, which fails unless its pending
# row stands, and merge takes a verdict only for the very file that it judged.
copy_committed = mkdir -p build/cells/$(CORNER) build/check/$(CORNER) && for cell in $$cells; do \
	  [ ! -f samples/cells/$(CORNER)/$$cell.lib ] || \
	  cp samples/cells/$(CORNER)/$$cell.lib samples/records/$(CORNER)/$$cell.json build/cells/$(CORNER)/ || exit 1; \
	  [ ! -f samples/checks/$(CORNER)/$$cell.json ] || cp samples/checks/$(CORNER)/$$cell.json build/check/$(CORNER)/ || exit 1; \
	done

corner_args = $(shell $(VENV)/bin/python -c "from anvet.corner import parse_corner; c = parse_corner('$(1)'); print(f'--vdd {c.vdd:g} --temp {c.temp:g} --process {c.process}')")

.PHONY: setup test lib sample sample-corner committed-corner map path sweep seed-deck clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

test: setup
	$(VENV)/bin/python -m pytest -q

# A cell that fails or misses the check is left out by merge, which then fails unless
# signoff/pending holds its row, so status 1 of corner and check is left to merge. Any other
# status, such as 4 for a corner that another run holds or 130 for an interrupt, stops make.
lib: setup
	$(ANVET) corner $(call corner_args,$(CORNER)) --cells cells/sign_off.txt || [ $$? -eq 1 ]
	$(ANVET) check $(CORNER) --cells cells/sign_off.txt || [ $$? -eq 1 ]
	$(ANVET) merge $(CORNER) --cells cells/sign_off.txt
	$(MAKE) map LIBERTY=build/lib/anvet_sg13g2_$(CORNER).lib

sample: setup
	for corner in $(SAMPLE_CORNERS); do \
	  $(MAKE) --no-print-directory sample-corner CORNER=$$corner || exit 1; \
	done
	for corner in $(COMMITTED_CORNERS); do \
	  $(MAKE) --no-print-directory committed-corner CORNER=$$corner || exit 1; \
	done

# At a sample corner the cells of cells/rebuilt.txt are characterised and checked again, and the
# other sample cells are taken from their committed per-cell files and verdicts. Status 1 of corner
# and check is left to merge, as in lib.
sample-corner:
	$(ANVET) corner $(call corner_args,$(CORNER)) --cells cells/rebuilt.txt || [ $$? -eq 1 ]
	cells="$$(sed 's/#.*//' cells/sample.txt | grep -vxF -f <(sed 's/#.*//' cells/rebuilt.txt | xargs -n1) | xargs)"; \
	$(copy_committed)
	$(ANVET) check $(CORNER) --cells cells/rebuilt.txt || [ $$? -eq 1 ]
	$(ANVET) merge $(CORNER) --cells cells/sample.txt
	$(MAKE) --no-print-directory map LIBERTY=build/lib/anvet_sg13g2_$(CORNER).lib
	$(MAKE) --no-print-directory path CORNER=$(CORNER)

# At a committed corner no cell is characterised or checked again, because neither fits the CI budget.
# Each committed per-cell file is merged with its committed verdict, mapped and timed.
committed-corner:
	cells="$$(sed 's/#.*//' cells/sample.txt | xargs)"; \
	$(copy_committed)
	$(ANVET) merge $(CORNER) --cells cells/sample.txt
	$(MAKE) --no-print-directory map LIBERTY=build/lib/anvet_sg13g2_$(CORNER).lib
	$(MAKE) --no-print-directory path CORNER=$(CORNER)

map:
	mkdir -p build/map
	TMPDIR=/tmp yosys -q -c synth/map.tcl -- $(LIBERTY) build/map/$(notdir $(basename $(LIBERTY))).v $(MAP_CELLS)

path:
	$(ANVET) path --corner $(CORNER) --liberty build/lib/anvet_sg13g2_$(CORNER).lib
	$(ANVET) path --corner $(CORNER) --liberty build/lib/anvet_sg13g2_$(CORNER).lib --case scan
	$(ANVET) reset --corner $(CORNER) --liberty build/lib/anvet_sg13g2_$(CORNER).lib
	$(ANVET) reset --corner $(CORNER) --liberty build/lib/anvet_sg13g2_$(CORNER).lib --case scan

sweep: setup
	$(ANVET) sweep sg13g2_dfrbp_2 --arc CLK:Q --temp 125

seed-deck: setup
	$(VENV)/bin/python -m anvet.ramp.seed_deck

clean:
	rm -rf build
