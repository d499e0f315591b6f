# ----------------------------------------------------------------------------
# Makefile  wurgate simulation, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/wurgate.toml
CORNER  ?= tt
BENCH   ?= pulse

.PHONY: setup sim bench test pytest signoff budget plots pending clean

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

# on-resistance budget
budget:
	$(PYTHON) -m wurgate.budget

# datasheet plots
plots:
	$(PYTHON) -m wurgate.plots

clean:
	rm -rf build
