# The default specification at 85 C, a temperature that the tables of make gmid are not swept at.

[converter]
stage_bits = 4            # bits resolved by the first stage
backend_bits = 10         # bits of the behavioural back end
rate_sps = 200e3          # conversion rate, S/s

[supply]
vdd_v = 3.3               # supply, V
current_budget_ua = 25.0  # whole stage: VDD, IBIAS, Vrefp, Vrefn and VCM, uA
temp_c = 85.0             # temperature of every corner, degrees C

[noise]
budget_uvrms = 120.0      # input-referred noise, differential rms, uV
sampled_uvrms = 85.0      # share of the budget given to the sampled kT/C noise, uV (Cu about 70 fF)

[capacitor]
unit_sigma_pct = 0.1      # 1-sigma mismatch of one unit capacitor, % of its value

[load]
backend_ff = 500.0        # input capacitance of the back end, per side, fF

[timing]
phi1_us = 2.4             # sample phase
decision_us = 0.3         # comparator decision and DAC set-up
phi2_us = 2.2             # amplify phase
gap_us = 0.1              # non-overlap gap; the four add up to one period

[accuracy]
settling_error_pct_fs = 0.05  # residue error at the end of phi2, % of full scale (2 Vref)
ota_gain_min_db = 66.0        # OTA differential DC gain at every corner, dB
gain_margin_db = 6.0          # margin the sizing keeps above ota_gain_min_db at every corner of the tables, dB
