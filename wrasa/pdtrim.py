"""Phase-detector offset before and after the trim search, one detector with its trim, latch and MUX loads."""

import ast
import math
import os
import re
import sys
from pathlib import Path

from .spice import ROOT, Session, SpiceError, run_batch

CODES = 8
MSB = 2
RAW_CODE = 4
BRACKET_PS = 120.0
RAW_BRACKET_PS = 40.0
TRIMMED_BRACKET_PS = 20.0
TOLERANCE_PS = 0.05
DECISION_INTERVAL_PS = 2.0
WIDE_INTERVAL_PS = 40.0
LSB_UNITS = 3
TAU_FAR_PS = 2.0
TAU_NEAR_PS = 0.2

# rst_n holds the strobe's clr at the operating point; the edges come once the fronts have armed at ss_cold too
EDGE = 50e-12
RESET_RELEASE = 20e-12
ARMED_AT = 1.0e-9
RISE_AT = 1.1e-9
FALL_AT = 3.4e-9
SAMPLE_AT = 3.35e-9
IDLE_AT = 3.9e-9
STOP = 3.95e-9
# a decision later than this is a trial on the flip point within far less than the search's tolerance: the strobe's
# clear after it ends past IDLE_AT at ss_cold, so such a trial ends a flip search as an undecided one does
LATE_AT = RISE_AT + 1.5e-9

FIGURE = re.compile(r"^@@\s+(\w+)\s+(\S+)\s*$")


class BenchError(Exception):
    """A simulation, a measure or a search that cannot give its figure."""


class Unbracketed(BenchError):
    """The flip point lies outside the search's bracket."""


def bisect_flip(decides_one, low, high, tolerance=TOLERANCE_PS):
    """Interval where the decision turns from q = 0 (at low) to q = 1 (at high), to within tolerance.

    A trial still undecided at the sampling time (None) sits on the flip point itself and ends the search.
    """
    if not low < high:
        raise BenchError(f"bracket {low} to {high} is empty")
    if decides_one(low) is not False:
        raise Unbracketed(f"q = 0 not reached at {low:+.3f} ps, flip point not bracketed")
    if decides_one(high) is not True:
        raise Unbracketed(f"q = 1 not reached at {high:+.3f} ps, flip point not bracketed")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        decision = decides_one(middle)
        if decision is None:
            return middle
        if decision:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def search_code(decides_one_at_zero, bits=MSB + 1):
    """Trim search from the MSB down, one trial a step; a bit stays set only while q = 0."""
    code = 0
    for bit in reversed(range(bits)):
        code |= 1 << bit
        decision = decides_one_at_zero(code)
        if decision is None:
            raise BenchError(f"no decision at zero interval with code {code}")
        if decision:
            code &= ~(1 << bit)
    return code


def check_trim(offsets_ps):
    """Span and step of the trim from flip points by code; wrong polarity or a non-monotonic array raises."""
    if len(offsets_ps) < 2:
        raise BenchError("trim check needs two or more codes")
    codes = sorted(offsets_ps)
    low, high = codes[0], codes[-1]
    if not offsets_ps[high] < offsets_ps[low]:
        raise BenchError(f"code {high} does not favour q = 1 against code {low} "
                         f"({offsets_ps[high]:+.3f} ps against {offsets_ps[low]:+.3f} ps)")
    for lower, higher in zip(codes, codes[1:]):
        if offsets_ps[higher] > offsets_ps[lower]:
            raise BenchError(f"trim not monotonic: code {higher} at {offsets_ps[higher]:+.3f} ps "
                             f"above code {lower} at {offsets_ps[lower]:+.3f} ps")
    span = offsets_ps[low] - offsets_ps[high]
    return span, span / (high - low)


def to_lsb(offset_ps, lsb_ps):
    """Offset magnitude in LSB of the corner's own unit."""
    if not lsb_ps > 0:
        raise BenchError(f"LSB must be positive, got {lsb_ps}")
    return abs(offset_ps) / lsb_ps


def worst(values):
    """Largest of the figures, each required to be a finite number."""
    values = list(values)
    if not values or any(value is None or value != value for value in values):
        raise BenchError(f"cannot pick a worst of {values}")
    return max(values)


def regeneration_tau(far_ps, near_ps, time_far_ps, time_near_ps):
    """Regeneration constant from the decision times at two intervals from the balance point."""
    if not 0 < near_ps < far_ps:
        raise BenchError(f"intervals {near_ps} and {far_ps} ps must be positive and in order")
    if not time_near_ps > time_far_ps:
        raise BenchError(f"decision at {near_ps} ps ({time_near_ps:.1f} ps) not slower than at {far_ps} ps ({time_far_ps:.1f} ps)")
    return (time_near_ps - time_far_ps) / math.log(far_ps / near_ps)


def reset_time(start_ps, idle_ps):
    """From the start of the reset to the last of the outputs below 10 %; an output still high raises."""
    if not idle_ps:
        raise BenchError("no output crossings for the reset")
    late = []
    for name, time in idle_ps.items():
        if time is None or time != time:
            raise BenchError(f"{name} does not return low after the clear")
        late.append(time - start_ps)
    return max(late)


def in_units(time_ps, unit_ps):
    """A time in units of the corner's own unit delay."""
    if not unit_ps > 0:
        raise BenchError(f"unit delay must be positive, got {unit_ps}")
    return time_ps / unit_ps


def parse_figures(text, names):
    """Figures printed as '@@ name value' lines; a failed measure, a missing or garbled figure raises."""
    for line in text.splitlines():
        low = line.lower()
        if "failed" in low or "error" in low:
            raise BenchError(f"ngspice: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"garbled figure: {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return figures


def logic_level(volts, vdd, name):
    """A node read as 0 or 1; a level between 20 % and 80 % of the supply raises."""
    if 0.2 * vdd < volts < 0.8 * vdd:
        raise BenchError(f"{name} reads {volts:.3f} V, neither 0 nor 1")
    return volts > 0.5 * vdd


def settled(plus, minus, vdd):
    """Decision of the detector from its two outputs: True for op, False for on, None while still resolving."""
    high, low = 0.8 * vdd, 0.2 * vdd
    if plus > high and minus < low:
        return True
    if minus > high and plus < low:
        return False
    return None


def edge_points(rise, vdd):
    """PWL points of one input: a 50 ps rising edge centred on rise, held until the clear."""
    if not EDGE < rise < FALL_AT - EDGE:
        raise BenchError(f"input edge at {rise * 1e12:.1f} ps does not fit the sequence")
    points = [(0.0, 0), (rise - EDGE / 2, 0), (rise + EDGE / 2, vdd),
              (FALL_AT - EDGE / 2, vdd), (FALL_AT + EDGE / 2, 0)]
    return " ".join(f"{time:.6e} {volts}" for time, volts in points)


SELECTS = ("long_a", "short_a", "long_b", "short_b")
OUTPUTS = ("op", "on") + SELECTS


def stage3_wiring():
    """The drawn stage's extracted wire loads in fF, read from the stage generator without running it, since it
    writes the stage netlists when loaded."""
    path = ROOT / "tools" / "stages.py"
    try:
        tree = ast.parse(path.read_text())
    except (OSError, SyntaxError) as error:
        raise BenchError(f"cannot read the stage wiring from {path}: {error}") from None
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == "STAGE3_WIRING" for target in node.targets):
            wiring = ast.literal_eval(node.value)
            break
    else:
        raise BenchError(f"{path} defines no STAGE3_WIRING")
    needed = ("in", "op", "q", "long_select", "short_select", "flagb", "flag", "out")
    missing = [name for name in needed if not isinstance(wiring.get(name), (int, float))]
    if missing:
        raise BenchError(f"STAGE3_WIRING gives no load for {', '.join(missing)}")
    return wiring


def deck(header, netlist, wiring):
    """The bench deck; each trial alters the edge sources, the trim bits and the mode line."""
    points = edge_points(RISE_AT, "{vdd}")
    return f"""pdtrim bench
.include "{header}"
.include "{netlist}"

vdd vdd 0 {{vdd}}
vss vss 0 0
vrst rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + EDGE} {{vdd}})

* edges into the detector through the fronts, which hold them until the clear
va sa 0 pwl({points})
vb sb 0 pwl({points})
ra sa ga 50
rb sb gb 50
xfront_a ga vss vss clr sel_a sel_b ip vdd vss wrasa_front
xfront_b gb vss vss clr sel_b sel_a in vdd vss wrasa_front

* first units of both paths and the drawn stage's wire
xfirst_a ip first_a clr clrb vdd vss wrasa_unit
xfirst_b in first_b clr clrb vdd vss wrasa_unit
cw_ip ip vss {wiring["in"]}f
cw_in in vss {wiring["in"]}f

* clear from the strobe on the detector's decision, as on stage 6, and a stage's local driver; the strobe
* counts a trigger only while both its stage-6 inputs are high, so both take the decision itself, and its
* timeout then cannot cut a trial near the flip point short
xdecided decided op on vdd vss sg13g2_or2_1
xstrobe decided decided op on rst_n clr dclk vdd vss wrasa_strobe
xclrb clrb clr vdd vss sg13g2_inv_4
cw_clr clr vss 20f
cw_dclk dclk vss 15f

* detector, trim and latch
xpd ip in cal relb op on long_a short_a long_b short_b tp tn clr clrb vdd vss wrasa_pd
xtrim tp tn t0 t1 t2 vdd vss wrasa_trim
vt0 st0 0 0
vt1 st1 0 0
vt2 st2 0 {{vdd}}
rt0 st0 t0 50
rt1 st1 t1 50
rt2 st2 t2 50
xlatch op on q qb vdd vss wrasa_latch
.ic v(q)=0 v(qb)={{vdd}} v(flag)=0
xflop fq dclk q rst_n vdd vss sg13g2_dfrbpq_1
xflop_dummy fqb dclk qb rst_n vdd vss sg13g2_dfrbpq_1
cw_op op vss {wiring["op"]}f
cw_on on vss {wiring["op"]}f
cw_q q vss {wiring["q"]}f
cw_qb qb vss {wiring["q"]}f

* select loads: both paths' muxes with their legs low, and the flag on the short selects
vcal scal 0 0
rcal scal cal 50
xmux_a vss vss long_a short_a clrb out_a vdd vss wrasa_mux
xmux_b vss vss long_b short_b clrb out_b vdd vss wrasa_mux
xflag vss vss short_a short_b clr dclk flag relb vdd vss wrasa_flag
cw_long_a long_a vss {wiring["long_select"]}f
cw_long_b long_b vss {wiring["long_select"]}f
cw_short_a short_a vss {wiring["short_select"]}f
cw_short_b short_b vss {wiring["short_select"]}f
cw_relb relb vss {wiring["flagb"]}f
cw_flag flag vss {wiring["flag"]}f
cw_out_a out_a vss {wiring["out"]}f
cw_out_b out_b vss {wiring["out"]}f

.option method=gear reltol=1e-4 rshunt=1e10
.save v(ip) v(in) {" ".join(f"v({name})" for name in OUTPUTS)} v(q) v(qb) v(vdd) v(clr) v(xfront_a.enin) v(xfront_b.enin)
.tran 1p {STOP} 0 8p
.end
"""


def parse_unit(log):
    """The one unit delay, in ps, that the chain deck prints; a missing, garbled or implausible value raises."""
    found = re.findall(r"(?m)^\s*unit\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError("the unit chain printed no single unit delay")
    try:
        unit_ps = float(found[0]) * 1e12
    except ValueError:
        raise BenchError(f"unit delay reads {found[0]!r}") from None
    if not 5 < unit_ps < 200:
        raise BenchError(f"unit delay {unit_ps:.2f} ps is not a unit delay")
    return unit_ps


def lsb_deck(header, netlist):
    units = "\n".join(f"xlsb{index} lsb{index} lsb{index + 1} vss vdd vdd vss wrasa_unit" for index in range(LSB_UNITS + 3))
    return f"""pdtrim unit chain
.include "{header}"
.include "{netlist}"
.option method=gear reltol=1e-4 rshunt=1e10
vdd vdd 0 {{vdd}}
vss vss 0 0
vl sl 0 pwl(0 0 {RISE_AT - EDGE / 2} 0 {RISE_AT + EDGE / 2} {{vdd}})
rl sl lsb0 50
{units}
.tran 1p 1.5n 0 5p
.meas tran span trig v(lsb1) val={{vdd/2}} rise=1 targ v(lsb{1 + LSB_UNITS}) val={{vdd/2}} rise=1
.meas tran unit param='span / {LSB_UNITS}'
.end
"""


class Bench:
    """Trials on the detector: one transient each, read back as the latch's decision and its timing."""

    def __init__(self, session):
        self.session = session
        self.vdd = None
        self.lsb_ps = None
        self.overlap = 0.0
        self.late = None

    def measure(self, lines, names):
        text = self.session.command("\n".join(lines + [f'echo "@@ {name} $&{name}"' for name in names]))
        return parse_figures(text, names)

    def start(self):
        self.session.run()
        self.vdd = self.measure([f"meas tran vsup find v(vdd) at={SAMPLE_AT}"], ["vsup"])["vsup"]
        if not 0.9 < self.vdd < 1.5:
            raise BenchError(f"supply reads {self.vdd:.3f} V")
        armed = self.measure([f"meas tran arma find v(xfront_a.enin) at={ARMED_AT}",
                              f"meas tran armb find v(xfront_b.enin) at={ARMED_AT}"], ["arma", "armb"])
        if min(armed.values()) < 0.8 * self.vdd:
            raise BenchError(f"the fronts are not armed {(RISE_AT - ARMED_AT) * 1e12:.0f} ps before the edges")

    def trial(self, interval_ps, code, mode=0):
        if self.vdd is None:
            self.start()
        vdd = self.vdd
        half = 0.5e-12 * interval_ps
        lines = [f"alter @va[pwl] = [ {edge_points(RISE_AT - half, vdd)} ]",
                 f"alter @vb[pwl] = [ {edge_points(RISE_AT + half, vdd)} ]",
                 f"alter vcal dc = {vdd * mode}"]
        lines += [f"alter vt{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(MSB + 1)]
        try:
            self.session.run("\n".join(lines + ["run"]))
        except SpiceError as error:
            raise BenchError(f"at {interval_ps:+.3f} ps, code {code}: {error}") from None
        figures = self.measure(
            [f"meas tran opmax max v(op) from=0 to={FALL_AT}",
             f"meas tran onmax max v(on) from=0 to={FALL_AT}",
             f"meas tran qlevel find v(q) at={SAMPLE_AT}",
             f"meas tran qblevel find v(qb) at={SAMPLE_AT}",
             f"meas tran qidle find v(q) at={IDLE_AT}",
             f"meas tran opidle find v(op) at={IDLE_AT}",
             f"meas tran onidle find v(on) at={IDLE_AT}",
             f"meas tran opearly max v(op) from=0 to={LATE_AT}",
             f"meas tran onearly max v(on) from=0 to={LATE_AT}",
             "let lower = (v(op) lt v(on)) * v(op) + (v(op) ge v(on)) * v(on)",
             f"meas tran bothmax max lower from=0 to={STOP}"],
            ["opmax", "onmax", "qlevel", "qblevel", "qidle", "opidle", "onidle", "opearly", "onearly", "bothmax"])
        where = f"at {interval_ps:+.3f} ps, code {code}"
        self.overlap = max(self.overlap, figures["bothmax"])
        if figures["bothmax"] > 0.3 * vdd:
            raise BenchError(f"op and on both reach {figures['bothmax']:.3f} V {where}")
        if min(figures["opmax"], figures["onmax"]) > 0.8 * vdd:
            raise BenchError(f"the detector decided both ways in one trial {where}")

        # a late decision: kept in self.late for the trim search, reported to a flip search as undecided, and its
        # reset, which the strobe starts after it, not judged in this trial
        self.late = None
        if max(figures["opearly"], figures["onearly"]) < 0.5 * vdd:
            self.late = settled(figures["opmax"], figures["onmax"], vdd)
            return None
        if logic_level(figures["opidle"], vdd, "op") or logic_level(figures["onidle"], vdd, "on"):
            raise BenchError(f"detector not reset after the clear {where}")

        # op and on rise once a trial and fall with the clear, so their peaks carry the decision
        plus = settled(figures["opmax"], figures["onmax"], vdd)
        if plus is None:
            return None
        one = logic_level(figures["qlevel"], vdd, "q")
        if logic_level(figures["qblevel"], vdd, "qb") == one or one != plus:
            raise BenchError(f"latch does not follow the detector {where}")
        if logic_level(figures["qidle"], vdd, "q after reset") != one:
            raise BenchError(f"latch lost its decision during the reset {where}")
        return one

    def code_decision(self, code):
        """The decision at zero interval in calibration mode, as the calibration logic reads it: a late decision
        counts once the detector has made it; one never made is None."""
        decision = self.trial(0.0, code, mode=1)
        return self.late if decision is None else decision

    def decision_ps(self, interval_ps, code, expect_one):
        """Later input at 50 % to the winning output and to the lagging path's short select at 50 %,
        the output to q at 50 %, and the reset from clr at 50 % to every output below 10 %."""
        if self.trial(interval_ps, code) is not expect_one:
            raise BenchError(f"decision at {interval_ps:+.3f} ps went the other way")
        later = "in" if interval_ps >= 0 else "ip"
        output = "op" if expect_one else "on"
        select = "short_b" if expect_one else "short_a"
        half, low = 0.5 * self.vdd, 0.1 * self.vdd
        lines = [f"meas tran tlater when v({later})={half} rise=1",
                 f"meas tran tout when v({output})={half} rise=1",
                 f"meas tran tselect when v({select})={half} rise=1",
                 f"meas tran tclear when v(clr)={half} rise=1 td={RISE_AT - 0.2e-9}",
                 "let decision = tout - tlater",
                 "let selection = tselect - tlater"]
        names = ["decision", "selection", "tclear"]
        lines += [f"meas tran h{name} max v({name}) from={RISE_AT - 0.2e-9} to={FALL_AT}" for name in OUTPUTS]
        names += [f"h{name}" for name in OUTPUTS]
        if expect_one:
            lines += [f"meas tran tq when v(q)={half} rise=1", "let latch = tq - tout"]
            names.append("latch")
        figures = self.measure(lines, names)
        high = [name for name in OUTPUTS if figures[f"h{name}"] > low]
        crossings = self.measure([f"meas tran c{name} when v({name})={low} fall=last" for name in high],
                                 [f"c{name}" for name in high])
        reset = reset_time(figures["tclear"] * 1e12, {name: crossings[f"c{name}"] * 1e12 for name in high})
        result = {name: figures[name] * 1e12 for name in ("decision", "selection")}
        result["reset"] = reset
        if expect_one:
            result["latch"] = figures["latch"] * 1e12
        return result

    def measure_lsb(self, header, netlist, folder):
        """The corner's unit delay from a chain of units run on its own, so no trial carries the chain."""
        try:
            log = run_batch(lsb_deck(header, netlist), folder, "unit_chain")
        except SpiceError as error:
            raise BenchError(f"unit chain: {error}") from None
        self.lsb_ps = parse_unit(log)
        return self.lsb_ps

    def flip(self, code, bracket_ps=BRACKET_PS):
        """The flip point of one code, searched first within +/-bracket_ps and then within the full bracket."""
        for span in sorted({bracket_ps, BRACKET_PS}):
            try:
                return bisect_flip(lambda interval: self.trial(interval, code), -span, span)
            except Unbracketed:
                if span == BRACKET_PS:
                    raise


def mismatch_sample(header):
    """True where the header loads the kit's mismatch model sections, as a mismatch sample's header does."""
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the header: {error}") from None
    sections = re.findall(r"(?im)^\s*\.lib\s+\S+\s+(\S+)", text)
    if not sections:
        raise BenchError("the header loads no model section")
    return any(section.lower().endswith("_mismatch") for section in sections)


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names no file: {values[name]}")
    return values


def run():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pdtrim.cir"
    path.write_text(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], stage3_wiring()))
    session = Session(path, folder)
    try:
        bench = Bench(session)
        offsets = {}

        # raw offset and the corner's unit
        offsets[RAW_CODE] = bench.flip(RAW_CODE, RAW_BRACKET_PS)
        lsb_ps = bench.measure_lsb(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder)

        # calibration search at zero interval, in calibration mode
        code = search_code(lambda trial_code: bench.code_decision(trial_code))
        trimmed = offsets[code] if code in offsets else bench.flip(code, TRIMMED_BRACKET_PS)
        offsets[code] = trimmed

        # a mismatch sample serves the offset rows only; trim range and timing come from the nominal run
        if mismatch_sample(env["SIGNOFF_HEADER"]):
            figures = {"offset_raw_lsb": to_lsb(offsets[RAW_CODE], lsb_ps), "offset_trimmed_lsb": to_lsb(trimmed, lsb_ps),
                       "offset_raw_ps": offsets[RAW_CODE], "offset_trimmed_ps": trimmed, "trim_code": code,
                       "lsb_unit_ps": lsb_ps, "pd_overlap_v": bench.overlap}
            for name, value in figures.items():
                print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
            return

        # trim range and polarity
        for end in (0, CODES - 1):
            if end not in offsets:
                offsets[end] = bench.flip(end)
        span, step = check_trim(offsets)

        # decision and reset timing about the trimmed balance point
        timings = [bench.decision_ps(trimmed + sign * DECISION_INTERVAL_PS, code, sign > 0) for sign in (1, -1)]
        decision = worst(timing["decision"] for timing in timings)
        wide = worst(bench.decision_ps(trimmed + sign * WIDE_INTERVAL_PS, code, sign > 0)["decision"]
                     for sign in (1, -1))
        one_lsb = [bench.decision_ps(trimmed + sign * lsb_ps, code, sign > 0) for sign in (1, -1)]
        select = worst(timing["selection"] for timing in one_lsb)
        select_output = worst(timing["decision"] for timing in one_lsb)
        reset = worst(timing["reset"] for timing in timings + one_lsb)
        latch = timings[0]["latch"]

        # regeneration; the two signs' figures are averaged because the balance point is known only to the
        # search tolerance, which shortens one sign's interval as much as it lengthens the other's
        taus = []
        for sign in (1, -1):
            far, near = (bench.decision_ps(trimmed + sign * interval, code, sign > 0)["decision"]
                         for interval in (TAU_FAR_PS, TAU_NEAR_PS))
            taus.append(regeneration_tau(TAU_FAR_PS, TAU_NEAR_PS, far, near))
        tau = sum(taus) / len(taus)
    finally:
        session.close()

    figures = {
        "offset_raw_lsb": to_lsb(offsets[RAW_CODE], lsb_ps),
        "offset_trimmed_lsb": to_lsb(trimmed, lsb_ps),
        "offset_raw_ps": offsets[RAW_CODE],
        "offset_trimmed_ps": trimmed,
        "trim_code": code,
        "trim_step_ps": step,
        "trim_span_ps": span,
        "offset_code0_ps": offsets[0],
        "offset_code7_ps": offsets[CODES - 1],
        "lsb_unit_ps": lsb_ps,
        "pd_decision_ps": decision,
        "pd_decision_wide_ps": wide,
        "pd_select_1lsb_ps": select,
        "pd_select_1lsb_u": in_units(select, lsb_ps),
        "pd_output_1lsb_ps": select_output,
        "pd_output_1lsb_u": in_units(select_output, lsb_ps),
        "pd_reset_ps": reset,
        "pd_reset_u": in_units(reset, lsb_ps),
        "pd_tau_ps": tau,
        "pd_overlap_v": bench.overlap,
        "latch_delay_ps": latch,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    try:
        run()
    except (BenchError, SpiceError) as error:
        print(f"pdtrim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
