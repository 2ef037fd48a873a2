# The [offset] table of a prediction file, with ladder shifts chosen for the tests.

[offset]
cell = "mdac_comparator"
decks = ["benches/offset.sp"]
thresholds = [1, 8, 15]
taps = [[3, 31], [17, 17], [31, 3]]
bisection_steps = 12
copies = 1
options = "reltol=1e-5"

[offset.conditions]
vdd_v = 3.3
vcm_v = 1.65
vrefp_v = 2.65
vrefn_v = 0.65
edge_ns = 1.0
p1e_lead_ns = 10.0
lat_delay_ns = 100.0
lat_end_ns = 270.0
start_ns = 20.0
step_ns = 10.0
window_mv = 64.0

[offset.compared]
k1_over_pred = "V/V"
k8_over_pred = "V/V"
k15_over_pred = "V/V"

[offset.tt]
k1_sigma_mv = 5.6884
k1_mean_mv = -2.1284
k1_shift_mv = 0.4
k1_over_pred = 1.0
k8_sigma_mv = 5.6884
k8_mean_mv = 0.0
k8_shift_mv = 0.0
k8_over_pred = 1.0
k15_sigma_mv = 5.6884
k15_mean_mv = 2.1284
k15_shift_mv = -0.4
k15_over_pred = 1.0

[offset.ss]
k1_sigma_mv = 5.6361
k1_mean_mv = -1.6917
k1_shift_mv = 0.5
k1_over_pred = 1.0
k8_sigma_mv = 5.6361
k8_mean_mv = 0.0
k8_shift_mv = 0.1
k8_over_pred = 1.0
k15_sigma_mv = 5.6361
k15_mean_mv = 1.6917
k15_shift_mv = -0.3
k15_over_pred = 1.0

[offset.ff]
k1_sigma_mv = 5.7481
k1_mean_mv = -2.5556
k1_shift_mv = 0.3
k1_over_pred = 1.0
k8_sigma_mv = 5.7481
k8_mean_mv = 0.0
k8_shift_mv = -0.1
k8_over_pred = 1.0
k15_sigma_mv = 5.7481
k15_mean_mv = 2.5556
k15_shift_mv = -0.5
k15_over_pred = 1.0

[offset.sf]
k1_sigma_mv = 5.7716
k1_mean_mv = -1.4015
k1_shift_mv = 0.45
k1_over_pred = 1.0
k8_sigma_mv = 5.7716
k8_mean_mv = 0.0
k8_shift_mv = 0.0
k8_over_pred = 1.0
k15_sigma_mv = 5.7716
k15_mean_mv = 1.4015
k15_shift_mv = -0.45
k15_over_pred = 1.0

[offset.fs]
k1_sigma_mv = 5.6258
k1_mean_mv = -2.8548
k1_shift_mv = 0.35
k1_over_pred = 1.0
k8_sigma_mv = 5.6258
k8_mean_mv = 0.0
k8_shift_mv = 0.0
k8_over_pred = 1.0
k15_sigma_mv = 5.6258
k15_mean_mv = 2.8548
k15_shift_mv = -0.35
k15_over_pred = 1.0
