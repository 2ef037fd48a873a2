# Test input for the post script and the prediction reader: a prediction file in the layout that klamdacsizer.views
# writes; the figures are round numbers near the start circuit's, not a sizing result.

[spec]
file = "tests/cases/ota_gain_predict.toml"

[ota_gain]
cell = "mdac_ota"
decks = ["benches/ota_gain.sp", "benches/ota_openloop.sp"]
signal_path = ["tail", "fa", "fb", "outp", "outn", "na", "nb"]

[ota_gain.conditions]
vdd_v = 3.3
ibias_ua = 1.7
cload_ff = 800.0
vcm_v = 1.65

[ota_gain.compared]
dc_gain_db = "dB"
ugf_hz = "Hz"
pm_deg = "deg"
current_ua = "uA"

[ota_gain.tt]
dc_gain_db = 80.0
ugf_hz = 6.0e6
pm_deg = 88.0
current_ua = 13.7
swing_v = 2.0

[ota_gain.ss]
dc_gain_db = 82.0
ugf_hz = 5.0e6
pm_deg = 87.0
current_ua = 13.7
swing_v = 1.9

[ota_pair_quarter.tt]
dc_gain_db = 78.0
ugf_hz = 4.8e6
pm_deg = 89.0
current_ua = 13.7
swing_v = 2.0
