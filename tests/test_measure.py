import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import (  # noqa: E402
    MeasureError,
    average_power,
    band_figures,
    crossings,
    duty,
    duty_error_pct,
    edge_spacing,
    frequency,
    lock_status,
    periods_per_reference,
    phase_error,
    read_table,
    settling_time,
    tone_amplitude,
    worst,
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


# oscillator bands

def band_rows(bases):
    slopes = [200e6, 250e6, 300e6]
    rows = []
    for band, (base, slope) in enumerate(zip(bases, slopes)):
        for vctrl in (0.4, 0.6, 0.8, 1.0, 1.2, 1.4):
            freq = base + slope * (vctrl - 0.7)
            if vctrl in (0.4, 1.4):
                freq -= 30e6
            rows.append((band, vctrl, freq))
    return rows[::-1]


def test_band_figures():
    figures = band_figures(band_rows([700e6, 760e6, 840e6]), 0.7, 1.1)
    assert figures["f_low_hz"] == pytest.approx(700e6)
    assert figures["f_high_hz"] == pytest.approx(960e6)
    assert figures["overlap_pct"] == pytest.approx(100 * 20 / 120)
    assert figures["spans"][1] == pytest.approx((760e6, 860e6))
    for band, slope in enumerate([200e6, 250e6, 300e6]):
        assert figures["kvco_hz_per_v"][band] == pytest.approx(slope)


def test_band_figures_gap():
    figures = band_figures(band_rows([700e6, 760e6, 880e6]), 0.7, 1.1)
    assert figures["overlap_pct"] == pytest.approx(-100 * 20 / 120)


@pytest.mark.parametrize(
    "rows, v_low, v_high",
    [
        ([row for row in band_rows([700e6, 760e6, 840e6]) if row[0] != 1], 0.7, 1.1),
        ([row for row in band_rows([700e6, 760e6, 840e6]) if row[0] == 1], 0.7, 1.1),
        (band_rows([700e6, 760e6, 840e6]), 0.3, 1.1),
        (band_rows([700e6, 760e6, 840e6]), 0.7, 1.5),
        (band_rows([700e6, 760e6, 840e6]), 1.1, 0.7),
        (band_rows([700e6, 760e6, 840e6]), 0.85, 0.95),
        ([(0, 0.5, 700e6), (0, 1.2, 800e6), (1, 0.6, 790e6)], 0.7, 1.1),
        ([], 0.7, 1.1),
        ([(0, 0.5), (1, 0.6, 790e6)], 0.7, 1.1),
    ],
    ids=["missing band", "one band", "low outside", "high outside", "reversed", "no gain points",
         "one point", "empty", "short row"],
)
def test_band_figures_reject(rows, v_low, v_high):
    with pytest.raises(MeasureError):
        band_figures(rows, v_low, v_high)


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
