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

Each bench below was timed alone with ``/usr/bin/time``, one corner, on the schematic at commit c4e3be2, while
pytest ran beside it on up to 3 cores. signoff runs the corners of the main run side by side, and the corners of a
fault's one row one after another.

.. list-table:: Benches, commit c4e3be2, one corner (tt)
   :header-rows: 1

   * - bench
     - cells
     - corners
     - samples
     - conversions
     - wall s, one corner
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
   * - current
     - mdac_stage, schematic (1351 devices)
     - 5
     - 1
     - 3 periods of 5 us, 10 ns step ceiling
     - 139
   * - settling
     - mdac_stage, schematic
     - 5
     - 1
     - 5 chained (3.9 us each), reltol 1e-5, 5 ns step ceiling
     - 450

.. list-table:: Other parts, commit c4e3be2
   :header-rows: 1

   * - part
     - command
     - wall s
     - CPU s
   * - views, now with the four cells and five decks
     - ``make views``
     - 35.7
     - not measured
   * - pytest, 581 tests
     - ``build/venv/bin/python -m pytest -q``
     - 400.6
     - 862

The faults of the signoff group project that run are ota_pair_quarter_gain (``make views`` in a copy, then ota_gain
at five corners on the extraction), ota_pair_quarter_settling (``make views``, then the settling bench at the five
corners one after another, so about five times 450 s) and router_spacing_cut (``make views``, then drc). The other
five stop at their missing patch. The noise characterization that ``make gmid`` now runs after the tables took
140 s on 2 jobs in its first run; it was not timed on 8.

From these parts a CI run on 8 cores should take about 4.5 minutes for the tables, 7 for pytest, 1 for the views,
10 for the spec group and about 40 for the faults, most of it the quarter-width pair's five settling runs in a row.
That is about 62 minutes, a little past the 60-minute limit. The settling bench is the part to shorten next: its five conversions run at a
5 ns step ceiling throughout, although only the measured amplify phases need it. No 2-core machine was measured.
