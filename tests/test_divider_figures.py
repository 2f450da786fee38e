import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider_figures
from divider_figures import CountError, count_error

VDD = 1.8


def square(t, edges, start_high=False):
    """A full-swing square wave that toggles at each of the given times."""
    toggles = np.searchsorted(np.sort(edges), t, side="right")
    return VDD * ((toggles + start_high) % 2)


def step_wave(ratio, fin=2.2e9, delay=0.3, counts=None, fast_counts=None, cycles=None, first=3.0, n_lead=2e-12):
    """Input sine and divider outputs whose periods hold the given input counts.

    delay is the output delay in input cycles. counts lists the input cycles of each fb_p half
    period, ratio/2 each unless given.
    """
    tin = 1 / fin
    half = ratio // 2
    counts = counts or [half] * 12
    cycles = cycles or first + sum(counts) + 2
    t = np.linspace(0, cycles * tin, int(cycles * 60) + 1)
    o1 = VDD / 2 * (1 - np.cos(2 * np.pi * fin * t))
    toggles = (first + delay + np.concatenate(([0], np.cumsum(counts)))) * tin
    fast_counts = fast_counts or [half] * (2 * len(counts))
    fast = (first + delay + np.concatenate(([0], np.cumsum(fast_counts)))) * tin
    fast_toggles = np.sort(np.concatenate((fast, fast + 0.5 * tin)))
    return {"time": t, "v(o1)": o1, "v(fb_p)": square(t, toggles), "v(fb_n)": square(t, toggles + n_lead, True),
            "v(fb_fast)": square(t, fast_toggles)}


def write_step(path, wave, header=" ".join(divider_figures.COLUMNS)):
    rows = np.column_stack([wave[name] for name in divider_figures.COLUMNS])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


@pytest.mark.parametrize("ratio", [12, 14, 16])
def test_exact_division_counts_no_error(ratio):
    assert count_error(step_wave(ratio), ratio, VDD) == 0


def test_an_output_edge_on_an_input_edge_still_counts_exactly():
    # the delay puts every fb edge within a picosecond of an input rising edge
    assert count_error(step_wave(14, delay=1e-3), 14, VDD) == 0
    assert count_error(step_wave(14, delay=-1e-3), 14, VDD) == 0


def test_a_period_of_fifteen_at_ratio_fourteen_reads_one_and_sixteen_two():
    counts = [7] * 12
    counts[4] = 8
    assert count_error(step_wave(14, counts=counts), 14, VDD) == 1
    counts[5] = 8
    assert count_error(step_wave(14, counts=counts), 14, VDD) == 2


def test_a_short_high_phase_shows_even_when_the_period_is_right():
    counts = [8] * 12
    counts[2], counts[3] = 7, 9
    assert count_error(step_wave(16, counts=counts), 16, VDD) == 1


def test_a_miscount_in_the_counter_alone_shows_on_fb_fast():
    fast = [7] * 24
    fast[2], fast[3] = 8, 6
    assert count_error(step_wave(14, fast_counts=fast), 14, VDD) == 1


def test_half_periods_whose_edges_straddle_an_input_edge_count_exactly():
    # fb_n falls 0.2 cycles early of fb_p and rises 0.2 cycles late, so its rise lies past mid-cycle
    tin = 1 / 2.2e9
    late = step_wave(14, delay=0.65, n_lead=0.2 * tin)
    early = step_wave(14, delay=0.65, n_lead=-0.2 * tin)
    wave = dict(late, **{"v(fb_n)": np.minimum(late["v(fb_n)"], early["v(fb_n)"])})
    assert count_error(wave, 14, VDD) == 0


def test_division_by_the_wrong_ratio_fails_by_the_difference():
    assert count_error(step_wave(16), 14, VDD) == 2
    assert count_error(step_wave(12), 14, VDD) == 2


def test_a_divider_that_stops_fails():
    wave = step_wave(14, counts=[7] * 4)
    with pytest.raises(CountError, match="fb_p rising edges"):
        count_error(wave, 14, VDD)


def test_missing_fb_n_edges_fail():
    wave = step_wave(14)
    wave["v(fb_n)"] = np.zeros_like(wave["time"])
    with pytest.raises(CountError, match="fb_n"):
        count_error(wave, 14, VDD)


def test_missing_input_edges_fail():
    wave = step_wave(14)
    wave["v(o1)"] = np.where(wave["time"] > 10e-9, 0.0, wave["v(o1)"])
    with pytest.raises(CountError, match="input edges"):
        count_error(wave, 14, VDD)


def test_a_garbled_step_file_fails(tmp_path):
    path = tmp_path / "step.txt"
    write_step(path, step_wave(14), header="time v(o1) v(fb_n) v(fb_p) v(fb_fast)")
    with pytest.raises(CountError, match="columns"):
        divider_figures.read_step(path)
    write_step(path, step_wave(14))
    path.write_text(path.read_text().replace("e", "x", 40))
    with pytest.raises(CountError):
        divider_figures.read_step(path)
    with pytest.raises(CountError, match="not read"):
        divider_figures.read_step(tmp_path / "absent.txt")


def run_post(folder, vdd="1.8"):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "divider_figures.py")], capture_output=True,
                            text=True, env=env)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, figures, result.stdout


def write_run(folder, wrong=()):
    for ratio in divider_figures.RATIOS:
        for tenths in divider_figures.TENTHS_GHZ:
            counts = [ratio // 2] * 12
            if (ratio, tenths) in wrong:
                counts[2] += wrong[(ratio, tenths)]
            write_step(folder / divider_figures.step_file(ratio, tenths),
                       step_wave(ratio, fin=tenths * 1e8, counts=counts))


def test_post_prints_every_step_and_passes(tmp_path):
    write_run(tmp_path)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["count_error_14_22"] == "0" and figures["count_error_worst"] == "0"
    assert len(figures) == len(divider_figures.RATIOS) * len(divider_figures.TENTHS_GHZ) + 1


@pytest.mark.parametrize("wrong", [{(12, 22): 1, (14, 26): 2}, {(12, 22): 2, (14, 26): 1}])
def test_post_picks_the_worst_step_and_fails(tmp_path, wrong):
    write_run(tmp_path, wrong)
    code, figures, printed = run_post(tmp_path)
    assert code == 1
    assert figures["count_error_12_22"] == str(wrong[(12, 22)])
    assert figures["count_error_14_26"] == str(wrong[(14, 26)])
    assert figures["count_error_worst"] == "2"
    assert "error: count_error_12_22" in printed


def test_post_fails_on_a_missing_step(tmp_path):
    write_run(tmp_path)
    (tmp_path / divider_figures.step_file(16, 26)).unlink()
    code, figures, printed = run_post(tmp_path)
    assert code == 1 and not figures
    assert "error" in printed


def test_post_fails_without_the_supply(tmp_path):
    write_run(tmp_path)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "divider_figures.py")], capture_output=True,
                            text=True, env={**env, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
