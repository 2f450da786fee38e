import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import spice  # noqa: E402

# stands in for ngspice: burns a fixed count of loop turns, prints the count and its own process
# time, and exits with the code named in the deck's first line
FAKE = f"""#!{sys.executable}
import sys
import time
deck = open(sys.argv[-1]).read().split()
turns, code = int(deck[0]), int(deck[1])
total = sum(range(turns))
print(f"turns = {{turns}}")
print(f"own_cpu = {{time.process_time():.6f}}")
sys.exit(code)
"""
TURNS = 4_000_000


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def deck(folder, name, turns, code=0):
    (folder / name).write_text(f"{turns} {code}\n")
    return name


def own_cpu(log):
    lines = [line for line in log.splitlines() if line.startswith("own_cpu = ")]
    assert len(lines) == 1, log
    return float(lines[0].split("=")[1])


# the stand-in's interpreter exit is not in its own report, so its accounting may run a little over it
EXIT_SHARE = 0.05


def test_ngspice_returns_code_log_and_own_time(fake_ngspice):
    code, log, cpu = spice.ngspice(fake_ngspice, deck(fake_ngspice, "one.sp", TURNS))
    assert code == 0
    assert f"turns = {TURNS}" in log
    assert cpu == pytest.approx(own_cpu(log), abs=EXIT_SHARE)


def test_ngspice_reports_a_failed_exit(fake_ngspice):
    code, _, _ = spice.ngspice(fake_ngspice, deck(fake_ngspice, "bad.sp", 10, code=3))
    assert code == 3


def test_runs_side_by_side_count_each_process_once(fake_ngspice):
    short, long = deck(fake_ngspice, "short.sp", TURNS), deck(fake_ngspice, "long.sp", 3 * TURNS)
    results = spice.parallel(lambda: spice.ngspice(fake_ngspice, long), lambda: spice.ngspice(fake_ngspice, short))
    # a time taken from the children's total would give each run the other's share too
    for _, log, cpu in results:
        assert cpu == pytest.approx(own_cpu(log), abs=EXIT_SHARE)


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
