#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import behavioural
import osc_schedule
from transfer import ModelError

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 125)
BANDS = behavioural.BANDS
PENDING_KEY = "search_residual"

# bazlo_ctrl counts two windows of SEARCH_WINDOW reference cycles, then two of twice that
SEARCH_WINDOW = 32
FIRST_BAND = 4

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class DriftError(Exception):
    pass


# osc bench logs

def read_figures(path):
    try:
        text = path.read_text()
    except OSError as problem:
        raise DriftError(f"cannot read {path}: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise DriftError(f"{path} is not text") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise DriftError(f"{path}, line {number}: {name} = {text_value} is not a number") from None
        if not math.isfinite(value):
            raise DriftError(f"{path}, line {number}: {name} = {text_value} is not finite")
        if name in figures and figures[name] != value:
            raise DriftError(f"{path}, line {number}: {name} is given twice, as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DriftError(f"{path}: no {name}")
    return figures[name]


def read_table(folder, corner, temperature):
    """Judged window, vmid frequencies and fitted band curves of one osc run."""
    path = Path(folder) / "spec" / "osc" / f"{corner}_temp_{temperature}" / "command.log"
    figures = read_figures(path)
    v_low, v_high, vmid = (figure(figures, name, path) for name in ("window_low_v", "window_high_v", "vmid_v"))

    # every step of the bench's schedule lies inside the judged window and must have a frequency
    try:
        steps = osc_schedule.levels(v_low, v_high, vmid)
    except ValueError as problem:
        raise DriftError(f"{path}: {problem}") from None
    frequencies = [[figure(figures, f"f_b{band}_{label}_mhz", path) * 1e6 for label, _ in steps]
                   for band in range(BANDS)]
    try:
        curves = behavioural.fit_bands([vctrl for _, vctrl in steps], frequencies, vmid)
    except ModelError as problem:
        raise DriftError(f"{path}: {problem}") from None
    at_vmid = [figure(figures, f"f_b{band}_vmid_mhz", path) * 1e6 for band in range(BANDS)]
    return {"vmid": vmid, "vctrl_low": v_low, "vctrl_high": v_high, "curves": curves, "at_vmid": at_vmid}


def read_tables(folder):
    return {corner: {temperature: read_table(folder, corner, temperature) for temperature in TEMPERATURES}
            for corner in CORNERS}


# band search

def counts(frequency, target, length):
    """Counts that a window of length reference cycles can return with vctrl held at vmid.

    The window counts fb_clk edges, so it reads the whole number either side of the true ratio.
    """
    periods = length * frequency / target
    return {math.floor(periods), math.ceil(periods)}


def picks(at_vmid, target):
    """Every band the search can end on when each count may fall on either side of its true value."""
    found = set()
    short, long = SEARCH_WINDOW, 2 * SEARCH_WINDOW

    for first in counts(at_vmid[FIRST_BAND], target, short):
        band = (FIRST_BAND if first < short else FIRST_BAND & ~0b100) | 0b010

        for second in counts(at_vmid[band], target, short):
            trial_band = (band if second < short else band & ~0b010) | 0b001

            for trial_count in counts(at_vmid[trial_band], target, long):
                slow = trial_count < long
                if slow and trial_band == BANDS - 1:
                    found.add(trial_band)
                    continue
                last_band = trial_band + 1 if slow else trial_band - 1

                # the last band is kept only when its count lies strictly closer
                for last_count in counts(at_vmid[last_band], target, long):
                    closer = abs(last_count - long) < abs(trial_count - long)
                    found.add(last_band if closer else trial_band)
    return sorted(found)


# margins

def lock_voltage(values, band, target):
    point = behavioural.lock_point(values, band, target)
    if point is not None:
        return point[0]

    # outside the window the fit runs on along its end slope, so the crossing lies on that line
    curve = values["curves"][band]
    _, k, q, low, high = curve
    vmid = values["vmid"]
    below = target < behavioural.band_frequency(curve, vmid, values["vctrl_low"])
    end = values["vctrl_low"] if below else values["vctrl_high"]
    slope = k + 2 * q * (min(max(end, low), high) - vmid)
    return end + (target - behavioural.band_frequency(curve, vmid, end)) / slope


def margin_mv(values, vctrl):
    return 1e3 * min(vctrl - values["vctrl_low"], values["vctrl_high"] - vctrl)


def cases(tables):
    found = []
    for corner in CORNERS:
        for ratio in behavioural.RATIOS:
            target = ratio * behavioural.F_REF
            for start in TEMPERATURES:
                for band in picks(tables[corner][start]["at_vmid"], target):
                    voltages = {end: lock_voltage(tables[corner][end], band, target) for end in TEMPERATURES}
                    margins = {end: margin_mv(tables[corner][end], voltages[end]) for end in TEMPERATURES}
                    found.append({"corner": corner, "target": target, "start": start, "band": band,
                                  "voltages": voltages, "margins": margins})
    return found


def worst(found, corner=None):
    return min(margin for case in found if corner in (None, case["corner"]) for margin in case["margins"].values())


# pending list

def pending_keys(path):
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise DriftError(f"cannot read the pending list {path}: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise DriftError(f"the pending list {path} is not text") from None
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")}


def report(folder, pending):
    tables = read_tables(folder)
    found = cases(tables)
    listed = PENDING_KEY in pending_keys(pending)

    for case in found:
        ends = ", ".join(f"{case['margins'][end]:+.1f} mV at {end} C" for end in TEMPERATURES)
        print(f"{case['corner']} {case['target'] / 1e6:.0f} MHz, band {case['band']} picked at {case['start']} C: {ends}")

    misses = 0
    for case in found:
        for end in TEMPERATURES:
            if case["margins"][end] < 0:
                misses += 1
                low = case["voltages"][end] < tables[case["corner"]][end]["vctrl_low"]
                side = "below" if low else "above"
                print(f"miss: {case['corner']} {case['target'] / 1e6:.0f} MHz, band {case['band']} picked at "
                      f"{case['start']} C reaches its target at {case['voltages'][end]:.3f} V at {end} C, "
                      f"{-case['margins'][end]:.1f} mV {side} the window")

    for corner in CORNERS:
        print(f"drift_margin_{corner}_mv = {worst(found, corner):.6g}")
    print(f"drift_margin_mv = {worst(found):.6g}")

    counted = f"{misses} miss" if misses == 1 else f"{misses} misses"
    if misses and listed:
        print(f"{counted}, listed in {pending} as {PENDING_KEY}")
        return 0
    if misses:
        print(f"drift check failed: {counted}, and {PENDING_KEY} is not listed in {pending}")
        return 1
    if listed:
        print(f"drift check failed: every band holds its target, so the {PENDING_KEY} row must be removed from {pending}")
        return 1
    print("every band holds its target inside the window at both temperature ends")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="search residual and temperature drift of the osc bench's bands")
    parser.add_argument("build", help="signoff build folder, for example build/signoff/bazlo")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    arguments = parser.parse_args(argv)
    try:
        return report(Path(arguments.build), arguments.pending)
    except DriftError as problem:
        print(f"drift check cannot run: {problem}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
