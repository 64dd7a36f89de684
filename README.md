# wrasa

wrasa is a 6-bit symmetric successive-approximation time-to-digital converter on IHP SG13G2
(sg13_lv devices, 1.2 V). It quantizes the interval between the two rising edges of a
voltage-to-time front end in steps of about 39 ps over +/-32 LSB, once every 4 ns (250 MS/s), so
that a digital multiphase buck controller sees its error once a cycle. The architecture follows
the 40 nm symmetric SA TDC of Chen, Liang and Boon ("A 6bit 1.2GS/s Symmetric Successive
Approximation Energy-Efficient Time-to-Digital Converter in 40nm CMOS", Section II), moved to this
kit with the changes listed in the datasheet.

```
 in_a ───┐                                                                               d0..d5
cal_edge ├ front_a ─┬─ stage1 ─── stage2 ─── stage3 ─── stage4 ─── stage5 ─── stage6 ─┐  ──────
 in_b ───┤          │  (16 u)     (8 u)      (4 u)      (2 u)      (1 u)      (PD)    │
cal_edge └ front_b ─┘    │ q         │ q        │ q        │ q        │ q      q │  6 flip-flops
                         └───────────┴──────────┴─────┬────┴──────────┴──────────┘  ──────► dclk
 cal ─► fronts and every MUX's select devices          strobe ◄─ stage 6: clr to fronts, units, MUXes
 trim1..trim6 (3 bits each) ─► each PD's trim array
```

Each of stages 1 to 5 holds, for each path, a reference delay of N_ref = 6 units (the last one a
tap unit loaded like the end of the long leg), a long leg of 2^(5-k) units, and a dynamic 2:1 MUX. Its phase detector (PD) sends the leading path through the
long leg and the lagging path through the short one, so the interval shrinks by 2^(5-k) LSB and
the decision is one bit of the code. Conversions are one-shot: every node rises once, and the
strobe clears the whole converter after stage 6 has decided.

## Results

All figures are from the schematic, in the sign-off run of 2026-12-22 recorded in
`results/signoff-2026-12-22.md` (`signoff run signoff/wrasa.toml -j 8`), and the CI run of the
same day (`results/ci-2026-12-22.md`, 38.7 minutes, `SIGNOFF OPEN`) gave the same figures. Nothing is drawn or
extracted yet, and the model and the calibration logic are not built. Rows that are not met
stand in `signoff/pending`.

| Figure | Limit | tt | ss | ss_cold | ff | Status |
| --- | --- | --- | --- | --- | --- | --- |
| Code error, whole converter (LSB) | 1 | 0 | conversions lost | conversions lost | 0 | met at tt (`code_typ`); unmet at ss and ss_cold |
| Conversion with its clear, `cycle_ns` (ns) | 4 | 3.96 | over 5.8 | over 5.8 | 2.68 | unmet at ss and ss_cold |
| Power at 250 MS/s (mW) | 1.2 | 3.35 | | | 4.25 | unmet |
| LSB, stage 3 (long - short)/4 (ps) | 25 to 65 | 40.2 | 63.1 | 62.6 | 27.3 | met on the schematic |
| LSB fitted to the codes (ps) | | 40.1 | | | 27.2 | |
| Unit rising / falling delay (ps) | | 39.3 / 167 | 62.0 / 271 | 61.7 / 276 | 26.6 / 108 | |
| PD offset, raw, worst of 8 samples (LSB) | | 0.156 | 0.154 | 0.142 | 0.174 | |
| PD offset after trim, worst of 8 samples (LSB) | 0.25 | 0.077 | 0.086 | 0.066 | 0.090 | met |
| Trim step / span (ps) | | 3.79 / 26.5 | 5.74 / 40.2 | 4.55 / 31.9 | 2.87 / 20.1 | |
| PD decision at a 2 ps interval (ps) | | 227 | 407 | 465 | 142 | |
| Calibration shift at PD2 (LSB) | 0.02 | 0.0014 | 0.012 | 0.0058 | 0.0053 | met |
| Both PD outputs high together, worst (V) | 0.2 | 0.025 | 0.023 | 0.020 | 0.032 | met (CI run only) |
| Stage-6 latch to `dclk` less flip-flop setup (ps) | 0 | 80.8 | | | 54.1 | met at tt and ff |
| Stretch: `cycle_ns` for 400 MS/s (ns) | 2.5 | 3.96 | | | | missed |

The cycle time at ss and ss_cold is derived from the same run: the first full-scale conversion's
`dclk` comes 5.85 ns after its earlier edge (5.82 ns at ss_cold), so every other conversion of the 4 ns frame is
lost and the bench stops on the missing `dclk`.

## Tools

The project needs the machine's `signoff` command, the project's sign-off. Only a run whose last
line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the
list in `signoff/pending`, which CI prints. It also needs ngspice with the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with NumPy and pytest, and GNU make.

Set up and run the converter at the typical corner, then the tests (`make plots` also needs
`python3 -m pip install ".[plot]"`):

    python3 -m pip install -r requirements.txt && make typ
    make test

| Target | What it runs |
| --- | --- |
| `make typ` | The whole converter at tt, printing each code beside its ideal code (about 25 minutes of one core) |
| `make corners` | `convert` and `lsb` at tt, ss, ss_cold and ff, recorded in `results/corners/` |
| `make mc` | `pdtrim` with `SAMPLES` mismatch samples a corner, recorded in `results/mc/` |
| `make tables` | The gm/ID and inverter-delay tables in `tables/` |
| `make test` | The unit tests of the measurement code |
| `make signoff` | `signoff run signoff/wrasa.toml` |
| `make plots` | The transfer plot `doc/transfer_tt.png` from the last sign-off run's tt folder |

## Files

| Path | Contents |
| --- | --- |
| `netlist/` | One SPICE subcircuit a block, the six stages and the top `wrasa_tdc` |
| `bench/` | Plain ngspice decks (`lsb`, `calmode`, `unit_chain`) |
| `wrasa/` | Command benches and measurement code (`convert`, `pdtrim`, `tables`) |
| `signoff/` | The configuration, the specification's limits and the pending list |
| `tables/` | Sizing tables, generated by `make tables` |
| `tools/` | `stages.py`, which generates the six stage netlists |
| `doc/` | Datasheet, design review and design failures |
| `results/` | Recorded runs of the longer sweeps and of CI |
