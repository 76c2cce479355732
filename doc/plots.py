#!/usr/bin/env python3
"""Datasheet plots from the run folders of macro_read and macro_retention."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from macro_waves import load_waves  # noqa: E402


def read_plot(folder, corner, source, output):
    waves = load_waves(Path(folder) / "waves.txt")
    time = waves["time"] * 1e9
    window = (time > 13) & (time < 21)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)

    # Clock, sense enable and data out
    for name, label in (("v(clk)", "clk"), ("v(xdut.se)", "se"), ("v(dout0)", "dout0"),
                        ("v(dout2)", "dout2")):
        axes[0].plot(time[window], waves[name][window], label=label)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="right", fontsize=8)

    # Bitlines of column 0
    for name, label in (("v(xdut.xcol0.bl)", "bl0"), ("v(xdut.xcol0.blb)", "blb0")):
        axes[1].plot(time[window], waves[name][window], label=label)
    axes[1].set_xlabel("time (ns)")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="right", fontsize=8)
    figure.suptitle(f"Read of word 0 after word 15, macro_read, {corner}, {source}")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def wake_plot(folder, corner, source, output):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for number, label in ((1, "wake by sleep"), (2, "wake by reset")):
        waves = load_waves(Path(folder) / f"waves_{number}.txt")
        time = waves["time"] * 1e9
        window = time > 9950
        axis.plot(time[window] - 10000, waves["v(xdut.vdda)"][window], label=f"vdda, {label}")
    axis.set_xlabel("time after the end of the 10 us power-down (ns)")
    axis.set_ylabel("V")
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title(f"Array supply through wake, macro_retention, {corner}, {source}")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", help="macro_read run folder")
    parser.add_argument("--retention", help="macro_retention run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--source", choices=["schematic", "extracted column"], default="extracted column")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    if args.read:
        read_plot(args.read, args.corner, args.source, Path(args.out) / f"read_{args.corner}.png")
        print(f"wrote {args.out}/read_{args.corner}.png")
    if args.retention:
        wake_plot(args.retention, args.corner, args.source, Path(args.out) / f"wake_{args.corner}.png")
        print(f"wrote {args.out}/wake_{args.corner}.png")


if __name__ == "__main__":
    main()
