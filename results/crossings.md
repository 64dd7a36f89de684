# Crossed corners

`make crossings` runs the shortest bench of each block (`unit_chain` for the unit, `lsb` for a stage
between its neighbours with the fronts and strobe, `calmode` for calibration and the flags, `pdtrim` for
the detector, trim and latch) at the corners of `bench/crossings.toml`, outside CI. The command of each
corner is the first line of its file in `results/crossings/`, for example

    signoff sim bench/crossings.toml unit_chain lsb calmode pdtrim --corner ff_hot_low

The run recorded here was made on 2026-12-22 on commit a88390f: the extracted unit and stage 3
(its leg ends drawn equal), the other stages with stage 3's extracted wiring, and the strobe that holds
`clr` until stage 6 has reset. The passive corners change nothing, since no block uses a resistor,
capacitor or bipolar device of the kit, so the two tt rows are equal.

| Corner | Unit rise (ps) | Stage-3 LSB (ps) | `cal_shift_lsb` | `cal_flag_v` (V) | Trimmed offset (LSB) | Trim span (ps) | Both detector outputs (V) | Unit charge (fC) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff, 1.08 V, 125 C, best passives (`ff_hot_low`) | 41.4 | 42.6 | 0.0052 | 0.0014 | 0.018 | 49.2 | 0.066 | 16.6 |
| ss, 1.08 V, 125 C, best passives (`ss_best_passives`) | 63.4 | 61.7 | 0.0047 | 0.0014 | 0.004 | 59.3 | 0.056 | 15.9 |
| ff, 1.32 V, -40 C, worst passives (`ff_worst_passives`) | 26.7 | 28.2 | 0.0073 | 0.0020 | 0.005 | 31.0 | 0.072 | 20.2 |
| tt, best passives (`tt_best_passives`) | 39.9 | 41.2 | 0.0068 | 0.0017 | 0.001 | 41.1 | 0.060 | 17.9 |
| tt, worst passives (`tt_worst_passives`) | 39.9 | 41.2 | 0.0068 | 0.0017 | 0.001 | 41.1 | 0.060 | 17.9 |

Every block worked at every crossing, and every row that these benches measure was met: the LSB
stayed inside 25 to 65 ps, `cal_shift_lsb` below 0.02 LSB, the flag level below 0.2 V and the
trimmed offset below 0.25 LSB. The unit's charge, 15.9 to 20.2 fC a conversion, is above the unit's
15 fC budget here as at the specification's corners; it is a block target, not a row.

The earlier run of the schematic design of commit 21d9d0f (unit output PMOS 1.05 um, 0.3 um
calibration pull-ups, no layout) read `cal_shift_lsb` 0.32 to 0.40 LSB at every crossing, and
`pdtrim` stopped at `ss_best_passives` on a +/-40 ps flip bracket. Both were mended before this run
(`doc/failures.rst`).

## The converter at the crossings

`make crossings-convert` runs `convert` at four crossings of supply and temperature and judges the
rows `cycle` (at most 4 ns) and `code_crossings` (every code within 1 LSB) there. The figures below
are from `signoff sim bench/crossings.toml convert --corner CORNER` on the netlists of commit
d3401fc, one run a corner; each run's log is `results/crossings/convert_CORNER.txt`, its command
on the first line.

| Corner | LSB (ps) | `cycle_ns` | Conversions without their own `dclk`, of 21 | `code_error_lsb` | `step_error_lsb` |
| --- | --- | --- | --- | --- | --- |
| tt, 1.08 V, -40 C (`tt_cold_low`) | 51.07 | 4.7708 | 7 | 64 | 0.027 |
| tt, 1.08 V, 125 C (`tt_hot_low`) | 51.04 | 4.7299 | 7 | 64 | 0.057 |
| ff, 1.08 V, 125 C, best passives (`ff_hot_low`) | 41.58 | 3.8519 | 0 | 1 | 0.035 |
| ss, 1.32 V, 125 C, worst passives (`ss_hot_high`) | 42.09 | 3.9393 | 0 | 1 | 0.022 |

At typical transistors and 1.08 V the unit is 51 ps, so the 4 ns frame holds 78 units, and a
full-scale conversion takes about 93: conversions run into the next frame and about every second
one is lost. Both rows are listed in `signoff/pending`, and the three attempts at them are in
`doc/failures.rst`. On the netlists of commit e878c2a the same bench read 4.9512 ns at `tt_hot_low`
and 5.063 ns at `tt_cold_low`, also with 7 conversions lost at each.
