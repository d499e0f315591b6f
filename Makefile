# ----------------------------------------------------------------------------
# Makefile  wurgate simulation, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
comma   := ,
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/wurgate.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?= pulse

.PHONY: setup sim bench test pytest layout signoff crossings leak-temp holdup turnoff release edge pwell-charge pacing pacing-check injection budget plots pending clean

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
# The others run beside the macro's, whose log is shown as it runs; each of
# theirs is shown once it has finished. A run that leaves no status fails.
OTHER_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

signoff:
	@mkdir -p build/logs; rm -f build/logs/*.status; \
	for config in $(OTHER_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config >build/logs/$$name.log 2>&1; echo $$? >build/logs/$$name.status ) & \
	done; \
	status=0; echo "signoff run $(CONFIG)"; signoff run $(CONFIG) || status=1; wait; \
	for config in $(OTHER_CONFIGS); do \
	  name=$$(basename $$config .toml); echo "signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status

# corner crossings, outside CI
crossings: layout
	signoff run crossings/crossings.toml --only spec -j $(or $(JOBS),4) --out build/crossings

# open-switch leakage at -20, 27 and 85 C, outside CI
leak-temp: layout
	signoff run sweeps/leak_temp.toml --only spec -j $(or $(JOBS),2) --out build/leak_temp

# on-resistance hold-up after the clock stops, outside CI
holdup: layout
	signoff run sweeps/holdup.toml --only spec -j $(or $(JOBS),2) --out build/holdup

# turn-off over mismatch at every corner, supply and VIN, outside CI
turnoff: layout
	signoff run sweeps/turnoff.toml --only spec -j $(or $(JOBS),2) --out build/turnoff

# turn-off with the generator returning, edge stepped and mismatch, outside CI
release: layout
	signoff run sweeps/release.toml --only spec -j $(or $(JOBS),2) --out build/release

# fast IN edges on the open switch, outside CI
edge: layout
	signoff run sweeps/edge.toml --only spec -j $(or $(JOBS),2) --out build/edge

# junction charge at NC per fast falling edge, outside CI
pwell-charge: layout
	signoff sim sweeps/pwell_charge.toml pwell_charge --corner tt,ss_cold,ss_hot,ff_hot --at vdd=2.0,4.2 \
	  -j $(or $(JOBS),2) --out build/pwell_charge

# pacing trains through the model at typical, outside CI
MODEL_PARAMS := build/signoff/wurgate.sim.model/spec/model/tt_vdd_2.0/model.json

pacing: layout
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m wurgate.pacing --params $(MODEL_PARAMS)

# one pacing phase at typical in transistors, outside CI, against the model
# The run log lands in build/pacing/spec/pacing_pulse/tt/run.log. Every figure
# is checked for in it, because only a failed measure fails the simulation.
PACING_LOG     := build/pacing/spec/pacing_pulse/tt/run.log
PACING_FIGURES := delivered_nc generator_nc diverted_nc battery_nc battery_plateau_ua settle_us off_us

pacing-check: layout
	signoff sim pacing/pacing.toml pacing_pulse --corner tt -j 1 --out build/pacing
	@status=0; for figure in $(PACING_FIGURES); do \
	  grep -Eq "^$$figure = [-+]?[0-9.]+(e[-+]?[0-9]+)?$$" $(PACING_LOG) \
	    || { echo "no $$figure in $(PACING_LOG)"; status=1; }; \
	done; grep -E "^[a-z_]+ = " $(PACING_LOG); [ $$status = 0 ] || exit 1
	[ -f $(MODEL_PARAMS) ] || $(MAKE) pacing
	$(PYTHON) -m wurgate.pacing --params $(MODEL_PARAMS) --check $(PACING_LOG)

# a close at 0.1 V after a 9 V pulse in transistors, outside CI, against the model
INJECTION_VCC := 2.0 3.0 4.2

injection: layout
	signoff sim pacing/pacing.toml injection --corner tt --at vdd=$(subst $(eval) ,$(comma),$(INJECTION_VCC)) \
	  -j $(or $(JOBS),2) --out build/injection
	[ -f $(MODEL_PARAMS) ] || $(MAKE) pacing
	@for vcc in $(INJECTION_VCC); do echo "VCC $$vcc V"; \
	  $(PYTHON) -m wurgate.model injection $(MODEL_PARAMS) \
	    build/injection/spec/injection/tt_vdd_$$vcc/run.log --vcc $$vcc || exit 1; \
	done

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
