# Test input for the noise post script: the [noise_bench] tables of the prediction file that
# schematic_tt.run.sp was rendered from.

[noise_bench]
cell = "mdac_ota"
decks = ["benches/noise.sp"]
signal_path = ["tail", "fa", "fb", "outp", "outn", "na", "nb"]

[noise_bench.conditions]
vdd_v = 3.3
ibias_ua = 0.5
vcm_v = 1.65
vrefp_v = 2.65
vrefn_v = 0.65
cload_ff = 500.0
csense_ff = 72.05
sense_mv = 1.0
hand_r_ohm = 10000.0
hand_c_pf = 1.0
cint_pf = 1.0
probe_hz = 1000.0
start_hz = 1.0
lowest_bin_hz = 48.828
stop_hz = 100000000000.0

[noise_bench.compared]
phi1_uvrms = "uV"
phi2_uvrms = "uV"
input_uvrms = "uV"

[noise_bench.tt]
phi1_uvrms = 84.93
phi2_uvrms = 66.535
input_uvrms = 107.89

[noise_bench.ss]
phi1_uvrms = 84.933
phi2_uvrms = 66.662
input_uvrms = 107.97

[noise_bench.ff]
phi1_uvrms = 84.928
phi2_uvrms = 66.406
input_uvrms = 107.81

[noise_bench.sf]
phi1_uvrms = 84.927
phi2_uvrms = 66.215
input_uvrms = 107.69

[noise_bench.fs]
phi1_uvrms = 84.934
phi2_uvrms = 66.56
input_uvrms = 107.91
