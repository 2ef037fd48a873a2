SPEC ?= specs/mdac_sky130.toml
DEFAULT_SPEC := specs/mdac_sky130.toml
JOBS ?= $(shell nproc 2>/dev/null || echo 2)
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
GMID := build/gmid

# tables of the views
# TABLES=folder takes the gm/ID and noise tables found there, and TEMP=degrees sweeps both at that temperature into
# build/gmid_TEMPC once. build/gmid holds the sweeps at the kit's 27 C. TEMP counts only on the command line, since
# many shells export a TEMP that names a scratch folder.
ifeq ($(origin TEMP),command line)
ifdef TABLES
$(error make takes TABLES=folder or TEMP=degrees, not both)
endif
TABLES := build/gmid_$(TEMP)C
endif
TABLES ?= $(GMID)
ifeq ($(TABLES),$(GMID))
SWEPT := $(GMID)/tables.done
else ifeq ($(origin TEMP),command line)
SWEPT := $(TABLES)/tables.done
endif

# Every recipe, post script and signoff bench finds the project's venv first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# numpy's BLAS takes one thread a process. Beside signoff's ngspice runs a threaded BLAS made a stage sizing take 24 s
# in place of 6 s.
export OPENBLAS_NUM_THREADS := 1

.PHONY: all venv gmid views test verify conversions mc clean

all: views
ifeq ($(SPEC) $(TABLES),$(DEFAULT_SPEC) $(GMID))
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
	rm -f $(GMID)/tables.done
	$(MAKE) $(GMID)/tables.done

# The tables are order-only for the views: a copy of the project made by signoff for a fault keeps its tables even
# where the copy's times are newer than the tables'.
$(GMID)/tables.done: | $(VENV)/ready
	$(PYTHON) -m klamdacsizer.gmid --out $(GMID) --jobs $(JOBS)
	$(PYTHON) -m klamdacsizer.gmid.noise --out $(GMID) --jobs $(JOBS)
	touch $@

build/gmid_%C/tables.done: | $(VENV)/ready
	$(PYTHON) -m klamdacsizer.gmid --out $(@D) --temp=$* --jobs $(JOBS)
	$(PYTHON) -m klamdacsizer.gmid.noise --out $(@D) --temp=$* --jobs $(JOBS)
	touch $@

views: | $(VENV)/ready $(SWEPT)
	$(PYTHON) -m klamdacsizer views --spec $(SPEC) --tables $(TABLES)

# pytest runs beside signoff, which leaves most cores idle while it runs one fault corner after another. The
# verdict is signoff's last line; only SIGNOFF PASS is signed off. FAIL and ERROR fail this target, as does pytest.
test: | $(VENV)/ready $(GMID)/tables.done
	$(MAKE) views SPEC=$(DEFAULT_SPEC)
	$(PYTHON) -m pytest -q > build/pytest.log 2>&1 & tests=$$!; \
	status=0; signoff run signoff/mdac.toml -j $(JOBS) || status=$$?; \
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
mc: | $(VENV)/ready $(GMID)/tables.done
	$(PYTHON) -m klamdacsizer.mc prepare build/mc
	$(MAKE) -C build/mc -j $(MC_JOBS)
	$(PYTHON) -m klamdacsizer.mc collect build/mc

# Each compared prediction against ngspice on the schematic at each corner; writes doc/predictions.rst. Another
# specification is sized first, then judged on its own views against its own fields in build/specs/PATH/verify.rst.
verify: | $(VENV)/ready $(GMID)/tables.done
ifneq ($(SPEC),$(DEFAULT_SPEC))
	$(MAKE) views SPEC=$(SPEC)
endif
	$(PYTHON) -m klamdacsizer.verify --spec $(SPEC) --jobs $(JOBS)

clean:
	rm -rf build
