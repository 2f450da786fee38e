#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.MULTILINE)
FIGURE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)


def analysis_seconds(log):
    times = [float(value) for value in PATTERN.findall(log)]
    if not times:
        raise ValueError("the log holds no rusage analysis time")
    return times[-1]


def figure_seconds(log):
    """The last cpu_s figure that a bench printed."""
    values = FIGURE.findall(log)
    if not values:
        raise ValueError("the log holds no cpu_s figure")
    try:
        seconds = float(values[-1])
    except ValueError:
        raise ValueError(f"cpu_s = {values[-1]} is not a number") from None
    if not seconds >= 0:
        raise ValueError(f"cpu_s = {values[-1]} is not a time")
    return seconds


def run_seconds(folder):
    """CPU time of one bench run folder: the command's or post script's cpu_s, else the deck's own analysis time."""
    for name in ("command.log", "post.log"):
        path = folder / name
        if path.is_file():
            return figure_seconds(path.read_text())
    path = folder / "run.log"
    if path.is_file():
        return analysis_seconds(path.read_text())
    raise ValueError("the run left no log")


def bench_seconds(build):
    """CPU time of every bench run under a signoff output folder, fault copies included, summed by bench."""
    # signoff writes cells.spice into the folder of every bench run
    folders = sorted(path.parent for path in Path(build).rglob("cells.spice"))
    if not folders:
        raise ValueError(f"{build} holds no bench run")
    totals = {}
    for folder in folders:
        bench = folder.parent.name
        try:
            totals[bench] = totals.get(bench, 0.0) + run_seconds(folder)
        except (OSError, ValueError) as problem:
            raise ValueError(f"{folder}: {problem}") from None
    return totals


def timed(command):
    """Exit code and CPU time of a command with every child that it waited for."""
    process = subprocess.Popen(command)
    _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def unit(record, command):
    code, seconds = timed(command)
    Path(record).write_text(f"cpu_s = {seconds:.4g}\n")
    print(f"unit tests cpu: {seconds:.0f} s")
    return code


def total(record, builds):
    benches = {}
    for build in builds:
        for bench, seconds in bench_seconds(build).items():
            benches[bench] = benches.get(bench, 0.0) + seconds
    unit_seconds = figure_seconds(Path(record).read_text())
    for bench, seconds in sorted(benches.items()):
        print(f"{bench} cpu: {seconds:.0f} s")
    print(f"make test cpu: {unit_seconds + sum(benches.values()):.0f} s")


def main(argv):
    if not argv:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
        print(f"cpu_s = {analysis_seconds(path.read_text()):.4g}")
        return 0
    if argv[0] == "unit" and len(argv) > 3 and argv[2] == "--":
        return unit(argv[1], argv[3:])
    if argv[0] == "total" and len(argv) > 2:
        total(argv[1], argv[2:])
        return 0
    raise ValueError("usage: cpu_time.py [unit RECORD -- COMMAND... | total RECORD BUILD...]")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as problem:
        print(f"cpu time not read: {problem}", file=sys.stderr)
        sys.exit(1)
