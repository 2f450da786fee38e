import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from spice import Bench, SimulationError, control_inputs


def osc_figures(folder, vdd=1.8):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "osc_figures.py")], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def planned_frequency(band, vctrl):
    # centres 1240 MHz / (1 + 0.115 (7 - band)), +-9 % over 0.5 to 1.2 V
    return 1240e6 / (1 + 0.115 * (7 - band)) * (1 + 0.18 * (vctrl - 0.85) / 0.7)


def stepped_run(folder, frequency=planned_frequency, swap=None, vdd=1.8):
    """A clean sine clock that follows the osc deck's schedule, as the deck would record it."""
    import numpy as np

    sys.path.insert(0, str(ROOT / "benches"))
    import osc_schedule

    t = np.arange(0, osc_schedule.STOP, 10e-12)
    phase = np.zeros_like(t)
    columns = {name: np.zeros_like(t) for name in ("v(vctrl)", "v(b0)", "v(b1)", "v(b2)", "i(vosc)")}
    cases = list(osc_schedule.CASES)
    if swap:
        cases[swap[0]], cases[swap[1]] = cases[swap[1]], cases[swap[0]]
    rate = np.zeros_like(t)
    for k, (band, vctrl) in enumerate(cases):
        start = osc_schedule.LEAD + k * osc_schedule.SEGMENT if k else 0.0
        here = t >= start
        rate[here] = frequency(band, vctrl)
        columns["v(vctrl)"][here] = vctrl
        for bit in range(3):
            columns[f"v(b{bit})"][here] = vdd * (band >> bit & 1)
        columns["i(vosc)"][here] = 1e-3 * frequency(band, vctrl) / 1e9
    phase = np.cumsum(rate) * 10e-12
    table = {"time": t, "v(clk_p)": vdd / 2 * (1 + np.sin(2 * np.pi * phase)), **columns}
    lines = [" ".join(table)]
    lines += [" ".join(f"{table[name][i]:.9e}" for name in table) for i in range(len(t))]
    (folder / "osc.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 151.5\n")


def test_band_figures_of_a_planned_band_set(tmp_path):
    stepped_run(tmp_path)
    code, figures = osc_figures(tmp_path)
    assert code == 0
    assert figures["f_b0_v500_mhz"] == pytest.approx(planned_frequency(0, 0.5) / 1e6, rel=1e-4)
    assert figures["f_b7_v1200_mhz"] == pytest.approx(planned_frequency(7, 1.2) / 1e6, rel=1e-4)
    # judged over 0.57 to 1.13 V
    assert figures["f_low_mhz"] == pytest.approx(planned_frequency(0, 0.57) / 1e6, rel=1e-4)
    assert figures["f_high_mhz"] == pytest.approx(planned_frequency(7, 1.13) / 1e6, rel=1e-4)
    assert figures["overlap_pct"] == pytest.approx(23.2187, abs=0.02)
    assert figures["overlap_window_pct"] > figures["overlap_pct"]
    assert figures["kvco_b7_mhz_per_v"] == pytest.approx(318.857, rel=1e-3)
    assert figures["band_near_1g"] == 5
    assert figures["power_osc_mw"] == pytest.approx(1.8 * planned_frequency(5, 0.85) / 1e9, rel=1e-3)
    assert figures["cpu_s"] == pytest.approx(151.5)


def test_band_figures_fail_without_a_run(tmp_path):
    code, figures = osc_figures(tmp_path)
    assert code != 0
    assert figures == {}


def test_band_figures_refuse_a_run_off_its_schedule(tmp_path):
    stepped_run(tmp_path, swap=(3, 9))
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
