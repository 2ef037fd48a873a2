# One contact of a row of several is taken out of mdac_ota's layout (fixed seed), and Magic's extraction of the
# clean and the thinned layout is compared, with wiring capacitance alone ("c") and with resistance too ("rc").
# Needs build/gds/mdac_ota.gds (make views). Prints 'name = value' lines.
ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/studies/rc_contact
PYTHON ?= python3
SEED ?= 1
CONFIG := studies/rc_contact/rc_contact.toml

.PHONY: all clean

all:
	rm -rf $(BUILD) && mkdir -p $(BUILD)
	cp $(ROOT)/build/gds/mdac_ota.gds $(BUILD)/clean.gds
	$(PYTHON) drop_contact.py $(BUILD)/clean.gds $(BUILD)/thinned.gds $(SEED)
	for mode in c rc; do \
	  for layout in clean thinned; do \
	    cp $(BUILD)/$$layout.gds $(BUILD)/mdac_ota.gds && \
	    (cd $(ROOT) && signoff extract $(CONFIG) mdac_ota -D parasitics=$$mode > $(BUILD)/$$layout.$$mode.log) && \
	    cp $(ROOT)/build/extracted/mdac_ota.spice $(BUILD)/$$layout.$$mode.spice || exit 1; \
	  done; \
	  echo "$${mode}_lines_changed = $$(diff $(BUILD)/clean.$$mode.spice $(BUILD)/thinned.$$mode.spice | grep -c '^>')"; \
	done

clean:
	rm -rf $(BUILD)
