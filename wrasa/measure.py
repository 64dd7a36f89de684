"""Figures of a converter transient: edges, codes, LSB fit, flip-flop timing, cycle time and charge."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spice import ROOT, defined_cells, run_batch

FULL_SCALE = 63
MID_CODE = 32

# kit flip-flop setup and hold (sg13g2_dfrbpq_1, D to CLK, sharpest slews, the later of rise and fall) per corner library
FLOP_SETUP_PS = {"tt": 112.5, "ss": 190.7, "ss_cold": 190.7, "ff": 75.8}
FLOP_HOLD_PS = {"tt": -34.2, "ss": -48.9, "ss_cold": -48.9, "ff": -22.0}

# the kit has no library at the crossings of bench/crossings.toml, so each takes the largest setup (ss) and the
# largest hold (ff) of the four above
CROSSING_CORNERS = ("tt_cold_low", "tt_hot_low", "ff_hot_low", "ss_hot_high")
FLOP_SETUP_PS.update({name: max(FLOP_SETUP_PS.values()) for name in CROSSING_CORNERS})
FLOP_HOLD_PS.update({name: max(FLOP_HOLD_PS.values()) for name in CROSSING_CORNERS})


class MeasureError(Exception):
    """A waveform or record that cannot give the figure asked of it."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: first column must be time, found {header[:1]}")
    if not rows:
        raise MeasureError(f"{path}: no samples")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a sample is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} columns of the header")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return columns


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs two or more samples of equal length")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def ideal_code(delta_ps, lsb_ps):
    """Offset-binary code of an interval, clamped to the 6-bit range."""
    if not lsb_ps > 0:
        raise ValueError(f"LSB must be positive, got {lsb_ps}")
    return int(min(max(math.floor(delta_ps / lsb_ps) + MID_CODE, 0), FULL_SCALE))


def bin_centre(code, lsb_ps):
    """Interval at the centre of a code's bin."""
    if not 0 <= code <= FULL_SCALE:
        raise ValueError(f"code {code} is outside 0 to {FULL_SCALE}")
    return (code - MID_CODE + 0.5) * lsb_ps


def read_levels(time, signals, when, vdd, names):
    """Logic levels of several nodes at one instant; a level between 20 % and 80 % of the supply is garbled."""
    if len(signals) != len(names):
        raise MeasureError(f"{len(names)} signals are needed, got {len(signals)}")
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"no sample at {when * 1e9:.3f} ns")
    levels = []
    for name, signal in zip(names, signals):
        level = float(np.interp(when, time, signal))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"{name} reads {level:.3f} V at {when * 1e9:.3f} ns")
        levels.append(level > 0.5 * vdd)
    return levels


def read_code(time, bits, when, vdd):
    """The code on d0..d5 at one instant."""
    if len(bits) != 6:
        raise MeasureError(f"six bits are needed, got {len(bits)}")
    levels = read_levels(time, bits, when, vdd, [f"d{weight}" for weight in range(6)])
    return sum(level << weight for weight, level in enumerate(levels))


def around(changes, clock):
    """Setup and hold of one input at one clock edge, in ps: the clock less the input's last change before it,
    and its first change after it less the clock; None where the input does not change on that side."""
    before = [change for change in changes if change <= clock]
    after = [change for change in changes if change > clock]
    setup = (clock - max(before)) * 1e12 if before else None
    hold = (min(after) - clock) * 1e12 if after else None
    return setup, hold


def worst_margin(times, required_ps):
    """The smallest time less its requirement, with its key, from a mapping of key to time in ps; None is skipped."""
    found = [(time - required_ps, key) for key, time in times.items() if time is not None]
    if any(margin != margin for margin, _ in found):
        raise MeasureError("a timing figure is not a number")
    return min(found, key=lambda pair: pair[0]) if found else None


def fit_lsb(deltas_ps, codes):
    """LSB from the least-squares slope of code against interval, over codes that are not clamped."""
    pairs = [(delta, code) for delta, code in zip(deltas_ps, codes) if 0 < code < FULL_SCALE]
    if len(pairs) < 2 or len({delta for delta, _ in pairs}) < 2:
        raise MeasureError("an LSB fit needs two or more distinct unclamped intervals")
    delta, code = np.array(pairs, float).T
    slope = np.polyfit(delta, code, 1)[0]
    if slope <= 0:
        raise MeasureError(f"codes fall as the interval grows (slope {slope:.4g} per ps)")
    return 1.0 / slope


def charge_pc(time, current, start, stop):
    """Charge drawn from a supply source between two instants, in pC (ngspice gives a source's current negative
    when it delivers)."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("charge window outside the simulated time")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = -np.interp(grid, time, current)
    return float(np.trapezoid(drawn, grid) * 1e12)


@dataclass
class Frame:
    """One conversion: its centre, interval and expected code, and what the transient showed."""

    centre: float
    delta_ps: float
    ideal: int
    label: str
    silent_b: bool = False
    lsb_ps: float = None
    code: int = None
    dclk: float = None
    cycle_ns: float = None
    status: str = None
    flags: tuple = None
    timing: dict = None
    timeline: dict = None
    passages: list = None


def assign_edges(edges, boundaries):
    """Sorts edges into frames that run from one boundary to the next; edges before the first are power-up and are dropped."""
    if len(boundaries) < 2 or any(later <= earlier for earlier, later in zip(boundaries, boundaries[1:])):
        raise MeasureError("frame boundaries must rise")
    found = [[] for _ in boundaries[1:]]
    for edge in edges:
        if edge <= boundaries[0]:
            continue
        if edge > boundaries[-1]:
            raise MeasureError(f"edge at {edge * 1e9:.3f} ns lies after the last frame")
        index = int(np.searchsorted(boundaries, edge, side="left")) - 1
        found[index].append(edge)
    return found


def cycle_time(first_edge, dclk, clear, falls):
    """From the earlier input edge to the later of dclk and the last falling output after the clear."""
    after = [fall for fall in falls if fall > clear]
    if not after:
        raise MeasureError(f"no output returned to idle after the clear at {clear * 1e9:.3f} ns")
    if dclk <= first_edge:
        raise MeasureError("dclk comes before the conversion's first input edge")
    return max(dclk, max(after)) - first_edge


def measure_lsb(header, netlist, folder):
    """The corner's LSB from the stage-3 deck, run in folder."""
    body = include_deck(ROOT / "bench" / "lsb.sp", netlist)
    text = "* corner LSB from the stage-3 bench\n" + f'.include "{header}"\n.include "{netlist}"\n' + body + "\n.end\n"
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
