# Comparator and threshold ladder: offsets at thresholds 1, 8 and 15 at the five corners by bisection of the input
# (nominal models, ideal taps), and the tap error of the loaded kit ladder at lat rise with all 15 comparators on it,
# each beside its prediction. `make -C studies/comparator` prints 'name = value' lines; each ngspice run has its own
# folder under build/studies/comparator/.
ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/studies/comparator
PYTHON ?= python3
SAMPLES ?= 8
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all offsets loaded mc test clean

all: offsets loaded

offsets:
	rm -rf $(BUILD)/offsets
	$(PYTHON) study.py offsets $(BUILD)/offsets

loaded:
	rm -rf $(BUILD)/loaded
	$(PYTHON) study.py loaded $(BUILD)/loaded

# A few fixed-seed mismatch samples at tt, to see the order of sigma; not part of all.
mc:
	rm -rf $(BUILD)/mc
	$(PYTHON) study.py mc $(BUILD)/mc $(SAMPLES)

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider $(ROOT)/tests/test_comparator.py $(ROOT)/tests/test_ladder.py

clean:
	rm -rf $(BUILD)
