import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import calibration  # noqa: E402
import drift  # noqa: E402
import osc_schedule  # noqa: E402
import transfer  # noqa: E402

# band centres at vmid and -40 C; 750, 875 and 1000 MHz sit exactly on bands 1, 3 and 5
CENTRES_MHZ = [700, 750, 810, 875, 935, 1000, 1080, 1165]
V_LOW, V_HIGH, VMID = 0.55, 1.10, 0.85

# every band gains 40 % of its vmid frequency per volt at -40 C
SLOPE = 0.4
TARGET = 68
FILTER = dict(r1=10e3, c1=30e-12, c2=2e-12, r3=10e3, c3=0.4e-12)
CURRENT_UA = {-40: 60.0, 125: 66.0}
HELD = dict(charge_gain=1.1, tau_tuning=1e-9, divider_delay=1.5e-9)


def expected_margin(drop):
    # a band centred on the target at -40 C needs vctrl above vmid by (1 / (1 - drop) - 1) / SLOPE at 125 C
    return 1e3 * (V_HIGH - VMID - (1 / (1 - drop) - 1) / SLOPE)


def write_log(folder, corner, temperature, drop, gain=1.0):
    scale = 1 - drop if temperature == 125 else 1.0
    slope = SLOPE * gain if temperature == 125 else SLOPE
    lines = [f"window_low_v = {V_LOW}", f"window_high_v = {V_HIGH}", f"vmid_v = {VMID}"]
    for band, centre in enumerate(CENTRES_MHZ):
        for label, vctrl in osc_schedule.levels(V_LOW, V_HIGH, VMID):
            lines.append(f"f_b{band}_{label}_mhz = {centre * scale * (1 + slope * (vctrl - VMID)):.12g}")
    lines += [f"icp_up_ua = {CURRENT_UA[temperature]}", f"icp_dn_ua = {CURRENT_UA[temperature]}",
              f"r1_kohm = {FILTER['r1'] / 1e3}", f"c1_pf = {FILTER['c1'] * 1e12}", f"c2_pf = {FILTER['c2'] * 1e12}",
              f"r3_kohm = {FILTER['r3'] / 1e3}", f"c3_pf = {FILTER['c3'] * 1e12}"]
    path = folder / "spec" / "osc" / f"{corner}_temp_{temperature}" / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def build(tmp_path, drops, gains=(1.0, 1.0, 1.0)):
    folder = tmp_path / "build"
    for corner, drop, gain in zip(drift.CORNERS, drops, gains):
        for temperature in drift.TEMPERATURES:
            write_log(folder, corner, temperature, drop, gain)
        path = folder / "spec" / "model" / corner / "model_parameters.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(dict(HELD, vmid=VMID)))
    return folder


def pending(tmp_path, listed, gain_listed=False):
    path = tmp_path / "pending"
    rows = ["bazlo:spec:jitter                 not built", "spur                              not built"]
    if listed:
        rows.append("search_residual                   bands leave the window after drift")
    if gain_listed:
        rows.append("gain_drift                        calibrated bandwidth leaves its window after drift")
    path.write_text("\n".join(rows) + "\n")
    return path


def run(folder, pending_path, capsys, target=TARGET):
    status = drift.main([str(folder), "--pending", str(pending_path), "--gain-target", str(target)])
    captured = capsys.readouterr()
    figures = dict(re.findall(r"^((?:drift_margin|gain_drift)\w*) = (\S+)$", captured.out, re.M))
    return status, {name: float(value) for name, value in figures.items()}, captured


def gain_lines(text):
    pattern = r"^(?:miss: )?(\w+) (\d+) MHz, band (\d), code (\d+) found at (-?\d+) C: (\S+) MHz, (\S+) deg at (-?\d+) C$"
    return [dict(corner=corner, target=int(target), band=int(band), code=int(code), start=int(start),
                 bandwidth=float(bandwidth), margin=float(margin), end=int(end))
            for corner, target, band, code, start, bandwidth, margin, end in re.findall(pattern, text, re.M)]


# band search

def test_the_search_picks_the_band_that_holds_the_target_at_vmid():
    at_vmid = [centre * 1e6 for centre in CENTRES_MHZ]
    assert drift.picks(at_vmid, 750e6) == [1]
    assert drift.picks(at_vmid, 875e6) == [3]
    assert drift.picks(at_vmid, 1000e6) == [5]


def test_a_count_that_can_fall_either_side_allows_both_bands():
    # band 4 counts 62 or 63 and band 5 counts 66 or 67 in the doubled window, so 63 against 66 keeps band 5
    at_vmid = [700e6, 750e6, 810e6, 875e6, 970e6, 1035e6, 1100e6, 1165e6]
    assert drift.picks(at_vmid, 1000e6) == [4, 5]


def test_the_doubled_last_windows_resolve_a_close_pair():
    # band 5 counts 66 or 67 and band 4 counts 60 or 61 of 64; in windows of 32 they would count 33 or 34 and 30 or 31
    at_vmid = [700e6, 750e6, 810e6, 875e6, 940e6, 1040e6, 1080e6, 1165e6]
    assert drift.picks(at_vmid, 1000e6) == [5]


def test_a_target_beyond_the_end_bands_picks_the_end_band():
    at_vmid = [centre * 1e6 for centre in CENTRES_MHZ]
    assert drift.picks(at_vmid, 1500e6) == [7]
    assert drift.picks(at_vmid, 500e6) == [0]


def test_the_search_window_matches_the_logic():
    source = (ROOT / "rtl" / "bazlo_ctrl.sv").read_text()
    assert re.search(r"localparam int SEARCH_WINDOW = (\d+);", source).group(1) == str(drift.SEARCH_WINDOW)
    assert "search_step >= 2'd2 ? 10'(4 * SEARCH_WINDOW) : 10'(2 * SEARCH_WINDOW)" in source
    assert "window_start_fast   <= 1'b1;" in source


# margins

def test_a_band_drifting_two_percent_keeps_its_known_margin(tmp_path, capsys):
    folder = build(tmp_path, (0.02, 0.02, 0.02))
    status, figures, captured = run(folder, pending(tmp_path, False), capsys)
    assert status == 0
    for corner in drift.CORNERS:
        assert figures[f"drift_margin_{corner}_mv"] == pytest.approx(expected_margin(0.02), abs=1e-3)
    assert figures["drift_margin_mv"] == pytest.approx(198.9796, abs=1e-3)
    assert "+250.0 mV at -40 C, +199.0 mV at 125 C" in captured.out
    assert "miss:" not in captured.out


@pytest.mark.parametrize("drops", [(0.03, 0.01, 0.02), (0.01, 0.02, 0.03)], ids=["worst_first", "worst_last"])
def test_the_worst_corner_in_either_order(tmp_path, capsys, drops):
    folder = build(tmp_path, drops)
    status, figures, _ = run(folder, pending(tmp_path, False), capsys)
    assert status == 0
    for corner, drop in zip(drift.CORNERS, drops):
        assert figures[f"drift_margin_{corner}_mv"] == pytest.approx(expected_margin(drop), abs=1e-3)
    assert figures["drift_margin_mv"] == pytest.approx(expected_margin(max(drops)), abs=1e-3)


# listed misses

def test_an_unlisted_miss_fails(tmp_path, capsys):
    folder = build(tmp_path, (0.02, 0.10, 0.02))
    status, figures, captured = run(folder, pending(tmp_path, False), capsys)
    assert status == 1
    assert figures["drift_margin_ss_mv"] == pytest.approx(expected_margin(0.10), abs=1e-3)
    assert figures["drift_margin_ss_mv"] < 0
    assert figures["drift_margin_tt_mv"] > 0
    assert "miss: ss 1000 MHz, band 5 picked at -40 C" in captured.out
    assert "above the window" in captured.out
    assert "not listed" in captured.out


def test_a_listed_miss_passes(tmp_path, capsys):
    folder = build(tmp_path, (0.02, 0.10, 0.02))
    status, _, captured = run(folder, pending(tmp_path, True), capsys)
    assert status == 0
    assert "miss: ss" in captured.out
    assert "listed in" in captured.out


def test_a_listed_row_without_a_miss_fails(tmp_path, capsys):
    folder = build(tmp_path, (0.02, 0.02, 0.02))
    status, _, captured = run(folder, pending(tmp_path, True), capsys)
    assert status == 1
    assert "must be removed" in captured.out


def test_a_missing_pending_list_fails(tmp_path, capsys):
    folder = build(tmp_path, (0.02, 0.02, 0.02))
    status, _, captured = run(folder, tmp_path / "absent", capsys)
    assert status == 2
    assert "pending list" in captured.err


# unreadable inputs

def test_a_missing_log_fails(tmp_path, capsys):
    folder = build(tmp_path, (0.02, 0.02, 0.02))
    (folder / "spec" / "osc" / "ss_temp_125" / "command.log").unlink()
    status, figures, captured = run(folder, pending(tmp_path, False), capsys)
    assert status == 2
    assert figures == {}
    assert "ss_temp_125" in captured.err


def test_a_garbled_log_fails(tmp_path, capsys):
    folder = build(tmp_path, (0.02, 0.02, 0.02))
    path = folder / "spec" / "osc" / "ff_temp_-40" / "command.log"
    path.write_text(path.read_text().replace("f_b3_vmid_mhz = 875", "f_b3_vmid_mhz = 8x75"))
    status, figures, captured = run(folder, pending(tmp_path, True), capsys)
    assert status == 2
    assert figures == {}
    assert "f_b3_vmid_mhz = 8x75 is not a number" in captured.err


def test_a_band_without_a_step_inside_the_window_fails(tmp_path, capsys):
    folder = build(tmp_path, (0.02, 0.02, 0.02))
    path = folder / "spec" / "osc" / "tt_temp_-40" / "command.log"
    kept = [line for line in path.read_text().splitlines() if not line.startswith("f_b6_vmid_p150_mhz")]
    path.write_text("\n".join(kept) + "\n")
    status, _, captured = run(folder, pending(tmp_path, True), capsys)
    assert status == 2
    assert "no f_b6_vmid_p150_mhz" in captured.err


def test_a_missing_window_fails(tmp_path, capsys):
    folder = build(tmp_path, (0.02, 0.02, 0.02))
    path = folder / "spec" / "osc" / "tt_temp_125" / "command.log"
    path.write_text(path.read_text().replace("window_high_v", "window_top_v"))
    status, _, captured = run(folder, pending(tmp_path, True), capsys)
    assert status == 2
    assert "no window_high_v" in captured.err


def test_the_script_exits_with_its_status(tmp_path):
    folder = build(tmp_path, (0.02, 0.10, 0.02))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "drift.py"), str(folder),
                             "--pending", str(pending(tmp_path, False))], capture_output=True, text=True)
    assert result.returncode == 1
    assert "drift_margin_mv = " in result.stdout


# calibrated gain across temperature

def test_a_code_found_cold_sets_the_hot_bandwidth(tmp_path, capsys):
    # ss band 5 at 1000 MHz has 400 MHz/V cold and 240 MHz/V hot. Cold, vmid -+ 0.25 V give 900 and
    # 1100 MHz, 115.2 and 140.8 periods of fb_fast, so 24 to 26 counts and codes 19 and 18 at a target
    # of 68; hot, 940 and 1060 MHz give 14 to 16 counts and codes 23 to 25
    folder = build(tmp_path, (0.0, 0.0, 0.0), (1.0, 0.6, 1.0))
    status, figures, captured = run(folder, pending(tmp_path, False, gain_listed=True), capsys)
    lines = [line for line in gain_lines(captured.out) if line["corner"] == "ss" and line["band"] == 5
             and line["target"] == 1000]
    cold = {line["code"] for line in lines if line["start"] == -40}
    hot = {line["code"] for line in lines if line["start"] == 125}
    assert cold == {18, 19} and hot == {23, 24, 25}
    assert {calibration.gain_code(difference, TARGET)[0] for difference in (24, 25, 26)} == cold

    numerator_icp = CURRENT_UA[125] * 1e-6 * calibration.multiplier(18) / 8
    expected = transfer.bandwidth_and_margin(numerator_icp, 0.6 * SLOPE * 1e9, 16, FILTER, 62.5e6, 2,
                                             HELD["divider_delay"], HELD["tau_tuning"], HELD["charge_gain"])
    found = [line for line in lines if line["start"] == -40 and line["end"] == 125 and line["code"] == 18]
    assert found[0]["bandwidth"] == pytest.approx(expected[0] / 1e6, abs=0.006)
    assert found[0]["margin"] == pytest.approx(expected[1], abs=0.06)
    assert figures["gain_drift_bw_min_ss_mhz"] == pytest.approx(min(line["bandwidth"] for line in gain_lines(
        captured.out) if line["corner"] == "ss"), abs=0.006)


@pytest.mark.parametrize("gains", [(0.5, 0.8, 0.9), (0.9, 0.8, 0.5)], ids=["worst_first", "worst_last"])
def test_the_widest_and_narrowest_calibrated_loops_in_either_order(tmp_path, capsys, gains):
    folder = build(tmp_path, (0.0, 0.0, 0.0), gains)
    _, figures, captured = run(folder, pending(tmp_path, False, gain_listed=True), capsys)
    lines = gain_lines(captured.out)
    for corner in drift.CORNERS:
        chosen = [line["bandwidth"] for line in lines if line["corner"] == corner]
        assert figures[f"gain_drift_bw_min_{corner}_mhz"] == pytest.approx(min(chosen), abs=0.006)
        assert figures[f"gain_drift_bw_max_{corner}_mhz"] == pytest.approx(max(chosen), abs=0.006)
    worst = drift.CORNERS[gains.index(0.5)]
    assert figures["gain_drift_bw_min_mhz"] == figures[f"gain_drift_bw_min_{worst}_mhz"]
    assert figures["gain_drift_bw_max_mhz"] == figures[f"gain_drift_bw_max_{worst}_mhz"]
    assert figures["gain_drift_bw_min_mhz"] < min(figures[f"gain_drift_bw_min_{corner}_mhz"]
                                                  for corner in drift.CORNERS if corner != worst) - 0.1


def test_an_unlisted_gain_miss_fails_and_a_listed_one_passes(tmp_path, capsys):
    folder = build(tmp_path, (0.0, 0.0, 0.0), (1.0, 0.5, 1.0))
    status, figures, captured = run(folder, pending(tmp_path, False), capsys)
    assert status == 1
    assert figures["gain_drift_bw_max_ss_mhz"] > 4.5
    assert "miss: ss 1000 MHz, band 5, code 2" in captured.out
    assert "gain_drift is not listed" in captured.out
    status, _, captured = run(folder, pending(tmp_path, False, gain_listed=True), capsys)
    assert status == 0
    assert "listed in the pending list as gain_drift" in captured.out


def test_a_listed_gain_row_without_a_miss_fails(tmp_path, capsys):
    folder = build(tmp_path, (0.0, 0.0, 0.0))
    status, _, captured = run(folder, pending(tmp_path, False, gain_listed=True), capsys)
    assert status == 1
    assert "gain_drift row must be removed" in captured.out


def test_the_gain_target_comes_from_the_rtl_without_the_option(tmp_path, capsys):
    folder = build(tmp_path, (0.0, 0.0, 0.0))
    drift.main([str(folder), "--pending", str(pending(tmp_path, False, gain_listed=True))])
    assert f"gain target {calibration.gain_target()}" in capsys.readouterr().out


@pytest.mark.parametrize("change", [
    ("osc", "icp_dn_ua = 66.0", ""), ("osc", "r1_kohm = 10.0", "r1_kohm = ten"), ("osc", "c2_pf = 2.0", "c2_pf = -2.0"),
    ("model", "tau_tuning", "tau_lag"), ("model", "{", "["), ("model", None, None),
], ids=["current_missing", "resistor_garbled", "capacitor_negative", "lag_missing", "json_garbled", "json_missing"])
def test_missing_or_garbled_gain_inputs_fail(tmp_path, capsys, change):
    folder = build(tmp_path, (0.0, 0.0, 0.0))
    where, old, new = change
    if where == "osc":
        path = folder / "spec" / "osc" / "ff_temp_125" / "command.log"
    else:
        path = folder / "spec" / "model" / "ff" / "model_parameters.json"
    if old is None:
        path.unlink()
    else:
        path.write_text(path.read_text().replace(old, new, 1))
    status, _, captured = run(folder, pending(tmp_path, False), capsys)
    assert status == 2
    assert "drift check cannot run" in captured.err
