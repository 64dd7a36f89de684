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

## CI run of commit 3f76522

The project's CI ran `.ci/run` on commit 3f76522 and failed after 5200 s (`signoff run
signoff/wrasa.toml`: 5 of 24 spec items passed, 5017 s). What it printed, in short:

- `code_typ`: 2 LSB at tt (the 62/63 edge conversion read 61; `doc/failures.rst`, codes 2 LSB off
  near full scale at tt).
- `pd_offset`, `trim_span`, `pd_exclusive`: no value at ss_cold, "detector not reset after the clear
  at -5.859 ps, code 4" and, in the mismatch samples, "op reads 0.792 V, neither 0 nor 1"
  (`doc/failures.rst`, late decisions cut short in pdtrim at ss_cold).
- `flag_at_1lsb`, `late_decision`: no value at ss_cold, "stage 3: flag set up to 111.7 ps from
  balance" (`doc/failures.rst`, flags set from power-up in the decision bench at ss_cold).
- `code_corners` 64 LSB at ss, `cycle` 6.7478 ns at ss_cold, `power` 2.4524 mW at tt, and the model
  and logic rows, all on the pending list.

A `signoff sim signoff/wrasa.toml convert --corner tt` run of the same commit on this machine gave
the same codes: 62/63 edge 61, `cycle_ns` 3.9858, `power_mw` 2.4524 (8.17 pC a conversion),
`step_error_lsb` 0.519, `balance_codes_off` 0, every conversion with its own `dclk`.

## Clean clone of commit 5135db2

`git clone` of the project, then `.ci/run` in the clone with an empty HOME and `CI=true` on this
8-core machine, with `../shared` beside it, from 13:28 to about 15:02 (94 minutes; the `signoff run
signoff/wrasa.toml` spec group took 5413 s). Verdicts: `wrasa` SIGNOFF OPEN (12 of 24 spec items
passed, every failing one on the pending list), `wrasa_stage3` SIGNOFF PASS, `wrasa_unit` SIGNOFF
PASS; `make test` passed.

| Bench | Figure | tt | ss | ss_cold | ff |
| --- | --- | --- | --- | --- | --- |
| `convert` | `code_error_lsb` | 1 | 64 | 64 | 1 |
| `convert` | conversions without their own `dclk`, of 21 | 0 | 10 | 10 | 0 |
| `convert` | `cycle_ns` (ns) | 3.9747 | 6.7431 | 6.7543 | 2.7422 |
| `convert` | `step_error_lsb` | 0.2145 | 0.1691 | 0.1590 | 0.2282 |
| `convert` | `balance_codes_off` | 0 | 2 | 2 | 0 |
| `convert` | `setup_margin_ps` (ps) | 346.9 | 710.8 | 720.4 | 239.2 |
| `convert` | `power_mw` (mW) | 2.4346 | | | 3.1128 |
| `lsb` | `lsb_ps` (ps) | 39.136 | 60.056 | 55.863 | 27.128 |
| `pdtrim` | `offset_trimmed_lsb`, nominal | 0.0927 | 0.0939 | 0.0671 | 0.1086 |
| `pdtrim` | `trim_span_ps` (ps) | 28.62 | 42.22 | 34.69 | 20.95 |
| `pdtrim` | `pd_overlap_v` (V) | 0.0267 | 0.0236 | 0.0213 | 0.0360 |
| `decision` | `flags_at_1lsb` | 0 | 0 | 0 | 0 |
| `decision` | `late_margin_ps` (ps) | 1169.4 | 1836.6 | 1487.8 | 950.6 |
| `calmode` | `cal_shift_lsb` | 0.0117 | 0.0080 | 0.0025 | 0.0169 |
| `calmode` | `cal_flag_v` (V) | 0.0075 | 0.0066 | 0.0069 | 0.0089 |

The worst trimmed offset of the mismatch samples was 0.0988 LSB. The trim span at ff, 20.95 ps, is
close to its 20 ps row.
