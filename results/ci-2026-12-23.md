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
It had not finished when this record was written: `convert` had finished at tt, ss and ff after about
50 minutes, while `convert` at ss_cold, `pdtrim` and `decision` were still running. Every conversion
at tt and ff was within 1 LSB of its ideal code except the one with `in_b` silent, which gave no
`dclk` (`doc/failures.rst`, conversion with a silent input never cleared), so `code_error_lsb` read 64
there. `convert` printed:

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| LSB from the `lsb` deck (ps) | 39.13 | | 27.13 |
| `code_error_lsb` | 64 | 64 | 64 |
| conversions without their own `dclk`, of 21 | 1 | 10 | 1 |
| `cycle_ns` (ns) | 3.983 | 6.110 | 2.736 |
| worst flip-flop setup margin (ps) | 365.0 | 649.6 | 250.2 |
| `balance_codes_off` | 0 | 2 | 0 |
| `step_error_lsb` | 0.518 | 1.131 | 0.096 |
| PD1 balance point (ps) | -4.165 | | |

At tt the slowest conversion (code 0) ran, from its earlier edge in units of 39.13 ps: later edge
31.5, fronts 33.4, stages 1 to 5 at 41.9, 50.2, 58.2, 66.6 and 76.1, stage-6 decision 82.4, `clr`
88.3, `dclk` 97.5, idle 101.8, re-armed 99.0. Its charge a conversion at tt was 2.60 pC on `vdd`,
1.94 pC on `vddl`, 2.94 pC on `vddc` and 0.68 pC on `vddp`, 8.16 pC in all against the 3.6 pC budget;
`power_mw` was not printed, because one conversion did not convert.
