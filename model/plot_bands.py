#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.transforms import blended_transform_factory

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import measure
from osc_figures import analyse

RUN = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[0-9.]+)$")
ORDER = ["ss", "tt", "ff"]
COLOURS = {("ss", -40): "#1f4e9c", ("ss", 125): "#7aa6e0", ("tt", -40): "#333333", ("tt", 27): "#333333",
           ("tt", 125): "#888888", ("ff", -40): "#b22222", ("ff", 125): "#f08060"}


def label(folder):
    match = RUN.match(Path(folder).name)
    if not match:
        raise measure.MeasureError(f"{folder} is not an osc run folder named CORNER_temp_T")
    return match["corner"], round(float(match["temp"]))


def main(output, folders):
    runs = sorted(((label(folder), folder) for folder in folders), key=lambda run: (ORDER.index(run[0][0])
                                                                                    if run[0][0] in ORDER else 9, run[0][1]))
    figure, axes = plt.subplots(figsize=(6, 4))
    foot = blended_transform_factory(axes.transData, axes.transAxes)
    for (corner, temp), folder in runs:
        window, steps, _ = analyse(folder)
        colour = COLOURS.get((corner, temp), "black")
        for band in sorted({step["band"] for step in steps}):
            points = sorted((s["vctrl"], s["frequency"]) for s in steps if s["band"] == band and s["frequency"])
            axes.plot([v for v, _ in points], [f / 1e6 for _, f in points], "-", color=colour, linewidth=1,
                      label=f"{corner} {temp} C" if band == 0 else None)
        axes.plot([window["v_low"], window["v_high"]], [0.02, 0.02], "|", color=colour, markersize=10, transform=foot)
    axes.axhspan(750, 1000, color="green", alpha=0.1)
    axes.set_xlabel("vctrl (V), judged window marked on the axis")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_bands.py OUTPUT.png RUN_FOLDER [RUN_FOLDER ...]")
    try:
        main(sys.argv[1], sys.argv[2:])
    except (measure.MeasureError, OSError, ValueError) as problem:
        sys.exit(f"plot_bands failed: {problem}")
