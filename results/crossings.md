# Crossed corners

`make crossings` runs the shortest bench of each block (`unit_chain` for the unit, `lsb` for a stage
between its neighbours with the fronts and strobe, `calmode` for calibration and the flags, `pdtrim` for
the detector, trim and latch) at the corners of `bench/crossings.toml`, outside CI. The command of each
corner is the first line of its file in `results/crossings/`, for example

    signoff sim bench/crossings.toml unit_chain lsb calmode pdtrim --corner ff_hot_low

The run recorded here was made on 2026-12-22 on the schematic design of commit 21d9d0f: unit output
PMOS 1.05 um, 0.3 um calibration pull-ups in the detector, no layout. It was not repeated on the later
design (1.6 um unit, 6 um calibration pull-ups, extracted unit and stage 3), so it shows how the blocks
behaved at the crossings then, not the figures of the design now.

| Corner | Unit rise (ps) | Stage-3 LSB (ps) | `cal_shift_lsb` | `cal_flag_v` (V) | Trimmed offset (LSB) | Trim span (ps) | Both detector outputs (V) | Unit charge (fC) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff, 1.08 V, 125 C, best passives (`ff_hot_low`) | 39.8 | 42.2 | 0.324 | 0.0049 | 0.035 | 64.9 | 0.066 | 13.9 |
| ss, 1.08 V, 125 C, best passives (`ss_best_passives`) | 60.0 | 63.7 | 0.400 | 0.0040 | no value | no value | no value | 13.0 |
| ff, 1.32 V, -40 C, worst passives (`ff_worst_passives`) | 26.1 | 28.1 | 0.368 | 0.0052 | 0.022 | 41.2 | 0.072 | 17.2 |
| tt, best passives (`tt_best_passives`) | 38.4 | 41.0 | 0.399 | 0.0043 | 0.013 | 55.2 | 0.061 | 15.0 |
| tt, worst passives (`tt_worst_passives`) | 38.4 | 41.0 | 0.399 | 0.0043 | 0.013 | 55.2 | 0.060 | 15.0 |

Every block worked at every crossing, with two misses:

- `cal_shift_lsb` read 0.32 to 0.40 LSB against the 0.02 LSB row at every crossing, as it did at the
  specification's corners then. The cause, the MUX's coupling on a weakly held short select, and the fix,
  6 um calibration pull-ups, are in `doc/failures.rst`; the fix came after this run.
- `pdtrim` stopped at `ss_best_passives` because code 7's flip point lay beyond the search's +/-40 ps
  bracket. The bracket is +/-120 ps since commit 21d9d0f, and `pdtrim` at ss then read a trim span of
  79 ps; this crossing was not rerun.

The two tt crossings give equal figures because no block holds a resistor or a MIM capacitor, so only
the extracted wiring, which this schematic run does not have, could see the passive corners.
