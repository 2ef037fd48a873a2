Normal-mode conversions of the stage
====================================

The behavioural pipeline takes the stage's normal-mode errors from conversions of the stage itself, never from
the step heights H_i of the calibration, which build the correction table only. A DAC control line with 0.5 fF
to a summing node, toggling after p1e, gives 11.51 bit on the stage and 13.02 bit in a model built from the H_i,
which would pass a stage that fails the 12.0 bit row (second review, case 2). The conversions bench measures the
normal-mode errors on the schematic of mdac_stage, code by code.

The bench
---------

benches/conversions.sp is rendered from klamdacsizer/benches/templates/conversions.sp.j2 and the [conversions]
table of views/mdac.predict.toml. It chains 33 conversions of mdac_stage in one ngspice process a corner, with
``cal`` low, so the DAC takes the comparators' code. The sequence is a lead conversion of the reference code 8,
then for each code k from 0 to 15 a conversion of k followed by a conversion of 8. Every code is so converted
once after code 8, and code 8 once after every code. Each input sits in the middle of its code's range,
Vid = (k − 7.5) Vref / 8.5, where the ideal residue 8.5 Vid − (k − 7.5) Vref is zero and the comparators are half
a threshold spacing (118 mV) from a decision. The inputs change in the gap before their conversion.

The clocks are the specification's, except that the sample phase is cut to 0.5 us, as the inputs are constant.

.. list-table:: Conditions of one conversion
   :header-rows: 1

   * - phase
     - start
     - length
   * - p1 (p1e falls 10 ns earlier)
     - 0
     - 0.5 us
   * - lat
     - 0.6 us
     - 170 ns
   * - p2
     - 0.8 us
     - 2.2 us
   * - gap
     - 3.0 us
     - 0.1 us

The period is 3.1 us and the run 102.3 us. The back-end load of 500 fF a side stays on throughout, and
Vref = 2 V about VCM = 1.65 V. The CMFB starts from its steady state, as in the current and settling benches. Until
5 ns the bench holds ``cmfb`` at Vocm − VCM + vb, so the transient's operating point is the SC loop's state.

Each code is read from dout1 to dout15 when p2 rises, after lat has fallen. The residue Voutp − Voutn is read
where p2 starts to fall, as the back end samples it. That instant is a breakpoint of the clock source, so a time
point falls on it. The run uses reltol 1e-3 and a 50 ns step ceiling.

Figures and table
-----------------

The post script, klamdacsizer/post/conversions.py, prints for each code k

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``code<k>_error_mv``
     - residue of code k after code 8, less its ideal residue
   * - ``reference<k>_error_mv``
     - residue of code 8 after code k, less its ideal residue
   * - ``worst_error_mv``
     - largest magnitude of the 32 errors
   * - ``code_span_mv``
     - largest less least error of the codes after code 8
   * - ``reference_span_mv``
     - largest less least error of code 8 after each code

It also writes conversions.toml in the run folder, the table that the behavioural model reads. Its
``[after_reference]`` and ``[reference_after]`` tables map each code to the error in volts.

A run is void, with every figure printed as failed and no table written, when a conversion decides a code other
than its own, when the output common mode at the end of a conversion is more than 50 mV from VCM, or when the
common mode at the end of the second conversion's p1 is more than 10 mV from the operating point's. A missing or
garbled figure in the log, a deck whose conditions are not the prediction file's, or a log of another sequence
fails the post script.

Running it
----------

``make conversions`` runs ``signoff sim signoff/mdac.toml conversions --schematic --corner C`` at the five
corners, two at a time, and leaves each corner's run folder, with its conversions.toml, under
build/signoff/conversions/spec/conversions/. The bench is not part of ``make test``.

Accuracy and time
-----------------

The table needs each residue to 0.2 mV, a twentieth of the back end's 3.9 mV step. doc/budget.rst (Solver settings)
compares the settings at tt with a run ten times tighter on the first five conversions, and the whole run with the
one at reltol 1e-5 and a 20 ns ceiling. At reltol 1e-3 with a 50 ns ceiling every entry stays within 65 uV of the
run at reltol 1e-5, and a corner takes about 7 minutes on one thread. The table's shape at the scale of tens of
microvolts, described below, comes from runs at reltol 1e-5 and is not resolved at these settings.

Results
-------

Each corner ran in one ngspice process through ``signoff sim signoff/mdac.toml conversions --schematic --corner C``,
with the conversions entry in the configuration, on the cells of commit a888470, at reltol 1e-5 with a 20 ns step
ceiling. No run was void, and every conversion decided its own code. The error of code k after code 8 is nearly flat
over codes 0 to 3, at +70 to +83 uV, falls through the middle codes, and is nearly flat again over codes 12 to 15,
at −78 to −92 uV. Code 8 after code k carries the memory of the conversion before it. It falls over codes 0 to 7,
steps up between codes 8 and 9, and falls again over codes 9 to 15. Every error is below 0.1 mV, under a fortieth of
the back end's 3.9 mV step. The run times are wall times with four to twelve ngspice processes sharing the machine's
eight cores.

.. list-table:: Summary a corner
   :header-rows: 1

   * - corner
     - worst error uV
     - span of k after 8 uV
     - span of 8 after k uV
     - run time min
   * - tt
     - 85.5
     - 162.8
     - 69.7
     - 34.1
   * - ss
     - 90.1
     - 172.8
     - 44.4
     - 29.4
   * - ff
     - 83.8
     - 157.6
     - 93.5
     - 29.7
   * - sf
     - 91.7
     - 174.6
     - 80.5
     - 33.0
   * - fs
     - 80.1
     - 150.3
     - 64.3
     - 33.3

.. list-table:: Residue errors, uV, cells of commit a888470, 3.3 V, 27 °C
   :header-rows: 2

   * - code k
     - tt
     -
     - ss
     -
     - ff
     -
     - sf
     -
     - fs
     -
   * -
     - k after 8
     - 8 after k
     - k after 8
     - 8 after k
     - k after 8
     - 8 after k
     - k after 8
     - 8 after k
     - k after 8
     - 8 after k
   * - 0
     - 73.7
     - 30.6
     - 80.3
     - 17.6
     - 71.5
     - 42.7
     - 79.6
     - 38.1
     - 70.1
     - 27.0
   * - 1
     - 75.2
     - 21.4
     - 81.0
     - 7.1
     - 72.5
     - 32.3
     - 81.4
     - 28.5
     - 70.1
     - 15.2
   * - 2
     - 76.8
     - 9.3
     - 82.7
     - −1.2
     - 73.9
     - 21.1
     - 82.9
     - 16.0
     - 70.2
     - 7.1
   * - 3
     - 77.3
     - 5.2
     - 82.6
     - −7.6
     - 71.9
     - 13.8
     - 75.4
     - 6.3
     - 69.9
     - −2.2
   * - 4
     - 69.2
     - −2.5
     - 79.8
     - −13.1
     - 58.8
     - 5.7
     - 62.0
     - −0.7
     - 67.9
     - −9.5
   * - 5
     - 53.3
     - −10.9
     - 65.6
     - −18.9
     - 43.6
     - −2.8
     - 48.3
     - −5.0
     - 59.8
     - −15.8
   * - 6
     - 35.1
     - −17.2
     - 45.6
     - −24.3
     - 27.7
     - −12.7
     - 33.8
     - −12.9
     - 41.3
     - −20.2
   * - 7
     - 19.0
     - −19.0
     - 21.8
     - −21.7
     - 13.7
     - −13.6
     - 18.1
     - −16.1
     - 20.9
     - −21.3
   * - 8
     - −8.2
     - −8.3
     - −7.8
     - −7.3
     - −8.8
     - −8.6
     - −6.9
     - −6.1
     - −11.6
     - −8.2
   * - 9
     - −38.0
     - 2.9
     - −45.3
     - 6.3
     - −32.9
     - −1.2
     - −36.1
     - 1.3
     - −41.8
     - 2.5
   * - 10
     - −58.8
     - 1.2
     - −69.4
     - 5.5
     - −51.2
     - −7.8
     - −53.8
     - −3.2
     - −65.4
     - 1.6
   * - 11
     - −76.9
     - −4.7
     - −85.8
     - 3.2
     - −67.2
     - −13.1
     - −69.3
     - −6.1
     - −75.1
     - −4.9
   * - 12
     - −84.7
     - −13.8
     - −89.2
     - −0.9
     - −81.1
     - −20.5
     - −83.3
     - −13.2
     - −77.8
     - −11.1
   * - 13
     - −85.5
     - −22.6
     - −90.1
     - −8.9
     - −83.8
     - −31.3
     - −91.7
     - −22.0
     - −79.2
     - −17.6
   * - 14
     - −84.3
     - −31.4
     - −89.1
     - −16.3
     - −82.9
     - −43.0
     - −90.6
     - −32.3
     - −80.1
     - −26.0
   * - 15
     - −83.4
     - −39.1
     - −89.2
     - −26.8
     - −81.4
     - −50.9
     - −88.7
     - −42.4
     - −79.7
     - −37.3
