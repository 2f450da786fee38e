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
    assert spur.cycle_charge(t, current, 0.5e-9) == pytest.approx(5e-15)
    with pytest.raises(spur.SpurError):
        spur.cycle_charge(t, current, 10e-9)


def detector_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_or_garbled_detector_output_fails(tmp_path):
    plan = [(0.49, -50e-12)]
    with pytest.raises(MeasureError):
        spur.read_charges(tmp_path / "absent.txt", plan, [4e-9], [4e-9, 11.84e-9], 1.8)
    garbled = detector_table(tmp_path / "garbled.txt", [
        "time v(ref_p) v(ref_n) v(fb_p) v(fb_n) i(vq_a) i(vq_b)", "0 0 1.8 0 1.8 0 0", "1e-9 0 1.8 nan 1.8 0 0"])
    with pytest.raises(MeasureError):
        spur.read_charges(garbled, plan, [4e-9], [4e-9, 11.84e-9], 1.8)
    short = detector_table(tmp_path / "short.txt", ["time v(ref_p) v(fb_p) i(vq_a)", "0 0 0 0", "1e-9 0 0 0"])
    with pytest.raises(MeasureError):
        spur.read_charges(short, plan, [4e-9], [4e-9, 11.84e-9], 1.8)


def test_detector_output_without_edges_fails(tmp_path):
    flat = detector_table(tmp_path / "flat.txt", [
        "time v(ref_p) v(ref_n) v(fb_p) v(fb_n) i(vq_a) i(vq_b)", "0 0 1.8 0 1.8 0 0", "40e-9 0 1.8 0 1.8 0 0"])
    with pytest.raises(spur.SpurError):
        spur.read_charges(flat, [(0.49, -50e-12)], [4e-9], [4e-9, 11.84e-9], 1.8)


def test_calibrated_code_takes_larger_current():
    target = 52
    code, picked = spur.calibrated_code(1.03e9 + 180e6, 1.03e9 - 180e6, target)
    assert code == max(picked)
    assert all(c <= code for c in picked)


def test_corrector_drivers_come_from_the_cell(tmp_path):
    lines = spur.block_runs.corrector_drivers()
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
        spur.block_runs.corrector_drivers(path=short)
    with pytest.raises(spur.SimulationError):
        spur.block_runs.corrector_drivers(path=tmp_path / "absent.spice")
