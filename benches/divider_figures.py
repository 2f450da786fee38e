#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

RATIOS = (12, 14, 16)
# input frequencies in tenths of a GHz, past the fastest band at every corner
TENTHS_GHZ = (5, 16, 22, 26)
# whole fb_p periods counted after the first fb_p rising edge
PERIODS = 3
COLUMNS = ("time", "v(o1)", "v(fb_p)", "v(fb_n)", "v(fb_fast)")


class CountError(ValueError):
    pass


def step_file(ratio, tenths):
    return f"divider_count_{ratio}_{tenths}.txt"


def read_step(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as problem:
        raise CountError(f"{path} not read: {problem}") from None
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise CountError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CountError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise CountError(f"{path} holds no waveform of {len(COLUMNS)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CountError(f"{path} holds a time that does not increase or a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def crossings(t, v, level, rising=True):
    below = v < level
    index = np.flatnonzero(below[:-1] & ~below[1:]) if rising else np.flatnonzero(~below[:-1] & below[1:])
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def midway(osc, edges):
    """Moves every edge of one kind by their mean phase to midway between input edges.

    The divider delay can put an output edge within picoseconds of an input edge, where the
    count of a period would depend on rounding. Edges of one kind share their phase, so a
    miscount still moves an edge by a whole input cycle.
    """
    index = np.clip(np.searchsorted(osc, edges, side="right"), 1, osc.size - 1)
    period = osc[index] - osc[index - 1]
    # the phase is kept in [0, 1), because edge kinds are paired after their own shifts
    mean = np.angle(np.sum(np.exp(2j * np.pi * (edges - osc[index - 1]) / period))) / (2 * np.pi) % 1
    return edges - (mean - 0.5) * period


def held(osc, starts, ends):
    return np.searchsorted(osc, ends, side="right") - np.searchsorted(osc, starts, side="right")


def count_error(wave, ratio, vdd, periods=PERIODS):
    """Largest count error, in input cycles, of every fb_p, fb_n and fb_fast period and half period."""
    level = vdd / 2
    t = wave["time"]
    osc = crossings(t, wave["v(o1)"], level)
    p_rise = crossings(t, wave["v(fb_p)"], level)
    if p_rise.size < periods + 1:
        raise CountError(f"{p_rise.size} fb_p rising edges, {periods + 1} needed")
    start, end = p_rise[0], p_rise[periods]
    if osc.size < 2 or osc[0] >= start or osc[-1] <= end:
        raise CountError("the input edges do not span the counted fb_p periods")

    def inside(edges):
        return edges[(edges >= start) & (edges <= end)]

    # each fb edge kind within the counted span, with the number it must hold
    kinds = {
        "fb_p fall": inside(crossings(t, wave["v(fb_p)"], level, rising=False)),
        "fb_n rise": inside(crossings(t, wave["v(fb_n)"], level)),
        "fb_n fall": inside(crossings(t, wave["v(fb_n)"], level, rising=False)),
        "fb_fast rise": inside(crossings(t, wave["v(fb_fast)"], level)),
    }
    needed = {"fb_p fall": periods, "fb_n rise": periods, "fb_n fall": periods, "fb_fast rise": 2 * periods}
    for name, edges in kinds.items():
        if edges.size < needed[name]:
            raise CountError(f"{edges.size} {name} edges in {periods} fb_p periods, {needed[name]} needed")

    rise = midway(osc, p_rise[:periods + 1])
    fall = midway(osc, kinds["fb_p fall"])
    n_rise = midway(osc, kinds["fb_n rise"])
    n_fall = midway(osc, kinds["fb_n fall"])
    fast = midway(osc, kinds["fb_fast rise"])

    errors = [held(osc, rise[:-1], rise[1:]) - ratio,
              held(osc, n_fall[:-1], n_fall[1:]) - ratio,
              held(osc, fast[:-1], fast[1:]) - ratio // 2]
    for first, second in ((rise, fall), (fall, rise), (n_fall, n_rise), (n_rise, n_fall)):
        after = second[np.searchsorted(second, first[:-1], side="right").clip(max=second.size - 1)]
        valid = after > first[:-1]
        errors.append(held(osc, first[:-1][valid], after[valid]) - ratio // 2)
    return int(max(np.max(np.abs(error)) for error in errors if error.size))


def divider_figures(folder, vdd):
    figures = {}
    for ratio in RATIOS:
        for tenths in TENTHS_GHZ:
            wave = read_step(Path(folder) / step_file(ratio, tenths))
            try:
                figures[f"count_error_{ratio}_{tenths}"] = count_error(wave, ratio, vdd)
            except CountError as problem:
                raise CountError(f"divide by {ratio} at {tenths / 10} GHz: {problem}") from None
    figures["count_error_worst"] = max(figures.values())
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = divider_figures(folder, vdd)
    except (KeyError, ValueError) as problem:
        print(f"error: divider counts not made: {problem}")
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")
    if figures["count_error_worst"]:
        for name, value in figures.items():
            if value and name != "count_error_worst":
                print(f"error: {name} is {value} input cycles")
        sys.exit(1)


if __name__ == "__main__":
    main()
