"""Whole-converter bench: the corner's LSB and PD1's balance point, then a fixed list of conversions in the symmetric 4 ns frame."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .decision import BenchError, StageBench
from .measure import (FLOP_SETUP_PS, FULL_SCALE, Frame, MeasureError, bin_centre, crossings, fit_lsb, ideal_code,
                      mean_power_mw, read_code, read_wrdata)
from .spice import ROOT, SpiceError, defined_cells, level_includes, run_batch

PERIOD = 4e-9
# the spurious power-up conversion and its held clear are over by then, at ss_cold too
FIRST_CENTRE = 7e-9
EDGE = 50e-12
INPUT_FALL = 2e-9
CODE_READ = 0.4e-9
HALF_SPAN = 1.5e-9
STAGES = [f"wrasa_stage{k}" for k in range(1, 7)]
TRIM_CODE = 4

# cycle time is held over intervals up to the saturation checks; wider ones get room of their own
RANGE_LSB = 33.0

# the last frame's transient runs on this long, so a conversion late by up to 3 ns is still read
LATE_ROOM = 3e-9

# with in_b silent, in_a comes where a full-scale conversion would have it
SILENT_SPAN = 32

# the supply ramps up so every hold latch settles to a rail, as it does at power-up
SUPPLY_RAMP = 1e-9

# supplies of the converter and the part of the power budget that each carries
SUPPLIES = {"vdd": "decision", "vddl": "units", "vddc": "clear", "vddp": "periphery"}

# conversion lists, each an independent transient; "lsb" intervals are in the measured LSB, "balance" ones in ps from PD1's balance
PARTS = [
    [("code 63", 63, "code"), ("code 0", 0, "code"), ("code 63", 63, "code"), ("code 63", 63, "code"),
     ("code 32", 32, "code"), ("code 31", 31, "code"), ("code 33", 33, "code"), ("code 1", 1, "code"),
     ("code 62", 62, "code"), ("code 21", 21, "code"), ("30/31 edge", -0.999, "lsb"), ("62/63 edge", 31.001, "lsb")],
    [("PD1 -0.01 ps", -0.01, "balance"), ("PD1 +0.001 ps", 0.001, "balance"), ("PD1 -0.001 ps", -0.001, "balance"),
     ("PD1 +0.01 ps", 0.01, "balance"), ("+33 LSB", 33.0, "lsb"), ("-33 LSB", -33.0, "lsb"),
     ("+40 LSB", 40.0, "lsb"), ("in_b silent", None, "silent"), ("code 63", 63, "code")],
]
SEQUENCE = [entry for part in PARTS for entry in part]

OUTPUTS = ["d0", "d1", "d2", "d3", "d4", "d5", "dclk"]

# nodes whose rise marks the fronts and the strobe as armed again
REARM = ["xfront_a.enin", "xfront_b.enin", "xstrobe.armed"]


def interval(value, unit, lsb_ps, balance_ps):
    if unit == "code":
        return bin_centre(value, lsb_ps)
    if unit == "lsb":
        return value * lsb_ps
    if unit == "ps":
        return value
    if unit == "balance":
        return balance_ps + value
    raise ValueError(f"unknown interval unit {unit!r}")


def needs_balance(part):
    return any(unit == "balance" for _, _, unit in part)


def plan_frames(lsb_ps, sequence=SEQUENCE, balance_ps=0.0):
    """Frames at bin centres of the corner's own LSB; a frame wider than the range gets the extra room it needs."""
    frames, centre, previous = [], FIRST_CENTRE, None
    for label, value, unit in sequence:
        if unit == "silent":
            delta, ideal, silent = SILENT_SPAN * lsb_ps, FULL_SCALE, True
        else:
            delta = interval(value, unit, lsb_ps, balance_ps)
            ideal, silent = ideal_code(delta, lsb_ps), False
        if previous is not None:
            excess = 0.5 * (abs(previous) + abs(delta)) - RANGE_LSB * lsb_ps
            centre += PERIOD + max(0.0, excess) * 1e-12
        frames.append(Frame(centre, delta, ideal, label, silent_b=silent, lsb_ps=lsb_ps))
        previous = delta
    return frames


def input_edges(frames):
    """Rising times of in_a and in_b: conversion n has them at its centre -/+ half the interval."""
    edges_a, edges_b = [], []
    for frame in frames:
        half = frame.delta_ps * 0.5e-12
        if abs(half) >= HALF_SPAN or INPUT_FALL - abs(half) < 0.3e-9:
            raise ValueError(f"{frame.label}: interval {frame.delta_ps:.0f} ps does not fit the frame")
        edges_a.append(frame.centre - half)
        edges_b.append(None if frame.silent_b else frame.centre + half)
    return edges_a, edges_b


def pwl(rises, falls, vdd):
    """A PWL source text of pulses with 50 ps edges; a missing rise leaves that pulse out."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        if rise is None:
            continue
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ValueError("input pulses overlap")
    return "pwl(" + " ".join(f"{time:.6e} {volts:g}" for time, volts in points) + ")"


def stage_outputs():
    """Front and MUX outputs in path order, the timeline's stage marks."""
    return [f"{path}{k}" for k in range(0, 6) for path in "ab"]


def probes():
    """Nodes whose last fall after the clear marks the return to idle: fronts, MUX, PD and select outputs, flags."""
    nodes = stage_outputs()
    for k in range(1, 6):
        nodes += [f"xdut.xstage{k}.{name}" for name in ("op", "on", "long_a", "short_a", "long_b", "short_b")]
    return nodes + ["op6", "on6"] + [f"f{k}" for k in range(1, 6)]


def probe_column(node):
    return f"v({node})" if node.startswith("xdut.") else f"v(xdut.{node})"


def saved_vectors():
    nodes = ["in_a", "in_b", "dclk", *OUTPUTS[:6], "xdut.clr", "xdut.q6"]
    vectors = [f"v({node})" for node in nodes] + [probe_column(node) for node in probes()]
    vectors += [f"v(xdut.{node})" for node in REARM]
    return vectors + [f"i(v{supply})" for supply in SUPPLIES]


def deck(frames, vdd, header, netlist, stop):
    edges_a, edges_b = input_edges(frames)
    falls = [frame.centre + INPUT_FALL for frame in frames]
    trims = " ".join(f"trim{k}_{bit}" for k in range(1, 7) for bit in range(3))
    trim_sources = [f"vtrim{k}_{bit} trim{k}_{bit} 0 {vdd if (TRIM_CODE >> bit) & 1 else 0}" for k in range(1, 7) for bit in range(3)]
    vectors = " ".join(saved_vectors())
    supplies = " ".join(SUPPLIES)
    lines = [
        "* wrasa converter, one list of conversions",
        f'.include "{header}"', f'.include "{netlist}"',
        *level_includes(netlist, STAGES + ["wrasa_tdc"]),
        *[f"v{supply} {supply} 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})" for supply in SUPPLIES],
        f"vsa source_a 0 {pwl(edges_a, falls, vdd)}", "rsa source_a in_a 50",
        f"vsb source_b 0 {pwl(edges_b, falls, vdd)}", "rsb source_b in_b 50",
        "vcal cal 0 0", "vcal_edge cal_edge 0 0",
        f"vrst source_rst 0 pwl(0 0 2n 0 2.05n {vdd})", "rrst source_rst rst_n 50",
        *trim_sources,
        f"xdut in_a in_b cal_edge cal {trims} rst_n d0 d1 d2 d3 d4 d5 dclk {supplies} 0 wrasa_tdc",
        *[f"cload_{name} {name} 0 5f" for name in OUTPUTS],
        ".option method=gear reltol=1e-4",
        f".tran 5p {stop:.6e}",
        f".save {vectors}",
        ".control",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "run",
        f"wrdata convert.dat {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def earlier_edges(frames):
    edges_a, edges_b = input_edges(frames)
    return [min(edge for edge in (a, b) if edge is not None) for a, b in zip(edges_a, edges_b)]


def pair_dclk(frames, dclk_edges, clears=None, starts=None):
    """Each frame's dclk edge and status.

    A dclk belongs to the clear that precedes it, and a clear to the last front rise before it, so a conversion that
    runs past its frame is paired with its own edges. Without clears and front rises each frame takes the dclk edges
    in its own window."""
    firsts = earlier_edges(frames)
    bounds = [edge - 5e-12 for edge in firsts] + [float("inf")]

    def window(moment):
        for index in range(len(frames)):
            if bounds[index] < moment <= bounds[index + 1]:
                return index
        return None

    owned = [[] for _ in frames]
    for edge in dclk_edges:
        owner = window(edge)
        if clears is not None and starts is not None:
            clear = max((time for time in clears if time <= edge), default=None)
            start = max((time for time in starts if clear is not None and time <= clear), default=None)
            if start is not None:
                owner = window(start)
        if owner is not None:
            owned[owner].append(edge)
    paired, status = [None] * len(frames), ["ok"] * len(frames)
    for index, own in enumerate(owned):
        if not own:
            status[index] = "lost"
            continue
        paired[index] = own[0]
        if len(own) > 1:
            status[index] = "extra dclk"
        elif own[0] > bounds[index + 1]:
            status[index] = "late"
    return paired, status


def last_after(times, start, stop):
    inside = [time for time in times if start < time <= stop]
    return max(inside) if inside else None


def analyse(columns, frames, vdd, corner, power_frames=None):
    """Codes, cycle times, timelines and power from one transient; lost or late conversions are reported, not paired."""
    time = columns["time"]
    level = vdd / 2
    rises = lambda node: crossings(time, columns[node], level, "rise")
    falls = lambda node: crossings(time, columns[node], level, "fall")
    firsts = earlier_edges(frames)
    ends = firsts[1:] + [time[-1]]
    clears = rises("v(xdut.clr)").tolist()
    starts = sorted(rises("v(xdut.a0)").tolist() + rises("v(xdut.b0)").tolist())
    dclk, status = pair_dclk(frames, rises("v(dclk)").tolist(), clears, starts)
    idle_falls = sorted(edge for node in probes() for edge in falls(probe_column(node)))
    rearms = sorted(edge for node in REARM for edge in rises(f"v(xdut.{node})"))
    c0_edges = sorted(rises("v(xdut.q6)").tolist() + falls("v(xdut.q6)").tolist())
    bits = [columns[f"v({name})"] for name in OUTPUTS[:6]]
    for index, frame in enumerate(frames):
        frame.status = status[index]
        if dclk[index] is None:
            continue
        frame.dclk = dclk[index]
        if frame.dclk + CODE_READ > time[-1]:
            frame.status = "dclk too late to read"
            continue
        frame.code = read_code(time, bits, frame.dclk + CODE_READ, vdd)
        first = firsts[index]
        clear = [edge for edge in clears if first < edge <= frame.dclk]
        if not clear:
            frame.status = "no clear before its dclk"
            continue
        clear = clear[-1:]
        horizon = max(ends[index], frame.dclk) + 1.5e-9
        idle = last_after(idle_falls, clear[0], horizon)
        rearm = last_after(rearms, clear[0], horizon)
        if idle is None or rearm is None:
            frame.status = "no output returned to idle" if idle is None else "fronts never re-armed"
            continue
        frame.cycle_ns = (max(frame.dclk, idle, rearm) - first) * 1e9
        changes = [edge for edge in c0_edges if first < edge < frame.dclk]
        frame.latch_to_dclk_ps = (frame.dclk - max(changes)) * 1e12 if changes else None
        frame.timeline = timeline(columns, time, level, first, clear[0], frame.dclk, idle, rearm)
        if not frame.silent_b:
            frame.passages = passages(columns, time, level, first, clear[0])
    power = {}
    if power_frames:
        start = frames[0].centre - PERIOD / 2
        stop = frames[power_frames - 1].centre + PERIOD / 2
        for supply, part in SUPPLIES.items():
            power[part] = mean_power_mw(time, columns[f"i(v{supply})"], vdd, start, stop)
    return power


def timeline(columns, time, level, first, clear, dclk, idle, rearm):
    """Times from the earlier input edge of the marks of one conversion, in ps."""
    def later_rise(nodes):
        found = []
        for node in nodes:
            edges = [edge for edge in crossings(time, columns[node], level, "rise") if first - 1e-12 <= edge <= dclk]
            if edges:
                found.append(edges[0])
        return (max(found) - first) * 1e12 if found else None

    marks = {"later edge": later_rise(["v(in_a)", "v(in_b)"]), "fronts": later_rise(["v(xdut.a0)", "v(xdut.b0)"])}
    for k in range(1, 6):
        marks[f"stage {k}"] = later_rise([f"v(xdut.a{k})", f"v(xdut.b{k})"])
    marks["stage-6 decision"] = later_rise(["v(xdut.op6)", "v(xdut.on6)"])
    marks["clr"] = (clear - first) * 1e12
    marks["dclk"] = (dclk - first) * 1e12
    marks["idle"] = (idle - first) * 1e12
    marks["re-armed"] = (rearm - first) * 1e12
    return marks


def passages(columns, time, level, first, clear):
    """Per stage: the interval at its inputs, its decision and both paths' delays through it, in ps."""
    def rise(node):
        edges = [edge for edge in crossings(time, columns[f"v(xdut.{node})"], level, "rise") if first - 1e-12 <= edge <= clear]
        return edges[0] if edges else None

    found = []
    for k in range(1, 6):
        times = [rise(node) for node in (f"a{k - 1}", f"b{k - 1}", f"a{k}", f"b{k}", f"xstage{k}.op", f"xstage{k}.on")]
        if None in times[:4] or (times[4] is None) == (times[5] is None):
            continue
        a_in, b_in, a_out, b_out, op, _ = times
        found.append((k, (b_in - a_in) * 1e12, op is not None, (a_out - a_in) * 1e12, (b_out - b_in) * 1e12))
    return found


def stage_steps(frames, lsb_ps):
    """Each stage's long path less its short path, averaged over conversions at least 1 LSB from its threshold."""
    steps = {}
    for k in range(1, 6):
        longs, shorts = [], []
        for frame in frames:
            for stage, residue, a_long, delay_a, delay_b in getattr(frame, "passages", None) or []:
                if stage != k or abs(residue) < lsb_ps:
                    continue
                longs.append(delay_a if a_long else delay_b)
                shorts.append(delay_b if a_long else delay_a)
        if not longs:
            continue
        steps[k] = sum(longs) / len(longs) - sum(shorts) / len(shorts)
    return steps


def in_range(frame):
    """Conversions whose interval lies within the saturation checks; wider ones test function only."""
    return abs(frame.delta_ps) <= RANGE_LSB * frame.lsb_ps + 1e-9


def figures(frames, power, corner):
    done = [frame for frame in frames if frame.status in ("ok", "late") and frame.cycle_ns is not None]
    unconverted = [frame for frame in frames if frame not in done]

    # a conversion without exactly one dclk of its own counts as a whole range wrong
    errors = [abs(frame.code - frame.ideal) for frame in done] + [FULL_SCALE + 1] * len(unconverted)
    fitted = [(frame.delta_ps, frame.code) for frame in done if not frame.silent_b and 0 < frame.ideal < FULL_SCALE]
    margins = [frame.latch_to_dclk_ps for frame in done if frame.latch_to_dclk_ps is not None]
    if not margins:
        raise MeasureError("the stage-6 bit never reached its flip-flop before a dclk edge")
    balance = [frame for frame in frames if frame.label.startswith("PD1 ")]
    results = {
        "code_error_lsb": max(errors),
        "inexact_codes": sum(error > 0 for error in errors),
        "unconverted": len(unconverted),
        "late_conversions": sum(frame.status == "late" for frame in done),
        "cycle_ns": max(frame.cycle_ns for frame in done if in_range(frame)),
        "cycle_over_range_ns": max([frame.cycle_ns for frame in done if not in_range(frame)], default=float("nan")),
        "lsb_fit_ps": fit_lsb(*zip(*fitted)),
        "latch_to_dclk_ps": min(margins),
        "setup_margin_ps": min(margins) - FLOP_SETUP_PS[corner],
        "balance_codes_off": sum(frame not in done or frame.code not in (31, 32) for frame in balance),
    }
    # a stage that no conversion passed cleanly has no step, and then step_error_lsb is not printed
    steps = stage_steps(done, frames[0].lsb_ps)
    for k, step in steps.items():
        results[f"stage{k}_step_lsb"] = step / frames[0].lsb_ps
    results["stages_without_step"] = 5 - len(steps)
    if len(steps) == 5:
        results["step_error_lsb"] = max(abs(step / frames[0].lsb_ps - 2 ** (5 - k)) for k, step in steps.items())
    if power:
        results["power_mw"] = sum(power.values())
        results.update({f"power_{part}_mw": value for part, value in power.items()})
    return results


def measure_lsb(header, netlist, folder):
    text = "* corner LSB from the stage-3 bench\n" + f'.include "{header}"\n.include "{netlist}"\n' + include_deck(ROOT / "bench" / "lsb.sp", netlist) + "\n.end\n"
    return parse_lsb(run_batch(text, folder, "lsb"))


def include_deck(path, netlist):
    """A plain bench deck without its title and .end, its .include paths made absolute, and without the levels
    that the configured netlist already holds."""
    present = defined_cells(netlist)
    lines = Path(path).read_text().split("\n")[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            break
        match = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if match:
            included = (Path(path).parent / match[1]).resolve()
            if included.stem.lower() in present:
                continue
            line = f'.include "{included}"'
        body.append(line)
    return "\n".join(body)


def parse_lsb(log):
    """The one lsb_ps that the LSB deck prints, in ps; a missing, garbled or implausible value raises."""
    found = re.findall(r"(?m)^\s*lsb_ps\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise MeasureError("the LSB deck printed no single lsb_ps")
    try:
        lsb = float(found[0])
    except ValueError:
        raise MeasureError(f"lsb_ps reads {found[0]!r}") from None
    if not 5 < lsb < 200:
        raise MeasureError(f"lsb_ps of {lsb:g} is no unit delay in ps")
    return lsb


def pd1_balance(header, netlist, folder, vdd):
    bench = StageBench(1, folder, header, netlist, vdd)
    try:
        return bench.balance()
    finally:
        bench.close()


def run_part(index, frames, vdd, header, netlist, folder, corner):
    part_folder = Path(folder) / f"part{index + 1}"
    part_folder.mkdir(parents=True, exist_ok=True)
    # room for the last conversion to run late and still be read
    stop = frames[-1].centre + PERIOD + LATE_ROOM
    run_batch(deck(frames, vdd, header, netlist, stop), part_folder, "convert", timeout=6 * 3600)
    columns = read_wrdata(part_folder / "convert.dat", ["v(dclk)"] + [f"i(v{supply})" for supply in SUPPLIES])
    normal = next((count for count, frame in enumerate(frames) if not in_range(frame)), len(frames))
    return analyse(columns, frames, vdd, corner, power_frames=normal), normal


def print_table(corner, lsb, balance, frames):
    print(f"corner {corner}, LSB {lsb:.2f} ps, PD1 balance {balance:+.4f} ps, every stage's trim code {TRIM_CODE:03b}")
    print(f"{'conversion':<16}{'interval ps':>14}{'ideal':>7}{'code':>6}{'cycle ns':>10}  status")
    for frame in frames:
        shown = "silent b" if frame.silent_b else f"{frame.delta_ps:.4f}"
        code = "-" if frame.code is None else frame.code
        cycle = "-" if frame.cycle_ns is None else f"{frame.cycle_ns:.3f}"
        status = {"ok": "", "late": "late: its dclk came in the next frame", "lost": "lost: no dclk of its own",
                  "extra dclk": "more than one dclk"}.get(frame.status, frame.status or "not run")
        print(f"{frame.label:<16}{shown:>14}{frame.ideal:>7}{code:>6}{cycle:>10}  {status}")


def print_timeline(frames, lsb):
    # the same conversions that cycle_ns is taken over, so the timeline printed is that figure's
    timed = [frame for frame in frames if frame.status in ("ok", "late") and frame.cycle_ns is not None and in_range(frame)]
    if not timed:
        return
    slowest = max(timed, key=lambda frame: frame.cycle_ns)
    print(f"slowest conversion: {slowest.label}, from its earlier input edge (ps, units of {lsb:.2f} ps)")
    for mark, value in slowest.timeline.items():
        print(f"  {mark:<18}" + ("-" if value is None else f"{value:9.1f} {value / lsb:7.2f}"))


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner, vdd = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"convert: environment variable {missing} is not set", file=sys.stderr)
        return 2
    frames, failure, lsb, balance = [], None, None, None
    power, results = {}, None
    try:
        lsb = measure_lsb(header, netlist, folder)

        # lists without a balance conversion run while PD1's balance is searched
        parts, jobs = [None] * len(PARTS), [None] * len(PARTS)
        with ThreadPoolExecutor(max_workers=len(PARTS) + 1) as pool:
            search = pool.submit(pd1_balance, header, netlist, folder, vdd)
            for waits in (False, True):
                if waits:
                    balance = search.result()
                for index, part in enumerate(PARTS):
                    if needs_balance(part) == waits:
                        parts[index] = plan_frames(lsb, part, balance if waits else 0.0)
                        jobs[index] = pool.submit(run_part, index, parts[index], vdd, header, netlist, folder, corner)
            outcomes = [job.result() for job in jobs]
        frames = [frame for part in parts for frame in part]
        counted = sum(count for _, count in outcomes)
        for part in SUPPLIES.values():
            power[part] = sum(part_power[part] * count for part_power, count in outcomes) / counted
        results = figures(frames, power, corner)
    except (MeasureError, ValueError, SpiceError, BenchError) as error:
        failure = error
        frames = frames or []
    if frames:
        print_table(corner, lsb, balance, frames)
        print_timeline(frames, lsb)
    if results is not None:
        for name, value in results.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if failure is not None:
        print(f"convert: {failure}", file=sys.stderr)
        return 1
    print(f"lsb_ps = {lsb:.3f}")
    print(f"pd1_balance_ps = {balance:.4f}")
    for k in range(1, 7):
        print(f"trim{k}_code = {TRIM_CODE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
