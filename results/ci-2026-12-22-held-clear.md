# CI run of 2026-12-22 on the held clear and the compact stage 3

Command: `git clone` of the project at commit 437dd95, then `.ci/run` in the clone with an empty HOME
and `CI=true`, on this 8-core machine. Log: `results/ci-2026-12-22-held-clear.log`. The per-corner
output of `convert` and `decision` from this run is in `results/corners/`.

Wall time: 2042 s (34.0 min), over the 30-minute aim; the `wrasa` specification took 1910 s of it.
Exit 0. Verdicts: `wrasa` SIGNOFF OPEN, `wrasa_stage3` SIGNOFF OPEN, `wrasa_unit` SIGNOFF PASS.

Extracted unit (`lsb_unit`): 39.85 ps tt, 63.44 ps ss, 62.90 ps ss_cold, 26.70 ps ff.
Stage 3 (`lsb_extracted`, open until every cell of the deck is drawn): 41.16 ps tt, 63.96 ps ss,
60.11 ps ss_cold, 28.17 ps ff.
Unit and stage 3: KLayout DRC zero errors, netgen LVS match, Magic extraction run.
Faults: the unit output PMOS width fault was caught by `lsb_range`, and the unit layout fault by LVS.

## Specification table of `wrasa`

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| `code_typ` | at most 1 LSB | 64 | tt | missed, 8 of 21 conversions lost |
| `code_corners` | at most 1 LSB | 64 | tt, ss, ss_cold (ff 1) | missed |
| `cycle` | at most 4 ns | 7.72 | ss_cold (tt 4.89, ss 7.71, ff 3.31) | missed |
| `power` | at most 1.2 mW | 1.338 | tt | missed |
| `rate_400` (stretch) | at most 2.5 ns | 4.885 | tt | missed |
| `lsb_range` | 25 to 65 ps | 63.96 | ss (28.17 at ff) | met |
| `pd_offset` | at most 0.25 LSB | 0.139 | ff sample 7 | met |
| `cal_shift` | at most 0.02 LSB | 0.0073 | ff | met |
| `cal_flag` | at most 0.2 V | 0.0020 | ff | met |
| `flop_setup` | at least 0 ps | 40.2 | tt (52.7 at ss_cold) | met |
| `trim_span` | at least 20 ps | 31.0 | ff | met |
| `pd_exclusive` | at most 0.2 V | 0.072 | ff | met |
| `step_error` | at most 0.25 LSB | 1.43 | ss_cold (tt 0.28, ss 0.46, ff 0.27) | missed |
| `balance_codes` | at most 0 | 4 | ss (tt 1, ss_cold 2, ff 0) | missed |
| `flag_at_1lsb` | at most 0 | 0 | every corner | met |
| `late_decision` | at least 0 ps | 864 | ff | met |
| `unit_sigma` | at most 0.025 | 0.0179 | ss, 30 samples | met |
| `lsb_agreement`, `dnl`, `inl`, `ssp`, `cal_bench`, `cal_reset`, `cal_setup`, `cal_hold`, `cal_route` | | | | not measured, not built yet |

## Repeat after the review

A second clean clone, of commit 1cbca66 (the review's clean-ups of `tools/layout.py` and
`wrasa/convert.py`, which leave the drawn shapes and the benches unchanged), ran `.ci/run` the same
way and exited 0 in 2011 s (33.5 min), the specification taking 1874 s. The verdicts were the same,
and every figure in `build/signoff/wrasa/spec/values.csv` was equal to this run's. Log:
`results/ci-2026-12-22-review.log`.
