import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import behavioural
import transfer
from transfer import ModelError

F_REF = 62.5e6
PERIOD = 8e-9
PLANNED = dict(r1=10e3, c1=30e-12, c2=2e-12, r3=10e3, c3=0.4e-12)
# R1 and C1 alone: the type-2 loop of the textbook
SECOND_ORDER = dict(r1=10e3, c1=30e-12, c2=0.0, r3=0.0, c3=0.0)


def textbook(icp, kvco, ratio, r1, c1, cells=2):
    wn = math.sqrt(cells * icp * kvco / (ratio * c1))
    zeta = r1 * c1 * wn / 2
    a = 1 + 2 * zeta ** 2
    bandwidth = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    unity = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin = math.degrees(math.atan(unity * r1 * c1))
    return bandwidth, margin, unity / (2 * math.pi)


def packet_gain(icp, kvco, ratio, c1):
    # fb timing step per update from one packet through C1: k in h(k) = k (tau1 + n)
    return icp * kvco * PERIOD / (ratio * F_REF * c1)


def critical_current(r1, c1, kvco=250e6, ratio=16):
    # h(n) = k (tau1 + n) for n >= 1 gives L(z) = k tau1 / (z - 1) + k z / (z - 1)^2, and L(-1) = -1
    # when k (tau1 + 1/2) = 2, so the loop is unstable above that gain
    tau1 = r1 * c1 / PERIOD
    return 2 / (tau1 + 0.5) / packet_gain(1.0, kvco, ratio, c1)


def crossing(f, gain):
    unity = np.nonzero(np.abs(gain) < 1)[0][0]
    return f[unity], 180 - abs(np.degrees(np.angle(gain[unity])))


def test_a_slow_second_order_loop_matches_the_textbook():
    # at 64 kHz the sampling and its delay no longer matter
    icp = 0.5e-6
    bandwidth, margin, unity = transfer.bandwidth_and_margin(icp, 250e6, 16, SECOND_ORDER, F_REF)
    expected = textbook(icp, 250e6, 16, 10e3, 30e-12)
    assert bandwidth == pytest.approx(expected[0], rel=0.01)
    assert margin == pytest.approx(expected[1], abs=0.3)
    assert unity == pytest.approx(expected[2], rel=0.01)


def test_the_r1_c1_loop_at_its_exact_stability_limit():
    # Discrete case: C2 = C3 = 0, no divider delay, no oscillator lag, R1 C1 = 37.5 T. The loop
    # gain at z = -1 is -k (tau1 + 1/2) / 2, so the loop is on the edge of stability at
    # k (tau1 + 1/2) = 2. There the continuous crossover of the same loop is wc T = 2 to within
    # 1/tau1, the classic limit, while the continuous loop with half an update of delay still
    # reads about 33 deg of margin.
    r1, c1 = 10e3, 30e-12
    tau1 = r1 * c1 / PERIOD
    icp = critical_current(r1, c1)
    numerator, denominator = transfer.forward_polynomials(icp, 250e6, 16, SECOND_ORDER, F_REF)
    k = packet_gain(icp, 250e6, 16, c1)
    nyquist = transfer.sampled_open_loop(numerator, denominator, np.array([np.pi]), 0.0)[0]
    assert nyquist.real == pytest.approx(-k * (tau1 + 0.5) / 2, rel=1e-9)
    assert nyquist.real == pytest.approx(-1.0, rel=1e-9)
    assert abs(nyquist.imag) < 1e-9

    theta = np.linspace(1e-3, np.pi, 200001)
    continuous = np.abs(np.polyval(numerator, 1j * theta) / np.polyval(denominator, 1j * theta))
    crossover = theta[np.argmin(np.abs(continuous - 1))]
    assert crossover == pytest.approx(2.0, abs=2 / tau1)

    # just below the limit the loop crosses unity near half the update rate with little margin
    f, gain, _ = transfer.sampled_loop(0.98 * icp, 250e6, 16, SECOND_ORDER, F_REF)
    unity, margin = crossing(f, gain)
    assert unity > 0.8 * 0.5 / PERIOD
    assert 0 < margin < 15
    # the held model's impedance needs C2 and C3 above zero
    nearly = dict(SECOND_ORDER, c2=1e-18, r3=1e-3, c3=1e-18)
    held = transfer.open_loop(f, 0.98 * icp, 250e6, 16, nearly, F_REF)
    assert 30 < crossing(f, held)[1] < 36

    with pytest.raises(ModelError):
        transfer.bandwidth_and_margin(1.02 * icp, 250e6, 16, SECOND_ORDER, F_REF)


def test_the_state_space_step_and_the_alias_sum_agree():
    numerator, denominator = transfer.forward_polynomials(32e-6, 250e6, 16, PLANNED, F_REF, tau_tuning=2e-9,
                                                          charge_gain=1.3)
    theta = np.linspace(0.01, 3.1, 40)
    for delay in (0.0, 0.35, 1.2):
        stepped = transfer.sampled_open_loop(numerator, denominator, theta, delay)
        summed = transfer.alias_open_loop(numerator, denominator, theta, delay)
        assert np.max(np.abs(stepped / summed - 1)) < 1e-6


def test_the_planned_loop_reads_less_bandwidth_and_more_margin_than_the_held_delay():
    sampled = transfer.bandwidth_and_margin(32e-6, 250e6, 16, PLANNED, F_REF)
    held = transfer.loop_figures(transfer.open_loop(transfer.FREQUENCIES, 32e-6, 250e6, 16, PLANNED, F_REF))
    assert 2.3e6 < sampled[0] < 2.5e6
    assert 0.93 < sampled[0] / held[0] < 0.98
    assert 1.5 < sampled[1] - held[1] < 3.5
    assert sampled[2] == pytest.approx(held[2], rel=0.01)


def test_divider_delay_costs_its_phase_at_crossover():
    _, margin, unity = transfer.bandwidth_and_margin(32e-6, 250e6, 16, PLANNED, F_REF)
    _, delayed, delayed_unity = transfer.bandwidth_and_margin(32e-6, 250e6, 16, PLANNED, F_REF, divider_delay=3e-9)
    assert delayed_unity == pytest.approx(unity, rel=0.01)
    assert margin - delayed == pytest.approx(360 * unity * 3e-9, abs=0.3)


def test_oscillator_lag_costs_its_phase_at_crossover():
    _, margin, unity = transfer.bandwidth_and_margin(32e-6, 250e6, 16, PLANNED, F_REF)
    _, lagged, _ = transfer.bandwidth_and_margin(32e-6, 250e6, 16, PLANNED, F_REF, tau_tuning=5e-9)
    assert margin - lagged == pytest.approx(math.degrees(math.atan(2 * math.pi * unity * 5e-9)), abs=0.3)


def test_charge_gain_scales_the_pump_current():
    scaled = transfer.bandwidth_and_margin(32e-6, 250e6, 16, PLANNED, F_REF, charge_gain=1.3)
    direct = transfer.bandwidth_and_margin(1.3 * 32e-6, 250e6, 16, PLANNED, F_REF)
    assert scaled == pytest.approx(direct, rel=1e-9)
    assert scaled[0] > 1.2 * transfer.bandwidth_and_margin(32e-6, 250e6, 16, PLANNED, F_REF)[0]


def test_packets_into_c2_and_the_third_pole_cost_little_phase_for_sampling():
    # an impulse-sampled loop has no hold, so its aliases alone take phase, and with C2 and the
    # third pole they fall fast: one cell at twice the current reads the same crossover and margin
    one = transfer.bandwidth_and_margin(64e-6, 250e6, 16, PLANNED, F_REF, cells=1)
    two = transfer.bandwidth_and_margin(32e-6, 250e6, 16, PLANNED, F_REF, cells=2)
    assert two[2] == pytest.approx(one[2], rel=0.01)
    assert two[1] == pytest.approx(one[1], abs=0.5)
    half = transfer.bandwidth_and_margin(32e-6, 250e6, 16, PLANNED, F_REF, cells=1)
    assert half[2] < 0.7 * two[2]


def test_filter_impedance_limits():
    low = transfer.filter_impedance(10.0, **PLANNED)
    high = transfer.filter_impedance(1e5, **PLANNED)
    # C1 and C2 in parallel at low frequency, R1 above the zero
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 10.0 * 32.4e-12), rel=0.01)
    assert abs(high) < abs(transfer.filter_impedance(1e4, **PLANNED))


@pytest.mark.parametrize("change", [dict(r1=0.0), dict(c2=-1e-12), dict(c3=None), dict(c1=float("nan"))])
def test_missing_or_wrong_filter_values_fail(change):
    values = dict(PLANNED)
    values.update(change)
    values = {key: value for key, value in values.items() if value is not None}
    with pytest.raises(ModelError):
        transfer.bandwidth_and_margin(32e-6, 250e6, 16, values, F_REF)


@pytest.mark.parametrize("icp, kvco, ratio, extra", [
    (0.0, 250e6, 16, {}), (32e-6, -250e6, 16, {}), (32e-6, float("nan"), 16, {}),
    (32e-6, 250e6, 16, dict(charge_gain=0.0)), (32e-6, 250e6, 16, dict(tau_tuning=-1e-9)),
    (32e-6, 250e6, 16, dict(divider_delay=float("nan"))),
])
def test_garbled_gain_fails(icp, kvco, ratio, extra):
    with pytest.raises(ModelError):
        transfer.bandwidth_and_margin(icp, kvco, ratio, PLANNED, F_REF, **extra)


def test_a_loop_with_no_crossing_in_the_sweep_fails():
    with pytest.raises(ModelError):
        transfer.bandwidth_and_margin(1e-15, 1.0, 16, PLANNED, F_REF)


def test_error_sequence_follows_the_recursion_of_the_r1_c1_loop():
    # h(n) = k (tau1 + n) gives e(n + 2) = (2 - k tau1 - k) e(n + 1) - (1 - k tau1) e(n), from e(0) = 1
    # and e(1) = 1 - k (tau1 + 1), for a reference step of 1 and a settled loop
    icp = 0.5 * critical_current(10e3, 30e-12)
    numerator, denominator = transfer.forward_polynomials(icp, 250e6, 16, SECOND_ORDER, F_REF)
    k, tau1 = packet_gain(icp, 250e6, 16, 30e-12), 10e3 * 30e-12 / PERIOD
    expected = [1.0, 1 - k * (tau1 + 1)]
    for _ in range(58):
        expected.append((2 - k * tau1 - k) * expected[-1] - (1 - k * tau1) * expected[-2])
    errors = transfer.error_sequence(numerator, denominator, 0.0, 60)
    assert errors == pytest.approx(expected, abs=1e-9)


def test_error_sequence_of_the_planned_loop_settles_to_zero():
    numerator, denominator = transfer.forward_polynomials(32e-6, 250e6, 16, PLANNED, F_REF)
    errors = transfer.error_sequence(numerator, denominator, 0.2, 2000)
    assert errors[0] == 1.0
    assert abs(errors[-1]) < 1e-3
    # a delay of more than one update leaves the first packets unanswered
    late = transfer.error_sequence(numerator, denominator, 1.2, 3)
    assert late[:2] == pytest.approx([1.0, 1.0])


def step_case():
    case = json.loads((Path(__file__).resolve().parent / "cases" / "phase_step_tt.json").read_text())
    values = behavioural.check_parameters(case["parameters"])
    f0, k, q, low, high = values["curves"][case["band"]]
    inside = min(max(case["vctrl"], low), high) - values["vmid"]
    trim = case["f_start"] / behavioural.band_frequency(values["curves"][case["band"]], values["vmid"], case["vctrl"])
    return case, values, trim * (k + 2 * q * inside)


@pytest.mark.parametrize("scale, agrees", [(1.0, True), (1.2, False), (2.0, False)])
def test_error_sequence_matches_the_ngspice_behavioural_step(scale, agrees):
    # errors of both cells in time order after a 100 ps reference lead, from the ngspice loop; its
    # own static offset from the UP and DN mismatch is taken off as the mean of the last 20 updates
    case, values, kvco = step_case()
    errors = np.asarray(case["errors"])
    icp = 0.5 * (values["icp_up"] + values["icp_dn"])
    filter_values = {key: values[key] for key in transfer.FILTER_KEYS}
    numerator, denominator = transfer.forward_polynomials(scale * icp, kvco, 16, filter_values, F_REF)
    model = transfer.error_sequence(numerator, denominator, values["divider_delay"] / PERIOD, errors.size, case["step"])
    deviation = np.max(np.abs(errors - np.mean(errors[-20:]) - model)) / case["step"]
    assert np.diff(case["times"]) == pytest.approx(PERIOD, rel=1e-3)
    assert (deviation < 0.03) == agrees
