# klamdacsizer

klamdacsizer sizes the 4-bit MDAC first stage of a low-power pipeline ADC on SKY130 (nfet_g5v0d10v5,
pfet_g5v0d10v5, cap_mim_m3_1; 3.3 V, 200 kS/s, 25 uA) from a specification file, and writes its views:
gm/ID tables, sizes, netlists, bench decks, predictions at every corner, and layout drawn with klayout.db from its
own primitives. The stage sits in front of a behavioural 10-bit back end with foreground digital self-calibration.

Built so far: the whole stage sized and netlisted (doc/stage.rst): the OTA core `mdac_ota` with its layout and
bench `ota_gain` (doc/ota.rst), the capacitor array `mdac_array`, the comparator `mdac_comparator`, and
`mdac_stage` with its switches, SC CMFB, replica reference, ladder and DAC control. The benches `loopgain`,
`current` and `settling` run on the schematic until the cells are drawn. The open items of the specification are
listed in `signoff/pending`.

## Commands

    make          # the main job on the embedded specification (specs/mdac_sky130.toml)
    make test     # pytest, the views, `signoff run signoff/mdac.toml`, then prints signoff/pending

The first of them makes the project's virtual environment, build/venv, from pyproject.toml (its dependencies and
the test extra, from PyPI) with the `python3` on PATH, and every later recipe, post script and signoff bench runs
with it. The project itself is not installed into it: every command runs from the project's root.

`make` builds the gm/ID tables (build/gmid, both fets at tt, ss, ff, sf and fs, 13 finger widths, and their noise;
several minutes) once, sizes the stage, writes every view under build/ and copies the netlists, bench decks and prediction file to
cells/, benches/ and views/, where `[[rebuilt]]` in signoff/mdac.toml compares them. `make gmid` rebuilds the
tables. `SPEC=path make views` sizes another specification inside the project and writes its views under
build/specs/PATH/ (its path without `.toml`), never over the default's. A missing, garbled or out-of-range field,
a current over the budget, a gain or phase margin out of reach, or tables swept at another temperature stops the
sizing with an error naming the field, and nothing is written.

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
                    router, cells), sim/ (ngspice runs), predict.py, post/ (bench post scripts)
    specs/          the embedded default specification
    cells/          generated netlists (committed; first line names the generator)
    benches/        generated ngspice decks (committed; the title line names the generator)
    views/          generated prediction file (committed)
    signoff/        mdac.toml, mdac.limits.toml (locked copy), pending (the open items)
    tests/          pytest; cases/ written here, faults/ planted faults
    doc/            design_review.rst (the review table), stage.rst, ota.rst, budget.rst
    studies/        studies of the plan and of design choices, each with a Makefile that prints its figures
