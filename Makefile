SPEC ?= specs/mdac_sky130.toml
DEFAULT_SPEC := specs/mdac_sky130.toml
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
TABLES := build/gmid/tables.done

# Every recipe, post script and signoff bench finds the project's venv first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv gmid views test clean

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

# The verdict is signoff's last line; only SIGNOFF PASS is signed off. FAIL and ERROR fail this target.
test: | $(VENV)/ready $(TABLES)
	$(PYTHON) -m pytest -q
	$(MAKE) views SPEC=$(DEFAULT_SPEC)
	status=0; signoff run signoff/mdac.toml || status=$$?; \
	echo "== signoff/pending: open items"; cat signoff/pending; exit $$status

clean:
	rm -rf build
