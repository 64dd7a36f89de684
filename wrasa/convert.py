"""Whole-converter bench: the corner's LSB, then a fixed list of conversions in the symmetric 4 ns frame."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import (FLOP_SETUP_PS, FULL_SCALE, Frame, MeasureError, assign_edges, bin_centre, crossings,
                      cycle_time, fit_lsb, ideal_code, mean_power_mw, read_code, read_wrdata)

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 4e-9
FIRST_CENTRE = 5e-9
EDGE = 50e-12
INPUT_FALL = 2e-9
CODE_READ = 0.4e-9
HALF_SPAN = 1.1e-9
STAGES = [f"wrasa_stage{k}" for k in range(1, 7)]
TRIM_CODE = 4

# cycle time is held over intervals up to the saturation checks
RANGE_LSB = 33.0

# with in_b silent, in_a comes where a full-scale conversion would have it
SILENT_SPAN = 32

# the supply ramps up so every hold latch settles to a rail, as it does at power-up
SUPPLY_RAMP = 1e-9

# conversion list: (label, interval, unit); "lsb" intervals are bin positions of the measured LSB
SEQUENCE = [
    ("code 63", 63, "code"), ("code 0", 0, "code"), ("code 63", 63, "code"),
    ("code 32", 32, "code"), ("code 31", 31, "code"), ("code 33", 33, "code"),
    ("code 1", 1, "code"), ("code 62", 62, "code"), ("code 21", 21, "code"),
    ("code 44", 44, "code"), ("code 37", 37, "code"), ("code 26", 26, "code"),
    ("+33 LSB", 33.0, "lsb"), ("-33 LSB", -33.0, "lsb"), ("in_b silent", None, "silent"),
    ("31/32 edge", 0.001, "lsb"), ("47/48 edge", 16.001, "lsb"), ("+1.8 ns", 1800.0, "ps"),
    ("code 0", 0, "code"),
]

OUTPUTS = ["d0", "d1", "d2", "d3", "d4", "d5", "dclk"]


def plan_frames(lsb_ps, sequence=SEQUENCE):
    """Frames at bin centres of the corner's own LSB, so the list covers the range at any LSB."""
    frames = []
    for index, (label, value, unit) in enumerate(sequence):
        centre = FIRST_CENTRE + index * PERIOD
        if unit == "code":
            delta = bin_centre(value, lsb_ps)
        elif unit == "lsb":
            delta = value * lsb_ps
        elif unit == "ps":
            delta = value
        elif unit == "silent":
            frames.append(Frame(centre, SILENT_SPAN * lsb_ps, FULL_SCALE, label, silent_b=True, lsb_ps=lsb_ps))
            continue
        else:
            raise ValueError(f"unknown interval unit {unit!r}")
        frames.append(Frame(centre, delta, ideal_code(delta, lsb_ps), label, lsb_ps=lsb_ps))
    return frames


def input_edges(frames):
    """Rising times of in_a and in_b: conversion n has them at its centre -/+ half the interval."""
    edges_a, edges_b = [], []
    for frame in frames:
        half = frame.delta_ps * 0.5e-12
        if half >= HALF_SPAN or INPUT_FALL - half < 0.3e-9:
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


def probes():
    """Nodes whose last fall after the clear marks the return to idle: fronts, MUX and PD outputs."""
    nodes = ["a0", "b0"] + [f"{path}{k}" for k in range(1, 6) for path in "ab"]
    nodes += [f"xdut.xstage{k}.{name}" for k in range(1, 6) for name in ("op", "on")] + ["op6", "on6"]
    return nodes


def deck(frames, vdd, header, netlist, stop):
    edges_a, edges_b = input_edges(frames)
    falls = [frame.centre + INPUT_FALL for frame in frames]
    trims = " ".join(f"trim{k}_{bit}" for k in range(1, 7) for bit in range(3))
    trim_sources = [f"vtrim{k}_{bit} trim{k}_{bit} 0 {vdd if (TRIM_CODE >> bit) & 1 else 0}" for k in range(1, 7) for bit in range(3)]
    stop_text = f"{stop:.6e}"
    vectors = " ".join(saved_vectors())
    lines = [
        "* wrasa converter, whole list of conversions",
        f'.include "{header}"', f'.include "{netlist}"',
        *[f'.include "{ROOT / "netlist" / (name + ".sp")}"' for name in STAGES + ["wrasa_tdc"]],
        f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.3e} {vdd})",
        f"vsa source_a 0 {pwl(edges_a, falls, vdd)}", "rsa source_a in_a 50",
        f"vsb source_b 0 {pwl(edges_b, falls, vdd)}", "rsb source_b in_b 50",
        "vcal cal 0 0", "vcal_edge cal_edge 0 0",
        f"vrst source_rst 0 pwl(0 0 2n 0 2.05n {vdd})", "rrst source_rst rst_n 50",
        *trim_sources,
        f"xdut in_a in_b cal_edge cal {trims} rst_n d0 d1 d2 d3 d4 d5 dclk vdd 0 wrasa_tdc",
        *[f"cload_{name} {name} 0 5f" for name in OUTPUTS],
        f".tran 5p {stop_text}",
        f".save {vectors}",
        ".control",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "run",
        f"wrdata convert.dat {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def frame_boundaries(frames, stop):
    """Each frame runs from just before its earlier input edge to just before the next frame's."""
    edges_a, edges_b = input_edges(frames)
    starts = [min(edge for edge in (a, b) if edge is not None) - 5e-12 for a, b in zip(edges_a, edges_b)]
    return starts + [stop]


def analyse(columns, frames, vdd, corner):
    """Codes, cycle times and power from the transient; a frame without exactly one dclk edge raises."""
    time = columns["time"]
    level = vdd / 2
    bounds = frame_boundaries(frames, time[-1])
    dclk = assign_edges(crossings(time, columns["v(dclk)"], level, "rise"), bounds)
    clears = assign_edges(crossings(time, columns["v(xdut.clr)"], level, "rise"), bounds)
    starts_a = assign_edges(crossings(time, columns["v(in_a)"], level, "rise"), bounds)
    starts_b = assign_edges(crossings(time, columns["v(in_b)"], level, "rise"), bounds)
    latch = crossings(time, columns["v(xdut.q6)"], level, "rise").tolist() + crossings(time, columns["v(xdut.q6)"], level, "fall").tolist()
    falls = [fall for node in probes() for fall in crossings(time, columns[probe_column(node)], level, "fall")]
    bits = [columns[f"v({name})"] for name in OUTPUTS[:6]]
    broken = [f"{frame.label} at {frame.centre * 1e9:.1f} ns: {len(dclk[index])} dclk edges and {len(clears[index])} clears, one each expected"
              for index, frame in enumerate(frames) if len(dclk[index]) != 1 or len(clears[index]) != 1]
    for index, frame in enumerate(frames):
        if len(dclk[index]) != 1 or len(clears[index]) != 1:
            continue
        frame.dclk = dclk[index][0]
        frame.code = read_code(time, bits, frame.dclk + CODE_READ, vdd)
        first = min(starts_a[index] + starts_b[index])
        frame.cycle_ns = cycle_time(first, frame.dclk, clears[index][0], [fall for fall in falls if fall <= bounds[index + 1]]) * 1e9
        changes = [edge for edge in latch if first < edge < frame.dclk]
        frame.latch_to_dclk_ps = (frame.dclk - max(changes)) * 1e12 if changes else None
    if broken:
        raise MeasureError("; ".join(broken))
    power = mean_power_mw(time, columns["i(vsupply)"], vdd, bounds[0], bounds[-1])
    return figures(frames, power, corner)


def probe_column(node):
    return f"v({node})" if "." in node else f"v(xdut.{node})"


def saved_vectors():
    nodes = ["in_a", "in_b", "dclk", *OUTPUTS[:6], "xdut.clr", "xdut.q6"]
    return [f"v({node})" for node in nodes] + [probe_column(node) for node in probes()] + ["i(vsupply)"]


def in_range(frame):
    """Conversions whose interval lies within the saturation checks; wider ones test function only."""
    return abs(frame.delta_ps) <= RANGE_LSB * frame.lsb_ps


def figures(frames, power_mw, corner):
    errors = [abs(frame.code - frame.ideal) for frame in frames]
    fitted = [(frame.delta_ps, frame.code) for frame in frames if not frame.silent_b and 0 < frame.ideal < FULL_SCALE]
    margins = [frame.latch_to_dclk_ps for frame in frames if frame.latch_to_dclk_ps is not None]
    if not margins:
        raise MeasureError("the stage-6 latch never changed before a dclk edge")
    setup = min(margins) - FLOP_SETUP_PS[corner]
    return {
        "code_error_lsb": max(errors),
        "inexact_codes": sum(error > 0 for error in errors),
        "cycle_ns": max(frame.cycle_ns for frame in frames if in_range(frame)),
        "cycle_over_range_ns": max(frame.cycle_ns for frame in frames if not in_range(frame)),
        "power_mw": power_mw,
        "lsb_fit_ps": fit_lsb(*zip(*fitted)),
        "latch_to_dclk_ps": min(margins),
        "setup_margin_ps": setup,
    }


def include_deck(path):
    """A plain bench deck without its title and .end, its .include paths made absolute."""
    text = Path(path).read_text()
    lines = text.split("\n")[1:]
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            break
        match = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if match:
            line = f'.include "{(Path(path).parent / match[1]).resolve()}"'
        body.append(line)
    return "\n".join(body)


# ngspice recovers from a failed gmin step on its own, so only these end a run
FATAL = re.compile(r"(?i)^\s*error|timestep too small|simulation\(s\) aborted|failed!\s*$")


def run_ngspice(deck_text, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if FATAL.search(line)]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    return log


def measure_lsb(header, netlist, folder):
    text = "* corner LSB from the stage-3 bench\n" + f'.include "{header}"\n.include "{netlist}"\n' + include_deck(ROOT / "bench" / "lsb.sp") + "\n.end\n"
    return parse_lsb(run_ngspice(text, folder, "lsb"))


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


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, corner, vdd = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"convert: environment variable {missing} is not set", file=sys.stderr)
        return 2
    frames, results, failure = [], None, None
    try:
        lsb = measure_lsb(header, netlist, folder)
        frames = plan_frames(lsb)
        stop = frames[-1].centre + PERIOD
        run_ngspice(deck(frames, vdd, header, netlist, stop), folder, "convert")
        columns = read_wrdata(Path(folder) / "convert.dat", ["v(dclk)", "i(vsupply)"])
        results = analyse(columns, frames, vdd, corner)
    except (MeasureError, ValueError) as error:
        failure = error
    if frames:
        print(f"corner {corner}, LSB {lsb:.2f} ps, every stage's trim code {TRIM_CODE:03b}")
        print(f"{'conversion':<14}{'interval ps':>12}{'ideal':>7}{'code':>6}{'cycle ns':>10}")
        for frame in frames:
            interval = "silent b" if frame.silent_b else f"{frame.delta_ps:.2f}"
            code = "-" if frame.code is None else frame.code
            cycle = "-" if frame.cycle_ns is None else f"{frame.cycle_ns:.3f}"
            print(f"{frame.label:<14}{interval:>12}{frame.ideal:>7}{code:>6}{cycle:>10}")
    if failure is not None:
        print(f"convert: {failure}", file=sys.stderr)
        return 1
    print(f"lsb_ps = {lsb:.3f}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for k in range(1, 7):
        print(f"trim{k}_code = {TRIM_CODE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
