# CI record, 2026-12-24, after the crossings work

A clean clone of commit ca61341 ran `.ci/run` with an empty HOME and `CI=true`, with `../shared`
beside it, on this machine (8 cores). It exited 0 after 3352 s (55.9 minutes).

| Configuration | Verdict |
| --- | --- |
| `make test` | 151 passed |
| `signoff/wrasa.toml` | SIGNOFF OPEN, spec 12 of 24 items passed, every failing item on the pending list, fault caught |
| `signoff/wrasa_stage3.toml` | SIGNOFF PASS |
| `signoff/wrasa_unit.toml` | SIGNOFF PASS, fault caught |

| Figure | tt | ss | ss_cold | ff |
| --- | --- | --- | --- | --- |
| `lsb_range`, `lsb` deck (ps) | 40.1507 | 63.6371 | 63.329 | 27.0082 |
| `lsb_extracted`, stage-3 configuration (ps) | 40.1517 | 63.6379 | 63.335 | 27.0126 |
| `lsb_unit`, extracted unit (ps) | 39.8715 | 63.4757 | 62.9397 | 26.7065 |
| `code_error_lsb` | 1 | 64 | 64 | 1 |
| `cycle_ns` | 3.7642 | 5.8328 | 5.8216 | 2.7376 |
| `step_error_lsb` | 0.0343 | 0.0653 | 0.0695 | 0.0634 |
| `setup_margin_ps` | 205.3052 | 403.4161 | 407.6554 | 166.0536 |
| `balance_codes_off` | 0 | 2 | 2 | 0 |
| `power_mw` | 2.4761 | | | |
| `trim_span_ps` | 28.6523 | 42.2754 | 34.6875 | 20.9766 |
| trimmed PD offset, worst of 8 samples (LSB) | 0.0988 | 0.0952 | 0.0747 | 0.0876 |
| `pd_overlap_v` | 0.0308 | 0.0262 | 0.0226 | 0.0397 |
| `late_margin_ps` | 1274.14 | 1860.41 | 1515.91 | 887.88 |
| `flags_at_1lsb` | 0 | 0 | 0 | 0 |
| `cal_shift_lsb` | 0.00987941 | 0.00822522 | 0.00261456 | 0.0197261 |
| `cal_flag_v` | 0.00750665 | 0.00665003 | 0.00684207 | 0.008926 |
| unit sigma/mean, 30 samples | 0.01205 | 0.013818 | | |

`power_mw` is judged at tt alone and unit sigma at tt and ss alone. At ss and ss_cold 10 of 21
conversions had no `dclk` of their own. CI does not run `bench/crossings.toml`; its figures are in
`results/crossings.md`.
