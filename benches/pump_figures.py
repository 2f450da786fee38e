#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from cpu_time import PATTERN

# phase errors run at each level of cp, finer at mid-window
SKEWS_PS = {550: (-5, 0, 5), 850: (-5, 0, 5), 1150: (-5, 0, 5)}
LEVELS_MV = (550, 850, 1150)
MID_MV = 850
CELLS = ("a", "b")
# lowest, a middle and the top pump current code; code 7 is I_unit, run at mid-window only
CODES = (0, 15, 31)
UNIT_CODE = 7
# a step whose gain is under half the pump current counts as dead
DEAD_GAIN = 0.5
# the small-signal charge gain is read over the steps next to zero phase
GAIN_SKEW_PS = 5

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.MULTILINE)


class FigureError(ValueError):
    pass


def skew_tag(skew):
    return f"m{-skew}" if skew < 0 else f"p{skew}"


def read_figures(log):
    figures = {}
    for name, text in FIGURE.findall(log):
        try:
            figures[name] = float(text)
        except ValueError:
            continue
    return figures


def need(figures, name):
    if name not in figures:
        raise FigureError(f"the log has no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise FigureError(f"{name} is not a number")
    return value


def overlap_ps(up_rise, up_fall, dn_rise, dn_fall):
    if up_fall <= up_rise or dn_fall <= dn_rise:
        raise FigureError("a pulse ends before it starts")
    return min(up_fall, dn_fall) - max(up_rise, dn_rise)


def monotonic(skews, charges):
    return int(all(b > a for a, b in zip(charges, charges[1:])))


def dead_zone_ps(skews, charges, gain):
    if gain <= 0:
        raise FigureError("the pump current must be positive")
    dead = 0.0
    for (s0, q0), (s1, q1) in zip(zip(skews, charges), zip(skews[1:], charges[1:])):
        if (q1 - q0) / (s1 - s0) < DEAD_GAIN * gain:
            dead += s1 - s0
    return dead


def currents(figures, level, code):
    up = need(figures, f"icp_up_ua_{level}_g{code}")
    dn = need(figures, f"icp_dn_ua_{level}_g{code}")
    if up <= 0 or dn <= 0:
        raise FigureError(f"pump current at {level} mV and code {code} is not positive")
    return up, dn


def charge_gain_factor(skews, charges, gain):
    """Charge slope over the steps either side of zero phase, as a multiple of the pump current."""
    low, high = skews.index(-GAIN_SKEW_PS), skews.index(GAIN_SKEW_PS)
    return (charges[high] - charges[low]) / (skews[high] - skews[low]) / gain


def code_figures(figures, code):
    result = {}
    current = {}
    for level in LEVELS_MV:
        up, dn = currents(figures, level, code)
        current[level] = (up + dn) / 2
        result[f"updn_mismatch_pct_{level}_g{code}"] = 100 * (up - dn) / current[level]
    result[f"icp_ua_g{code}"] = current[MID_MV]

    dead = []
    steady = 1
    for cell in CELLS:
        for level in LEVELS_MV:
            skews = SKEWS_PS[level]
            # fC per ps for a current in uA
            gain = current[level] * 1e-3
            charges = [need(figures, f"charge_{cell}_fc_{level}_{skew_tag(skew)}_g{code}") for skew in skews]
            steady = min(steady, monotonic(skews, charges))
            dead.append(dead_zone_ps(skews, charges, gain))
            offset = charges[skews.index(0)] / gain
            if level == MID_MV:
                result[f"charge_gain_{cell}_fc_per_ps_g{code}"] = (charges[-1] - charges[0]) / (skews[-1] - skews[0])
                result[f"charge_gain_factor_{cell}_g{code}"] = charge_gain_factor(skews, charges, gain)
                result[f"static_offset_{cell}_ps_g{code}"] = offset
            else:
                result[f"static_offset_{cell}_ps_v{level}_g{code}"] = offset
    return result, steady, max(dead)


def worst(values):
    return max(values, key=abs)


def pump_figures(figures):
    result = {}
    steady = 1
    dead = []
    for code in CODES:
        figures_of_code, code_steady, code_dead = code_figures(figures, code)
        result.update(figures_of_code)
        steady = min(steady, code_steady)
        dead.append(code_dead)
    up, dn = currents(figures, MID_MV, UNIT_CODE)
    result["icp_unit_ua"] = (up + dn) / 2
    result[f"updn_mismatch_pct_{MID_MV}_g{UNIT_CODE}"] = 100 * (up - dn) / result["icp_unit_ua"]

    for cell in CELLS:
        pulse = overlap_ps(*(need(figures, f"{side}_{cell}_{edge}_ps")
                             for side, edge in (("up", "rise"), ("up", "fall"), ("dn", "rise"), ("dn", "fall"))))
        result[f"reset_pulse_{cell}_ps"] = pulse
    result["monotonic"] = steady
    result["dead_zone_ps"] = max(dead)
    result["static_offset_ps"] = worst(value for name, value in result.items() if name.startswith("static_offset_"))
    result["updn_mismatch_pct"] = worst(value for name, value in result.items() if name.startswith("updn_mismatch_pct_"))
    factors = [value for name, value in result.items() if name.startswith("charge_gain_factor_")]
    result["charge_gain_factor_min"] = min(factors)
    result["charge_gain_factor_max"] = max(factors)
    result["reset_pulse_ps"] = sum(result[f"reset_pulse_{cell}_ps"] for cell in CELLS) / len(CELLS)
    return result


# reset clears ngspice's analysis time, so the deck prints it before every reset
def analysis_seconds(log):
    times = [float(value) for value in PATTERN.findall(log)]
    if not times:
        raise FigureError("the log holds no rusage analysis time")
    return sum(times)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        log = path.read_text()
        result = pump_figures(read_figures(log))
        result["cpu_s"] = analysis_seconds(log)
    except (OSError, ValueError) as problem:
        print(f"pump figures not made: {problem}", file=sys.stderr)
        sys.exit(1)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
