# Test input for the loopgain post script: a prediction file in the layout of klamdacsizer.views, with the
# conditions of the schematic run at tt and the OTA sizing's loop crossover and phase margin as the figures.

[loopgain]
cell = "mdac_ota"
decks = ["benches/loopgain.sp"]
signal_path = ["tail", "fa", "fb", "outp", "outn", "na", "nb"]

[loopgain.conditions]
vdd_v = 3.3
ibias_ua = 0.5
vcm_v = 1.65
vrefp_v = 2.65
vrefn_v = 0.65
cload_ff = 500.0
csense_ff = 49.03
ron_dac_p_ohm = 25085
ron_dac_n_ohm = 6973
ron_feedback_ohm = 17513

[loopgain.compared]
crossover_hz = "Hz"
pm_deg = "deg"

[loopgain.tt]
crossover_hz = 847600.0
pm_deg = 89.731
dc_gain_db = 58.80010973351813

[loopgain.ss]
crossover_hz = 840080.0
pm_deg = 89.73
dc_gain_db = 58.92035110740839

[loopgain.ff]
crossover_hz = 857410.0
pm_deg = 89.732
dc_gain_db = 58.56910973351813

[loopgain.sf]
crossover_hz = 861350.0
pm_deg = 89.723
dc_gain_db = 58.92010973351813

[loopgain.fs]
crossover_hz = 846270.0
pm_deg = 89.735
dc_gain_db = 58.718351107408395
