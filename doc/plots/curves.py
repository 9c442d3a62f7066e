"""Datasheet curves from the figures that benches print in their run folders: slope against TS,
pedestal against TO, wake-up, and comparator delay against overdrive."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from runs import overdrive_points, pedestal_points, read_figures, slope_points, wake_points  # noqa: E402

CORNERS = ("ss_cold", "tt", "ff_hot")
TS_UNITS = 124


def small(title):
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def ramp_corners(run, axes, points_of):
    """One line a corner from the ramp bench's printouts."""
    for corner in CORNERS:
        points = points_of(read_figures(run / "spec" / "ramp" / corner / "command.log"))
        axes.plot([word for word, _ in points], [value for _, value in points], "o-", markersize=3, label=corner)


def plot_slope(run, output, caption):
    figure, axes = small(caption)
    ramp_corners(run, axes, slope_points)
    words = range(64)
    axes.plot(words, [78.125 * (TS_UNITS + ts) / (TS_UNITS + 32) for ts in words], ":", color="grey",
              linewidth=0.8, label="unit ratio, 78.1 uV/ns at 32")
    axes.set_xlabel("TS")
    axes.set_ylabel("ramp slope at INN (uV/ns)")
    axes.legend(fontsize=7)
    save(figure, output)


def plot_pedestal(run, output, caption):
    figure, axes = small(caption)
    ramp_corners(run, axes, pedestal_points)
    axes.set_xlabel("TO")
    axes.set_ylabel("pedestal on RAMP (mV)")
    axes.legend(fontsize=7)
    save(figure, output)


def plot_wake(run, output, caption):
    figure, axes = small(caption)
    for corner in CORNERS:
        points = wake_points(run / "spec" / "wakeup" / corner / "command.log")
        for kind, marker in (("cold", "o-"), ("warm", "s--")):
            axes.plot([delay for delay, _ in points[kind]], [error for _, error in points[kind]], marker,
                      markersize=3, label=f"{corner}, {kind}")
    for limit in (-2, 2):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("enable to START (us)")
    axes.set_ylabel("code error (LSB)")
    axes.set_ylim(-3, 3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, output)


def plot_overdrive(run, output, caption):
    figure, axes = small(caption)
    figures = read_figures(run / "spec" / "overdrive" / "tt" / "command.log")
    for end, name in (("hi", "column at reset level"), ("lo", "column at full scale")):
        points = overdrive_points(figures, end)
        axes.semilogx([mv for mv, _ in points], [ns for _, ns in points], "o-", markersize=3, label=name)
    axes.set_xlabel("input overdrive step (mV)")
    axes.set_ylabel("delay to OUT (ns)")
    axes.legend(fontsize=7)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("slope", "pedestal", "wake", "overdrive"))
    parser.add_argument("run", type=Path, help="a signoff run folder, such as build/signoff/bioslope")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()
    plot = {"slope": plot_slope, "pedestal": plot_pedestal, "wake": plot_wake, "overdrive": plot_overdrive}
    plot[arguments.kind](arguments.run, arguments.output, arguments.title)


if __name__ == "__main__":
    main()
