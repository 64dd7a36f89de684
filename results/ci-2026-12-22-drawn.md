# CI run of 2026-12-22 on the drawn unit and stage 3

Command: `git clone` of the project at commit e581547, then `.ci/run` in the clone with an empty HOME
and `CI=true`, on this 8-core machine. Log: `results/ci-2026-12-22-drawn.log`.

Wall time: 2389 s (39.8 min), over the 30-minute aim; the `wrasa` specification took 2258 s of it.
Exit 0. Verdicts: `wrasa` SIGNOFF OPEN, `wrasa_stage3` SIGNOFF OPEN, `wrasa_unit` SIGNOFF PASS.

Extracted unit (`lsb_unit`): 39.85 ps tt, 63.44 ps ss, 62.90 ps ss_cold, 26.70 ps ff.
Unit and stage 3: KLayout DRC zero errors, netgen LVS match, Magic extraction run.
Faults: the unit output PMOS width fault was caught by `lsb_range`, and the unit layout fault by LVS.

## Specification table of `wrasa`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| every code within 1 LSB of ideal, whole converter on transistors, typical | at most 1 | 64 | LSB | tt | 64 | 64 | missed on the schematic |
| every code within 1 LSB of ideal at every corner, middle stage extracted | at most 1 | 64 | LSB | tt | 64 | 64 | missed on the schematic |
| conversion with its reset completes within the 4 ns period (250 MS/s) | at most 4 | 7.8845 | ns | ss_cold | 3.201 | 7.8845 | missed on the schematic |
| supply power at 250 MS/s, typical, on transistors | at most 1.2 | 1.7887 | mW | tt | 1.7887 | 1.7887 | missed on the schematic |
| model LSB against the LSB fitted to the transistor codes | at most 10 |  | % |  |  |  | not measured |
| conversion with its reset within 2.5 ns (400 MS/s), typical | at most 2.5 | 5.496 | ns | tt | 5.496 | 5.496 | missed on the schematic (stretch) |
| LSB from the extracted unit of the middle stage | at least 25, at most 65 | 25.21 | ps | ff | 25.21 | 57.675 | met on the schematic |
| phase-detector offset after trim, schematic mismatch, loaded by its MUXes | at most 0.25 | 0.1377 | LSB | ff sample 7 | 0.0038 | 0.1377 | met on the schematic |
| worst DNL after trim, 99th percentile of 200 model samples | at most 0.9 |  | LSB |  |  |  | not measured |
| worst INL after trim, 99th percentile of 200 model samples | at most 1.2 |  | LSB |  |  |  | not measured |
| single-shot precision, model with input-edge jitter and estimated noise | at most 0.75 |  | LSB |  |  |  | not measured (stretch) |
| self-checking calibration bench around the converter model, Icarus | at most 0 |  |  |  |  |  | not measured |
| outputs known after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners, 5% derate, routed | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners, 5% derate, routed | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed calibration block | at most 0 |  |  |  |  |  | not measured |
| interval at PD2's inputs moved by PD1's decision in calibration mode | at most 0.02 |  | LSB |  |  |  | not measured |
| stage-6 latch settled before dclk by at least the flip-flop's setup time | at least 0 | -10.999 | ps | ss_cold | -10.999 | 81.05 | missed on the schematic |
| offset span of the 3-bit trim array, code 0 to 7 | at least 20 | 30.996 | ps | ff | 30.996 | 59.268 | met on the schematic |
| highest level both detector outputs reach together, near a zero interval included | at most 0.2 | 0.0719 | V | ff | 0.0526 | 0.0719 | met on the schematic |
| each stage's long path less its short path against its weight, worst of stages 1 to 5 | at most 0.25 | 7.8744 | LSB | ss | 1.2385 | 7.8744 | missed on the schematic |
| conversions 0.001 and 0.01 ps either side of PD1's balance point that give neither 31 nor 32 | at most 0 | 4 |  | ff | 2 | 4 | missed on the schematic |
| late-decision flags set at a residue of 1 LSB either side, stages 1 and 3 | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| dclk less the decision at 0.001 ps from the balance point and the flip-flop setup, stages 1 and 3 | at least 0 | 818.96 | ps | ff | 818.96 | 2092.7 | met on the schematic |
| highest level of a late-decision flag in calibration mode | at most 0.2 |  | V |  |  |  | not measured |
| spread of one unit's rising delay in a chain of units, schematic mismatch | at most 0.025 | 0.017946 |  | ss, sigma/mean of 30 samples | 0.015844 | 0.017946 | met |
