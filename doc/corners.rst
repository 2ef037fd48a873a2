Passive corners, temperature and supply
=======================================

The study runs the shortest bench of each new block of the MDAC stage once, outside CI, at the crossings of the five
process corners with the passive corners, and at -40 C, 85 C, 3.0 V and 3.6 V. Three more sets take the settling
bench to 125 C and to 3.0 V, and the noise bench from 27 C to 125 C, all at tt. The gm/ID tables and the
predictions are made at 27 C and 3.3 V with nominal resistors and capacitors, so a prediction error here only shows
how far a condition moves a figure. What decides whether a block still works is the binding rows and the void
checks of each bench.

Benches and conditions
----------------------

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - conditions
   * - mdac_array with mdac_ota
     - ``loopgain``
     - ten passive corners, and tt and fs at -40 C, 85 C, 3.0 V and 3.6 V
   * - mdac_stage
     - ``current``
     - ten passive corners, and tt, fs and ff at -40 C, 85 C, 3.0 V and 3.6 V
   * - mdac_comparator and the threshold ladder
     - ``offsets`` and ``loaded`` decks of studies/comparator
     - ten passive corners, and tt and sf at -40 C, 85 C, 3.0 V and 3.6 V
   * - mdac_ota
     - ``ota_gain``
     - tt, sf and ff at -40 C, 85 C, 3.0 V and 3.6 V
   * - mdac_stage
     - ``settling``
     - tt at 125 C, and at 3.0 V and 3.3 V
   * - mdac_ota with mdac_array
     - ``noise``
     - tt at ten temperatures from 27 C to 125 C

A passive corner, such as ``ss_rc_low``, is a process corner with the kit's resistor and capacitor parameters both
low or both high (corners.toml, which includes signoff/mdac.toml). The temperature runs use ``signoff sim --at
temp=-40,85`` at 3.3 V, and the supply runs ``--at vdd=3.0,3.6`` at 27 C, both with nominal passives. At a supply
run the clocks swing to the run's supply, and VCM, Vrefp and Vrefn keep their 1.65 V, 2.65 V and 0.65 V.

The temperature and supply runs are at tt and at each bench's worst process corners at 27 C and 3.3 V. For loopgain
that is fs, the least VDS - VDSAT on the OTA's signal path. For current it is fs for the same reason and ff for the
greatest total current. For ota_gain the predictions give sf for the margin and ff for the least gain. For the
comparator it is sf, which has the largest nominal offset at thresholds 1 and 15 in the comparator study.

The settling bench runs at 125 C, where the loop is slowest, and at 3.0 V, where the high output of a residue of
+-Vref comes within 0.36 V of the supply. Its 3.3 V run at 27 C is the reference for both. The noise bench runs at
27, 50, 70, 80, 85, 90, 95, 100, 110 and 125 C, since the sampled noise grows with temperature and input_noise comes
near its limit there.

The OTA holds no passive device, so ota_gain runs at temperature and supply alone. The loopgain deck holds each
switch as its on-resistance at tt, so the switches' own change with temperature and supply shows only in the current
bench, where the stage's real switches run.

Running
-------

``make -C studies/corners`` runs every set and prints 'name = value' lines, one block for each run, with a verdict
line after it. ``make -C studies/corners current_rc`` (or ``loopgain_temp``, ``settling_vdd``, ``noise_temp`` and so
on) runs one set, and ``make -C studies/corners comparator`` the comparator decks. ``BUILD=DIR`` moves the run
folders, ``JOBS`` sets how many ngspice runs go at once (3), ``WORST_loopgain``, ``WORST_current`` and
``WORST_ota_gain`` name the process corners of the temperature and supply runs, and ``NOISE_TEMPS`` the noise
bench's temperatures. ``make -C studies/corners test`` runs the tests of the judging and of the comparator decks.
corners.toml sets ``patience = 3``, which gives each run three times its bench's minutes, since a settling run on a
machine shared with other work took more than its 20 minutes.

On a machine shared with other work, the three current sets took 33 minutes with two runs at once, a settling run
6 to 7 minutes alone, the comparator 52 minutes with two runs at once, loopgain 2.5 minutes, the
noise set a minute and ota_gain under a minute.

Every run of the signoff benches is judged twice. signoff's own post script refuses each of them, because the
prediction file holds no passive corner and its bench conditions fix VDD at 3.3 V. judge.py then reads the same run
folder with the post script's own judge function, with the run predicted as its process corner and the supply
checked against the header that signoff wrote. It prints the deck's figures, the post script's figures and void
reasons, and one verdict: ``holds``, ``void`` (out of common mode, out of saturation, a wrong code or residue, or a
failed start-up check) or ``misses`` with the binding row. The rows judged are stage_current for current,
ota_dc_gain for ota_gain, residue_settling for settling and input_noise for noise.

For the two cal conversions of the settling bench judge.py also prints how far the residue falls short of +-Vref
(``cal_up_short_mv`` and ``cal_down_short_mv``, at the end of the 2.2 us amplify phase, and the same settled at
4 us), and the high output at the end of the amplify phase (``cal_up_voutp_v``, ``cal_down_voutn_v``). For the
noise set, ``--crossing`` makes it print the temperature at which input_uvrms reaches the row's 120 uV, by linear
interpolation between the two runs on either side. The figure fails when the runs do not bracket it or any run
can't be judged.

The comparator study (studies/comparator) takes only a process corner, so comparator.py renders its two decks with
the study's own sizing and templates and replaces the library line by the kit's process section with the run's
resistor and capacitor parameters, the temperature and the supply. ``offsets`` finds the input offset at thresholds
1, 8 and 15 by bisection on ideal taps, and ``loaded`` reads the tap shift of the kit ladder at lat rise with all 15
comparators on it and the ladder's current. A threshold is counted as not working when its offset ends at the edge
of the +-40 mV bisection window. The column ``offset_k1_3sigma_mv`` adds three times the predicted mismatch sigma of
the process corner (27 C, 3.3 V) to the nominal offset, against the 30 mV of the comparator_offset rows. It is
indicative only, since mismatch is not simulated here.

Results
-------

Every run below is on the schematic, on the cells and benches of commit 5edb61e, after the comparators' isolation
switches. The study's code is that of commit b0618ff. Its commits from 07143ef on changed only the time-out, the
order in which judge.py prints the runs, the 3.3 V settling run beside the 3.0 V one and the comparator decks'
process count, so each run's figures are those that b0618ff gives. Each signoff command ran from the project's root
with ``-j JOBS --out`` a folder of its own, as the Makefile gives it, with JOBS 2 for loopgain, current and ota_gain
and 1 for settling and noise. The comparator runs rendered the cell and the ladder from the sizing, and the cell
equals that of cells/ apart from its header line.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - set
     - command
     - corners
   * - loopgain_rc
     - ``signoff sim studies/corners/corners.toml loopgain --schematic --corner RC``
     - the ten passive corners (RC)
   * - loopgain_temp
     - ``signoff sim studies/corners/corners.toml loopgain --schematic --corner tt,fs --at temp=-40,85``
     - tt, fs
   * - loopgain_vdd
     - ``signoff sim studies/corners/corners.toml loopgain --schematic --corner tt,fs --at vdd=3.0,3.6``
     - tt, fs
   * - current_rc
     - ``signoff sim studies/corners/corners.toml current --schematic --corner RC``
     - the ten passive corners (RC)
   * - current_temp
     - ``signoff sim studies/corners/corners.toml current --schematic --corner tt,fs,ff --at temp=-40,85``
     - tt, fs, ff
   * - current_vdd
     - ``signoff sim studies/corners/corners.toml current --schematic --corner tt,fs,ff --at vdd=3.0,3.6``
     - tt, fs, ff
   * - ota_gain_temp
     - ``signoff sim studies/corners/corners.toml ota_gain --schematic --corner tt,sf,ff --at temp=-40,85``
     - tt, sf, ff
   * - ota_gain_vdd
     - ``signoff sim studies/corners/corners.toml ota_gain --schematic --corner tt,sf,ff --at vdd=3.0,3.6``
     - tt, sf, ff
   * - settling_temp
     - ``signoff sim studies/corners/corners.toml settling --schematic --corner tt --at temp=125``
     - tt
   * - settling_vdd
     - ``signoff sim studies/corners/corners.toml settling --schematic --corner tt --at vdd=3.0,3.3``
     - tt
   * - noise_temp
     - ``signoff sim studies/corners/corners.toml noise --schematic --corner tt --at temp=NOISE_TEMPS``, then
       ``judge.py noise ... --crossing``
     - tt
   * - comparator
     - ``python3 studies/corners/comparator.py --processes 2 FOLDER``
     - RC, and tt and sf at -40 C, 85 C, 3.0 V and 3.6 V

A run is named PROCESS_rc_high, PROCESS_rc_low, PROCESS_temp_T for T C (m40 for -40 C), PROCESS_vdd_3p0 for 3.0 V,
and so on. Every run of the first eight sets and of the comparator holds: none is void, none misses a binding row,
and no comparator threshold fails to decide. The settling runs hold too. The noise runs at 95 C and above miss
input_noise.

Stage current
~~~~~~~~~~~~~

=========== ======== ====== ======== ================ ========= ============ ============ =======
run         total_ua vdd_ua vrefp_ua startup_error_mv vocm_op_v vds_margin_v pred_err_pct verdict
=========== ======== ====== ======== ================ ========= ============ ============ =======
tt_rc_high  18.68    15.31  2.87     0.50             1.6455    0.1048       11.4         holds
tt_rc_low   19.57    15.34  3.73     0.65             1.6455    0.1048       15.2         holds
ss_rc_high  18.56    15.19  2.87     0.44             1.6456    0.1085       11.4         holds
ss_rc_low   19.48    15.25  3.73     0.56             1.6456    0.1085       15.2         holds
ff_rc_high  18.80    15.44  2.87     0.78             1.6454    0.1002       11.4         holds
ff_rc_low   19.68    15.45  3.73     1.00             1.6454    0.1002       15.2         holds
sf_rc_high  18.66    15.29  2.87     0.78             1.6445    0.0946       11.4         holds
sf_rc_low   19.52    15.30  3.73     0.99             1.6445    0.0946       15.2         holds
fs_rc_high  18.68    15.31  2.87     0.30             1.6465    0.0945       11.4         holds
fs_rc_low   19.55    15.32  3.73     0.42             1.6465    0.0945       15.2         holds
tt_temp_85  19.21    15.48  3.23     0.66             1.6455    0.1155       1.1          holds
tt_temp_m40 18.78    15.06  3.23     0.42             1.6453    0.0810       1.7          holds
ff_temp_85  19.39    15.66  3.23     0.94             1.6454    0.1094       2.2          holds
ff_temp_m40 18.92    15.19  3.23     0.87             1.6452    0.0798       0.8          holds
fs_temp_85  19.23    15.51  3.23     0.41             1.6465    0.1049       1.1          holds
fs_temp_m40 18.88    15.15  3.23     0.19             1.6464    0.0822       1.2          holds
tt_vdd_3p0  18.73    15.00  3.23     0.16             1.6465    0.1033       2.0          holds
tt_vdd_3p6  19.41    15.68  3.23     0.97             1.6444    0.1061       2.4          holds
ff_vdd_3p0  18.86    15.13  3.23     0.40             1.6464    0.0991       1.2          holds
ff_vdd_3p6  19.60    15.88  3.23     1.13             1.6443    0.1013       3.6          holds
fs_vdd_3p0  18.76    15.03  3.23     0.23             1.6476    0.0933       2.0          holds
fs_vdd_3p6  19.46    15.73  3.23     0.70             1.6454    0.0957       2.6          holds
=========== ======== ====== ======== ================ ========= ============ ============ =======

Loop of the OTA and the array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========== ========== ============ ====== ====== ============ ============ =======
run         dc_gain_db crossover_hz pm_deg vocm_v vds_margin_v pred_err_pct verdict
=========== ========== ============ ====== ====== ============ ============ =======
tt_rc_high  57.07      886703       89.62  1.6494 0.1048       1.1          holds
tt_rc_low   56.65      917460       89.58  1.6494 0.1048       4.7          holds
ss_rc_high  57.64      881614       89.62  1.6494 0.1085       1.0          holds
ss_rc_low   57.22      911849       89.58  1.6494 0.1085       4.5          holds
ff_rc_high  56.66      902717       89.62  1.6494 0.1002       2.3          holds
ff_rc_low   56.23      933909       89.58  1.6494 0.1002       5.8          holds
sf_rc_high  57.14      894438       89.61  1.6493 0.0945       1.1          holds
sf_rc_low   56.72      925753       89.56  1.6493 0.0945       4.6          holds
fs_rc_high  56.88      883798       89.63  1.6494 0.0945       0.8          holds
fs_rc_low   56.47      914193       89.59  1.6494 0.0945       4.2          holds
tt_temp_85  56.21      769890       89.62  1.6493 0.1155       12.2         holds
tt_temp_m40 57.43      1144830      89.55  1.6494 0.0809       30.6         holds
fs_temp_85  56.01      770662       89.64  1.6494 0.1050       12.1         holds
fs_temp_m40 57.44      1145040      89.57  1.6495 0.0822       30.5         holds
tt_vdd_3p0  55.77      902640       89.61  1.6495 0.1032       3.0          holds
tt_vdd_3p6  57.66      904073       89.59  1.6492 0.1061       3.1          holds
fs_vdd_3p0  55.68      899405       89.62  1.6496 0.0933       2.5          holds
fs_vdd_3p6  57.41      900792       89.61  1.6493 0.0957       2.7          holds
=========== ========== ============ ====== ====== ============ ============ =======

OTA gain
~~~~~~~~

=========== ========== ======= ====== ========== ====== ============ ============ =======
run         dc_gain_db ugf_hz  pm_deg current_ua vocm_v vds_margin_v pred_err_pct verdict
=========== ========== ======= ====== ========== ====== ============ ============ =======
tt_temp_85  76.40      6236440 86.12  12.87      1.6493 0.1155       12.6         holds
tt_temp_m40 77.48      9225490 85.60  12.71      1.6494 0.0809       29.3         holds
ff_temp_85  75.85      6269270 86.09  12.88      1.6493 0.1094       12.7         holds
ff_temp_m40 77.07      9283610 85.58  12.72      1.6494 0.0798       29.2         holds
sf_temp_85  76.54      6264160 86.03  12.85      1.6493 0.1129       13.0         holds
sf_temp_m40 77.24      9254770 85.45  12.68      1.6494 0.0707       28.5         holds
tt_vdd_3p0  76.02      7330340 85.91  12.79      1.6495 0.1032       2.7          holds
tt_vdd_3p6  77.76      7341730 85.95  12.83      1.6492 0.1061       22.2         holds
ff_vdd_3p0  75.53      7373320 85.88  12.80      1.6495 0.0991       2.6          holds
ff_vdd_3p6  77.25      7384530 85.92  12.84      1.6492 0.1013       21.1         holds
sf_vdd_3p0  75.94      7361460 85.80  12.77      1.6495 0.0930       2.2          holds
sf_vdd_3p6  77.89      7373690 85.84  12.81      1.6491 0.0958       23.3         holds
=========== ========== ======= ====== ========== ====== ============ ============ =======

Comparator and ladder
~~~~~~~~~~~~~~~~~~~~~

=========== ============ ============ ============= =================== ================== =================== =============== ================= =======
run         offset_k1_mv offset_k8_mv offset_k15_mv offset_k1_3sigma_mv loaded_shift_k1_mv loaded_shift_k15_mv injection_cm_mv ladder_current_ua verdict
=========== ============ ============ ============= =================== ================== =================== =============== ================= =======
tt_rc_high  0.046        -0.012       -0.046        17.62               1.147              -1.171              -2.42           2.612             holds
tt_rc_low   0.046        -0.012       -0.046        17.62               0.574              -0.591              -3.15           3.532             holds
ss_rc_high  0.046        0.012        -0.046        17.47               1.088              -1.085              -2.40           2.612             holds
ss_rc_low   0.046        -0.012       -0.046        17.47               0.521              -0.547              -3.10           3.532             holds
ff_rc_high  0.027        -0.012       -0.027        17.78               1.186              -1.187              -2.46           2.612             holds
ff_rc_low   0.027        -0.012       -0.027        17.78               0.613              -0.612              -3.20           3.532             holds
sf_rc_high  -0.012       0.002        0.012         17.83               1.050              -1.027              -3.01           2.612             holds
sf_rc_low   -0.017       -0.012       0.017         17.84               0.536              -0.538              -3.90           3.532             holds
fs_rc_high  0.227        -0.002       -0.227        17.62               1.202              -1.201              -1.76           2.612             holds
fs_rc_low   0.227        0.002        -0.227        17.62               0.595              -0.595              -2.28           3.532             holds
tt_temp_85  0.129        0.012        -0.129        17.71               0.925              -0.947              -2.57           3.005             holds
tt_temp_m40 0.002        -0.012       -0.002        17.58               0.691              -0.688              -2.95           3.004             holds
sf_temp_85  0.007        0.007        -0.007        17.83               0.897              -0.879              -3.27           3.005             holds
sf_temp_m40 -0.032       -0.012       0.032         17.85               0.578              -0.578              -3.53           3.004             holds
tt_vdd_3p0  0.188        -0.012       -0.188        17.77               0.860              -0.858              -1.67           3.003             holds
tt_vdd_3p6  -0.032       0.012        0.032         17.61               0.764              -0.765              -3.72           3.003             holds
sf_vdd_3p0  0.042        0.012        -0.042        17.86               0.791              -0.792              -2.43           3.003             holds
sf_vdd_3p6  -0.071       -0.012       0.071         17.89               0.656              -0.654              -4.20           3.003             holds
=========== ============ ============ ============= =================== ================== =================== =============== ================= =======

Settling at 125 C and 3.0 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The short columns give how far the residue of the +Vref and -Vref conversions falls short of 2 V at the end of the
2.2 us amplify phase. The last two give the high output there.

=========== ============ ================ ====== =============== ================= ============== ================ ============ =======
run         error_pct_fs settling_time_us tau_us cal_up_short_mv cal_down_short_mv cal_up_voutp_v cal_down_voutn_v pred_err_pct verdict
=========== ============ ================ ====== =============== ================= ============== ================ ============ =======
tt_vdd_3p3  0.0026       1.679            0.1761 4.12            4.12              2.6490         2.6484           3.6          holds
tt_vdd_3p0  0.0007       1.596            0.1761 13.27           13.18             2.6412         2.6407           2.5          holds
tt_temp_125 0.0203       1.998            0.2280 5.96            5.96              2.6487         2.6483           32.7         holds
=========== ============ ================ ====== =============== ================= ============== ================ ============ =======

Noise against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~

=========== =========== ========== ========== ====== ============ ============ ==================
run         input_uvrms phi1_uvrms phi2_uvrms vocm_v vds_margin_v pred_err_pct verdict
=========== =========== ========== ========== ====== ============ ============ ==================
tt_temp_27  108.38      85.14      67.07      1.6494 0.1048       0.8          holds
tt_temp_50  112.65      88.32      69.93      1.6494 0.1092       5.1          holds
tt_temp_70  116.26      90.99      72.37      1.6493 0.1128       8.8          holds
tt_temp_80  118.05      92.30      73.59      1.6493 0.1139       10.6         holds
tt_temp_85  118.92      92.95      74.18      1.6493 0.1148       11.5         holds
tt_temp_90  119.79      93.59      74.77      1.6493 0.1158       12.4         holds
tt_temp_95  120.65      94.23      75.36      1.6493 0.1167       13.3         misses input_noise
tt_temp_100 121.51      94.86      75.94      1.6493 0.1176       14.1         misses input_noise
tt_temp_110 123.21      96.11      77.09      1.6493 0.1196       15.9         misses input_noise
tt_temp_125 125.72      97.96      78.79      1.6493 0.1225       18.4         misses input_noise
=========== =========== ========== ========== ====== ============ ============ ==================

input_uvrms reaches 120 uV at 91.2 C (``noise.input_noise_reached_at_c = 91.22``), between the 90 C and 95 C runs.

Reading
-------

No block stops working at the conditions of the first eight sets and of the comparator, and none needs mending for
them. The three sets at tt beyond those conditions find a settling margin that narrows at 125 C, a +-Vref residue
that falls further short at 3.0 V, and the noise row missed above 91 C.

The largest total is 19.68 uA (ff, res and cap low), 5.32 uA under the 25 uA row. The resistor corner moves it most,
through the ladder and the DAC's reference current, which Vrefp delivers: 2.87 uA at res high, 3.73 uA at res low and
3.23 uA nominal. Temperature and supply move the total by less than 0.9 uA, from 18.73 uA (tt, 3.0 V) to 19.60 uA
(ff, 3.6 V), the supply more than the temperature. Each total is 0.22 uA to 0.64 uA above that of the run before the
isolation switches (commit cfbf3f5), all of it in VDD's share, and most at 3.6 V. The start-up check stays within
+0.16 mV to +1.13 mV of the operating point against its 10 mV limit, the output common mode within 5.7 mV of VCM, and
the least VDS - VDSAT of the OTA in the stage is 0.080 V (ff, -40 C).

The loop of the OTA and the array keeps 55.7 dB to 57.6 dB of loop gain and 89.6 degrees of phase margin at every
run, and its output common mode stays within 0.8 mV of VCM. The capacitor corner moves the crossover by 3.5 % (917
kHz at cap low, 887 kHz at cap high, tt). Temperature moves it most, since the OTA's gm at its fixed bias current
rises in the cold and falls in the heat, while the tables and predictions hold 27 C only. The crossover is 1.14 MHz
at -40 C and 770 kHz at 85 C against the 877 kHz predicted at tt. The cold runs give the least VDS - VDSAT of the
loop, 0.081 V at tt.

The OTA's gain row holds with 9.5 dB to spare. The least gain is 75.5 dB (ff, 3.0 V), and the gain rises at
-40 C and at 3.6 V. The least VDS - VDSAT of the OTA is 0.071 V (sf, -40 C), the smallest of the study.

The comparator's nominal offsets stay within 0.23 mV at thresholds 1 and 15 and 0.012 mV at threshold 8, against
2.2 mV in the run before the isolation switches. The largest are at fs with either passive corner. sf, which the
comparator study gave as the worst process and which the temperature and supply runs keep, gives at most 0.071 mV
here. With three times the predicted mismatch sigma added, threshold 1 reaches at most 17.9 mV against the 30 mV
row. The charge injected into the latch-side plates at p1e grows with the supply and with cap low, from -1.7 mV
(tt, 3.0 V) to -4.2 mV (sf, 3.6 V), and is common to both sides. The resistor corner sets the ladder's current,
2.61 uA at res high and 3.53 uA at res low against 3.00 uA nominal. The loaded tap shifts at lat rise reach 1.20 mV
(fs, res high) against 0.71 mV before, and have changed sign, positive at threshold 1 and negative at threshold 15. The
ladder at res high shifts twice as far as at res low.

At 125 C the settling bench still holds its row. The worst error is 0.0203 % FS against 0.05 % FS, at the +-Vref
conversions, and the residue comes within 0.05 % FS of its settled value 1.998 us into the 2.2 us amplify phase,
against 1.679 us at 27 C and 3.3 V. The fitted time constant is 0.228 us, 29 % longer than the 0.176 us at 27 C, in
line with the loop's crossover falling with temperature. The specification holds the residue_settling row at
27 C only, so the 0.2 us left at 125 C is margin, not a row.

At 3.0 V the residue of the +Vref conversion falls 13.27 mV short of 2 V, against 4.12 mV at 3.3 V, so 9.15 mV of it
comes from the lower supply. voutp is then at 2.6412 V, 0.36 V under the supply, and the -Vref conversion falls
short by 13.18 mV, with voutn at 2.6407 V. The residues at +-0.35 Vref lose 0.2 mV to 0.3 mV only, so the
shortfall is a compression at the top of the output swing. The settling error at 3.0 V is 0.0007 % FS. It is taken
against the settled value, which falls short by the same amount, so the residue_settling row does not see the
shortfall.

The input noise is 108.38 uV at 27 C and rises with temperature to 125.72 uV at 125 C. The sampled part rises by
15.1 % from 27 C to 125 C, as sqrt(kT/C) does (15.2 %), and the amplify part by 17.5 %. input_noise reaches its
120 uV at 91.2 C and is missed at the runs of 95 C and above. The specification holds the row at its five corners,
all at 27 C.

The prediction errors printed at these runs are against the 27 C, 3.3 V, nominal-passive predictions of each
process corner. They reach 33 % for the settling time constant at 125 C, 31 % for the loop's crossover at -40 C,
23 % for the OTA's gain at 3.6 V and 15.2 % for the stage's current at res low. They show how far each condition
moves a figure, and no row judges them here.
