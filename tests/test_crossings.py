import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402


def write_log(folder, bench, case, text, code=0):
    (folder / f"{bench}.{case}.log").write_text(text + f"\nexit {code}\n")


def test_sim_figures_keep_every_point_of_the_bench():
    text = ("dcc ss_duty_0.4_seed_1: duty_err_pct=0.25, vtrim_v=0.9\n"
            "pump ss: i_up=1\n"
            "dcc ss_duty_0.6_seed_1: duty_err_pct=-0.5, vtrim_v=1.1, dcc_cpu_s=12\n"
            "Not a sign-off.")
    figures = crossings.sim_figures(text, "dcc")
    assert figures == {"duty_err_pct": [0.25, -0.5], "vtrim_v": [0.9, 1.1], "dcc_cpu_s": [12.0]}
    assert crossings.sim_figures("divider ss: r1=1.8e-09..7.5e-09, divide_ok=1", "divider") == {
        "r1": [1.8e-09, 7.5e-09], "divide_ok": [1.0]}


def test_a_garbled_figure_or_a_failed_run_fails():
    with pytest.raises(crossings.CrossingError, match="no number"):
        crossings.sim_figures("v2i slow_cold: vn_0=abc", "v2i")
    with pytest.raises(crossings.CrossingError, match="v2i slow_cold: ngspice: Too few parameters"):
        crossings.sim_figures("v2i slow_cold: ngspice: Too few parameters for subcircuit type", "v2i")


def test_a_run_without_its_log_or_exit_line_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.read_case(tmp_path, "v2i", "slow_cold")
    (tmp_path / "v2i.slow_cold.log").write_text("v2i slow_cold: vn_0=0.87\n")
    with pytest.raises(crossings.CrossingError, match="exit"):
        crossings.read_case(tmp_path, "v2i", "slow_cold")


def test_a_case_reads_its_figures_less_cpu_time(tmp_path):
    write_log(tmp_path, "v2i", "slow_cold", "v2i slow_cold: vn_0=0.87184, ioff_shift_mv_per_ua=11.414, v2i_cpu_s=3", 0)
    assert crossings.read_case(tmp_path, "v2i", "slow_cold") == ({"vn_0": [0.87184], "ioff_shift_mv_per_ua": [11.414]}, 0)


def test_a_case_keeps_the_figure_of_every_sample(tmp_path):
    write_log(tmp_path, "dcc", "slow_cold", "dcc slow_cold duty=0.4 mismatch: duty_err_pct=0.2..1.3", 0)
    for sample, error in (("a", "0.2"), ("b", "1.3")):
        run = tmp_path / "dcc.slow_cold" / "spec" / "dcc" / sample
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"duty_err_pct = {error}\n")
    figures, _ = crossings.read_case(tmp_path, "dcc", "slow_cold")
    assert sorted(figures["duty_err_pct"]) == [0.2, 1.3]
    assert crossings.verdict("dcc", figures)


def test_a_case_reads_the_figures_of_its_post_script(tmp_path):
    write_log(tmp_path, "divider", "slow_cold", "divider slow_cold: divide_ok=1", 0)
    run = tmp_path / "divider.slow_cold" / "spec" / "divider" / "slow_cold"
    run.mkdir(parents=True)
    (run / "run.log").write_text("divide_ok = 1\n")
    (run / "post.log").write_text("count_error_12_22 = 0.75\ncount_error_worst = 0.75\n")
    figures, code = crossings.read_case(tmp_path, "divider", "slow_cold")
    assert figures["count_error_12_22"] == [0.75] and code == 0
    assert crossings.verdict("divider", figures) == ["count_error_12_22 = 0.75", "count_error_worst = 0.75"]


@pytest.mark.parametrize("duty", [[0.3, -1.2], [-1.2, 0.3]])
def test_the_corrector_fails_on_its_worst_sample_in_either_order(duty):
    problems = crossings.verdict("dcc", {"duty_err_pct": duty})
    assert problems == ["duty_err_pct -1.2 beyond 1 %"]
    assert crossings.verdict("dcc", {"duty_err_pct": [0.99, -0.2]}) == []
    assert crossings.verdict("dcc", {"vtrim_v": [0.9]}) == ["no duty_err_pct"]


def test_the_divider_needs_exact_counts():
    figures = {"divide_ok": [1.0], "count_error_12_a": [0.06], "count_error_16_b": [0.01, -1.0]}
    assert crossings.verdict("divider", figures) == ["count_error_16_b = -1"]
    figures["count_error_16_b"] = [0.2]
    assert crossings.verdict("divider", figures) == []
    assert crossings.verdict("divider", {"count_error_12_a": [0.0]}) == ["no count errors or divide_ok"]


def test_flags_drift_and_missing_figures_fail():
    assert crossings.verdict("powerup", {"restart_low_ok": [1.0], "restart_high_ok": [0.0]}) == ["restart_high_ok = 0"]
    assert crossings.verdict("settle", {"ioff_drift_pct": [0.2, -0.7]}) == ["offset current still moves -0.7 %"]
    assert crossings.verdict("v2i", {}) == ["no figures"]
    assert crossings.verdict("v2i", {"ioff_shift_mv_per_ua": [float("nan")]}) == ["ioff_shift_mv_per_ua is not a number"]


def test_post_figures_of_the_op_decks():
    assert crossings.pump_current_figures({"i_idle": 1e-9, "i_up": 60.001e-6, "i_dn": -59.999e-6}) == pytest.approx(
        {"icp_up_ua": 60.0, "icp_dn_ua": 60.0})
    with pytest.raises(crossings.measure.MeasureError):
        crossings.pump_current_figures({"i_idle": 0.0, "i_up": -60e-6, "i_dn": -60e-6})
    currents = {f"ioff_cycle_{k}": (100 + k) * 1e-6 for k in range(crossings.osc_decks.DRIFT_CYCLES)}
    figures = crossings.settle_figures(currents)
    assert figures["ioff_ua"] == pytest.approx(107)
    assert figures["ioff_drift_pct"] == pytest.approx(7 / 107 * 100)
    # 10 mV moves vn 0.59 mV, 2 uA moves it 1.34 mV, so 11.36 mV of control for a microamp
    assert crossings.v2i_figures({"vn_0": 0.87184, "vn_v": 0.87243, "vn_i": 0.87318})["ioff_shift_mv_per_ua"] == \
        pytest.approx(11.356, rel=1e-3)


def test_post_needs_its_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(crossings.CrossingError):
        crossings.post("v2i")


def test_the_report_lists_every_failure(tmp_path):
    for case in crossings.CASES:
        write_log(tmp_path, "v2i", case, f"v2i {case}: ioff_shift_mv_per_ua=11.4")
    write_log(tmp_path, "divider", "slow_cold", "divider slow_cold: divide_ok=0, count_error_16_a=1.1", 1)
    text, failures = crossings.report(tmp_path, "python3 benches/crossings.py report X Y")
    assert "generated by ``python3 benches/crossings.py report X Y``" in text
    assert not any(bench == "v2i" for bench, _, _ in failures)
    divider = [problems for bench, case, problems in failures if bench == "divider" and case == "slow_cold"][0]
    assert divider == ["divide_ok = 0", "count_error_16_a = 1.1", "signoff sim exit 1"]
    assert len(failures) == (len(crossings.BENCHES) - 1) * len(crossings.CASES)
