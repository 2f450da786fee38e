#!/usr/bin/env python3
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "model"))
sys.path.insert(0, str(HERE))

import numpy as np

import measure
import oscillator
import osc_schedule

RATIO = 14
TARGET = 1e9
SUPPLY_TOLERANCE = 1e-3
TRIP_COLUMNS = ["time", "v(vctrl)", "v(low)", "v(high)", "v(vmid)", "v(vlo)", "v(vhi)", "v(in_mon)", "v(vdd)"]
MONITOR_INPUTS = ["vmid", "vlo", "vhi", "in_mon"]
OSC_COLUMNS = ["time", "v(clk_p)", "v(fb_clk)", "v(vctrl)", "v(b0)", "v(b1)", "v(b2)", "i(vosc)"]


def read_window(folder):
    """Trip points of the window monitor from its two vctrl ramps, the judged window, vmid and the supply."""
    table = measure.read_table(Path(folder) / "trip.txt", TRIP_COLUMNS)
    t = table["time"]
    (down_start, down_end), (up_start, up_end) = osc_schedule.trip_ramps()
    if t[-1] < up_end * (1 - 1e-6):
        raise measure.MeasureError(f"the trip run ends at {t[-1] * 1e6:.4g} us, before its second ramp does")
    hold = t < down_start
    falling = (t >= down_start) & (t <= down_end)
    rising = (t >= up_start) & (t <= up_end)
    if min(np.count_nonzero(hold), np.count_nonzero(falling), np.count_nonzero(rising)) < 2:
        raise measure.MeasureError("the trip run holds too few samples on a ramp")

    vdd = float(np.median(table["v(vdd)"]))
    trip_low = oscillator.trip_point(table["v(vctrl)"][falling], table["v(low)"][falling], vdd)
    trip_high = oscillator.trip_point(table["v(vctrl)"][rising], table["v(high)"][rising], vdd)
    v_low, v_high = oscillator.judged_window(trip_low, trip_high)
    inputs = {name: float(np.median(table[f"v({name})"][hold])) for name in MONITOR_INPUTS}
    return {"vdd": vdd, "trip_low": trip_low, "trip_high": trip_high, "v_low": v_low, "v_high": v_high,
            "vmid": round(inputs["vmid"], 4), "inputs": inputs}


def schedule(window):
    return osc_schedule.cases(window["v_low"], window["v_high"], window["vmid"])


def step_table(table, window, cases, notes=None):
    """One entry for each step of the run, read back from the recorded sources.

    A step inside the judged window whose frequency cannot be read fails the run. One
    outside it keeps None, with the reason in notes.
    """
    vdd = window["vdd"]
    t = table["time"]
    if t[-1] < osc_schedule.stop(len(cases)) * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {t[-1] * 1e9:.4g} ns, before its schedule")
    clock = oscillator.full_swing_rises(t, table["v(clk_p)"], vdd)
    steps = []
    for k, (band, label, vctrl) in enumerate(cases):
        start, end = osc_schedule.window(k)
        keep = (t >= start) & (t <= end)
        if np.count_nonzero(keep) < 10:
            raise measure.MeasureError(f"step {k} holds too few samples")
        bits = [np.median(table[f"v(b{bit})"][keep]) > vdd / 2 for bit in range(3)]
        seen_band = sum(bit << n for n, bit in enumerate(bits))
        seen_vctrl = float(np.median(table["v(vctrl)"][keep]))
        if seen_band != band or abs(seen_vctrl - vctrl) > 1e-3:
            raise measure.MeasureError(f"step {k} ran band {seen_band} at {seen_vctrl:.4f} V, not band {band} at {vctrl:.4f} V")

        inside = oscillator.inside_window(vctrl, window["v_low"], window["v_high"])
        try:
            frequency = oscillator.window_frequency(clock, start, end)
        except measure.MeasureError as problem:
            if inside:
                raise measure.MeasureError(f"band {band} at {vctrl:.4f} V: {problem}") from None
            frequency = None
            if notes is not None:
                notes.append(f"band {band} at {vctrl:.4f} V, outside the window: {problem}")
        current = float(np.mean(table["i(vosc)"][keep]))
        steps.append({"band": band, "label": label, "vctrl": vctrl, "frequency": frequency,
                      "current": current, "judged": inside, "segment": osc_schedule.segment(k)})
    return steps


def divider_check(table, window, steps):
    vdd = window["vdd"]
    osc_rises = oscillator.full_swing_rises(table["time"], table["v(clk_p)"], vdd)
    fb_rises = oscillator.full_swing_rises(table["time"], table["v(fb_clk)"], vdd)
    spans = [(*step["segment"], step["judged"]) for step in steps]
    return oscillator.divider_counts(osc_rises, fb_rises, spans, RATIO)


def analyse(folder, notes=None):
    folder = Path(folder)
    window = read_window(folder)
    cases = schedule(window)
    table = measure.read_table(folder / "osc.txt", OSC_COLUMNS)
    steps = step_table(table, window, cases, notes)
    periods = divider_check(table, window, steps)
    return window, steps, periods


def report(folder, vdd):
    notes = []
    window, steps, periods = analyse(folder, notes)
    if abs(window["vdd"] - vdd) > SUPPLY_TOLERANCE:
        raise measure.MeasureError(f"the run's supply {window['vdd']:.4g} V is not the corner's {vdd:.4g} V")
    for note in notes:
        print(f"note: {note}")

    print(f"trip_low_v = {window['trip_low']:.6g}")
    print(f"trip_high_v = {window['trip_high']:.6g}")
    print(f"window_low_v = {window['v_low']:.6g}")
    print(f"window_high_v = {window['v_high']:.6g}")
    print(f"vmid_v = {window['vmid']:.6g}")
    for step in steps:
        if step["frequency"] is not None:
            print(f"f_b{step['band']}_{step['label']}_mhz = {step['frequency'] / 1e6:.6g}")
    print(f"fb_periods_checked = {periods}")

    usable = oscillator.band_figures([(s["band"], s["vctrl"], s["frequency"]) for s in steps],
                                     window["v_low"], window["v_high"])
    print(f"f_low_mhz = {usable['f_low_hz'] / 1e6:.6g}")
    print(f"f_high_mhz = {usable['f_high_hz'] / 1e6:.6g}")
    print(f"overlap_pct = {usable['overlap_pct']:.6g}")
    print(f"overlap_worst_band = {usable['worst_pair'][0]}")

    for band in sorted(usable["spans"]):
        points = [(s["vctrl"], s["frequency"]) for s in steps if s["band"] == band and s["judged"]]
        print(f"kvco_b{band}_mhz_per_v = {oscillator.kvco_fit(points, window['vmid']) / 1e6:.6g}")

    # ring and V-to-I supply at the vmid step nearest 1 GHz (vosc feeds them, so its current reads positive)
    middle = [s for s in steps if s["label"] == "vmid"]
    nearest = min(middle, key=lambda s: abs(s["frequency"] - TARGET))
    print(f"band_near_1g = {nearest['band']}")
    print(f"f_near_1g_mhz = {nearest['frequency'] / 1e6:.6g}")
    print(f"power_osc_mw = {nearest['current'] * vdd * 1e3:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    report(folder, float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, ValueError) as problem:
        print(f"osc figures failed: {problem}", file=sys.stderr)
        sys.exit(1)
