import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pump_figures

SKEWS = pump_figures.SKEWS_PS[850]


def bench_log(current=32.0, offset_a_ps=4.0, offset_b_ps=-6.0, dead_ps=0.0, mismatch=0.0, cpu=12.5):
    """What the pump deck prints for ideal pumps of the given current, offset and dead zone."""
    gain = current * 1e-3
    lines = []
    for level in pump_figures.LEVELS_MV:
        lines.append(f"icp_up_ua_{level} = {current * (1 + mismatch / 2)}")
        lines.append(f"icp_dn_ua_{level} = {current * (1 - mismatch / 2)}")
    for cell, offset in (("a", offset_a_ps), ("b", offset_b_ps)):
        for level, skews in pump_figures.SKEWS_PS.items():
            # the offset grows towards the window ends, so each level has its own
            shift = offset * level / 850
            for skew in skews:
                # a dead zone shrinks the effective phase error by up to half its width on each side
                effective = 0.0 if abs(skew) <= dead_ps / 2 else skew - dead_ps / 2 * (1 if skew > 0 else -1)
                lines.append(f"charge_{cell}_fc_{level}_{pump_figures.skew_tag(skew)} = {gain * (effective + shift)}")
    timing = {"a": (2360.0, 2610.0, 2350.0, 2605.0), "b": (10380.0, 10640.0, 10370.0, 10630.0)}
    for cell, (up_rise, up_fall, dn_rise, dn_fall) in timing.items():
        lines += [f"upb_{cell}_fall_ps = {up_rise}", f"upb_{cell}_rise_ps = {up_fall}",
                  f"dn_{cell}_rise_ps = {dn_rise}", f"dn_{cell}_fall_ps = {dn_fall}"]
    lines.append(f"Total analysis time (seconds) = {cpu - 2.5}")
    lines.append(f"Total analysis time (seconds) = 2.5")
    return "\n".join(lines) + "\n"


def run_post(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pump_figures.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_offsets_gain_and_pulse_of_a_known_curve(tmp_path):
    (tmp_path / "run.log").write_text(bench_log())
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["static_offset_a_ps"] == pytest.approx(4.0, abs=1e-3)
    assert figures["static_offset_b_ps"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["static_offset_ps"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["static_offset_a_ps_v500"] == pytest.approx(4.0 * 500 / 850, abs=1e-3)
    assert figures["charge_gain_a_fc_per_ps"] == pytest.approx(0.032, rel=1e-6)
    assert figures["monotonic"] == 1
    assert figures["dead_zone_ps"] == 0
    assert figures["reset_pulse_a_ps"] == pytest.approx(245.0)
    assert figures["reset_pulse_b_ps"] == pytest.approx(250.0)
    assert figures["reset_pulse_ps"] == pytest.approx(247.5)
    assert figures["updn_mismatch_pct_850"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cpu_s"] == pytest.approx(12.5)


def test_the_larger_offset_is_kept_in_either_order(tmp_path):
    (tmp_path / "run.log").write_text(bench_log(offset_a_ps=-9.0, offset_b_ps=3.0))
    _, first = run_post(tmp_path)
    (tmp_path / "run.log").write_text(bench_log(offset_a_ps=3.0, offset_b_ps=-9.0))
    _, second = run_post(tmp_path)
    assert first["static_offset_ps"] == pytest.approx(-9.0, abs=1e-3)
    assert second["static_offset_ps"] == pytest.approx(-9.0, abs=1e-3)


def test_up_above_down_reads_positive(tmp_path):
    (tmp_path / "run.log").write_text(bench_log(mismatch=0.04))
    _, figures = run_post(tmp_path)
    assert figures["updn_mismatch_pct_500"] == pytest.approx(4.0, rel=1e-6)


def test_a_dead_zone_is_measured():
    charges = [0.032 * s if abs(s) > 5 else 0.0 for s in SKEWS]
    charges = [q - 0.032 * 5 if s > 5 else q + 0.032 * 5 if s < -5 else q for s, q in zip(SKEWS, charges)]
    assert pump_figures.dead_zone_ps(SKEWS, charges, 0.032) == 10
    assert pump_figures.monotonic(SKEWS, charges) == 0


def test_a_curve_that_turns_back_is_not_monotonic():
    charges = [0.032 * s for s in SKEWS]
    charges[4] = charges[3] - 0.01
    assert pump_figures.monotonic(SKEWS, charges) == 0
    assert pump_figures.monotonic(SKEWS, [0.032 * s for s in SKEWS]) == 1


def test_a_flat_step_gives_monotonic_zero(tmp_path):
    log = bench_log().replace(f"charge_b_fc_850_p5 = {0.032 * (5 - 6.0)}", f"charge_b_fc_850_p5 = {0.032 * (0 - 6.0)}")
    (tmp_path / "run.log").write_text(log)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["monotonic"] == 0
    assert figures["dead_zone_ps"] == 5


def test_a_missing_charge_fails(tmp_path):
    log = "\n".join(line for line in bench_log().splitlines() if not line.startswith("charge_a_fc_1200_p20"))
    (tmp_path / "run.log").write_text(log)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}


def test_a_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text(bench_log().replace("icp_dn_ua_850 = 32.0", "icp_dn_ua_850 = nan"))
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}


def test_no_run_fails(tmp_path):
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}


def test_a_pulse_that_ends_before_it_starts_fails():
    with pytest.raises(pump_figures.FigureError):
        pump_figures.overlap_ps(2400.0, 2300.0, 2350.0, 2605.0)


def test_a_log_without_analysis_time_fails(tmp_path):
    log = "\n".join(line for line in bench_log().splitlines() if not line.startswith("Total analysis time"))
    (tmp_path / "run.log").write_text(log)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}


def test_a_dead_zone_at_a_window_end_is_reported(tmp_path):
    log = bench_log(offset_a_ps=0.0, offset_b_ps=0.0)
    for skew in (-5, 5):
        tag = pump_figures.skew_tag(skew)
        log = log.replace(f"charge_a_fc_1200_{tag} = {0.032 * skew}", f"charge_a_fc_1200_{tag} = 0.0")
    (tmp_path / "run.log").write_text(log)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["monotonic"] == 0
    assert figures["dead_zone_ps"] == 10
