ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/studies/reference_noise$(if $(STOP),_stop$(STOP))
PYTHON ?= $(ROOT)/build/venv/bin/python
CORNERS ?= tt
DENSITY ?= 48.8
PROCESSES ?= 1
STOP ?=
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all test clean

all:
	rm -rf $(BUILD)
	cd $(ROOT) && $(PYTHON) studies/reference_noise/study.py $(BUILD) --corners $(CORNERS) --density-nv $(DENSITY) \
		--processes $(PROCESSES) $(if $(STOP),--stop-hz $(STOP))

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider test_reference_noise.py

clean:
	rm -rf $(BUILD)
