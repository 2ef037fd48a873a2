Common-mode bench
=================

The sizing predicts the output common mode of mdac_stage less VCM in the steady state of the clocked stage, as
``[cmfb.CORNER] cm_error_mv`` at the end of p2, where the back end takes the residue, and as ``cm_error_p1_mv`` at
the end of p1, in views/mdac.predict.toml. The common_mode bench measures both on the schematic, and ``make
verify`` compares them at every corner. No row of the specification reads the bench, so ``signoff run`` only notes
it.

The bench
---------

benches/common_mode.sp is rendered from klamdacsizer/benches/templates/common_mode.sp.j2 and the [common_mode]
table of views/mdac.predict.toml. It runs the stage, sources and clocks of the current bench with a constant
input, from the CMFB's steady state, over whole conversion periods.

.. list-table:: Conditions
   :header-rows: 1

   * - condition
     - value
   * - supply
     - VDD 3.3 V
   * - references
     - ideal sources, Vrefp 2.65 V, Vrefn 0.65 V, VCM 1.65 V
   * - bias
     - 0.5 uA into ``ibias``
   * - input
     - Vid = +0.1 V, constant, about VCM
   * - load
     - 500 fF fixed on each output
   * - clocks
     - 5 us period, p1 2.4 us, decision 0.3 us, p2 2.2 us, gap 0.1 us, 1 ns edges, p1e falling 10 ns before p1,
       lat from 100 to 270 ns after p1 falls; p1 and p1e high at t = 0, ``cal`` and every ``dcal`` low
   * - CMFB start
     - ``cmfb`` held at Vocm − VCM + vb until 5 ns, then released
   * - run
     - six periods (30 us)
   * - solver
     - reltol 3e-6, 50 ns step ceiling, KLU, one thread

The deck reads the output common mode (Voutp + Voutn) / 2 in every period at two instants. The end of p2 is 1 ns
before p2 falls, 4.899 us into the period. The end of p1 is 1 ns before p1e falls, 2.389 us into the period. Only
the outputs are saved, so the run needs about 0.7 GB.

Figures and void rules
----------------------

The post script, klamdacsizer/post/common_mode.py, reads run.log and the deck that was run (run.sp). It prints

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``cm_error_mv``
     - output common mode less VCM at the end of p2 in the last period, in mV; compared with
       ``[common_mode.CORNER] cm_error_mv``, a copy of ``[cmfb.CORNER] cm_error_mv``
   * - ``cm_error_p1_mv``
     - the same at the end of p1; compared with ``[common_mode.CORNER] cm_error_p1_mv``, a copy of
       ``[cmfb.CORNER] cm_error_p1_mv``
   * - ``cm_change_mv``, ``cm_change_p1_mv``
     - change of each from the period before the last

A run is void when either figure moved by more than 0.05 mV between the last two periods, half the 0.1 mV to
which the settings below hold it, or lies more than 50 mV from VCM. A void run prints each figure as ``failed``
with its reasons, and ``make verify`` then fails on the figure it can't read. The post script exits with an error
when the deck's conditions or reltol are not those of the prediction file, when the run is not two or more whole
periods, when a reading of run.log is missing or not a number, or when the corner is not predicted.

Solver settings
---------------

The figure depends on the solver settings. A tolerance that is too loose settles smoothly to a wrong figure, and a
marginal one scatters from one period to the next. studies/common_mode_settings/study.py renders the deck with
other settings and runs it at tt on the schematic, 16 periods a run, one ngspice process a run and three at once.
Each run prints every period's figure, so it also gives the figure of each shorter run. The reference is the run
at reltol 1e-7 with a 1 ns ceiling, which reads +2.484 mV at the end of p2 in period 16. The run at reltol 1e-6
with a 2 ns ceiling reads 0.001 mV more.

The runs used the cells, the deck template and the run step of study.py of commit 7825adc. Ten settings ran by
``make -C studies/common_mode_settings runs``, and reltol 3e-6 at each ceiling and 1e-5 at 50 ns by ``study.py
run``, one command a setting. ``make -C studies/common_mode_settings report`` printed the figures. The machine ran
other ngspice processes at the same time, at load averages of 3 to 7 on its 8 cores. The table gives the end-of-p2
figure after six periods, then over periods 6 to 16 the largest difference from the reference and the largest
change from one period to the next.

.. list-table:: Common-mode bench at tt, end of p2, 16 periods a run
   :header-rows: 1

   * - reltol
     - ceiling ns
     - CPU s
     - time points
     - six periods mV
     - largest from reference mV
     - largest change mV
   * - 1e-7
     - 1
     - 1515
     - 124634
     - +2.481
     - −0.003
     - 0.006
   * - 1e-6
     - 2
     - 835
     - 59454
     - +2.481
     - −0.003
     - 0.006
   * - 3e-6
     - 10
     - 343
     - 22165
     - +2.483
     - 0.008
     - 0.009
   * - 3e-6
     - 20
     - 302
     - 18412
     - +2.492
     - 0.009
     - 0.007
   * - 3e-6 (chosen)
     - 50
     - 260
     - 16277
     - +2.482
     - 0.004
     - 0.006
   * - 3e-6
     - 100
     - 234
     - 15660
     - +2.485
     - 0.025
     - 0.019
   * - 1e-5
     - 5
     - 351
     - 25069
     - +2.531
     - 0.098
     - −0.050
   * - 1e-5
     - 10
     - 219
     - 17265
     - +2.552
     - 0.085
     - 0.038
   * - 1e-5
     - 20
     - 241
     - 13523
     - +2.558
     - 0.088
     - −0.032
   * - 1e-5
     - 50
     - 180
     - 11348
     - +2.576
     - 0.187
     - 0.116
   * - 1e-4
     - 5
     - 259
     - 19851
     - +3.290
     - 1.472
     - −0.809
   * - 1e-4
     - 10
     - 140
     - 12015
     - +2.226
     - −0.258
     - 0.093
   * - 1e-4
     - 20
     - 121
     - 8226
     - +2.248
     - −0.237
     - 0.064
   * - 1e-3
     - 10
     - 114
     - 9846
     - +4.387
     - 1.904
     - 0.002
   * - 1e-3
     - 50
     - 59
     - 3845
     - +4.575
     - 2.095
     - 0.009

At reltol 1e-5 the figure stays within 0.1 mV of the reference up to a 20 ns ceiling, but it scatters by up to
0.05 mV from one period to the next, as much as the void limit, so the settling check can't tell settling from the
solver. At reltol 3e-6 every ceiling up to 100 ns holds the figure within 0.025 mV. The bench runs at 3e-6 with a
50 ns ceiling, where the scatter is 0.006 mV, and 100 ns would save 10 % of the time for three times the scatter.
At the end of p1 the same settings stay within 0.008 mV of the reference.

In the reference run the end-of-p2 figure changes by 0.054 mV from period 3 to 4, 0.019 mV to period 5 and
0.006 mV to period 6. Five periods would pass the void limit at tt by a change of 0.019 mV, and six leave the
figure within 0.003 mV of its settled value.

Results
-------

``signoff sim signoff/mdac.toml common_mode --schematic --corner tt,ss,ff,sf,fs -j 3 --out /tmp/cm_runs``, commit
390b33d, schematic, 3.3 V, 27 °C. Every run settled.

.. list-table:: Output common mode less VCM, last of six periods
   :header-rows: 1

   * - corner
     - end of p2, ``cm_error_mv``
     - change from period 5
     - end of p1, ``cm_error_p1_mv``
   * - tt
     - +2.482 mV
     - 0.006 mV
     - −3.709 mV
   * - ss
     - +1.975 mV
     - 0.002 mV
     - −3.771 mV
   * - ff
     - +3.038 mV
     - 0.006 mV
     - −3.584 mV
   * - sf
     - +3.501 mV
     - 0.002 mV
     - −4.437 mV
   * - fs
     - +1.663 mV
     - 0.009 mV
     - −2.948 mV

doc/predictions.rst gives the comparison with the prediction. A corner took 112 to 123 s of wall time, and the five
corners, three at a time, took 235 s of wall time and 589 CPU seconds.
