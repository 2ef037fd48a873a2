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
The offset, noise, trnoise and conversions figures are from the runs of this issue at commit 8d2121e with the
benches uncommitted, on a machine shared with other ngspice runs, so they are upper figures. signoff runs the
corners and samples of the main run side by side, and the corners of a fault's one row one after another.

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
     - 3 periods of 5 us, 10 ns step ceiling
     - 139 (commit c4e3be2)
   * - settling
     - mdac_stage, schematic
     - 5
     - 1
     - 5 chained (3.9 us each), reltol 1e-5, 5 ns step ceiling
     - 450 to 490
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
     - 33 chained (3.1 us each), reltol 1e-5, 20 ns step ceiling
     - 1760 to 2050, 53 to 62 s a conversion

In the offset bench the main run adds 200 runs of about 11 to 15 s, some 40 to 50 core-minutes, beside the settling
bench's five runs. The settling bench was not shortened. At tt its run has 8356 accepted time points, of which
about 3700 lie in quiet stretches held to the 5 ns ceiling and the rest at clock and latch edges. ngspice's own
figures give 50 s of subcircuit expansion and 14 s of parsing before the 436 s of analysis. A breakpoint grid every
5 ns in the measured phases, with a 40 ns ceiling elsewhere, had not finished after twice the time and was stopped,
since ngspice shortens the step after every breakpoint. Gear integration needed 47 % more analysis time on one conversion. A wider ceiling over the whole
run was not tried, since DR11 asks for 5 ns.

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
   * - make mc, 2000 runs (400 a corner)
     - ``make -C build/mc -j N``, 2 to 8 processes shared with other work
     - about 7300 (03:52 to 05:56)
     - about 21600, from 10.8 s a run alone

The faults of the signoff group project that run are ota_pair_quarter_gain (``make views`` in a copy, then ota_gain
at five corners on the extraction), ota_pair_quarter_settling (``make views``, then the settling bench at the five
corners one after another, so about five times 410 to 490 s), ktc_factor_dropped (``make views``, then the noise
bench on the extracted OTA at the five corners one after another, about 6 minutes a corner at commit 9000a4a and
about 30 s since commit 2b0a046) and router_spacing_cut (``make views``, then drc). The other four stop at
their missing patch.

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
6.5 minutes each. The noise bench now takes about 30 s a corner there (commit 2b0a046), which should bring the
whole run to about 55 minutes on 8 cores. No 2-core machine was measured. On 2 cores the spec group alone would
take about 34 minutes from its CPU time (48 minutes before the noise bench's change), so the 100-minute bar on 2 cores is not expected to hold.
