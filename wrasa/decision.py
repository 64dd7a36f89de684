"""Decision bench: a stage's detector at its balance point, its decision curve, its flag threshold and its late margin."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .measure import FLOP_SETUP_PS, MeasureError, measure_lsb
from .spice import Session, SpiceError, level_includes

STAGES = (1, 3)
TRIM_CODE = 4
EDGE = 50e-12

# the operating point is found at zero supply, where it always converges; rst_n holds the strobe's clr up the
# ramp and long enough after it for clr and then dclk to reach the supply at ss_cold, since only a dclk that
# has risen clears the flags that the power-up leaves; the edges come once dclk has fallen again
SUPPLY_RAMP = 0.2e-9
RESET_RELEASE = 1.0e-9
EDGE_AT = 2.15e-9
WATCH_FROM = EDGE_AT - 0.1e-9
FALL_AT = EDGE_AT + 3.6e-9
SHORT_STOP = EDGE_AT + 1.8e-9
LONG_STOP = EDGE_AT + 7e-9
BRACKET_PS = 10.0
WIDE_BRACKET_PS = 40.0
BALANCE_PS = 0.01
FLAG_STEPS = 4
CURVE_PS = (0.001, 0.01, 0.1, 1.0)
CURVE_LSB = (0.5, 1.0, 2.0)

# print step, which ngspice also takes as its largest time step, as in the converter bench
STEP = "5p"


class BenchError(Exception):
    """A trial or a search that cannot give its figure."""


def stage_inputs(stage):
    return ("a0", "b0") if stage == 1 else (f"a{stage - 1}", f"b{stage - 1}")


def edge_points(rise, vdd):
    """One input: a 50 ps rising edge centred on rise, held until both inputs fall together."""
    if not EDGE < rise < FALL_AT - EDGE:
        raise BenchError(f"input edge at {rise * 1e12:.1f} ps does not fit the trial")
    points = [(0.0, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (FALL_AT - EDGE / 2, vdd), (FALL_AT + EDGE / 2, 0.0)]
    return " ".join(f"{time:.12e} {volts:g}" for time, volts in points)


def deck(stage, header, netlist, vdd, full=False):
    """Fronts, the stage (after a stage-2 MUX for stage 3) and its next stage as load; in full, every later stage
    with the strobe on stage 6 and the flip-flops, so dclk is real. In the light deck the strobe has no trigger and
    only clears the converter while rst_n is low.

    Every bistable node starts idle through .ic, so no spurious power-up conversion has to be waited out.
    """
    first_a, first_b = stage_inputs(stage)
    last = 6 if full else min(stage + 1, 6)
    trims = " ".join(("vdd" if (TRIM_CODE >> bit) & 1 else "vss") for bit in range(3))
    lines = [f"wrasa decision bench, stage {stage}", f'.include "{header}"', f'.include "{netlist}"']
    lines += level_includes(netlist, [f"wrasa_stage{k}" for k in range(stage, last + 1)])
    lines += [
        f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})", "vss vss 0 0",
        f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + EDGE:.3e} {vdd})",
        f"va src_a 0 pwl({edge_points(EDGE_AT, vdd)})", f"vb src_b 0 pwl({edge_points(EDGE_AT, vdd)})",
        "ra src_a in_a 50", "rb src_b in_b 50",
        "xfront_a in_a vss vss clr sel_a sel_b a0 vdd vss wrasa_front",
        "xfront_b in_b vss vss clr sel_b sel_a b0 vdd vss wrasa_front",
        "cw_a0 a0 vss 3f", "cw_b0 b0 vss 3f",
        "cw_clr clr vss 20f", "cw_dclk dclk vss 15f",
    ]
    if stage > 1:
        lines += ["xclrb clrb clr vdd vss sg13g2_inv_2",
                  f"xdrv_a a0 vss vss vdd clrb {first_a} vdd vss wrasa_mux",
                  f"xdrv_b b0 vss vss vdd clrb {first_b} vdd vss wrasa_mux",
                  f"cw_{first_a} {first_a} vss 5f", f"cw_{first_b} {first_b} vss 5f"]
    states = ["v(a0)=0", "v(b0)=0"]
    for k in range(stage, min(last, 5) + 1):
        lines.append(f"xstage{k} a{k - 1} b{k - 1} a{k} b{k} q{k} qb{k} f{k} {trims} vss clr dclk vdd vdd vdd vss wrasa_stage{k}")
        states += [f"v(q{k})=0", f"v(qb{k})={vdd}", f"v(f{k})=0"]
    if full:
        lines += [f"xstage6 a5 b5 op6 on6 q6 qb6 {trims} vss clr vdd vdd vss wrasa_stage6",
                  "xstrobe a5 b5 op6 on6 rst_n clr dclk vdd vss wrasa_strobe"]
        lines += [f"xflop_q{k} r{k} dclk q{k} rst_n vdd vss sg13g2_dfrbpq_1" for k in range(stage, 7)]
        lines += [f"xflop_f{k} g{k} dclk f{k} rst_n vdd vss sg13g2_dfrbpq_1" for k in range(stage, 6)]
        states += ["v(q6)=0", f"v(qb6)={vdd}"]
    else:
        lines.append("xstrobe vss vss vss vss rst_n clr dclk vdd vss wrasa_strobe")
    lines += [f".ic {' '.join(states)}",
              ".option method=gear reltol=1e-4 rshunt=1e10",
              f".save v({first_a}) v({first_b}) v(xstage{stage}.op) v(xstage{stage}.on) v(xstage{stage}.short_a) "
              f"v(xstage{stage}.short_b) v(f{stage}) v(q{stage}) v(dclk)",
              f".tran {STEP} {SHORT_STOP}", ".end"]
    return "\n".join(lines) + "\n"


def parse_values(text, names):
    """Values printed as '@@ name value'; a failed measure or a missing or garbled value raises."""
    values = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "@@":
            try:
                values[parts[1]] = float(parts[2])
            except ValueError:
                raise BenchError(f"garbled value: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return values


def tau_ps(small_ps, small_time_ps, large_ps, large_time_ps):
    """Regeneration constant from decision times at two small intervals, t = t0 - tau ln(interval)."""
    if not 0 < small_ps < large_ps:
        raise BenchError("tau needs two positive intervals, the smaller first")
    if not small_time_ps > large_time_ps:
        raise BenchError("the smaller interval did not take longer to decide")
    return (small_time_ps - large_time_ps) / math.log(large_ps / small_ps)


def bisect(predicate, low, high, steps):
    """Point where predicate turns from False (at low) to True (at high), after a fixed count of halvings."""
    if predicate(low) or not predicate(high):
        raise BenchError(f"not bracketed between {low:g} and {high:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if predicate(middle):
            high = middle
        else:
            low = middle
    return low, high


class StageBench:
    """Trials on one stage in a pipe-mode session: each alters the edges and runs a new transient."""

    def __init__(self, stage, folder, header, netlist, vdd, full=False):
        self.stage, self.vdd, self.full = stage, vdd, full
        path = Path(folder) / f"decision{stage}{'_full' if full else ''}.cir"
        path.write_text(deck(stage, header, netlist, vdd, full))
        self.session = Session(path, folder)
        self.first_a, self.first_b = stage_inputs(stage)
        self.node = f"xstage{stage}"

    def close(self):
        self.session.close()

    def run_trial(self, interval_ps, commands):
        try:
            self.session.run(commands)
        except SpiceError as error:
            deck = "full" if self.full else "light"
            raise BenchError(f"stage {self.stage}, {deck} deck, {interval_ps:+.4f} ps: {error}") from None

    def measure(self, lines, names):
        text = self.session.command("\n".join(lines + [f'echo "@@ {name} $&{name}"' for name in names]))
        if "failed" in text.lower():
            raise BenchError(f"a measure failed in stage {self.stage}: {text.strip()[-200:]}")
        return parse_values(text, names)

    def trial(self, interval_ps, stop=SHORT_STOP):
        """Runs one interval (positive: a leads) and returns the decision, its times in ps and the flag."""
        half = 0.5e-12 * interval_ps
        self.run_trial(interval_ps, "\n".join([f"alter @va[pwl] = [ {edge_points(EDGE_AT - half, self.vdd)} ]",
                                    f"alter @vb[pwl] = [ {edge_points(EDGE_AT + half, self.vdd)} ]",
                                    f"tran {STEP} {stop}"]))
        level = 0.5 * self.vdd
        end = stop - 10e-12
        idle = self.measure([f"meas tran aidle find v({self.first_a}) at={WATCH_FROM}",
                             f"meas tran bidle find v({self.first_b}) at={WATCH_FROM}",
                             f"meas tran clkidle find v(dclk) at={WATCH_FROM}",
                             f"meas tran flagidle find v(f{self.stage}) at={WATCH_FROM}"], ["aidle", "bidle", "clkidle", "flagidle"])
        if max(idle["aidle"], idle["bidle"]) > 0.2 * self.vdd:
            raise BenchError(f"stage {self.stage}: its inputs are not idle when the trial starts")
        if idle["clkidle"] > 0.2 * self.vdd:
            raise BenchError(f"stage {self.stage}: dclk is still high from reset when the trial starts, so no flag can set")
        if idle["flagidle"] > 0.2 * self.vdd:
            raise BenchError(f"stage {self.stage}: its flag is set when the trial starts, so the reset did not clear it")
        values = self.measure([f"meas tran opmax max v({self.node}.op) from={WATCH_FROM} to={end}",
                               f"meas tran onmax max v({self.node}.on) from={WATCH_FROM} to={end}",
                               f"meas tran flagmax max v(f{self.stage}) from={WATCH_FROM} to={end}"],
                              ["opmax", "onmax", "flagmax"])
        high, low = 0.8 * self.vdd, 0.2 * self.vdd
        if values["opmax"] > high and values["onmax"] < low:
            decision = True
        elif values["onmax"] > high and values["opmax"] < low:
            decision = False
        elif values["opmax"] > low and values["onmax"] > low:
            raise BenchError(f"stage {self.stage}: both detector outputs rose at {interval_ps:+.4f} ps")
        else:
            decision = None
        result = {"decision": decision, "flag": values["flagmax"] > level}
        if decision is None:
            return result
        later = self.first_b if interval_ps >= 0 else self.first_a
        winner = "op" if decision else "on"
        lagging_short = "short_b" if decision else "short_a"
        times = self.measure([f"meas tran tlater when v({later})={level} rise=1 td={WATCH_FROM}",
                              f"meas tran tout when v({self.node}.{winner})={level} rise=1 td={WATCH_FROM}",
                              f"meas tran tsel when v({self.node}.{lagging_short})={level} rise=1 td={WATCH_FROM}"],
                             ["tlater", "tout", "tsel"])
        result["decision_ps"] = (times["tout"] - times["tlater"]) * 1e12
        result["select_ps"] = (times["tsel"] - times["tlater"]) * 1e12
        result["later"] = times["tlater"]
        result["out"] = times["tout"]
        return result

    def decides_one(self, interval_ps):
        """The decision at one interval; None where it is still undecided at the end of the short run."""
        return self.trial(interval_ps)["decision"]

    def balance(self):
        """Bisects the balance point; a trial still undecided sits on it, within the bisection's resolution.

        The search starts within +/-BRACKET_PS and widens to +/-WIDE_BRACKET_PS where the balance lies outside."""
        for bracket in (BRACKET_PS, WIDE_BRACKET_PS):
            low, high = -bracket, bracket
            if self.decides_one(low) is False and self.decides_one(high) is True:
                break
        else:
            raise BenchError(f"stage {self.stage}: balance not bracketed between {low:g} and {high:g} ps")
        for _ in range(math.ceil(math.log2(2 * bracket / BALANCE_PS))):
            middle = 0.5 * (low + high)
            decision = self.decides_one(middle)
            if decision is None:
                self.bracket_ps = 2 * BALANCE_PS
                return middle
            if decision:
                high = middle
            else:
                low = middle
        if high - low > 2 * BALANCE_PS:
            raise BenchError(f"balance bracket {high - low:.4f} ps wider than {2 * BALANCE_PS} ps")
        self.bracket_ps = high - low
        return 0.5 * (low + high)

    def late_margin(self, interval_ps):
        """dclk less the latched decision and the flip-flop setup, for one interval run to the end of the conversion."""
        result = self.trial(interval_ps, stop=LONG_STOP)
        level = 0.5 * self.vdd
        values = self.measure([f"meas tran tdclk when v(dclk)={level} rise=1 td={WATCH_FROM}"], ["tdclk"])
        if result["decision"] is None:
            # still undecided at the end: the margin is at most dclk less the end of the run
            return (values["tdclk"] - LONG_STOP) * 1e12, result
        return (values["tdclk"] - result["out"]) * 1e12, result


def survey(bench, full, lsb_ps, corner):
    """Balance, curve and flag threshold of one stage on its light deck, then its late margin on the full one."""
    figures, curve = {}, []
    balance = bench.balance()
    for residue in [value for value in CURVE_PS] + [value * lsb_ps for value in CURVE_LSB]:
        for sign in (1, -1):
            result = bench.trial(balance + sign * residue)
            if result["decision"] is None:
                # undecided within the short run, which the flag and the correction cover
                if residue >= lsb_ps:
                    raise BenchError(f"stage {bench.stage}: no decision at {sign * residue:+.4f} ps from balance")
                curve.append((sign * residue, math.nan, math.nan, int(result["flag"])))
                continue
            # inside the balance bracket either way is right, so only its time is kept
            if result["decision"] != (sign > 0) and residue > 0.5 * bench.bracket_ps:
                raise BenchError(f"stage {bench.stage}: decision at {sign * residue:+.4f} ps from balance went the other way")
            curve.append((sign * residue, result["decision_ps"], result["select_ps"], int(result["flag"])))
    by_residue = {row[0]: row for row in curve}
    at_lsb = [by_residue[sign * lsb_ps] for sign in (1, -1)]
    figures["balance_ps"] = balance
    figures["decision_1lsb_ps"] = max(row[1] for row in at_lsb)
    figures["select_1lsb_ps"] = max(row[2] for row in at_lsb)
    figures["select_1lsb_u"] = figures["select_1lsb_ps"] / lsb_ps
    figures["flags_at_1lsb"] = sum(row[3] for row in at_lsb)
    taus = []
    for sign in (1, -1):
        # in the cold the smallest residues may stay undecided within the short run, and then half an LSB serves
        candidates = list(CURVE_PS) + [CURVE_LSB[0] * lsb_ps]
        decided = [residue for residue in candidates if not math.isnan(by_residue[sign * residue][1])]
        if len(decided) < 2:
            raise BenchError(f"stage {bench.stage}: fewer than two residues up to half an LSB decided within the short run")
        small, large = decided[0], decided[min(2, len(decided) - 1)]
        taus.append(tau_ps(small, by_residue[sign * small][1], large, by_residue[sign * large][1]))
    figures["tau_ps"] = max(taus)
    figures["undecided_residues"] = sum(math.isnan(row[1]) for row in curve)

    # flag threshold, the largest residue either side at which the flag is still set
    thresholds = []
    for sign in (1, -1):
        flagged = [abs(row[0]) for row in curve if row[3] and row[0] * sign > 0]
        clear = [abs(row[0]) for row in curve if not row[3] and row[0] * sign > 0]
        if not flagged:
            thresholds.append(0.0)
            continue
        low = max(flagged)
        above = [value for value in clear if value > low]
        if not above:
            raise BenchError(f"stage {bench.stage}: flag set up to {2 * lsb_ps:.1f} ps from balance")
        _, high = bisect(lambda residue: not bench.trial(balance + sign * residue)["flag"], low, min(above), FLAG_STEPS)
        thresholds.append(high)
    figures["flag_threshold_lsb"] = max(thresholds) / lsb_ps

    # late margin at 0.001 ps either side
    margins = []
    for sign in (1, -1):
        margin, _ = full.late_margin(balance + sign * CURVE_PS[0])
        margins.append(margin)
    figures["late_margin_ps"] = min(margins) - FLOP_SETUP_PS[corner]
    return figures, curve


def write_curve(path, curve):
    with open(path, "w") as handle:
        handle.write("residue_ps,decision_ps,select_ps,flag\n")
        for row in sorted(curve):
            handle.write(f"{row[0]:.6g},{row[1]:.4f},{row[2]:.4f},{row[3]}\n")


def stage_figures(stage, folder, header, netlist, vdd, lsb, corner):
    light = StageBench(stage, folder, header, netlist, vdd)
    try:
        full = StageBench(stage, folder, header, netlist, vdd, full=True)
        try:
            figures, curve = survey(light, full, lsb, corner)
        finally:
            full.close()
    finally:
        light.close()
    write_curve(Path(folder) / f"decision_stage{stage}.csv", curve)
    return figures


def combine(outcomes):
    """Each stage's figures under its own name, and the worst of the stages for the rows."""
    if not outcomes:
        raise BenchError("no stage to combine")
    results = {}
    for stage, figures in outcomes.items():
        results.update({f"pd{stage}_{name}": value for name, value in figures.items()})
    for name, pick in (("flags_at_1lsb", sum), ("late_margin_ps", min), ("select_1lsb_u", max)):
        values = [figures[name] for figures in outcomes.values()]
        if any(value != value for value in values):
            raise BenchError(f"{name} is not a number for every stage")
        results[name] = pick(values)
    return results


def run():
    try:
        folder, header, netlist = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from None
    if corner not in FLOP_SETUP_PS:
        raise BenchError(f"no flip-flop setup time for corner {corner}")
    lsb = measure_lsb(header, netlist, folder)
    with ThreadPoolExecutor(max_workers=len(STAGES)) as pool:
        jobs = {stage: pool.submit(stage_figures, stage, folder, header, netlist, vdd, lsb, corner) for stage in STAGES}
        outcomes = {stage: job.result() for stage, job in jobs.items()}
    results = {"lsb_ps": lsb, **combine(outcomes)}
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    try:
        run()
    except (BenchError, SpiceError, MeasureError) as error:
        print(f"decision: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
