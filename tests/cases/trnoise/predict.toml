# Test input for the trnoise post script: the [trnoise] tables of the prediction file that
# schematic_tt.run.sp was rendered from.

[trnoise]
cell = "mdac_ota"
decks = ["benches/trnoise.sp"]
signal_path = ["tail", "fa", "fb", "outp", "outn", "na", "nb"]
source_corner = "tt"
alpha = 0.88986

[trnoise.conditions]
vdd_v = 3.3
ibias_ua = 0.5
vcm_v = 1.65
vrefp_v = 2.65
vrefn_v = 0.65
cload_ff = 500.0
csense_ff = 72.05
sense_mv = 1.0
step_ns = 10.0
settle_us = 10.0
finish_us = 1010.0
start_hz = 1.0
stop_hz = 1000000000.0
fit_low_hz = 1000.0
fit_high_hz = 1000000.0
white_mv = 0.33907
flicker_mv = 0.02294
