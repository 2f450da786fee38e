#!/usr/bin/env python3

import ctypes
import os
import re
import sys
import time
from pathlib import Path

NAME = "ngspice"
PAUSE_S = 0.25
SUBREAPER = 36
RECORD = re.compile(r"^(highest|cores|samples) = (\d+)$", re.MULTILINE)


def processes(proc="/proc"):
    """Parent and name of every live process, by process id."""
    try:
        entries = os.listdir(proc)
    except OSError as problem:
        raise ValueError(f"cannot read {proc}: {problem}") from None
    table = {}
    for entry in entries:
        if not entry.isdigit():
            continue
        # plain reads, because the whole table is read several times a second for an hour
        try:
            handle = os.open(f"{proc}/{entry}/stat", os.O_RDONLY)
            try:
                text = os.read(handle, 4096).decode(errors="replace")
            finally:
                os.close(handle)
        except (FileNotFoundError, ProcessLookupError):
            continue
        except OSError as problem:
            raise ValueError(f"cannot read {proc}/{entry}/stat: {problem}") from None

        # the name may hold spaces and parentheses, so the fields are found from the last parenthesis
        head, _, tail = text.rpartition(")")
        before, opened, name = head.partition("(")
        fields = tail.split()
        if not opened or before.strip() != entry or len(fields) < 2 or not fields[1].isdigit():
            raise ValueError(f"{proc}/{entry}/stat is garbled: {text[:80]!r}")
        if fields[0] in ("Z", "X"):
            continue
        table[int(entry)] = (int(fields[1]), name)
    return table


def count(root, proc="/proc", name=NAME):
    """Live processes called name that descend from root."""
    table = processes(proc)
    if root not in table:
        raise ValueError(f"process {root} is not in {proc}")
    children = {}
    for pid, (parent, _) in table.items():
        children.setdefault(parent, []).append(pid)
    found = 0
    waiting = list(children.get(root, []))
    while waiting:
        pid = waiting.pop()
        found += table[pid][1] == name
        waiting += children.get(pid, [])
    return found


def watch(record, command, proc="/proc", counter=count, pause=PAUSE_S):
    """Runs command and samples the ngspice processes under this one until it ends; returns its exit code.

    The record is written only when every sample was read.
    """
    record = Path(record)
    record.unlink(missing_ok=True)
    root = os.getpid()
    cores = len(os.sched_getaffinity(0))
    highest, samples = counter(root, proc), 1

    pid = os.posix_spawnp(command[0], command, os.environ)
    problem = None
    while True:
        try:
            highest = max(highest, counter(root, proc))
            samples += 1
        except ValueError as error:
            problem = error
            _, status = os.waitpid(pid, 0)
            break
        done, status = os.waitpid(pid, os.WNOHANG)
        if done:
            break
        time.sleep(pause)
    if problem:
        raise ValueError(f"sampling stopped: {problem}")
    record.write_text(f"highest = {highest}\ncores = {cores}\nsamples = {samples}\n")
    return os.waitstatus_to_exitcode(status)


def read_record(record):
    values = dict(RECORD.findall(Path(record).read_text()))
    if set(values) != {"highest", "cores", "samples"}:
        raise ValueError(f"{record} lacks {', '.join(sorted({'highest', 'cores', 'samples'} - set(values)))}")
    values = {key: int(value) for key, value in values.items()}
    if values["cores"] < 1 or values["samples"] < 1:
        raise ValueError(f"{record} holds no sample or no core")
    return values


def report(record):
    values = read_record(record)
    print(f"{NAME} processes at once: highest {values['highest']} of {values['cores']} cores")
    if values["highest"] > values["cores"]:
        print(f"more {NAME} processes than cores", file=sys.stderr)
        return 1
    return 0


def main(argv):
    if argv[:1] == ["watch"] and len(argv) > 3 and argv[2] == "--":
        # orphaned descendants are handed to this process, so they stay in its tree and are counted
        if ctypes.CDLL(None, use_errno=True).prctl(SUBREAPER, 1, 0, 0, 0) != 0:
            raise ValueError(f"cannot adopt orphans: {os.strerror(ctypes.get_errno())}")
        return watch(argv[1], argv[3:])
    if argv[:1] == ["report"] and len(argv) == 2:
        return report(argv[1])
    raise ValueError("usage: process_count.py [watch RECORD -- COMMAND... | report RECORD]")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as problem:
        print(f"{NAME} processes not counted: {problem}", file=sys.stderr)
        sys.exit(1)
