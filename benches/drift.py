#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import behavioural
import calibration
import osc_schedule
from transfer import ModelError

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 125)
BANDS = behavioural.BANDS
PENDING_KEY = "search_residual"
GAIN_PENDING_KEY = "gain_drift"
BANDWIDTH_LOW = 1.5e6
BANDWIDTH_HIGH = 4.5e6

# bazlo_ctrl counts fb_fast, at f / (N / 2), over two windows of SEARCH_WINDOW reference cycles and
# then two of twice that, so a band on target counts 2 and 4 times SEARCH_WINDOW
SEARCH_WINDOW = 16
FIRST_BAND = 4

# pump current at the top code and filter at each temperature end, from the osc bench
LOOP_FIGURES = {"icp_up": ("icp_up_ua", 1e-6), "icp_dn": ("icp_dn_ua", 1e-6), "r1": ("r1_kohm", 1e3),
                "c1": ("c1_pf", 1e-12), "c2": ("c2_pf", 1e-12), "r3": ("r3_kohm", 1e3), "c3": ("c3_pf", 1e-12)}
# taken from the model bench at the corner's own temperature for both ends
HELD_KEYS = ("charge_gain", "tau_tuning", "divider_delay")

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
    loop = {key: figure(figures, name, path) * scale for key, (name, scale) in LOOP_FIGURES.items()}
    for key, value in loop.items():
        if not value > 0:
            raise DriftError(f"{path}: {LOOP_FIGURES[key][0]} = {value / LOOP_FIGURES[key][1]:g} is not positive")
    return {"vmid": vmid, "vctrl_low": v_low, "vctrl_high": v_high, "curves": curves, "at_vmid": at_vmid,
            "loop": loop}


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
    short, long = 2 * SEARCH_WINDOW, 4 * SEARCH_WINDOW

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


# calibrated gain across temperature

def read_held(folder, corner):
    """The model bench's figures at the corner that the osc bench does not measure at each end."""
    path = Path(folder) / "spec" / "model" / corner / "model_parameters.json"
    try:
        params = json.loads(path.read_text())
    except OSError as problem:
        raise DriftError(f"cannot read {path}: {problem.strerror}") from None
    except ValueError:
        raise DriftError(f"{path} is not JSON") from None
    held = {}
    for key in HELD_KEYS:
        value = params.get(key) if isinstance(params, dict) else None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise DriftError(f"{path}: {key} is missing or not a number")
        held[key] = float(value)
    return held


def loop_values(table, held):
    values = {"curves": table["curves"], "vmid": table["vmid"], "vctrl_low": table["vctrl_low"],
              "vctrl_high": table["vctrl_high"], "f_ref": behavioural.F_REF}
    values.update(table["loop"])
    values.update(held)
    return values


def gain_cases(tables, held, target):
    """Loop figures at each end with the codes found at each end, every band that holds a ratio at both."""
    found = []
    for corner in CORNERS:
        ends = {end: loop_values(tables[corner][end], held[corner]) for end in TEMPERATURES}
        for start in TEMPERATURES:
            for end in TEMPERATURES:
                top = 0.5 * (ends[end]["icp_up"] + ends[end]["icp_dn"])
                for ratio in behavioural.RATIOS:
                    for band in range(BANDS):
                        try:
                            cases = behavioural.calibrated_cases(ends[end], ratio, band, target, top, ends[start])
                        except ModelError as problem:
                            raise DriftError(f"{corner}, ratio {ratio}, band {band}: {problem}") from None
                        found += [dict(case, corner=corner, start=start, end=end) for case in cases]
    return found


def gain_extremes(found, corner=None):
    chosen = [case["bandwidth"] for case in found if corner in (None, case["corner"])]
    return min(chosen), max(chosen)


def gain_report(folder, tables, target, listed):
    """Prints the calibrated loop at both ends and returns the number of bandwidths outside the limits."""
    held = {corner: read_held(folder, corner) for corner in CORNERS}
    found = gain_cases(tables, held, target)
    print(f"gain target {target}")
    misses = 0
    for case in found:
        outside = not BANDWIDTH_LOW <= case["bandwidth"] <= BANDWIDTH_HIGH
        misses += outside
        print(f"{'miss: ' if outside else ''}{case['corner']} {case['ratio'] * behavioural.F_REF / 1e6:.0f} MHz, "
              f"band {case['band']}, code {case['code']} found at {case['start']} C: "
              f"{case['bandwidth'] / 1e6:.2f} MHz, {case['margin']:.1f} deg at {case['end']} C")
    for corner in CORNERS:
        if not any(case["corner"] == corner for case in found):
            raise DriftError(f"no band holds a ratio inside the window at both ends at {corner}")
        low, high = gain_extremes(found, corner)
        print(f"gain_drift_bw_min_{corner}_mhz = {low / 1e6:.6g}")
        print(f"gain_drift_bw_max_{corner}_mhz = {high / 1e6:.6g}")
    low, high = gain_extremes(found)
    print(f"gain_drift_bw_min_mhz = {low / 1e6:.6g}")
    print(f"gain_drift_bw_max_mhz = {high / 1e6:.6g}")
    return verdict(misses, listed, GAIN_PENDING_KEY, "every calibrated bandwidth lies inside "
                   f"{BANDWIDTH_LOW / 1e6:g} to {BANDWIDTH_HIGH / 1e6:g} MHz at both ends")


# pending list

def pending_keys(path):
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise DriftError(f"cannot read the pending list {path}: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise DriftError(f"the pending list {path} is not text") from None
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")}


def verdict(misses, listed, key, clean):
    counted = f"{misses} miss" if misses == 1 else f"{misses} misses"
    if misses and listed:
        print(f"{counted}, listed in the pending list as {key}")
        return 0
    if misses:
        print(f"drift check failed: {counted}, and {key} is not listed in the pending list")
        return 1
    if listed:
        print(f"drift check failed: nothing misses, so the {key} row must be removed from the pending list")
        return 1
    print(clean)
    return 0


def report(folder, pending, target=None):
    tables = read_tables(folder)
    found = cases(tables)
    keys = pending_keys(pending)
    if target is None:
        try:
            target = calibration.gain_target()
        except calibration.CalibrationError as problem:
            raise DriftError(str(problem)) from None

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
    bands = verdict(misses, PENDING_KEY in keys, PENDING_KEY,
                    "every band holds its target inside the window at both temperature ends")
    gains = gain_report(folder, tables, target, GAIN_PENDING_KEY in keys)
    return max(bands, gains)


def main(argv=None):
    parser = argparse.ArgumentParser(description="search residual, band drift and calibrated gain drift over temperature")
    parser.add_argument("build", help="signoff build folder, for example build/signoff/bazlo")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--gain-target", type=int, help="GAIN_TARGET in place of the RTL's, to try another value")
    arguments = parser.parse_args(argv)
    try:
        return report(Path(arguments.build), arguments.pending, arguments.gain_target)
    except DriftError as problem:
        print(f"drift check cannot run: {problem}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
