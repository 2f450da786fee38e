import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_osc import VDD, clock  # noqa: E402

VCTRL = 1.095


def write_run(folder, frequency=1.25e9, bits=(1, 1, 1), vctrl=VCTRL, stop=None, columns=None):
    t = np.arange(0, (stop or ring.stop_time()) + 1e-15, 5e-12)
    table = {"time": t, "v(clk_p)": clock(t, frequency), "v(o1)": clock(t, frequency), "v(vctrl)": np.full_like(t, vctrl)}
    for bit, level in enumerate(bits):
        table[f"v(b{bit})"] = np.full_like(t, VDD * level)
    names = columns or ring.COLUMNS
    rows = [" ".join(names)] + [" ".join(f"{table[name][k]:.6e}" for name in names) for k in range(t.size)]
    (Path(folder) / "ring.txt").write_text("\n".join(rows) + "\n")


def test_a_clock_reads_its_frequency(tmp_path):
    write_run(tmp_path, 1.25e9)
    assert ring.read_frequency(tmp_path, VDD, VCTRL) == pytest.approx(1.25e9, rel=1e-3)


def test_a_slower_clock_reads_lower(tmp_path):
    write_run(tmp_path, 0.9e9)
    assert ring.read_frequency(tmp_path, VDD, VCTRL) == pytest.approx(0.9e9, rel=1e-3)


def test_the_window_holds_the_counted_cycles_at_the_slowest_frequency():
    assert (ring.stop_time() - ring.START) * ring.SLOWEST == pytest.approx(ring.CYCLES)


def test_another_band_fails(tmp_path):
    write_run(tmp_path, bits=(1, 0, 1))
    with pytest.raises(MeasureError, match="band 5"):
        ring.read_frequency(tmp_path, VDD, VCTRL)


def test_another_vctrl_fails(tmp_path):
    write_run(tmp_path, vctrl=VCTRL - 0.05)
    with pytest.raises(MeasureError, match="vctrl"):
        ring.read_frequency(tmp_path, VDD, VCTRL)


def test_a_short_run_fails(tmp_path):
    write_run(tmp_path, stop=20e-9)
    with pytest.raises(MeasureError, match="before"):
        ring.read_frequency(tmp_path, VDD, VCTRL)


def test_a_stopped_ring_fails(tmp_path):
    write_run(tmp_path, frequency=1e6)
    with pytest.raises(MeasureError):
        ring.read_frequency(tmp_path, VDD, VCTRL)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        ring.read_frequency(tmp_path, VDD, VCTRL)


def test_a_missing_column_fails(tmp_path):
    write_run(tmp_path, columns=[name for name in ring.COLUMNS if name != "v(clk_p)"])
    with pytest.raises(MeasureError, match="no column"):
        ring.read_frequency(tmp_path, VDD, VCTRL)


def test_a_garbled_row_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "ring.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not numeric"):
        ring.read_frequency(tmp_path, VDD, VCTRL)
