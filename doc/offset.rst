Comparator offset bench
=======================

The offset bench measures the input offset of the sub-ADC comparator, mdac_comparator, at thresholds 1, 8 and 15.
It holds three comparators on ideal ladder taps, one a threshold, and finds the threshold of each by bisection of
its input. A run is one mismatch sample. The post script adds the threshold shift that the loaded ladder of
mdac_stage gives at the run's corner, and divides each offset by the predicted sigma. signoff runs 40 fixed-seed
samples at each of the five corners in CI, and ``make mc`` runs 400 a corner outside CI.

Bench
-----

benches/offset.sp is rendered from klamdacsizer/benches/templates/offset.sp.j2 with the ``[offset]`` table of
views/mdac.predict.toml. Comparator k takes ladder taps 2k + 1 and 33 − 2k from ideal sources, so its threshold is
(k − 8) Vref / 8.5. The clocks keep the stage's edges from the fall of p1e to the fall of lat.

.. list-table:: Conditions of the offset bench, ``[offset.conditions]``
   :header-rows: 1
   :widths: 25 20 55

   * - condition
     - value
     - use
   * - vdd, vcm
     - 3.3 V, 1.65 V
     - supply, and the common mode of the inputs and of the latch-side plates
   * - vrefp, vrefn
     - 2.65 V, 0.65 V
     - references of the ideal taps
   * - start
     - 20 ns
     - p1e falls; p1 and p1e are high from the operating point until then
   * - p1e_lead
     - 10 ns
     - p1 falls this long after p1e
   * - lat_delay, lat_end
     - 100 ns, 270 ns
     - lat rises and falls this long after p1 falls
   * - edge
     - 1 ns
     - every clock edge
   * - step
     - 10 ns
     - step of each transient
   * - window
     - 64 mV
     - half-width of the bisection window about each threshold

Each of the 12 bisection steps sets the three inputs to the middles of their windows and runs one transient. The
code is read 5 ns after lat has fallen, so the set-reset latch has held it. Each window then halves towards the side
on which its comparator decided, and after 12 steps each offset is known to ±16 uV. The deck prints ``raw_k1_mv``,
``raw_k8_mv`` and ``raw_k15_mv``, the middles of the last windows, and ``bisection_steps``. The run uses reltol
1e-5.

A sample's mismatch is drawn once, when ngspice reads the netlist, and holds through the 12 transients. The kit
draws one mismatch for each instance, so mdac_comparator writes every matched device as an instance of its own with
m = 1, and its input capacitor as one instance an array unit. In a signoff run with ``--samples`` the deck's library
line is replaced by the corner's ``_mm`` section, with MC_MM_SWITCH = 1, and ``.option seed`` set to the sample's
number. Two samples at tt gave raw offsets of −1.83, −1.08 and −7.11 mV, and 5.95, −1.36 and −5.20 mV.

Post script
~~~~~~~~~~~

klamdacsizer/post/offset.py checks that the deck that was run carries the conditions of the prediction file and
that its bisection ran the file's 12 steps. A run whose bisection ended in the outermost cell of a window is void,
and every figure then prints as failed, because an offset outside the window ends there too. Otherwise the script
prints these figures for each threshold k.

.. list-table:: Figures of the post script
   :header-rows: 1
   :widths: 25 75

   * - figure
     - meaning
   * - ``kN_mv``
     - raw offset plus the ladder shift of the corner, ``[offset.CORNER] kN_shift_mv``
   * - ``kN_over_pred``
     - ``kN_mv`` over the comparator's predicted sigma, ``[offset.CORNER] kN_sigma_mv``
   * - ``kN_shift_mv``
     - the ladder shift that was added

The rows comparator_offset_kN hold the mean ± 3 sigma of ``kN_mv`` over 40 samples inside ±30 mV. The rows
pred_offset_kN hold the sigma of ``kN_over_pred`` inside 0.8 to 1.2. The predicted sigma is the comparator's own,
without the ladder's resistor mismatch, because the bench's taps are ideal.

Method and timing
~~~~~~~~~~~~~~~~~

The operating point is taken with p1 and p1e high, so the input capacitors start charged to the inputs and VCM,
and the sample phase needs only the 20 ns before p1e falls. The accuracy is set by reltol and hardly by the step.
The floating latch-side plates integrate each time point's residual error, and with mismatch the two sides no
longer cancel. The reference deck of studies/comparator has a 2.4 us sample phase, a 1 ns step, reltol 1e-5 and 14
bisection steps over ±40 mV.

.. list-table:: Offsets at tt in mV, nominal models and mismatch seed 3
   :header-rows: 1
   :widths: 40 20 20 20

   * - deck
     - k1
     - k8
     - k15
   * - reference, nominal
     - 0.0464
     - −0.0122
     - −0.0464
   * - bench, nominal
     - 0.0469
     - −0.0156
     - −0.0469
   * - reference, seed 3
     - −7.9907
     - 0.1099
     - −0.8716
   * - bench, seed 3
     - −7.9844
     - 0.1094
     - −0.8594
   * - bench, seed 3, reltol 1e-4, step 1 or 2 ns
     - −7.9844
     - 0.0781 to 0.1406
     - −0.9531 to −0.7969
   * - bench, seed 3, reltol 3e-5
     - −8.1719
     - 0.0781
     - −0.9219

The bench agrees with the reference within 0.013 mV. At reltol 1e-5 a step of 2, 5 or 10 ns moves no offset by more
than one bisection cell, and reltol 1e-6 gives the same offsets as 1e-5.

Run side by side on one thread each, the reference deck took 123 s and the bench 39 s, both with a ``.lib`` line
of the combined library. That line costs 10 s of either, because ngspice reads the whole library to find the
section. signoff includes the section's files one by one instead, and a signoff run of the bench takes 15 to 20 s
on this machine under the load of other jobs, so 40 samples at five corners take about an hour of one thread.

Results
~~~~~~~

``signoff sim signoff/mdac.toml offset --schematic --corner tt --samples 40`` met all six rows at tt, on the cells
of commit 8d2121e. signoff's samples 1 to 40 at the other corners are the runs of seeds 1 to 40 of ``make mc``
(below), which gave the same figures at tt to the last digit, so the other corners' figures below come from those
runs.

.. list-table:: Offset rows over samples 1 to 40, mean − 3σ to mean + 3σ in mV, and the sigma of ``kN_over_pred``
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - corner
     - k1
     - k8
     - k15
     - over_pred k1, k8, k15
   * - tt
     - −14.29 to 14.61
     - −14.33 to 15.82
     - −14.56 to 13.31
     - 0.846, 0.883, 0.817
   * - ss
     - −13.97 to 14.61
     - −14.24 to 15.70
     - −14.22 to 13.12
     - 0.845, 0.885, 0.808
   * - ff
     - −14.37 to 14.89
     - −14.43 to 15.98
     - −15.04 to 13.50
     - 0.848, 0.882, 0.828
   * - sf
     - −14.41 to 14.18
     - −14.29 to 15.76
     - −13.97 to 13.50
     - 0.826, 0.868, 0.793
   * - fs
     - −14.12 to 15.17
     - −14.39 to 15.94
     - −15.30 to 13.27
     - 0.868, 0.899, 0.847

Every offset row holds with half its room. The sigma of the 40 samples was 10 to 21 % below the sizing of that
commit, and at sf the row pred_offset_k15 missed its 0.8 bound by 0.007. The sizing now refers the pair's gates to
the input through the plates' capacitance before the strobe and predicts 4.98 to 5.11 mV. Against it the same 40
samples give ratios of 0.896 to 1.014 (``make verify`` at commit 2cc8afa, doc/predictions.rst).

Loaded-ladder shift
-------------------

In mdac_stage the comparators share the ladder, whose taps have not fully settled from the capacitors' load when
lat rises, and the comparators far from their thresholds kick the taps they share. The bench's taps are ideal, so
each sample's offset gets the shift of its threshold at the run's corner. ``make -C studies/stage_thresholds shift``
finds thresholds 1, 8 and 15 of the whole stage by bisection of a DC input, with the stage's ladder, clocks and
strobe and nominal models, in 12 steps over ±32 mV (±8 uV), on the cells of commit 8d2121e. It runs the offset
bench at nominal models at the same corner, and writes the difference into views/ladder_shift.toml.

shift = stage threshold − ideal threshold − the comparator's offset on ideal taps

views.py copies the shift into ``[offset.CORNER] kN_shift_mv``. The generator takes 45 minutes on three processes,
and must run again whenever a cell of the stage changes.

.. list-table:: Loaded-ladder shift in mV, views/ladder_shift.toml
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - corner
     - k1
     - k8
     - k15
     - comparator alone, k1 and k15
   * - tt
     - −0.711
     - 0.008
     - 0.695
     - 0.047, −0.047
   * - ss
     - −0.539
     - 0.008
     - 0.758
     - 0.047, −0.047
   * - ff
     - −0.617
     - 0.008
     - 0.555
     - 0.016, −0.016
   * - sf
     - −0.914
     - 0.023
     - 1.008
     - −0.016, 0.016
   * - fs
     - −0.539
     - 0.008
     - 0.508
     - 0.234, −0.234

The shifts move thresholds 1 and 15 away from zero by 0.5 to 1.0 mV. The study's deck runs at ngspice's default
reltol of 1e-3, and threshold 1 at tt moves with it. The same deck for threshold 1 alone at reltol 1e-5 reads
−0.133 mV for the stage, a shift of −0.180 mV, and reltol 1e-6 reads the same (cells of commit c6fd45d). With the
other comparators' isolation gates driven 20 ns after lat it reads −0.070 mV, so their kick moves threshold 1 by
−0.063 mV.

The sizing predicts a mean of the same sign, −0.19 mV at threshold 1 at tt and −0.07 to −0.39 mV over the corners.
It adds the taps' residual at lat rise with the plates' load before the strobe, 0.01 mV, and the isolation pfets'
kick, −0.20 mV. A comparator's gates take the kick only through their own isolation pfets, while these still
conduct in the first 0.1 to 0.2 ns of lat's edge, so they see a few per cent of the taps' step.

Decisions after earlier cycles
------------------------------

Each of the bench's decisions is the first after an operating point. In mdac_stage the comparator decides once a
period, each time after the sample, strobe and reset of the period before. studies/offset_cycles compares the two
on the same mismatch samples. For each corner and seed it writes the bench deck that ``make mc`` runs, with the
corner's ``_mm`` section and ``.option seed``, and a cycled deck made from it. The cycled deck keeps the bench's
circuit, models, seed and bisection, and replaces the clocks with the stage's edges (doc/stage.rst, Timing),
repeated every period from the rise of p1. Each bisection step starts from the operating point with p1 and p1e
high, holds the step's input for ``PERIODS`` periods and reads the decision 5 ns after lat falls in the last one.
With ``EARLIER``, the input of the earlier periods lies that many mV from the step's.

``make -C studies/offset_cycles LAST=40`` runs three periods at tt and sf, seeds 1 to 40, on the cells of commit
5edb61e. The bench decks' offsets with the ladder shift added agree with the Results above, since a seed's deck is
signoff's sample.

.. list-table:: Cycled minus bench offsets over seeds 1 to 40, mV, with the sigma of each deck's offsets
   :header-rows: 1

   * - corner
     - k
     - mean
     - sd
     - worst
     - σ bench
     - σ cycled
   * - tt
     - 1
     - −0.027
     - 0.433
     - −0.844
     - 4.815
     - 4.743
   * -
     - 8
     - 0.052
     - 0.495
     - 1.031
     - 5.024
     - 4.986
   * -
     - 15
     - −0.051
     - 0.597
     - −1.531
     - 4.646
     - 4.421
   * - sf
     - 1
     - −0.014
     - 0.417
     - −0.719
     - 4.765
     - 4.713
   * -
     - 8
     - 0.062
     - 0.466
     - 1.031
     - 5.008
     - 4.977
   * -
     - 15
     - −0.062
     - 0.567
     - −1.500
     - 4.578
     - 4.381

A sample's offset moves by 0.42 to 0.60 mV sd when the comparator has run a cycle before, with a mean of 0.062 mV
or less and 1.53 mV at the worst. The cycled offsets' sigma is 0.6 to 4.8 % below the bench's, most at threshold 15.

Variants at tt show where the difference comes from. Each row is one run of the study at tt with the settings
named, against the bench or a variant that had run before.

.. list-table:: Variants at tt, differences in mV, the largest magnitude over the three thresholds
   :header-rows: 1

   * - settings
     - against
     - seeds
     - largest mean
     - largest sd
     - worst
   * - ``PERIODS=1 LAST=17``
     - bench
     - 1 to 17
     - 0.009
     - 0.017
     - 0.031
   * - ``PERIODS=2``
     - bench
     - 1 to 20
     - 0.064
     - 0.605
     - 1.219
   * - ``PERIODS=3 AGAINST=periods2``
     - two periods
     - 1 to 20
     - 0.008
     - 0.021
     - 0.062
   * - ``PERIODS=2 LAST=10 EARLIER=100 AGAINST=periods2``
     - two periods
     - 1 to 10
     - 0.013
     - 0.031
     - 0.062
   * - ``PERIODS=2 LAST=10 EARLIER=-100 AGAINST=periods2_earlier+100mv``
     - two periods, earlier +100 mV
     - 1 to 10
     - 0.006
     - 0.018
     - 0.031

A first decision after the stage's full 2.4 us sample phase agrees with the bench within one bisection cell of
31 uV, so neither the longer sample nor the clock sources move the offset. One earlier cycle carries the whole
difference, and a third period adds at most two cells. The earlier cycle's decision does not matter either, since
earlier inputs 100 mV above and below the step's give the same thresholds within one cell. The difference is
therefore a fixed part of each sample's offset that a strobe and reset leave for the next decision and the
operating point does not hold. Which node keeps it was not looked for.

Cost
~~~~

The four decks of tt seed 1, run one after another with /usr/bin/time on a machine shared with other jobs, took
13.2 s of CPU time for the bench, 16.5 s for one period, 38.9 s for two and 58.4 s for three. The main CI run holds
200 samples of the bench. With two periods, the least that carries the difference, they would take 86 more
core-minutes, at least 11 minutes of wall time even spread over all eight cores. CI is held to 60 minutes on 8
cores, and doc/budget.rst puts the whole run at 60.6 minutes at commit 9000a4a and near 55 minutes since the noise
bench's change, so either way the cycled bench would take it past the limit. The bench keeps its method.

The rows stay sound with it. The means move by less than 0.1 mV against the ±30 mV of comparator_offset_kN, and
the bench's sigma is the larger, so its mean ± 3σ reads a little wider than the running stage's. pred_offset_kN
reads up to 5 % higher with the bench than it would with cycled decisions, so the miss of pred_offset_k15 at sf in
the Results above would be deeper with them.

make mc
-------

``make mc`` runs the offset bench over many fixed-seed samples outside CI, in three steps.

#. ``python3 -m klamdacsizer.mc prepare build/mc`` writes one folder for each corner and seed, 1 to 400, each with
   its deck, the comparator cell, an ngspice start-up file and a one-line run script, and a Makefile with one target
   a folder, in seed order with the corners in turn. A batch scheduler can run the folders instead of make.
#. ``make -C build/mc -j 4`` runs them. A finished run leaves run.log, so make resumes where it stopped.
#. ``python3 -m klamdacsizer.mc collect build/mc`` reads every log, adds the ladder shift, and writes
   build/mc/results.txt and a histogram a threshold, build/mc/offset_kN.png, with the predicted normal curve at the
   sizing's mean and sigma. ``--finished`` takes the runs that have ended and skips the others.

Each deck is the bench's deck with the corner's ``_mm`` section written out and ``.option seed`` set, so seed N at a
corner is signoff's sample N there, to the last digit. A seed draws the same mismatch at every corner, so the
corners' samples are correlated, and their differences show how the corner changes the comparator, not a second
draw. A run may hold several triplets of comparators (``--copies``), each instance its own mismatch draw. One
triplet a run is the cheapest sample here, because with more the latches regenerate at different times and the time
step follows each of them. A run takes about 15 s on one thread. A run at the edge of a window, an ngspice error,
a missing log or a missing folder stops the collection.

The collector pools the three thresholds' samples of a corner about their own means into one sigma, which the
comparator's sigma model shares between the thresholds. It fits the project's A_VT of the nfet to that sigma. The
model's variance is a quadratic in A_VT with no linear term, so two evaluations of the sizing's model at the corner,
at A_VT = 0 and at 1 V um with every other term kept, fix it, and the fit solves it for the measured sigma. The
pfet's A_VT keeps the kit's value. The kit's nfet A_VT is 8.2 mV um and its pfet A_VT 12 mV um.

Results
~~~~~~~

``make mc`` ran 400 samples at each of the five corners, seeds 1 to 400, one triplet a run, on the cells of commit
8d2121e. The 2000 runs took two hours, mostly on six to eight processes.

.. list-table:: Offsets with the ladder shift over 400 samples a corner, mV, the prediction of 8d2121e in brackets
   :header-rows: 1
   :widths: 10 8 10 14 18 20 20

   * - corner
     - k
     - samples
     - mean (pred)
     - σ (pred)
     - mean − 3σ
     - mean + 3σ
   * - tt
     - 1
     - 400
     - −0.47 (−2.13)
     - 5.35 (5.69)
     - −16.51
     - 15.57
   * -
     - 8
     - 400
     - −0.41 (0.00)
     - 5.22 (5.69)
     - −16.08
     - 15.26
   * -
     - 15
     - 400
     - 0.53 (2.13)
     - 5.48 (5.69)
     - −15.89
     - 16.96
   * - ss
     - 1
     - 400
     - −0.30 (−1.69)
     - 5.30 (5.64)
     - −16.21
     - 15.60
   * -
     - 8
     - 400
     - −0.41 (0.00)
     - 5.17 (5.64)
     - −15.92
     - 15.10
   * -
     - 15
     - 400
     - 0.59 (1.69)
     - 5.41 (5.64)
     - −15.64
     - 16.82
   * - ff
     - 1
     - 400
     - −0.37 (−2.56)
     - 5.40 (5.75)
     - −16.56
     - 15.82
   * -
     - 8
     - 400
     - −0.40 (0.00)
     - 5.28 (5.75)
     - −16.24
     - 15.43
   * -
     - 15
     - 400
     - 0.41 (2.56)
     - 5.55 (5.75)
     - −16.23
     - 17.06
   * - sf
     - 1
     - 400
     - −0.74 (−1.40)
     - 5.31 (5.77)
     - −16.67
     - 15.18
   * -
     - 8
     - 400
     - −0.41 (0.00)
     - 5.18 (5.77)
     - −15.94
     - 15.12
   * -
     - 15
     - 400
     - 0.90 (1.40)
     - 5.41 (5.77)
     - −15.34
     - 17.14
   * - fs
     - 1
     - 400
     - −0.09 (−2.85)
     - 5.40 (5.63)
     - −16.29
     - 16.11
   * -
     - 8
     - 400
     - −0.39 (0.00)
     - 5.28 (5.63)
     - −16.24
     - 15.45
   * -
     - 15
     - 400
     - 0.18 (2.85)
     - 5.56 (5.63)
     - −16.50
     - 16.86

.. list-table:: Pooled sigma and the fitted nfet A_VT, mV um
   :header-rows: 1
   :widths: 20 20 20 40

   * - corner
     - pooled σ, mV
     - A_VT fitted
     - A_VT of the kit
   * - tt
     - 5.35
     - 7.66
     - 8.2
   * - ss
     - 5.29
     - 7.65
     - 8.2
   * - ff
     - 5.41
     - 7.65
     - 8.2
   * - sf
     - 5.30
     - 7.44
     - 8.2
   * - fs
     - 5.42
     - 7.86
     - 8.2

The samples' sigma is 5.2 to 5.6 mV, 1 to 10 % below the sizing of commit 8d2121e (5.6 to 5.8 mV), and the fitted
A_VT of the nfet is 7.4 to 7.9 mV um against the kit's 8.2 mV um. The sizing now predicts 4.98 to 5.11 mV, which
the samples exceed by 4 to 9 %, and the A_VT fitted to it would lie above the kit's. At tt the sigma of seeds 1 to
40, the CI samples, is 4 to 15 % below that of the 400, so the pred_offset rows read lower in CI than the
prediction's error alone. The means lie between −0.7 and +0.9 mV, with a standard error of 0.27 mV. The sizing of
commit 8d2121e predicted ∓1.4 to ∓2.9 mV at thresholds 1 and 15, and the histograms in build/mc/offset_kN.png sit
that much nearer zero than their predicted curves. The sizing now predicts ∓0.07 to ∓0.39 mV. Every mean ± 3σ lies
within −16.7 to +17.2 mV.
