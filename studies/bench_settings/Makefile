# The tightest settling run takes about half an hour of one core. Each run's post script checks its deck against
# the prediction file, so signoff sim runs again here rather than reusing an older run folder.
ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/studies/bench_settings
PYTHON ?= $(ROOT)/build/venv/bin/python
CORNER ?= tt
JOBS ?= 3
BENCHES := settling current conversions
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))
STUDY := cd $(ROOT) && $(PYTHON) studies/bench_settings/study.py

.PHONY: all report clean $(BENCHES)

all: $(BENCHES)
	$(MAKE) report

$(BENCHES):
	rm -rf $(BUILD)/signoff/$@ && mkdir -p $(BUILD)/signoff
	cd $(ROOT) && signoff sim signoff/mdac.toml $@ --schematic --corner $(CORNER) --out $(BUILD)/signoff/$@ \
		> $(BUILD)/signoff/$@.log
	$(STUDY) all $@ --signoff-out $(BUILD)/signoff/$@ --build $(BUILD) --corner $(CORNER) --jobs $(JOBS)

report:
	$(STUDY) report settling --build $(BUILD)
	$(STUDY) report current --build $(BUILD)
	$(STUDY) report conversions --build $(BUILD)

clean:
	rm -rf $(BUILD)
