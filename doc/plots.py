#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from macro_waves import load_waves  # noqa: E402
from wrdata import read_table  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class PlotError(Exception):
    pass


def figures(path):
    """Every 'name = number' line of a run's log or post log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                continue
    return values


def figure_of(folder, name):
    """The one value of a figure that a run folder printed, from its post log or its log."""
    for log in ("post.log", "run.log", "command.log"):
        path = Path(folder) / log
        if path.is_file():
            found = figures(path).get(name)
            if found:
                return found[0]
    raise PlotError(f"{folder}: no figure {name}")


def sample_folders(bench_folder, corner):
    folders = sorted(Path(bench_folder).glob(f"{corner}_*sample_*"))
    if not folders:
        raise PlotError(f"{bench_folder}: no sample runs at {corner}")
    return folders


def read_plot(run, corner, output):
    folder = Path(run) / "spec" / "macro_read" / corner
    waves = load_waves(folder / "waves.txt")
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
    figure.suptitle(f"Read of word 0 after word 15, macro_read at {corner}, extracted column")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def access_plot(run, output):
    transistor, model = [], []
    for corner in CORNERS:
        transistor.append(figure_of(Path(run) / "spec" / "macro_read" / corner, "access_ns"))
        model.append(figure_of(Path(run) / "spec" / "model" / corner, "access_ns"))
    positions = np.arange(len(CORNERS))
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.bar(positions - 0.2, transistor, 0.4, label="transistors, extracted column (macro_read)")
    axis.bar(positions + 0.2, model, 0.4, label="real-number model (model)")
    axis.axhline(5.0, color="black", linewidth=1, linestyle="--", label="limit")
    axis.set_xticks(positions, CORNERS)
    axis.set_ylabel("clock to dout (ns)")
    axis.set_ylim(0, 5.5)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title("Read access against corner")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def butterfly_plot(run, corner, output):
    bench = Path(run) / "spec" / "cell_snm"
    folders = sample_folders(bench, corner)
    worst = min(folders, key=lambda folder: figure_of(folder, "snm_mv"))
    snm = figure_of(worst, "snm_mv")
    forced_q = read_table(worst / "butterfly_q.txt", ("v(q)", "v(qb)"), 2, PlotError)
    forced_qb = read_table(worst / "butterfly_qb.txt", ("v(q)", "v(qb)"), 2, PlotError)
    figure, axis = plt.subplots(figsize=(4.5, 4.5))
    axis.plot(forced_q["v(q)"], forced_q["v(qb)"], label="q forced")
    axis.plot(forced_qb["v(q)"], forced_qb["v(qb)"], label="qb forced")
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_aspect("equal")
    axis.legend(loc="upper right", fontsize=8)
    sample = worst.name.rsplit("_", 1)[-1]
    axis.set_title(f"Read butterfly at 1.62 V, {corner} sample {sample}\n"
                   f"worst of {len(folders)}, SNM {snm:.0f} mV, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def offset_plot(run, output):
    bench = Path(run) / "spec" / "sa_offset"
    figure, axis = plt.subplots(figsize=(6, 3.5))
    labels = []
    for position, corner in enumerate(CORNERS):
        offsets = [figure_of(folder, "offset_mv") for folder in sample_folders(bench, corner)]
        spread = np.linspace(-0.15, 0.15, len(offsets))
        axis.plot(position + spread, offsets, "o", markersize=3)
        labels.append(f"{corner}\nsigma {np.std(offsets, ddof=1):.2f} mV")
    axis.set_xticks(range(len(CORNERS)), labels, fontsize=8)
    axis.set_ylabel("input offset (mV)")
    axis.set_title("Sense-amplifier offset, fixed-seed samples, schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def wake_plot(run, corner, output):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for bench, number, label in (("macro_retention", 1, "wake by sleep"),
                                 ("macro_retention_complement", 2, "wake by reset")):
        folder = sample_folders(Path(run) / "spec" / bench, corner)[0]
        waves = load_waves(folder / f"waves_{number}.txt")
        time = waves["time"] * 1e9
        window = time > 9950
        axis.plot(time[window] - 10000, waves["v(xdut.vdda)"][window], label=f"vdda, {label}")
        if number == 1:
            axis.plot(time[window] - 10000, waves["v(xdut.vdda_ok)"][window], ":",
                      label=f"vdda_ok, {label}")
            axis.plot(time[window] - 10000, waves["v(ready)"][window], "--", label=f"ready, {label}")
    axis.set_xlabel("time after the end of the 10 us power-down (ns)")
    axis.set_ylabel("V")
    axis.legend(loc="lower right", fontsize=8)
    axis.set_title(f"Array supply through wake at {corner}, sample 1, extracted column",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of a sign-off run of signoff/sram16x16.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    out = Path(args.out)

    # Draw each plot from the run folders
    plots = [
        ("read_ss.png", lambda path: read_plot(args.run, "ss", path)),
        ("access.png", lambda path: access_plot(args.run, path)),
        ("butterfly.png", lambda path: butterfly_plot(args.run, "sf", path)),
        ("offset.png", lambda path: offset_plot(args.run, path)),
        ("wake_ss.png", lambda path: wake_plot(args.run, "ss", path)),
    ]
    try:
        for name, draw in plots:
            draw(out / name)
            print(f"wrote {out / name}", file=sys.stderr)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
