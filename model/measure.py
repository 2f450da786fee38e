import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    pass


# input checks

def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains nan or inf")
    return array


def _increasing(name, values, minimum=1):
    array = _vector(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return array


def _waveform(t, v, minimum=2):
    t = _increasing("t", t, minimum)
    v = _vector("v", v, minimum)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} samples but v has {v.size}")
    return t, v


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise MeasureError(f"{name}: must be positive, got {number}")
    return number


# tables

def read_table(path, columns=None):
    """Read ngspice wrdata output written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [line.split() for line in text.splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty")

    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in {names}")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: first line holds numbers, not vector names")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: row {number} has {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: row {number} is not numeric: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: row {number} holds nan or inf")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    table = {name: data[:, index].copy() for index, name in enumerate(names)}
    if columns is None:
        return table
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(names)})")
    return {name: table[name] for name in columns}


def write_table(path, table):
    if not table:
        raise MeasureError("write_table: no columns")
    names = list(table)
    for name in names:
        if not name or any(character.isspace() for character in name):
            raise MeasureError(f"write_table: bad column name {name!r}")
    columns = [_vector(name, table[name]) for name in names]
    if len({column.size for column in columns}) != 1:
        raise MeasureError("write_table: columns differ in length")

    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.17g}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


# edges

def crossings(t, v, level, edge):
    """Times where v crosses level, interpolated linearly between samples.

    A sample equal to level counts as low, so a waveform that only touches
    the level gives no crossing and rises and falls always alternate.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _waveform(t, v)
    level = _number("level", level)

    high = v > level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=0):
    if not isinstance(skip, (int, np.integer)) or skip < 0:
        raise MeasureError(f"skip must be a non-negative integer, got {skip!r}")
    rises = crossings(t, v, level, "rise")[skip:]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising crossings after skipping {skip}, at least 3 needed")
    return (rises.size - 1) / (rises[-1] - rises[0])


def duty(t, v, level):
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising crossings, a whole period needs 2")
    following = np.searchsorted(falls, rises[:-1], side="right")
    high = falls[following] - rises[:-1]
    return float(np.mean(high / np.diff(rises)))


def edge_spacing(a_rises, b_rises):
    a = _increasing("a_rises", a_rises, 2)
    b = _increasing("b_rises", b_rises)

    starts = a[:-1]
    following = np.searchsorted(b, starts, side="left")
    usable = following < b.size
    if not np.any(usable):
        raise MeasureError("no rise of b follows a rise of a")
    spacing = b[following[usable]] - starts[usable]
    return spacing / np.diff(a)[usable]


def duty_error_pct(a_rises, b_rises):
    return float(np.mean(np.abs(edge_spacing(a_rises, b_rises) - 0.5)) * 100)


# loop

def _match_feedback(ref, fb):
    # nan marks a reference edge with no feedback edge within half a period
    periods = np.diff(ref)
    half = 0.5 * np.append(periods, periods[-1])
    errors = np.full(ref.size, np.nan)
    if fb.size == 0:
        return errors
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    lag_after = fb[after] - ref
    lag_before = fb[before] - ref
    nearest = np.where(np.abs(lag_before) < np.abs(lag_after), lag_before, lag_after)
    inside = np.abs(nearest) < half
    errors[inside] = nearest[inside]
    return errors


def phase_error(ref_rises, fb_rises):
    """Feedback edge minus reference edge, positive when the feedback lags."""
    ref = _increasing("ref_rises", ref_rises, 2)
    fb = _increasing("fb_rises", fb_rises, 0)
    errors = _match_feedback(ref, fb)
    matched = ~np.isnan(errors)
    if not np.any(matched):
        raise MeasureError("no feedback edge within half a reference period of any reference edge")
    return ref[matched], errors[matched]


def periods_per_reference(ref_rises, osc_rises):
    ref = _increasing("ref_rises", ref_rises, 2)
    osc = _increasing("osc_rises", osc_rises, 0)
    return np.diff(np.searchsorted(osc, ref, side="left"))


def lock_status(ref_rises, fb_rises, osc_rises, ratio, t_start, tolerance):
    ref = _increasing("ref_rises", ref_rises, 2)
    fb = _increasing("fb_rises", fb_rises, 0)
    t_start = _number("t_start", t_start)
    tolerance = _positive("tolerance", tolerance)
    if not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise MeasureError(f"ratio must be a positive integer, got {ratio!r}")

    first = np.searchsorted(ref, t_start, side="left")
    span = ref[first:]
    if span.size - 1 < 4:
        raise MeasureError(f"{max(span.size - 1, 0)} reference periods after t_start, at least 4 needed")

    counts = periods_per_reference(span, osc_rises)
    if np.any(counts != ratio):
        return 0

    # the last reference edge closes the span and is not checked, because its
    # feedback edge may lie past the end of the data
    errors = _match_feedback(ref, fb)[first:-1]
    if np.any(np.isnan(errors)) or np.any(np.abs(errors) > tolerance):
        return 0
    return 1


def settling_time(times, errors, tolerance):
    """First time after which |error| stays within tolerance to the end.

    The time is interpolated between the last sample outside the band and the
    next one, where the error passes the edge it left by.
    """
    times = _increasing("times", times)
    errors = _vector("errors", errors)
    if times.size != errors.size:
        raise MeasureError(f"{times.size} times but {errors.size} errors")
    tolerance = _positive("tolerance", tolerance)

    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == errors.size - 1:
        raise MeasureError("never settles: the last error is outside the tolerance")

    bound = math.copysign(tolerance, errors[last])
    fraction = (errors[last] - bound) / (errors[last] - errors[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def worse_lock(*states):
    """Lock figure of the loop, 1 only when every cell reads 1."""
    if not states:
        raise MeasureError("no lock state given")
    for state in states:
        if isinstance(state, bool) or state not in (0, 1):
            raise MeasureError(f"lock state must be 0 or 1, got {state!r}")
    return int(min(states))


def mean_after(times, values, start):
    times = _increasing("times", times)
    values = _vector("values", values)
    if times.size != values.size:
        raise MeasureError(f"{times.size} times but {values.size} values")
    start = _number("start", start)
    tail = times >= start
    if np.count_nonzero(tail) < 2:
        raise MeasureError(f"fewer than 2 samples after {start:g}")
    return float(np.mean(values[tail]))


def pair_by_time(times, reference_times, tolerance):
    """Index into reference_times of the nearest edge to each of times, within tolerance."""
    times = _increasing("times", times)
    reference = _increasing("reference_times", reference_times)
    tolerance = _positive("tolerance", tolerance)
    after = np.clip(np.searchsorted(reference, times), 0, reference.size - 1)
    before = np.clip(after - 1, 0, reference.size - 1)
    nearest = np.where(np.abs(reference[before] - times) <= np.abs(reference[after] - times), before, after)
    distance = np.abs(reference[nearest] - times)
    if np.any(distance > tolerance):
        first = times[np.argmax(distance > tolerance)]
        raise MeasureError(f"no reference edge within {tolerance:g} of {first:g}")
    return nearest


def model_error_pct(times, errors, model_times, model_errors, span, tolerance):
    """Largest model minus transistor phase error over span from the first edge, in % of the first error.

    Each transistor sample is compared with the model sample of the nearest
    reference edge in time, which must lie within tolerance.
    """
    times = _increasing("times", times, 2)
    errors = _vector("errors", errors, 2)
    model_times = _increasing("model_times", model_times, 2)
    model_errors = _vector("model_errors", model_errors, 2)
    if times.size != errors.size or model_times.size != model_errors.size:
        raise MeasureError("times and errors differ in length")
    span = _positive("span", span)
    if times[-1] - times[0] < span:
        raise MeasureError(f"the transistor run covers {times[-1] - times[0]:g}, less than the span {span:g}")
    if abs(errors[0]) == 0:
        raise MeasureError("the first phase error is zero")

    compare = times - times[0] <= span
    nearest = pair_by_time(times[compare], model_times, tolerance)
    difference = np.abs(model_errors[nearest] - errors[compare])
    return float(np.max(difference) / abs(errors[0]) * 100)


def pump_currents(i_idle, i_up, i_dn):
    """UP and DN currents from a source holding cp, both positive when correct.

    i_* are ngspice's i() of that source, the current from cp into its
    positive node, so UP current into cp reads positive.
    """
    i_idle, i_up, i_dn = (_number(name, value) for name, value in (("i_idle", i_idle), ("i_up", i_up), ("i_dn", i_dn)))
    up = i_up - i_idle
    dn = i_idle - i_dn
    if up <= 0:
        raise MeasureError(f"UP current {up:g} A does not flow into cp")
    if dn <= 0:
        raise MeasureError(f"DN current {dn:g} A does not flow out of cp")
    return up, dn


def supply_power(t, source_current, vdd, t0, t1):
    """Power drawn from a source 'vdd vdd 0', given ngspice's i() of it (negative while it supplies)."""
    t, current = _waveform(t, source_current)
    power = average_power(t, -current, vdd, t0, t1)
    if power <= 0:
        raise MeasureError(f"the supply absorbs {-power:g} W instead of delivering it")
    return power


def source_delay(source_edges, rises, period, minimum=5):
    """Mean time from each source edge to the first rise after it, which must come within a period."""
    source = _increasing("source_edges", source_edges, minimum)
    rises = _increasing("rises", rises, 0)
    period = _positive("period", period)
    following = np.searchsorted(rises, source, side="right")
    if np.any(following >= rises.size):
        raise MeasureError("a source edge has no rise after it")
    delays = rises[following] - source
    if np.any(delays >= period):
        late = source[np.argmax(delays >= period)]
        raise MeasureError(f"no rise within a period of the source edge at {late:g}")
    return float(np.mean(delays))


def reached_stop(t, stop):
    """Fails when a transient table ends before its requested stop time."""
    t = _increasing("t", t, 2)
    stop = _positive("stop", stop)
    if t[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ended at {t[-1]:g} s before its stop time {stop:g} s")
    return float(t[-1])


def reset_delay(t, up, dn, level, minimum=3):
    """Mean width of the pulses where UP and DN are both above level.

    Every UP pulse must overlap a DN pulse, in either order of their rising edges.
    """
    up_rises, up_falls = _pulses(t, up, level, "up")
    dn_rises, dn_falls = _pulses(t, dn, level, "dn")
    widths = []
    for rise, fall in zip(up_rises, up_falls):
        start = np.maximum(rise, dn_rises)
        end = np.minimum(fall, dn_falls)
        overlap = end - start
        if not np.any(overlap > 0):
            raise MeasureError(f"the UP pulse at {rise:g} has no DN pulse with it")
        widths.append(float(np.max(overlap)))
    if len(widths) < minimum:
        raise MeasureError(f"{len(widths)} overlap pulses, at least {minimum} needed")
    return float(np.mean(widths))


def switching_level(fast, slow, vdd, steps=60):
    """Input level at which a gate switches, from one output edge under a fast and one under a slow input edge.

    fast and slow are each (t, v, output): the input's samples around its rising edge and the time of
    the output edge that it causes. The gate's own delay after its input crosses the level is taken
    as the same under both edges, so the level is where the two delays agree.
    """
    vdd = _positive("vdd", vdd)
    edges = []
    for name, (t, v, output) in (("fast", fast), ("slow", slow)):
        t, v = _waveform(t, v)
        output = _number(f"{name} output", output)
        edges.append((t, v, output))

    def delay(edge, level):
        t, v, output = edge
        found = crossings(t, v, level, "rise")
        if found.size == 0:
            raise MeasureError(f"the input does not cross {level:.3g} V")
        return output - found[0]

    def gap(level):
        return delay(edges[1], level) - delay(edges[0], level)

    low, high = 0.1 * vdd, 0.9 * vdd
    gap_low, gap_high = gap(low), gap(high)
    if gap_low == 0 or gap_high == 0 or (gap_low > 0) == (gap_high > 0):
        raise MeasureError("the two input edges give delays that agree at no level between 10 and 90 % of vdd")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if (gap(middle) > 0) == (gap_low > 0):
            low = middle
        else:
            high = middle
    level = 0.5 * (low + high)
    if min(delay(edge, level) for edge in edges) <= 0:
        raise MeasureError(f"an output edge comes before its input crosses {level:.3g} V")
    return level


def cycle_charge(t, current, starts, period):
    """Mean charge of current over the whole cycles that begin at starts."""
    t, current = _waveform(t, current)
    starts = _increasing("starts", starts)
    period = _positive("period", period)
    if starts[0] < t[0] or starts[-1] + period > t[-1]:
        raise MeasureError(f"cycles from {starts[0]:g} to {starts[-1] + period:g} s are not inside the data")
    charges = [average_power(t, current, 1.0, start, start + period) * period for start in starts]
    return float(np.mean(charges))


def _pulses(t, v, level, name):
    t, v = _waveform(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    falls = falls[falls > rises[0]] if rises.size else falls
    count = min(rises.size, falls.size)
    if count == 0:
        raise MeasureError(f"{name} has no whole pulse")
    return rises[:count], falls[:count]


def start_frequency(rises, t0, t1, minimum=3):
    rises = _increasing("rises", rises, 0)
    early = rises[(rises > _number("t0", t0)) & (rises < _number("t1", t1))]
    if early.size < minimum:
        raise MeasureError(f"{early.size} oscillator edges between {t0:g} and {t1:g}, at least {minimum} needed")
    return float((early.size - 1) / (early[-1] - early[0]))


def trimmed_preset(vctrl, frequency, target, kvco):
    """Control voltage at which a ring running at frequency from vctrl reaches target, with gain kvco in Hz/V."""
    vctrl = _number("vctrl", vctrl)
    frequency = _positive("frequency", frequency)
    target = _positive("target", target)
    kvco = _positive("kvco", kvco)
    return vctrl + (target - frequency) / kvco


# band choice

def pick_band(frequencies, target):
    """Band whose frequency is nearest to target; of two equally near, the lower band."""
    target = _positive("target", target)
    if not frequencies:
        raise MeasureError("no band frequencies")
    checked = {}
    for band, value in frequencies.items():
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)):
            raise MeasureError(f"band {band!r} is not an integer")
        checked[int(band)] = _positive(f"band {band} frequency", value)
    return min(sorted(checked), key=lambda band: abs(checked[band] - target))


def lock_point(vctrl, freq, target, span, minimum=3):
    """Control voltage and gain where a band reaches target.

    The points within span of the first estimate are fitted with a line,
    and both figures come from that fit.
    """
    vctrl = _vector("vctrl", vctrl, 2)
    freq = _vector("freq", freq, 2)
    if vctrl.size != freq.size:
        raise MeasureError(f"{vctrl.size} control voltages but {freq.size} frequencies")
    target = _positive("target", target)
    span = _positive("span", span)
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("repeated control voltage")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise with the control voltage")
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(
            f"{target / 1e6:.1f} MHz is outside {freq[0] / 1e6:.1f} to {freq[-1] / 1e6:.1f} MHz "
            f"over {vctrl[0]} to {vctrl[-1]} V")

    estimate = float(np.interp(target, freq, vctrl))
    near = np.abs(vctrl - estimate) <= span
    if np.count_nonzero(near) < minimum:
        raise MeasureError(f"{np.count_nonzero(near)} points within {span} V of {estimate:.3f} V, {minimum} needed")
    slope, intercept = np.polyfit(vctrl[near], freq[near], 1)
    return float((target - intercept) / slope), float(slope)


# power and spectra

def average_power(t, supply_current, vdd, t0, t1):
    """Mean of vdd times supply_current over [t0, t1] by trapezoids.

    supply_current is drawn from the supply and positive, so ngspice's i(vdd)
    of a source 'vdd vdd 0' must be negated by the caller.
    """
    t, current = _waveform(t, supply_current)
    if np.ndim(vdd) == 0:
        supply = _number("vdd", vdd)
    else:
        supply = _vector("vdd", vdd)
        if supply.size != t.size:
            raise MeasureError(f"vdd has {supply.size} samples but t has {t.size}")
    power = supply * current
    t0, t1 = _number("t0", t0), _number("t1", t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is not inside the data [{t[0]:g}, {t[-1]:g}]")

    inner = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inner], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inner], [np.interp(t1, t, power)]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(energy / (t1 - t0))


def tone_amplitude(t, v, frequency, t0, t1):
    """Peak amplitude of the component of v at frequency.

    The window is cut to a whole number of periods and v is resampled
    linearly onto a uniform grid, at least 64 points a period and at least
    twice the raw sample count, so other harmonics of the tone are rejected.
    """
    t, v = _waveform(t, v)
    tone = _positive("frequency", frequency)
    t0, t1 = _number("t0", t0), _number("t1", t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is not inside the data [{t[0]:g}, {t[-1]:g}]")

    # the small margin keeps a window of exactly n periods from rounding to n - 1
    periods = math.floor((t1 - t0) * tone * (1 + 1e-9))
    if periods < 1:
        raise MeasureError(f"window holds less than one period of {tone:g} Hz")
    raw = np.count_nonzero((t >= t0) & (t <= t1))
    points = max(64 * periods, 2 * raw)
    grid = t0 + np.arange(points) * (periods / tone / points)
    samples = np.interp(grid, t, v)
    phasor = np.sum(samples * np.exp(-2j * np.pi * tone * (grid - t0)))
    return float(2 * abs(phasor) / points)


def worst(values, key):
    """Worst of values by key: 'max', 'min', or 'absmax' (signed value of largest magnitude)."""
    if key not in ("max", "min", "absmax"):
        raise MeasureError(f"key must be 'max', 'min' or 'absmax', got {key!r}")
    values = _vector("values", values)
    if key == "max":
        return float(values.max())
    if key == "min":
        return float(values.min())
    return float(values[np.argmax(np.abs(values))])


def worst_cell_error(errors):
    """Largest model error of the detector cells, in %; errors maps each cell to its figure."""
    if not errors:
        raise MeasureError("no cell error given")
    values = [_number(f"cell {cell} error", value) for cell, value in errors.items()]
    if min(values) < 0:
        raise MeasureError("a model error is a magnitude and cannot be negative")
    return max(values)


def every_count(states):
    """Count verdict of several count windows, 1 only when every window holds the ratio."""
    states = list(states)
    if not states:
        raise MeasureError("no count verdict given")
    for state in states:
        if isinstance(state, bool) or state not in (0, 1):
            raise MeasureError(f"count verdict must be 0 or 1, got {state!r}")
    return int(min(states))


def settling_span(starts, ends):
    """From the earliest start to the latest end over several cells."""
    starts = _vector("starts", starts)
    ends = _vector("ends", ends)
    if starts.size != ends.size:
        raise MeasureError(f"{starts.size} starts but {ends.size} ends")
    return float(ends.max() - starts.min())


def bin_means(t, v, start, width, count):
    """Mean of v over each of count bins of width from start, from the trapezoid integral."""
    t, v = _waveform(t, v)
    start, width = _number("start", start), _positive("width", width)
    if not isinstance(count, (int, np.integer)) or count < 1:
        raise MeasureError(f"count must be a positive integer, got {count!r}")
    bounds = start + width * np.arange(count + 1)
    if bounds[0] < t[0] or bounds[-1] > t[-1] * (1 + 1e-12):
        raise MeasureError(f"bins from {bounds[0]:g} to {bounds[-1]:g} lie outside the data [{t[0]:g}, {t[-1]:g}]")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    return np.diff(np.interp(bounds, t, integral)) / width


def replay_drift(edges, model_edges, start, span, tail, minimum=8):
    """Largest time that edges gather against model_edges over span from start, and the steady rate taken out.

    The count of edges is interpolated at each model edge, so that the two dividers need not
    restart at the same count, and taken from its value at the first model edge in the span. A
    count that grows steadily with time is a frequency offset, which the closed loop takes up in
    its control voltage, so the straight line fitted over the last tail of the span is removed.
    What is left is turned into time by the model's own period at each edge. Positive times mean
    later edges, and the rate is the removed offset in seconds a second.
    """
    edges = _increasing("edges", edges, 2)
    model = _increasing("model_edges", model_edges, 3)
    start, span, tail = _number("start", start), _positive("span", span), _positive("tail", tail)
    if tail > span:
        raise MeasureError("the tail is longer than the span")
    end = start + span
    for name, times in (("edges", edges), ("model_edges", model)):
        if times[0] > start or times[-1] <= end:
            raise MeasureError(f"the {name} cover {times[0]:g} to {times[-1]:g}, not the span from {start:g} to {end:g}")
    chosen = np.flatnonzero((model >= start) & (model <= end))
    times = model[chosen] - model[chosen[0]]
    periods = model[chosen + 1] - model[chosen]
    # a cubic through the edges keeps the count within a few ps where the frequency swings by 5 % in 0.1 us
    counts = CubicSpline(edges, np.arange(edges.size))(model[chosen]) - np.arange(chosen.size)
    counts = counts - counts[0]
    late = times >= times[-1] - tail
    if np.count_nonzero(late) < minimum:
        raise MeasureError(f"{np.count_nonzero(late)} edges in the tail, at least {minimum} needed")
    slope = float(np.polyfit(times[late], counts[late], 1)[0])
    difference = -(counts - slope * times) * periods
    return float(np.max(np.abs(difference))), -slope * float(np.mean(periods[late]))


# model parameters from block runs

def band_grid(steps, bands=8, holes=False):
    """Control voltages and one row of frequencies a band from (band, vctrl, frequency) steps.

    Every band must hold a frequency at every control voltage of the grid, or with holes at one
    control voltage at least, the others reading nan.
    """
    table = {}
    for step in steps:
        try:
            band, vctrl, freq = step
        except (TypeError, ValueError):
            raise MeasureError(f"step {step!r} is not (band, vctrl, frequency)") from None
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < bands:
            raise MeasureError(f"band {band!r} is not 0 to {bands - 1}")
        if freq is None:
            raise MeasureError(f"band {band} at {vctrl} V has no frequency")
        key = round(_number("vctrl", vctrl), 6)
        if (int(band), key) in table:
            raise MeasureError(f"band {band} at {vctrl} V appears twice")
        table[(int(band), key)] = _positive(f"band {band} frequency", freq)
    levels = sorted({vctrl for _, vctrl in table})
    if len(levels) < 2:
        raise MeasureError("the band grid needs at least two control voltages")
    missing = [(band, vctrl) for band in range(bands) for vctrl in levels if (band, vctrl) not in table]
    empty = [band for band in range(bands) if all((band, vctrl) not in table for vctrl in levels)]
    if missing and not holes or empty:
        band, vctrl = (empty[0], levels[0]) if empty else missing[0]
        raise MeasureError(f"band {band} has no step at {vctrl} V")
    return levels, [[table.get((band, vctrl), math.nan) for vctrl in levels] for band in range(bands)]


def ring_delays(source_rises, rises, start, end):
    """Delay from the latest source rise before each rise within start to end, and the source period it lies in."""
    source = _increasing("source_rises", source_rises, 2)
    rises = _increasing("rises", rises, 0)
    start, end = _number("start", start), _number("end", end)
    chosen = rises[(rises >= start) & (rises <= end)]
    before = np.searchsorted(source, chosen, side="left") - 1
    if np.any(before < 0) or np.any(before + 1 >= source.size):
        raise MeasureError("a rise lies outside the source rises")
    return chosen - source[before], source[before + 1] - source[before]


def wrapped_delay_fit(delays, periods, period, longest=3e-9, minimum=4):
    """Delay a + b * T at period, from delays read modulo their own source period T.

    A delay longer than a period reads short, so the line is found by trying every a up to
    longest and b from 0 to 1 against every reading; periods that differ enough pin it down.
    """
    delays = _vector("delays", delays, minimum)
    periods = _vector("periods", periods, minimum)
    if delays.size != periods.size:
        raise MeasureError(f"{delays.size} delays but {periods.size} periods")
    if np.any(periods <= 0) or np.any(delays < 0) or np.any(delays >= periods * (1 + 1e-9)):
        raise MeasureError("every delay must lie within its own positive period")
    period = _positive("period", period)
    if periods.max() < 1.15 * periods.min():
        raise MeasureError("the periods differ by less than 15 %, too little to unwrap a delay")
    offsets = np.arange(0, _positive("longest", longest), 2e-12)
    slopes = np.arange(0, 1, 0.005)
    best = (np.inf, 0.0, 0.0)
    for slope in slopes:
        guess = offsets[:, None] + slope * periods[None, :]
        miss = np.mod(guess - delays[None, :] + periods / 2, periods) - periods / 2
        cost = np.mean(miss ** 2, axis=1)
        index = int(np.argmin(cost))
        if cost[index] < best[0]:
            best = (cost[index], offsets[index], slope)
    _, offset, slope = best
    unwrapped = delays + np.round((offset + slope * periods - delays) / periods) * periods
    if np.ptp(periods) > 0:
        slope, offset = np.polyfit(periods, unwrapped, 1)
    residual = unwrapped - (offset + slope * periods)
    if np.max(np.abs(residual)) > 0.1 * periods.min():
        raise MeasureError(f"the delays leave {np.max(np.abs(residual)):.3g} s off a line in the period")
    return float(offset + slope * period)


def first_order_tau(t, v, start, final, period, settled=0.01, least=0.05):
    """Time constant t(99 %) / ln(100) of v approaching final from its value at start.

    v is averaged over each period from start. When no average stays within 1 % of the step,
    the last one gives the time constant of a first-order approach through it.
    """
    t, v = _waveform(t, v)
    start = _number("start", start)
    final = _number("final", final)
    period = _positive("period", period)
    count = int((t[-1] - start) / period + 1e-9)
    if start < t[0] or count < 2:
        raise MeasureError(f"fewer than two periods of {period:g} after {start:g}")
    # a reference-cycle mean before start, where there is one, so the ripple does not set the step
    if start - period >= t[0]:
        initial = float(np.mean(np.interp(np.linspace(start - period, start, 33), t, v)))
    else:
        initial = float(np.interp(start, t, v))
    step = final - initial
    if abs(step) <= 1e-12 * max(abs(final), abs(initial), 1e-30):
        raise MeasureError("the waveform does not move towards its final value")
    grid = start + np.arange(count + 1) * period
    remaining = []
    for begin, stop in zip(grid[:-1], grid[1:]):
        points = np.linspace(begin, stop, 33)
        remaining.append((final - float(np.mean(np.interp(points, t, v)))) / step)
    remaining = np.array(remaining)
    middles = grid[:-1] + period / 2 - start
    # the first average within 1 %, so a small overshoot past the final value still counts
    inside = np.flatnonzero(remaining <= settled)
    if inside.size:
        return float(middles[inside[0]] / math.log(1 / settled))
    last = remaining[-1]
    if not 0 < last <= 1 - least:
        raise MeasureError(f"the waveform has covered {100 * (1 - last):.3g} % of its step, too little to fit")
    return float(middles[-1] / math.log(1 / last))


def level_at(levels, values, target):
    """The level at which values first reach target, walking the samples in order."""
    levels = _vector("levels", levels, 2)
    values = _vector("values", values, 2)
    if levels.size != values.size:
        raise MeasureError(f"{levels.size} levels but {values.size} values")
    target = _number("target", target)
    side = np.sign(values - target)
    crossed = np.flatnonzero(side[1:] != side[:-1])
    if side[0] == 0:
        return float(levels[0])
    if not crossed.size:
        raise MeasureError(f"the values never reach {target:g} (from {values.min():g} to {values.max():g})")
    k = crossed[0]
    share = (target - values[k]) / (values[k + 1] - values[k])
    return float(levels[k] + share * (levels[k + 1] - levels[k]))


def cycle_means(times, values, period, count, start=0.0):
    """Mean of values over each of count periods from start."""
    times = _increasing("times", times)
    values = _vector("values", values)
    if times.size != values.size:
        raise MeasureError(f"{times.size} times but {values.size} values")
    period = _positive("period", period)
    start = _number("start", start)
    if isinstance(count, bool) or int(count) != count or count < 1:
        raise MeasureError(f"count must be a positive whole number, got {count!r}")
    if times[0] > start or times[-1] < start + count * period * (1 - 1e-9):
        raise MeasureError(f"the samples from {times[0]:g} to {times[-1]:g} do not cover {count} periods from {start:g}")
    means = []
    for k in range(int(count)):
        begin = start + k * period
        points = np.linspace(begin, begin + period, 65)[:-1] + period / 128
        means.append(float(np.mean(np.interp(points, times, values))))
    return np.array(means)


def driven_tau(gate_tau, gate_start, gate_final, gate_settled, settled=0.01):
    """Time constant t(99 %) / ln(100) of an output driven by a first-order gate.

    The output is within 1 % of its final value once the gate has come from gate_start to
    gate_settled on its way to gate_final.
    """
    gate_tau = _positive("gate_tau", gate_tau)
    start, final, level = (_number(name, value) for name, value in
                           (("gate_start", gate_start), ("gate_final", gate_final), ("gate_settled", gate_settled)))
    if not 0 < (level - final) / (start - final) < 1:
        raise MeasureError(f"the settled gate level {level:g} is not between {start:g} and {final:g}")
    return float(gate_tau * math.log((start - final) / (level - final)) / math.log(1 / settled))


# loop runs with a behavioural oscillator

def cycle_edges(t, cycles, wobble=1e-6):
    """Times at which a rising cycle count passes each whole number, interpolated linearly."""
    t, cycles = _waveform(t, cycles)
    if np.any(np.diff(cycles) < -wobble):
        raise MeasureError("the cycle count falls")
    count = np.maximum.accumulate(cycles)
    wholes = np.arange(math.floor(count[0]) + 1, math.floor(count[-1]) + 1)
    after = np.searchsorted(count, wholes, side="left")
    before = after - 1
    c0, c1 = count[before], count[after]
    return t[before] + (wholes - c0) * (t[after] - t[before]) / (c1 - c0)


def count_status(ref_rises, osc_rises, ratio, periods):
    """1 when each of the first periods reference periods holds exactly ratio oscillator edges.

    Each window is a reference period long and starts midway between the oscillator edges around
    the first reference edge, so that a loop still pulling its phase in by less than half an
    oscillator period keeps exact counts.
    """
    ref = _increasing("ref_rises", ref_rises, 2)
    osc = _increasing("osc_rises", osc_rises, 0)
    if not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise MeasureError(f"ratio must be a positive integer, got {ratio!r}")
    if not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"periods must be a positive integer, got {periods!r}")
    if ref.size - 1 < periods:
        raise MeasureError(f"{ref.size - 1} reference periods, {periods} needed")
    after = np.searchsorted(osc, ref[0])
    if after == 0 or after == osc.size or osc[-1] <= ref[periods]:
        raise MeasureError("the oscillator edges do not cover the reference periods")
    skew = 0.5 * (osc[after - 1] + osc[after]) - ref[0]
    counts = np.diff(np.searchsorted(osc, ref[:periods + 1] + skew))
    return int(np.all(counts == ratio))


def correction_status(errors, charges, least):
    """1 when the pumps put more charge into the filter the later the feedback, across runs.

    errors are the first phase errors (feedback minus reference) of two or more runs from
    the same state, charges the net pump charge into the filter over each; for every pair
    of runs the one with the later feedback must gain at least least coulombs per second of
    error more than the one with the earlier feedback.
    """
    errors = _vector("errors", errors, 2)
    charges = _vector("charges", charges, 2)
    if errors.size != charges.size:
        raise MeasureError(f"{errors.size} errors but {charges.size} charges")
    least = _positive("least", least)
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    gaps = np.diff(errors)
    if np.any(gaps <= 0):
        raise MeasureError("two runs start with the same phase error")
    slopes = np.diff(charges) / gaps
    return int(np.all(slopes >= least))


def filter_charge(t, voltages, capacitors, t0, t1):
    """Charge gained by a set of capacitors to ground between t0 and t1, from their node voltages.

    Charge only moves between the capacitors through the resistors, so taken at instants
    when no pump drives the filter the change is the net charge pumped in.
    """
    t = _increasing("t", t, 2)
    if len(voltages) != len(capacitors) or not voltages:
        raise MeasureError(f"{len(voltages)} voltages for {len(capacitors)} capacitors")
    t0, t1 = _number("t0", t0), _number("t1", t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"[{t0:g}, {t1:g}] is not inside the data [{t[0]:g}, {t[-1]:g}]")
    charge = 0.0
    for v, capacitor in zip(voltages, capacitors):
        _, v = _waveform(t, v)
        charge += _positive("capacitor", capacitor) * float(np.interp(t1, t, v) - np.interp(t0, t, v))
    return charge


def offset_shift(v0, v_step, i_step, control_step, current_step):
    """Control voltage change that moves a node as much as one ampere of current does.

    v0 is the node at the operating point, v_step after control_step volts more on the
    control input, i_step after current_step amperes more current; both must move it the
    same way.
    """
    v0, v_step, i_step = (_number(name, value) for name, value in (("v0", v0), ("v_step", v_step), ("i_step", i_step)))
    control_step = _positive("control_step", control_step)
    current_step = _positive("current_step", current_step)
    by_control = (v_step - v0) / control_step
    by_current = (i_step - v0) / current_step
    if by_control == 0 or by_current == 0 or (by_control > 0) != (by_current > 0):
        raise MeasureError("the control voltage and the current do not move the node the same way")
    return by_current / by_control
