"""Transfer curve and waveforms of a convert run, as small PNG files for the datasheet."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import convert
from .measure import read_wrdata


def transfer(folder, corner, vdd, out):
    # the first list holds the code conversions; the second needs PD1's balance, which only the bench's log keeps
    lsb = convert.parse_lsb((Path(folder) / "lsb.log").read_text())
    frames = convert.plan_frames(lsb, convert.PARTS[0])
    columns = read_wrdata(Path(folder) / "part1" / "convert.dat", convert.saved_vectors())
    convert.analyse(columns, frames, vdd)
    shown = [frame for frame in frames if not frame.silent_b and convert.in_range(frame)]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot([frame.delta_ps for frame in shown], [frame.ideal for frame in shown], "s", mfc="none", color="0.5", label="ideal")
    axes.plot([frame.delta_ps for frame in shown], [frame.code for frame in shown], "x", color="C0", label="transistors")
    axes.set_xlabel("interval t(in_b) - t(in_a) (ps)")
    axes.set_ylabel("code")
    axes.set_title(f"wrasa codes at {corner}, LSB {lsb:.1f} ps (schematic)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of the convert bench (holds lsb.log and part1/convert.dat)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default="doc/transfer_tt.png")
    arguments = parser.parse_args()
    transfer(arguments.folder, arguments.corner, arguments.vdd, arguments.out)


if __name__ == "__main__":
    main()
