import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import oscillator  # noqa: E402
import osc_schedule  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8


def irregular_grid(start, stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * (stop - start) / step) + 2)
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def clock(t, frequency, edge=30e-12):
    # trapezoid with linear edges centred on the ideal crossings, rising at whole periods
    phase = np.mod(t * frequency + 0.25, 1.0) / frequency
    period = 1 / frequency
    rise = np.clip((phase - 0.25 * period + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - 0.75 * period + edge / 2) / edge, 0, 1)
    return VDD * (rise - fall)


# frequency reader

def test_a_steady_clock_reads_its_frequency():
    t = irregular_grid(0, 20e-9, 7e-12)
    rises = oscillator.full_swing_rises(t, clock(t, 1.25e9), VDD)
    assert np.diff(rises) == pytest.approx(0.8e-9, abs=1e-12)
    assert oscillator.window_frequency(rises, 5e-9, 16e-9) == pytest.approx(1.25e9, rel=1e-3)


def test_a_sine_reads_its_frequency():
    t = irregular_grid(0, 20e-9, 5e-12)
    v = VDD / 2 * (1 - np.cos(2 * np.pi * 0.8e9 * t))
    assert oscillator.window_frequency(oscillator.full_swing_rises(t, v, VDD), 5e-9, 16e-9) == pytest.approx(0.8e9, rel=1e-3)


def test_a_ring_that_stops_partway_fails():
    t = irregular_grid(0, 20e-9, 7e-12)
    v = np.where(t < 12e-9, clock(t, 1e9), 0.0)
    rises = oscillator.full_swing_rises(t, v, VDD)
    assert oscillator.window_frequency(rises, 5e-9, 12e-9) == pytest.approx(1e9, rel=1e-3)
    with pytest.raises(MeasureError, match="stopped"):
        oscillator.window_frequency(rises, 5e-9, 16e-9)


def test_a_ring_that_starts_late_fails():
    t = irregular_grid(0, 20e-9, 7e-12)
    v = np.where(t > 9e-9, clock(t, 1e9), 0.0)
    with pytest.raises(MeasureError, match="no edge"):
        oscillator.window_frequency(oscillator.full_swing_rises(t, v, VDD), 5e-9, 16e-9)


def test_a_missing_pulse_fails():
    t = irregular_grid(0, 20e-9, 7e-12)
    v = np.where((t > 9.9e-9) & (t < 10.9e-9), 0.0, clock(t, 1e9))
    with pytest.raises(MeasureError, match="uneven"):
        oscillator.window_frequency(oscillator.full_swing_rises(t, v, VDD), 5e-9, 16e-9)


def test_a_runt_pulse_gives_no_edge():
    t = irregular_grid(0, 20e-9, 7e-12)
    v = clock(t, 1e9)
    runt = (t > 9.9e-9) & (t < 10.9e-9)
    v[runt] = np.minimum(v[runt], 0.6 * VDD)
    rises = oscillator.full_swing_rises(t, v, VDD)
    assert not np.any((rises > 9.9e-9) & (rises < 10.9e-9))
    with pytest.raises(MeasureError, match="uneven"):
        oscillator.window_frequency(rises, 5e-9, 16e-9)


def test_a_wiggle_about_mid_supply_gives_no_edge():
    t = np.linspace(0, 10e-9, 2001)
    v = VDD / 2 + 0.2 * np.sin(2 * np.pi * 1e9 * t)
    assert oscillator.full_swing_rises(t, v, VDD).size == 0


def test_too_few_edges_fail():
    t = irregular_grid(0, 20e-9, 7e-12)
    with pytest.raises(MeasureError, match="at least"):
        oscillator.window_frequency(oscillator.full_swing_rises(t, clock(t, 0.2e9), VDD), 5e-9, 12e-9)


@pytest.mark.parametrize("rises, start, end", [([1e-9, 2e-9, 3e-9], 3e-9, 1e-9), ([1e-9, 3e-9, 2e-9], 0, 4e-9),
                                               ([1e-9, np.nan, 3e-9], 0, 4e-9), ("edges", 0, 4e-9)])
def test_frequency_rejects_bad_input(rises, start, end):
    with pytest.raises(MeasureError):
        oscillator.window_frequency(rises, start, end)


# window monitor trip points

def flag_ramp(vctrl, trip, rising):
    # the flag swings across 2 mV about its trip point, so linear interpolation is exact
    sign = 1 if rising else -1
    return VDD * np.clip(sign * (vctrl - trip) / 2e-3 + 0.5, 0, 1)


def test_trip_points_in_both_directions():
    down = np.linspace(0.85, 0.40, 1126)
    up = np.linspace(0.85, 1.40, 1376)
    assert oscillator.trip_point(down, flag_ramp(down, 0.5437, False), VDD) == pytest.approx(0.5437, abs=1e-6)
    assert oscillator.trip_point(up, flag_ramp(up, 1.1712, True), VDD) == pytest.approx(1.1712, abs=1e-6)


@pytest.mark.parametrize("case", ["raised at start", "never raised", "falls again", "not monotonic", "nan", "short"])
def test_trip_point_rejects(case):
    up = np.linspace(0.85, 1.40, 1376)
    flag = flag_ramp(up, 1.1712, True)
    if case == "raised at start":
        flag = flag_ramp(up, 0.80, True)
    elif case == "never raised":
        flag = flag_ramp(up, 1.5, True)
    elif case == "falls again":
        flag[-10:] = 0.0
    elif case == "not monotonic":
        up = up.copy()
        up[500], up[501] = up[501], up[500]
    elif case == "nan":
        flag[300] = np.nan
    elif case == "short":
        up, flag = up[:1], flag[:1]
    with pytest.raises(MeasureError):
        oscillator.trip_point(up, flag, VDD)


def test_judged_window_moves_inwards_by_the_offset():
    assert oscillator.judged_window(0.54, 1.175) == pytest.approx((0.56, 1.155))
    assert oscillator.judged_window(0.5401, 1.1759) == pytest.approx((0.561, 1.155))
    with pytest.raises(MeasureError):
        oscillator.judged_window(0.80, 0.83)


# bands

def band_steps(centres, levels, slope=0.25):
    return [(band, v, centre * (1 + slope * (v - 0.85))) for band, centre in enumerate(centres) for v in levels]


def test_only_steps_inside_the_window_count():
    levels = [0.50, 0.56, 0.85, 1.155, 1.20]
    steps = band_steps([700e6, 800e6], levels)
    # outside steps that are wildly off, or that could not be read, change nothing
    steps += [(0, 0.45, 100e6), (1, 1.25, 5e9), (0, 0.40, None)]
    figures = oscillator.band_figures(steps, 0.56, 1.155)
    assert figures["f_low_hz"] == pytest.approx(700e6 * (1 + 0.25 * (0.56 - 0.85)))
    assert figures["f_high_hz"] == pytest.approx(800e6 * (1 + 0.25 * (1.155 - 0.85)))


def test_an_unreadable_step_inside_the_window_fails():
    steps = band_steps([700e6, 800e6], [0.56, 0.85, 1.155]) + [(1, 0.9, None)]
    with pytest.raises(MeasureError, match="no frequency"):
        oscillator.band_figures(steps, 0.56, 1.155)


def test_a_band_without_a_step_at_a_window_end_fails():
    steps = [step for step in band_steps([700e6, 800e6], [0.56, 0.85, 1.155]) if not (step[0] == 1 and step[1] == 1.155)]
    with pytest.raises(MeasureError, match="high end"):
        oscillator.band_figures(steps, 0.56, 1.155)


def overlapping(spans):
    # each band as a two-point line from its low to its high frequency
    steps = []
    for band, (low, high) in enumerate(spans):
        steps += [(band, 0.6, low), (band, 1.1, high)]
    return steps


@pytest.mark.parametrize("spans, pair, overlap", [
    ([(700e6, 800e6), (780e6, 880e6), (850e6, 950e6)], (0, 1), 20.0),
    ([(700e6, 800e6), (770e6, 870e6), (850e6, 950e6)], (1, 2), 20.0),
    ([(700e6, 800e6), (780e6, 900e6), (885e6, 960e6)], (1, 2), 100 * 15 / 120),
    ([(700e6, 800e6), (820e6, 900e6), (880e6, 960e6)], (0, 1), -100 * 20 / 100),
])
def test_the_worst_overlap_in_either_order(spans, pair, overlap):
    figures = oscillator.band_figures(overlapping(spans), 0.6, 1.1)
    assert figures["overlap_pct"] == pytest.approx(overlap)
    assert figures["worst_pair"] == pair


@pytest.mark.parametrize("steps", [[], [(0, 0.6, 700e6), (0, 1.1, 800e6)], [(0, 0.6), (1, 1.1, 800e6)],
                                   overlapping([(700e6, 800e6), (780e6, 880e6)]) + [(3, 0.6, 9e8), (3, 1.1, 1e9)],
                                   [(0, 0.6, 700e6), (0, 1.1, "fast"), (1, 0.6, 750e6), (1, 1.1, 850e6)],
                                   [(0, 0.6, -700e6), (0, 1.1, 800e6), (1, 0.6, 750e6), (1, 1.1, 850e6)]],
                         ids=["empty", "one band", "short step", "missing band", "garbled", "negative"])
def test_band_figures_reject(steps):
    with pytest.raises(MeasureError):
        oscillator.band_figures(steps, 0.6, 1.1)


def test_kvco_fit_over_the_points_near_the_centre():
    points = [(v, 900e6 + 300e6 * (v - 0.85)) for v in (0.70, 0.75, 0.85, 0.95, 1.00)]
    # ends of the window on a flatter part of the curve stay out of the fit
    points += [(0.56, 900e6 - 300e6 * 0.2 - 10e6), (1.155, 900e6 + 300e6 * 0.2 + 5e6)]
    assert oscillator.kvco_fit(points, 0.85) == pytest.approx(300e6, rel=1e-9)
    falling = [(v, 900e6 - 250e6 * (v - 0.85)) for v in (0.70, 0.85, 1.00)]
    assert oscillator.kvco_fit(falling, 0.85) == pytest.approx(-250e6, rel=1e-9)


def test_kvco_fit_needs_several_points():
    with pytest.raises(MeasureError):
        oscillator.kvco_fit([(0.85, 9e8), (0.95, 9.3e8), (1.05, 1e9)], 0.85)
    with pytest.raises(MeasureError):
        oscillator.kvco_fit([(0.75, 8.7e8), (0.85, 9e8), (0.95, float("nan"))], 0.85)


# divider count

def divided(ratio_at, count=60, period=1e-9, delay=0.3e-9, jitter=0.0):
    osc = np.arange(count * 14 + 20) * period
    fb = []
    k = 3
    while k < osc.size:
        fb.append(osc[k] + delay)
        k += ratio_at(osc[k])
    noise = np.random.default_rng(7).uniform(-jitter, jitter, len(fb))
    return osc, np.array(fb) + noise


def test_every_fb_period_holds_the_ratio():
    osc, fb = divided(lambda t: 14)
    assert oscillator.divider_counts(osc, fb, [(20e-9, 400e-9, True), (400e-9, 800e-9, True)], 14) > 50


@pytest.mark.parametrize("ratio", [13, 15, 28])
def test_a_miscount_fails(ratio):
    osc, fb = divided(lambda t: ratio if 500e-9 < t < 520e-9 else 14)
    with pytest.raises(MeasureError, match="not 14"):
        oscillator.divider_counts(osc, fb, [(20e-9, 400e-9, True), (400e-9, 800e-9, True)], 14)


@pytest.mark.parametrize("delay", [0.0, 1e-9, 0.5e-9])
def test_fb_edges_on_oscillator_edges_count_exactly(delay):
    osc, fb = divided(lambda t: 14, delay=delay, jitter=2e-12)
    spans = [(20e-9, 400e-9, True), (400e-9, 800e-9, True)]
    assert oscillator.divider_counts(osc, fb, spans, 14) > 50

    # the same edges counted plainly flip between 13 and 15
    if delay != 0.5e-9:
        counts = np.diff(np.searchsorted(osc, fb, side="right"))
        assert {13, 15} <= set(counts.tolist())


def test_fb_phase_wandering_round_the_period_counts_exactly():
    # the period steps so that a fixed delay passes every phase of the oscillator
    periods = np.repeat(np.linspace(1.4e-9, 0.6e-9, 9), 140)
    osc = np.concatenate([[0.0], np.cumsum(periods)])
    fb = osc[3:-14:14] + 0.7e-9 + np.random.default_rng(3).uniform(-2e-12, 2e-12, osc[3:-14:14].size)
    assert oscillator.divider_counts(osc, fb, [(20e-9, osc[-30], True)], 14) > 80


@pytest.mark.parametrize("ratio", [13, 15])
def test_a_miscount_on_oscillator_edges_fails(ratio):
    osc, fb = divided(lambda t: ratio if 500e-9 < t < 520e-9 else 14, delay=0.0, jitter=2e-12)
    with pytest.raises(MeasureError, match="not 14"):
        oscillator.divider_counts(osc, fb, [(20e-9, 400e-9, True), (400e-9, 800e-9, True)], 14)


def test_a_miscount_outside_the_window_is_left_out():
    osc, fb = divided(lambda t: 13 if 500e-9 < t < 520e-9 else 14)
    spans = [(20e-9, 400e-9, True), (400e-9, 600e-9, False), (600e-9, 800e-9, True)]
    assert oscillator.divider_counts(osc, fb, spans, 14) > 20


def test_a_divider_that_stops_fails():
    osc, fb = divided(lambda t: 14)
    with pytest.raises(MeasureError, match="cover"):
        oscillator.divider_counts(osc, fb[fb < 600e-9], [(20e-9, 800e-9, True)], 14)
    with pytest.raises(MeasureError):
        oscillator.divider_counts(osc, fb[:1], [(20e-9, 800e-9, True)], 14)


# schedule

def test_the_schedule_turns_round_at_each_band():
    points = osc_schedule.levels(0.56, 1.155, 0.85)
    assert [label for label, _ in points] == ["low", "vmid_m150", "vmid", "vmid_p150", "high"]
    cases = osc_schedule.cases(0.56, 1.155, 0.85)
    assert len(cases) == 40
    assert cases[0] == (0, "high", 1.155) and cases[4] == (0, "low", 0.56) and cases[5] == (1, "low", 0.56)
    assert cases[-1] == (7, "high", 1.155)
    assert max(abs(a[2] - b[2]) for a, b in zip(cases, cases[1:])) < 0.16
    narrow = osc_schedule.levels(0.66, 1.0, 0.85)
    assert [vctrl for _, vctrl in narrow] == [0.66, 0.70, 0.85, 1.0]
    with pytest.raises(ValueError):
        osc_schedule.levels(0.56, 0.8, 0.85)


# whole post-processing on a synthetic run

TRIP_LOW, TRIP_HIGH = 0.54, 1.175


def planned_frequency(band, vctrl):
    # centres 1240 MHz / (1 + 0.115 (7 - band)), +-9 % over 0.5 to 1.2 V
    return 1240e6 / (1 + 0.115 * (7 - band)) * (1 + 0.18 * (vctrl - 0.85) / 0.7)


def write(path, table):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="", fmt="%.9e")


def trip_run(folder, vdd=VDD):
    (down_start, down_end), (up_start, up_end) = osc_schedule.trip_ramps()
    t = np.arange(0, up_end + 40e-9, 20e-9)
    vctrl = np.full_like(t, osc_schedule.TRIP_START)
    falling = (t >= down_start) & (t <= down_end)
    vctrl[falling] = osc_schedule.TRIP_START - (t[falling] - down_start) * osc_schedule.TRIP_RATE
    rising = (t >= up_start) & (t <= up_end)
    vctrl[rising] = osc_schedule.TRIP_START + (t[rising] - up_start) * osc_schedule.TRIP_RATE
    vctrl[t > up_end] = osc_schedule.TRIP_HIGH
    write(folder / "trip.txt", {"time": t, "v(vctrl)": vctrl, "v(low)": flag_ramp(vctrl, TRIP_LOW, False),
                                "v(high)": flag_ramp(vctrl, TRIP_HIGH, True), "v(vmid)": np.full_like(t, 0.85),
                                "v(vlo)": np.full_like(t, 0.555), "v(vhi)": np.full_like(t, 1.155),
                                "v(in_mon)": np.full_like(t, 0.72), "v(vdd)": np.full_like(t, vdd)})


def steady(band, vctrl, t):
    return np.full_like(t, planned_frequency(band, vctrl))


def stepped_run(folder, frequency=steady, ratio=14, swap=None, vdd=VDD, step=10e-12):
    """A clean sine clock that follows the osc bench's schedule, as the bench would record it."""
    cases = osc_schedule.cases(0.56, 1.155, 0.85)
    if swap:
        cases[swap[0]], cases[swap[1]] = cases[swap[1]], cases[swap[0]]
    t = np.arange(0, osc_schedule.stop(len(cases)) + step, step)
    rate = np.zeros_like(t)
    columns = {name: np.zeros_like(t) for name in ("v(vctrl)", "v(b0)", "v(b1)", "v(b2)", "i(vosc)")}
    for k, (band, _, vctrl) in enumerate(cases):
        here = t >= (osc_schedule.segment(k)[0] if k else 0.0)
        rate[here] = frequency(band, vctrl, t[here])
        columns["v(vctrl)"][here] = vctrl
        for bit in range(3):
            columns[f"v(b{bit})"][here] = vdd * (band >> bit & 1)
        columns["i(vosc)"][here] = 1e-3 * planned_frequency(band, vctrl) / 1e9
    phase = np.cumsum(rate) * step
    table = {"time": t, "v(clk_p)": vdd / 2 * (1 - np.cos(2 * np.pi * phase)),
             "v(fb_clk)": vdd / 2 * (1 - np.cos(2 * np.pi * phase / ratio)), **columns}
    write(folder / "osc.txt", table)


def osc_figures(folder, vdd=VDD):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "osc_figures.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)})
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def overlap_of_planned_bands(v_low, v_high):
    worst = None
    for band in range(7):
        low_a, high_a = planned_frequency(band, v_low), planned_frequency(band, v_high)
        low_b, high_b = planned_frequency(band + 1, v_low), planned_frequency(band + 1, v_high)
        overlap = (min(high_a, high_b) - max(low_a, low_b)) / max(high_a - low_a, high_b - low_b) * 100
        worst = overlap if worst is None else min(worst, overlap)
    return worst


def test_figures_of_a_planned_band_set(tmp_path):
    trip_run(tmp_path)
    stepped_run(tmp_path)
    code, figures = osc_figures(tmp_path)
    assert code == 0
    assert figures["trip_low_v"] == pytest.approx(TRIP_LOW, abs=1e-5)
    assert figures["trip_high_v"] == pytest.approx(TRIP_HIGH, abs=1e-5)
    assert figures["window_low_v"] == pytest.approx(0.56)
    assert figures["window_high_v"] == pytest.approx(1.155)
    assert figures["vmid_v"] == pytest.approx(0.85)
    assert figures["f_b0_low_mhz"] == pytest.approx(planned_frequency(0, 0.56) / 1e6, rel=1e-4)
    assert figures["f_b3_vmid_m150_mhz"] == pytest.approx(planned_frequency(3, 0.70) / 1e6, rel=1e-4)
    assert figures["f_b7_high_mhz"] == pytest.approx(planned_frequency(7, 1.155) / 1e6, rel=1e-4)
    assert figures["f_low_mhz"] == pytest.approx(planned_frequency(0, 0.56) / 1e6, rel=1e-4)
    assert figures["f_high_mhz"] == pytest.approx(planned_frequency(7, 1.155) / 1e6, rel=1e-4)
    assert figures["overlap_pct"] == pytest.approx(overlap_of_planned_bands(0.56, 1.155), abs=0.05)
    assert figures["overlap_worst_band"] == 6
    assert figures["kvco_b7_mhz_per_v"] == pytest.approx(1240 * 0.18 / 0.7, rel=1e-3)
    assert figures["kvco_b0_mhz_per_v"] == pytest.approx(1240 / 1.805 * 0.18 / 0.7, rel=1e-3)
    assert figures["band_near_1g"] == 5
    assert figures["f_near_1g_mhz"] == pytest.approx(planned_frequency(5, 0.85) / 1e6, rel=1e-4)
    assert figures["power_osc_mw"] == pytest.approx(1.8 * planned_frequency(5, 0.85) / 1e9, rel=1e-3)
    assert figures["fb_periods_checked"] > 30


@pytest.mark.parametrize("missing", ["trip.txt", "osc.txt"])
def test_a_missing_file_fails(tmp_path, missing):
    trip_run(tmp_path)
    stepped_run(tmp_path)
    (tmp_path / missing).unlink()
    assert osc_figures(tmp_path) == (1, {})


@pytest.mark.parametrize("garbled", ["trip.txt", "osc.txt"])
def test_a_garbled_file_fails(tmp_path, garbled):
    trip_run(tmp_path)
    stepped_run(tmp_path)
    path = tmp_path / garbled
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert osc_figures(tmp_path)[0] != 0


def test_a_run_cut_short_fails(tmp_path):
    trip_run(tmp_path)
    stepped_run(tmp_path)
    path = tmp_path / "osc.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) - 3000]) + "\n")
    assert osc_figures(tmp_path)[0] != 0


def test_a_run_off_its_schedule_fails(tmp_path):
    trip_run(tmp_path)
    stepped_run(tmp_path, swap=(3, 9))
    assert osc_figures(tmp_path)[0] != 0


def test_a_ring_that_stops_inside_the_window_fails(tmp_path):
    stop = osc_schedule.segment(22)[0] + 8e-9

    def stopping(band, vctrl, t):
        return np.where(t < stop, planned_frequency(band, vctrl), 0.0)

    trip_run(tmp_path)
    stepped_run(tmp_path, frequency=stopping)
    assert osc_figures(tmp_path)[0] != 0


def test_a_divider_miscount_fails(tmp_path):
    trip_run(tmp_path)
    stepped_run(tmp_path, ratio=16)
    assert osc_figures(tmp_path)[0] != 0


def test_a_run_at_another_supply_fails(tmp_path):
    trip_run(tmp_path)
    stepped_run(tmp_path)
    assert osc_figures(tmp_path, vdd=1.71)[0] != 0


# bench helpers

import osc_decks  # noqa: E402
from spice import SimulationError  # noqa: E402


def test_the_bias_line_follows_the_cell_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt v2i vctrl ioff enable vp vn vdd vss\n.ends\n"
                       ".subckt bias enable settle ref_clk ioff ip_a in_a ip_b in_b\n+ in_buf in_mon vmid vlo vhi vdd vss\n"
                       "r1 vdd vss 1k\n.ends bias\n")
    ports = osc_decks.subckt_ports(netlist, "bias")
    assert ports[:4] == ["enable", "settle", "ref_clk", "ioff"] and ports[-1] == "vss"
    assert osc_decks.bias_line(ports) == ("xbias bias_enable settle ref_clk ioff_bias ip_a in_a ip_b in_b in_buf in_mon "
                                    "vmid vlo vhi vdd 0 bias")
    with pytest.raises(SimulationError):
        osc_decks.bias_line(ports + ["trim"])
    with pytest.raises(SimulationError):
        osc_decks.subckt_ports(netlist, "ring")


def test_the_settled_state_is_carried_over(tmp_path):
    path = tmp_path / "settled.ic"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.8\n.ic v(vctrl) = 0.85\n.ic v(vmid) = 0.854915\n"
                    ".ic v(vlo) = 0.554383\n.ic v(vhi) = 1.15545\n.ic v(in_mon) = 0.722991\n"
                    ".ic v(xbias.scnode) = 0.5\n.ic v(xv2i.source) = 0.3\n.ic v(xdcc.vtrim) = 0.9\n")
    state, values = osc_decks.carried_state(path)
    assert state.splitlines() == [".ic v(vmid) = 0.854915", ".ic v(vlo) = 0.554383", ".ic v(vhi) = 1.15545",
                                  ".ic v(xbias.scnode) = 0.5", ".ic v(xdcc.vtrim) = 0.9"]
    assert values["in_mon"] == pytest.approx(0.722991)
    assert values["vlo"] == pytest.approx(0.554383)
    held = {"vmid": 0.8549, "vlo": 0.5544, "vhi": 1.1555, "in_mon": 0.7230}
    osc_decks.check_inputs(held, values)
    with pytest.raises(SimulationError, match="vhi"):
        osc_decks.check_inputs({**held, "vhi": 1.1505}, values)
    path.write_text(".ic v(vdd) = 1.8\n")
    with pytest.raises(SimulationError):
        osc_decks.carried_state(path)
    with pytest.raises(OSError):
        osc_decks.carried_state(tmp_path / "missing.ic")


def test_settling_drift_has_its_sign():
    assert oscillator.settling_drift([99e-6, 99.5e-6, 100e-6]) == pytest.approx(0.01)
    assert oscillator.settling_drift([100e-6, 99.5e-6, 99e-6]) == pytest.approx(-1 / 99)
    with pytest.raises(MeasureError):
        oscillator.settling_drift([0.0, 1e-6])
    with pytest.raises(MeasureError):
        oscillator.settling_drift([1e-6])
