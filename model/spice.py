import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal)\b|aborted|timestep too small|singular matrix|no such vector|"
                     r"could not find|unknown (subckt|model)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.cpu = 0.0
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

    def figure(self, name, value):
        print(f"{name} = {float(value):.6g}", flush=True)

    def run(self, name, body, commands):
        """Runs one deck and returns its echoed figures."""
        deck = self.path(f"{name}.sp")
        deck.write_text(
            f"bazlo {name}\n.include {self.header}\n.include {self.netlist}\n.include {self.top}\n"
            f"{body}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + "\n".join(commands) + "\nquit\n.endc\n.end\n"
        )
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu += cpu
        log = result.stdout + result.stderr
        self.path(f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines() if FAILURE.search(line)]
        if result.returncode != 0 or bad:
            raise SimulationError(f"{name}: ngspice exit {result.returncode}: {'; '.join(bad[:3])}")
        print(f"{name}_cpu_s = {cpu:.3g}", flush=True)
        figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures


def control_inputs(vdd, band, ratio, release, hold=False, settle=False):
    """Sources standing for the control logic's outputs; a release of None leaves the divider running."""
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
    return "\n".join(lines)
