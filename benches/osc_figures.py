#!/usr/bin/env python3
"""Range, overlap and gain of the eight bands from the osc deck's stepped run."""

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(HERE))

import numpy as np

import measure
import osc_schedule
from cpu_time import analysis_seconds

# a band counts only where the window monitor leaves it alone, less the comparator's offset
MONITOR_LOW = 0.55
MONITOR_HIGH = 1.15
COMPARATOR_OFFSET = 0.02
TARGET = 1e9


def band_table(table, vdd):
    """(band, vctrl, frequency, supply current) of every step, read back from the recorded sources."""
    t = table["time"]
    rows = []
    for k, (band, vctrl) in enumerate(osc_schedule.CASES):
        start, end = osc_schedule.window(k)
        keep = (t >= start) & (t <= end)
        if np.count_nonzero(keep) < 10:
            raise measure.MeasureError(f"step {k} holds too few samples")
        bits = [np.median(table[f"v(b{bit})"][keep]) > vdd / 2 for bit in range(3)]
        seen_band = sum(bit << n for n, bit in enumerate(bits))
        seen_vctrl = float(np.median(table["v(vctrl)"][keep]))
        if seen_band != band or abs(seen_vctrl - vctrl) > 1e-3:
            raise measure.MeasureError(f"step {k} ran band {seen_band} at {seen_vctrl:.3f} V, not band {band} at {vctrl} V")
        frequency = measure.frequency(t[keep], table["v(clk_p)"][keep], vdd / 2)
        current = float(np.mean(table["i(vosc)"][keep]))
        rows.append((band, vctrl, frequency, current))
    return rows


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = measure.read_table(folder / "osc.txt", ["time", "v(clk_p)", "v(vctrl)", "v(b0)", "v(b1)", "v(b2)", "i(vosc)"])
    rows = band_table(table, vdd)
    for band, vctrl, frequency, _ in rows:
        print(f"f_b{band}_v{round(vctrl * 1000)}_mhz = {frequency / 1e6:.6g}")

    triples = [row[:3] for row in rows]
    usable = measure.band_figures(triples, MONITOR_LOW + COMPARATOR_OFFSET, MONITOR_HIGH - COMPARATOR_OFFSET)
    print(f"f_low_mhz = {usable['f_low_hz'] / 1e6:.6g}")
    print(f"f_high_mhz = {usable['f_high_hz'] / 1e6:.6g}")
    print(f"overlap_pct = {usable['overlap_pct']:.6g}")
    for band, kvco in sorted(usable["kvco_hz_per_v"].items()):
        print(f"kvco_b{band}_mhz_per_v = {kvco / 1e6:.6g}")

    # the same over the whole control window, for the datasheet
    whole = measure.band_figures(triples, 0.5, 1.2)
    print(f"f_low_window_mhz = {whole['f_low_hz'] / 1e6:.6g}")
    print(f"f_high_window_mhz = {whole['f_high_hz'] / 1e6:.6g}")
    print(f"overlap_window_pct = {whole['overlap_pct']:.6g}")

    # ring and V-to-I supply at the step nearest 1 GHz at vmid (vosc feeds them, so its current reads positive)
    nearest = min((row for row in rows if row[1] == 0.85), key=lambda row: abs(row[2] - TARGET))
    print(f"band_near_1g = {nearest[0]}")
    print(f"power_osc_mw = {nearest[3] * vdd * 1e3:.6g}")
    print(f"cpu_s = {analysis_seconds((folder / 'run.log').read_text()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, ValueError) as problem:
        print(f"osc figures failed: {problem}", file=sys.stderr)
        sys.exit(1)
