Design review
=============

The design review reads the plan and the built parts for faults that the project's own checks would miss. This
page is the project's review table. Each finding keeps its ID and has one row, with the case that fails, its
severity, the fix, the test or run that covers it, and its status. A ``klamdacsizer:review:DRn`` row stays on
signoff/pending until its finding is covered in full.

The rows come from six sources. DR1 to DR13 are round 1, a reading of the whole plan. R2.1 to R2.5 are the five
cases of round 2, whose studies and figures follow the table. DR14 and DR15 are round 3, a reading of the plan
around the built OTA core. DR16 to DR22 are round 4, a reading of the layout, calibration and budget steps against
the built schematic stage. I6.1 to I6.7 are the items of the repair issue that followed the OTA core, I13.3 and
I13.5 two findings of the repair issue that followed the noise, offset and pipeline benches, and I21 the issue on
two predictions that make verify did not compare.

Severity and status
-------------------

.. list-table:: Severity
   :header-rows: 1
   :widths: 15 85

   * - severity
     - meaning
   * - high
     - a row, a prediction or a planted fault can pass or fail wrongly, or the design as planned misses a binding
       row
   * - medium
     - a wrong figure, or a trap for the next step
   * - low
     - readability

A row is covered when its test or run exists and passes, and its signoff/pending row is then removed. An open row
names the step of the order of work that will cover it.

.. list-table:: Steps named by open rows
   :header-rows: 1
   :widths: 15 85

   * - step
     - work
   * - step 2
     - sizing of the whole stage, with its prediction file
   * - step 3
     - netlists and benches of the stage: settling, loop gain by probe, noise, comparator offset, coherent FFT
   * - step 4
     - layout of the whole stage: array, guard ring, comparators
   * - step 5
     - calibration by method 2

Review table
------------

.. list-table:: Findings
   :header-rows: 1
   :widths: 6 14 26 7 22 17 8

   * - ID
     - finding
     - failing case
     - severity
     - fix (or the reason for none)
     - covering test or run
     - status
   * - DR1
     - small-signal benches run at an undefined bias
     - The SC CMFB control node has no DC path. ``.op`` gives "singular matrix", gmin and source stepping fail,
       and the transient operating point lands at 0.787 V. A 1 % branch imbalance (20 nA) into 67 MΩ moves the
       output common mode 1.3 V, and gain, noise and PSRR are read there.
     - high
     - mdac_ota brings its CMFB input out on ``cmfb``, and the ``.op`` benches drive it from a bench-side
       continuous common-mode loop. Every such bench prints the output common mode and the smallest VDS − VDSAT,
       and voids the run beyond 50 mV from VCM or out of saturation.
     - benches/ota_gain.sp drives ``cmfb`` from the bench-side loop and prints ``vocm_v``.
       klamdacsizer/post/ota_gain.py prints ``vds_margin_v`` over the signal-path devices and voids the run.
       tests/test_ota_gain_post.py: 60 mV off voids, 40 mV passes, a device just below and just above VDSAT.
     - open: the psrr bench is not built. The noise bench's post script voids a run more than 50 mV from VCM or
       out of saturation (tests/test_noise_bench.py).
   * - DR2
     - the stage's loop has no place for the probe
     - The φ2 loop lies inside the flat extracted mdac_stage, so no net can be broken, and the summing node has
       no DC path in φ2.
     - medium
     - The loopgain deck composes the φ2 loop from the extracted mdac_ota and mdac_array, with the probe between
       the OTA output and the feedback plates and a bench-side 1 TΩ for the summing node's DC.
     - benches/loopgain.sp composes the loop from mdac_ota and mdac_array, with the probe between the OTA output and
       the feedback plates, 1 TΩ from each summing node to VCM, the switches as their tt on-resistance and the
       bench-side common-mode loop. klamdacsizer/post/loopgain.py voids a run out of common mode or saturation
       (tests/test_loopgain.py). ``signoff sim --schematic`` at the five corners, commit c4e3be2:
       pred_loop/schematic 2.63 to 4.24 %.
     - covered on the schematic; pred_loop on the extraction waits for the layout of mdac_array
   * - DR3
     - CMFB start-up fits in no transient length
     - On the plan's figures a 1 V start error shrinks by 0.80 to 0.91 a period, so it takes 21 to 48 periods to
       reach 10 mV, and the current bench averaged 4 periods from t = 0. On the built cells a cold start (supplies
       ramped over 1 us, nothing held) brings the output common mode within 10 mV of VCM in 6 periods, the error
       shrinking by 0.33 to 0.36 a period.
     - high
     - Every transient starts the CMFB capacitors from their steady state (``.ic`` without ``uic``) and checks
       the output common mode within 10 mV of it at the first measured period. DR15 takes the steady state from
       ngspice ``.op``.
     - benches/current.sp and benches/settling.sp hold the SC loop's steady-state relation cmfb = Vocm − VCM + vb on
       the inner net ``cmfb`` until 5 ns, so the transient's own ``.op`` is the steady state and the capacitors
       start charged to it. Each post script voids a run whose output common mode at the first measured period is
       more than 10 mV from the ``.op`` value (tests/test_current.py, tests/test_settling.py: just past and just
       inside 10 mV). ``signoff sim --schematic`` at the five corners, commit c4e3be2: start-up error 0.36 to 0.88
       mV in the current bench and 0.26 to 0.64 mV in the settling bench. ``make -C studies/cold_start`` (study of
       commit ac20201, cells of commit 5edb61e, tt and ss): the common mode at the end of p2 starts 1029 mV (tt)
       and 1083 mV (ss) from VCM, each period's change is 0.331 to 0.338 of the one before, the Cc/(Cc + Cs) of the
       CMFB, and the error is within 10 mV from period 6 (8.53 mV at tt, 8.01 mV at ss). The benches keep the held
       start, which saves those periods in every transient.
     - covered
   * - DR4
     - the noise bench reads the sampled noise low, and the kT/C fault then passes
     - An on nfet_g5v0d10v5 reads 38 uV for 64 uV on 1 pF. input_noise reads 89 uV for a real 120 uV.
       pred_noise fails the clean design (−26 %) and passes under ktc_factor_dropped (−8 %).
     - high
     - The sampled (φ1) and amplify (φ2) parts are separate predicted figures. The φ1 part comes from a method
       that uses no on-nfet ``.noise`` and none of the package's kT/C code, shown first on the 1 pF hand case
       (64.4 uV). The dropped factor then shows as +41 % on the φ1 figure at any split.
     - benches/noise.sp holds every on switch as a resistor of its kit device's on-resistance, measured in the
       same deck, and takes the φ1 part from the charge that the top-plate switch integrates, referred to the
       input by an AC analysis (doc/noise.rst). The same deck runs the 1 pF hand case: 64.300 uV against 64.374
       uV at 10 points a decade, −0.115 %, and klamdacsizer/post/noise.py voids a run whose hand case is more than
       0.5 % off (tests/test_noise_bench.py). ``signoff sim --schematic`` at the five corners, commit 94ee8fd: φ1
       85.12 to 85.15 uV, φ2 66.94 to 67.24 uV, input_noise 108.31 to 108.48 uV, pred_noise 0.80 to 1.12 %. On a
       copy with tests/faults/ktc_factor_dropped.patch, pred_noise reads 41.86 to 41.91 % at every corner, all on
       the φ1 figure, and the whole CI run of commit 9000a4a caught the fault in signoff run.
     - covered
   * - DR5
     - one threshold benched, and a tap-fed 4-input latch fails at the outer thresholds
     - The taps run from 0.83 V to 2.47 V, and the reference pair is fully steered beyond about 0.2 V. 12 of 15
       comparators err by 0.29 V to 1.47 V against a redundancy of ±118 mV. At k = 1 an nfet pair at 0.83 V
       common mode leaves its tail 30 mV.
     - high
     - Switched-capacitor threshold subtraction, so that the latch sees one fixed common mode. The offset is
       measured at thresholds 1, 8 and 15 in each sample, with three signed rows (mean ± 3σ within ±30 mV) and
       three prediction rows. The ENOB model takes the offsets per threshold.
     - mdac_comparator subtracts its tap on its own capacitors. benches/offset.sp finds thresholds 1, 8 and 15 of
       three comparators by bisection in each sample, and the post script adds the loaded-ladder shift of
       mdac_stage (doc/offset.rst, tests/test_offset.py). klamdacsizer/behav takes an offset per threshold
       (tests/test_behav.py).
     - open: the cal bench, which feeds the measured offsets to the ENOB model, is not built
   * - DR6
     - the offset allocation counted one pair
     - A_VT is 8.2 mV·um per device in the kit. Four input devices at 2.75 um² give σ 9.9 mV and 3σ 29.7 mV
       before the latch, and predicted over measured is 1.41, which fails pred_offset. A 40-sample σ has 11.3 %
       standard error, so a perfect prediction falls outside 0.8 to 1.2 in 7.6 % of seed sets.
     - high
     - σ is predicted as the root-sum-square of every input-side device by its gm, the latch over the front
       end's gain, capacitor mismatch and charge injection. The comparator is sized for mean ± 3σ within ±21 mV.
       The project's own A_VT comes from at least 400 samples, and a pred_offset miss is listed with the
       ``make mc`` figure beside it.
     - klamdacsizer/sizing/comparator.py predicts σ at thresholds 1, 8 and 15 as the root-sum-square of the
       input pair by its gm, the latch pair over the front end's gain, the isolation switches, capacitor mismatch,
       injection and the ladder's own mismatch, with A_VT read from the kit's mismatch parameters (8.2 mV·um nfet,
       12 mV·um pfet). ``[comparator.CORNER]`` holds each term; the worst predicted ``|mean| + 3σ`` is
       16.2 mV (ff, thresholds 1 and 15) against the 21 mV that the sizing holds (tests/test_comparator.py).
       ``make mc``, 400 fixed-seed samples at each corner on the cells of commit 8d2121e: pooled σ 5.29 to 5.42 mV
       against 4.98 to 5.11 mV predicted at commit 2cc8afa (doc/offset.rst). The pred_offset rows on the
       schematic, 40 samples: 0.896 to 1.014 (``make verify`` at commit 2cc8afa, doc/predictions.rst).
     - covered
   * - DR7
     - method 2 measured with the wrong sign
     - H_i = S(+1) − S(−1) = −Vref, so code k adds −k·Vref, every code step is −2 Vref and h_xcheck reads
       200 %.
     - high
     - H_i is the output with unit i at −1 minus the output with it at +1, which is +2 C_i/(Cf1 + Cf2)·Vref. A
       hand case with unequal C_i requires a straight corrected transfer.
     - none yet
     - open: step 5
   * - DR8
     - signed prediction error
     - −9 % fails a lone maximum by being negative. Errors of +5, −60 and +2 % give +5 % and pass a 60 % miss.
     - high
     - pred_err_pct is the largest abs(measured − predicted) / abs(predicted), tested with each sign and with
       unequal errors in both orders.
     - klamdacsizer/predict.py ``error_pct``, with dB compared as V/V. tests/test_predict.py: an error of each
       sign, unequal errors in both orders, and a missing file, corner or figure fails.
     - covered, pending row removed
   * - DR9
     - pending wildcards hide regressions
     - With ``mdac:spec:*`` locked, ota_dc_gain falling from 70 to 63 dB gives SIGNOFF OPEN and exit status 0
       while any other row is unbuilt.
     - high
     - The locked list names each row, cell and fault. signoff/mdac.toml names all four cells from the start. A
       met row is removed, so that a regression fails CI.
     - signoff/mdac.toml names all four cells, and signoff/pending names each row, cell and fault. The met rows
       of mdac_ota (drc, lvs, pex, ota_dc_gain, pred_gain) are removed.
     - covered, pending row removed
   * - DR10
     - the normal-mode conversion is never judged
     - A late latch or a wrong ``dout`` sense puts the code one step off. The residue (1.5 Vref) clips the same
       way in the 2.2 us run and in the long run, and settling passes at about 0 %.
     - high
     - The settling bench voids a run whose code, or whose settled residue (more than 5 % of Vref from
       8.5 Vid − (k − 7.5) Vref), is not the expected one. It adds ``cal`` runs with a residue of ±Vref, at the
       inputs and codes of R2.4. The cal bench's transfer points include normal mode.
     - klamdacsizer/post/settling.py voids a run whose code or settled residue (5 % of Vref) is not the expected
       one, for each of the six chained conversions, two of them ``cal`` runs at ±Vref (tests/test_settling.py: a
       wrong code, a residue just past and just inside 5 % of Vref). ``signoff sim --schematic`` at the five
       corners, commit c4e3be2: residue_settling/schematic 0.0022 to 0.0030 % FS, no run void.
     - covered
   * - DR11
     - pred_settling compares an exponential figure
     - τ from 0.20 to 0.22 us moves the residue error from 0.0088 % to 0.019 % FS (+120 %). The 20 % window is
       30 uV on 2.15 V, below reltol 1e-3.
     - high
     - Settling predictions are compared through the settling time to 0.05 % FS and the fitted τ, in seconds,
       and error_pct_fs stays the binding figure. The settling deck runs at reltol 1e-5 with a step of 5 ns or
       less.
     - benches/settling.sp runs at reltol 3e-5 with a 20 ns step ceiling, its outputs read on a 5 ns grid. These
       are the loosest settings that hold the settling time and τ to 1 % against a run at reltol 1e-6 and 0.5 ns
       (0.16 % and 0.11 % at tt, doc/budget.rst), and DR16's step control from the rows' accuracy replaces the
       plan's fixed reltol 1e-5 and 5 ns. The deck prints the settling time to 0.05 % FS and τ fitted on the tail
       (least squares of ln|e| between 0.5 and 0.01 % FS). The post script compares those two, in seconds, with
       ``[settling.CORNER]``, and they set pred_err_pct. error_pct_fs stays the binding figure. The error at the
       end of φ2 is compared as well, in % FS, on a line of its own and on the predictions page (I13.3).
       ``signoff sim --schematic`` at the five corners, commit 3f254ca: pred_settling/schematic 2.08 to 5.49 %.
     - covered on the schematic
   * - DR12
     - the quarter-width pair barely moves gain or settling
     - W/4 keeps 79 % of gm (31.1 to 24.5 uS, tt, L = 1 um). The gain falls 2.1 dB and is caught only below
       68.1 dB clean. 1/τ falls 21 % and is caught only with τ above 0.198 us.
     - medium
     - The patch divides W after sizing, in the generators of the netlist and the layout, and the prediction
       file carries the faulted figures at each corner. An entry that is not caught stays on signoff/pending as a
       listed miss, and the design is not weakened.
     - tests/faults/ota_pair_quarter.patch, ``[ota_pair_quarter.CORNER]`` and ``[ota_pair_quarter_settling.CORNER]``
       of views/mdac.predict.toml. Both entries are listed misses. Gain: extracted 73.41 to 74.07 dB against the 66
       dB row, predicted 73.07 to 73.64 dB (the fault's copy in ``signoff run`` at commit 4f17b7f). Settling: 0.027
       to 0.039 % FS predicted under the fault (commit 65abbe1), and 0.022 to 0.040 % FS on the schematic with the fault's netlist (τ
       0.229 to 0.243 us against 0.227 to 0.238 us predicted; ``signoff sim --schematic`` on a copy with the patch,
       commit c4e3be2), against the 0.05 % FS row. At the settling bench's settings of commit 3f254ca the patched
       copy reads 0.0299 % FS at tt.
     - covered: both entries listed with their figures
   * - DR13
     - CI cannot fit its budget as written
     - About 730 stage conversions (main run and faults) at about 10 s, 200 comparator processes at about 10 s
       and about 60 stage starts at 22 s make about 180 core-minutes of ngspice alone. One corner of a
       62-conversion bench at 50 s a conversion passes signoff's 30-minute run limit.
     - medium
     - doc/budget.rst holds the table of bench, corners, samples, conversions and measured seconds, for the main
       run and each fault. The stage benches run one ngspice process a corner with the conversions chained, φ1
       is cut to 0.5 us for constant-input conversions, and each bench's ``minutes`` comes from measurement.
     - doc/budget.rst: wall and CPU seconds of ``make gmid``, ``make views``, pytest and each signoff check group
       (commit 9d676b6), and each stage bench at one corner with the faults that run (commit c4e3be2). The stage
       benches run one ngspice process a corner with the conversions chained and φ1 cut to 0.5 us.
     - open: on 8 cores the whole run took 60.6 minutes at commit 9000a4a, 56.1 minutes at commit c8ca0ed with
       the noise, ota_gain and loopgain benches started at vcm, and 39.3 minutes at commit 3a40ee8 with the stage
       benches' solver settings of commit 3f254ca. The 100-minute bar on 2 cores is not measured
   * - DR14
     - the amplify-phase noise breaks the 120 uV row
     - kT/C of 833 fF is 99.7 uV, or 101.2 uV with the 24.8 fF summing-node parasitic. The core's φ2 noise over
       the gain of 8.5 is 58 to 62 uV thermal, 69 to 73 uV from 100 kHz and 93 to 96 uV from 49 Hz (tt, with ss
       to fs within 1 uV), for totals of 117 to 140 uV. The input pair gives 40 uV thermal and 60 uV flicker, the
       sinks M9/M10 35 and 41 uV, the sources M3/M4 31 and 14 uV at a gm/ID of about 9.3.
     - high
     - The noise is budgeted as a whole: kT/C, OTA thermal and flicker from the record's lowest bin, and the
       switches. Cu is sized for its share (about 70 fF costs 5 to 8 % of τ). Sources and sinks run at low gm/ID
       and longer L within the swing margin, and the input pair and sinks are large enough for flicker. The noise
       bench and its trnoise sources carry the 1/f term.
     - klamdacsizer/sizing/noise.py splits noise.budget_uvrms: the kT/C share is noise.sampled_uvrms (85 uV, Cu = 72
       fF), the switches take 15 uV, and the OTA the rest, 83.4 uV. The OTA core was resized for its share
       (doc/ota.rst). ``[noise.CORNER]`` predicts each part, 107.7 to 108.0 uV in total. tests/test_noise.py: the
       split against a hand sum, and the OTA's prediction against an ngspice ``.noise`` of the core in the φ2 loop
       (66.02 uV measured, 66.03 uV predicted at tt). benches/noise.sp integrates the φ2 part from the record's
       lowest bin, 48.8 Hz: 66.83 to 67.29 uV against 66.22 to 66.66 uV predicted at the five corners (cells of
       commit a682370). benches/trnoise.sp sizes a white and 1/f trnoise source from the loop's own ``.noise`` and
       reads the static case 1.6 to 4.4 % under ``.noise`` (doc/noise.rst).
     - covered on the schematic
   * - DR15
     - the SC CMFB's reference and start state miss the 10 mV common-mode check
     - An SC CMFB holds Vocm − VCM = Vcmfb − Vb. The ``cmfb`` that gives 1.650 V by ``.op`` is 0.913 to
       1.044 V, and the gm/ID prediction is 9 to 12 mV higher (M9 at 2.06 uA, not 2.25 uA, and M3 at 3.79 uA at
       0.35 V VDS). Vb = V(ibias) puts the output common mode off by +19 mV (ff), +28 mV (sf) and −20 mV (fs).
       Switch injection into a 25 to 50 fF refresh capacitor adds 9 to 34 mV in a hand calculation.
     - high
     - Vb comes from a replica of the sinks, at their finger width and current. The start state comes from
       ngspice ``.op``, not from the gm/ID model. The start-up check compares the common mode with that steady
       state within 10 mV, and the 50 mV window around VCM stays the headroom void.
     - The SC CMFB of mdac_stage takes vb from a replica of the sinks (one finger of their width and length at their
       current density, mirrored from ibias); the benches start it from the ``.op`` (DR3). tests/test_cmfb.py runs
       an ngspice ``.op`` of the core and the replica at tt: cmfb − vb −4.507 mV against −4.54 mV predicted.
       ``signoff sim --schematic`` at the five corners, commit c4e3be2: output common mode at the ``.op`` −5.5 to
       −3.5 mV from VCM.
     - covered
   * - DR16
     - the cal bench and its fault break CI
     - Method 2 as pairs (30 conversions), the normal-mode table (33) and the additivity cases (about 10) make about
       73 stage conversions a corner. At 27 s each that is 172 core-minutes over five corners, and
       unit_cap_open_steps runs the same bench again corner after corner, about 172 minutes of wall time, past
       CI's 120 on any machine.
     - high
     - Method 2 as one chain of 16 conversions. The step heights are measured first, and a height that misses its
       prediction past the pred_cal bound ends the run. No bench starts more processes than free cores. Step control
       comes from the rows' accuracy, and one extracted conversion is timed before the top level's benches are
       fixed, with the whole count on 2 and 8 cores in doc/budget.rst.
     - Step control from the rows' accuracy: ``make -C studies/bench_settings`` runs the settling, current and
       conversions benches at tt against runs ten times tighter (commit 3f254ca, doc/budget.rst, Solver settings).
       The settling bench holds its settling time and τ within 0.16 % and 0.11 % at reltol 3e-5 and 20 ns, the
       current within 0.032 uA at reltol 1e-3 and 50 ns with KLU, and the conversions' entries within 16 uV of
       the tight run over five conversions at reltol 1e-3 and 50 ns.
     - open: the cal bench is not built, and the extracted conversion and the whole count on 2 cores wait for the
       drawn stage (step 4)
   * - DR17
     - the comparator's held gates pick up the strobe through unmatched wiring
     - After the isolation switches open, gp and gn hold the input on about 20 fF each, and 2.6 V of the lat edge
       couples through the wiring. 0.05 fF of coupling difference between gp and gn is 6.5 mV, of one sign in all 15
       comparators, and about 0.08 fF fails comparator_offset_k1 and _k15.
     - high
     - A pair class in the router draws ap/an, bp/bn, gp/gn, dp/dn and op/on as mirror images about the cell's
       axis, with lat and its copies on the axis. An own check on the comparator's extraction fails any switching
       net whose coupling to the two nets of a pair differs by more than 0.01 fF.
     - none yet
     - open: mdac_comparator is not drawn (step 4)
   * - DR18
     - a layout fault voids the stage benches instead of failing their row
     - Under a layout fault a deck can probe only nets labelled in the top cell. The stage decks hold xdut.cmfb and
       read xdut.vb, and the current post script reads devices under xdut.xota, so the run ends in "singular
       matrix" and is void. An opened top plate is also a node that only capacitors touch.
     - high
     - Every inner net that a stage deck or post script reads is labelled in the stage's top cell, and devices
       are found by those nets. The stage decks carry ``.options rshunt=1e12``, shown on a clean run, and the
       faulted copy's cal bench runs once at tt before the fault leaves signoff/pending.
     - none yet
     - open: mdac_stage is not drawn (step 4)
   * - DR19
     - the ENOB model reads other benches that signoff runs apart
     - A fault simulates its one row alone and signoff empties its folders, so under unit_cap_open_steps the cal
       bench finds no noise or offset figures. The offset bench gives thresholds 1, 8 and 15, not 15 offsets.
     - medium
     - The cal bench is self-contained. It takes the noise at the input_noise bound of 120 uV and every
       threshold's offset at ±30 mV, the worst of the patterns all high, all low and alternating.
     - none yet
     - open: the cal bench is not built (step 5)
   * - DR20
     - the centroid check believes the generator's labels
     - Every unit is the same cap_mim_m3_1, so LVS cannot tell which site is wired to which switch slice. Slices
       wired in the wrong order pass LVS and labels while G8 sits off the centroid, and array_units_swapped moves
       label and drawing together.
     - high
     - Each unit's group is derived from connectivity, by klayout.db's LayoutToNetlist from its met3 plate to the
       bottom-plate port it reaches, and a label that disagrees fails the check. A test swaps two units' wires, not
       the placement table.
     - none yet
     - open: mdac_array and its checks are not drawn (step 4)
   * - DR21
     - the sine histogram takes the stated amplitude and offset
     - A record 0.5 % below its stated amplitude reads DNL −1/+5.38 LSB and INL ±28.4 LSB with 36 false missing
       codes on an ideal quantizer. One missing code with the codes above it moved reads INL +2.61 LSB for
       +0.36 LSB.
     - medium
     - Amplitude and offset are fitted from the record by a least-squares fit of the transition levels of its
       cumulative histogram, and the INL is taken against the fitted line. A judged end code without hits is
       refused.
     - tests/test_behav.py: an ideal quantizer whose sine is 0.5 % below or above the stated −0.5 dBFS, at
       offsets 0, +3.3 and −7.7 LSB, reads no missing codes, DNL below 0.03 LSB and INL below 0.015 LSB. Code
       3000 missing with every code above it one LSB lower reads that code missing, an INL step of −1 LSB and
       INL +0.44/−0.56 LSB, within 0.015 LSB of the quantizer's own transitions. Unequal planted codes in both
       orders. A stray end code, a square wave and a short record fail (doc/pipeline.rst).
     - covered
   * - DR22
     - the normal-mode table misses errors between codes and residues
     - err(k) and memory(p) are measured at mid-code and added. A carried fraction 5e-4 of the previous residue
       costs about 0.09 bit and a 2 mV error that depends on both codes about 0.26 bit, while the model reads the
       ideal. A correction table rounded to whole output LSB costs 0.3 to 0.65 bit. doc/pipeline.rst gave a
       4096-sample record as 0.04 bit low from one phase.
     - high
     - Conversions of extreme code pairs and of inputs a quarter code from the middle are compared with the
       model's sum, and the difference is carried as a bound. The correction table keeps fraction bits of the
       output LSB (``Stage.fraction_bits``). The 4096-sample figure is a statistic over 200 phases.
     - ``python -m klamdacsizer.behav fraction-bits``, commit 8f2af34, 20 unit draws at 0.1 % with 120 uV rms: 0
       fraction bits cost 0.169 to 0.423 bit (0.297 mean), 3 bits at most 0.010 bit, and without noise 0 bits
       cost 0.304 to 0.615 bit. ``python -m klamdacsizer.behav phases``, commit 8f2af34: at −0.5 dBFS 200 phases
       read 12.919 bit, 0.002 bit above 13 − 0.5/6.02, with a standard deviation of 0.009 bit. tests/test_behav.py
       holds both.
     - open: the comparison of extreme code pairs and quarter-code inputs with the model's sum waits for the cal
       bench (step 5)
   * - R2.1
     - DAC code latched before the comparators decide
     - The plan latched the comparator outputs into the DAC at the end of φ1, before the decision slot, so the
       DAC takes the previous conversion's code, and a constant-input bench hides it. +1.0 V with the stale
       code 3 leaves a residue of 17.5 V instead of −0.5 V. A sine of 4096 conversions at −0.1 dBFS gives
       3.51 bit instead of 13.02 bit (case 1).
     - high
     - The DAC control latches the comparator outputs at the end of the decision slot, after the last
       comparator has decided and before p2 rises. The settling bench changes the input by several codes between
       conversions and checks the code and residue of the first conversion after each change.
     - mdac_comparator holds its decision in a set-reset latch from the strobe until the next one, and lat falls
       30 ns before p2 rises (klamdacsizer/sizing/timing.py). The settling bench moves the input by nine codes
       between conversions and voids a run whose code or residue is not the expected one (DR10).
     - covered
   * - R2.2
     - the calibrated ENOB takes the stage's errors from the H_i that correct them
     - A DAC control line with 0.5 fF to a summing node, toggling after p1e, gives 11.51 bit on the stage and
       13.02 bit in the plan's model, which passes a stage that fails the 12.0 bit row (case 2).
     - high
     - The stage's normal-mode errors come from normal-mode conversions of the extracted stage, each code after
       a reference code k0 and k0 after each code. The H_i build only the correction table.
     - none yet
     - open: steps 3 and 5 (cal bench, ENOB model)
   * - R2.3
     - settling measured from an output that already holds the answer
     - With no output reset in φ1 and no history stated, a constant-input run starts φ2 close to its answer. A
       one-pole OTA with τ = 0.48 us reads 0.0023 % FS from the same residue and 0.45 % FS from the opposite
       extreme, against the 0.05 % FS row (case 3).
     - high
     - Each measured conversion follows one that ended at the opposite extreme residue, with the load
       connected. The long-φ2 run and the settling prediction start from the same previous residue.
     - Each measured conversion of benches/settling.sp follows one that ended at the opposite extreme residue,
       with the load on throughout, and klamdacsizer/sizing/settling.py predicts from the same history, including
       the output's slewing in the decision slot, where the summing nodes float.
     - covered
   * - R2.4
     - the redundancy-range settling case never reaches ±Vref
     - An input on threshold 1 or 15 with the code one step off leaves a residue of ±0.5 Vref or ±1.5 Vref,
       never ±Vref. A residue of ±Vref needs an offset of Vref/17 = 118 mV (case 4).
     - high
     - The cal runs use Vid = +7.5 Vref/8.5 with force code 14 and Vid = −7.5 Vref/8.5 with force code 1. A run
       is void unless its settled residue lies within 5 % of Vref of +Vref and −Vref.
     - benches/settling.sp holds the two cal runs (Vid = ±7.5 Vref/8.5, force codes 14 and 1), and the post
       script voids a run whose settled residue is more than 5 % of Vref from ±Vref.
     - covered
   * - R2.5
     - the offset rows leave out the loaded threshold ladder
     - The capacitors that switch onto taps 3 to 31 pull each tap towards VCM. With a 1 uA ladder and each
       capacitor's other plate held at VCM, threshold 15 shifts by −92.1 mV 100 ns into the slot, against the
       ±30 mV of the offset rows. With that plate floating on 10 fF the shift is −0.29 mV (case 5).
     - high
     - At each corner, thresholds 1, 8 and 15 are searched once in mdac_stage with the real slot timing and the
       loaded ladder. That shift is added to every mismatch sample's offset and is used in the ENOB model. The
       comparators latch late enough in the slot for the ladder to recover, and before the DAC latch.
     - The latch-side plates float in the decision slot, and the ladder's 3 uA is chosen so that the taps have
       settled from the capacitors' load when lat rises, 100 ns into the slot (klamdacsizer/sizing/ladder.py, 0.3 to
       0.6 mV predicted). ``make -C studies/stage_thresholds`` finds the stage's thresholds by bisection: before the
       comparators' input gates were isolated at the strobe, thresholds 1, 3, 13 and 15 moved by 150 to 250 mV, and
       after it they lie within 0.9 mV at the five corners (commit 4f17b7f).
     - open: the offset bench adds the stage's shift to every sample (step 3)
   * - I6.1
     - set-up on a fresh machine
     - On a fresh clone with an empty HOME, the README's ``make test`` stops at once with "No module named
       pytest". ``make`` passes only because the machine's system python3 carries numpy, jinja2 and klayout.
     - medium
     - The Makefile makes build/venv from pyproject.toml on first use (its dependencies and the test extra; the
       project itself is not installed, so signoff's fault copies import their own patched sources) and puts it
       first on PATH for every recipe, post script and signoff bench. ``make`` runs the main job and ``make test``
       the tests. .ci/run installs make, patch and python3-venv where they are missing and calls ``make test``.
     - A fresh clone with an empty HOME under ``env -i`` with only PATH and PDK_ROOT runs ``make`` and then
       ``make test``, with the wall time of each in doc/budget.rst. .ci/run on a fresh clone.
     - covered
   * - I6.2
     - bench conditions from the sizing
     - The benches hold ``cload=635.8f`` as a fixed number. With ``noise.budget_uvrms = 90`` and
       ``sampled_uvrms = 75`` the sizing's load is 740.9 fF, and pred_gain misses at 18.4 to 22.9 %. The guarding
       test's ``pytest.approx`` has an absolute tolerance of 1e-12, which accepts any load within 1 pF.
     - high
     - klamdacsizer/benches renders benches/ota_gain.sp and benches/ota_openloop.sp from the prediction file's
       ``[ota_gain.conditions]`` and the kit's library line. The committed decks are compared by ``[[rebuilt]]``.
       predict.py reads each bench's conditions, compared figures and units from ``[BENCH.conditions]``,
       ``[BENCH.compared]`` and ``[BENCH.CORNER]``. The post script checks the deck that ran against the
       conditions, relative tolerance 1e-6 and no absolute one.
     - tests/test_ota_gain_bench.py: ``test_load_just_past_the_tolerance_fails`` (both directions, and just
       inside), ``test_load_of_another_sizing_fails`` (635.8 fF against 740.9 fF),
       ``test_missing_or_garbled_parameter_fails``. tests/test_ota_gain_post.py:
       ``test_deck_run_with_another_load_fails``. ``signoff run``: rebuilt passes for ``benches/*.sp``.
     - covered
   * - I6.3
     - every field of the specification used or refused
     - ``current_budget_ua = 5`` gives an OTA of 10.5 uA, and ``= 12`` with ``settling_error_pct_fs = 0.01`` gives
       13.5 uA. ``temp_c = 125`` is accepted although the tables are swept at 27 °C. The noise budget is checked
       only against the sampled share. ``unit_sigma_pct``, ``backend_bits`` and ``rate_sps`` drive nothing.
       ``ota_gain_min_db = 87`` stops with a message that names neither the field, the gain needed, the best gain
       reached nor the limiting device. 80 dB passes with the phase margin at 64°, and with 0.01 %FS at 51°, with no
       floor.
     - high
     - The sizing predicts the current that VDD and IBIAS deliver at every corner, each mirror at its own VDS, and
       stops naming ``supply.current_budget_ua`` with the total and each part's share. It stops naming
       ``supply.temp_c`` when a table was swept at another temperature. ``backend_bits`` with the noise budget
       and Vref gives the predicted ENOB limit ``[stage] enob_limit_bits``. The gain error names
       ``accuracy.ota_gain_min_db`` and ``gain_margin_db``, the gain needed, the best worst-corner gain and the
       device whose gds limits it. ``Choices.pm_loop_min_deg`` (76°) floors the amplify-phase loop's phase
       margin. ``rate_sps`` is used only by the check that the phases fill its period.
       ``capacitor.unit_sigma_pct``, ``timing.phi1_us``, ``decision_us`` and ``gap_us`` drive nothing yet and the
       OTA's own noise is not yet budgeted, all for the stage sizing.
     - tests/test_sizing.py: ``test_budget_below_the_ota_alone``, ``test_budget_below_the_faster_ota``,
       ``test_budget_just_above_the_total_passes_and_just_below_fails``,
       ``test_tables_at_another_temperature_are_refused``, ``test_gain_out_of_reach_names_fields_gain_and_device``,
       ``test_gain_floor_just_below_the_best_passes_and_just_above_fails``,
       ``test_pm_floor_just_below_the_design_passes``, ``test_pm_floor_just_above_the_best_fails``,
       ``test_enob_limit_by_hand``. tests/test_spec_fields.py moves every field and lists the four fields without
       effect. The floor never binds in the cases above: the predictions of ``klamdacsizer views`` at commit
       8667b39 with ``ota_gain_min_db = 80`` and ``settling_error_pct_fs = 0.01`` give the φ2 loop 86.5 to
       86.6° at the five corners, where the unity-feedback bench shows 61.1 to 62.3°.
     - covered. Since the stage sizing (commit cfbf3f5) every field moves the prediction file or is refused by
       name: unit_sigma_pct sets the predicted spread of the step heights, phi1_us, decision_us and gap_us the clock
       edges and the switches' time, and the OTA's noise is held to its share. supply.vdd_v above the tables' 3.3 V
       sweep and ota_gain_min_db out of reach at the output extremes are refused by name.
   * - I6.4
     - a specification's views are its own
     - ``SPEC=variant.toml make views`` wrote into the default build/. A later ``signoff sim`` paired the
       variant's layout with the committed default netlist, and measured 11.1 uA where the default schematic
       gives 10.16 uA.
     - high
     - ``klamdacsizer views`` writes the embedded specification's views under build/ and any other's under
       build/specs/PATH/, and refuses a specification outside the project. Every view names its specification
       (netlist header, deck title line, sizing record, prediction file, GDS library name), and the prediction file
       holds its values in ``[spec]``.
     - tests/test_views.py: ``test_two_specifications_keep_their_own_views``,
       ``test_two_files_of_one_name_get_folders_of_their_own``,
       ``test_specification_outside_the_project_writes_nothing``.
     - covered
   * - I6.5
     - R/C extraction
     - signoff/mdac.toml left ``parasitics`` at "c". A random open and short draw on the OTA layout (20 faults,
       fixed seed) showed that a deleted contact leaves the simulated netlist identical.
     - high
     - ``parasitics = "rc"`` for every cell in ``[library]`` of signoff/mdac.toml. The post script reads a
       resistive extraction's ``NET__*`` pieces as their net. No cell has needed "c" so far.
     - ``signoff run signoff/mdac.toml`` at commit ae05d11: mdac_ota passes drc, lvs and pex, ota_dc_gain
       77.98 to 78.41 dB and pred_gain 6.2 to 7.9 % at five corners (doc/ota.rst).
       ``make -C studies/rc_contact`` takes one contact of a row out of the layout (seed 1): 0 lines of the "c"
       extraction change and 3 of the "rc" extraction. Seeds 2 to 5 change 0 to 2 lines of "c" and 4 to 2048 of
       "rc". tests/test_ota_gain_post.py: ``test_pieces_of_a_resistive_extraction_count_as_their_net``.
     - covered
   * - I6.6
     - one documents folder, one kit module, the style
     - docs/ and doc/ both held review findings. Kit facts were scattered: model names, corners, the library
       path, a ``W_MIN`` that repeats a rule, and stack rules in layout/ota.py. Sizing devices were positional
       tuples, and ``w_nm`` meant two things. Files carried ruled lines and summarizing headers.
     - medium
     - All documents are in doc/, in reStructuredText. klamdacsizer/kit.py holds the model names, corners,
       temperature, the model library line and the narrowest finger (read from the rule table); the stack gaps
       moved into layout/tech.py. Sizing devices are ``DeviceSize`` records, the guesses and bounds of the search
       are one ``Search`` table, and the sizing's finger widths are ``w_nfet_finger`` and ``w_pfet_finger``.
       Ruled lines and summarizing headers were removed.
     - No test: a change of structure, read in the diff.
     - covered
   * - I6.7
     - gm/ID tables at the finger widths used
     - The tables are swept at a 2 um finger. A 0.5 um finger shifts about 40 % more at the corners than the
       table says.
     - medium
     - The tables are swept at 13 finger widths from 0.42 to 4 um, on both sides of the kit's bin edges at 0.75, 1
       and 3 um. Between grid points the positive values (id, gm, gds, cgg) are interpolated in their logarithm
       across VSB, VDS and 1/w, the others linearly. A linear blend across VSB read the input pair's current
       19 % high.
     - tests/test_gmid.py: ``test_interpolated_width_matches_a_single_op`` (fs, nfet 0.82 um and pfet 0.5 um
       within 2 % on id and gm, where the 2 um table misses by 27 % and 67 %),
       ``test_current_between_two_vsb_points_matches_a_single_op`` (tt, the pair's bias: −2.3 % where a linear
       blend reads +18.8 %). ``signoff run`` at commit ae05d11: pred_gain 7.9 % worst against 9.7 % (C extraction,
       commit 9d676b6) and 10.9 % (R/C, 2 um tables), the current within 1.8 % against 3 to 5 %.
     - covered
   * - I13.3
     - the settling prediction starts the amplify phase at the saturation edge
     - The prediction's error at the end of φ2 was 1.5 times under the measured one at tt (0.0017 against 0.0026 %
       FS), because between amplify phases the OTA runs open loop and the output starts p2 near −2.8 V where the
       prediction clamped it at −2.58 V.
     - medium
     - The sizing follows the output through the three edges before p2 (the p2 switches' charge on the floating
       plates, the refresh capacitors and the plates' kick at p1, the sampling switches' charge in the decision
       slot), each output within what its source and sink carry. The error at the end of φ2 is compared on its
       own line and on the predictions page, while pred_err_pct stays on the settling time and τ (DR11).
     - studies/settling_start and tests/test_settling.py. ``signoff sim signoff/mdac.toml settling --schematic``
       at the five corners, commit c5bbdf2: the error at the end of φ2 1.6 to 12.0 % off the prediction at tt,
       ff, sf and fs and 20.7 % at ss (doc/stage.rst). ``make verify`` at commit a04a40c, with the bench's solver
       settings of DR16 and the fingers of I13.5: 2.1 to 19.7 %, the largest at ss (doc/predictions.rst).
     - covered, within 0.3 % of the bound at ss
   * - I13.5
     - mismatch of multi-finger devices
     - The kit's delvto mismatch term divides by sqrt(mult), which ngspice's m does not set, so a device written
       m = N drew one finger's sigma. The pair (m = 8) read 2.83 times its laid-out sigma, the sources (m = 21)
       4.58 times and the replica mirror (m = 13) 3.6 times.
     - medium
     - Every finger of every cell is an instance of its own (NAME_1 to NAME_N, m = 1), as in the layout. The
       open-loop deck sums its devices over their fingers.
     - tests/test_netlist.py: 200 pairs of 8 fingers of 2.2 by 2 um at tt_mm and seed 1 read sigma(ΔVGS)
       1.752 mV against the kit's 1.955 mV, within the 0.838 to 1.168 of it that 200 samples allow at 99.9 %. The
       same pair written m = 8 reads 5.141 mV and fails. ``signoff run signoff/mdac.toml --only drawn`` passes LVS
       of mdac_ota (commit e69fe14).
     - covered
   * - I21
     - two predictions never compared
     - CMFB common mode and comparator worst offset missed ngspice by over 20 %.
     - low
     - The sizing models the edge charge and the kick, and make verify compares both.
     - make verify at commit 2cc8afa, doc/predictions.rst
     - covered

Rounds 1 and 3
--------------

In round 1 three reviewers read the whole plan, each hunting one kind of failure: ordinary operation, limits and
mode changes, and budgets. They ran short ngspice decks on the kit's models (device currents at ss and tt, a
capacitor-only gate node, one 600-device transient for timing) and Python checks of the arithmetic and of the
calibration table error. Round 1 also corrected three figures of the plan's arithmetic. The ENOB row can be met down
to Vref = 1.04 V. A full-scale sine on an ideal 13-bit quantizer gives 13.00 bit, and 12.98 bit at −0.1 dBFS. In a
behavioural estimate, rounding the step heights to one back-end LSB costs 0.24 bit and single reads cost 0.49 bit.

In round 3 one reviewer read the plan with the built OTA core, cells/mdac_ota.spice and its predictions. The
ngspice checks on the kit's models were the core in a φ2 flip-around loop with the real feedback network,
``.noise`` and ``.op`` at five corners, a two-conversion settling transient at tt with ideal switches, and a sweep
of a transmission gate's on-resistance. No SC CMFB, comparator or ladder was built. The figures that held are in
the table below.

.. list-table:: Round 3, figures that held
   :header-rows: 1
   :widths: 60 40

   * - figure
     - value
   * - settling at tt from a −Vref residue to +Vref (codes 1 then 14), error at the end of the 2.2 us φ2
     - 0.0017 % FS, τ 0.176 us, slew 5.3 V/us
   * - on-resistance of a transmission gate of 1/0.5 um per device, 0.65 V to 2.65 V, tt and ss
     - 2.9 to 16.4 kΩ
   * - output swing left beyond the ±Vref residue
     - 0.14 to 0.17 V
   * - stage current with a 2 uA ladder, a replica and the dynamic load
     - at or under 16 uA

A prediction of τ must be the expected figure, not the target. The target of 0.255 us against the 0.176 us measured
is a 31 % miss.

Round 2: five cases against the plan
------------------------------------

The five cases came from reading the plan and the specification.
Each was checked with the shortest study that shows it.
Cases 1, 2 and 4 are arithmetic in ``studies/review2/cases.py``.
Cases 3 and 5 are ngspice transients of ideal elements: ``studies/review2/case3_settling_history.sp``
and ``studies/review2/case5_ladder_load.sp``.
No cell and no kit model is in any study; no corner applies.
All five cases hold for the plan.
The parts they bear on are not built yet; each case names the rule the part must keep.

One command makes every figure below, as ``name = value`` lines::

    make -C studies/review2

Case 1: DAC code latched before the comparators decide
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture, section 1, latches the comparator outputs into the DAC at the end of φ1.
The same section has the comparators decide in the 0.3 us slot after φ1.
A comparator that holds its output until its next decision hands the DAC the previous conversion's code.
The benches of the architecture, section 5, hold the input constant, and then the stale code equals the fresh one.

.. list-table:: ``make -C studies/review2 arithmetic``, Vref = 2 V
   :header-rows: 1

   * - figure
     - value
   * - code of −1.0 V, then of +1.0 V
     - 3, then 12
   * - residue of +1.0 V with code 12 (``case1_residue_fresh_v``)
     - −0.5 V
   * - residue of +1.0 V with code 3 (``case1_residue_stale_v``)
     - 17.5 V
   * - residue difference, constant input, from the second conversion on
     - 0 V
   * - sine, 4096 conversions, 67 cycles, −0.1 dBFS: conversions outside ±Vref
     - 11.9 %
   * - same sine: ENOB with the fresh code, with the stale code
     - 13.02 bit, 3.51 bit

Rule for mdac_stage: the DAC control latches the comparator outputs at the end of the decision slot,
after the last comparator has decided and before p2 rises.
Rule for the settling bench: the input changes by several codes between conversions,
and the code and the residue of the first conversion after each change are checked.

Case 2: calibrated ENOB takes the stage's errors from the H_i that correct them
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture, section 7, builds the ENOB model's per-code offsets from the method-2 steps.
The correction table comes from the same steps, so the model's offsets cancel by construction.
An error present only in normal mode never reaches the model.
Example: one DAC control line with 0.5 fF to a summing node toggles after p1e.
In calibration the force bits are static through a conversion, so the H_i do not carry that charge.
The study couples the line of unit 8 only: it toggles whenever the code crosses 8.

.. list-table:: ``make -C studies/review2 arithmetic``
   :header-rows: 1

   * - figure
     - value
   * - charge, 0.5 fF × 3.3 V
     - 1.65 fC
   * - residue error over Cf = 98 fF
     - 16.8 mV, 4.31 back-end LSB

.. list-table:: ENOB, 4096 conversions, −0.1 dBFS, table from ideal H_i = Vref
   :header-rows: 1

   * - stage or model
     - 67 cycles
     - 2039 cycles
   * - ideal stage
     - 13.02 bit
     - 13.02 bit
   * - the plan's model: offsets from the method-2 steps
     - 13.02 bit
     - 13.02 bit
   * - the stage with the coupled line
     - 11.51 bit
     - 10.29 bit
   * - per-code offsets, each code converted once after code k − 1
     - 10.50 bit
     - 10.50 bit
   * - each code after code 0 and code 0 after each code (31 conversions)
     - 11.51 bit
     - 10.29 bit

The plan's model reads 13.02 bit where the stage gives 11.51 bit: it passes a stage that fails the 12.0 bit row.
A per-code table misses too: the error depends on the previous code as well.
Rule for the cal bench and the ENOB model: the stage's normal-mode errors come from normal-mode conversions of
the extracted stage, never from the H_i; the H_i build only the correction table.
Each code is converted after one reference code k0, and k0 after each other code;
the model applies e(k, k_prev) = e(k, k0) + e(k0, k_prev) − e(k0, k0).
That form is exact for charge coupled from the control lines, which adds up line by line.

Case 3: settling measured from an output that already holds the answer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture, section 1, has no output reset in φ1, and section 5 states no history for the settling runs.
The output then holds the last residue through φ1 and the decision slot.
A constant-input run starts φ2 close to its answer and reads a small error for a slow OTA.

Study: the differential flip-around loop with ideal switches; Cs = 15 × 49 fF and Cf = 2 × 49 fF a side,
60 fF at each summing node, 0.71 pF load a side; a one-pole OTA: ideal VCCS, A0 = 2000, output resistance A0/gm.
Conversion 1 sets the history; conversion 2 is measured at the end of its 2.2 us φ2 against a 50 us φ2 run.

.. list-table:: ``make -C studies/review2 case3``, error at the end of φ2 in % FS (FS = 4 V; limit 0.05)
   :header-rows: 1

   * - history of the measured conversion
     - gm 30 uS, τ 0.241 us
     - gm 15 uS, τ 0.482 us
   * - output reset in φ1, residue +1 V
     - 0.0024
     - 0.226
   * - previous residue the same, +1 V
     - 0.00007
     - 0.0023
   * - previous residue −1 V, residue +1 V
     - 0.0047
     - 0.450
   * - output reset in φ1, residue +2 V
     - 0.0049
     - 0.470
   * - previous residue the same, +2 V
     - 0.00035
     - 0.024
   * - previous residue −2 V, residue +2 V
     - 0.0095
     - 0.918

The output keeps 94.5 % of its residue (gm 30 uS) from the end of one φ2 to the start of the next.
With the same residue before it, the 0.48 us OTA reads 0.0023 % FS and passes.
From the opposite extreme the same OTA reads 0.45 % FS and fails by 9 times.
The ideal VCCS does not slew; a real OTA adds slewing to the large steps.
Rule for the settling bench: each measured conversion follows one that ended at the opposite extreme residue,
with the load connected (−1 V before +1 V and +1 V before −1 V; in the redundancy runs −Vref before +Vref and back).
The long-φ2 run and the settling prediction start from the same previous residue.

Case 4: the redundancy-range settling case never reaches ±Vref
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture, section 5, puts the input on thresholds 1 and 15 with the code one step off.
On threshold 15 the input is 7 Vref/8.5 and the residue is (14.5 − k) Vref.

.. list-table:: ``make -C studies/review2 arithmetic``, residue in Vref
   :header-rows: 1

   * - input
     - code
     - residue
   * - threshold 15, 1.647 V
     - 13, 14, 15
     - +1.5, +0.5, −0.5
   * - threshold 1, −1.647 V
     - 0, 1, 2
     - +0.5, −0.5, −1.5
   * - +7.5 Vref/8.5 = +1.765 V (right code 15)
     - 14
     - +1.0
   * - −7.5 Vref/8.5 = −1.765 V (right code 0)
     - 1
     - −1.0
   * - threshold 15 + 30 mV offset
     - 14
     - +0.63

A code one step off on a threshold gives ±1.5 Vref, which clips and voids the run; the valid codes give ±0.5 Vref.
The residue reaches ±Vref only with an offset of Vref/17 = 118 mV; the ±30 mV offset rows reach 0.63 Vref.
Rule for the settling bench: the cal runs use Vid = +7.5 Vref/8.5 with force code 14 and Vid = −7.5 Vref/8.5
with force code 1; a run is void unless its settled residue lies within 5 % of Vref of +Vref and −Vref.

Case 5: the offset rows leave out the loaded threshold ladder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The architecture, section 5, runs the offset bench on mdac_comparator alone, with the taps as ideal sources.
In the stage, 30 capacitors sampled on vinp or vinn meet taps 3..31 at the start of the decision slot.
Each odd tap takes one capacitor from each input side, so each tap is pulled towards VCM at any input.

Study: 34 equal resistors between 0.65 V and 2.65 V; at each odd tap 3..31 one 30 fF capacitor from vinp and one
from vinn, ideal switches. Load "30 fF": the capacitor's other plate held at VCM. Load "30 fF on 10 fF":
its other plate floating on 10 fF, as behind a comparator input.

.. list-table:: ``make -C studies/review2 case5``, shift of threshold 15 (tap 31 − tap 3) in mV; the offset rows allow ±30 mV
   :header-rows: 1

   * - ladder
     - load of each capacitor
     - 100 ns into the slot
     - 200 ns
     - 300 ns
   * - 1 uA, 2 MΩ
     - 30 fF
     - −92.1
     - −13.4
     - −1.9
   * - 2 uA, 1 MΩ
     - 30 fF
     - −13.5
     - −0.29
     - −0.006
   * - 1 uA, 2 MΩ
     - 30 fF on 10 fF
     - −0.29
     - 0.000
     - 0.000
   * - 2 uA, 1 MΩ
     - 30 fF on 10 fF
     - 0.000
     - 0.000
     - 0.000

The slowest mode left in the ladder decays with τ = 52 ns at 1 uA and 26 ns at 2 uA (``case5_r1g_tau_ns``, ``case5_r2g_tau_ns``).
Threshold 1 shifts by the same amount with the opposite sign; threshold 8 uses tap 17 on both sides and does not move.
The input on threshold 15 and a zero input give the same shifts (1 uA, 30 fF: −92.1 mV at 100 ns).
The shift depends on the latch instant in the slot, the ladder current and the charge each capacitor draws.
Rule for the offset rows: at each corner, thresholds 1, 8 and 15 are searched once in mdac_stage with the real
slot timing and the loaded ladder; that shift is added to every mismatch sample's offset, and the ENOB model uses it.
Rule for the stage timing: the comparators latch late enough in the slot for the ladder to recover,
and before the DAC latch at the end of the slot (case 1).

What the studies leave out
~~~~~~~~~~~~~~~~~~~~~~~~~~

- No slewing, no output swing limit: the OTA is one ideal pole.
- Switches are ideal, 100 Ω on; no charge injection of their own.
- The ladder resistors have no capacitance of their own.
- No comparator front end: the 10 fF floating node stands for one.
