"""Plots of a stage run: node and gates, and the gate current of each segment."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SEGMENTS = ("pre_charge", "normal_charge", "tie_up", "pre_discharge", "normal_discharge", "tie_down")


def read(path):
    with open(path) as stream:
        names = stream.readline().split()
    return names, np.loadtxt(path, skiprows=1, ndmin=2)


def figures(folder):
    """The figures that the post step printed for this run, as text."""
    log = folder / "post.log"
    if not log.exists():
        return ""
    found = dict(line.split(" = ", 1) for line in log.read_text().splitlines() if " = " in line)
    keys = [key for key in ("rise_ns", "fall_ns", "shape_rise_pct", "shape_fall_pct", "margin_db", "margin_hf_db") if key in found]
    return ", ".join(f"{key} {float(found[key]):.3g}" for key in keys)


def plot(folder, output, title):
    names, data = read(folder / "segments.txt")
    if names[:4] != ["time", "v(sw)", "v(xdut.gh)", "v(xdut.gl)"]:
        raise SystemExit(f"plots: {folder / 'segments.txt'} has unexpected columns {names[:4]}")
    time = data[:, 0] * 1e9
    column = {name: data[:, index] for index, name in enumerate(names)}
    rise = time[np.argmax(column["v(sw)"] > 0.5 * column["v(sw)"].max())]
    fall = time[len(time) - 1 - np.argmax(column["v(sw)"][::-1] > 0.5 * column["v(sw)"].max())]

    figure, axes = plt.subplots(2, 2, figsize=(11, 6.5), sharex="col")
    for side, centre in enumerate((rise, fall)):
        keep = (time > centre - 20) & (time < centre + 20)
        top, bottom = axes[0][side], axes[1][side]
        for name, label in (("v(sw)", "SW"), ("v(xdut.gh)", "GH"), ("v(xdut.gl)", "GL")):
            top.plot(time[keep], column[name][keep], label=label)
        for name in SEGMENTS:
            current = 1e3 * np.abs(column[name][keep])
            if current.max() > 0.05:
                bottom.plot(time[keep], current, label=name.replace("_", " "))
        top.set_ylabel("V")
        bottom.set_ylabel("gate current, mA")
        bottom.set_xlabel("time, ns")
        bottom.set_ylim(0, 12)
        for axis in (top, bottom):
            axis.grid(True, alpha=0.4)
            axis.legend(fontsize=8, loc="upper right")
    axes[0][0].set_title("rising edge")
    axes[0][1].set_title("falling edge")
    figure.suptitle(f"{title}\n{figures(folder)}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a stage run folder with segments.txt")
    parser.add_argument("output", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    if not (args.run / "segments.txt").exists():
        print(f"plots: no segments.txt in {args.run}", file=sys.stderr)
        return 1
    plot(args.run, args.output, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
