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

.. list-table:: Benches of the signoff group spec, commit f89610b
   :header-rows: 1

   * - bench
     - cell
     - corners
     - samples
     - conversions
     - seconds
   * - ota_gain
     - mdac_ota, extracted
     - 5
     - 1
     - none (``.op`` and two AC runs)
     - 7.1 s of wall time for the group, the 5 runs side by side on the R/C extraction

The signoff group project holds 8 fault entries. Three of them run (ota_pair_quarter_gain,
ota_pair_quarter_settling and router_spacing_cut). Each copies the project, applies its patch, runs ``make views``
(about 10 s) and then its one check. The other 5 stop at their missing patch.

Not measured yet
----------------

The stage benches (current, settling, noise, offset, cal, psrr, loopgain, geometry) and their faults are not
measured yet. Finding DR13 puts them near 180 core-minutes of ngspice. No 2-core machine has been measured.
