CI budget
=========

The tables hold the time that each part of ``.ci/run`` takes, so that the CI run can be kept within its limits as
benches are added. The CI run is held to 60 minutes of wall time on 8 cores and 100 minutes on 2 cores, and CI stops
a run at 120 minutes. Finding DR13 of doc/design_review.rst asks for this table, and every issue that adds a bench
measures it again. The figures are a benchmark. No CI step checks a time.

Measurement
-----------

Each figure is the wall or CPU time of the whole process, the median of the counted runs. Each run started after
the one before it had finished, with nothing else running beside it. ``/usr/bin/time -v COMMAND`` gives the same
figures. The machine has 8 cores (Intel Xeon, 2.0 GHz) and 24 GiB. The runs used a clone of commit f89610b with its
venv on PATH and an empty HOME.

.. list-table:: Parts of .ci/run, commit f89610b
   :header-rows: 1
   :widths: 20 30 6 16 10 18

   * - part
     - command
     - runs
     - wall s, median (min to max)
     - CPU s, median
     - cores it uses
   * - gm/ID tables, 10 sweeps of 13 finger widths and 10 lengths
     - ``make gmid`` (8 sweeps at once on 8 cores)
     - 1
     - 219.8
     - 1106
     - 8 ngspice processes, one thread each
   * - views (sizing, netlist, decks, predictions, GDS)
     - ``make views``, tables present
     - 3
     - 8.3 (7.5 to 9.2)
     - 9.0
     - 1
   * - pytest, 337 tests
     - ``build/venv/bin/python -m pytest -q``
     - 3
     - 147.2 (143.4 to 159.7)
     - 192.3
     - up to 3 ngspice processes at once
   * - signoff, group drawn (drc, lvs, R/C pex, lef)
     - ``signoff run signoff/mdac.toml --only drawn``
     - 3
     - 5.7 (5.6 to 6.1)
     - 10.2
     - signoff's choice
   * - signoff, group spec (ota_gain at 5 corners)
     - ``signoff run signoff/mdac.toml --only spec``
     - 3
     - 7.1 (6.5 to 7.2)
     - 22.1
     - signoff's choice
   * - signoff, group project (lock, rebuilt, goals, faults)
     - ``signoff run signoff/mdac.toml --only project``
     - 3
     - 43.1 (43.0 to 44.4)
     - 92.9
     - signoff's choice
   * - signoff, whole run
     - ``signoff run signoff/mdac.toml``
     - 3
     - 62.5 (50.9 to 67.8)
     - 118.8
     - signoff's choice

The tables take 1.6 GB of memory while they are parsed, and each process that loads all ten (the views, the
sizing tests) about 1.1 GB. On 2 cores the tables alone should take about 9 minutes, from their CPU time; no
2-core machine was measured.

Set-up on a fresh machine
-------------------------

A fresh clone of commit 3f47f33, with an empty HOME, ran the README's two commands under ``env -i`` with only PATH
and PDK_ROOT set. Both exited 0. ``make`` made the venv from pyproject.toml, built the tables, sized the stage and
copied the views. ``make test`` then ran pytest, the views and the whole signoff run, with the verdict SIGNOFF OPEN.

.. list-table:: Fresh clone, commit 3f47f33, one run each
   :header-rows: 1

   * - command
     - wall s
   * - ``env -i PATH=... PDK_ROOT=... HOME=EMPTY make``
     - 287
   * - ``env -i PATH=... PDK_ROOT=... HOME=EMPTY make test``, after it
     - 181

The whole CI run, ``HOME=$(mktemp -d) bash .ci/run`` on a fresh clone of commit 5143e32 beside the locked
specification, took 347 s of wall time and ended SIGNOFF OPEN with exit 0.

Benches and faults
------------------

Each stage bench below was timed with ``/usr/bin/time`` or ngspice's own ``rusage``, one corner, on the schematic.
The offset, noise and trnoise figures are from runs at commit 8d2121e with the benches uncommitted, on a machine
shared with other ngspice runs, so they are upper figures. The current, settling and conversions figures are from
the runs of Solver settings below, at the settings of commit 3f254ca. signoff runs the corners and samples of the
main run side by side, and the corners of a fault's one row one after another.

.. list-table:: Benches, one corner (tt) unless stated
   :header-rows: 1

   * - bench
     - cells
     - corners
     - samples
     - conversions
     - wall s, one run
   * - ota_gain
     - mdac_ota, extracted R/C
     - 5
     - 1
     - none (``.op`` and two AC runs)
     - about 15
   * - loopgain
     - mdac_ota and mdac_array, schematic
     - 5
     - 1
     - none (``.op`` and two AC runs)
     - 2.6
   * - noise
     - mdac_ota and mdac_array, schematic
     - 5
     - 1
     - none (two ``.op``, one AC and three ``.noise`` runs, 10 points a decade)
     - about 1.5 (commit 94ee8fd)
   * - noise
     - mdac_ota extracted R/C, mdac_array schematic (as in signoff run)
     - 5
     - 1
     - the same
     - 29.5 alone (commit 94ee8fd), 410.6 without the outputs' ``.nodeset``
   * - offset
     - mdac_comparator, schematic
     - 5
     - 40
     - 12 transients of 0.33 us, one a bisection step
     - 11 alone, 15 to 20 beside other runs
   * - current
     - mdac_stage, schematic (1351 devices)
     - 5
     - 1
     - 3 periods of 5 us, reltol 1e-3, 50 ns step ceiling, KLU
     - 32 (139 at reltol 1e-3 with a 10 ns ceiling, commit c4e3be2)
   * - settling
     - mdac_stage, schematic
     - 5
     - 1
     - 5 chained (3.9 us each), reltol 3e-5, 20 ns step ceiling
     - 266 (450 to 490 at reltol 1e-5 with a 5 ns ceiling)
   * - trnoise (outside CI)
     - mdac_ota and mdac_array, schematic
     - 5
     - 1
     - one 1 ms transient at a 10 ns noise step
     - 90 to 100
   * - conversions (outside CI)
     - mdac_stage, schematic
     - 5
     - 1
     - 33 chained (3.1 us each), reltol 1e-3, 50 ns step ceiling
     - 405, 12 s a conversion (1760 to 2050 at reltol 1e-5 with a 20 ns ceiling)
   * - common_mode (outside CI)
     - mdac_stage, schematic
     - 5
     - 1
     - 6 periods of 5 us, reltol 3e-6, 50 ns step ceiling, KLU
     - 112 to 123, three corners at a time (commit 390b33d)

In the offset bench the main run adds 200 runs of about 11 to 15 s, some 40 to 50 core-minutes, beside the settling
bench's five runs.

``make verify`` also runs the common_mode bench, which is not in CI. It runs its benches one after another, each
bench's corners side by side on ``JOBS`` processes. With three processes the common_mode bench's five corners took
235 s of wall time and 589 CPU seconds (doc/common_mode.rst), and one corner takes about 2 minutes.

Solver settings of the stage benches
------------------------------------

The current, settling and conversions benches run with the loosest solver settings that hold the accuracy their
rows need, shown once at tt against a run ten times tighter than the settings of commit 5edb61e. Only reltol, the
step ceiling (the last argument of ``tran``) and the matrix solver changed. Every measured window, void check and
the chained history of each deck are those of commit 5edb61e.

.. list-table:: Accuracy each bench needs
   :header-rows: 1

   * - bench
     - figure
     - accuracy
   * - settling
     - error_pct_fs, the residue at 2.2 us less the settled value
     - 0.2 mV, a tenth of the 2 mV bound
   * - settling
     - settling time to 0.05 % FS and the fitted tau, compared with the prediction
     - 1 %
   * - current
     - total_ua
     - 0.1 uA
   * - conversions
     - each residue of the normal-mode table
     - 0.2 mV, a twentieth of the back end's 3.9 mV step

For the current bench 0.1 uA is half a percent of the 19 uA total. The figure has 6 uA of margin to its 25 uA bound
and pred_current allows 20 %, so a finer figure would change no verdict.

studies/bench_settings/study.py runs a bench's deck, as ``signoff sim signoff/mdac.toml BENCH --schematic --corner
tt`` wrote it, with other settings, one ngspice process a run, and prints every figure with its change from the
tightest run. ``make -C studies/bench_settings`` runs every setting below, and the runs below were made one setting at
a time with ``study.py run``. They used the cells of commit 5edb61e, which commit 3f254ca leaves as they were, and
the decks of either commit, which differ only in their settings. Times are ngspice's from ``/usr/bin/time -v``, and
time points are ngspice's accepted time points from ``rusage``. The three tightest runs shared the machine with other
work at load averages of 12 to 29 on its 8 cores, so their wall time is up to twice their CPU time. The other runs
went two or three at a time on an otherwise quiet machine, where wall and CPU time agree within 4 %. The settling
deck of commit 5edb61e took 360 CPU seconds on the loaded machine and 433 on the quiet one, so CPU times carry about
20 % from run to run.

Settling
~~~~~~~~

The deck reads its outputs on the 5 ns grid of ``linearize`` at every setting, so the instants of the residue and
the settled value and the samples of the tail fit stay where they were. The reference run used reltol 1e-6 and a
0.5 ns ceiling. In every run each conversion decided its code and none was void. Each change in the second table
is the largest over the four measured conversions.

.. list-table:: Settling bench at tt, figures of each run
   :header-rows: 1

   * - reltol
     - ceiling ns
     - wall s
     - CPU s
     - time points
     - error_pct_fs
     - settling_time_us
     - tau_us
     - pred_err_pct
   * - 1e-6
     - 0.5
     - 3674
     - 1629
     - 47630
     - 0.002564
     - 1.67946
     - 0.176099
     - 3.68
   * - 1e-5 (commit 5edb61e)
     - 5
     - 436
     - 433
     - 8614
     - 0.002569
     - 1.67853
     - 0.176099
     - 3.62
   * - 1e-5
     - 20
     - 347
     - 346
     - 6005
     - 0.002551
     - 1.67802
     - 0.175911
     - 3.59
   * - 3e-5 (chosen)
     - 20
     - 266
     - 265
     - 4343
     - 0.002526
     - 1.67750
     - 0.175974
     - 3.56
   * - 3e-5
     - 50
     - 208
     - 207
     - 3856
     - 0.002377
     - 1.67076
     - 0.174942
     - 3.14
   * - 1e-4
     - 5
     - 280
     - 279
     - 5755
     - 0.002556
     - 1.68108
     - 0.176145
     - 3.78
   * - 1e-4
     - 20
     - 161
     - 161
     - 3091
     - 0.002510
     - 1.66930
     - 0.175960
     - 3.05
   * - 1e-4
     - 50
     - 145
     - 145
     - 2624
     - 0.002470
     - 1.66489
     - 0.174985
     - 2.78

.. list-table:: Settling bench at tt, largest change from the reltol 1e-6 run
   :header-rows: 1

   * - reltol
     - ceiling ns
     - residue less settled value uV
     - settling time %
     - tau %
   * - 1e-5
     - 5
     - 0.6
     - −0.08
     - 0.06
   * - 1e-5
     - 20
     - 1.3
     - −0.17
     - −0.17
   * - 3e-5
     - 20
     - −2.9
     - −0.16
     - −0.11
   * - 3e-5
     - 50
     - 7.5
     - −0.64
     - −0.68
   * - 1e-4
     - 5
     - 7.7
     - −0.64
     - −0.06
   * - 1e-4
     - 20
     - 2.7
     - −0.69
     - −0.11
   * - 1e-4
     - 50
     - 9.0
     - −0.88
     - −0.68

The error figure moves by 9 uV at most, far inside its 0.2 mV. The settling time and tau set the choice. At reltol
1e-4 the settling time moved by up to 0.69 % at every ceiling, because the output when p2 rises, after the OTA has
run open loop through the decision slot, moved by up to 65 mV (10 mV at reltol 3e-5). A 50 ns ceiling moved the
fitted tau by 0.7 % at either reltol. The bench therefore runs at reltol 3e-5 with a 20 ns ceiling, which holds each
figure within a sixth of its accuracy. The tau of each conversion is printed to 0.1 ns, so its changes below 0.06 %
are not resolved. Two other settings were tried earlier at reltol 1e-5. A breakpoint grid every
5 ns in the measured phases, with a 40 ns ceiling elsewhere, had not finished after twice the time, since ngspice
shortens the step after every breakpoint. Gear integration needed 47 % more analysis time on one conversion.

``signoff sim signoff/mdac.toml settling --schematic --corner tt,ss,ff,sf,fs -j 3`` ran the chosen deck of commit
3f254ca at the five corners, three at a time on the quiet machine, in 1189 CPU seconds for the five runs, signoff's
own included. Every run decided its codes and none was void. residue_settling/schematic is 0.0021 to 0.0030 % FS and
pred_settling/schematic 2.08 to 5.49 %, against 0.0022 to 0.0030 % FS and 2.03 to 5.51 % at commit c4e3be2.

.. list-table:: Settling bench at the chosen settings, commit 3f254ca
   :header-rows: 1

   * - corner
     - error_pct_fs
     - settling_time_us
     - tau_us
     - pred_err_pct
     - wall s
   * - tt
     - 0.002526
     - 1.67750
     - 0.175974
     - 3.56
     - 231
   * - ss
     - 0.002999
     - 1.70367
     - 0.176961
     - 5.49
     - 248
   * - ff
     - 0.002058
     - 1.65448
     - 0.174912
     - 2.08
     - 244
   * - sf
     - 0.002259
     - 1.66639
     - 0.175243
     - 3.97
     - 222
   * - fs
     - 0.002768
     - 1.68885
     - 0.176713
     - 3.89
     - 246

A copy of commit 3f254ca with tests/faults/ota_pair_quarter.patch applied and ``make`` run (the quarter-pair fault)
gave at tt, through ``signoff sim``, error_pct_fs 0.02989 % FS, settling time 2.08148 us and tau 0.235994 us in 260
CPU seconds. The same deck at reltol 1e-5 with a 5 ns ceiling gave 0.02997 % FS, 2.08203 us and 0.236008 us in 433
CPU seconds and 8587 time points. The fault is still not caught by residue_settling, whose bound is 0.05 % FS.

Current
~~~~~~~

The deck of commit 5edb61e ran at ngspice's default reltol of 1e-3 with a 10 ns ceiling and the default sparse
matrix solver. The reference run used reltol 1e-4 and a 1 ns ceiling. Each run gives ibias_ua 0.5, vrefn_ua −3.236
(counted zero, as it flows out), vcm_ua under 0.0003 and vds_margin_v 0.1048 V.

.. list-table:: Current bench at tt
   :header-rows: 1

   * - reltol
     - ceiling ns
     - KLU
     - wall s
     - CPU s
     - time points
     - vdd_ua
     - vrefp_ua
     - total_ua
     - startup_error_mv
     - pred_err_pct
   * - 1e-4
     - 1
     - no
     - 1377
     - 910
     - 15695
     - 15.3032
     - 3.2258
     - 19.0292
     - 0.694
     - 0.287
   * - 1e-3 (commit 5edb61e)
     - 10
     - no
     - 104
     - 104
     - 1881
     - 15.3184
     - 3.2261
     - 19.0448
     - 0.565
     - 0.278
   * - 1e-3
     - 10
     - yes
     - 75
     - 75
     - 1870
     - 15.3184
     - 3.2261
     - 19.0447
     - 0.565
     - 0.278
   * - 1e-3
     - 20
     - yes
     - 39
     - 39
     - 1157
     - 15.3189
     - 3.2261
     - 19.0452
     - 0.622
     - 0.279
   * - 1e-3 (chosen)
     - 50
     - yes
     - 32
     - 32
     - 739
     - 15.3352
     - 3.2260
     - 19.0614
     - 0.694
     - 0.281

KLU takes 28 % less time and moves no figure by more than 0.0001 uA. At reltol 1e-3 every ceiling keeps total_ua
within 0.032 uA of the reference, a third of its accuracy, so the bench runs at reltol 1e-3 with a 50 ns ceiling and
KLU. A reltol above ngspice's default was not tried.

Conversions
~~~~~~~~~~~

The reference, reltol 1e-6 with a 2 ns ceiling, would take hours over the 33 conversions, so the settings were
compared on the deck cut to its first five conversions. These are the lead conversion of code 8, then code 0,
code 8 after it, code 1 and code 8 after it. The cut keeps the kept conversions' history, since every input changes
in the gap before its own conversion. The lead conversion, the first after the operating point, is not in the
table. Every run decided each code.

.. list-table:: First five conversions at tt, residue errors in uV
   :header-rows: 1

   * - reltol
     - ceiling ns
     - wall s
     - CPU s
     - time points
     - lead
     - code 0
     - 8 after 0
     - code 1
     - 8 after 1
     - largest change
   * - 1e-6
     - 2
     - 972
     - 838
     - 17712
     - −3.8
     - 74.2
     - 31.4
     - 75.4
     - 21.3
     - reference
   * - 1e-5 (commit 5edb61e)
     - 20
     - 269
     - 268
     - 5457
     - −1.7
     - 73.7
     - 30.6
     - 75.2
     - 21.4
     - −0.7
   * - 1e-4
     - 20
     - 148
     - 148
     - 2789
     - −17.7
     - 74.9
     - 29.4
     - 77.3
     - 18.8
     - −2.6
   * - 1e-4
     - 50
     - 160
     - 159
     - 2420
     - −4.2
     - 74.5
     - 30.4
     - 77.2
     - 18.6
     - −2.8
   * - 1e-3
     - 20
     - 88
     - 85
     - 1561
     - −22.5
     - 59.4
     - 25.8
     - 74.2
     - 28.9
     - −14.8
   * - 1e-3 (chosen)
     - 50
     - 76
     - 75
     - 1166
     - −7.3
     - 58.2
     - 21.6
     - 70.9
     - 19.0
     - −16.0

Errors build up along a chain, so the whole run at the chosen settings was also compared with the whole run at the
settings of commit 5edb61e, whose cut run kept each residue after the lead within 1 uV of the reference.
``signoff sim signoff/mdac.toml conversions --schematic --corner tt`` took 1647 CPU seconds (30.2 minutes of wall
time on the loaded machine) for the deck of commit 5edb61e and 404 CPU seconds (6.7 minutes) for the deck of commit
3f254ca. Between the two, each of the 32 table entries moved by 65 uV at most (code 10 after code 8, from −58.8 to
−123.3 uV), and code 8 after each of codes 9 to 15 by −9 to −17 uV. worst_error_mv went from 0.0855 to 0.1267,
code_span_mv from 0.1628 to 0.2175 and reference_span_mv from 0.0697 to 0.0726. Every entry stays within a third of
its 0.2 mV, so the bench runs at reltol 1e-3, the largest the sizing accepts, with a 50 ns ceiling. The table's shape
at the scale of tens of microvolts, as doc/conversions.rst describes it, is not resolved at these settings.

.. list-table:: Other parts
   :header-rows: 1

   * - part
     - command
     - wall s
     - CPU s
   * - views, with the noise, offset, trnoise and conversions tables
     - ``make`` (views and the copy), commit 8d2121e with this issue's benches
     - 30.8
     - 35.4
   * - pytest, 845 tests
     - ``build/venv/bin/python -m pytest -q -x``, same tree, nothing else running
     - 385.8
     - not measured
   * - tests/test_verify.py, a variant sized and its current bench run at ff
     - ``build/venv/bin/python -m pytest -q tests/test_verify.py``, commit f5e8d10, machine shared with other runs
     - 349 to 455
     - about 240
   * - tests/test_stage_sizing.py, 24 tests
     - ``OPENBLAS_NUM_THREADS=1 build/venv/bin/python -m pytest -q tests/test_stage_sizing.py``, commit 36a9196,
       machine shared with other runs
     - 131.7
     - not measured
   * - pytest, 1024 tests
     - ``OPENBLAS_NUM_THREADS=1 build/venv/bin/python -m pytest -q``, commit 22db704 with the solver settings of
       3f254ca, beside ``make verify``'s eight ngspice processes
     - 812.1
     - not measured
   * - make mc, 2000 runs (400 a corner)
     - ``make -C build/mc -j N``, 2 to 8 processes shared with other work
     - about 7300 (03:52 to 05:56)
     - about 21600, from 10.8 s a run alone

The faults of the signoff group project that run are ota_pair_quarter_gain (``make views`` in a copy, then ota_gain at
five corners on the extraction), ota_pair_quarter_settling (``make views``, then the settling bench at the five corners
one after another, about five times 260 s, against 390 s a corner in CI at commit 9000a4a), ktc_factor_dropped
(``make views``, then the noise bench on the extracted OTA at the five corners one after another, about 6 minutes a
corner at commit 9000a4a and about 30 s since commit 2b0a046) and router_spacing_cut (``make views``, then drc). The
other four stop at their missing patch.

The noise bench on the extracted OTA is timed in doc/noise.rst (Settings), with its grid and start against tighter
runs.

The whole CI run at commit a888470 took 3426 s (57.1 minutes). Its parts were the venv 24 s, the gm/ID tables
283 s, the noise characterization 125 s, pytest 334 s, the views about 30 s, signoff's drawn checks and lock under
20 s, the spec group 580 s and the faults 2049 s. Since then ``make test`` runs pytest beside signoff, which leaves
most cores idle while it runs the quarter-pair fault's corners one after another, and the spec group gains the
offset and noise benches.

The whole CI run at commit 9000a4a, ``HOME=$(mktemp -d) bash .ci/run`` on a fresh clone beside the locked
specification, took 3636 s (60.6 minutes) on 8 cores and ended SIGNOFF OPEN with exit 0. pytest, 849 tests, took
611 s beside signoff. signoff's spec group took 1187 s, of which the noise bench on the extracted OTA was about 6
minutes, and its faults 1995 s, set by the quarter-pair settling fault's five corners one after another at about
6.5 minutes each. No 2-core machine was measured.

The whole CI run at commit c8ca0ed took 3367 s (56.1 minutes) on 8 cores and ended SIGNOFF OPEN with exit 0. The
machine also ran other simulations, and the CI run's processes were given precedence over them (their autogroup at
nice −20), so the figure is an upper one. pytest, 849 tests, took 572 s beside signoff, the spec group 854 s and the
faults 2065 s. That commit starts the operating points of the noise, ota_gain and loopgain benches with the OTA
outputs at vcm. An earlier run on the same machine without that start in ota_gain, under heavier load, lost
ota_gain at tt to its 5-minute limit: on mdac_ota's R/C extraction the deck took 66 s alone at tt with three gmin
steppings and 12 s with the start, and its dc gain moved by 0.0003 dB.

Two changes since commit 9000a4a shorten the run. The noise bench on the extracted OTA takes about 30 s a corner
(commit 2b0a046), which saves about 5 minutes of the spec group. At the settings of commit 3f254ca the settling bench takes
0.6 of its earlier time (265 against 433 CPU seconds at tt, and 260 against 433 under the quarter-pair patch), and
the current bench 0.3 (32 against 104). The faults group, still set by the quarter-pair settling fault, should fall
from 1995 s to about 1200 s, five corners at about 3.9 minutes instead of 6.5. In the spec group the two benches
free about 20 core-minutes, some 2 to 3 minutes on 8 cores. The whole run should so take about 40 minutes on
8 cores. On 2 cores, from CPU time, the spec group would take about 24 minutes (34 before commit 3f254ca), the
faults about 20 and the gm/ID tables about 9, some 53 minutes together. The noise characterization, pytest beside
signoff and the views were not measured on 2 cores.

The whole CI run at commit 3a40ee8, which holds both changes and every finger as an instance of its own, took
2355 s (39.3 minutes) on 8 cores with nothing else running, and ended SIGNOFF OPEN with exit 0. Its CPU time was
142 minutes of user time and 2.7 of system time. pytest, 1024 tests, took 757 s beside signoff, the spec group
696 s and the faults 1212 s. From its CPU time a 2-core machine needs at least 73 minutes, and the faults' one
settling corner after another sets a floor of its own. No 2-core machine was measured.
