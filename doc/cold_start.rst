Cold start of the stage
=======================

The study powers mdac_stage up from nothing and follows its output common mode until the switched-capacitor CMFB
has brought it to VCM. Every bench of the stage starts the CMFB capacitors from their steady state instead, and
keeps that start (DR3). The study shows that the stage reaches the same state from a cold start, and how many
conversion periods it takes.

Deck
----

cold_start.sp.j2 runs mdac_stage with its subcells from cells/, at the conditions of benches/current.sp. study.py
reads the supply, bias current, references, VCM, input, load and clock timing from the .param lines of that bench,
so the two decks stay in step. Every source starts at 0 and ramps linearly to its value over 1 us.

.. list-table::
   :header-rows: 1

   * - source
     - at t = 0
     - from t = 1 us
   * - VDD
     - 0
     - 3.3 V
   * - Vrefp and Vrefn
     - 0
     - 2.65 V and 0.65 V
   * - VCM
     - 0
     - 1.65 V
   * - ibias
     - 0
     - 0.5 uA
   * - vinp and vinn
     - 0
     - VCM ± 50 mV
   * - p1, p1e, p2 and lat
     - p1 and p1e high
     - the stage's clocks, high at VDD

The clocks run at the stage's timing from t = 0, with a 5 us period. Each is a unit pulse multiplied by VDD, so
no gate is driven above the supply while it rises. The deck holds no ``.ic`` and nothing on the net ``cmfb``, so
the transient starts from an operating point with every node at 0 V and every capacitor empty.

The deck reads the output common mode 1 ns before p2 starts to fall in each period, the instant at which the
current bench reads it, and prints its error from VCM. study.py then gives the ratio of each error to the one
before it, and the ratio of each period's change of the error to the change before it. The second ratio leaves out
the steady offset of the common mode from VCM. The period count is the first period from which every error lies
within 10 mV of VCM. A run whose last error is further off fails.

Running
-------

``make -C studies/cold_start`` runs tt and ss, one ngspice process at a time, and prints 'name = value' lines.
``CORNERS``, ``PERIODS`` (10) and ``JOBS`` (1) change the run, and ``make -C studies/cold_start test`` runs the
tests of study.py. A corner's run took 9 to 21 minutes on a machine shared with other runs.

Results
-------

``make -C studies/cold_start`` with the study of commit ac20201, on the cells and benches of commit 5edb61e,
schematic, 3.3 V, 27 °C.

.. list-table::
   :header-rows: 1

   * - period
     - tt error mV
     - tt ratio
     - tt change ratio
     - ss error mV
     - ss ratio
     - ss change ratio
   * - 1
     - 1028.877
     -
     -
     - 1082.903
     -
     -
   * - 2
     - 344.578
     - 0.3349
     -
     - 362.192
     - 0.3345
     -
   * - 3
     - 117.084
     - 0.3398
     - 0.3324
     - 122.671
     - 0.3387
     - 0.3323
   * - 4
     - 41.828
     - 0.3572
     - 0.3308
     - 43.188
     - 0.3521
     - 0.3318
   * - 5
     - 16.834
     - 0.4025
     - 0.3321
     - 16.781
     - 0.3886
     - 0.3322
   * - 6
     - 8.526
     - 0.5065
     - 0.3324
     - 8.010
     - 0.4773
     - 0.3321
   * - 7
     - 5.763
     - 0.6759
     - 0.3326
     - 5.093
     - 0.6358
     - 0.3326
   * - 8
     - 4.847
     - 0.8411
     - 0.3315
     - 4.126
     - 0.8101
     - 0.3315
   * - 9
     - 4.542
     - 0.9371
     - 0.3330
     - 3.805
     - 0.9222
     - 0.3320
   * - 10
     - 4.439
     - 0.9773
     - 0.3377
     - 3.698
     - 0.9719
     - 0.3333

The output common mode comes within 10 mV of VCM at period 6 at both corners.

Reading
-------

At the end of the first amplify phase the common mode is about 1 V above VCM. Each period then takes the error to a
third of what it was, as long as the error is large against the steady offset (0.335 to 0.357 a period at tt over
periods 2 to 4). The change ratio stays at 0.331 to 0.338 over the whole run at both corners. This matches the charge
sharing of the CMFB, Cc/(Cc + Cs), which is 0.33 for the drawn areas of 34.1 um² (Cc) and 69.2 um² (Cs). The ratio of
the errors themselves rises towards 1 as the error nears the steady offset of the common mode at this instant, 4.4 mV
at tt and 3.7 mV at ss after 10 periods.

A cold start thus brings the common mode within 10 mV of VCM in 6 periods, 30 us. The benches keep their held
start (DR3), which saves those 6 periods in every transient that clocks the stage.
