import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import process_count  # noqa: E402
from process_count import count, main, read_record, report, watch  # noqa: E402

# waits until its input closes; named ngspice it stands for a simulation
SLEEPER = f"""#!{sys.executable}
import sys
sys.stdin.read()
"""

# starts its children (each a command split at tabs), says their process ids, and ends them when its own input closes
PARENT = """
import subprocess, sys
children = [subprocess.Popen(command.split(chr(9)), stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
            for command in sys.argv[1:]]
ids = [str(child.pid) for child in children]
for child in children:
    line = child.stdout.readline().split() if child.args[0] == sys.executable else []
    ids += line
print(" ".join(ids), flush=True)
sys.stdin.read()
for child in children:
    child.stdin.close()
    child.wait()
"""


def program(folder, name):
    path = folder / name
    path.write_text(SLEEPER)
    path.chmod(0o755)
    return str(path)


def stat(proc, pid, text):
    (proc / str(pid)).mkdir(parents=True)
    (proc / str(pid) / "stat").write_text(text)


def test_only_live_descendants_named_ngspice_are_counted(tmp_path):
    proc = tmp_path / "proc"
    stat(proc, 1, "1 (init) S 0 1 1 0")
    stat(proc, 10, "10 (make) S 1 10 10 0")
    stat(proc, 11, "11 (ngspice) R 10 10 10 0")
    stat(proc, 12, "12 (python3) S 10 10 10 0")
    stat(proc, 13, "13 (ngspice) R 12 10 10 0")
    stat(proc, 14, "14 (ngspice) Z 12 10 10 0")
    stat(proc, 15, "15 (ngspice_old) R 12 10 10 0")
    stat(proc, 16, "16 (a (b) c) S 12 10 10 0")
    stat(proc, 17, "17 (ngspice) S 16 10 10 0")
    stat(proc, 20, "20 (ngspice) R 1 20 20 0")
    (proc / "self").mkdir()
    assert count(10, proc) == 3
    assert count(12, proc) == 2
    assert count(1, proc) == 4
    assert count(20, proc) == 0


@pytest.mark.parametrize("text", ["12 ngspice R 10", "12 (ngspice) R", "12 (ngspice) R ten 1", "", "13 (ngspice) R 10"])
def test_a_garbled_stat_fails(tmp_path, text):
    proc = tmp_path / "proc"
    stat(proc, 10, "10 (make) S 1 10 10 0")
    stat(proc, 12, text)
    with pytest.raises(ValueError, match="garbled"):
        count(10, proc)


def test_a_missing_table_or_root_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        count(os.getpid(), tmp_path / "none")
    stat(tmp_path / "proc", 10, "10 (make) S 1 10 10 0")
    with pytest.raises(ValueError, match="not in"):
        count(11, tmp_path / "proc")


def test_real_processes_are_counted_below_their_root(tmp_path):
    tools = tmp_path / "tools"
    tools.mkdir()
    ngspice, other = program(tools, "ngspice"), program(tools, "xyce")

    # root: an ngspice, another program, and a child with an ngspice below it
    root = subprocess.Popen([sys.executable, "-c", PARENT, ngspice, other, "\t".join([sys.executable, "-c", PARENT, ngspice])],
                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    first, _, inner, below = [int(pid) for pid in root.stdout.readline().split()]
    try:
        assert count(root.pid) == 2
        assert count(inner) == 1
        assert count(first) == 0 and count(below) == 0
        assert count(os.getpid()) == 2
    finally:
        root.stdin.close()
        root.wait()
    assert count(os.getpid()) == 0


# the counter stands in for /proc: it gives the counts in turn and opens the command's gate with the last
class Counter:
    def __init__(self, counts, gate, fail=False):
        self.counts = list(counts)
        self.gate = gate
        self.fail = fail

    def __call__(self, root, proc):
        assert root == os.getpid()
        if not self.counts:
            return 0
        value = self.counts.pop(0)
        if not self.counts:
            os.write(self.gate, b"x")
            if self.fail:
                raise ValueError("stat is garbled")
        return value


@pytest.fixture
def gated(tmp_path):
    os.mkfifo(tmp_path / "gate")
    gate = os.open(tmp_path / "gate", os.O_RDWR)
    command = [sys.executable, "-c", f"import os, sys; os.read(os.open({str(tmp_path / 'gate')!r}, os.O_RDONLY), 1); "
               "sys.exit(3)"]
    yield gate, command
    os.close(gate)


@pytest.mark.parametrize("counts", [[0, 2, 5, 1], [0, 5, 2, 1], [5, 0, 2, 0]])
def test_the_highest_count_is_kept_in_either_order(tmp_path, gated, counts):
    gate, command = gated
    record = tmp_path / "record"
    assert watch(record, command, counter=Counter(counts, gate), pause=0) == 3
    values = read_record(record)
    assert values["highest"] == 5 and values["cores"] == len(os.sched_getaffinity(0)) and values["samples"] >= 4


def test_a_failed_sample_fails_and_writes_no_record(tmp_path, gated):
    gate, command = gated
    record = tmp_path / "record"
    record.write_text("highest = 1\ncores = 8\nsamples = 9\n")
    with pytest.raises(ValueError, match="garbled"):
        watch(record, command, counter=Counter([0, 1, 2], gate, fail=True), pause=0)
    assert not record.exists()


def test_an_unreadable_table_fails_before_the_command_runs(tmp_path):
    record = tmp_path / "record"
    with pytest.raises(ValueError, match="cannot read"):
        watch(record, [sys.executable, "-c", f"open({str(tmp_path / 'ran')!r}, 'w')"], proc=tmp_path / "none")
    assert not (tmp_path / "ran").exists() and not record.exists()


def test_the_report_fails_above_the_cores(tmp_path, capsys):
    record = tmp_path / "record"
    record.write_text("highest = 8\ncores = 8\nsamples = 40\n")
    assert report(record) == 0
    assert "ngspice processes at once: highest 8 of 8 cores" in capsys.readouterr().out
    record.write_text("highest = 9\ncores = 8\nsamples = 40\n")
    assert report(record) == 1
    assert "highest 9 of 8 cores" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "highest = 3\ncores = 8\n", "highest = many\ncores = 8\nsamples = 4\n",
                                  "highest = 3\ncores = 8\nsamples = 0\n", "highest = 3\ncores = 0\nsamples = 4\n"])
def test_a_garbled_record_fails(tmp_path, text):
    record = tmp_path / "record"
    record.write_text(text)
    with pytest.raises(ValueError):
        report(record)
    with pytest.raises(FileNotFoundError):
        report(tmp_path / "none")


def test_the_command_line_runs_and_reports(tmp_path):
    record = tmp_path / "record"
    script = str(Path(process_count.__file__))
    watched = subprocess.run([sys.executable, script, "watch", str(record), "--", sys.executable, "-c", "exit(4)"])
    assert watched.returncode == 4 and read_record(record)["highest"] == 0
    reported = subprocess.run([sys.executable, script, "report", str(record)], capture_output=True, text=True)
    assert reported.returncode == 0 and "ngspice processes at once: highest 0 of" in reported.stdout
    record.write_text("highest = 3\n")
    assert subprocess.run([sys.executable, script, "report", str(record)], capture_output=True).returncode == 1
    with pytest.raises(ValueError, match="usage"):
        main(["watch", str(record), sys.executable])
