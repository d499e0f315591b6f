# ----------------------------------------------------------------------------
# Makefile  wurgate simulation, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/wurgate.toml
CORNER  ?= tt
BENCH   ?= pulse

.PHONY: setup sim bench test pytest layout signoff budget plots pending clean

# setup
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the whole macro at typical
sim: setup
	signoff sim $(CONFIG) pulse --corner tt

# one bench at one corner
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# tests and the whole sign-off
test: setup pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending

# drawn core, one Magic script a block, views under build/layout
# Each script runs in build/layout and writes CELL.gds there.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := $(basename $(notdir $(wildcard layout/wurgate_*.tcl)))

layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT); do \
	  echo "layout $$cell"; rm -f build/layout/$$cell.gds; \
	  ( cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl \
	      </dev/null >$$cell.log 2>&1 ) || { tail -20 build/layout/$$cell.log; exit 1; }; \
	  [ -s build/layout/$$cell.gds ] || { echo "no build/layout/$$cell.gds"; tail -20 build/layout/$$cell.log; exit 1; }; \
	done

# on-resistance budget
budget:
	$(PYTHON) -m wurgate.budget

# datasheet plots
plots:
	$(PYTHON) -m wurgate.plots

clean:
	rm -rf build
