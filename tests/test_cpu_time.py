import os
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cpu_time  # noqa: E402
from cpu_time import analysis_seconds, bench_seconds, figure_seconds, main, timed  # noqa: E402


def test_the_last_analysis_time_is_taken():
    log = "Total analysis time (seconds) = 3.5\nnoise\nTotal analysis time (seconds) = 195.412\n"
    assert analysis_seconds(log) == pytest.approx(195.412)


def test_a_log_without_rusage_fails():
    with pytest.raises(ValueError):
        analysis_seconds("Total elapsed time (seconds) = 20.7\n")


def test_the_last_cpu_figure_is_taken():
    assert figure_seconds("trip_cpu_s = 3.9\ncpu_s = 12.5\nlocked = 1\ncpu_s = 1849\n") == 1849


@pytest.mark.parametrize("log", ["locked = 1\n", "cpu_s = nan\n", "cpu_s = fast\n", "cpu_s = -3\n"])
def test_a_missing_or_garbled_cpu_figure_fails(log):
    with pytest.raises(ValueError):
        figure_seconds(log)


def run_folder(build, *parts, **logs):
    folder = build.joinpath(*parts)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    for name, text in logs.items():
        (folder / f"{name}.log").write_text(text)
    return folder


def test_bench_runs_are_summed_by_bench_with_the_fault_copies(tmp_path):
    run_folder(tmp_path, "spec", "loop", "tt", command="cpu_s = 900\n")
    run_folder(tmp_path, "spec", "loop", "ss", command="cpu_s = 1000\n")
    run_folder(tmp_path, "spec", "dcc", "tt", run="Total analysis time (seconds) = 9\n", post="cpu_s = 20\n")
    run_folder(tmp_path, "faults", "pump_reference_unit", "run", "spec", "model", "tt", command="cpu_s = 600\n")
    run_folder(tmp_path, "spec", "divider", "tt", run="Total analysis time (seconds) = 7\n")
    assert bench_seconds(tmp_path) == {"loop": 1900, "dcc": 20, "model": 600, "divider": 7}


def test_a_run_without_a_figure_fails(tmp_path):
    run_folder(tmp_path, "spec", "loop", "tt", command="cpu_s = 900\n")
    run_folder(tmp_path, "spec", "model", "tt", command="loop bench failed\n")
    with pytest.raises(ValueError, match="model"):
        bench_seconds(tmp_path)
    with pytest.raises(ValueError):
        bench_seconds(tmp_path / "spec" / "none")


def test_the_total_adds_the_unit_tests(tmp_path, capsys):
    run_folder(tmp_path, "spec", "loop", "tt", command="cpu_s = 900\n")
    record = tmp_path / "unit_cpu"
    record.write_text("cpu_s = 75\n")
    other = tmp_path / "other"
    run_folder(other, "spec", "loop", "tt", command="cpu_s = 100\n")
    assert main(["total", str(record), str(tmp_path / "spec"), str(other)]) == 0
    printed = capsys.readouterr().out
    assert "loop cpu: 1000 s" in printed and "make test cpu: 1075 s" in printed
    record.write_text("")
    with pytest.raises(ValueError):
        main(["total", str(record), str(tmp_path / "spec")])


# the accounting of the waited process is replaced by known figures, so nothing is timed
def test_a_command_takes_the_accounting_of_its_own_process(monkeypatch):
    waited = []

    def wait4(pid, options):
        _, status = os.waitpid(pid, options)
        waited.append(pid)
        return pid, status, SimpleNamespace(ru_utime=2.5, ru_stime=0.75)

    monkeypatch.setattr(cpu_time.os, "wait4", wait4)
    code, seconds = timed([sys.executable, "-c", "import sys; sys.exit(4)"])
    assert code == 4
    assert len(waited) == 1
    assert seconds == pytest.approx(3.25)
