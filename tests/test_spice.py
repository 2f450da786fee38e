import os
import subprocess
import sys
import threading
from functools import partial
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


# slots

# stands in for ngspice: says how many stand-ins were running when it started, then waits for the gate
GATED = f"""#!{sys.executable}
import os
os.makedirs("running", exist_ok=True)
mark = os.path.join("running", str(os.getpid()))
open(mark, "w").close()
events = os.open("events", os.O_WRONLY)
os.write(events, f"start {{os.getpid()}} {{len(os.listdir('running'))}}\\n".encode())
os.read(os.open("gate", os.O_RDONLY), 1)
os.remove(mark)
"""


class Gate:
    """Stand-ins on PATH, the events that they and waiting tasks write, and the gate that lets them end."""

    def __init__(self, folder):
        self.folder = folder
        tools = folder / "tools"
        tools.mkdir()
        program = tools / "ngspice"
        program.write_text(GATED)
        program.chmod(0o755)
        self.path = f"{tools}{os.pathsep}{os.environ['PATH']}"
        os.mkfifo(folder / "events")
        os.mkfifo(folder / "gate")
        # both ends stay open here, so that no open blocks and no read meets an end of file
        self.events = os.fdopen(os.open(folder / "events", os.O_RDWR), "r")
        self.writer = os.open(folder / "events", os.O_WRONLY)
        self.gate = os.open(folder / "gate", os.O_RDWR)
        self.waiting = set()
        self.lock = threading.Lock()
        self.threads = []

    def report_wait(self, condition, seconds):
        # a task says once that it waits, then waits as it would
        with self.lock:
            first = threading.get_ident() not in self.waiting
            self.waiting.add(threading.get_ident())
        if first:
            os.write(self.writer, f"wait {os.getpid()} {threading.get_ident()}\n".encode())
        real_wait_for_slot(condition, seconds)

    def read(self):
        kind, *values = self.events.readline().split()
        return kind, values

    def settle(self, tasks):
        """Reads events until every task has either started its stand-in or waits; returns both counts."""
        started, waits = [], set()
        while len(started) + len(waits) < tasks:
            kind, values = self.read()
            if kind == "start":
                started.append(int(values[1]))
            else:
                waits.add(tuple(values))
        return started, waits

    def release(self, count):
        os.write(self.gate, b"x" * count)

    def starts(self, count):
        """Running counts of the next count stand-ins to start."""
        started = []
        while len(started) < count:
            kind, values = self.read()
            if kind == "start":
                started.append(int(values[1]))
        return started

    def in_background(self, function):
        results = []
        thread = threading.Thread(target=lambda: results.append(function()))
        thread.start()
        self.threads.append(thread)
        return thread, results


real_wait_for_slot = spice.wait_for_slot


@pytest.fixture(autouse=True)
def no_pool(monkeypatch):
    monkeypatch.delenv(spice.POOL, raising=False)
    monkeypatch.delenv(spice.POOL_TOKENS, raising=False)


@pytest.fixture
def gate(tmp_path, monkeypatch):
    gate = Gate(tmp_path)
    monkeypatch.setenv("PATH", gate.path)
    monkeypatch.setattr(spice, "wait_for_slot", gate.report_wait)
    yield gate
    # stand-ins left waiting by a failed test are let go, so that its tasks end before the next test
    gate.release(64)
    for thread in gate.threads:
        thread.join()


def decks(folder, count, prefix="d"):
    return [deck(folder, f"{prefix}{index}.sp") for index in range(count)]


def runs(folder, names):
    return [partial(spice.ngspice, folder, name) for name in names]


@pytest.mark.parametrize("tokens", [0, 1])
def test_a_pool_of_k_tokens_runs_k_plus_one_decks_at_once(gate, tmp_path, monkeypatch, tokens):
    monkeypatch.setenv(spice.POOL, str(tmp_path / "pool"))
    monkeypatch.setenv(spice.POOL_TOKENS, str(tokens))
    thread, results = gate.in_background(lambda: spice.parallel(*runs(tmp_path, decks(tmp_path, 4))))

    started, waits = gate.settle(4)
    assert len(started) == tokens + 1 and len(waits) == 3 - tokens

    gate.release(4)
    started += gate.starts(4 - len(started))
    thread.join()
    assert [code for code, _, _ in results[0]] == [0] * 4
    assert len(started) == 4 and max(started) <= tokens + 1


def test_without_a_pool_decks_run_one_after_another(gate, tmp_path):
    thread, results = gate.in_background(lambda: spice.parallel(*runs(tmp_path, decks(tmp_path, 3))))

    started, waits = gate.settle(3)
    assert started == [1] and len(waits) == 2

    gate.release(3)
    started += gate.starts(2)
    thread.join()
    assert len(results[0]) == 3 and started == [1, 1, 1]


# the second process takes the pool's one token through its own Slots, so only its own slot is left here
OTHER = """
import fcntl, sys
sys.path.insert(0, sys.argv[1])
import spice
token = spice.Slots.from_environment().free_token()
print("held" if token else "none", flush=True)
sys.stdin.read()
"""


def test_the_pool_is_shared_by_processes(gate, tmp_path, monkeypatch):
    monkeypatch.setenv(spice.POOL, str(tmp_path / "pool"))
    monkeypatch.setenv(spice.POOL_TOKENS, "1")
    other = subprocess.Popen([sys.executable, "-c", OTHER, str(ROOT / "model")], stdin=subprocess.PIPE,
                             stdout=subprocess.PIPE, text=True)
    assert other.stdout.readline() == "held\n"
    thread, results = gate.in_background(lambda: spice.parallel(*runs(tmp_path, decks(tmp_path, 2))))

    started, waits = gate.settle(2)
    assert started == [1] and len(waits) == 1

    # once the other process lets its token go, the waiting deck runs on it beside the first
    other.stdin.close()
    assert other.wait() == 0
    assert gate.starts(1) == [2]
    gate.release(2)
    thread.join()
    assert [code for code, _, _ in results[0]] == [0, 0]


def test_nested_tasks_hold_no_token_while_they_wait(gate, tmp_path, monkeypatch):
    monkeypatch.setenv(spice.POOL, str(tmp_path / "pool"))
    monkeypatch.setenv(spice.POOL_TOKENS, "1")
    gate.release(6)
    names = decks(tmp_path, 6)

    def outer(first, second):
        return spice.parallel(*runs(tmp_path, [first, second]))

    results = spice.parallel(partial(outer, *names[:2]), partial(outer, *names[2:4]), partial(outer, *names[4:]))
    assert [[code for code, _, _ in inner] for inner in results] == [[0, 0]] * 3
    assert max(gate.starts(6)) <= 2


@pytest.mark.parametrize("folder, tokens", [
    ("pool", "2"), ("{tmp}/pool", "two"), ("{tmp}/pool", "-1"), ("{tmp}/pool", None), (None, "2"), ("", "2"),
])
def test_a_garbled_or_half_set_pool_fails(fake_ngspice, monkeypatch, folder, tokens):
    if folder is not None:
        monkeypatch.setenv(spice.POOL, folder.format(tmp=fake_ngspice))
    if tokens is not None:
        monkeypatch.setenv(spice.POOL_TOKENS, tokens)
    with pytest.raises(spice.SimulationError, match="BAZLO_POOL"):
        spice.ngspice(fake_ngspice, deck(fake_ngspice, "one.sp"))
