import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import transfer
from transfer import ModelError

# R1 and C1 alone: the textbook type-2, second-order loop
SECOND_ORDER = dict(r1=10e3, c1=30e-12, c2=1e-18, r3=1e-3, c3=1e-18)
PLANNED = dict(r1=10e3, c1=30e-12, c2=2e-12, r3=10e3, c3=0.4e-12)


def textbook(icp, kvco, ratio, r1, c1):
    wn = math.sqrt(icp * kvco / (ratio * c1))
    zeta = r1 * c1 * wn / 2
    a = 1 + 2 * zeta ** 2
    bandwidth = wn * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)
    unity = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin = math.degrees(math.atan(unity * r1 * c1))
    return bandwidth, margin, unity / (2 * math.pi)


def test_second_order_loop_matches_the_textbook():
    bandwidth, margin, unity = transfer.bandwidth_and_margin(32e-6, 250e6, 16, SECOND_ORDER, 62.5e6, cells=1, delay=0.0)
    expected = textbook(32e-6, 250e6, 16, 10e3, 30e-12)
    assert bandwidth == pytest.approx(expected[0], rel=0.01)
    assert margin == pytest.approx(expected[1], abs=0.3)
    assert unity == pytest.approx(expected[2], rel=0.01)


def test_two_cells_double_the_detector_gain():
    one = transfer.bandwidth_and_margin(64e-6, 250e6, 16, SECOND_ORDER, 62.5e6, cells=1, delay=0.0)
    two = transfer.bandwidth_and_margin(32e-6, 250e6, 16, SECOND_ORDER, 62.5e6, cells=2, delay=0.0)
    assert two == pytest.approx(one, rel=1e-9)


def test_delay_takes_its_phase_at_crossover():
    _, margin, unity = transfer.bandwidth_and_margin(32e-6, 250e6, 16, SECOND_ORDER, 62.5e6, cells=1, delay=0.0)
    _, delayed, delayed_unity = transfer.bandwidth_and_margin(32e-6, 250e6, 16, SECOND_ORDER, 62.5e6, cells=1, delay=20e-9)
    assert delayed_unity == pytest.approx(unity, rel=1e-3)
    assert margin - delayed == pytest.approx(360 * unity * 20e-9, abs=0.1)


def test_update_delay_is_half_the_update_interval_plus_the_divider():
    assert transfer.update_delay(62.5e6) == pytest.approx(4e-9)
    assert transfer.update_delay(62.5e6, cells=1, divider_delay=1e-9) == pytest.approx(9e-9)


def test_third_pole_and_c2_cost_margin_and_lift_the_bandwidth():
    plain = transfer.bandwidth_and_margin(32e-6, 250e6, 16, SECOND_ORDER, 62.5e6, cells=2)
    full = transfer.bandwidth_and_margin(32e-6, 250e6, 16, PLANNED, 62.5e6, cells=2)
    assert full[1] < plain[1] - 5
    # the planned loop: about 2.5 MHz and 54 deg with the 4 ns update delay
    assert 2.3e6 < full[0] < 2.8e6
    assert 50 < full[1] < 58


def test_bandwidth_rises_with_gain():
    low = transfer.bandwidth_and_margin(32e-6, 200e6, 16, PLANNED, 62.5e6)[0]
    high = transfer.bandwidth_and_margin(32e-6, 300e6, 16, PLANNED, 62.5e6)[0]
    assert high > 1.3 * low


def test_filter_impedance_limits():
    low = transfer.filter_impedance(10.0, **PLANNED)
    high = transfer.filter_impedance(1e5, **PLANNED)
    # C1 and C2 in parallel at low frequency, R1 above the zero
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 10.0 * 32.4e-12), rel=0.01)
    assert abs(high) < abs(transfer.filter_impedance(1e4, **PLANNED))


@pytest.mark.parametrize("change", [dict(r1=0.0), dict(c2=-1e-12), dict(c3=None)])
def test_missing_or_wrong_filter_values_fail(change):
    values = dict(PLANNED)
    values.update(change)
    values = {key: value for key, value in values.items() if value is not None}
    with pytest.raises(ModelError):
        transfer.bandwidth_and_margin(32e-6, 250e6, 16, values, 62.5e6)


@pytest.mark.parametrize("icp, kvco, ratio", [(0.0, 250e6, 16), (32e-6, -250e6, 16), (32e-6, float("nan"), 16)])
def test_garbled_gain_fails(icp, kvco, ratio):
    with pytest.raises(ModelError):
        transfer.bandwidth_and_margin(icp, kvco, ratio, PLANNED, 62.5e6)


def test_a_loop_with_no_crossing_in_the_sweep_fails():
    with pytest.raises(ModelError):
        transfer.bandwidth_and_margin(1e-15, 1.0, 16, PLANNED, 62.5e6)
