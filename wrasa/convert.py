"""Whole-converter bench: the corner's LSB and PD1's balance point, then a fixed list of conversions in the symmetric 4 ns frame."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .decision import BenchError, StageBench
from .measure import (FLOP_HOLD_PS, FLOP_SETUP_PS, FULL_SCALE, Frame, MeasureError, around, bin_centre, charge_pc,
                      crossings, fit_lsb, ideal_code, include_deck, measure_lsb, parse_lsb, read_code, read_levels,
                      read_wrdata, worst_margin)
from .spice import ROOT, SpiceError, level_includes, run_batch

PERIOD = 4e-9
EDGE = 50e-12
INPUT_FALL = 2e-9

# the code is valid this long after dclk; the priority correction after the flip-flops takes up to 0.7 ns at tt
# when several registered flags change together
CODE_READ = 1.2e-9
HALF_SPAN = 1.5e-9
STAGES = [f"wrasa_stage{k}" for k in range(1, 7)]
TRIM_CODE = 4

# cycle time is held over intervals up to the saturation checks; wider ones get room of their own
RANGE_LSB = 33.0

# the last frame's transient runs on this long, so a conversion late by up to 3 ns is still read
LATE_ROOM = 3e-9

# with in_b silent, in_a comes where a full-scale conversion would have it
SILENT_SPAN = 32

# the supply ramps up so every hold latch settles to a rail, as it does at power-up; rst_n holds the converter
# cleared until it has settled, and the first conversion follows its release once the strobe has ended clr and
# dclk, which takes up to 1.05 ns at ss_cold
SUPPLY_RAMP = 1e-9
RESET_RELEASE = 1.5e-9
FIRST_EDGE = RESET_RELEASE + 1.0e-9

# supplies of the converter and the part of the power budget that each carries
SUPPLIES = {"vdd": "decision", "vddl": "units", "vddc": "clear", "vddp": "periphery"}

# charge a conversion at tt by part: PDs and MUXes on vdd, units, clear network, fronts, strobe and flip-flops
CHARGE_BUDGET_PC = {"decision": 1.04, "units": 1.40, "clear": 0.90, "periphery": 0.26}

# a supply's charge is counted from just before a list's first input edge to just before the first wide interval
CHARGE_MARGIN = 50e-12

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

# flip-flop inputs at the top level: raw bits and late-decision flags, and the flags as the flip-flops took them
FLOP_INPUTS = [f"q{k}" for k in range(1, 7)] + [f"f{k}" for k in range(1, 6)]
SAMPLED_FLAGS = [f"g{k}" for k in range(1, 6)]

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
    """Frames at bin centres of the corner's own LSB, the first edge soon after reset; a frame wider than the range
    gets the extra room it needs."""
    frames, centre, previous = [], None, None
    for label, value, unit in sequence:
        if unit == "silent":
            delta, ideal, silent = SILENT_SPAN * lsb_ps, FULL_SCALE, True
        else:
            delta = interval(value, unit, lsb_ps, balance_ps)
            ideal, silent = ideal_code(delta, lsb_ps), False
        if previous is None:
            centre = FIRST_EDGE + 0.5e-12 * abs(delta)
        else:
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
    # times carry attoseconds, so a 0.001 ps interval stays exact late in a list
    return "pwl(" + " ".join(f"{time:.12e} {volts:g}" for time, volts in points) + ")"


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
    nodes = ["in_a", "in_b", "dclk", *OUTPUTS[:6], "xdut.clr"]
    nodes += [f"xdut.{name}" for name in FLOP_INPUTS + SAMPLED_FLAGS if name not in probes()]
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
        f"vrst source_rst 0 pwl(0 0 {RESET_RELEASE - EDGE / 2:.4e} 0 {RESET_RELEASE + EDGE / 2:.4e} {vdd})", "rrst source_rst rst_n 50",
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


def return_to_idle(time, traces, level, clear, next_start, horizon):
    """The last fall after clear of any trace, up to the next conversion's first edge, or up to horizon for a trace
    still high at that edge, whose first fall after it is its own; a pulse that rises and falls within the next
    conversion belongs to that one."""
    last = None
    for trace in traces:
        falls = crossings(time, trace, level, "fall")
        own = [edge for edge in falls if clear < edge <= min(next_start, horizon)]
        if np.interp(next_start, time, trace) > level:
            own += [edge for edge in falls if next_start < edge <= horizon][:1]
        if own:
            last = max(own) if last is None else max(last, max(own))
    return last


def analyse(columns, frames, vdd, *, counted=0):
    """Codes, flags, flip-flop timing, cycle times and timelines from one transient, and the charge a conversion
    by part over its first counted conversions; lost or late conversions are reported, not paired."""
    time = columns["time"]
    level = vdd / 2
    rises = lambda node: crossings(time, columns[node], level, "rise")
    falls = lambda node: crossings(time, columns[node], level, "fall")
    firsts = earlier_edges(frames)
    ends = firsts[1:] + [time[-1]]
    clears = rises("v(xdut.clr)").tolist()
    starts = sorted(rises("v(xdut.a0)").tolist() + rises("v(xdut.b0)").tolist())
    dclk, status = pair_dclk(frames, rises("v(dclk)").tolist(), clears, starts)
    idle_traces = [columns[probe_column(node)] for node in probes()]
    rearms = sorted(edge for node in REARM for edge in rises(f"v(xdut.{node})"))
    changes = {name: sorted(rises(f"v(xdut.{name})").tolist() + falls(f"v(xdut.{name})").tolist()) for name in FLOP_INPUTS}
    bits = [columns[f"v({name})"] for name in OUTPUTS[:6]]
    sampled = [columns[f"v(xdut.{name})"] for name in SAMPLED_FLAGS]
    for index, frame in enumerate(frames):
        frame.status = status[index]
        if dclk[index] is None:
            continue
        frame.dclk = dclk[index]
        if frame.dclk + CODE_READ > time[-1]:
            frame.status = "dclk too late to read"
            continue
        try:
            frame.code = read_code(time, bits, frame.dclk + CODE_READ, vdd)
            frame.flags = tuple(read_levels(time, sampled, frame.dclk + CODE_READ, vdd, SAMPLED_FLAGS))
        except MeasureError as error:
            frame.code = frame.flags = None
            frame.status = f"not valid {CODE_READ * 1e9:.1f} ns after dclk: {error}"
            continue
        frame.timing = {name: around(edges, frame.dclk) for name, edges in changes.items()}
        first = firsts[index]
        clear = [edge for edge in clears if first < edge <= frame.dclk]
        if not clear:
            frame.status = "no clear before its dclk"
            continue
        clear = clear[-1:]
        horizon = max(ends[index], frame.dclk) + 1.5e-9
        idle = return_to_idle(time, idle_traces, level, clear[0], ends[index], horizon)
        rearm = last_after(rearms, clear[0], horizon)
        if idle is None or rearm is None:
            frame.status = "no output returned to idle" if idle is None else "fronts never re-armed"
            continue
        frame.cycle_ns = (max(frame.dclk, idle, rearm) - first) * 1e9
        frame.timeline = timeline(columns, time, level, first, clear[0], frame.dclk, idle, rearm)
        if not frame.silent_b:
            frame.passages = passages(columns, time, level, first, clear[0])
    charges = {}
    if counted:
        start = firsts[0] - CHARGE_MARGIN
        stop = firsts[counted] - CHARGE_MARGIN if counted < len(frames) else time[-1]
        for supply, part in SUPPLIES.items():
            charges[part] = charge_pc(time, columns[f"i(v{supply})"], start, stop) / counted
    return charges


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


def converted(frame):
    return frame.status in ("ok", "late") and frame.cycle_ns is not None


def code_error(frames):
    """Worst code error in LSB, a conversion without exactly one dclk of its own counting as a whole range wrong."""
    if not frames:
        raise MeasureError("no conversion to judge")
    errors = [abs(frame.code - frame.ideal) if converted(frame) else FULL_SCALE + 1 for frame in frames]
    return max(errors), sum(error > 0 for error in errors)


def step_error(steps):
    """Worst distance of a stage's step from its weight, in LSB, from steps in LSB by stage; all five are needed."""
    if sorted(steps) != [1, 2, 3, 4, 5]:
        raise MeasureError(f"steps of stages {sorted(steps)} cannot give the worst of five")
    errors = [abs(step - 2 ** (5 - k)) for k, step in steps.items()]
    if any(error != error for error in errors):
        raise MeasureError("a stage step is not a number")
    return max(errors)


def balance_codes_off(frames):
    """PD1 balance conversions that gave neither 31 nor 32, or none at all."""
    balance = [frame for frame in frames if frame.label.startswith("PD1 ")]
    return sum(not converted(frame) or frame.code not in (31, 32) for frame in balance)


def excused(name, flags):
    """A raw bit at or below a flagged stage, whose late decision the correction after the flip-flops covers."""
    if not name.startswith("q"):
        return False
    stage = int(name[1:])
    return any(flags[:stage])


def flop_margins(frames, corner):
    """Worst setup and hold margins over every flip-flop input of every converted conversion, each as
    (margin in ps, input, conversion label), and how many inputs the correction excused."""
    setups, holds, excuses = {}, {}, 0
    for frame in frames:
        if not converted(frame) or frame.timing is None or frame.flags is None:
            continue
        for name, (setup, hold) in frame.timing.items():
            if excused(name, frame.flags):
                excuses += 1
                continue
            setups[name, frame.label] = setup
            holds[name, frame.label] = hold
    setup = worst_margin(setups, FLOP_SETUP_PS[corner])
    if setup is None:
        raise MeasureError("no flip-flop input settled before a dclk edge")
    hold = worst_margin(holds, FLOP_HOLD_PS[corner])
    return (setup[0], *setup[1]), None if hold is None else (hold[0], *hold[1]), excuses


def figures(frames, charges, vdd, corner):
    done = [frame for frame in frames if converted(frame)]
    worst_code, inexact = code_error(frames)
    fitted = [(frame.delta_ps, frame.code) for frame in done if not frame.silent_b and 0 < frame.ideal < FULL_SCALE]
    setup, hold, excuses = flop_margins(frames, corner)
    stage6 = [frame.timing["q6"][0] for frame in done if frame.timing and frame.timing["q6"][0] is not None
              and not excused("q6", frame.flags)]
    results = {
        "code_error_lsb": worst_code,
        "inexact_codes": inexact,
        "unconverted": len(frames) - len(done),
        "late_conversions": sum(frame.status == "late" for frame in done),
        "cycle_ns": max(frame.cycle_ns for frame in done if in_range(frame)),
        "cycle_over_range_ns": max([frame.cycle_ns for frame in done if not in_range(frame)], default=float("nan")),
        "lsb_fit_ps": fit_lsb(*zip(*fitted)),
        "setup_margin_ps": setup[0],
        "excused_flop_inputs": excuses,
        "balance_codes_off": balance_codes_off(frames),
        "flagged_bin_centres": sum(any(frame.flags) for frame in done if frame.label.startswith("code ")),
    }
    if hold is not None:
        results["hold_margin_ps"] = hold[0]
    if stage6:
        results["latch_to_dclk_ps"] = min(stage6)

    # a stage that no conversion passed cleanly has no step, and then step_error_lsb is not printed
    steps = {k: step / frames[0].lsb_ps for k, step in stage_steps(done, frames[0].lsb_ps).items()}
    for k, step in steps.items():
        results[f"stage{k}_step_lsb"] = step
    results["stages_without_step"] = 5 - len(steps)
    if len(steps) == 5:
        results["step_error_lsb"] = step_error(steps)

    # power counts only when every conversion of every list converted in its own frame
    if charges and all(frame.status == "ok" for frame in frames):
        power = {part: vdd * charge * 1e-12 / PERIOD * 1e3 for part, charge in charges.items()}
        results["power_mw"] = sum(power.values())
        results.update({f"power_{part}_mw": value for part, value in power.items()})
        results["charge_pc"] = sum(charges.values())
        results.update({f"charge_{part}_pc": value for part, value in charges.items()})
    return results


def pd1_balance(header, netlist, folder, vdd):
    bench = StageBench(1, folder, header, netlist, vdd)
    try:
        return bench.balance()
    finally:
        bench.close()


def run_part(index, frames, vdd, header, netlist, folder):
    part_folder = Path(folder) / f"part{index + 1}"
    part_folder.mkdir(parents=True, exist_ok=True)
    # room for the last conversion to run late and still be read
    stop = frames[-1].centre + PERIOD + LATE_ROOM
    run_batch(deck(frames, vdd, header, netlist, stop), part_folder, "convert", timeout=6 * 3600)
    columns = read_wrdata(part_folder / "convert.dat", saved_vectors())
    normal = next((count for count, frame in enumerate(frames) if not in_range(frame)), len(frames))
    return analyse(columns, frames, vdd, counted=normal), normal


def print_table(corner, lsb, balance, frames):
    print(f"corner {corner}, LSB {lsb:.2f} ps, PD1 balance {balance:+.4f} ps, every stage's trim code {TRIM_CODE:03b}")
    print(f"{'conversion':<16}{'interval ps':>14}{'ideal':>7}{'code':>6}{'f1..f5':>8}{'cycle ns':>10}  status")
    for frame in frames:
        shown = "silent b" if frame.silent_b else f"{frame.delta_ps:.4f}"
        code = "-" if frame.code is None else frame.code
        flags = "-" if frame.flags is None else "".join("1" if flag else "0" for flag in frame.flags)
        cycle = "-" if frame.cycle_ns is None else f"{frame.cycle_ns:.3f}"
        status = {"ok": "", "late": "late: its dclk came in the next frame", "lost": "lost: no dclk of its own",
                  "extra dclk": "more than one dclk"}.get(frame.status, frame.status or "not run")
        print(f"{frame.label:<16}{shown:>14}{frame.ideal:>7}{code:>6}{flags:>8}{cycle:>10}  {status}")


def print_timeline(frames, lsb):
    # the same conversions that cycle_ns is taken over, so the timeline printed is that figure's
    timed = [frame for frame in frames if converted(frame) and in_range(frame)]
    if not timed:
        return
    slowest = max(timed, key=lambda frame: frame.cycle_ns)
    print(f"slowest conversion: {slowest.label}, from its earlier input edge (ps, units of {lsb:.2f} ps)")
    for mark, value in slowest.timeline.items():
        print(f"  {mark:<18}" + ("-" if value is None else f"{value:9.1f} {value / lsb:7.2f}"))


def print_margins(frames, corner):
    setup, hold, excuses = flop_margins(frames, corner)
    print(f"worst flip-flop setup: {setup[1]} in {setup[2]}, {setup[0] + FLOP_SETUP_PS[corner]:.1f} ps before dclk "
          f"against {FLOP_SETUP_PS[corner]:.1f} ps")
    if hold is None:
        print("worst flip-flop hold: no input changed after its dclk")
    else:
        print(f"worst flip-flop hold: {hold[1]} in {hold[2]}, {hold[0] + FLOP_HOLD_PS[corner]:.1f} ps after dclk "
              f"against {FLOP_HOLD_PS[corner]:.1f} ps")
    if excuses:
        print(f"{excuses} raw bits at or below a flagged stage left out, the correction covers them")


def print_charge(charges, frames):
    print("charge a conversion (pC) by supply, against the budget at tt")
    for supply, part in SUPPLIES.items():
        print(f"  {supply:<5} {part:<10}{charges[part]:8.3f}{CHARGE_BUDGET_PC[part]:8.2f}")
    print(f"  {'sum':<16}{sum(charges.values()):8.3f}{sum(CHARGE_BUDGET_PC.values()):8.2f}")
    missed = sum(frame.status != "ok" for frame in frames)
    if missed:
        print(f"  {missed} conversions did not convert in their own frames, so no power figure is given")


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner, vdd = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"convert: environment variable {missing} is not set", file=sys.stderr)
        return 2
    if corner not in FLOP_SETUP_PS:
        print(f"convert: no flip-flop timing for corner {corner}", file=sys.stderr)
        return 2
    frames, failure, lsb, balance = [], None, None, None
    charges, results = {}, None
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
                        jobs[index] = pool.submit(run_part, index, parts[index], vdd, header, netlist, folder)
            outcomes = [job.result() for job in jobs]
        frames = [frame for part in parts for frame in part]
        counted = sum(count for _, count in outcomes)
        for part in SUPPLIES.values():
            charges[part] = sum(part_charges[part] * count for part_charges, count in outcomes) / counted
        results = figures(frames, charges, vdd, corner)
    except (MeasureError, ValueError, SpiceError, BenchError) as error:
        failure = error
        frames = frames or []
    if frames:
        print_table(corner, lsb, balance, frames)
        print_timeline(frames, lsb)
    if results is not None:
        print_margins(frames, corner)
        print_charge(charges, frames)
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
