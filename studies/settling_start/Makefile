# Where the settling bench's output stands when p1 rises, when p1 falls and when p2 rises, and the summing nodes'
# difference in the gap and the decision slot, beside the prediction. `make -C studies/settling_start` runs the
# committed views; `make -C studies/settling_start tight` sizes a copy of the specification with a settling error
# of 0.01 % FS and runs its views. CORNERS narrows the run, JOBS sets the ngspice processes, and each set
# of corners has its own folder.
ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/studies/settling_start
PYTHON ?= $(ROOT)/build/venv/bin/python
CORNERS ?= tt
JOBS ?= 1
NAME ?= $(subst $(eval) ,_,$(CORNERS))
TIGHT := build/studies/settling_start/specs/mdac_tight
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all tight clean

all:
	rm -rf $(BUILD)/committed/$(NAME)
	cd $(ROOT) && $(PYTHON) studies/settling_start/study.py . $(BUILD)/committed/$(NAME) --corners $(CORNERS) \
		--jobs $(JOBS)

tight:
	rm -rf $(BUILD)/tight/$(NAME) $(BUILD)/specs
	mkdir -p $(BUILD)/specs
	cd $(ROOT) && sed 's/^settling_error_pct_fs = 0\.05 /settling_error_pct_fs = 0.01 /' specs/mdac_sky130.toml \
		> $(TIGHT).toml
	cd $(ROOT) && grep -q '^settling_error_pct_fs = 0\.01 ' $(TIGHT).toml
	cd $(ROOT) && $(MAKE) views SPEC=$(TIGHT).toml
	cd $(ROOT) && $(PYTHON) studies/settling_start/study.py build/specs/$(TIGHT)/views $(BUILD)/tight/$(NAME) \
		--corners $(CORNERS) --jobs $(JOBS)

clean:
	rm -rf $(BUILD)
