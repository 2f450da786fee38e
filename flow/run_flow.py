#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "bazlo_ctrl"
PLATFORM = "sky130hd"

# judged corners: Liberty and the kit's RC rules, slow with max RC and fast with min RC
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: found {len(found)} times, expected once")
    return found[0]


def read_slacks(text):
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    setup = one_match(rf"^worst slack max ({NUMBER})\s*$", text, "worst slack max")
    hold = one_match(rf"^worst slack min ({NUMBER})\s*$", text, "worst slack min")
    return float(setup), float(hold)


def read_violations(text):
    """Routing rule markers plus nets that break the antenna rule, from the check script's log."""
    markers = one_match(r"^routing markers (\d+)\s*$", text, "routing markers")
    antennas = one_match(r"ANT-0002\] Found (\d+) net violations", text, "antenna net violations")
    return int(markers) + int(antennas)


def read_cells(text):
    cells = one_match(r"^standard cells (\d+)\s*$", text, "standard cells")
    area = one_match(rf"^standard cell area ({NUMBER})\s*$", text, "standard cell area")
    return int(cells), float(area)


def worst(corners):
    """Least setup and least hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def timed(command, log, env, cwd):
    """Exit code and CPU time of a command with every child that it waited for, its output in log."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def main():
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # yosys-abc hangs where TERM is unset or TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb")
    cpu = 0.0

    def run(command, log, extra=None):
        nonlocal cpu
        code, seconds = timed(command, work / log, dict(env, **(extra or {})), work)
        cpu += seconds
        if code != 0:
            raise FlowError(f"{command[0]} exited with {code}; see {work / log}")
        return (work / log).read_text()

    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"], "flow.log")
    odb = work / "results" / PLATFORM / DESIGN / "base" / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"the flow left no {odb.name}")

    openroad = ["openroad", "-no_init", "-no_splash", "-exit"]
    check = run([*openroad, str(FLOW / "check.tcl")], "check.log", {"BAZLO_ODB": str(odb)})
    violations = read_violations(check)
    cells, area = read_cells(check)

    slacks = {}
    library = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    rules = pdk_root / "sky130A" / "libs.tech" / "openlane"
    for corner, (liberty, rc) in CORNERS.items():
        report = run([*openroad, str(FLOW / "sta.tcl")], f"sta_{corner}.log", {
            "BAZLO_ODB": str(odb),
            "BAZLO_LIB": str(library / liberty),
            "BAZLO_RCX": str(rules / f"rules.openrcx.sky130A.{rc}.calibre"),
            "BAZLO_SDC": str(FLOW / "bazlo_ctrl.sdc"),
        })
        slacks[corner] = read_slacks(report)
    setup, hold = worst(slacks)

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, FlowError) as problem:
        print(f"flow failed: {problem}", file=sys.stderr)
        sys.exit(1)
