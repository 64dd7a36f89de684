# wrasa

wrasa is a 6-bit symmetric successive-approximation time-to-digital converter on IHP SG13G2
(sg13_lv devices, 1.2 V). It quantizes the interval between the two rising edges of a
voltage-to-time front end in steps of about 40 ps over +/-32 LSB, once every 4 ns (250 MS/s), so
that a digital multiphase buck controller sees its error once a cycle. The architecture follows
the 40 nm symmetric SA TDC of Chen, Liang and Boon ("A 6bit 1.2GS/s Symmetric Successive
Approximation Energy-Efficient Time-to-Digital Converter in 40nm CMOS", Section II), moved to this
kit with the changes listed in the datasheet (`doc/datasheet.rst`).

```
 in_a ───┐                                                                                 d0..d5
cal_edge ├ front_a ─┬─ stage1 ─── stage2 ─── stage3 ─── stage4 ─── stage5 ─── stage6 ─┐  ──────
 in_b ───┤          │  (16 u)     (8 u)      (4 u)      (2 u)      (1 u)      (PD)    │
cal_edge └ front_b ─┘    │ q, flag   │ q, flag  │ q, flag  │ q, flag  │ q, flag q │ correction, flops
                         └───────────┴──────────┴─────┬────┴──────────┴──────────┘  ──────► dclk
 cal ─► fronts and every PD's select gates            strobe ◄─ stage 6: clr to fronts, units, MUXes
 trim1..trim6 (3 bits each) ─► each PD's trim array
```

Each of stages 1 to 5 holds, for each path, a reference chain of N_ref = 4 units (the last a tap
unit), a long leg of 2^(5-k) units and a dynamic 2:1 MUX. Its phase detector (PD) sends the
leading path through the long leg and the lagging path through the short one, so the interval
shrinks by 2^(5-k) LSB and the decision is one bit of the code. A PD that has not decided when
both short legs have arrived sets its stage's flag, which releases the waiting MUX, and the code
is corrected below the highest flagged stage, after the eleven flip-flops that take the raw bits
and flags. Conversions are one-shot: every node rises once, and after stage 6 has decided the strobe
clears the whole converter with a pulse of fixed width that pulls the selects, the front outputs and
the leg ends low directly.

## Results

The unit and stage 3 are drawn, and every other stage carries stage 3's extracted wire loads. The
model and the calibration logic are not built. Rows that are not met stand in `signoff/pending`.
Every figure is from transistor-level simulation, the unit and stage 3 from their extracted layouts
and every other block from its schematic with estimated wire loads; none comes from a model. The
table comes from the clean-clone `.ci/run` of commit ca61341 (56 minutes on 8 cores,
`results/ci-2026-12-24-crossings.md`), whose `signoff run` ran `convert`, `calmode` and `lsb` one
bench at one corner each. The
LSB is read with the `lsb` deck leading by 300 ps, over 4 LSB at every corner, where stage 3's
detector has decided before its short leg ends.

| Figure | Limit | tt | ss | ss_cold | ff |
| --- | --- | --- | --- | --- | --- |
| LSB, extracted stage 3 (ps) | 25 to 65 | 40.15 | 63.64 | 63.33 | 27.01 |
| Code error (LSB), a lost conversion counting 64 | 1 | 1 | 64 | 64 | 1 |
| Conversions without their own `dclk`, of 21 | | 0 | 10 | 10 | 0 |
| `cycle_ns` (ns) | 4 | 3.764 | 5.833 | 5.822 | 2.738 |
| Worst stage step off its weight (LSB) | 0.25 | 0.034 | 0.065 | 0.070 | 0.063 |
| Worst flip-flop setup margin (ps) | 0 | 205 | 403 | 408 | 166 |
| Balance-point conversions off 31 and 32, of 4 | 0 | 0 | 2 | 2 | 0 |
| Power at 250 MS/s (mW) | 1.2 | 2.48 | | | |
| `cal_shift_lsb` | 0.02 | 0.0099 | 0.0082 | 0.0026 | 0.0197 |
| Flag level in calibration (V) | 0.2 | 0.0075 | 0.0067 | 0.0068 | 0.0089 |

At tt and ff every one of the 21 conversions converted in its own frame and within 1 LSB of its
ideal code. At ss and ss_cold a conversion takes about 5.8 ns, so about every second conversion
is lost, and so it is at typical transistors and 1.08 V (4.73 and 4.77 ns at 125 C and -40 C,
`results/crossings.md`).

## Tools

The project needs the machine's `signoff` command, the project's sign-off. Only a run whose last
line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the
list in `signoff/pending`, which CI prints. It also needs ngspice with the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout's Python module and gdstk for the layout, Python 3.11 with NumPy 2, pytest and matplotlib (for `make plots`),
and GNU make.

Set up, draw the layout and run the converter at the typical corner, then the tests:

    python3 -m pip install -r requirements.txt
    make layout
    make typ
    make test

| Target | What it runs |
| --- | --- |
| `make layout` | Draws `wrasa_unit` and `wrasa_stage3` into `build/gds/` |
| `make typ` | The whole converter at tt, printing each code beside its ideal code |
| `make corners` | `convert` and `lsb` at tt, ss, ss_cold and ff side by side (`-j4`), recorded in `results/corners/` |
| `make mc` | `pdtrim` and `unit_chain` with `SAMPLES` mismatch samples a corner, written to `results/mc/` |
| `make crossings` | The shortest benches at the crossed corners of `bench/crossings.toml`, recorded in `results/crossings/` |
| `make crossings-convert` | `signoff run bench/crossings.toml --only spec`: the converter's `cycle` and `code_crossings` rows at tt 1.08 V (-40 and 125 C), ff 1.08 V 125 C and ss 1.32 V 125 C, each corner's `convert` log copied to `results/crossings/` |
| `make tables` | The gm/ID and inverter-delay tables in `tables/` |
| `make test` | The unit tests of the measurement code |
| `make signoff` | `signoff run signoff/wrasa.toml` |
| `make plots` | The transfer plot `doc/transfer_tt.png` from the last sign-off run's tt folder, and the layout pictures `doc/layout_*.png` |

## Files

| Path | Contents |
| --- | --- |
| `netlist/` | One SPICE subcircuit a block, the six stages and the top `wrasa_tdc` |
| `bench/` | Plain ngspice decks (`lsb`, `calmode`, `unit_chain`) and the crossed corners |
| `wrasa/` | Command benches and measurement code (`convert`, `decision`, `pdtrim`, `tables`) |
| `signoff/` | The configurations, the specification's limits and the pending list |
| `tables/` | Sizing tables, generated by `make tables` |
| `tools/` | `stages.py`, which generates the six stage netlists, and `layout.py`, which draws the unit and stage 3 |
| `doc/` | Datasheet, design review, design failures and the layout pictures |
| `results/` | Recorded runs of CI, sign-off and the longer sweeps |
