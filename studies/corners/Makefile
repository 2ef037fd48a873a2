# The new blocks' shortest benches at the crossings of process with the passive corners, and at -40 C, 85 C,
# 3.0 V and 3.6 V at tt and at each bench's worst process corners, with the settling bench at 125 C and 3.0 V and the
# noise bench up to 125 C at tt. `make -C studies/corners` prints 'name = value' lines and each run's verdict. Each
# signoff sim call has its own folder under build/studies/corners/. Every run's post script refuses its corner (no
# prediction of a passive corner, a supply other than the prediction's), so judge.py judges each run again against
# its process's prediction.
ROOT := $(abspath $(CURDIR)/../..)
BUILD := $(ROOT)/build/studies/corners
PYTHON ?= $(ROOT)/build/venv/bin/python
CONFIG := studies/corners/corners.toml
JOBS ?= 3
comma := ,
RC := tt_rc_high,tt_rc_low,ss_rc_high,ss_rc_low,ff_rc_high,ff_rc_low,sf_rc_high,sf_rc_low,fs_rc_high,fs_rc_low
# Worst process corners at 27 C and 3.3 V: the least VDS - VDSAT of the signal path, and for current also the
# greatest total current, for ota_gain the least gain.
WORST_loopgain ?= fs
WORST_current ?= fs,ff
WORST_ota_gain ?= sf,ff
export PYTHONPATH := $(ROOT)$(if $(PYTHONPATH),:$(PYTHONPATH))

# The noise runs step through the temperatures at which input_noise comes near its 120 uV.
NOISE_TEMPS ?= 27,50,70,80,85,90,95,100,110,125

SETS := loopgain_rc loopgain_temp loopgain_vdd current_rc current_temp current_vdd ota_gain_temp ota_gain_vdd \
  settling_temp settling_vdd noise_temp

AT_rc = --corner $(RC)
AT_temp = --corner tt,$(WORST_$(1)) --at temp=-40,85
AT_vdd = --corner tt,$(WORST_$(1)) --at vdd=3.0,3.6
AT_settling_temp = --corner tt --at temp=125
AT_settling_vdd = --corner tt --at vdd=3.0,3.3
AT_noise_temp = --corner tt --at temp=$(NOISE_TEMPS)
CROSSING_noise_temp = --crossing

.PHONY: all commit loopgain current ota_gain settling noise $(SETS) comparator test clean

all: commit loopgain current ota_gain settling noise comparator

commit:
	@echo "# commit $$(git -C $(ROOT) rev-parse --short HEAD)$$(git -C $(ROOT) status --porcelain -- cells benches klamdacsizer | grep -q . && echo ' with uncommitted changes')"

loopgain: loopgain_rc loopgain_temp loopgain_vdd
current: current_rc current_temp current_vdd
# The OTA holds no passive device, so its gain row runs at temperature and supply alone.
ota_gain: ota_gain_temp ota_gain_vdd
settling: settling_temp settling_vdd
noise: noise_temp

# BENCH_SET: one signoff sim call, then the judging of its runs
$(SETS): bench = $(firstword $(subst _rc, ,$(subst _temp, ,$(subst _vdd, ,$@))))
$(SETS): set = $(lastword $(subst _, ,$@))
$(SETS):
	rm -rf $(BUILD)/$@ && mkdir -p $(BUILD)/$@
	cd $(ROOT) && signoff sim $(CONFIG) $(bench) --schematic -j $(JOBS) --out $(BUILD)/$@ \
	  $(or $(AT_$@),$(call AT_$(set),$(bench))) > $(BUILD)/$@.log 2>&1 || true
	cd $(ROOT) && $(PYTHON) studies/corners/judge.py $(bench) $(BUILD)/$@/spec $(CROSSING_$@)

comparator:
	rm -rf $(BUILD)/comparator
	cd $(ROOT) && $(PYTHON) studies/corners/comparator.py --processes $(JOBS) $(BUILD)/comparator

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider $(CURDIR)/test_corners.py

clean:
	rm -rf $(BUILD)
