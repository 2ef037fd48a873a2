# Cold start of mdac_stage at tt and ss: the supplies, references, VCM and ibias ramped from 0 over 1 us, no CMFB
# start held, the output common mode at the end of each amplify phase. `make -C studies/cold_start` prints 'name =
# value' lines; each corner's run has its own folder under build/studies/cold_start/.
ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/studies/cold_start
PYTHON ?= $(ROOT)/build/venv/bin/python
CORNERS ?= tt ss
PERIODS ?= 10
JOBS ?= 1
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all test clean

all:
	rm -rf $(BUILD)
	@echo "# commit $$(git -C $(ROOT) rev-parse --short HEAD)$$(git -C $(ROOT) status --porcelain -- cells benches | grep -q . && echo ' with uncommitted changes')"
	cd $(ROOT) && $(PYTHON) studies/cold_start/study.py $(BUILD) --corners $(CORNERS) --periods $(PERIODS) \
		--processes $(JOBS)

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider $(CURDIR)/test_cold_start.py

clean:
	rm -rf $(BUILD)
