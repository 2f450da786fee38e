import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import (  # noqa: E402
    MeasureError,
    average_power,
    band_grid,
    correction_status,
    count_status,
    cycle_edges,
    filter_charge,
    driven_tau,
    first_order_tau,
    crossings,
    cycle_charge,
    duty,
    duty_error_pct,
    edge_spacing,
    frequency,
    level_at,
    trimmed_preset,
    cycle_means,
    lock_point,
    lock_status,
    mean_after,
    offset_shift,
    model_error_pct,
    pair_by_time,
    periods_per_reference,
    phase_error,
    pick_band,
    pump_currents,
    reached_stop,
    read_table,
    reset_delay,
    switching_level,
    ring_delays,
    wrapped_delay_fit,
    settling_time,
    source_delay,
    start_frequency,
    supply_power,
    tone_amplitude,
    worse_lock,
    worst,
    worst_cell_error,
    bin_means,
    replay_drift,
    every_count,
    settling_span,
    write_table,
)

CASES = Path(__file__).parent / "cases"
REF_PERIOD = 16e-9


def irregular_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def square(t, period, high_fraction, edge=20e-12, low=0.0, high=1.8):
    # trapezoid with linear edges centred on the ideal switching times
    phase = np.mod(t, period)
    width = high_fraction * period
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((phase - width + edge / 2) / edge, 0, 1)
    wrap = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return low + (high - low) * (rise - fall + wrap)


# tables

def test_ngspice_table():
    table = read_table(CASES / "ngspice_clock.txt")
    assert list(table) == ["time", "v(clk)", "v(out)", "i(vdd)"]
    t, clock = table["time"], table["v(clk)"]
    assert frequency(t, clock, 0.9) == pytest.approx(125e6, rel=1e-6)
    assert duty(t, clock, 0.9) == pytest.approx(0.30, abs=1e-6)
    power = average_power(t, -table["i(vdd)"], 1.8, 2e-9, 30e-9)
    assert power == pytest.approx(3.24e-3, rel=1e-9)


def test_table_columns_and_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    data = {"time": np.array([0.0, 1e-9, 2.5e-9]), "v(fb_p)": np.array([0.1, 1.7, -3e-5])}
    write_table(path, data)
    table = read_table(path, columns=["v(fb_p)"])
    assert list(table) == ["v(fb_p)"]
    np.testing.assert_array_equal(table["v(fb_p)"], data["v(fb_p)"])
    with pytest.raises(MeasureError, match="no column"):
        read_table(path, columns=["time", "v(ref_p)"])


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n  \n",
        "time v(out)\n",
        "time v(out)\n0 0.1\n",
        "time v(out)\n0 0.1\n1e-9 garbage\n",
        "time v(out)\n0 0.1\n1e-9 0.2 0.3\n",
        "time v(out)\n0 0.1\n1e-9\n",
        "time v(out)\n0 0.1\n1e-9 nan\n",
        "0 0.1\n1e-9 0.2\n2e-9 0.3\n",
    ],
    ids=["empty", "blank", "header only", "one row", "non-numeric", "long row",
         "short row", "nan", "no names"],
)
def test_bad_table(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


# edges

def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 1.0, "rise"), [0.5])
    np.testing.assert_allclose(crossings(t, v, 1.0, "fall"), [1.5])
    np.testing.assert_allclose(crossings(t, v, 0.5, "rise"), [0.25, 2.5])


@pytest.mark.parametrize(
    "t, v, edge",
    [
        ([0, 1, 2], [0, 1, 0], "both"),
        ([0, 1, 1], [0, 1, 0], "rise"),
        ([0, 2, 1], [0, 1, 0], "rise"),
        ([0, 1, 2], [0, 1], "rise"),
        ([0], [0], "rise"),
        ([], [], "rise"),
        ([0, 1, 2], [0, np.nan, 0], "rise"),
    ],
)
def test_crossings_reject(t, v, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, edge)


def test_frequency_square_irregular():
    t = irregular_grid(100e-9, 5e-12)
    v = square(t + 0.3e-9, 1e-9, 0.5)
    assert frequency(t, v, 0.9) == pytest.approx(1e9, rel=1e-4)
    assert frequency(t, v, 0.9, skip=10) == pytest.approx(1e9, rel=1e-4)


def test_frequency_sine_irregular():
    t = irregular_grid(100e-9, 10e-12, seed=2)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * t + 0.4)
    assert frequency(t, v, 0.9) == pytest.approx(1e9, rel=1e-4)


def test_frequency_too_few_edges():
    t = np.linspace(0, 2.5e-9, 500)
    v = square(t + 0.3e-9, 1e-9, 0.5)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.9)
    t = np.linspace(0, 20e-9, 2000)
    with pytest.raises(MeasureError):
        frequency(t, square(t + 0.3e-9, 1e-9, 0.5), 0.9, skip=18)
    with pytest.raises(MeasureError):
        frequency(t, square(t, 1e-9, 0.5), 0.9, skip=-1)


def test_duty():
    t = irregular_grid(200e-9, 10e-12, seed=3)
    v = square(t + 1e-9, 8e-9, 0.3, edge=100e-12)
    assert duty(t, v, 0.9) == pytest.approx(0.30, abs=1e-3)
    assert duty(t, 1.8 - v, 0.9) == pytest.approx(0.70, abs=1e-3)


def test_duty_needs_whole_period():
    t = np.linspace(0, 12e-9, 1000)
    with pytest.raises(MeasureError):
        duty(t, square(t + 1e-9, 8e-9, 0.3), 0.9)


def test_edge_spacing():
    ref_p = np.arange(10) * REF_PERIOD
    ref_n = ref_p + 0.51 * REF_PERIOD
    np.testing.assert_allclose(edge_spacing(ref_p, ref_n), np.full(9, 0.51))
    assert duty_error_pct(ref_p, ref_n) == pytest.approx(1.0, abs=1e-9)
    np.testing.assert_allclose(edge_spacing(ref_n, ref_p), np.full(9, 0.49))
    with pytest.raises(MeasureError):
        edge_spacing(ref_p, ref_p[:1] - 1e-9)


# loop

def test_phase_error_sign():
    ref = np.arange(20) * REF_PERIOD
    times, errors = phase_error(ref, ref + 200e-12)
    np.testing.assert_array_equal(times, ref)
    np.testing.assert_allclose(errors, 200e-12, rtol=1e-9)
    _, errors = phase_error(ref, ref - 200e-12)
    np.testing.assert_allclose(errors, -200e-12, rtol=1e-9)


def test_phase_error_skips_unmatched_edges():
    ref = np.arange(6) * REF_PERIOD
    fb = np.array([ref[1] + 1e-9, ref[4] - 3e-9])
    times, errors = phase_error(ref, fb)
    np.testing.assert_allclose(times, [ref[1], ref[4]])
    np.testing.assert_allclose(errors, [1e-9, -3e-9], rtol=1e-9)
    with pytest.raises(MeasureError):
        phase_error(ref, [])


def oscillator_rises(ref, ratio, extra_in=None):
    rises = []
    for index, start in enumerate(ref[:-1]):
        count = ratio + 1 if index == extra_in else ratio
        rises.extend(start + 0.1e-9 + np.arange(count) * REF_PERIOD / (count + 0.5))
    return np.array(rises)


def test_periods_per_reference():
    ref = np.arange(8) * REF_PERIOD
    counts = periods_per_reference(ref, oscillator_rises(ref, 14, extra_in=3))
    np.testing.assert_array_equal(counts, [14, 14, 14, 15, 14, 14, 14])


def test_lock_status():
    ref = np.arange(12) * REF_PERIOD
    fb = ref + 50e-12
    assert lock_status(ref, fb, oscillator_rises(ref, 14), 14, 0.0, 100e-12) == 1
    assert lock_status(ref, fb, oscillator_rises(ref, 14, extra_in=7), 14, 0.0, 100e-12) == 0
    assert lock_status(ref, fb, oscillator_rises(ref, 14), 16, 0.0, 100e-12) == 0
    assert lock_status(ref, fb, oscillator_rises(ref, 14), 14, 0.0, 40e-12) == 0

    late = fb.copy()
    late[9] += 1e-9
    assert lock_status(ref, late, oscillator_rises(ref, 14), 14, 0.0, 100e-12) == 0
    assert lock_status(ref, np.delete(fb, 9), oscillator_rises(ref, 14), 14, 0.0, 100e-12) == 0


def test_lock_status_ignores_edges_before_start():
    ref = np.arange(12) * REF_PERIOD
    fb = ref + 50e-12
    fb[1] += 2e-9
    osc = oscillator_rises(ref, 14, extra_in=2)
    assert lock_status(ref, fb, osc, 14, 0.0, 100e-12) == 0
    assert lock_status(ref, fb, osc, 14, ref[3], 100e-12) == 1


def test_lock_status_short_span():
    ref = np.arange(12) * REF_PERIOD
    with pytest.raises(MeasureError):
        lock_status(ref, ref, oscillator_rises(ref, 12), 12, ref[8], 100e-12)


def test_settling_time_exponential():
    tau = 100e-9
    times = np.arange(0, 1e-6, 1e-9)
    errors = 1e-9 * np.exp(-times / tau)
    expected = tau * np.log(100)
    assert settling_time(times, errors, 1e-11) == pytest.approx(expected, abs=0.05e-9)
    assert settling_time(times, -errors, 1e-11) == pytest.approx(expected, abs=0.05e-9)
    assert settling_time(times, errors, 2e-9) == times[0]


def test_settling_time_ringing():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    errors = np.array([4.0, -3.0, 2.0, -0.5, 0.2])
    assert settling_time(times, errors, 1.0) == pytest.approx(2.4)


def test_never_settles():
    times = np.arange(10.0)
    with pytest.raises(MeasureError, match="never settles"):
        settling_time(times, np.r_[np.zeros(9), 1.0], 0.5)


def test_lock_status_leading():
    ref = np.arange(12) * REF_PERIOD
    osc = oscillator_rises(ref, 16)
    assert lock_status(ref, ref - 45e-12, osc, 16, 0.0, 50e-12) == 1
    assert lock_status(ref, ref - 55e-12, osc, 16, 0.0, 50e-12) == 0
    assert lock_status(ref, ref + 55e-12, osc, 16, 0.0, 50e-12) == 0


def test_phase_error_leading_and_lagging_cells():
    ref_p = np.arange(20) * REF_PERIOD
    ref_n = ref_p + REF_PERIOD / 2
    _, lead = phase_error(ref_p, ref_p - 25e-12)
    _, lag = phase_error(ref_n, ref_n + 38e-12)
    assert np.mean(lead) == pytest.approx(-25e-12, rel=1e-6)
    assert np.mean(lag) == pytest.approx(38e-12, rel=1e-6)


@pytest.mark.parametrize("states, expected", [((1, 1), 1), ((1, 0), 0), ((0, 1), 0), ((0, 0), 0)])
def test_worse_lock(states, expected):
    assert worse_lock(*states) == expected


@pytest.mark.parametrize("states", [(), (1, 2), (1, 0.5), (1, float("nan")), (1, None), (True, 1)])
def test_worse_lock_rejects(states):
    with pytest.raises(MeasureError):
        worse_lock(*states)


def test_mean_after():
    times = np.arange(10.0)
    assert mean_after(times, -25e-12 + 0 * times, 5.0) == pytest.approx(-25e-12)
    assert mean_after(times, times, 7.0) == pytest.approx(8.0)
    with pytest.raises(MeasureError):
        mean_after(times, times, 9.5)
    with pytest.raises(MeasureError):
        mean_after(times, times[:-1], 5.0)


def test_pair_by_time():
    reference = np.array([0.0, 16e-9, 32e-9, 48e-9])
    np.testing.assert_array_equal(pair_by_time([15.9e-9, 32.2e-9], reference, 0.5e-9), [1, 2])
    with pytest.raises(MeasureError, match="no reference edge"):
        pair_by_time([24e-9], reference, 0.5e-9)


def step_response(times, first, tau):
    return first * np.exp(-(times - times[0]) / tau) * np.cos(2 * np.pi * (times - times[0]) / 1e-6)


@pytest.mark.parametrize("first", [1e-9, -1e-9])
def test_model_error_pct(first):
    times = 5e-9 + np.arange(150) * REF_PERIOD
    errors = step_response(times, first, 0.4e-6)
    model = errors + 0.1 * first * (np.arange(150) == 30)
    # the model starts one edge earlier and its times carry rounding, so index pairing would be wrong
    model_times = np.concatenate(([times[0] - REF_PERIOD], times + 1e-15))
    model_errors = np.concatenate(([first * 3], model))
    assert model_error_pct(times, errors, model_times, model_errors, 2e-6, 1e-9) == pytest.approx(10.0, rel=1e-6)
    # past the span the difference is not counted
    late = errors + 0.5 * first * (np.arange(150) == 140)
    assert model_error_pct(times, errors, times, late, 2e-6, 1e-9) == pytest.approx(0.0, abs=1e-9)


def test_model_error_pct_rejects():
    times = np.arange(150) * REF_PERIOD
    errors = step_response(times, 1e-9, 0.4e-6)
    with pytest.raises(MeasureError, match="no reference edge"):
        model_error_pct(times, errors, np.delete(times, 40), np.delete(errors, 40), 2e-6, 1e-9)
    with pytest.raises(MeasureError, match="span"):
        model_error_pct(times[:100], errors[:100], times, errors, 2e-6, 1e-9)
    with pytest.raises(MeasureError, match="zero"):
        model_error_pct(times, errors * 0, times, errors, 2e-6, 1e-9)
    with pytest.raises(MeasureError):
        model_error_pct(times, errors[:-1], times, errors, 2e-6, 1e-9)
    with pytest.raises(MeasureError):
        model_error_pct(times, np.r_[errors[:-1], np.nan], times, errors, 2e-6, 1e-9)


def test_pump_currents():
    up, dn = pump_currents(0.2e-6, 32.2e-6, -30.8e-6)
    assert up == pytest.approx(32e-6)
    assert dn == pytest.approx(31e-6)
    with pytest.raises(MeasureError, match="UP"):
        pump_currents(0.2e-6, -32e-6, -31e-6)
    with pytest.raises(MeasureError, match="DN"):
        pump_currents(0.2e-6, 32e-6, 31e-6)
    with pytest.raises(MeasureError):
        pump_currents(0.2e-6, "garbage", -31e-6)


def test_supply_power():
    t = irregular_grid(100e-9, 20e-12, seed=7)
    source = -1.5e-3 - 0.2e-3 * np.sin(2 * np.pi * 1e9 * t)
    assert supply_power(t, source, 1.8, 10e-9, 90e-9) == pytest.approx(2.7e-3, rel=1e-3)
    with pytest.raises(MeasureError, match="absorbs"):
        supply_power(t, -source, 1.8, 10e-9, 90e-9)
    with pytest.raises(MeasureError):
        supply_power(t, source[:-1], 1.8, 10e-9, 90e-9)


def test_source_delay():
    pulses = 1e-9 + np.arange(10) * REF_PERIOD
    ref_p = np.sort(np.concatenate((pulses + 3.2e-9, pulses + 3.2e-9 + REF_PERIOD / 2)))
    assert source_delay(pulses, ref_p, REF_PERIOD) == pytest.approx(3.2e-9, rel=1e-9)
    assert source_delay(pulses[:-1], ref_p - 5e-9, REF_PERIOD) == pytest.approx(3.2e-9 - 5e-9 + REF_PERIOD / 2)
    with pytest.raises(MeasureError, match="no rise after"):
        source_delay(pulses, ref_p[:-2], REF_PERIOD)
    with pytest.raises(MeasureError, match="within a period"):
        source_delay(pulses, np.delete(ref_p, [8, 9]), REF_PERIOD)
    with pytest.raises(MeasureError):
        source_delay(pulses[:3], ref_p, REF_PERIOD)


def test_reached_stop():
    t = np.linspace(0, 2.5e-6, 1001)
    assert reached_stop(t, 2.5e-6) == pytest.approx(2.5e-6)
    with pytest.raises(MeasureError, match="before its stop"):
        reached_stop(t[:-1], 2.5e-6)
    with pytest.raises(MeasureError):
        reached_stop(t[:1], 2.5e-6)
    with pytest.raises(MeasureError):
        reached_stop(t, float("nan"))


def detector_outputs(t, first, second, width):
    # first output rises at each edge, the second 'second' later, and both fall 'width' after the second
    phase = np.mod(t, REF_PERIOD)
    start = 2e-9
    first_high = (phase > start + first) & (phase < start + second + width)
    second_high = (phase > start + second) & (phase < start + second + width)
    return 1.8 * first_high, 1.8 * second_high


@pytest.mark.parametrize("order", ["up first", "dn first"])
def test_reset_delay(order):
    t = np.arange(0, 5 * REF_PERIOD, 2e-12)
    early, late = detector_outputs(t, 0.0, 60e-12, 374e-12)
    up, dn = (early, late) if order == "up first" else (late, early)
    assert reset_delay(t, up, dn, 0.9) == pytest.approx(374e-12, abs=4e-12)


def test_reset_delay_rejects():
    t = np.arange(0, 5 * REF_PERIOD, 2e-12)
    up, dn = detector_outputs(t, 0.0, 0.0, 374e-12)
    with pytest.raises(MeasureError, match="no DN pulse"):
        reset_delay(t, up, np.roll(dn, 2000), 0.9)
    with pytest.raises(MeasureError, match="no whole pulse"):
        reset_delay(t, up, 0 * dn, 0.9)
    with pytest.raises(MeasureError, match="at least"):
        reset_delay(t[t < 2 * REF_PERIOD], up[t < 2 * REF_PERIOD], dn[t < 2 * REF_PERIOD], 0.9)
    with pytest.raises(MeasureError):
        reset_delay(t, up[:-1], dn, 0.9)


def edge_and_output(shape, width, level, delay, vdd=1.8, start=1e-9):
    """An input rising edge of the given shape and width, and the time a gate at level answers it."""
    t = start - 0.5e-9 + np.arange(0, 3e-9, 2e-12)
    x = np.clip((t - start) / width, 0, None)
    v = vdd * (np.clip(x, 0, 1) if shape == "ramp" else 1 - np.exp(-x))
    crossing = np.interp(level, v[t >= start], t[t >= start])
    return t, v, crossing + delay


@pytest.mark.parametrize("shape", ["ramp", "exponential"])
def test_switching_level_of_a_gate(shape):
    fast = edge_and_output(shape, 100e-12, 0.72, 85e-12)
    slow = edge_and_output(shape, 300e-12, 0.72, 85e-12)
    assert switching_level(fast, slow, 1.8) == pytest.approx(0.72, abs=2e-3)
    # either edge may come first
    assert switching_level(slow, fast, 1.8) == pytest.approx(0.72, abs=2e-3)
    low = edge_and_output(shape, 300e-12, 0.5, 85e-12)
    assert switching_level(fast, low, 1.8) < 0.72 - 0.1


def test_switching_level_rejects():
    fast = edge_and_output("ramp", 100e-12, 0.72, 85e-12)
    slow = edge_and_output("ramp", 300e-12, 0.72, 85e-12)
    with pytest.raises(MeasureError, match="agree at no level"):
        switching_level(fast, fast, 1.8)
    # outputs before their inputs have crossed
    t, v, output = slow
    early = edge_and_output("ramp", 300e-12, 0.72, -200e-12)
    with pytest.raises(MeasureError, match="before its input"):
        switching_level(edge_and_output("ramp", 100e-12, 0.72, -200e-12), early, 1.8)
    # an input that never reaches the top of the range
    with pytest.raises(MeasureError, match="does not cross"):
        switching_level(fast, (t, 0.5 * v, output), 1.8)
    with pytest.raises(MeasureError):
        switching_level(fast, (t, v[:-1], output), 1.8)
    with pytest.raises(MeasureError):
        switching_level(fast, (t, v, float("nan")), 1.8)


def test_cycle_charge():
    t = irregular_grid(100e-9, 5e-12, seed=9)
    phase = np.mod(t - 2e-9, REF_PERIOD)
    up = 32e-6 * ((phase > 0) & (phase < 400e-12))
    dn = 31e-6 * ((phase > 50e-12) & (phase < 290e-12))
    starts = 1e-9 + np.arange(4) * REF_PERIOD
    expected = 32e-6 * 400e-12 - 31e-6 * 240e-12
    assert cycle_charge(t, up - dn, starts, REF_PERIOD) == pytest.approx(expected, rel=0.01)
    assert cycle_charge(t, dn - up, starts, REF_PERIOD) == pytest.approx(-expected, rel=0.01)
    with pytest.raises(MeasureError, match="not inside"):
        cycle_charge(t, up - dn, starts + 3 * REF_PERIOD, REF_PERIOD)
    with pytest.raises(MeasureError):
        cycle_charge(t, (up - dn)[:-1], starts, REF_PERIOD)


def test_start_frequency():
    rises = 1e-9 + np.arange(40) / 980e6
    assert start_frequency(rises, 2e-9, 30e-9) == pytest.approx(980e6, rel=1e-9)
    with pytest.raises(MeasureError):
        start_frequency(rises, 2e-9, 3e-9)


# band choice

@pytest.mark.parametrize("frequencies, expected", [
    ({4: 940e6, 5: 1030e6}, 5),
    ({4: 970e6, 5: 1060e6}, 4),
    ({5: 1030e6, 4: 940e6}, 5),
    ({5: 1060e6, 4: 970e6}, 4),
    ({4: 950e6, 5: 1050e6}, 4),
    ({5: 1050e6, 4: 950e6}, 4),
])
def test_pick_band(frequencies, expected):
    assert pick_band(frequencies, 1e9) == expected


@pytest.mark.parametrize("frequencies", [{}, {4: float("nan")}, {4: -1e9}, {"4": 1e9}, {4.0: 1e9}, {4: "garbage"}])
def test_pick_band_rejects(frequencies):
    with pytest.raises(MeasureError):
        pick_band(frequencies, 1e9)


def test_lock_point_of_a_line():
    vctrl = np.array([0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15])
    freq = 800e6 + 400e6 * (vctrl - 0.55)
    v_lock, kvco = lock_point(vctrl[::-1], freq[::-1], 1e9, 0.12)
    assert v_lock == pytest.approx(1.05, abs=1e-9)
    assert kvco == pytest.approx(400e6, rel=1e-9)


def test_lock_point_reads_the_local_gain():
    # a gain falling from 400 to 100 MHz/V over the window, read at the lock point and not at 0.85 V
    vctrl = np.linspace(0.5, 1.2, 29)
    freq = 700e6 + 400e6 * (vctrl - 0.5) - 214.3e6 * (vctrl - 0.5) ** 2
    v_lock, kvco = lock_point(vctrl, freq, 850e6, 0.05)
    assert v_lock == pytest.approx(1.0197, abs=2e-3)
    assert kvco == pytest.approx(400e6 - 2 * 214.3e6 * 0.5197, rel=0.04)
    assert abs(kvco - (400e6 - 2 * 214.3e6 * 0.35)) > 0.1 * kvco


@pytest.mark.parametrize("vctrl, freq, target", [
    ([0.6, 0.8, 1.0], [800e6, 900e6, 990e6], 1e9),
    ([0.6, 0.8, 1.0], [800e6, 900e6, 880e6], 850e6),
    ([0.6, 0.6, 1.0], [800e6, 900e6, 990e6], 850e6),
    ([0.6, 0.8], [800e6, 900e6, 990e6], 850e6),
    ([0.6, 0.8, 1.0], [800e6, float("nan"), 990e6], 850e6),
    ([0.6, 1.0], [800e6, 990e6], 850e6),
])
def test_lock_point_rejects(vctrl, freq, target):
    with pytest.raises(MeasureError):
        lock_point(vctrl, freq, target, 0.25)


# power and spectra

def test_average_power():
    t = irregular_grid(64e-9, 20e-12, seed=4)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 125e6 * t)
    assert average_power(t, current, 1.8, 8e-9, 56e-9) == pytest.approx(1.8e-3, rel=1e-4)

    ramp = 1e3 * t
    assert average_power(t, ramp, 1.8, 10.05e-9, 30.05e-9) == pytest.approx(1.8 * 20.05e-6, rel=1e-9)
    assert average_power(t, ramp, np.full(t.size, 1.71), 10e-9, 30e-9) == pytest.approx(1.71 * 20e-6, rel=1e-9)


@pytest.mark.parametrize("window", [(-1e-9, 10e-9), (10e-9, 70e-9), (20e-9, 10e-9), (5e-9, 5e-9)])
def test_average_power_window_outside(window):
    t = np.linspace(0, 64e-9, 200)
    with pytest.raises(MeasureError):
        average_power(t, np.ones(t.size), 1.8, *window)


def test_tone_amplitude():
    t = irregular_grid(1e-6, 100e-12, seed=5)
    v = 0.85 + 2e-3 * np.sin(2 * np.pi * 62.5e6 * t + 0.3) + 5e-3 * np.cos(2 * np.pi * 125e6 * t)
    assert tone_amplitude(t, v, 62.5e6, 0.1e-6, 0.95e-6) == pytest.approx(2e-3, rel=0.02)
    assert tone_amplitude(t, v, 125e6, 0.1e-6, 0.95e-6) == pytest.approx(5e-3, rel=0.02)
    assert tone_amplitude(t, v, 250e6, 0.1e-6, 0.95e-6) < 0.05e-3


def test_tone_amplitude_short_window():
    t = np.linspace(0, 100e-9, 1000)
    v = np.sin(2 * np.pi * 62.5e6 * t)
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, 62.5e6, 0, 15e-9)
    with pytest.raises(MeasureError):
        tone_amplitude(t, v, 62.5e6, 0, 120e-9)


# worst case

def test_worst():
    assert worst([1.0, 3.0, 2.0], "max") == 3.0
    assert worst([3.0, 1.0, 2.0], "max") == 3.0
    assert worst([2.0, -1.0, 3.0], "min") == -1.0
    assert worst([-1.0, 2.0, 3.0], "min") == -1.0
    assert worst([-5.0, 3.0], "absmax") == -5.0
    assert worst([3.0, -5.0], "absmax") == -5.0
    assert worst([5.0, -3.0], "absmax") == 5.0
    assert worst([-3.0, 5.0], "absmax") == 5.0


def test_worst_reject():
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([1.0, 2.0], "mean")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_cell_error_takes_the_larger_cell(order):
    figures = {"a": 3.5, "b": 12.0}
    assert worst_cell_error({cell: figures[cell] for cell in order}) == 12.0


def test_worst_cell_error_refuses_missing_or_garbled_figures():
    for errors in ({}, {"a": 3.0, "b": None}, {"a": float("nan")}, {"a": -1.0, "b": 2.0}, {"a": "high"}):
        with pytest.raises(MeasureError):
            worst_cell_error(errors)


@pytest.mark.parametrize("states", [(1, 0), (0, 1)])
def test_every_count_fails_on_either_window(states):
    assert every_count(states) == 0
    assert every_count((1, 1)) == 1


def test_every_count_refuses_missing_or_garbled_verdicts():
    for states in ((), (1, 2), (1, True), (1, None)):
        with pytest.raises(MeasureError):
            every_count(states)


@pytest.mark.parametrize("flip", [False, True])
def test_settling_span_runs_from_the_earliest_start_to_the_latest_end(flip):
    starts, ends = [1.0e-6, 1.1e-6], [2.5e-6, 1.9e-6]
    if flip:
        starts, ends = starts[::-1], ends[::-1]
    assert settling_span(starts, ends) == pytest.approx(1.5e-6)


def test_settling_span_refuses_missing_or_garbled_times():
    for starts, ends in (([], []), ([1e-6], [2e-6, 3e-6]), ([1e-6, float("nan")], [2e-6, 3e-6]), ([1e-6], ["late"])):
        with pytest.raises(MeasureError):
            settling_span(starts, ends)


def test_bin_means_of_a_ramp_and_a_tone():
    t = np.linspace(0, 10e-9, 2001)
    means = bin_means(t, 2e8 * t + 0.5, 1e-9, 0.5e-9, 4)
    assert means == pytest.approx(0.5 + 2e8 * (1.25e-9 + 0.5e-9 * np.arange(4)), rel=1e-9)
    tone = 0.3 + np.sin(2 * np.pi * t / 0.5e-9)
    assert bin_means(t, tone, 2e-9, 0.5e-9, 6) == pytest.approx(np.full(6, 0.3), abs=1e-4)


def test_bin_means_refuse_bins_outside_the_data():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        bin_means(t, t, 8e-9, 1e-9, 3)
    with pytest.raises(MeasureError):
        bin_means(t, t, -1e-9, 1e-9, 2)
    with pytest.raises(MeasureError):
        bin_means(t, t[:-1], 0, 1e-9, 2)


def edges_of(phase, start, stop, offset=0.0, step=0.01e-9):
    """Times at which phase(t) + offset passes each whole number, phase in feedback cycles."""
    t = np.arange(start, stop, step)
    cycles = phase(t) + offset
    wholes = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(wholes, cycles, t)


F_FEEDBACK = 62.5e6


def swing(t):
    return np.sin(np.pi * np.clip((t - 1e-6) / 0.5e-6, 0, 1)) ** 4


def wobble(t):
    # feedback phase of a loop whose frequency swings by about 5 % over the first half microsecond
    return F_FEEDBACK * t + 0.5 * swing(t)


def test_replay_drift_gives_the_bump_without_the_rate_or_a_count_offset():
    model = edges_of(wobble, 0.9e-6, 3.2e-6)
    # later by a 40 ps bump, 0.2 % slower, and 0.4 of a feedback cycle behind from the start
    slow = lambda t: wobble(t) - 2e-3 * F_FEEDBACK * t - 40e-12 * F_FEEDBACK * swing(t)
    drift, rate = replay_drift(edges_of(slow, 0.9e-6, 3.2e-6, -0.4), model, 1e-6, 2e-6, 0.5e-6)
    assert rate == pytest.approx(2e-3, rel=1e-3)
    assert drift == pytest.approx(40e-12, abs=3e-12)
    # an early bump gives the same magnitude
    fast = lambda t: wobble(t) + 40e-12 * F_FEEDBACK * swing(t)
    assert replay_drift(edges_of(fast, 0.9e-6, 3.2e-6, 0.3), model, 1e-6, 2e-6, 0.5e-6)[0] == pytest.approx(40e-12, abs=3e-12)
    # the same phase a part or a whole number of cycles off reads no drift, though the period swings
    assert replay_drift(edges_of(wobble, 0.9e-6, 3.2e-6, 0.4), model, 1e-6, 2e-6, 0.5e-6)[0] < 3e-12
    assert replay_drift(edges_of(wobble, 0.9e-6, 3.2e-6, 6), model, 1e-6, 2e-6, 0.5e-6)[0] < 1e-12


def test_replay_drift_refuses_a_short_or_garbled_run():
    model = edges_of(wobble, 0.9e-6, 3.2e-6)
    edges = edges_of(wobble, 0.9e-6, 3.2e-6, 0.3)
    with pytest.raises(MeasureError):
        replay_drift(edges[:100], model, 1e-6, 2e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        replay_drift(edges, model, 0.8e-6, 2e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        replay_drift(np.r_[edges[:-1], np.nan], model, 1e-6, 2e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        replay_drift(edges, model, 1e-6, 2e-6, 3e-6)


# model parameters

def test_band_grid_sorts_each_band_by_control_voltage():
    steps = [(band, vctrl, 1e9 + band * 1e8 + vctrl * 1e7) for band in (1, 0) for vctrl in (0.85, 0.55, 1.15)]
    levels, rows = band_grid(steps, bands=2)
    assert levels == [0.55, 0.85, 1.15]
    assert rows[0] == pytest.approx([1e9 + 5.5e6, 1e9 + 8.5e6, 1e9 + 11.5e6])
    assert rows[1] == pytest.approx([1.1e9 + 5.5e6, 1.1e9 + 8.5e6, 1.1e9 + 11.5e6])


@pytest.mark.parametrize("steps, match", [
    ([(0, 0.55, 1e9), (0, 0.85, 1.1e9), (1, 0.55, 1.2e9)], "band 1 has no step at 0.85"),
    ([(0, 0.55, 1e9), (0, 0.85, None), (1, 0.55, 1.2e9), (1, 0.85, 1.3e9)], "no frequency"),
    ([(0, 0.55, 1e9), (0, 0.55, 1.1e9)], "twice"),
    ([(0, 0.55, 1e9), (2, 0.55, 1.1e9)], "band 2"),
    ([(0, 0.55)], "not \\(band"),
    ([(0, 0.55, 1e9), (0, 0.85, -1e9), (1, 0.55, 1.2e9), (1, 0.85, 1.3e9)], "positive"),
])
def test_band_grid_refuses_a_hole_or_garbage(steps, match):
    with pytest.raises(MeasureError, match=match):
        band_grid(steps, bands=2)


def test_band_grid_with_holes_keeps_the_vmid_step_of_an_unstepped_band():
    steps = [(1, vctrl, 1.1e9 + vctrl * 1e7) for vctrl in (0.85, 0.55, 1.15)] + [(0, 0.85, 1e9)]
    levels, rows = band_grid(steps, bands=2, holes=True)
    assert levels == [0.55, 0.85, 1.15]
    assert math.isnan(rows[0][0]) and rows[0][1] == 1e9 and math.isnan(rows[0][2])
    assert rows[1] == pytest.approx([1.1e9 + 5.5e6, 1.1e9 + 8.5e6, 1.1e9 + 11.5e6])
    with pytest.raises(MeasureError, match="band 0 has no step"):
        band_grid(steps, bands=2)
    with pytest.raises(MeasureError, match="band 2 has no step"):
        band_grid(steps, bands=3, holes=True)


def test_ring_delays_from_the_latest_source_rise():
    source = np.concatenate([np.arange(20) * 1e-9, 20e-9 + np.arange(1, 20) * 1.5e-9])
    delays, periods = ring_delays(source, [5.3e-9, 12.3e-9, 24.2e-9], 0, 30e-9)
    assert delays == pytest.approx([0.3e-9, 0.3e-9, 1.2e-9])
    assert periods == pytest.approx([1e-9, 1e-9, 1.5e-9])
    with pytest.raises(MeasureError, match="outside"):
        ring_delays(source, [-1e-9], -2e-9, 30e-9)
    with pytest.raises(MeasureError):
        ring_delays([1e-9], [5e-9], 0, 10e-9)


def wrapped(offset, slope, periods):
    periods = np.array(periods)
    return np.mod(offset + slope * periods, periods), periods


@pytest.mark.parametrize("offset, slope", [(0.4e-9, 0.585), (1.1e-9, 0.0), (0.05e-9, 0.9), (2.0e-9, 0.2)])
def test_wrapped_delay_fit_unwraps_every_reading(offset, slope):
    periods = [0.7e-9, 0.8e-9, 0.85e-9, 0.9e-9, 1.0e-9, 1.1e-9, 1.25e-9, 1.4e-9]
    delays, periods = wrapped(offset, slope, periods)
    assert wrapped_delay_fit(delays, periods, 1e-9) == pytest.approx(offset + slope * 1e-9, abs=3e-12)
    # in the other order too
    assert wrapped_delay_fit(delays[::-1], periods[::-1], 1e-9) == pytest.approx(offset + slope * 1e-9, abs=3e-12)


def test_wrapped_delay_fit_refuses_garbage():
    delays, periods = wrapped(0.4e-9, 0.5, [0.8e-9, 0.9e-9, 1.0e-9, 1.2e-9])
    with pytest.raises(MeasureError, match="15 %"):
        wrapped_delay_fit(delays, periods * 0 + 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="within its own"):
        wrapped_delay_fit(delays + 1e-9, periods, 1e-9)
    with pytest.raises(MeasureError):
        wrapped_delay_fit(delays[:3], periods[:3], 1e-9)
    with pytest.raises(MeasureError):
        wrapped_delay_fit(delays, periods[:3], 1e-9)
    # readings that follow no line in the period
    periods = np.array([0.7e-9, 0.8e-9, 0.85e-9, 0.9e-9, 1.0e-9, 1.1e-9, 1.25e-9, 1.4e-9])
    scattered = np.array([0.1, 0.5, 0.2, 0.7, 0.9, 0.3, 0.6, 0.05]) * periods
    with pytest.raises(MeasureError, match="off a line"):
        wrapped_delay_fit(scattered, periods, 1e-9)


def settling(tau, stop, start=32e-9, final=135e-6, ripple=5e-6, initial=0.0):
    t = np.arange(0, stop, 0.25e-9)
    level = np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))
    # switched-capacitor ripple at the reference, averaged out over each cycle
    return t, level + ripple * np.sin(2 * np.pi * 62.5e6 * t)


@pytest.mark.parametrize("tau", [0.15e-6, 0.3e-6])
def test_first_order_tau_from_the_settled_point(tau):
    t, v = settling(tau, 3e-6)
    assert first_order_tau(t, v, 32e-9, 135e-6, 16e-9) == pytest.approx(tau, rel=0.05)


@pytest.mark.parametrize("tau", [8e-6, 20e-6])
def test_first_order_tau_extrapolated_from_a_short_run(tau):
    t, v = settling(tau, 1.6e-6)
    assert first_order_tau(t, v, 32e-9, 135e-6, 16e-9) == pytest.approx(tau, rel=0.02)


def test_first_order_tau_with_an_overshoot():
    t, v = settling(0.2e-6, 3e-6)
    # the level ends 2 % below the peak it passed, as after a settle switch opens
    assert first_order_tau(t, v, 32e-9, 0.98 * 135e-6, 16e-9) == pytest.approx(0.2e-6 * math.log(1 / 0.03) / math.log(100), rel=0.05)


def test_first_order_tau_of_a_falling_waveform():
    t, v = settling(0.2e-6, 3e-6, final=20e-6, initial=100e-6)
    assert first_order_tau(t, v, 32e-9, 20e-6, 16e-9) == pytest.approx(0.2e-6, rel=0.05)


def test_first_order_tau_refuses_a_run_that_barely_moves_or_runs_away():
    t, v = settling(1e-3, 1e-6)
    with pytest.raises(MeasureError, match="too little"):
        first_order_tau(t, v, 32e-9, 135e-6, 16e-9)
    t, v = settling(0.2e-6, 1e-6)
    # a final value of the wrong sign
    with pytest.raises(MeasureError):
        first_order_tau(t, v, 32e-9, -135e-6, 16e-9)
    with pytest.raises(MeasureError, match="two periods"):
        first_order_tau(t, v, 0.99e-6, 135e-6, 16e-9)
    with pytest.raises(MeasureError):
        first_order_tau(t, v * np.nan, 32e-9, 135e-6, 16e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_level_at_a_monotonic_current(order):
    gate = np.linspace(1.8, 1.0, 81)[::order]
    current = 150e-6 * np.clip(1.4 - gate, 0, None) ** 2 / 0.16
    assert level_at(gate, current, 0.99 * 150e-6) == pytest.approx(1.4 - 0.4 * np.sqrt(0.99), abs=2e-4)
    with pytest.raises(MeasureError, match="never reach"):
        level_at(gate, current, 2 * 150e-6)
    with pytest.raises(MeasureError):
        level_at(gate[:3], current, 1e-6)
    with pytest.raises(MeasureError):
        level_at(gate, current * np.nan, 1e-6)


def test_level_at_takes_the_first_crossing():
    # a current that overshoots and comes back: the first pass through the target counts
    gate = np.array([1.8, 1.6, 1.4, 1.2, 1.1, 1.0])
    current = np.array([0.0, 50.0, 100.0, 130.0, 110.0, 120.0])
    assert level_at(gate, current, 115.0) == pytest.approx(1.3)
    assert level_at(gate[::-1], current[::-1], 115.0) == pytest.approx(1.05)


def test_cycle_means_of_a_ramp_and_a_ripple():
    period = 16e-9
    t = np.linspace(0, 4 * period, 4001)
    ripple = 1e-3 * np.sin(2 * np.pi * t / period)
    means = cycle_means(t, 2.0 * t / period + ripple, period, 4)
    assert means == pytest.approx([1.0, 3.0, 5.0, 7.0], abs=1e-6)
    assert cycle_means(t, t / period, period, 2, start=2 * period) == pytest.approx([2.5, 3.5], abs=1e-6)
    with pytest.raises(MeasureError, match="cover"):
        cycle_means(t, t, period, 5)
    with pytest.raises(MeasureError):
        cycle_means(t, t[:-1], period, 2)
    with pytest.raises(MeasureError):
        cycle_means(t, t, period, 0)


def test_driven_tau_carries_the_gate_to_the_settled_level():
    # gate from 1.8 V to 1.0 V, current within 1 % at 1.002 V: ln(400) / ln(100) gate time constants
    assert driven_tau(3e-6, 1.8, 1.0, 1.002) == pytest.approx(3e-6 * math.log(400) / math.log(100))
    # a gate rising towards its final value
    assert driven_tau(3e-6, 0.2, 1.0, 0.998) == pytest.approx(3e-6 * math.log(400) / math.log(100))
    with pytest.raises(MeasureError, match="not between"):
        driven_tau(3e-6, 1.8, 1.0, 0.998)
    with pytest.raises(MeasureError):
        driven_tau(-3e-6, 1.8, 1.0, 1.002)


# behavioural oscillator and transistor check

def test_cycle_edges_of_a_steady_count():
    t = irregular_grid(20e-9, 0.3e-9)
    edges = cycle_edges(t, 1e9 * t + 0.25)
    np.testing.assert_allclose(edges, 0.75e-9 + np.arange(19) * 1e-9, atol=1e-15)


def test_cycle_edges_follow_a_frequency_step():
    t = np.linspace(0, 20e-9, 2001)
    count = np.where(t < 10e-9, 0.5e9 * t, 5 + 1e9 * (t - 10e-9))
    edges = cycle_edges(t, count)
    assert edges.size == 15
    np.testing.assert_allclose(np.diff(edges[:4]), 2e-9, rtol=1e-9)
    np.testing.assert_allclose(np.diff(edges[-4:]), 1e-9, rtol=1e-9)


def test_cycle_edges_reject():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="falls"):
        cycle_edges(t, 1e9 * (10e-9 - t))
    with pytest.raises(MeasureError):
        cycle_edges(t, np.full(t.size, np.nan))
    with pytest.raises(MeasureError):
        cycle_edges(t[:50], 1e9 * t)


def test_count_status():
    ref = np.arange(12) * REF_PERIOD
    early = 0.2e-9
    assert count_status(ref, oscillator_rises(ref, 16) - early, 16, 10) == 1
    assert count_status(ref, oscillator_rises(ref, 16, extra_in=9) - early, 16, 10) == 0
    # a wrong count after the checked periods does not count
    assert count_status(ref, oscillator_rises(ref, 16, extra_in=10) - early, 16, 10) == 1
    assert count_status(ref, oscillator_rises(ref, 16) - early, 14, 10) == 0


def test_count_status_rejects():
    ref = np.arange(12) * REF_PERIOD
    with pytest.raises(MeasureError, match="reference periods"):
        count_status(ref[:5], oscillator_rises(ref, 16), 16, 10)
    with pytest.raises(MeasureError, match="cover"):
        count_status(ref, oscillator_rises(ref[:6], 16), 16, 10)
    with pytest.raises(MeasureError, match="cover"):
        count_status(ref, [], 16, 10)
    with pytest.raises(MeasureError):
        count_status(ref[::-1], oscillator_rises(ref, 16), 16, 10)
    with pytest.raises(MeasureError):
        count_status(ref, oscillator_rises(ref, 16), 16.0, 10)


@pytest.mark.parametrize("order", [1, -1])
def test_correction_status(order):
    # 2e-4 C/s of lag: 30 ps later feedback gives 6 fC more
    errors = np.array([30e-12, -30e-12])[::order]
    assert correction_status(errors, 2e-4 * errors, 6e-5) == 1
    assert correction_status(errors, 2e-4 * errors + 20e-15, 6e-5) == 1
    # swapped sign, and a correction too weak for the pumps
    assert correction_status(errors, -2e-4 * errors, 6e-5) == 0
    assert correction_status(errors, 2e-6 * errors, 6e-5) == 0


def test_correction_status_needs_every_pair():
    assert correction_status([-30e-12, 0.0, 30e-12], [-6e-15, 0.0, 6e-15], 6e-5) == 1
    assert correction_status([-30e-12, 0.0, 30e-12], [-6e-15, 8e-15, 6e-15], 6e-5) == 0


def test_correction_status_rejects():
    with pytest.raises(MeasureError, match="same phase error"):
        correction_status([30e-12, 30e-12], [6e-15, 2e-15], 6e-5)
    with pytest.raises(MeasureError):
        correction_status([30e-12], [6e-15], 6e-5)
    with pytest.raises(MeasureError):
        correction_status([30e-12, -30e-12], [6e-15], 6e-5)
    with pytest.raises(MeasureError):
        correction_status([30e-12, -30e-12], [6e-15, float("nan")], 6e-5)
    with pytest.raises(MeasureError):
        correction_status([30e-12, -30e-12], [6e-15, -6e-15], 0.0)


def test_filter_charge_between_pulses():
    # 3 fC pulses into cp each 16 ns, shared with the zero node through r1 before the next one
    t = np.linspace(0, 64e-9, 6401)
    c1, c2 = 30e-12, 2e-12
    pulses = np.floor(t / 16e-9)
    share = 3e-15 / (c1 + c2)
    cp = 0.8 + pulses * share + 3e-15 / c2 * np.exp(-np.mod(t, 16e-9) / 0.5e-9) * (pulses > 0)
    zero = 0.8 + pulses * share
    assert filter_charge(t, [zero, cp], [c1, c2], 8e-9, 56e-9) == pytest.approx(9e-15, rel=1e-6)
    assert filter_charge(t, [zero, cp], [c1, c2], 8e-9, 40e-9) == pytest.approx(6e-15, rel=1e-6)
    with pytest.raises(MeasureError, match="capacitors"):
        filter_charge(t, [zero, cp], [c1], 8e-9, 56e-9)
    with pytest.raises(MeasureError, match="not inside"):
        filter_charge(t, [zero, cp], [c1, c2], 8e-9, 80e-9)
    with pytest.raises(MeasureError):
        filter_charge(t, [zero, cp[:-1]], [c1, c2], 8e-9, 56e-9)
    with pytest.raises(MeasureError):
        filter_charge(t, [zero, cp], [c1, -c2], 8e-9, 56e-9)


def test_count_status_keeps_a_phase_that_pulls_in():
    # 1 GHz edges that start 20 ps after each reference edge and drift 40 ps earlier over ten periods
    ref = np.arange(12) * REF_PERIOD
    osc = 20e-12 + np.arange(200) * (1e-9 - 40e-12 / 160)
    assert count_status(ref, osc - 1e-9, 16, 10) == 1
    # half a period of drift is not a lock
    osc = 20e-12 + np.arange(200) * (1e-9 - 0.7e-9 / 160)
    assert count_status(ref, osc - 1e-9, 16, 10) == 0


def test_offset_shift():
    # 10 mV on the control moves the node 0.7 mV, 2 uA moves it 1.5 mV: 10.7 mV per uA
    assert offset_shift(0.8381, 0.8388, 0.8396, 10e-3, 2e-6) == pytest.approx(0.0015 / 2e-6 / 0.07, rel=1e-3)
    assert offset_shift(0.8381, 0.8374, 0.8366, 10e-3, 2e-6) == pytest.approx(0.0015 / 2e-6 / 0.07, rel=1e-3)
    with pytest.raises(MeasureError, match="same way"):
        offset_shift(0.8381, 0.8388, 0.8366, 10e-3, 2e-6)
    with pytest.raises(MeasureError, match="same way"):
        offset_shift(0.8381, 0.8381, 0.8396, 10e-3, 2e-6)
    with pytest.raises(MeasureError):
        offset_shift(0.8381, "nan", 0.8396, 10e-3, 2e-6)
    with pytest.raises(MeasureError):
        offset_shift(0.8381, 0.8388, 0.8396, 0.0, 2e-6)


def test_trimmed_preset_moves_towards_the_target():
    # 962 MHz at 0.78 V with 370 MHz/V: 38 MHz short, so 0.1027 V higher
    assert trimmed_preset(0.78, 962e6, 1e9, 370e6) == pytest.approx(0.78 + 38e6 / 370e6)
    # a fast ring moves the preset down
    assert trimmed_preset(0.78, 1.02e9, 1e9, 370e6) == pytest.approx(0.78 - 20e6 / 370e6)
    with pytest.raises(MeasureError):
        trimmed_preset(0.78, 962e6, 1e9, -370e6)
    with pytest.raises(MeasureError):
        trimmed_preset(0.78, float("nan"), 1e9, 370e6)
    with pytest.raises(MeasureError):
        trimmed_preset(None, 962e6, 1e9, 370e6)
