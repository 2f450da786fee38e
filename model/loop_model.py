from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares

import transfer
from transfer import ModelError


@dataclass
class Loop:
    ratio: int
    f_ref: float
    icp_up: float
    icp_dn: float
    kvco: float
    f_start: float
    v_start: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    reset_delay: float = 200e-12
    ref_duty: float = 0.5
    cells: int = 2


def filter_matrix(loop):
    """State x = [v_c1, v_cp, v_ctrl, phase, 1, i_pump]; phase counts oscillator cycles."""
    g1, g3 = 1.0 / loop.r1, 1.0 / loop.r3
    a = np.zeros((6, 6))
    a[0, 0], a[0, 1] = -g1 / loop.c1, g1 / loop.c1
    a[1, 0], a[1, 1], a[1, 2] = g1 / loop.c2, -(g1 + g3) / loop.c2, g3 / loop.c2
    a[1, 5] = 1.0 / loop.c2
    a[2, 1], a[2, 2] = g3 / loop.c3, -g3 / loop.c3
    a[3, 2] = loop.kvco
    a[3, 4] = loop.f_start - loop.kvco * loop.v_start
    return a


class Propagator:
    def __init__(self, loop):
        self.a = filter_matrix(loop)

    def step(self, x, h):
        if h < 0:
            raise ModelError("negative step")
        return expm(self.a * h) @ x if h > 0 else x.copy()

    def frequency(self, x):
        return self.a[3] @ x

    def time_to_phase(self, x, target, limit):
        """Time until the phase reaches target, or None if not within limit."""
        if x[3] >= target:
            return 0.0
        end = self.step(x, limit)
        if end[3] < target:
            return None
        low, high = 0.0, limit
        guess = min(limit, (target - x[3]) / max(self.frequency(x), 1.0))
        for _ in range(50):
            state = self.step(x, guess)
            error = state[3] - target
            if error < 0:
                low = guess
            else:
                high = guess
            if abs(error) < 1e-9:
                return guess
            guess -= error / max(self.frequency(state), 1.0)
            if not low < guess < high:
                guess = 0.5 * (low + high)
        return guess


def pair_errors(ref_times, fb_times, period):
    """Feedback minus reference for each reference edge with a feedback edge within half a period."""
    ref_times, fb_times = np.asarray(ref_times), np.asarray(fb_times)
    kept, errors = [], []
    for t in ref_times:
        if len(fb_times) == 0:
            break
        nearest = fb_times[np.argmin(np.abs(fb_times - t))]
        if abs(nearest - t) < 0.5 * period:
            kept.append(t)
            errors.append(nearest - t)
    return np.array(kept), np.array(errors)


def simulate(loop, first_ref, first_fb_phase, t_end, reference=None):
    """Event-driven run from the preset state at t = 0.

    first_ref is the time of the first ref_p rising edge, first_fb_phase the oscillator phase
    (cycles from t = 0) of the first fb_p rising edge. reference, when given, holds the recorded
    reference edge times of each cell ("a", "b") and replaces the ideal edges. Returns, for each
    cell, the reference edge times and phase errors (feedback minus reference, positive when
    feedback lags).
    """
    prop = Propagator(loop)
    v0 = loop.v_start
    x = np.array([v0, v0, v0, 0.0, 1.0, 0.0])
    t_ref = 1.0 / loop.f_ref
    n = loop.ratio
    cells = ["a", "b"][: loop.cells]

    if reference is None:
        queue = {"a": iter(()), "b": iter(())}
        next_ref = {"a": first_ref, "b": first_ref + loop.ref_duty * t_ref}
    else:
        queue = {c: iter(np.asarray(reference[c], dtype=float)) for c in cells}
        next_ref = {c: next(queue[c], np.inf) for c in cells}
    next_fb = {"a": first_fb_phase, "b": first_fb_phase + n / 2}
    up = dict.fromkeys(cells, False)
    dn = dict.fromkeys(cells, False)
    reset_at = dict.fromkeys(cells, None)
    refs = {c: [] for c in cells}
    fbs = {c: [] for c in cells}

    t = 0.0
    while t < t_end:
        events = [(t_end, "end", None)]
        for c in cells:
            events.append((next_ref[c], "ref", c))
            if reset_at[c] is not None:
                events.append((reset_at[c], "reset", c))
        horizon = max(min(e[0] for e in events) - t, 0.0)
        for c in cells:
            dt = prop.time_to_phase(x, next_fb[c], horizon)
            if dt is not None:
                events.append((t + dt, "fb", c))
        when, kind, c = min(events, key=lambda e: e[0])
        x = prop.step(x, max(when - t, 0.0))
        t = when
        if kind == "end":
            break
        if kind == "ref":
            up[c] = True
            refs[c].append(t)
            next_ref[c] = next_ref[c] + t_ref if reference is None else next(queue[c], np.inf)
        elif kind == "fb":
            dn[c] = True
            fbs[c].append(t)
            next_fb[c] += n
        else:
            up[c] = dn[c] = False
            reset_at[c] = None
        for cell in cells:
            if up[cell] and dn[cell] and reset_at[cell] is None:
                reset_at[cell] = t + loop.reset_delay
        x[5] = sum(loop.icp_up * up[cell] - loop.icp_dn * dn[cell] for cell in cells)

    return {c: pair_errors(refs[c], fbs[c], t_ref) for c in cells}, x


def filter_impedance(loop, f):
    """Transimpedance from pump current to vctrl."""
    return transfer.filter_impedance(f, loop.r1, loop.c1, loop.c2, loop.r3, loop.c3)


def open_loop(loop, f, update_delay=None):
    """Open-loop gain of the phase loop, both cells acting, with the sampling delay."""
    values = {key: getattr(loop, key) for key in transfer.FILTER_KEYS}
    icp = 0.5 * (loop.icp_up + loop.icp_dn)
    return transfer.open_loop(f, icp, loop.kvco, loop.ratio, values, loop.f_ref, loop.cells, update_delay)


def bandwidth_and_margin(loop):
    """Closed-loop -3 dB bandwidth, phase margin and unity-gain frequency from the whole transfer."""
    return transfer.loop_figures(open_loop(loop, transfer.FREQUENCIES))


def fit_filter(f, z_cp, z_ctrl):
    s = 2j * np.pi * f

    def model(p):
        r1, c1, c2, r3, c3 = np.exp(p)
        y = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
        return 1 / y, (1 / y) / (1 + s * r3 * c3)

    def residual(p):
        a, b = model(p)
        return np.concatenate([np.log(a / z_cp).view(float), np.log(b / z_ctrl).view(float)])

    start = np.log([10e3, 30e-12, 2e-12, 10e3, 0.4e-12])
    fit = least_squares(residual, start, bounds=(start - 5, start + 5))
    r1, c1, c2, r3, c3 = np.exp(fit.x)
    if np.max(np.abs(fit.fun)) > 0.1:
        raise ModelError("the loop filter does not fit a third-order network within 10 %")
    return dict(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3)
