import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import spur  # noqa: E402
from measure import MeasureError  # noqa: E402

FILTER = {"r1": 10e3, "c1": 30e-12, "c2": 2e-12, "r3": 10e3, "c3": 0.4e-12}


def test_charge_train_amplitude_by_fourier_sum():
    # +dq at rising and -dq at falling edges, as narrow pulses on a fine grid
    dq, period = 2e-15, 16e-9
    steps = 4000
    dt = period / steps
    t = np.arange(4 * steps) * dt
    current = np.zeros_like(t)
    for k in range(4):
        current[k * steps:k * steps + 10] += dq / (10 * dt)
        current[k * steps + steps // 2:k * steps + steps // 2 + 10] -= dq / (10 * dt)
    component = 2 * abs(np.sum(current * np.exp(-2j * np.pi * t / period)) * (t[1] - t[0])) / (4 * period)
    assert spur.ripple_current(dq, period) == pytest.approx(4 * dq / period)
    assert spur.ripple_current(-dq, period) == pytest.approx(component, rel=0.01)
    assert spur.ripple_current(dq) == pytest.approx(0.5e-6)


def test_transimpedance_known_answer():
    # at 62.5 MHz: C2 in parallel with R1 + C1 and R3 + C3, then the R3 C3 divider
    s = 2j * math.pi * 62.5e6
    y = s * 2e-12 + 1 / (10e3 + 1 / (s * 30e-12)) + 1 / (10e3 + 1 / (s * 0.4e-12))
    expected = abs(1 / y / (1 + s * 10e3 * 0.4e-12))
    assert spur.transimpedance(62.5e6, FILTER) == pytest.approx(expected, rel=1e-9)
    assert 500 < spur.transimpedance(62.5e6, FILTER) < 700


def test_transimpedance_needs_every_value():
    with pytest.raises(spur.SpurError):
        spur.transimpedance(62.5e6, {key: value for key, value in FILTER.items() if key != "c2"})
    with pytest.raises(spur.SpurError):
        spur.transimpedance(62.5e6, {**FILTER, "r3": float("nan")})


def test_spur_dbc_known_answer():
    # 250 kHz peak deviation at 62.5 MHz: beta = 0.004, sideband beta / 2 = -54 dBc
    assert spur.spur_dbc(500e6, 0.5e-3) == pytest.approx(20 * math.log10(0.002), abs=1e-9)
    assert spur.spur_dbc(500e6, 1e-3) - spur.spur_dbc(500e6, 0.5e-3) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(500e6, 0.0)


def test_lock_phase_interpolation():
    phases = (-100e-12, -40e-12)
    assert spur.lock_phase(phases, (-3e-15, 1e-15)) == pytest.approx(-55e-12)
    phase, dq = spur.alternating_charge(phases, (-3e-15, -2e-15), (0.0, 3e-15))
    assert phase == pytest.approx(-55e-12)
    assert dq == pytest.approx(0.5 * (-2.25e-15 - 2.25e-15))


def test_lock_phase_rejects_wrong_slope_and_far_zero():
    with pytest.raises(spur.SpurError):
        spur.lock_phase((-100e-12, -40e-12), (1e-15, -3e-15))
    with pytest.raises(spur.SpurError):
        spur.lock_phase((0.0, 10e-12), (1e-15, 1e-15))
    with pytest.raises(spur.SpurError):
        spur.lock_phase((0.0, 10e-12), (10e-15, 11e-15))


def test_worst_of_both_signs_in_either_order():
    assert spur.worst([("duty49", -60.0), ("duty51", -52.0)]) == ("duty51", -52.0)
    assert spur.worst([("duty51", -52.0), ("duty49", -60.0)]) == ("duty51", -52.0)
    assert spur.worst([("duty49", -48.0), ("duty51", -52.0)]) == ("duty49", -48.0)
    with pytest.raises(spur.SpurError):
        spur.worst([("duty49", float("nan")), ("duty51", -52.0)])


def test_lock_quadratic():
    v = [0.6, 0.85, 1.1]
    f = [800e6 + 400e6 * (x - 0.6) + 200e6 * (x - 0.6) ** 2 for x in v]
    vctrl, slope = spur.lock_quadratic(v, f, 950e6)
    assert 800e6 + 400e6 * (vctrl - 0.6) + 200e6 * (vctrl - 0.6) ** 2 == pytest.approx(950e6)
    assert slope == pytest.approx(400e6 + 400e6 * (vctrl - 0.6))
    with pytest.raises(spur.SpurError):
        spur.lock_quadratic(v, f, 1.2e9)


def test_cycle_charge_of_a_pulse():
    t = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 20e-9])
    current = np.array([0.0, 0.0, 50e-6, 0.0, 0.0])
    assert spur.detector_pair.cycle_charge(t, current, 0.5e-9) == pytest.approx(5e-15)
    with pytest.raises(spur.SimulationError):
        spur.detector_pair.cycle_charge(t, current, 10e-9)


def ringing_pulse(level):
    """A 2 fC pulse at 5 ns, then 0.5 ns steps of the probe current alternating +-level, as trapezoidal steps leave it.

    The step into the ringing carries level * 0.25 ns, and each step after it carries nothing.
    """
    quiet = list(np.arange(0, 5.01e-9, 0.5e-9))
    pulse = [5.05e-9, 5.1e-9]
    after = list(5.6e-9 + 0.5e-9 * np.arange(60))
    t = np.array(quiet + pulse + after)
    current = np.concatenate([np.zeros(len(quiet)), [40e-6, 0.0], level * (-1.0) ** np.arange(len(after))])
    return t, current, 2e-15 + level * 0.25e-9


def test_cycle_charge_ignores_trapezoidal_ringing():
    t, current, charge = ringing_pulse(14e-6)
    assert charge == pytest.approx(5.5e-15)
    for start in (1e-9, 1.1e-9, 1.2e-9, 1.25e-9, 1.3e-9, 1.4e-9):
        assert spur.detector_pair.cycle_charge(t, current, start) == pytest.approx(charge, abs=1e-18)

    # without ringing, the end of the period on either side of a time point
    t, current, charge = ringing_pulse(0.0)
    for start in (1.1e-9, 1.4e-9):
        assert spur.detector_pair.cycle_charge(t, current, start) == pytest.approx(2e-15, abs=1e-18)


def test_cycle_charge_is_not_interpolated_into_the_ringing():
    # interpolated at the period's end, 17.35 ns, between +14 and -14 uA, the old sum was 1.4 fC off
    t, current, charge = ringing_pulse(14e-6)
    start = 1.35e-9
    end = start + spur.PERIOD
    index = np.searchsorted(t, end)
    assert current[index - 1] * current[index] < 0
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    values = np.interp(times, t, current)
    interpolated = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))
    assert abs(interpolated - charge) > 1e-15
    assert spur.detector_pair.cycle_charge(t, current, start) == pytest.approx(charge, abs=1e-18)


def test_cycle_charge_needs_a_whole_trace():
    t, current, _ = ringing_pulse(14e-6)
    with pytest.raises(spur.SimulationError):
        spur.detector_pair.cycle_charge(t, current[:-1], 1e-9)
    with pytest.raises(spur.SimulationError):
        spur.detector_pair.cycle_charge(t[:1], current[:1], 0.0)
    with pytest.raises(spur.SimulationError):
        spur.detector_pair.cycle_charge(t, current, -1e-9)


def detector_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_or_garbled_detector_output_fails(tmp_path):
    plan = [spur.detector_pair.Cycle(-50e-12, 0.49)]
    with pytest.raises(MeasureError):
        spur.detector_pair.read_cycles(tmp_path / "absent.txt", plan, [4e-9], [4e-9, 11.84e-9], 1.8)
    garbled = detector_table(tmp_path / "garbled.txt", [
        "time v(ref_p) v(ref_n) v(fb_p) v(fb_n) i(vq_a) i(vq_b)", "0 0 1.8 0 1.8 0 0", "1e-9 0 1.8 nan 1.8 0 0"])
    with pytest.raises(MeasureError):
        spur.detector_pair.read_cycles(garbled, plan, [4e-9], [4e-9, 11.84e-9], 1.8)
    short = detector_table(tmp_path / "short.txt", ["time v(ref_p) v(fb_p) i(vq_a)", "0 0 0 0", "1e-9 0 0 0"])
    with pytest.raises(MeasureError):
        spur.detector_pair.read_cycles(short, plan, [4e-9], [4e-9, 11.84e-9], 1.8)


def test_detector_output_without_edges_fails(tmp_path):
    flat = detector_table(tmp_path / "flat.txt", [
        "time v(ref_p) v(ref_n) v(fb_p) v(fb_n) i(vq_a) i(vq_b)", "0 0 1.8 0 1.8 0 0", "40e-9 0 1.8 0 1.8 0 0"])
    with pytest.raises(spur.SimulationError):
        spur.detector_pair.read_cycles(flat, [spur.detector_pair.Cycle(-50e-12, 0.49)], [4e-9], [4e-9, 11.84e-9], 1.8)


def test_calibrated_code_takes_larger_current():
    target = 52
    code, picked = spur.calibrated_code(1.03e9 + 180e6, 1.03e9 - 180e6, target)
    assert code == max(picked)
    assert all(c <= code for c in picked)


def test_corrector_drivers_come_from_the_cell(tmp_path):
    lines = spur.detector_pair.corrector_drivers()
    assert [line.split()[0] for line in lines] == ["xdpn", "xdpp", "xdnn", "xdnp"]
    assert lines[0].split()[1:5] == ["ref_p", "p2", "0", "0"]
    assert lines[3].split()[1:5] == ["ref_n", "n2", "vdd", "vdd"]
    # sizes as the cell draws them, its comments left out
    cell = (ROOT / "cells" / "dcc.spice").read_text()
    for line in lines:
        size = " ".join(word for word in line.split() if word.startswith(("w=", "l=")))
        assert any(row.startswith(line.split()[0] + " ") and size in row for row in cell.splitlines())
        assert "$" not in line

    # a cell that lacks a driver fails
    short = tmp_path / "dcc.spice"
    short.write_text("\n".join(row for row in cell.splitlines() if not row.startswith("xdnp")) + "\n")
    with pytest.raises(spur.SimulationError, match="xdnp"):
        spur.detector_pair.corrector_drivers(path=short)
    with pytest.raises(spur.SimulationError):
        spur.detector_pair.corrector_drivers(path=tmp_path / "absent.spice")


def ring_wave(frequency, stop, crossing, vdd=1.8, step=20e-12):
    """A ring's o1 up to stop, rising over 60 % of each period, with a mid-supply rise at crossing."""
    t = np.arange(0, stop + 0.5 * step, step)
    phase = ((t - crossing) * frequency + 0.3) % 1
    return t, vdd * np.where(phase < 0.6, phase / 0.6, (1 - phase) / 0.4)


def test_ring_runs_past_its_last_window():
    assert spur.ring_stop(8) == pytest.approx(30e-9 + 8 * 12.5e-9 + 2e-9)
    assert spur.ring_stop(2) - spur.osc_schedule.window(1)[1] == pytest.approx(spur.RING_OVERRUN)
    assert spur.RING_OVERRUN >= 1e-9


def test_step_frequencies_known_answer():
    # 1.2 GHz, rising through mid-supply 120 ps before the last window ends
    frequency, end = 1.2e9, spur.osc_schedule.window(1)[1]
    t, v = ring_wave(frequency, spur.ring_stop(2), end - 120e-12)
    assert spur.step_frequencies(t, v, 2, 1.8) == pytest.approx([frequency, frequency], rel=1e-3)
    t, v = ring_wave(0.8e9, spur.ring_stop(2), end - 1e-12)
    assert spur.step_frequencies(t, v, 2, 1.8) == pytest.approx([0.8e9, 0.8e9], rel=1e-3)


def test_step_frequencies_fail_on_a_run_that_ends_with_its_window():
    # the last rise has crossed mid-supply but not reached full swing when the run ends, so the
    # gap before the window's end reads as a stopped ring
    frequency, end = 1.2e9, spur.osc_schedule.window(1)[1]
    t, v = ring_wave(frequency, end, end - 120e-12)
    with pytest.raises(spur.measure.MeasureError, match="stopped"):
        spur.oscillator.window_frequency(spur.oscillator.full_swing_rises(t, v, 1.8), *spur.osc_schedule.window(1))
    with pytest.raises(spur.measure.MeasureError, match="before its stop time"):
        spur.step_frequencies(t, v, 2, 1.8)


def test_step_frequencies_fail_on_a_stopped_ring():
    end = spur.osc_schedule.window(1)[1]
    t, v = ring_wave(1.2e9, spur.ring_stop(2), end - 120e-12)
    v[t > end - 3e-9] = 0.0
    with pytest.raises(spur.measure.MeasureError, match="stopped"):
        spur.step_frequencies(t, v, 2, 1.8)


def linear_cycles(zeros, lags, slip=2e-12, gain=35e-6):
    """Detector cycles whose total charge is gain * (lag - zero) for each duty, cell A carrying 60 % of it."""
    cycles = []
    for duty in spur.DUTIES:
        for planned in lags[duty]:
            lag = planned - slip
            total = gain * (lag - zeros[duty])
            offset = 1.5e-15 if duty < 0.5 else -1.5e-15
            cycles.append(dict(duty=duty, planned=planned, lag=lag, a=0.6 * total + offset, b=0.4 * total - offset))
    return cycles


def test_expected_lags_and_plan():
    lags = spur.expected_lags(10e-12)
    assert lags[0.49] == pytest.approx(-85e-12)
    assert lags[0.51] == pytest.approx(75e-12)
    plan = spur.cycle_plan(lags)
    assert plan == [(0.49, pytest.approx(-115e-12)), (0.49, pytest.approx(-55e-12)),
                    (0.51, pytest.approx(45e-12)), (0.51, pytest.approx(105e-12))]
    assert spur.cycle_plan({0.51: 90e-12}) == [(0.51, pytest.approx(60e-12)), (0.51, pytest.approx(120e-12))]


def test_no_second_run_where_the_first_lags_straddle_the_lock():
    lags = {0.49: (-110e-12, -50e-12), 0.51: (50e-12, 110e-12)}
    first = linear_cycles({0.49: -70e-12, 0.51: 100e-12}, lags)
    plan, found = spur.second_plan(first)
    assert plan == []
    assert found[0.49] == pytest.approx(-70e-12)
    assert found[0.51] == pytest.approx(100e-12)
    assert spur.judged_cycles(first, []) == first
    phase, dq = spur.alternating_charge(*spur.duty_cycles(first, 0.51))
    assert phase == pytest.approx(100e-12)
    assert dq == pytest.approx(-1.5e-15)


def test_second_run_centred_on_the_lock_that_the_first_found():
    # the first lags of duty 0.51 lie both below its lock, those of 0.49 straddle theirs, then the other way round
    for zeros in ({0.49: -70e-12, 0.51: 150e-12}, {0.49: -150e-12, 0.51: 70e-12}):
        lags = {0.49: (-110e-12, -50e-12), 0.51: (50e-12, 110e-12)}
        first = linear_cycles(zeros, lags)
        plan, found = spur.second_plan(first)
        outside = 0.51 if zeros[0.51] > 110e-12 else 0.49
        assert found[outside] == pytest.approx(zeros[outside])
        # planned lags carry the 2 ps by which the edges land early
        assert plan == [(outside, pytest.approx(zeros[outside] + 2e-12 - 30e-12)),
                        (outside, pytest.approx(zeros[outside] + 2e-12 + 30e-12))]

        second = linear_cycles(zeros, {0.49: [lag for _, lag in plan], 0.51: [lag for _, lag in plan]})
        second = [cycle for cycle in second if cycle["duty"] == outside]
        judged = spur.judged_cycles(first, second)
        assert len(judged) == 4
        phases = spur.duty_cycles(judged, outside)[0]
        assert min(phases) < zeros[outside] < max(phases)
        assert spur.duty_cycles(judged, 1.0 - outside)[0] == [lag - 2e-12 for lag in lags[1.0 - outside]]
        assert spur.alternating_charge(*spur.duty_cycles(judged, outside))[0] == pytest.approx(zeros[outside])


def test_first_run_with_a_dead_zone_or_far_lock_fails():
    lags = {0.49: (-110e-12, -50e-12), 0.51: (50e-12, 110e-12)}
    flat = linear_cycles({0.49: -70e-12, 0.51: 80e-12}, lags)
    for cycle in flat:
        if cycle["duty"] == 0.51:
            cycle["a"], cycle["b"] = 0.3e-15, -0.4e-15
    with pytest.raises(spur.SpurError, match="slope"):
        spur.second_plan(flat)
    far = linear_cycles({0.49: -70e-12, 0.51: 176e-12}, lags)
    with pytest.raises(spur.SpurError, match="too far"):
        spur.second_plan(far)


def test_duty_cycles_needs_two_of_each_duty():
    cycles = linear_cycles({0.49: -70e-12, 0.51: 80e-12}, {0.49: (-110e-12, -50e-12), 0.51: (50e-12, 110e-12)})
    with pytest.raises(spur.SpurError):
        spur.duty_cycles(cycles[:3], 0.51)
    with pytest.raises(spur.SpurError):
        spur.second_plan(cycles[2:])
    with pytest.raises(spur.SpurError):
        spur.duty_cycles(cycles + cycles[-1:], 0.51)


def test_first_charge_window_opens_inside_the_run():
    # a second run may hold duty 0.51 alone, whose ref_p leads its feedback edge
    offsets = {"p_fall": 8e-9, "n_rise": 8.01e-9, "n_fall": 16e-9, "driver": 78e-12}
    rise = {"p": 40e-12, "n": 40e-12}
    for plan in ([(0.51, 60e-12), (0.51, 120e-12)], [(0.49, -200e-12), (0.49, -140e-12)], [(0.51, 250e-12)]):
        cycles = [spur.detector_pair.Cycle(lag, duty) for duty, lag in plan]
        deck, fb_rises, reference = spur.detector_pair.pair_deck(cycles, offsets, rise, 0.8, 17, 1.8)
        assert len(reference) == 2 * len(plan)
        assert reference[0] - spur.detector_pair.WINDOW_LEAD > 2e-9
        assert fb_rises[0] - reference[0] == pytest.approx(plan[0][1] + offsets["driver"])
        assert reference[1] - reference[0] == pytest.approx(plan[0][0] * spur.PERIOD)
