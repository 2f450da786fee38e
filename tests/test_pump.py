import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pump_figures

SKEWS = pump_figures.SKEWS_PS[850]


def bench_log(current=32.0, offset_a_ps=4.0, offset_b_ps=-6.0, dead_ps=0.0, mismatch=0.0, cpu=12.5, gain=1.0,
              offsets_of_code=None):
    """What the pump deck prints for ideal pumps of the given current, offset, dead zone and charge gain.

    Each code's current is its M(g) times the current given for code 7.
    """
    lines = []
    for code in pump_figures.CODES + (pump_figures.UNIT_CODE,):
        scale = 2 ** (code >> 3) * 8 / (15 - (code & 7))
        levels = pump_figures.LEVELS_MV if code in pump_figures.CODES else (pump_figures.MID_MV,)
        for level in levels:
            lines.append(f"icp_up_ua_{level}_g{code} = {current * scale * (1 + mismatch / 2)}")
            lines.append(f"icp_dn_ua_{level}_g{code} = {current * scale * (1 - mismatch / 2)}")
        if code not in pump_figures.CODES:
            continue
        slope = current * scale * 1e-3
        cell_offsets = (offsets_of_code or {}).get(code, (offset_a_ps, offset_b_ps))
        for cell, offset in zip(pump_figures.CELLS, cell_offsets):
            for level, skews in pump_figures.SKEWS_PS.items():
                # the offset grows towards the window ends, so each level has its own
                shift = offset * level / 850
                for skew in skews:
                    # a dead zone shrinks the effective phase error by up to half its width on each side
                    effective = 0.0 if abs(skew) <= dead_ps / 2 else skew - dead_ps / 2 * (1 if skew > 0 else -1)
                    charge = slope * (gain * effective + shift)
                    lines.append(f"charge_{cell}_fc_{level}_{pump_figures.skew_tag(skew)}_g{code} = {charge}")
    timing = {"a": (2360.0, 2610.0, 2350.0, 2605.0), "b": (10380.0, 10640.0, 10370.0, 10630.0)}
    for cell, (up_rise, up_fall, dn_rise, dn_fall) in timing.items():
        lines += [f"up_{cell}_rise_ps = {up_rise}", f"up_{cell}_fall_ps = {up_fall}",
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
    assert figures["static_offset_a_ps_g31"] == pytest.approx(4.0, abs=1e-3)
    assert figures["static_offset_b_ps_g0"] == pytest.approx(-6.0, abs=1e-3)
    # the window's upper end has the largest offset
    assert figures["static_offset_ps"] == pytest.approx(-6.0 * 1150 / 850, abs=1e-3)
    assert figures["static_offset_a_ps_v550_g15"] == pytest.approx(4.0 * 550 / 850, abs=1e-3)
    assert figures["charge_gain_a_fc_per_ps_g31"] == pytest.approx(0.256, rel=1e-5)
    assert figures["charge_gain_a_fc_per_ps_g0"] == pytest.approx(0.032 * 8 / 15, rel=1e-5)
    assert figures["charge_gain_factor_b_g15"] == pytest.approx(1.0, rel=1e-6)
    assert figures["icp_unit_ua"] == pytest.approx(32.0)
    assert figures["icp_ua_g31"] == pytest.approx(256.0)
    assert figures["monotonic"] == 1
    assert figures["dead_zone_ps"] == 0
    assert figures["reset_pulse_a_ps"] == pytest.approx(245.0)
    assert figures["reset_pulse_b_ps"] == pytest.approx(250.0)
    assert figures["reset_pulse_ps"] == pytest.approx(247.5)
    assert figures["updn_mismatch_pct_850_g15"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cpu_s"] == pytest.approx(12.5)


def test_the_larger_offset_is_kept_in_either_order(tmp_path):
    (tmp_path / "run.log").write_text(bench_log(offset_a_ps=-9.0, offset_b_ps=3.0))
    _, first = run_post(tmp_path)
    (tmp_path / "run.log").write_text(bench_log(offset_a_ps=3.0, offset_b_ps=-9.0))
    _, second = run_post(tmp_path)
    assert first["static_offset_ps"] == pytest.approx(-9.0 * 1150 / 850, abs=1e-3)
    assert second["static_offset_ps"] == pytest.approx(-9.0 * 1150 / 850, abs=1e-3)


def test_up_above_down_reads_positive(tmp_path):
    (tmp_path / "run.log").write_text(bench_log(mismatch=0.04))
    _, figures = run_post(tmp_path)
    assert figures["updn_mismatch_pct_550_g0"] == pytest.approx(4.0, rel=1e-6)
    assert figures["updn_mismatch_pct_850_g7"] == pytest.approx(4.0, rel=1e-6)
    assert figures["updn_mismatch_pct"] == pytest.approx(4.0, rel=1e-6)


def test_a_dead_zone_is_measured():
    charges = [0.032 * s if abs(s) > 5 else 0.0 for s in SKEWS]
    charges = [q - 0.032 * 5 if s > 5 else q + 0.032 * 5 if s < -5 else q for s, q in zip(SKEWS, charges)]
    assert pump_figures.dead_zone_ps(SKEWS, charges, 0.032) == 10
    assert pump_figures.monotonic(SKEWS, charges) == 0


def test_a_curve_that_turns_back_is_not_monotonic():
    charges = [0.032 * s for s in SKEWS]
    charges[2] = charges[1] - 0.01
    assert pump_figures.monotonic(SKEWS, charges) == 0
    assert pump_figures.monotonic(SKEWS, [0.032 * s for s in SKEWS]) == 1


def test_a_flat_step_gives_monotonic_zero(tmp_path):
    slope = 0.032 * 2 * 8 / 8
    log = bench_log().replace(f"charge_b_fc_850_p5_g15 = {slope * (5 - 6.0)}", f"charge_b_fc_850_p5_g15 = {slope * (-5 - 6.0)}")
    assert log != bench_log()
    (tmp_path / "run.log").write_text(log)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["monotonic"] == 0
    assert figures["dead_zone_ps"] == 5


def test_a_missing_charge_fails(tmp_path):
    log = "\n".join(line for line in bench_log().splitlines() if not line.startswith("charge_a_fc_850_p5_g0"))
    (tmp_path / "run.log").write_text(log)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}


def test_a_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text(bench_log().replace("icp_dn_ua_850_g7 = 32.0", "icp_dn_ua_850_g7 = nan"))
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
    slope = 0.032 * 8 / 15
    for skew in (-5, 5):
        tag = pump_figures.skew_tag(skew)
        log = log.replace(f"charge_a_fc_1150_{tag}_g0 = {slope * (1.0 * skew + 0.0)}", f"charge_a_fc_1150_{tag}_g0 = 0.0")
    assert log != bench_log(offset_a_ps=0.0, offset_b_ps=0.0)
    (tmp_path / "run.log").write_text(log)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["monotonic"] == 0
    assert figures["dead_zone_ps"] == 10


def test_a_charge_gain_above_the_current_is_read(tmp_path):
    (tmp_path / "run.log").write_text(bench_log(gain=1.3))
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["charge_gain_factor_a_g0"] == pytest.approx(1.3, rel=1e-6)
    assert figures["charge_gain_factor_max"] == pytest.approx(1.3, rel=1e-6)
    assert figures["static_offset_a_ps_g31"] == pytest.approx(4.0, abs=1e-3)


def test_the_charge_gain_factor_reads_the_steps_next_to_zero():
    skews = (-20, -10, -5, 0, 5, 10, 20)
    # steep near zero, flatter beyond
    charges = [0.032 * (1.5 * s if abs(s) <= 5 else 7.5 * (1 if s > 0 else -1) + 0.5 * (s - 5 * (1 if s > 0 else -1)))
               for s in skews]
    assert pump_figures.charge_gain_factor(skews, charges, 0.032) == pytest.approx(1.5)
    assert pump_figures.charge_gain_factor(skews, [-q for q in charges], 0.032) == pytest.approx(-1.5)


def test_the_worst_offset_over_the_codes_is_kept_in_either_order(tmp_path):
    (tmp_path / "run.log").write_text(bench_log(offsets_of_code={0: (2.0, 1.0), 15: (1.0, 1.0), 31: (1.0, -7.0)}))
    _, first = run_post(tmp_path)
    (tmp_path / "run.log").write_text(bench_log(offsets_of_code={0: (1.0, -7.0), 15: (1.0, 1.0), 31: (2.0, 1.0)}))
    _, second = run_post(tmp_path)
    assert first["static_offset_ps"] == pytest.approx(-7.0 * 1150 / 850, abs=1e-3)
    assert second["static_offset_ps"] == pytest.approx(-7.0 * 1150 / 850, abs=1e-3)


def test_a_missing_code_fails(tmp_path):
    log = "\n".join(line for line in bench_log().splitlines() if "_g15 " not in line)
    (tmp_path / "run.log").write_text(log)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}


def test_a_missing_unit_current_fails(tmp_path):
    log = "\n".join(line for line in bench_log().splitlines() if not line.startswith("icp_up_ua_850_g7 "))
    (tmp_path / "run.log").write_text(log)
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}


def test_a_negative_current_fails():
    figures = pump_figures.read_figures(bench_log().replace("icp_up_ua_1150_g31 = ", "icp_up_ua_1150_g31 = -"))
    with pytest.raises(pump_figures.FigureError, match="not positive"):
        pump_figures.pump_figures(figures)
