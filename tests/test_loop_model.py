import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from loop_model import Loop, ModelError, bandwidth_and_margin, filter_impedance, fit_filter, pair_errors, simulate


def nominal(**changes):
    values = dict(ratio=16, f_ref=62.5e6, icp_up=32e-6, icp_dn=32e-6, kvco=250e6, f_start=1e9, v_start=0.85,
                  r1=10e3, c1=30e-12, c2=2e-12, r3=10e3, c3=0.4e-12)
    values.update(changes)
    return Loop(**values)


def test_bandwidth_and_margin_of_the_planned_loop():
    bandwidth, margin, crossover = bandwidth_and_margin(nominal())
    assert 2.3e6 < bandwidth < 2.8e6
    assert 50 < margin < 58
    assert 1.3e6 < crossover < 1.8e6


def test_bandwidth_over_the_planned_gain_spread():
    # the plan gives 2.0 to 3.1 MHz for 200 to 300 MHz/V
    low, _, _ = bandwidth_and_margin(nominal(kvco=200e6))
    high, _, _ = bandwidth_and_margin(nominal(kvco=300e6))
    assert low == pytest.approx(2.0e6, rel=0.05)
    assert high == pytest.approx(3.1e6, rel=0.05)


def test_lagging_feedback_is_pulled_in():
    history, state = simulate(nominal(), 20e-9, 21.0, 2e-6)
    times, errors = history["a"]
    assert errors[0] == pytest.approx(1e-9, abs=1e-12)
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 5e-12
    # feedback lag means UP pulses, so the control voltage rose first
    assert state[2] == pytest.approx(0.85, abs=1e-3)


def test_leading_feedback_has_negative_error():
    history, _ = simulate(nominal(), 20e-9, 19.0, 0.2e-6)
    _, errors = history["a"]
    assert errors[0] == pytest.approx(-1e-9, abs=1e-12)
    assert -1e-9 < errors[3] < 0


def test_cell_b_compares_falling_edges():
    history, _ = simulate(nominal(), 20e-9, 21.0, 0.1e-6)
    ref_a, _ = history["a"]
    ref_b, errors_b = history["b"]
    assert ref_b[0] - ref_a[0] == pytest.approx(8e-9, abs=1e-15)
    assert errors_b[0] < 1e-9


def test_frequency_error_alone_moves_the_phase():
    history, _ = simulate(nominal(f_start=1.001e9, icp_up=0.0, icp_dn=0.0), 20e-9, 20.0, 0.1e-6)
    _, errors = history["a"]
    # 1 MHz fast over 16 ns moves the feedback 16 ps earlier each period
    assert np.diff(errors)[1] == pytest.approx(-16e-12 * 1.0 / 1.001, rel=0.01)


def test_pairing_skips_far_edges():
    ref = [0.0, 16e-9, 32e-9]
    fb = [1e-9, 40e-9]
    times, errors = pair_errors(ref, fb, 16e-9)
    assert list(times) == [0.0, 32e-9]
    assert errors == pytest.approx([1e-9, 8e-9])


def test_filter_fit_recovers_values():
    loop = nominal(r1=12e3, c1=25e-12, c2=2.5e-12, r3=8e3, c3=0.5e-12)
    f = np.logspace(4, 9, 80)
    s = 2j * np.pi * f
    y = s * loop.c2 + 1 / (loop.r1 + 1 / (s * loop.c1)) + 1 / (loop.r3 + 1 / (s * loop.c3))
    values = fit_filter(f, 1 / y, filter_impedance(loop, f))
    for key in ("r1", "c1", "c2", "r3", "c3"):
        assert values[key] == pytest.approx(getattr(loop, key), rel=1e-3)


def test_filter_fit_refuses_a_wrong_network():
    f = np.logspace(4, 9, 80)
    capacitor = 1 / (2j * np.pi * f * 30e-12)
    leading = np.full(f.shape, 1j)
    with pytest.raises(ModelError):
        fit_filter(f, capacitor, leading)


def test_recorded_reference_edges_replace_the_ideal_ones():
    loop = nominal()
    ideal, _ = simulate(loop, 20e-9, 21.0, 0.3e-6)
    edges = {"a": 20e-9 + np.arange(40) * 16e-9, "b": 28e-9 + np.arange(40) * 16e-9}
    recorded, _ = simulate(loop, 20e-9, 21.0, 0.3e-6, edges)
    assert recorded["a"][1] == pytest.approx(ideal["a"][1], abs=1e-13)
    # cell B's reference 100 ps late gives 100 ps less error at its first comparison
    edges["b"] = edges["b"] + 100e-12
    shifted, _ = simulate(loop, 20e-9, 21.0, 0.3e-6, edges)
    assert shifted["b"][1][0] == pytest.approx(ideal["b"][1][0] - 100e-12, abs=1e-13)


# block measurements of the model bench

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import block_runs  # noqa: E402
import loop  # noqa: E402


def first_order_rises(f_before, f_after, step, lag, stop):
    """Rising edges of a ring whose frequency follows a step at time step with time constant lag."""
    t = np.linspace(0.0, stop, 2_000_001)
    after = np.clip(t - step, 0.0, None)
    response = after - lag * (1 - np.exp(-after / lag)) if lag > 0 else after
    cycles = f_before * t + (f_after - f_before) * response
    whole = np.floor(cycles)
    crossing = np.nonzero(np.diff(whole) > 0)[0]
    fraction = (whole[crossing + 1] - cycles[crossing]) / (cycles[crossing + 1] - cycles[crossing])
    return t[crossing] + fraction * (t[crossing + 1] - t[crossing])


@pytest.mark.parametrize("f_after", [1.015e9, 0.985e9])
def test_frequency_lag_of_a_first_order_step(f_after):
    rises = first_order_rises(1e9, f_after, 25e-9, 2e-9, 65e-9)
    assert block_runs.frequency_lag(rises, 25e-9, 20e-9, 15e-9) == pytest.approx(2e-9, rel=0.02)


def test_frequency_lag_of_an_instant_step_is_zero():
    rises = first_order_rises(1e9, 1.015e9, 25e-9, 0.0, 65e-9)
    assert abs(block_runs.frequency_lag(rises, 25e-9, 20e-9, 15e-9)) < 0.05e-9


def test_frequency_lag_fails_without_a_step_or_edges():
    rises = first_order_rises(1e9, 1e9, 25e-9, 2e-9, 65e-9)
    with pytest.raises(loop.SimulationError, match="does not move"):
        block_runs.frequency_lag(rises, 25e-9, 20e-9, 15e-9)
    with pytest.raises(loop.SimulationError):
        block_runs.frequency_lag(rises[:20], 25e-9, 20e-9, 15e-9)
    gapped = np.delete(first_order_rises(1e9, 1.015e9, 25e-9, 2e-9, 65e-9), 40)
    with pytest.raises(loop.SimulationError, match="jumps"):
        block_runs.frequency_lag(gapped, 25e-9, 20e-9, 15e-9)


def test_charge_gain_from_charges_either_side_of_zero():
    # 1.25 times 32 uA over +-20 ps about an offset of 0.25 fC
    late, early = 0.25e-15 + 1.25 * 32e-6 * 20e-12, 0.25e-15 - 1.25 * 32e-6 * 20e-12
    slope = (late - early) / (2 * block_runs.CHARGE_LAG)
    assert block_runs.charge_gain(slope, 32e-6) == pytest.approx(1.25)
    assert block_runs.charge_gain(slope, 64e-6) == pytest.approx(0.625)


@pytest.mark.parametrize("slope", [-40e-6, 4e-6, 400e-6, float("nan")])
def test_a_charge_slope_of_the_wrong_sign_or_size_fails(slope):
    with pytest.raises(loop.SimulationError):
        block_runs.charge_gain(slope, 32e-6)


def test_detector_deck_delays_fb_by_the_lead():
    body, commands = block_runs.block_deck("detector", {"fb_start": "2.020000e-09"}, {"table": "detector_lead"})
    assert "vref ref 0 pulse(0 {vdd} 2n {edge} {edge} 7.7n 16n)" in body
    assert "vfb fb 0 pulse(0 {vdd} {fb_start} {edge} {edge} 7.7n 16n)" in body
    assert ".param fb_start=2.020000e-09" in body.splitlines()
    assert commands[0] == "set table = detector_lead"
    assert "wrdata {$table}.txt v(up) v(dn) i(vcp)" in commands


def test_tuning_deck_steps_vctrl_about_the_lock_point():
    values = {"band": "5", "ratio_code": "2", "control_low": "0.83500", "control_high": "0.88500"}
    body, _ = block_runs.block_deck("tuning", values, state=".ic v(xbias.filtered) = 1.1")
    lines = body.splitlines()
    assert "vctrl vctrl 0 pwl(0 {control_low} 24.9500n {control_low} 25.0500n {control_high})" in lines
    assert {".param band=5", ".param control_low=0.83500", ".param control_high=0.88500"} <= set(lines)
    assert lines.index(".ic v(xbias.filtered) = 1.1") < lines.index(".ic v(o1)=0")
    assert block_runs.STATE_MARK not in lines
    assert "xv2i vctrl ioff enable vp vn vdd_osc 0 v2i" in lines


def test_tuning_deck_steps_where_the_script_reads_the_step():
    body, commands = block_runs.block_deck("tuning")
    step = [line for line in body.splitlines() if line.startswith("vctrl ")][0]
    start, end = (float(word[:-1]) * 1e-9 for word in step.split()[5:8:2])
    assert 0.5 * (start + end) == pytest.approx(block_runs.TUNING_AT, rel=1e-9)
    assert end - start == pytest.approx(0.1e-9, rel=1e-9)
    assert commands[0] == f"tran 20p {block_runs.TUNING_AT + block_runs.TUNING_SPAN + block_runs.TUNING_SETTLE:.4e} 0 20p"
