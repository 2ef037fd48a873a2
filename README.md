# klamdacsizer

klamdacsizer sizes the 4-bit MDAC first stage of a low-power pipeline ADC on SKY130 (nfet_g5v0d10v5,
pfet_g5v0d10v5, cap_mim_m3_1; 3.3 V, 200 kS/s, 25 uA) from a specification file, and writes its views:
gm/ID tables, sizes, netlists, bench decks, predictions at every corner, and layout drawn with klayout.db from its
own primitives. The stage sits in front of a behavioural 10-bit back end with foreground digital self-calibration.

Built so far: the whole stage sized and netlisted (doc/stage.rst): the OTA core `mdac_ota` with its layout and
bench `ota_gain` (doc/ota.rst), the capacitor array `mdac_array`, the comparator `mdac_comparator`, and
`mdac_stage` with its switches, SC CMFB, replica reference, ladder and DAC control. The benches `loopgain`,
`current`, `settling`, `noise` (doc/noise.rst) and `offset` (doc/offset.rst) run on the schematic until the cells
are drawn, and `trnoise`, `conversions` (doc/conversions.rst) and `common_mode` (doc/common_mode.rst) run outside
CI. The behavioural pipeline with its coherent FFT is in klamdacsizer/behav (doc/pipeline.rst). The open items of
the specification are listed in `signoff/pending`.

## Commands

    make          # the main job on the embedded specification (specs/mdac_sky130.toml)
    make test     # the views, pytest beside `signoff run signoff/mdac.toml`, then prints signoff/pending
    make verify   # each compared prediction against ngspice on the schematic; writes doc/predictions.rst
    SPEC=path make verify   # another specification against its own fields; writes build/specs/PATH/verify.rst
    make mc       # 400 comparator offset samples a corner in build/mc, then mean, sigma, A_VT and histograms
    make conversions   # normal-mode conversions of the stage at the five corners (about 7 minutes a corner)
    python -m klamdacsizer.behav fft --out build/behav   # the nominal pipeline's spectrum and figures
    python -m klamdacsizer.behav fraction-bits   # ENOB against the correction table's fraction bits
    python -m klamdacsizer.behav phases          # ENOB of a 4096-sample record over 200 phases

The first of them makes the project's virtual environment, build/venv, from pyproject.toml (its dependencies and
the test extra, from PyPI) with the `python3` on PATH, and every later recipe, post script and signoff bench runs
with it. The project itself is not installed into it: every command runs from the project's root.

`make` builds the gm/ID tables (build/gmid, both fets at tt, ss, ff, sf and fs, 13 finger widths, and their noise;
several minutes) once, sizes the stage, writes every view under build/ and copies the netlists, bench decks and prediction file to
cells/, benches/ and views/, where `[[rebuilt]]` in signoff/mdac.toml compares them. `make gmid` rebuilds the
tables. `SPEC=path make views` sizes another specification inside the project and writes its views under
build/specs/PATH/ (its path without `.toml`), never over the default's. The tables of build/gmid are swept at
27 °C. A specification at another `[supply] temp_c` needs `make views TEMP=85`, which sweeps the gm/ID and noise
tables at 85 °C into build/gmid_85C once and sizes with them, or `make views TABLES=folder` with tables swept
elsewhere. Only the default specification on build/gmid is copied to cells/, benches/ and views/. A missing,
garbled or out-of-range field, a current over the budget, a gain or phase margin out of reach, or tables swept at
another temperature stops the sizing with an error naming the field, and nothing is written.

`make verify` runs each bench with predicted figures through `signoff sim --schematic` at every corner (the offset
bench with the 40 samples of its rows) and writes doc/predictions.rst. It fails when a miss has no
`klamdacsizer:predict:schematic:BENCH:FIGURE` row on signoff/pending, or when such a row is met everywhere. It also
fails when a figure of a corner table of the prediction file is neither compared nor named on the
`klamdacsizer:predict:schematic:uncompared:TABLE` row of its table, and
`build/venv/bin/python -m klamdacsizer.verify --uncompared` prints the rows that the views need. `make mc`
writes one run folder a corner and seed with its own deck and run script, so that another scheduler can run them in
place of `make -j`; `MC_JOBS` sets the processes.

## Verifying another specification

`SPEC=path make verify` sizes the specification as `make views` does and runs the same benches at every corner on
its own views. It writes build/specs/PATH/signoff/mdac.toml, a configuration that takes the benches and cells of
signoff/mdac.toml and points them at the variant's netlists, decks and prediction file. Its corners are the five
process corners at the variant's supply and temperature, and it includes no locked file. The committed views and
doc/predictions.rst are not touched.

Each predicted figure is judged against its prediction with the same 20 % bound as the default's, and the figures
below against the fields of the variant's own file. A figure exactly at its field meets it.

| field | figure | bound |
|---|---|---|
| `accuracy.settling_error_pct_fs` | `settling.error_pct_fs` | at most |
| `noise.budget_uvrms` | `noise.input_uvrms` | at most |
| `supply.current_budget_ua` | `current.total_ua` | at most |
| `accuracy.ota_gain_min_db` | `ota_gain.dc_gain_db` | at least |

The table is printed and written to build/specs/PATH/verify.rst with the worst corner of each field. Any miss
fails the target, and so do views older than the file, a bench that did not run and a figure that can't be read.
A whole run takes about as long as the default's `make verify`, in which the settling bench alone takes about 8
minutes a corner on one thread and the offset bench runs 200 samples.
`build/venv/bin/python -m klamdacsizer.verify --spec path --bench current --corner ff`, with build/venv/bin first on
PATH as make puts it, runs one bench at one corner.

## Run time and cores

The whole CI run, `HOME=$(mktemp -d) bash .ci/run` on a fresh clone, builds the venv and the tables and then runs
`make test`. It took 39.3 minutes on 8 cores at commit 3a40ee8 (doc/budget.rst).

`make test` uses every core. `JOBS=N` sets the ngspice processes of the gm/ID tables and the cores of `signoff run`
in `make test` and of `signoff sim` in `make verify`. pytest does not take it. It runs its tests one after another
beside signoff, and a few of them start two or three ngspice processes, so `make test` runs a few processes more
than JOBS while pytest lasts.

## Tools the project needs

- `signoff`: the project's sign-off (DRC, LVS, R/C extraction, benches on the extracted netlists, planted faults,
  lock). Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything failing is on the
  pending list.
- ngspice, Magic, Netgen and KLayout, and the SKY130 kit under `$PDK_ROOT` (sky130A).
- Python 3.11 or later with its venv module, and access to PyPI on the first run.

CI: `bash .ci/run` installs the Debian packages it uses and runs `make test`.

## Layout of the repository

    klamdacsizer/   spec.py, kit.py (models, corners, model library), gmid/ (sweeps, tables, look-up),
                    sizing/ (stage plan, OTA, noise, array, switches, comparator, ladder, CMFB, logic, timing,
                    settling, stage), netlist/ and benches/ (Jinja2), layout/ (rule table, primitives,
                    router, cells), sim/ (ngspice runs), predict.py, post/ (bench post scripts), behav/
                    (behavioural pipeline, FFT, DNL and INL), mc.py (make mc), verify.py (make verify)
    specs/          the embedded default specification
    cells/          generated netlists (committed; first line names the generator)
    benches/        generated ngspice decks (committed; the title line names the generator)
    views/          generated prediction file (committed)
    signoff/        mdac.toml, mdac.limits.toml (locked copy), pending (the open items)
    tests/          pytest; cases/ written here, faults/ planted faults
    doc/            design_review.rst (the review table), stage.rst, ota.rst, noise.rst, offset.rst,
                    conversions.rst, common_mode.rst, pipeline.rst, predictions.rst, budget.rst, and the studies'
                    pages corners.rst and cold_start.rst
    studies/        studies of the plan and of design choices, each with a Makefile that prints its figures
