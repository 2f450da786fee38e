import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import behavioural
import calibration
from calibration import CalibrationError
from transfer import ModelError

from test_behavioural import VCTRL, linear_bands

CASES = ROOT / "tests" / "cases"


# pump code arithmetic

def test_multiplier_ends_and_steps():
    assert calibration.multiplier(0) == pytest.approx(8 / 15)
    assert calibration.multiplier(7) == pytest.approx(1.0)
    assert calibration.multiplier(31) == pytest.approx(8.0)
    steps = [calibration.multiplier(code + 1) / calibration.multiplier(code) for code in range(31)]
    assert min(steps) > 1
    assert max(steps) == pytest.approx(9 / 8)
    assert calibration.pump_current(7, 60e-6) == pytest.approx(7.5e-6)


@pytest.mark.parametrize("difference, target, expected", [
    # 10 counts: M(29) = 6.4 is the last within 6.8, M(30) = 64 / 9 is not
    (10, 68, (29, False)),
    (64, 68, (7, False)),
    (2, 68, (31, True)),
    (0, 68, (31, True)),
    # 8 / 15 is the least multiple, so 128 counts or more ask for less than code 0
    (128, 68, (0, True)),
    (127, 68, (0, False)),
])
def test_gain_code_known_answers(difference, target, expected):
    assert calibration.gain_code(difference, target) == expected


@pytest.mark.parametrize("difference, target", [(1024, 68), (10, 0), (10.0, 68), (10, "68")])
def test_gain_code_refuses_what_the_logic_cannot_hold(difference, target):
    with pytest.raises(CalibrationError):
        calibration.gain_code(difference, target)


def test_gain_code_matches_the_logic_bench_sweep():
    # the lines of a logic bench run (signoff sim logic --corner tt at 31fcf43)
    text = (CASES / "logic_gain_codes.txt").read_text()
    target = int(text.splitlines()[0].split("=")[1])
    assert len(calibration.logic_lines(text)) == 300
    assert calibration.check_logic(text, target) == []
    assert calibration.check_logic(text, target + 3) != []


@pytest.mark.parametrize("text", ["", "gain_target = 68\n", "gain_code difference=12 code=twelve at_end=0\n",
                                  "gain_code difference=12 code=29\n"])
def test_missing_or_garbled_logic_lines_fail(text):
    with pytest.raises(CalibrationError):
        calibration.check_logic(text, 68)


def test_a_wrong_logic_line_is_reported():
    assert calibration.check_logic("gain_code difference=10 code=30 at_end=0\n", 68) == [(10, 30, 0, (29, False))]


def test_gain_code_matches_the_rtl_module_through_icarus(tmp_path):
    image = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "gain_code_probe", "-o", str(image), str(CASES / "gain_code_probe.sv"),
                    str(calibration.CONTROL_SOURCE)], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    lines = [line.split()[1:] for line in output.splitlines() if line.startswith("probe ")]
    assert len(lines) == 2048
    for difference, target, code, at_end in ([int(field) for field in line] for line in lines):
        assert calibration.gain_code(difference, target) == (code, bool(at_end)), (difference, target)


# GAIN_TARGET from the RTL

def test_gain_target_is_read_from_the_rtl():
    assert calibration.gain_target() > 0


@pytest.mark.parametrize("text, expected", [
    ("module m;\n  localparam int GAIN_TARGET = 74;\nendmodule\n", 74),
    ("localparam GAIN_TARGET = 7'd90;\n", 90),
])
def test_gain_target_forms(tmp_path, text, expected):
    path = tmp_path / "ctrl.sv"
    path.write_text(text)
    assert calibration.gain_target(path) == expected


@pytest.mark.parametrize("text", ["module m;\nendmodule\n", "localparam int GAIN_TARGET = 68;\nlocalparam int GAIN_TARGET = 70;\n",
                                  "localparam int GAIN_TARGET = TARGET_BASE + 2;\n", "localparam int GAIN_TARGET = 0;\n"])
def test_an_absent_double_or_unreadable_target_fails(tmp_path, text):
    path = tmp_path / "ctrl.sv"
    path.write_text(text)
    with pytest.raises(CalibrationError):
        calibration.gain_target(path)


def test_a_missing_rtl_file_fails(tmp_path):
    with pytest.raises(CalibrationError):
        calibration.gain_target(tmp_path / "absent.sv")


# counts

def test_window_counts_at_ratio_16_and_12():
    # fb_fast at 125 MHz counts exactly 128 in 64 reference cycles
    assert calibration.window_counts(1e9, 16, 62.5e6) == [128]
    assert calibration.window_counts(750e6, 12, 62.5e6) == [128]
    # 1.01 GHz gives 129.28 periods, so 129 or 130 edges
    assert calibration.window_counts(1.01e9, 16, 62.5e6) == [129, 130]


def test_differences_span_both_counts():
    # 131.2 and 120.8 periods: 11 to 13 counts apart
    assert calibration.differences(1.025e9, 0.94375e9, 16, 62.5e6) == [10, 11, 12]
    assert calibration.differences(1.0e9, 0.90625e9, 16, 62.5e6) == [12]


@pytest.mark.parametrize("frequency, ratio", [(0.0, 16), (float("nan"), 16), (1e9, 15)])
def test_garbled_count_inputs_fail(frequency, ratio):
    with pytest.raises(CalibrationError):
        calibration.window_counts(frequency, ratio, 62.5e6)


# loop sweep at the calibrated codes

def parameters(**changes):
    values = dict(band_vctrl=VCTRL, band_freq=linear_bands(), icp_up=60e-6, icp_dn=60e-6, reset_delay=200e-12,
                  divider_delay=1e-9, corrector_delay=2.8e-9, r1=10e3, c1=30e-12, c2=2e-12, r3=10e3, c3=0.4e-12,
                  tau_bias=15e-6, tau_settle=0.22e-6, vmid=0.85, vctrl_low=0.53, vctrl_high=1.17, charge_gain=1.0,
                  tau_tuning=1e-9)
    values.update(changes)
    return values


def test_the_sweep_runs_each_band_at_the_code_its_counts_give():
    sweep = behavioural.loop_sweep(parameters(), target=68)
    band_16 = [case for case in sweep["cases"] if case["ratio"] == 16]
    # band 6 at 250 MHz/V: 1.0625 and 0.9375 GHz at vmid +- 0.25 V give 136 - 120 = 16 counts
    assert [case["band"] for case in band_16] == [6]
    assert band_16[0]["differences"] == [16]
    assert band_16[0]["code"] == calibration.gain_code(16, 68)[0]
    assert band_16[0]["icp"] == pytest.approx(60e-6 * calibration.multiplier(band_16[0]["code"]) / 8)
    assert sweep["target"] == 68


def test_the_code_holds_the_bandwidth_against_the_oscillator_gain():
    # twice the gain without calibration would lift the bandwidth by far more than the code step
    low = behavioural.loop_sweep(parameters(band_freq=linear_bands(kvco=200e6)), target=68)
    high = behavioural.loop_sweep(parameters(band_freq=linear_bands(kvco=400e6)), target=68)
    assert high["bw_max_mhz"] / low["bw_max_mhz"] < 1.25


def test_a_larger_target_widens_the_loop():
    low = behavioural.loop_sweep(parameters(), target=68)
    high = behavioural.loop_sweep(parameters(), target=120)
    assert high["bw_min_mhz"] > 1.3 * low["bw_min_mhz"]


def test_lock_points_outside_the_judged_window_are_left_out():
    # the trip levels reach 0.45 and 1.25 V, the band table only 0.55 to 1.15 V: 1000 MHz in band 7 would
    # lock at 0.52 V, between the trip level and the judged edge
    wide = parameters(vctrl_low=0.45, vctrl_high=1.25)
    values = behavioural.check_parameters(wide)
    assert behavioural.lock_point(values, 7, 1e9) is not None
    sweep = behavioural.loop_sweep(values, target=68)
    assert (16, 7) not in {(case["ratio"], case["band"]) for case in sweep["cases"]}


@pytest.mark.parametrize("steep", [5, 6])
def test_the_worst_margin_is_found_in_either_band(steep):
    rows = linear_bands()
    # a steep band counts more, so it calibrates lower; the slow lag makes it the worst either way
    rows[steep] = [1e9 + 400e6 * (v - 0.85) for v in VCTRL]
    sweep = behavioural.loop_sweep(parameters(band_freq=rows, tau_tuning=4e-9), target=68)
    cases = sweep["cases"]
    assert sweep["pm_min_deg"] == pytest.approx(min(case["margin"] for case in cases))
    assert sweep["bw_max_mhz"] * 1e6 == pytest.approx(max(case["bandwidth"] for case in cases))
    assert (16, steep) in {(case["ratio"], case["band"]) for case in cases}


def test_counts_from_the_other_end_set_the_code():
    cold = behavioural.check_parameters(parameters(band_freq=linear_bands(kvco=300e6)))
    hot = behavioural.check_parameters(parameters(band_freq=linear_bands(kvco=200e6)))
    own = behavioural.loop_sweep(hot, target=68)
    crossed = behavioural.loop_sweep(hot, target=68, counted=cold)
    # a code found at the higher gain gives less current, so a narrower loop
    assert crossed["bw_min_mhz"] < own["bw_min_mhz"]
    assert {case["code"] for case in crossed["cases"]} != {case["code"] for case in own["cases"]}


@pytest.mark.parametrize("key", ["charge_gain", "tau_tuning"])
def test_the_new_parameters_are_required(key):
    values = parameters()
    del values[key]
    with pytest.raises(ModelError, match=key):
        behavioural.check_parameters(values)


@pytest.mark.parametrize("change", [dict(charge_gain=13.0), dict(charge_gain=-1.2), dict(tau_tuning=2.0),
                                    dict(tau_tuning=-1e-9), dict(charge_gain="1.2")])
def test_garbled_new_parameters_fail(change):
    with pytest.raises(ModelError):
        behavioural.check_parameters(parameters(**change))
