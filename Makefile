# ----------------------------------------------------------------------------
# Makefile  wurgate simulation, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/wurgate.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?= pulse

.PHONY: setup sim bench test pytest layout signoff crossings budget plots pending clean

# setup
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: the whole macro at typical
sim: setup layout
	signoff sim $(CONFIG) pulse --corner tt

# one bench at one corner
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# tests and the whole sign-off
test: setup pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, failing if any fails
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# corner crossings, outside CI
crossings: layout
	signoff run crossings/crossings.toml --only spec -j $(or $(JOBS),4) --out build/crossings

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
	$(KLAYOUT_PYTHON) -m wurgate.layout_png

clean:
	rm -rf build
