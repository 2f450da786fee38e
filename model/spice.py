import fcntl
import os
import re
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal)\b|aborted|timestep too small|singular matrix|no such vector|"
                     r"could not find|unknown (subckt|model)", re.IGNORECASE)


POOL = "BAZLO_POOL"
POOL_TOKENS = "BAZLO_POOL_TOKENS"
POLL_S = 0.1


class SimulationError(RuntimeError):
    pass


def wait_for_slot(condition, seconds):
    condition.wait(seconds)


class Slots:
    """ngspice runs of one process: one on the signoff slot that the process runs in, any more on pool tokens.

    A token is a flock on a file in the pool's folder, which every bench process of one make run shares.
    It is held only while its ngspice process runs, so tasks that wait for other tasks hold none.
    """

    def __init__(self, folder=None, tokens=0):
        self.folder = Path(folder) if folder else None
        self.tokens = tokens
        self.own_busy = False
        self.condition = threading.Condition()
        if self.tokens:
            self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_environment(cls):
        folder, count = os.environ.get(POOL), os.environ.get(POOL_TOKENS)
        if folder is None and count is None:
            return cls()
        if not folder or count is None:
            raise SimulationError(f"{POOL} and {POOL_TOKENS} must be set together")
        # a relative folder would give each fault copy of the project a pool of its own
        if not Path(folder).is_absolute():
            raise SimulationError(f"{POOL} = {folder} is not an absolute path")
        try:
            tokens = int(count)
        except ValueError:
            raise SimulationError(f"{POOL_TOKENS} = {count!r} is not a count") from None
        if tokens < 0:
            raise SimulationError(f"{POOL_TOKENS} = {count!r} is not a count")
        return cls(folder, tokens)

    def free_token(self):
        for index in range(self.tokens):
            handle = open(self.folder / f"token{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        return None

    def take(self):
        """The process's own slot (None) when it is free, else a pool token; waits for either."""
        with self.condition:
            while True:
                if not self.own_busy:
                    self.own_busy = True
                    return None
                token = self.free_token()
                if token:
                    return token
                # another process frees a token without notice, so the pool is polled
                wait_for_slot(self.condition, POLL_S if self.tokens else None)

    def give(self, token):
        with self.condition:
            if token is None:
                self.own_busy = False
            else:
                token.close()
            self.condition.notify_all()


slots_by_setting = {}
slots_lock = threading.Lock()


def slots():
    """The slots of this process under the pool that the environment names; none named runs decks one at a time."""
    setting = (os.environ.get(POOL), os.environ.get(POOL_TOKENS))
    with slots_lock:
        if setting not in slots_by_setting:
            slots_by_setting[setting] = Slots.from_environment()
        return slots_by_setting[setting]


def ngspice(folder, deck):
    """Runs one deck in batch mode; returns the exit code, the log and the CPU time of that process alone.

    The time comes from the process's own accounting, so runs side by side are each counted once.
    The run waits for a slot first (see Slots).
    """
    owner = slots()
    token = owner.take()
    try:
        return run_deck(folder, deck)
    finally:
        owner.give(token)


def run_deck(folder, deck):
    with tempfile.TemporaryFile("w+") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       text=True)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.seek(0)
        return process.returncode, log.read(), usage.ru_utime + usage.ru_stime


def parallel(*tasks):
    """Runs independent tasks side by side and returns their results in order; the first failure is raised."""
    with ThreadPoolExecutor(max_workers=len(tasks)) as pool:
        futures = [pool.submit(task) for task in tasks]
    return [future.result() for future in futures]


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.cpu = 0.0
        self.lock = threading.Lock()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"missing {path}")

        # the top level is copied once, so that an edit to it cannot reach the later decks of a run
        self.top = self.folder / "bazlo.spice"
        self.top.write_text((ROOT / "cells" / "bazlo.spice").read_text())

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; run this bench through signoff") from None

    def path(self, name):
        return self.folder / name

    def say(self, line):
        # one write a line, so that runs side by side never mix their lines
        with self.lock:
            sys.stdout.write(line + "\n")
            sys.stdout.flush()

    def figure(self, name, value):
        self.say(f"{name} = {float(value):.6g}")

    def add_cpu(self, seconds):
        with self.lock:
            self.cpu += seconds

    def run(self, name, body, commands):
        """Runs one deck and returns its echoed figures."""
        deck = self.path(f"{name}.sp")
        deck.write_text(
            f"bazlo {name}\n.include {self.header}\n.include {self.netlist}\n.include {self.top}\n"
            f"{body}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + "\n".join(commands) + "\nquit\n.endc\n.end\n"
        )
        code, log, cpu = ngspice(self.folder, deck.name)
        self.add_cpu(cpu)
        self.path(f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines() if FAILURE.search(line)]
        if code != 0 or bad:
            raise SimulationError(f"{name}: ngspice exit {code}: {'; '.join(bad[:3])}")
        self.say(f"{name}_cpu_s = {cpu:.3g}")
        figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures


def control_inputs(vdd, band, ratio, release, hold=False, settle=False, gain=None, hold_level=0):
    """Sources standing for the control logic's outputs; a release of None leaves the divider running.

    gain, when given, is the pump current code on g0 to g4, and hold_level the code on hl0 and hl1.
    """
    code = {12: 0, 14: 1, 16: 2}[ratio]
    level = {True: "{vdd}", False: "0"}
    lines = [
        "venable enable 0 {vdd}",
        f"vsettle settle 0 {level[settle]}",
        f"vhold hold 0 {level[hold]}",
        "vrst div_rst 0 0" if release is None else
        f"vrst div_rst 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 50e-12:.4e} 0)",
        f"vratio0 ratio0 0 {level[bool(code & 1)]}",
        f"vratio1 ratio1 0 {level[bool(code & 2)]}",
    ]
    lines += [f"vband{bit} b{bit} 0 {level[bool(band >> bit & 1)]}" for bit in range(3)]
    if gain is not None:
        if isinstance(gain, bool) or not isinstance(gain, int) or not 0 <= gain < 32:
            raise SimulationError(f"gain code {gain!r} is not 0 to 31")
        if hold_level not in range(4):
            raise SimulationError(f"hold level {hold_level!r} is not 0 to 3")
        lines += [f"vgain{bit} g{bit} 0 {level[bool(gain >> bit & 1)]}" for bit in range(5)]
        lines += [f"vhold_level{bit} hl{bit} 0 {level[bool(hold_level >> bit & 1)]}" for bit in range(2)]
    return "\n".join(lines)
