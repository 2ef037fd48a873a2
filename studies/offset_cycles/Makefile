ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/studies/offset_cycles
PYTHON ?= $(ROOT)/build/venv/bin/python
CORNERS ?= tt sf
FIRST ?= 1
LAST ?= 20
PERIODS ?= 3
EARLIER ?=
AGAINST ?= bench
PROCESSES ?= 1
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all test clean

# Both decks of each sample, each in its own folder. A finished run keeps its log, so the target resumes where it
# stopped.
all:
	cd $(ROOT) && $(PYTHON) studies/offset_cycles/study.py $(BUILD) --corners $(CORNERS) \
		--seeds $(FIRST) $(LAST) --periods $(PERIODS) --processes $(PROCESSES) --against $(AGAINST) \
		$(if $(EARLIER),--earlier-mv $(EARLIER))

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider test_cycles.py

clean:
	rm -rf $(BUILD)
