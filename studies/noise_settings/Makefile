# The noise bench's frequency grid and operating-point start against tighter runs, on mdac_ota's R/C extraction at
# one corner: the committed deck (10 points a decade, outputs started at vcm) beside 20 and 40 points a decade, the
# deck without its .nodeset, and the extracted resistors made noiseless. Needs build/gds/mdac_ota.gds (make views).
# Prints 'name = value' lines; the run without .nodeset takes about six minutes.
ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/studies/noise_settings
PYTHON ?= $(ROOT)/build/venv/bin/python
CORNER ?= tt
JOBS ?= 4
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all clean

all:
	rm -rf $(BUILD) && mkdir -p $(BUILD)
	cd $(ROOT) && signoff sim signoff/mdac.toml noise --corner $(CORNER) --out $(BUILD)/signoff > $(BUILD)/signoff.log
	cd $(ROOT) && $(PYTHON) studies/noise_settings/study.py $(BUILD)/signoff $(BUILD)/variants --corner $(CORNER) \
		--jobs $(JOBS)

clean:
	rm -rf $(BUILD)
