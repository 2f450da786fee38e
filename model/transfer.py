import numpy as np
from scipy.signal import residue

FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3")
FREQUENCIES = np.logspace(3, 9, 6001)
POINTS = 6001
NYQUIST_SHARE = 0.999
# scipy's own grouping of repeated poles
RESIDUE_TOLERANCE = 1e-3


class ModelError(ValueError):
    pass


def filter_impedance(f, r1, c1, c2, r3, c3):
    """Pump current to vctrl: R1 and C1 in series with C2 across them, then R3 into C3."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y_cp = s * c2 + 1.0 / (r1 + 1.0 / (s * c1)) + 1.0 / (r3 + 1.0 / (s * c3))
    return (1.0 / y_cp) / (1.0 + s * r3 * c3)


def update_period(f_ref, cells=2):
    return 1.0 / (cells * f_ref)


def frequencies(f_ref, cells=2, points=POINTS):
    # the sampled loop repeats above half the update rate
    return np.logspace(3, np.log10(NYQUIST_SHARE * 0.5 / update_period(f_ref, cells)), points)


def check_loop(icp, kvco, ratio, filter_values, f_ref, tau_tuning, charge_gain):
    for name in FILTER_KEYS:
        value = filter_values.get(name)
        if value is None or not np.isfinite(value) or value < 0:
            raise ModelError(f"filter value {name} missing or negative")
    for name in ("r1", "c1"):
        if not filter_values[name] > 0:
            raise ModelError(f"filter value {name} must be positive")
    for name, value in (("icp", icp), ("kvco", kvco), ("ratio", ratio), ("f_ref", f_ref),
                        ("charge_gain", charge_gain)):
        if not np.isfinite(value) or value <= 0:
            raise ModelError(f"{name} = {value} is not a positive number")
    if not np.isfinite(tau_tuning) or tau_tuning < 0:
        raise ModelError(f"tau_tuning = {tau_tuning} is not a time constant")


def forward_polynomials(icp, kvco, ratio, filter_values, f_ref, cells=2, tau_tuning=0.0, charge_gain=1.0):
    """Numerator and denominator in s T of the fb timing per unit timing error, one charge packet an update.

    Time is counted in update periods T, which keeps the coefficients near unity.
    """
    check_loop(icp, kvco, ratio, filter_values, f_ref, tau_tuning, charge_gain)
    period = update_period(f_ref, cells)
    r1, c1, c2, r3, c3 = (filter_values[name] for name in FILTER_KEYS)
    zero, third = r1 * c1 / period, r3 * c3 / period
    shunt, last = c2 / c1, c3 / c1
    # charge into the filter over s, normalised to C1
    shared = [shunt * zero * third, shunt * (zero + third) + third + last * zero, shunt + 1 + last]
    gain = charge_gain * icp * kvco * period / (ratio * f_ref * c1)
    numerator = gain * np.array([zero, 1.0])
    denominator = np.polymul(np.polymul([1.0, 0.0, 0.0], np.trim_zeros(shared, "f")), [tau_tuning / period, 1.0])
    return numerator, np.trim_zeros(denominator, "f")


def sampled_open_loop(numerator, denominator, theta, delay):
    """Open loop of the sampled detector at z = exp(j theta), delay in update periods.

    Each update puts one charge packet into the loop at the edge and reads the timing error at the
    next edges, which the divider delays. The packet response h(t), a sum of r t^(m-1) e^(p t) / (m-1)!
    over the partial fractions, is summed exactly as h(n - delay) z^-n over n >= 1, so a response
    that jumps at the packet is read as it is just after it.
    """
    whole = int(np.floor(delay))
    fraction = delay - whole
    z = np.exp(1j * np.asarray(theta, dtype=float))
    total = np.zeros(z.shape, dtype=complex)
    for value, pole, order in partial_fractions(numerator, denominator):
        ratio = np.exp(pole) / z
        shift = np.exp(-pole * fraction)
        if order == 1:
            total += value * shift * ratio / (1 - ratio)
        else:
            total += value * shift * (ratio / (1 - ratio) ** 2 - fraction * ratio / (1 - ratio))
    return total * z ** -whole


def partial_fractions(numerator, denominator):
    """(residue, pole, order) of each term r / (s - p)^order of the forward path."""
    residues, poles, direct = residue(numerator, denominator)
    if len(direct):
        raise ModelError("the forward path passes the packet straight through")
    terms, order = [], 0
    for k, (value, pole) in enumerate(zip(residues, poles)):
        order = order + 1 if k and abs(pole - poles[k - 1]) <= RESIDUE_TOLERANCE else 1
        if order > 2:
            raise ModelError("the forward path has a pole of order three or more")
        terms.append((value, pole, order))
    return terms


def packet_response(numerator, denominator, times):
    """Fb timing moved by one packet, at times in update periods after it; nothing before it."""
    t = np.asarray(times, dtype=float)
    total = np.zeros(t.shape, dtype=complex)
    after = t > 0
    for value, pole, order in partial_fractions(numerator, denominator):
        total[after] += value * t[after] ** (order - 1) * np.exp(pole * t[after])
    return total.real


def error_sequence(numerator, denominator, delay, count, step=1.0):
    """Timing error at each of count updates after the reference moves by step, the loop settled before."""
    moved = packet_response(numerator, denominator, np.arange(1, count + 1) - delay)
    errors = np.zeros(count)
    for k in range(count):
        errors[k] = step - np.dot(moved[:k][::-1], errors[:k])
    return errors


def alias_open_loop(numerator, denominator, theta, delay, aliases=2000):
    """The same open loop as a sum over the update rate's aliases; needs a forward response with no jump."""
    theta = np.asarray(theta, dtype=float)
    total = np.zeros(theta.shape, dtype=complex)
    for m in range(-aliases, aliases + 1):
        s = 1j * (theta + 2 * np.pi * m)
        total += np.polyval(numerator, s) / np.polyval(denominator, s) * np.exp(-s * delay)
    return total


def sampled_loop(icp, kvco, ratio, filter_values, f_ref, cells=2, divider_delay=0.0, tau_tuning=0.0,
                 charge_gain=1.0, f=None):
    """Open loop and closed loop from reference phase to output phase of the sampled loop, over f."""
    f = frequencies(f_ref, cells) if f is None else np.asarray(f, dtype=float)
    period = update_period(f_ref, cells)
    if np.any(f >= 0.5 / period) or np.any(f <= 0):
        raise ModelError("frequencies must lie between 0 and half the update rate")
    if not np.isfinite(divider_delay) or divider_delay < 0:
        raise ModelError(f"divider_delay = {divider_delay} is not a delay")
    numerator, denominator = forward_polynomials(icp, kvco, ratio, filter_values, f_ref, cells, tau_tuning,
                                                 charge_gain)
    theta = 2 * np.pi * f * period
    gain = sampled_open_loop(numerator, denominator, theta, divider_delay / period)
    forward = np.polyval(numerator, 1j * theta) / np.polyval(denominator, 1j * theta)
    return f, gain, forward / (1 + gain)


def loop_figures(gain, f=FREQUENCIES, closed=None):
    """Closed-loop -3 dB bandwidth, phase margin and unity-gain frequency; closed defaults to gain / (1 + gain)."""
    gain = np.asarray(gain)
    closed = np.abs(gain / (1 + gain) if closed is None else np.asarray(closed))
    if abs(closed[0] - 1) > 0.01:
        raise ModelError("closed loop is not unity at the lowest frequency")
    peak = int(np.argmax(closed))
    below = np.nonzero(closed[peak:] < 10 ** (-3 / 20))[0]
    if len(below) == 0:
        raise ModelError("closed loop never falls 3 dB in the sweep")
    k = peak + below[0]
    bandwidth = np.interp(-3.0, 20 * np.log10(closed[[k, k - 1]]), f[[k, k - 1]])
    crossing = np.nonzero(np.abs(gain) < 1)[0]
    if len(crossing) == 0 or crossing[0] == 0:
        raise ModelError("open loop does not cross unity inside the sweep")
    j = crossing[0]
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    unity = np.interp(0.0, -np.log10(np.abs(gain[[j - 1, j]])), f[[j - 1, j]])
    margin = 180 + np.degrees(np.interp(unity, f[[j - 1, j]], phase[[j - 1, j]]))
    return float(bandwidth), float(margin), float(unity)


def bandwidth_and_margin(icp, kvco, ratio, filter_values, f_ref, cells=2, divider_delay=0.0, tau_tuning=0.0,
                         charge_gain=1.0):
    f, gain, closed = sampled_loop(icp, kvco, ratio, filter_values, f_ref, cells, divider_delay, tau_tuning,
                                   charge_gain)
    return loop_figures(gain, f, closed)


# continuous loop with half an update of delay, kept for the event loop of loop_model

def update_delay(f_ref, cells=2, divider_delay=0.0):
    return 0.5 / (cells * f_ref) + divider_delay


def open_loop(f, icp, kvco, ratio, filter_values, f_ref, cells=2, delay=None):
    """Loop gain from reference phase round to feedback phase; kvco in Hz/V, icp per cell."""
    check_loop(icp, kvco, ratio, filter_values, f_ref, 0.0, 1.0)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    if delay is None:
        delay = update_delay(f_ref, cells)
    detector = cells * icp / (2 * np.pi)
    oscillator = 2 * np.pi * kvco / s
    values = {name: filter_values[name] for name in FILTER_KEYS}
    return detector * filter_impedance(f, **values) * oscillator / ratio * np.exp(-s * delay)
