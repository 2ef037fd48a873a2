# Effective thresholds of the whole stage at the five corners by bisection of a DC input, each beside the
# comparator's predicted mean shift. `make -C studies/stage_thresholds` prints 'name = value' lines; CORNERS and
# THRESHOLDS narrow the run, CELLS runs cells rendered elsewhere. Each corner's run has its own folder under
# build/studies/stage_thresholds/.
ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/studies/stage_thresholds
PYTHON ?= $(ROOT)/build/venv/bin/python
CORNERS ?= tt ss ff sf fs
THRESHOLDS ?= 1 3 8 13 15
CELLS ?=
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all thresholds shift clean

all: thresholds

thresholds:
	rm -rf $(BUILD)
	cd $(ROOT) && $(PYTHON) studies/stage_thresholds/study.py $(BUILD) --corners $(CORNERS) \
		--thresholds $(THRESHOLDS) $(if $(CELLS),--cells $(CELLS))

# The loaded-ladder shift of thresholds 1, 8 and 15 that the offset bench adds, written to views/ladder_shift.toml.
# Run it again whenever a cell of the stage changes.
shift:
	rm -rf $(BUILD)/shift
	cd $(ROOT) && $(PYTHON) studies/stage_thresholds/shift.py $(BUILD)/shift

clean:
	rm -rf $(BUILD)
