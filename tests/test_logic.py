import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic
from logic import (BenchError, band_include, check_bound, count_checks, gain_codes, gain_target, lock_times, read_bands, run,
                   synthesis_figures, unknown_outputs)

TABLE = """# band  f_mhz  kvco_mhz_per_v
0 700 190
1 745 200
2 795 210
3 855 225
4 925 240
5 1005 255
6 1100 275
7 1220 295
"""


def table_without(band):
    return "\n".join(line for line in TABLE.splitlines() if not line.startswith(f"{band} "))


def test_bands_read_in_hertz():
    bands = read_bands(TABLE)
    assert len(bands) == 8
    assert bands[0] == pytest.approx((700e6, 190e6))
    assert bands[7] == pytest.approx((1220e6, 295e6))


def test_the_project_table_reads():
    bands = read_bands((ROOT / "tests" / "cases" / "osc_bands.txt").read_text())
    assert 600e6 < bands[0][0] < bands[7][0] < 1500e6


def test_bands_reach_the_bench_in_order():
    text = band_include(read_bands(TABLE))
    assert "band_frequency[0] = 7.000000e+08;" in text
    assert "band_gain[7] = 2.950000e+08;" in text


@pytest.mark.parametrize("text", [
    "",
    table_without(3),
    TABLE + "3 860 230\n",
    TABLE.replace("5 1005 255", "5 1005"),
    TABLE.replace("5 1005 255", "5 1OO5 255"),
    TABLE.replace("5 1005 255", "5 1005 -255"),
    TABLE.replace("6 1100 275", "6 990 275"),
    TABLE + "8 1350 310\n",
])
def test_a_bad_band_table_fails(text):
    with pytest.raises(BenchError):
        read_bands(text)


LOG = """PASS cold_start_16: locked
PASS cold_start_16: no cal_fail
FAIL slow_part: cal_fail
INFO slow_part: a FAIL inside a line is not a check
PASS slow_part: no lock
failures = 1
"""


def test_checks_and_failures_are_counted():
    assert count_checks(LOG) == (4, 1)
    assert count_checks(LOG.replace("FAIL slow", "PASS slow").replace("failures = 1", "failures = 0")) == (4, 0)


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("failures = 1\n", ""),
    LOG.replace("failures = 1", "failures = 0"),
    LOG.replace("failures = 1", "failures = 2"),
    LOG.replace("failures = 1", "failures = one"),
    LOG + "failures = 1\n",
    "failures = 0\n",
    LOG[: len(LOG) // 2],
])
def test_a_garbled_or_missing_bench_log_fails(text):
    with pytest.raises(BenchError):
        count_checks(text)


def test_unknown_outputs_are_read():
    assert unknown_outputs("PASS reset: x\nunknown_outputs = 3\nfailures = 0\n") == 3
    assert unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 0\n"])
def test_a_missing_unknown_count_fails(text):
    with pytest.raises(BenchError):
        unknown_outputs(text)


def test_lock_times_skip_a_start_that_never_locked():
    assert lock_times("LOCK ratio16 6.504\nLOCK ratio12 -163.2\nLOCK ratio14 5.5\n") == {16: 6.504, 14: 5.5}


def stat(cells):
    return json.dumps({"modules": {"\\bazlo_ctrl": {"num_cells": sum(cells.values()), "num_cells_by_type": cells}}})


def test_latches_and_flops_are_counted():
    cells = {"$_AND_": 10, "$_DFF_PN0_": 4, "$_DFFE_PN1P_": 2, "$_DLATCH_P_": 1, "$_DLATCH_N_": 2, "$_SR_PP_": 1}
    assert synthesis_figures(stat(cells)) == (20, 4, 6)
    assert synthesis_figures(stat({"$_NAND_": 7, "$_DFF_NN0_": 3})) == (10, 0, 3)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"modules": {}}), json.dumps({"modules": {"\\other": {"num_cells_by_type": {}}}})])
def test_garbled_synthesis_statistics_fail(text):
    with pytest.raises(BenchError):
        synthesis_figures(text)


def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(BenchError, match="not installed"):
        run(["no_such_simulator_here"], tmp_path, "tool.log")


def test_a_crashing_tool_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 3"):
        run([sys.executable, "-c", "import sys; print('partial'); sys.exit(3)"], tmp_path, "tool.log")
    assert "partial" in (tmp_path / "tool.log").read_text()


def test_the_bench_exits_non_zero_without_its_simulator(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True, text=True,
                            env=dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run")))
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "iverilog is not installed" in result.stderr


def test_a_bench_stopped_by_its_bound_fails():
    check_bound("PASS a: b\nfailures = 0\n")
    with pytest.raises(BenchError, match="bound"):
        check_bound("PASS a: b\nbench_limit: stopped after 80000 reference cycles\n")


def test_the_gain_target_is_read_from_the_rtl():
    assert gain_target("  localparam int SEARCH_WINDOW = 16;\n  localparam int GAIN_TARGET = 68;\n") == 68
    assert gain_target((ROOT / "rtl" / "bazlo_ctrl.sv").read_text()) > 0


@pytest.mark.parametrize("text", ["", "localparam int GAIN_TARGET = 68;\nlocalparam int GAIN_TARGET = 70;\n",
                                  "// localparam int GAIN_TARGET = 68;\n", "localparam int GAIN_TARGET = x;\n"])
def test_a_missing_gain_target_fails(text):
    with pytest.raises(BenchError):
        gain_target(text)


def sweep(rows=None):
    rows = rows if rows is not None else [(n, 31 if n < 3 else (7 if n < 200 else 0), int(n < 3 or n >= 200)) for n in range(1, 301)]
    return "PASS x: y\ngain_target = 68\n" + "".join(f"gain_code difference={n} code={g} at_end={e}\n" for n, g, e in rows) + "failures = 0\n"


def test_the_gain_code_sweep_is_read():
    target, codes = gain_codes(sweep())
    assert target == 68
    assert len(codes) == 300
    assert codes[1] == (31, True)
    assert codes[64] == (7, False)
    assert codes[300] == (0, True)


@pytest.mark.parametrize("text", [
    "",
    sweep().replace("gain_target = 68\n", ""),
    sweep().replace("gain_target = 68\n", "gain_target = 68\ngain_target = 68\n"),
    sweep().replace("gain_code difference=150 code=7 at_end=0\n", ""),
    sweep().replace("gain_code difference=150 code=7 at_end=0\n", "gain_code difference=150 code=7 at_end=0\n" * 2),
    sweep().replace("difference=150 code=7", "difference=150 code=32"),
    sweep().replace("difference=150 code=7 at_end=0", "difference=150 code=7 at_end=2"),
    sweep().replace("difference=150 code=7", "difference=150 code=seven"),
    sweep() + "gain_code difference=301 code=0 at_end=1\n",
])
def test_a_garbled_gain_code_sweep_fails(text):
    with pytest.raises(BenchError):
        gain_codes(text)
