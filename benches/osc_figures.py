#!/usr/bin/env python3
"""Range, overlap and gain of the eight bands from the osc deck's frequency table."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import measure

# a band counts only where the window monitor leaves it alone, less the comparator's offset
MONITOR_LOW = 0.55
MONITOR_HIGH = 1.15
COMPARATOR_OFFSET = 0.02


def read_rows(path):
    table = measure.read_table(path, ["band", "vctrl_v", "freq_hz"])
    return [(int(b), float(v), float(f)) for b, v, f in zip(table["band"], table["vctrl_v"], table["freq_hz"])]


def main():
    rows = read_rows(Path(os.environ.get("SIGNOFF_DIR", ".")) / "freqs.txt")
    usable = measure.band_figures(rows, MONITOR_LOW + COMPARATOR_OFFSET, MONITOR_HIGH - COMPARATOR_OFFSET)
    print(f"f_low_mhz = {usable['f_low_hz'] / 1e6:.6g}")
    print(f"f_high_mhz = {usable['f_high_hz'] / 1e6:.6g}")
    print(f"overlap_pct = {usable['overlap_pct']:.6g}")
    for band, kvco in sorted(usable["kvco_hz_per_v"].items()):
        print(f"kvco_b{band}_mhz_per_v = {kvco / 1e6:.6g}")

    # the same over the whole control window, for the datasheet
    whole = measure.band_figures(rows, 0.5, 1.2)
    print(f"f_low_window_mhz = {whole['f_low_hz'] / 1e6:.6g}")
    print(f"f_high_window_mhz = {whole['f_high_hz'] / 1e6:.6g}")
    print(f"overlap_window_pct = {whole['overlap_pct']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as problem:
        print(f"osc figures failed: {problem}", file=sys.stderr)
        sys.exit(1)
