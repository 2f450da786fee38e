import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import spice  # noqa: E402

# stands in for ngspice: prints the deck's name and exits with the code named in the deck
FAKE = f"""#!{sys.executable}
import sys
code = int(open(sys.argv[-1]).read().split()[0])
print(f"deck = {{sys.argv[-1]}}")
sys.exit(code)
"""

# user and system seconds that the stand-in accounting gives each deck; nothing is timed
USAGE = {"one.sp": (1.5, 0.25), "short.sp": (0.5, 0.125), "long.sp": (4.0, 1.0)}


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    # each process's own accounting, by the deck that it was started on
    decks = {}
    real_popen = subprocess.Popen

    def popen(command, *args, **kwargs):
        process = real_popen(command, *args, **kwargs)
        decks[process.pid] = Path(command[-1]).name
        return process

    def wait4(pid, options):
        _, status = os.waitpid(pid, options)
        user, system = USAGE.get(decks[pid], (0.0, 0.0))
        return pid, status, SimpleNamespace(ru_utime=user, ru_stime=system)

    monkeypatch.setattr(spice.subprocess, "Popen", popen)
    monkeypatch.setattr(spice.os, "wait4", wait4)
    return tmp_path


def deck(folder, name, code=0):
    (folder / name).write_text(f"{code}\n")
    return name


def test_ngspice_returns_code_log_and_own_time(fake_ngspice):
    code, log, cpu = spice.ngspice(fake_ngspice, deck(fake_ngspice, "one.sp"))
    assert code == 0
    assert "deck = one.sp" in log
    assert cpu == pytest.approx(1.75)


def test_ngspice_reports_a_failed_exit(fake_ngspice):
    code, _, _ = spice.ngspice(fake_ngspice, deck(fake_ngspice, "bad.sp", code=3))
    assert code == 3


def test_runs_side_by_side_count_each_process_once(fake_ngspice):
    short, long = deck(fake_ngspice, "short.sp"), deck(fake_ngspice, "long.sp")
    results = spice.parallel(lambda: spice.ngspice(fake_ngspice, long), lambda: spice.ngspice(fake_ngspice, short))
    # a time taken from the children's total would give each run the other's share too
    assert [cpu for _, _, cpu in results] == pytest.approx([5.0, 0.625])
    assert "deck = long.sp" in results[0][1] and "deck = short.sp" in results[1][1]


def test_parallel_keeps_the_order_of_its_tasks():
    assert spice.parallel(lambda: "first", lambda: "second", lambda: "third") == ["first", "second", "third"]


def test_parallel_raises_a_failed_task():
    def fails():
        raise spice.SimulationError("run stopped")

    with pytest.raises(spice.SimulationError, match="run stopped"):
        spice.parallel(lambda: 1, fails)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="not installed"):
        spice.ngspice(tmp_path, deck(tmp_path, "none.sp", 1))
