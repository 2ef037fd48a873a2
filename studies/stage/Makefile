# Conversions of the whole stage at three DC inputs (code, residue, seconds a conversion). `make -C studies/stage`
# runs it at tt; CORNER=ss and so on for another corner. Each run has its own folder under build/studies/stage/.
ROOT := $(abspath $(CURDIR)/../..)
PYTHON ?= $(ROOT)/build/venv/bin/python
CORNER ?= tt
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all smoke clean

all: smoke

smoke:
	cd $(ROOT) && $(PYTHON) studies/stage/smoke.py --corner $(CORNER)

clean:
	rm -rf $(ROOT)/build/studies/stage
