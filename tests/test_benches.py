import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

from spice import Bench, SimulationError, control_inputs


def osc_figures(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "osc_figures.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_band_figures_of_a_linear_table(tmp_path):
    # centres 1240 MHz / (1 + 0.115 (7 - band)), +-9 % over 0.5 to 1.2 V, judged over 0.57 to 1.13 V
    (tmp_path / "freqs.txt").write_text((CASES / "freqs_linear.txt").read_text())
    code, figures = osc_figures(tmp_path)
    assert code == 0
    assert figures["f_low_mhz"] == pytest.approx(637.518, abs=0.01)
    assert figures["f_high_mhz"] == pytest.approx(1329.28, abs=0.01)
    assert figures["overlap_pct"] == pytest.approx(23.2187, abs=0.01)
    assert figures["kvco_b7_mhz_per_v"] == pytest.approx(318.857, abs=0.01)
    assert figures["overlap_window_pct"] > figures["overlap_pct"]


def test_band_figures_fail_without_a_table(tmp_path):
    code, figures = osc_figures(tmp_path)
    assert code != 0
    assert figures == {}


def test_band_figures_fail_on_a_missing_band(tmp_path):
    lines = (CASES / "freqs_linear.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("3 ")]
    (tmp_path / "freqs.txt").write_text("\n".join(kept) + "\n")
    code, _ = osc_figures(tmp_path)
    assert code != 0


def test_control_inputs_encode_ratio_and_band():
    lines = control_inputs(1.8, band=5, ratio=14, release=3e-9).splitlines()
    assert "vratio0 ratio0 0 {vdd}" in lines
    assert "vratio1 ratio1 0 0" in lines
    assert "vband0 b0 0 {vdd}" in lines
    assert "vband1 b1 0 0" in lines
    assert "vband2 b2 0 {vdd}" in lines
    assert "vhold hold 0 0" in lines


def test_control_inputs_refuse_an_odd_ratio():
    with pytest.raises(KeyError):
        control_inputs(1.8, band=0, ratio=15, release=3e-9)


def bench(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text("* no cells\n")
    return Bench(tmp_path, header, netlist)


def test_a_deck_prints_its_figures(tmp_path):
    figures = bench(tmp_path).run("divider", "v1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 3k", ["op", 'echo "vb = $&v(b)"'])
    assert figures["vb"] == pytest.approx(1.35)


def test_a_deck_with_an_unknown_cell_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench(tmp_path).run("broken", "v1 a 0 {vdd}\nx1 a 0 no_such_cell", ["op"])


def test_a_bench_needs_its_netlist(tmp_path):
    (tmp_path / "header.spice").write_text("")
    with pytest.raises(SimulationError):
        Bench(tmp_path, tmp_path / "header.spice", tmp_path / "missing.spice")
