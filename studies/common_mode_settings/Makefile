# One ngspice process a run, JOBS at once. The reference run at reltol 1e-7 and a 1 ns ceiling takes the longest.
ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/studies/common_mode_settings
PYTHON ?= $(ROOT)/build/venv/bin/python
CORNER ?= tt
JOBS ?= 3
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))
STUDY := cd $(ROOT) && $(PYTHON) studies/common_mode_settings/study.py

.PHONY: all runs report clean

all: runs
	$(MAKE) report

runs:
	rm -rf $(BUILD)/signoff && mkdir -p $(BUILD)
	cd $(ROOT) && signoff sim signoff/mdac.toml common_mode --schematic --corner $(CORNER) --out $(BUILD)/signoff \
		> $(BUILD)/signoff.log
	$(STUDY) all --signoff-out $(BUILD)/signoff --build $(BUILD)/runs --corner $(CORNER) --jobs $(JOBS)

report:
	$(STUDY) report --build $(BUILD)/runs

clean:
	rm -rf $(BUILD)
