#!/usr/bin/env python3

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure


def main(folder, output):
    folder = Path(folder)
    table = measure.read_table(folder / "settling.txt", ["time", "v(vctrl)"])
    compare = np.loadtxt(folder / "compare.txt", ndmin=2)
    if compare.shape[1] != 3 or len(compare) < 2:
        raise measure.MeasureError("compare.txt holds no comparison")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(table["time"] * 1e6, table["v(vctrl)"], linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(compare[:, 0] * 1e6, compare[:, 1] * 1e12, ".", markersize=3, label="settling run")
    bottom.plot(compare[:, 0] * 1e6, compare[:, 2] * 1e12, "-", linewidth=1, label="model")
    bottom.axhspan(-50, 50, color="green", alpha=0.1)
    bottom.set_ylabel("fb_p - ref_p (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend()
    bottom.grid(alpha=0.3)
    figure.suptitle("Lock under bazlo_ctrl from reset, band preset, ratio 16, typical corner")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
