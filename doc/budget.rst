# CI budget (DR13)

Wall and CPU seconds of each part of `.ci/run`, whole-process figures: median of the counted runs, each after the
one before had finished (nothing else ran beside them). Same figures with public tools: `/usr/bin/time -v CMD`.
Machine: 8 cores (Intel Xeon, 2.0 GHz), 24 GiB. Clone of commit 9d676b6, its venv on PATH, an empty HOME.
This is a benchmark, not a test: no CI step checks a time.

Limits of the plan (architecture section 10): .ci/run ≤ 60 min wall on 8 cores, ≤ 100 min on 2 cores; CI stops at 120.

| part | command | runs | wall s (min–max) | CPU s (median) | cores it uses |
|---|---|---|---|---|---|
| gm/ID tables, 10 sweeps | `rm -rf build/gmid && make gmid JOBS=4` | 2 | 91.4 (82.0–100.8) | 207.7 | 4 ngspice processes, one thread each |
| views (sizing, netlist, predictions, GDS) | `make views` (tables present) | 3 | 15.7 (15.3–20.7) | 16.6 | 1 |
| pytest (221 tests) | `python3 -m pytest -q` | 3 | 39.9 (39.5–40.9) | 57.6 | up to 2 ngspice at once |
| signoff, group drawn (drc, lvs, pex, lef) | `signoff run signoff/mdac.toml --only drawn` | 3 | 9.3 (8.8–9.3) | 13.2 | signoff's choice |
| signoff, group spec (ota_gain at 5 corners) | `signoff run signoff/mdac.toml --only spec` | 3 | 3.9 (3.1–4.0) | 9.2 | signoff's choice |
| signoff, group project (lock, rebuilt, goals, faults) | `signoff run signoff/mdac.toml --only project` | 3 | 40.1 (37.8–41.8) | 91.3 | signoff's choice |
| signoff, whole run | `signoff run signoff/mdac.toml` | 3 | 31.9 (31.5–33.3) | 78.9 | signoff's choice |
| .ci/run, whole (venv, pip, make test) | `HOME=$(mktemp -d) bash .ci/run` on a fresh clone | 1 | 215 | 375 (user) | |

Bench by bench (signoff group spec), commit 9d676b6:

| bench | cell | corners | samples | conversions | seconds |
|---|---|---|---|---|---|
| ota_gain | mdac_ota (extracted) | 5 | 1 | none (.op and two AC runs) | the 5 runs side by side: 3.9 s wall for the group (row above) |

Faults (group project): 8 entries; 3 run (ota_pair_quarter_gain, ota_pair_quarter_settling, router_spacing_cut),
each a copy of the project, the patch and `make views` (about 16 s), then the one check; 5 stop at their missing patch.

Not measured yet: the stage benches (current, settling, noise, offset, cal, psrr, loopgain, geometry) and their
faults, which the design review puts near 180 core-minutes of ngspice; a 2-core machine was not measured.
