#!/usr/bin/env python3
"""Tuning curves of the eight bands from osc bench run folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import measure
from osc_figures import band_table


def main(output, runs):
    figure, axes = plt.subplots(figsize=(7, 4.5))
    styles = ["-", "--", ":", "-."]
    for style, (label, folder, vdd) in zip(styles, runs):
        rows = band_table(measure.read_table(Path(folder) / "osc.txt"), vdd)
        for band in range(8):
            points = sorted((v, f) for b, v, f, _ in rows if b == band)
            axes.plot([v for v, _ in points], [f / 1e6 for _, f in points], style, color=f"C{band}",
                      label=f"band {band}" if style == styles[0] else None)
        axes.plot([], [], style, color="black", label=label)
    axes.axhspan(750, 1000, color="grey", alpha=0.12)
    axes.axvspan(0.57, 1.13, color="green", alpha=0.06)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) < 3 or (len(sys.argv) - 2) % 3:
        sys.exit("usage: plot_bands.py OUTPUT.png LABEL RUN_FOLDER VDD [LABEL RUN_FOLDER VDD ...]")
    arguments = sys.argv[2:]
    main(sys.argv[1], [(arguments[i], arguments[i + 1], float(arguments[i + 2])) for i in range(0, len(arguments), 3)])
