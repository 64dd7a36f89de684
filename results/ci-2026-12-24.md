# CI record, 2026-12-24

A clean clone of commit f1c30b5 ran `.ci/run` with an empty HOME and `CI=true`, with `../shared`
beside it, on this machine (8 cores). It exited 0 after 3287 s (54.8 minutes).

| Configuration | Verdict |
| --- | --- |
| `make test` | 149 passed |
| `signoff/wrasa.toml` | SIGNOFF OPEN, spec 12 of 24 items passed, every failing item on the pending list, fault caught |
| `signoff/wrasa_stage3.toml` | SIGNOFF PASS |
| `signoff/wrasa_unit.toml` | SIGNOFF PASS, fault caught |

| Figure | tt | ss | ss_cold | ff |
| --- | --- | --- | --- | --- |
| `lsb_range`, `lsb` deck (ps) | 40.3251 | 63.7954 | 63.5447 | 26.9892 |
| `lsb_extracted`, stage-3 configuration (ps) | 40.3299 | 63.7934 | 63.5374 | 26.977 |
| `lsb_unit`, extracted unit (ps) | 39.8715 | 63.4757 | 62.9398 | 26.7065 |
| `code_error_lsb` | 1 | 64 | 64 | 1 |
| `cycle_ns` | 3.9467 | 6.6876 | 6.2358 | 2.7344 |
| `step_error_lsb` | 0.0906 | 0.0524 | 0.072 | 0.0498 |
| `setup_margin_ps` | 357.248 | 607.9055 | 722.9726 | 233.7815 |
| `balance_codes_off` | 0 | 2 | 2 | 0 |
| `power_mw` | 2.429 | | | |
| `trim_span_ps` | 28.6816 | 42.2754 | 34.6875 | 20.9766 |
| trimmed PD offset, worst of 8 samples (LSB) | 0.0988 | 0.0952 | 0.0747 | 0.0876 |
| `pd_overlap_v` | 0.0267 | 0.0236 | 0.0213 | 0.0359 |
| `late_margin_ps` | 1379.62 | 1927.17 | 1630.55 | 804.47 |
| `flags_at_1lsb` | 0 | 0 | 0 | 0 |
| `cal_shift_lsb` | 0.0107968 | 0.00789628 | 0.00274275 | 0.0181256 |
| `cal_flag_v` | 0.00743095 | 0.00665346 | 0.00685769 | 0.00894537 |
| unit sigma/mean, 30 samples | 0.01205 | 0.013822 | | |

`power_mw` is judged at tt alone and unit sigma at tt and ss alone.
