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
figures. The machine has 8 cores (Intel Xeon, 2.0 GHz) and 24 GiB. The runs used a clone of commit 9d676b6 with
its venv on PATH and an empty HOME.

.. list-table:: Parts of .ci/run, commit 9d676b6
   :header-rows: 1
   :widths: 20 30 6 16 10 18

   * - part
     - command
     - runs
     - wall s, median (min to max)
     - CPU s, median
     - cores it uses
   * - gm/ID tables, 10 sweeps
     - ``rm -rf build/gmid && make gmid JOBS=4``
     - 2
     - 91.4 (82.0 to 100.8)
     - 207.7
     - 4 ngspice processes, one thread each
   * - views (sizing, netlist, predictions, GDS)
     - ``make views``, tables present
     - 3
     - 15.7 (15.3 to 20.7)
     - 16.6
     - 1
   * - pytest, 221 tests
     - ``python3 -m pytest -q``
     - 3
     - 39.9 (39.5 to 40.9)
     - 57.6
     - up to 2 ngspice processes at once
   * - signoff, group drawn (drc, lvs, pex, lef)
     - ``signoff run signoff/mdac.toml --only drawn``
     - 3
     - 9.3 (8.8 to 9.3)
     - 13.2
     - signoff's choice
   * - signoff, group spec (ota_gain at 5 corners)
     - ``signoff run signoff/mdac.toml --only spec``
     - 3
     - 3.9 (3.1 to 4.0)
     - 9.2
     - signoff's choice
   * - signoff, group project (lock, rebuilt, goals, faults)
     - ``signoff run signoff/mdac.toml --only project``
     - 3
     - 40.1 (37.8 to 41.8)
     - 91.3
     - signoff's choice
   * - signoff, whole run
     - ``signoff run signoff/mdac.toml``
     - 3
     - 31.9 (31.5 to 33.3)
     - 78.9
     - signoff's choice
   * - .ci/run, whole (venv, pip, make test)
     - ``HOME=$(mktemp -d) bash .ci/run`` on a fresh clone
     - 1
     - 215
     - 375 (user)
     -

Benches and faults
------------------

.. list-table:: Benches of the signoff group spec, commit 9d676b6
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
     - 3.9 s of wall time for the group, the 5 runs side by side

The signoff group project holds 8 fault entries. Three of them run (ota_pair_quarter_gain,
ota_pair_quarter_settling and router_spacing_cut). Each copies the project, applies its patch, runs ``make views``
(about 16 s) and then its one check. The other 5 stop at their missing patch.

Not measured yet
----------------

The stage benches (current, settling, noise, offset, cal, psrr, loopgain, geometry) and their faults are not
measured yet. Finding DR13 puts them near 180 core-minutes of ngspice. No 2-core machine has been measured.
