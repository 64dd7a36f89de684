# CI run of 2026-12-22

Command: `git clone` of the project beside `shared/`, then `HOME=$(mktemp -d) CI=true bash .ci/run` in the clone, on this 8-core machine.

Wall time: 2321 s (38.7 min), over the 30-minute aim. A second CI run, on the commit that only removed unused imports from the measurement code, took 2351 s (39.2 min), ended `SIGNOFF OPEN` with exit 0 and gave the same figures. The four convert runs (one core each, 25 to 35 minutes) and 36 pdtrim runs (2 to 4 minutes each) take most of it.

Verdict: `SIGNOFF OPEN`, exit 0. Every figure equals the sign-off run of the same day (`results/signoff-2026-12-22.md`); the detector exclusivity row was added between the two runs and reads 0.0254 V (tt), 0.0226 V (ss), 0.0202 V (ss_cold) and 0.0317 V (ff) against 0.2 V.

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
| highest level both detector outputs reach together, near a zero interval included | at most 0.2 | 0.0317 | V | ff | 0.0202 | 0.0317 | met on the schematic |

## Last lines

```
PASS  lock         2 of 2 items passed, 0 s
OPEN  spec         6 of 18 items passed, 2267 s
        error code_corners: 2 of 4 runs gave no value: at ss, the command of bench convert exited with 1: convert: code 63 at 5.0 ns: 0 dclk edges and 0 clears, one each expected; code 63 at 13.0 ns: 0 dclk edges and 0 clears, one each expected; code 31 at 21.0 ns: 0 dclk edges and 0 clears, one each expected; code 1 at 29.0 ns: 0 dclk edges and 0 clears, one each expected; code 21 at 37.0 ns: 0 d
        error cycle: 2 of 4 runs gave no value: at ss, the command of bench convert exited with 1: convert: code 63 at 5.0 ns: 0 dclk edges and 0 clears, one each expected; code 63 at 13.0 ns: 0 dclk edges and 0 clears, one each expected; code 31 at 21.0 ns: 0 dclk edges and 0 clears, one each expected; code 1 at 29.0 ns: 0 dclk edges and 0 clears, one each expected; code 21 at 37.0 ns: 0 dclk ed;
        fail power: 3.3462 mW (at most 1.2) at tt [open: unmet: 3.35 mW at tt against 1.2 mW (132 units, 12 MUXes with 8 um clear feet, local clear drivers of every stage)]
        fail lsb_agreement: 4 of 4 runs gave no value: at tt, no line 'lsb_agreement_pct = number' was printed (only: lsb_ps, code_error_lsb, inexact_codes, cycle_ns, cycle_over_range_ns, power_mw, lsb_fit_ps, latch_to_dclk_ps and 7 more); see build/signoff/wrasa/spec/convert/tt/command.log [open: the model is not built yet, so convert prints no lsb_model_ps or lsb_agreement_pct]
        fail dnl: there is no [[bench]] named model yet [open: the model bench (python -m wrasa.model) is not built yet]
        fail inl: there is no [[bench]] named model yet [open: the model bench (python -m wrasa.model) is not built yet]
        fail cal_bench: there is no [[bench]] named cal_sim yet [open: the calibration logic (rtl/wrasa_cal.sv) and its Icarus bench are not built yet]
        fail cal_reset: there is no [[bench]] named cal_sim yet [open: the calibration logic and its Icarus reset test are not built yet]
        fail cal_setup: there is no [[bench]] named cal_flow yet [open: the calibration logic has not been through the OpenROAD flow yet]
        fail cal_hold: there is no [[bench]] named cal_flow yet [open: the calibration logic has not been through the OpenROAD flow yet]
        fail cal_route: there is no [[bench]] named cal_flow yet [open: the calibration logic has not been through the OpenROAD flow yet]
        error flop_setup: 2 of 4 runs gave no value: at ss, the command of bench convert exited with 1: convert: code 63 at 5.0 ns: 0 dclk edges and 0 clears, one each expected; code 63 at 13.0 ns: 0 dclk edges and 0 clears, one each expected; code 31 at 21.0 ns: 0 dclk edges and 0 clears, one each expected; code 1 at 29.0 ns: 0 dclk edges and 0 clears, one each expected; code 21 at 37.0 ns: 0 dcl
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 42 s
SIGNOFF OPEN wrasa (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```
