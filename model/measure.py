import math
from pathlib import Path

import numpy as np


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


# oscillator bands

def band_figures(rows, v_low, v_high):
    """Band span, overlap and gain from a (band, vctrl, freq_hz) sweep.

    An overlap_pct below zero is the gap between the worst adjacent pair, as a
    percentage of the wider span of the two.
    """
    v_low, v_high = _number("v_low", v_low), _number("v_high", v_high)
    if v_low >= v_high:
        raise MeasureError(f"v_low {v_low} must be below v_high {v_high}")

    sweeps = {}
    for row in rows:
        try:
            band, vctrl, freq = row
        except (TypeError, ValueError):
            raise MeasureError(f"row {row!r} is not (band, vctrl, freq_hz)") from None
        number = _number("band", band)
        if number != int(number):
            raise MeasureError(f"band {band!r} is not an integer")
        point = (_number("vctrl", vctrl), _number("freq_hz", freq))
        sweeps.setdefault(int(number), []).append(point)
    if len(sweeps) < 2:
        raise MeasureError(f"{len(sweeps)} bands, at least 2 needed")
    bands = sorted(sweeps)
    if bands != list(range(bands[0], bands[-1] + 1)):
        missing = sorted(set(range(bands[0], bands[-1] + 1)) - set(bands))
        raise MeasureError(f"bands not contiguous, missing {missing}")

    spans = {}
    kvco = {}
    for band in bands:
        points = np.array(sorted(sweeps[band]))
        vctrl, freq = points[:, 0], points[:, 1]
        if vctrl.size < 2:
            raise MeasureError(f"band {band}: {vctrl.size} point, at least 2 needed")
        if np.any(np.diff(vctrl) <= 0):
            raise MeasureError(f"band {band}: repeated vctrl")
        if v_low < vctrl[0] or v_high > vctrl[-1]:
            raise MeasureError(
                f"band {band}: [{v_low}, {v_high}] V is outside the sweep [{vctrl[0]}, {vctrl[-1]}] V")

        ends = np.interp([v_low, v_high], vctrl, freq)
        spans[band] = (float(ends.min()), float(ends.max()))

        inside = (vctrl >= v_low) & (vctrl <= v_high)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"band {band}: fewer than 2 points inside [{v_low}, {v_high}] V for the gain")
        kvco[band] = float(np.polyfit(vctrl[inside], freq[inside], 1)[0])

    overlaps = []
    for lower, upper in zip(bands[:-1], bands[1:]):
        (low_a, high_a), (low_b, high_b) = spans[lower], spans[upper]
        wider = max(high_a - low_a, high_b - low_b)
        if wider <= 0:
            raise MeasureError(f"bands {lower} and {upper}: zero frequency span")
        overlaps.append((min(high_a, high_b) - max(low_a, low_b)) / wider * 100)

    return {
        "f_low_hz": spans[bands[0]][0],
        "f_high_hz": spans[bands[-1]][1],
        "overlap_pct": float(min(overlaps)),
        "kvco_hz_per_v": kvco,
        "spans": spans,
    }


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
