# CI runs of 2026-12-23 on the direct clear

## Clean clone of commit 8d904d8

Command: `git clone` of the project, then `.ci/run` in the clone with an empty HOME and `CI=true`, on
this 8-core machine, with `../shared` beside it. `make test` passed (144 tests) and `make layout` drew
the unit and stage 3. The run was stopped by hand after about 34 minutes, once every `pdtrim` corner
had failed with "detector not reset after the clear" (`doc/failures.rst`, benches whose strobe never
fired), so it gave no verdict. The benches that had finished, on netlists that the later commits leave
unchanged:

| Bench | Figure | tt | ss | ss_cold | ff |
| --- | --- | --- | --- | --- | --- |
| `lsb` | `lsb_ps` (ps) | 39.13 | 60.06 | 55.86 | 27.13 |
| `lsb` | `clear_width_ps` (ps) | 373 | 571 | 550 | 251 |
| `lsb` | stage 3's flag in the deck (V) | 0.025 | 0.308 | 0.875 | 0.030 |
| `calmode` | `cal_shift_lsb` | 0.0116 | 0.0080 | 0.0025 | 0.0169 |
| `calmode` | `cal_flag_v` (V) | 0.0075 | 0.0066 | 0.0069 | 0.0089 |

The `lsb` deck's interval is 40 ps, about 0.65 LSB at the slow corners, where stage 3's detector is late
enough at N_ref = 4 that the deck's flag rises (0.875 V at ss_cold) and the step it reads is shorter
than four units.

Before it, `signoff run signoff/wrasa_stage3.toml` in the project tree on the same netlists ended
SIGNOFF PASS: DRC and LVS passed, and `lsb_extracted` read 39.14 ps at tt, 60.06 ps at ss, 55.87 ps at
ss_cold and 27.13 ps at ff, on 2516 um2.

## Clean clone of commit 047b675

The same command on the commit that feeds those decks' strobe from the decision was started at 06:56.
It had not finished when this record was written: after 26 minutes `convert` was still running at every
corner, `pdtrim` was on its tt samples and `decision` had not started, because each bench now runs
several transients at once and the 8 cores were shared with other simulations. Its figures are not
recorded here.
