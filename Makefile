SPEC ?= specs/mdac_sky130.toml
DEFAULT_SPEC := specs/mdac_sky130.toml
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
TABLES := build/gmid/tables.done

# Every recipe, post script and signoff bench finds the project's venv first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv gmid views test verify conversions mc clean

all: views
ifeq ($(SPEC),$(DEFAULT_SPEC))
	cp build/views/cells/*.spice cells/
	cp build/views/benches/*.sp benches/
	cp build/views/views/mdac.predict.toml views/
endif

# project venv
# Only the dependencies are installed, never the project itself: every command runs from this folder, and signoff's
# fault copies must import their own patched sources, not an installed copy.
venv: $(VENV)/ready
$(VENV)/ready: pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r $(VENV)/requirements.txt
	touch $@

# gm/ID tables
gmid: | $(VENV)/ready
	rm -f $(TABLES)
	$(MAKE) $(TABLES)

# The tables are order-only for the views: a copy of the project made by signoff for a fault keeps its tables even
# where the copy's times are newer than the tables'.
$(TABLES): | $(VENV)/ready
	$(PYTHON) -m klamdacsizer.gmid --out build/gmid --jobs $(JOBS)
	$(PYTHON) -m klamdacsizer.gmid.noise --out build/gmid --jobs $(JOBS)
	touch $@

views: | $(VENV)/ready $(TABLES)
	$(PYTHON) -m klamdacsizer views --spec $(SPEC) --tables build/gmid

# pytest runs beside signoff, which leaves most cores idle while it runs one fault corner after another. The
# verdict is signoff's last line; only SIGNOFF PASS is signed off. FAIL and ERROR fail this target, as does pytest.
test: | $(VENV)/ready $(TABLES)
	$(MAKE) views SPEC=$(DEFAULT_SPEC)
	$(PYTHON) -m pytest -q > build/pytest.log 2>&1 & tests=$$!; \
	status=0; signoff run signoff/mdac.toml || status=$$?; \
	tests_status=0; wait $$tests || tests_status=$$?; \
	echo "== pytest"; cat build/pytest.log; \
	echo "== signoff/pending: open items"; cat signoff/pending; \
	if [ $$tests_status -ne 0 ]; then echo "make test: pytest failed"; exit $$tests_status; fi; exit $$status

# Normal-mode conversions at the five corners, outside CI: about 7 minutes a corner, two corners at a time.
conversions: | $(VENV)/ready
	signoff sim signoff/mdac.toml conversions --schematic --corner tt,ss,ff,sf,fs -j 2 --out build/signoff/conversions

# Comparator offset samples outside CI: one run folder a corner and seed under build/mc, each with its deck and run
# script, so that make -j or a batch scheduler can spread them; then the statistics, A_VT and histograms.
MC_JOBS ?= 4
mc: | $(VENV)/ready $(TABLES)
	$(PYTHON) -m klamdacsizer.mc prepare build/mc
	$(MAKE) -C build/mc -j $(MC_JOBS)
	$(PYTHON) -m klamdacsizer.mc collect build/mc

# Every predicted figure against ngspice on the schematic at each corner; writes doc/predictions.rst.
verify: | $(VENV)/ready $(TABLES)
	$(PYTHON) -m klamdacsizer.verify

clean:
	rm -rf build
