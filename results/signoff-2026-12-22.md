# Sign-off run of 2026-12-22

Command: `signoff run signoff/wrasa.toml -j 8` in the project root, 38 min 16 s wall, 261 core-minutes. All figures are from the schematic (no layout is drawn yet).

Verdict before the pending list was written: `SIGNOFF FAIL` (2 passed; failed: spec). The failing items are the rows listed in signoff/pending.

## Specification table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| every code within 1 LSB of ideal, whole converter on transistors, typical | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| every code within 1 LSB of ideal at every corner, middle stage extracted | at most 1 |  | LSB |  |  |  | not measured |
| conversion with its reset completes within the 4 ns period (250 MS/s) | at most 4 |  | ns |  |  |  | not measured |
| supply power at 250 MS/s, typical, on transistors | at most 1.2 | 3.3462 | mW | tt | 3.3462 | 3.3462 | missed on the schematic |
| model LSB against the LSB fitted to the transistor codes | at most 10 |  | % |  |  |  | not measured |
| conversion with its reset within 2.5 ns (400 MS/s), typical | at most 2.5 | 3.9642 | ns | tt | 3.9642 | 3.9642 | missed on the schematic (stretch) |
| LSB from the extracted unit of the middle stage | at least 25, at most 65 | 63.116 | ps | ss | 27.299 | 63.116 | met on the schematic |
| phase-detector offset after trim, schematic mismatch, loaded by its MUXes | at most 0.25 | 0.0896 | LSB | ff sample 7 | 0.0022 | 0.0896 | met on the schematic |
| worst DNL after trim, 99th percentile of 200 model samples | at most 0.9 |  | LSB |  |  |  | not measured |
| worst INL after trim, 99th percentile of 200 model samples | at most 1.2 |  | LSB |  |  |  | not measured |
| single-shot precision, model with input-edge jitter and estimated noise | at most 0.75 |  | LSB |  |  |  | not measured (stretch) |
| self-checking calibration bench around the converter model, Icarus | at most 0 |  |  |  |  |  | not measured |
| outputs known after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners, 5% derate, routed | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners, 5% derate, routed | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed calibration block | at most 0 |  |  |  |  |  | not measured |
| interval at PD2's inputs moved by PD1's decision in calibration mode | at most 0.02 | 0.011973 | LSB | ss | 0.0013608 | 0.011973 | met on the schematic |
| stage-6 latch settled before dclk by at least the flip-flop's setup time | at least 0 |  | ps |  |  |  | not measured |
| offset span of the 3-bit trim array, code 0 to 7 | at least 20 | 20.117 | ps | ff | 20.117 | 40.195 | met on the schematic |

## Converter at each corner (convert bench)

### tt

```
corner tt, LSB 40.22 ps, every stage's trim code 100
conversion     interval ps  ideal  code  cycle ns
code 63            1266.88     63    63     3.930
code 0            -1266.88      0     0     3.917
code 63            1266.88     63    63     3.924
code 32              20.11     32    32     3.296
code 31             -20.11     31    31     3.301
code 33              60.33     33    33     3.317
code 1            -1226.66      1     1     3.898
code 62            1226.66     62    62     3.908
code 21            -422.29     21    21     3.506
code 44             502.73     44    44     3.542
code 37             221.20     37    37     3.401
code 26            -221.20     26    26     3.407
+33 LSB            1327.21     63    63     3.953
-33 LSB           -1327.21      0     0     3.948
in_b silent       silent b     63    63     3.964
31/32 edge            0.04     32    32     3.286
47/48 edge          643.54     48    48     3.406
+1.8 ns            1800.00     63    63     4.103
code 0            -1266.88      0     0     3.918
lsb_ps = 40.218
code_error_lsb = 0
inexact_codes = 0
cycle_ns = 3.9642
cycle_over_range_ns = 4.1029
power_mw = 3.3462
lsb_fit_ps = 40.1151
latch_to_dclk_ps = 193.3080
setup_margin_ps = 80.8080
trim1_code = 4
trim2_code = 4
trim3_code = 4
trim4_code = 4
trim5_code = 4
trim6_code = 4
```

### ss

Every other conversion is lost at ss, so each frame's dclk belongs to the conversion of the frame before it, and the codes and cycle times below are shown against the wrong frame.

```
corner ss, LSB 63.12 ps, every stage's trim code 100
conversion     interval ps  ideal  code  cycle ns
code 63            1988.16     63     -         -
code 0            -1988.16      0    63     2.203
code 63            1988.16     63     -         -
code 32              31.56     32    63     1.240
code 31             -31.56     31     -         -
code 33              94.67     33    31     1.263
code 1            -1925.04      1     -         -
code 62            1925.04     62     1     2.159
code 21            -662.72     21     -         -
code 44             788.95     44    21     1.616
code 37             347.14     37     -         -
code 26            -347.14     26    37     1.391
+33 LSB            2082.83     63     -         -
-33 LSB           -2082.83      0    63     2.242
in_b silent       silent b     63     -         -
31/32 edge            0.06     32    63     1.305
47/48 edge         1009.92     48     -         -
+1.8 ns            1800.00     60    50     2.207
code 0            -1988.16      0     -         -
convert: code 63 at 5.0 ns: 0 dclk edges and 0 clears, one each expected; code 63 at 13.0 ns: 0 dclk edges and 0 clears, one each expected; code 31 at 21.0 ns: 0 dclk edges and 0 clears, one each expected; code 1 at 29.0 ns: 0 dclk edges and 0 clears, one each expected; code 21 at 37.0 ns: 0 dclk edges and 0 clears, one each expected; code 37 at 45.0 ns: 0 dclk edges and 0 clears, one each expected; +33 LSB at 53.0 ns: 0 dclk edges and 0 clears, one each expected; in_b silent at 61.0 ns: 0 dclk edges and 0 clears, one each expected; 47/48 edge at 69.0 ns: 0 dclk edges and 0 clears, one each expected; code 0 at 77.0 ns: 0 dclk edges and 0 clears, one each expected
```

### ss_cold

As at ss, every other conversion is lost and the codes below are shown against the wrong frame.

```
corner ss_cold, LSB 62.62 ps, every stage's trim code 100
conversion     interval ps  ideal  code  cycle ns
code 63            1972.52     63     -         -
code 0            -1972.52      0    63     2.158
code 63            1972.52     63     -         -
code 32              31.31     32    63     1.200
code 31             -31.31     31     -         -
code 33              93.93     33    31     1.218
code 1            -1909.90      1     -         -
code 62            1909.90     62     1     2.116
code 21            -657.51     21     -         -
code 44             782.75     44    21     1.571
code 37             344.41     37     -         -
code 26            -344.41     26    37     1.348
+33 LSB            2066.45     63     -         -
-33 LSB           -2066.45      0    63     2.196
in_b silent       silent b     63     -         -
31/32 edge            0.06     32    63     1.278
47/48 edge         1001.98     48     -         -
+1.8 ns            1800.00     60    47     2.083
code 0            -1972.52      0     -         -
convert: code 63 at 5.0 ns: 0 dclk edges and 0 clears, one each expected; code 63 at 13.0 ns: 0 dclk edges and 0 clears, one each expected; code 31 at 21.0 ns: 0 dclk edges and 0 clears, one each expected; code 1 at 29.0 ns: 0 dclk edges and 0 clears, one each expected; code 21 at 37.0 ns: 0 dclk edges and 0 clears, one each expected; code 37 at 45.0 ns: 0 dclk edges and 0 clears, one each expected; +33 LSB at 53.0 ns: 0 dclk edges and 0 clears, one each expected; in_b silent at 61.0 ns: 0 dclk edges and 0 clears, one each expected; 47/48 edge at 69.0 ns: 0 dclk edges and 0 clears, one each expected; code 0 at 77.0 ns: 0 dclk edges and 0 clears, one each expected
```

### ff

```
corner ff, LSB 27.30 ps, every stage's trim code 100
conversion     interval ps  ideal  code  cycle ns
code 63             859.91     63    63     2.665
code 0             -859.91      0     0     2.659
code 63             859.91     63    63     2.663
code 32              13.65     32    32     2.235
code 31             -13.65     31    31     2.238
code 33              40.95     33    33     2.250
code 1             -832.61      1     1     2.646
code 62             832.61     62    62     2.653
code 21            -286.64     21    21     2.377
code 44             341.24     44    44     2.403
code 37             150.14     37    37     2.307
code 26            -150.14     26    26     2.310
+33 LSB             900.86     63    63     2.684
-33 LSB            -900.86      0     0     2.680
in_b silent       silent b     63    63     2.680
31/32 edge            0.03     32    32     2.229
47/48 edge          436.81     48    48     2.451
+1.8 ns            1800.00     63    63     2.714
code 0             -859.91      0     0     2.659
lsb_ps = 27.299
code_error_lsb = 0
inexact_codes = 0
cycle_ns = 2.6841
cycle_over_range_ns = 2.7137
power_mw = 4.2479
lsb_fit_ps = 27.2286
latch_to_dclk_ps = 129.9028
setup_margin_ps = 54.1028
trim1_code = 4
trim2_code = 4
trim3_code = 4
trim4_code = 4
trim5_code = 4
trim6_code = 4
```

## Detector and trim at the nominal corners (pdtrim bench)

### tt

```
offset_raw_lsb = 0.0901
offset_trimmed_lsb = 0.0872
offset_raw_ps = -3.5742
offset_trimmed_ps = 3.4570
trim_code = 2
trim_step_ps = 3.7891
trim_span_ps = 26.5234
offset_code0_ps = 11.1914
offset_code7_ps = -15.3320
lsb_unit_ps = 39.6577
pd_decision_ps = 227.1670
pd_decision_wide_ps = 132.9390
pd_reset_ps = 192.7530
pd_overlap_v = 0.0254
latch_delay_ps = 74.9592
```

### ss

```
offset_raw_lsb = 0.0954
offset_trimmed_lsb = 0.0908
offset_raw_ps = -5.9766
offset_trimmed_ps = 5.6836
trim_code = 2
trim_step_ps = 5.7422
trim_span_ps = 40.1953
offset_code0_ps = 17.0508
offset_code7_ps = -23.1445
lsb_unit_ps = 62.6236
pd_decision_ps = 406.8960
pd_decision_wide_ps = 237.8520
pd_reset_ps = 297.7050
pd_overlap_v = 0.0226
latch_delay_ps = 120.4260
```

### ss_cold

```
offset_raw_lsb = 0.0853
offset_trimmed_lsb = 0.0677
offset_raw_ps = -5.3125
offset_trimmed_ps = 4.2188
trim_code = 2
trim_step_ps = 4.5536
trim_span_ps = 31.8750
offset_code0_ps = 13.1250
offset_code7_ps = -18.7500
lsb_unit_ps = 62.2865
pd_decision_ps = 464.6300
pd_decision_wide_ps = 244.0190
pd_reset_ps = 296.7270
pd_overlap_v = 0.0202
latch_delay_ps = 125.9220
```

### ff

```
offset_raw_lsb = 0.1003
offset_trimmed_lsb = 0.1076
offset_raw_ps = -2.6758
offset_trimmed_ps = 2.8711
trim_code = 2
trim_step_ps = 2.8739
trim_span_ps = 20.1172
offset_code0_ps = 8.5742
offset_code7_ps = -11.5430
lsb_unit_ps = 26.6878
pd_decision_ps = 142.2890
pd_decision_wide_ps = 77.2009
pd_reset_ps = 101.5410
pd_overlap_v = 0.0317
latch_delay_ps = 48.6474
```

## Stage 3 (lsb deck)

### tt

```
lsb_ps              =  4.02185e+01
stage3_short_ps     =  3.81318e+02
unit_rise_ps        =  3.92796e+01
unit_fall_ps        =  1.66833e+02
```

### ss

```
lsb_ps              =  6.31162e+01
stage3_short_ps     =  6.00054e+02
unit_rise_ps        =  6.20116e+01
unit_fall_ps        =  2.71094e+02
```

### ss_cold

```
lsb_ps              =  6.26197e+01
stage3_short_ps     =  5.96290e+02
unit_rise_ps        =  6.16769e+01
unit_fall_ps        =  2.75704e+02
```

### ff

```
lsb_ps              =  2.72988e+01
stage3_short_ps     =  2.56553e+02
unit_rise_ps        =  2.66244e+01
unit_fall_ps        =  1.07810e+02
```
