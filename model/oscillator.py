import math

import numpy as np

from measure import MeasureError, _increasing, _number, _vector, _waveform

COMPARATOR_OFFSET = 0.02
SWING_LOW = 0.2
SWING_HIGH = 0.8
EVEN_TOLERANCE = 0.1
MIN_PERIODS = 2
LOCK_SPAN = 0.15
SAME_VCTRL = 1e-4


# window monitor trip points

def trip_point(sweep, flag, vdd):
    """vctrl at which flag first rises through vdd/2 along a ramp that starts inside the window."""
    sweep = _vector("sweep", sweep, 2)
    flag = _vector("flag", flag, 2)
    if sweep.size != flag.size:
        raise MeasureError(f"sweep has {sweep.size} points but flag has {flag.size}")
    steps = np.diff(sweep)
    if not (np.all(steps >= 0) or np.all(steps <= 0)) or sweep[0] == sweep[-1]:
        raise MeasureError("sweep is not monotonic")
    level = _number("vdd", vdd) / 2

    high = flag > level
    if high[0]:
        raise MeasureError(f"flag already raised at {sweep[0]:.4g} V, where the sweep starts")
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if rises.size == 0:
        raise MeasureError(f"flag never raised between {sweep[0]:.4g} and {sweep[-1]:.4g} V")
    first = rises[0]
    if not np.all(high[first + 1:]):
        raise MeasureError(f"flag falls again after rising at {sweep[first + 1]:.4g} V")
    fraction = (level - flag[first]) / (flag[first + 1] - flag[first])
    return float(sweep[first] + fraction * (sweep[first + 1] - sweep[first]))


def judged_window(trip_low, trip_high, offset=COMPARATOR_OFFSET):
    """Trip points moved inwards by the comparator offset and rounded inwards to 1 mV."""
    trip_low, trip_high = _number("trip_low", trip_low), _number("trip_high", trip_high)
    offset = _number("offset", offset)
    if offset < 0:
        raise MeasureError(f"offset must not be negative, got {offset}")
    low = math.ceil(round((trip_low + offset) * 1e3, 6)) / 1e3
    high = math.floor(round((trip_high - offset) * 1e3, 6)) / 1e3
    if low >= high:
        raise MeasureError(f"no window left: trip points {trip_low:.4g} and {trip_high:.4g} V less {offset} V")
    return low, high


# ring edges

def full_swing_rises(t, v, vdd):
    """Mid-supply crossings of rising edges that run from below SWING_LOW to above SWING_HIGH of vdd.

    A runt that turns back before SWING_HIGH, or a wiggle about mid-supply, gives no edge.
    """
    t, v = _waveform(t, v)
    vdd = _number("vdd", vdd)
    low, mid, high = SWING_LOW * vdd, 0.5 * vdd, SWING_HIGH * vdd

    marks = np.where(v <= low, -1, np.where(v >= high, 1, 0))
    index = np.flatnonzero(marks)
    if index.size < 2:
        return np.empty(0)
    state = marks[index]
    # a rise completes where the last mark below low is followed by a mark above high
    complete = index[1:][(state[:-1] == -1) & (state[1:] == 1)]
    upward = np.flatnonzero((v[:-1] <= mid) & (v[1:] > mid))
    last = upward[np.searchsorted(upward, complete) - 1]
    v0, v1 = v[last], v[last + 1]
    return t[last] + (mid - v0) * (t[last + 1] - t[last]) / (v1 - v0)


def window_frequency(rises, start, end):
    """Frequency from the rising edges in [start, end], which must cover the window evenly.

    Every period must lie within EVEN_TOLERANCE of the mean, and no more than one mean
    period (with the same tolerance) may pass without an edge at either end of the window,
    so a ring that stops or stutters inside the window fails.
    """
    rises = _increasing("rises", rises, 0)
    start, end = _number("start", start), _number("end", end)
    if end <= start:
        raise MeasureError(f"window [{start:g}, {end:g}] is empty")
    inside = rises[(rises >= start) & (rises <= end)]
    if inside.size < MIN_PERIODS + 1:
        raise MeasureError(f"{inside.size} full-swing rising edges in [{start * 1e9:.4g}, {end * 1e9:.4g}] ns, "
                           f"at least {MIN_PERIODS + 1} needed")
    mean = (inside[-1] - inside[0]) / (inside.size - 1)
    periods = np.diff(inside)
    spread = np.max(np.abs(periods / mean - 1))
    if spread > EVEN_TOLERANCE:
        raise MeasureError(f"uneven edges: periods from {periods.min() * 1e12:.4g} to {periods.max() * 1e12:.4g} ps "
                           f"near {inside[0] * 1e9:.4g} ns")
    limit = mean * (1 + EVEN_TOLERANCE)
    if inside[0] - start > limit:
        raise MeasureError(f"no edge for {(inside[0] - start) * 1e12:.4g} ps after {start * 1e9:.4g} ns")
    if end - inside[-1] > limit:
        raise MeasureError(f"no edge for {(end - inside[-1]) * 1e12:.4g} ps before {end * 1e9:.4g} ns: the ring stopped")
    return float(1 / mean)


# divider count

def interval_counts(osc, fb, neighbours=4):
    """Oscillator edges in each fb period, the fb edges moved to midway between oscillator edges.

    The divider delay can put an fb edge on an oscillator edge, where timing noise would count
    it on either side. Both ends of a period are moved by the mean phase of the fb edges around
    it, so they fall on the same side and a real miscount still shows.
    """
    index = np.clip(np.searchsorted(osc, fb, side="right"), 1, osc.size - 1)
    period = osc[index] - osc[index - 1]
    pointer = np.exp(2j * np.pi * (fb - osc[index - 1]) / period)
    counts = np.empty(fb.size - 1, dtype=int)
    for k in range(fb.size - 1):
        near = pointer[max(k + 1 - neighbours, 0):k + 1 + neighbours]
        mean = np.angle(np.sum(near)) / (2 * np.pi)
        ends = fb[k:k + 2] - (mean - 0.5) * period[k:k + 2]
        counts[k] = int(np.diff(np.searchsorted(osc, ends, side="right"))[0])
    return counts


def divider_counts(osc_rises, fb_rises, spans, ratio):
    """Checks that every fb period touching a judged span holds exactly ratio oscillator periods.

    spans lists (start, end, judged) for the run's segments. A fb period that touches a
    segment that is not judged is left out, and every judged span must be covered by fb
    periods. Returns the number of fb periods checked.
    """
    osc = _increasing("osc_rises", osc_rises, 0)
    fb = _increasing("fb_rises", fb_rises, 0)
    if not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise MeasureError(f"ratio must be a positive integer, got {ratio!r}")
    try:
        segments = [(_number("start", start), _number("end", end), bool(judged)) for start, end, judged in spans]
    except (TypeError, ValueError):
        raise MeasureError("spans must be (start, end, judged) triples") from None
    judged = [(start, end) for start, end, keep in segments if keep]
    other = [(start, end) for start, end, keep in segments if not keep]
    if not judged:
        raise MeasureError("no judged span to check the divider over")
    if fb.size < 2:
        raise MeasureError(f"{fb.size} fb_clk rising edges, the divider does not run")
    if osc.size < 2:
        raise MeasureError(f"{osc.size} oscillator rising edges, the oscillator does not run")

    counts = interval_counts(osc, fb)
    checked = []
    covering = []
    for k, count in enumerate(counts):
        begin, finish = fb[k], fb[k + 1]
        if not any(begin < end and finish > start for start, end in judged):
            continue
        covering.append((begin, finish))
        if any(begin < end and finish > start for start, end in other):
            continue
        if count != ratio:
            raise MeasureError(f"fb_clk period from {begin * 1e9:.4g} to {finish * 1e9:.4g} ns holds {count} "
                               f"oscillator periods, not {ratio}")
        checked.append((begin, finish))

    # a period that also touches a segment outside the window is excused, not missing
    for start, end in judged:
        covered = start
        for begin, finish in covering:
            if begin <= covered < finish:
                covered = finish
        if covered < end:
            raise MeasureError(f"the divider count does not cover {covered * 1e9:.4g} to {end * 1e9:.4g} ns")
    return len(checked)


# bands

def inside_window(vctrl, v_low, v_high):
    return v_low - SAME_VCTRL <= vctrl <= v_high + SAME_VCTRL


def band_figures(steps, v_low, v_high):
    """Range and overlap of the bands from (band, vctrl, freq_hz) steps.

    Only steps inside [v_low, v_high] count, and every band needs a step at each end.
    A step outside the window may carry None for a frequency that could not be read.
    An overlap_pct below zero is the gap between the worst adjacent pair, as a
    percentage of the wider span of the two.
    """
    v_low, v_high = _number("v_low", v_low), _number("v_high", v_high)
    if v_low >= v_high:
        raise MeasureError(f"v_low {v_low} must be below v_high {v_high}")

    sweeps = {}
    for step in steps:
        try:
            band, vctrl, freq = step
        except (TypeError, ValueError):
            raise MeasureError(f"step {step!r} is not (band, vctrl, freq_hz)") from None
        number = _number("band", band)
        if number != int(number):
            raise MeasureError(f"band {band!r} is not an integer")
        vctrl = _number("vctrl", vctrl)
        if not inside_window(vctrl, v_low, v_high):
            continue
        if freq is None:
            raise MeasureError(f"band {int(number)} at {vctrl:.4g} V: no frequency inside the window")
        sweeps.setdefault(int(number), []).append((vctrl, _positive_frequency(freq)))
    if len(sweeps) < 2:
        raise MeasureError(f"{len(sweeps)} bands inside the window, at least 2 needed")
    bands = sorted(sweeps)
    if bands != list(range(bands[0], bands[-1] + 1)):
        missing = sorted(set(range(bands[0], bands[-1] + 1)) - set(bands))
        raise MeasureError(f"bands not contiguous, missing {missing}")

    spans = {}
    for band in bands:
        points = np.array(sweeps[band])
        for end, name in ((v_low, "low"), (v_high, "high")):
            if not np.any(np.abs(points[:, 0] - end) <= SAME_VCTRL):
                raise MeasureError(f"band {band}: no step at the window's {name} end, {end:.4g} V")
        spans[band] = (float(points[:, 1].min()), float(points[:, 1].max()))

    overlaps = {}
    for lower, upper in zip(bands[:-1], bands[1:]):
        (low_a, high_a), (low_b, high_b) = spans[lower], spans[upper]
        wider = max(high_a - low_a, high_b - low_b)
        if wider <= 0:
            raise MeasureError(f"bands {lower} and {upper}: zero frequency span")
        overlaps[lower, upper] = (min(high_a, high_b) - max(low_a, low_b)) / wider * 100
    pair = min(overlaps, key=overlaps.get)

    return {
        "f_low_hz": spans[bands[0]][0],
        "f_high_hz": spans[bands[-1]][1],
        "overlap_pct": float(overlaps[pair]),
        "worst_pair": pair,
        "spans": spans,
    }


def _positive_frequency(freq):
    number = _number("freq_hz", freq)
    if number <= 0:
        raise MeasureError(f"frequency must be positive, got {number}")
    return number


def kvco_fit(points, centre, span=LOCK_SPAN, minimum=3):
    """Least-squares slope of frequency against vctrl over the points within span of centre."""
    centre, span = _number("centre", centre), _number("span", span)
    near = []
    for point in points:
        try:
            vctrl, freq = point
        except (TypeError, ValueError):
            raise MeasureError(f"point {point!r} is not (vctrl, freq_hz)") from None
        vctrl = _number("vctrl", vctrl)
        if abs(vctrl - centre) <= span + SAME_VCTRL:
            near.append((vctrl, _positive_frequency(freq)))
    levels = {round(vctrl / SAME_VCTRL) for vctrl, _ in near}
    if len(levels) < minimum:
        raise MeasureError(f"{len(levels)} distinct vctrl within {span} V of {centre:.4g} V, at least {minimum} needed")
    data = np.array(near)
    return float(np.polyfit(data[:, 0], data[:, 1], 1)[0])


# bias settling

def settling_drift(averages):
    """Relative change from the first to the last of per-cycle averages of a bias current."""
    averages = _vector("averages", averages, 2)
    if np.any(averages <= 0):
        raise MeasureError(f"the bias current is not positive ({averages.min():g} A)")
    return float((averages[-1] - averages[0]) / averages[-1])
