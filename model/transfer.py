import numpy as np

FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3")
FREQUENCIES = np.logspace(3, 9, 6001)


class ModelError(ValueError):
    pass


def filter_impedance(f, r1, c1, c2, r3, c3):
    """Pump current to vctrl: R1 and C1 in series with C2 across them, then R3 into C3."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y_cp = s * c2 + 1.0 / (r1 + 1.0 / (s * c1)) + 1.0 / (r3 + 1.0 / (s * c3))
    return (1.0 / y_cp) / (1.0 + s * r3 * c3)


def update_delay(f_ref, cells=2, divider_delay=0.0):
    # a sampled detector acts as half its update interval of delay
    return 0.5 / (cells * f_ref) + divider_delay


def open_loop(f, icp, kvco, ratio, filter_values, f_ref, cells=2, delay=None):
    """Loop gain from reference phase round to feedback phase; kvco in Hz/V, icp per cell."""
    for name in FILTER_KEYS:
        if not filter_values.get(name, 0) > 0:
            raise ModelError(f"filter value {name} missing or not positive")
    for name, value in (("icp", icp), ("kvco", kvco), ("ratio", ratio), ("f_ref", f_ref)):
        if not np.isfinite(value) or value <= 0:
            raise ModelError(f"{name} = {value} is not a positive number")
    s = 2j * np.pi * np.asarray(f, dtype=float)
    if delay is None:
        delay = update_delay(f_ref, cells)
    detector = cells * icp / (2 * np.pi)
    oscillator = 2 * np.pi * kvco / s
    values = {name: filter_values[name] for name in FILTER_KEYS}
    return detector * filter_impedance(f, **values) * oscillator / ratio * np.exp(-s * delay)


def loop_figures(gain, f=FREQUENCIES):
    """Closed-loop -3 dB bandwidth, phase margin and unity-gain frequency of an open-loop gain."""
    gain = np.asarray(gain)
    closed = np.abs(gain / (1 + gain))
    if abs(closed[0] - 1) > 0.01:
        raise ModelError("closed loop is not unity at the lowest frequency")
    peak = int(np.argmax(closed))
    below = np.nonzero(closed[peak:] < 10 ** (-3 / 20))[0]
    if len(below) == 0:
        raise ModelError("closed loop never falls 3 dB in the sweep")
    k = peak + below[0]
    bandwidth = np.interp(-3.0, 20 * np.log10(closed[[k, k - 1]]), f[[k, k - 1]])
    crossing = np.nonzero(np.abs(gain) < 1)[0]
    if len(crossing) == 0:
        raise ModelError("open loop never crosses unity")
    j = crossing[0]
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    unity = np.interp(0.0, -np.log10(np.abs(gain[[j - 1, j]])), f[[j - 1, j]])
    margin = 180 + np.degrees(np.interp(unity, f[[j - 1, j]], phase[[j - 1, j]]))
    return float(bandwidth), float(margin), float(unity)


def bandwidth_and_margin(icp, kvco, ratio, filter_values, f_ref, cells=2, delay=None):
    return loop_figures(open_loop(FREQUENCIES, icp, kvco, ratio, filter_values, f_ref, cells, delay))
