# Design-time runs of the stage-3 step and the MUX restores

Each line is one `signoff sim` run of one bench at one corner on this machine, with the commit whose
netlists it used. None of them is a sign-off; the clean-clone CI run that follows is.

## `lsb`, stage-3 configuration (`signoff sim signoff/wrasa_stage3.toml lsb --corner C`)

| Commit | Lead | tt | ss | ss_cold | ff |
| --- | --- | --- | --- | --- | --- |
| 281481a (earlier MUX), `--at lead=300p` | 300 ps | | 65.871 | 65.845 | |
| 23f5ec2 (restores gated by their own leg, keeper gated by out) | 300 ps | 40.395 | 64.197 | 63.967 | 27.009 |
| 3d642c5 (restores gated by their own leg, series keeper) | 300 ps | 40.330 | 63.793 | 63.537 | 26.977 |

## `convert` (`signoff sim signoff/wrasa.toml convert --corner C`), commit 3d642c5

| Figure | tt | ss | ss_cold | ff |
| --- | --- | --- | --- | --- |
| `lsb_ps` | 40.324 | 63.795 | 63.545 | 26.988 |
| `code_error_lsb` | 1 | 64 | 64 | 1 |
| unconverted / late, of 21 | 0 / 0 | 10 / 10 | 10 / 10 | 0 / 0 |
| `cycle_ns` as printed | 3.9467 | 6.6876 | 6.3529 | 5.4710 |
| `cycle_ns`, transients analysed again by the bench of 2fba429 | 3.9467 | 6.6876 | 6.3503 (over every frame) | 2.7344 |
| `step_error_lsb` | 0.0901 | 0.0524 | 0.0720 | 0.0491 |
| `setup_margin_ps` | 357.3 | 607.9 | 723.0 | 233.8 |
| `balance_codes_off` | 0 | 2 | 2 | 0 |
| `power_mw` | 2.4290 | | | 3.1021 |

## `calmode` (`signoff sim signoff/wrasa.toml calmode --corner C`), netlists of 3d642c5

| Figure | tt | ss | ss_cold | ff |
| --- | --- | --- | --- | --- |
| `cal_shift_lsb` | 0.01080 | 0.00790 | 0.00274 | 0.01813 |
| `cal_flag_v` | 0.00743 | 0.00665 | 0.00686 | 0.00895 |

With the keeper gated by out (commit 23f5ec2) `calmode` read 0.02096 at ff and `convert` at tt read
`cycle_ns` 5.4505, both recorded in `doc/failures.rst`.

## `pdtrim` at ff (`signoff sim signoff/wrasa.toml pdtrim --corner ff`), commit 23f5ec2

Trimmed offset 0.0037 to 0.0876 LSB over 8 samples, `trim_span_ps` 20.98, `pd_overlap_v` 0.036. The
select loads of this bench did not change from 23f5ec2 to 3d642c5; the bench was not run on 3d642c5.
