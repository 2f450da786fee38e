#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import block_runs
import measure
import osc_decks
import oscillator
from loop_model import ModelError, fit_filter

CONFIG = "benches/crossings.toml"
CASES = {
    "slow_cold": "ss transistors, 1.71 V, -40 C, passives high",
    "fast_hot_low": "ff transistors, 1.71 V, 125 C, passives low",
    "slow_passives_low": "ss transistors, 1.71 V, 125 C, passives low",
    "fast_passives_high": "ff transistors, 1.89 V, -40 C, passives high",
}
# each block's shortest bench, shortest first, so that two runs side by side finish together
BENCHES = {
    "v2i": "V-to-I",
    "filter_values": "loop filter",
    "pump_current": "pump current",
    "detector": "detector and pump",
    "window_monitor": "window monitor",
    "hold": "hold switch",
    "divider": "divider",
    "pump": "detectors, pumps and pump buffer",
    "settle": "bias and corrector settling",
    "powerup": "corrector power-up",
    "dcc": "duty-cycle corrector",
}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.\[\]-]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


class CrossingError(RuntimeError):
    pass


# the detector deck holds three cycles, of which the first starts from the operating point
DETECTOR_CYCLES = 3


def detector_stop():
    return 2e-9 + DETECTOR_CYCLES / block_runs.F_REF


# figures that the block decks leave to their tables
def detector_figures(folder, vdd):
    table = measure.read_table(Path(folder) / "detector.txt", ["time", "v(up)", "v(dn)", "i(vcp)"])
    measure.reached_stop(table["time"], detector_stop())
    starts = 1e-9 + np.arange(1, DETECTOR_CYCLES) / block_runs.F_REF
    delay = measure.reset_delay(table["time"], table["v(up)"], table["v(dn)"], vdd / 2)
    charge = measure.cycle_charge(table["time"], table["i(vcp)"], starts, 1 / block_runs.F_REF)
    return {"reset_delay_ps": delay * 1e12, "zero_error_charge_fc": charge * 1e15}


def pump_current_figures(figures):
    up, dn = measure.pump_currents(figures["i_idle"], figures["i_up"], figures["i_dn"])
    return {"icp_up_ua": up * 1e6, "icp_dn_ua": dn * 1e6}


def filter_figures(folder):
    table = measure.read_table(Path(folder) / "filter.txt", ["frequency", "zr", "zi", "hr", "hi"])
    values = fit_filter(table["frequency"], table["zr"] + 1j * table["zi"], table["hr"] + 1j * table["hi"])
    return {"r1_kohm": values["r1"] * 1e-3, "c1_pf": values["c1"] * 1e12, "c2_pf": values["c2"] * 1e12,
            "r3_kohm": values["r3"] * 1e-3, "c3_pf": values["c3"] * 1e12}


def v2i_figures(figures):
    shift = measure.offset_shift(figures["vn_0"], figures["vn_v"], figures["vn_i"], block_runs.V2I_STEP, block_runs.IOFF_STEP)
    return {"ioff_shift_mv_per_ua": shift * 1e-3}


def settle_figures(figures):
    currents = [figures[f"ioff_cycle_{k}"] for k in range(osc_decks.DRIFT_CYCLES)]
    return {"ioff_ua": currents[-1] * 1e6, "ioff_drift_pct": oscillator.settling_drift(currents) * 100}


def printed(text):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    return {match.group(1): float(match.group(2)) for match in map(FIGURE.match, text.splitlines()) if match}


def post(name):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise CrossingError("SIGNOFF_DIR and SIGNOFF_VDD are not set; run this through signoff") from None
    log = folder / "run.log"
    figures = printed(log.read_text()) if log.is_file() else {}
    readers = {"detector": lambda: detector_figures(folder, vdd), "pump_current": lambda: pump_current_figures(figures),
               "filter_values": lambda: filter_figures(folder), "v2i": lambda: v2i_figures(figures),
               "settle": lambda: settle_figures(figures)}
    if name not in readers:
        raise CrossingError(f"no figures are read for bench {name}")
    try:
        return readers[name]()
    except KeyError as missing:
        raise CrossingError(f"{log} holds no {missing}") from None


# what a block must show at every crossing
def verdict(bench, figures):
    """Problems of one bench's figures (each name with its values at every point); none means that the block
    works and meets the rows that apply."""
    if not figures:
        return ["no figures"]
    problems = []
    for name, values in sorted(figures.items()):
        if not all(np.isfinite(values)):
            problems.append(f"{name} is not a number")
        elif name.endswith("_ok") and any(value != 1 for value in values):
            problems.append(f"{name} = {min(values):g}")
    if bench == "dcc":
        duty = figures.get("duty_err_pct", [])
        if not duty:
            problems.append("no duty_err_pct")
        elif max(map(abs, duty)) > 1:
            problems.append(f"duty_err_pct {max(duty, key=abs):.3g} beyond 1 %")
    if bench == "divider":
        counts = {name: values for name, values in figures.items() if name.startswith("count_error_")}
        if not counts or "divide_ok" not in figures:
            problems.append("no count errors or divide_ok")
        # count_error is the edge's distance from the exact count in input cycles, so half a cycle is a miscount
        problems += [f"{name} = {max(values, key=abs):g}" for name, values in sorted(counts.items())
                     if max(map(abs, values)) >= 0.5]
    if bench == "settle" and any(abs(value) > osc_decks.DRIFT_LIMIT * 100 for value in figures.get("ioff_drift_pct", [])):
        problems.append(f"offset current still moves {max(figures['ioff_drift_pct'], key=abs):.3g} %")
    if bench == "window_monitor" and {"vlo_trip_v", "vhi_trip_v"} <= set(figures):
        if max(figures["vlo_trip_v"]) >= min(figures["vhi_trip_v"]):
            problems.append("the low trip lies above the high trip")
    return problems


def shown(values):
    return f"{values[0]:.4g}" if len(values) == 1 else f"{min(values):.4g} to {max(values):.4g}"


# running and the report
def run_one(folder, bench, case):
    out = Path(folder) / f"{bench}.{case}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", case, "--out", str(out), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / f"{bench}.{case}.log").write_text(result.stdout + result.stderr + f"\nexit {result.returncode}\n")
    return result.returncode


def sim_figures(text, bench):
    """Figures that signoff sim printed for bench, each name with its values at every point of the run."""
    figures = {}
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(bench)} (\S+): (.*)$", line)
        if not match:
            continue
        if "=" not in match.group(2):
            raise CrossingError(f"{bench} {match.group(1)}: {match.group(2)}")
        for pair in match.group(2).split(", "):
            # signoff sim shortens a long line, so the rest is read from the runs' own logs
            pair = re.sub(r" and \d+ more$", "", pair)
            name, _, value = pair.partition("=")
            # signoff prints the least and greatest of a figure that the deck printed several times as a..b
            try:
                figures.setdefault(name.strip(), []).extend(float(part) for part in value.split(".."))
            except ValueError:
                raise CrossingError(f"{bench} {match.group(1)}: '{pair}' holds no number") from None
    return figures


def read_case(folder, bench, case):
    """Figures of one run and its exit code, from the log that run_one wrote."""
    path = Path(folder) / f"{bench}.{case}.log"
    if not path.is_file():
        raise CrossingError(f"missing {path.name}")
    text = path.read_text()
    exit_line = re.search(r"(?m)^exit (-?\d+)$", text)
    if not exit_line:
        raise CrossingError(f"{path} has no exit line")
    figures = sim_figures(text, bench)
    # a bench's post script prints figures of its own, such as the divider's counts
    runs = Path(folder) / f"{bench}.{case}" / "spec" / bench
    # every run of the case counts, so a bench with mismatch samples is judged on each of them
    logged = {}
    for log in sorted(runs.glob("*/run.log")) + sorted(runs.glob("*/post.log")):
        for name, value in printed(log.read_text()).items():
            logged.setdefault(name, []).append(value)
    figures.update({name: values for name, values in logged.items() if name not in figures})
    figures = {name: values for name, values in figures.items() if not name.endswith("cpu_s")}
    return figures, int(exit_line.group(1))


def report(folder, command):
    lines = ["Crossings", "=========", "",
             f"This page is generated by ``{command}`` from the runs under ``{folder}``. Every block bench ran on its",
             "schematic netlists, with the drawn ring extracted, at the crossings that the ranges allow beside the corners",
             "of the specification.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Case", "     - Conditions"]
    lines += [f"   * - {case}\n     - {about}" for case, about in CASES.items()]
    failures = []
    for bench, block in BENCHES.items():
        lines += ["", block[0].upper() + block[1:], "-" * len(block), "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Case", "     - Verdict", "     - Figures"]
        for case in CASES:
            try:
                figures, code = read_case(folder, bench, case)
                problems = verdict(bench, figures) + ([f"signoff sim exit {code}"] if code else [])
            except CrossingError as problem:
                figures, problems = {}, [str(problem)]
            if problems:
                failures.append((bench, case, problems))
            text = ", ".join(f"{name} {shown(values)}" for name, values in sorted(figures.items())) or "none"
            lines += [f"   * - {case}", f"     - {'fails: ' + '; '.join(problems) if problems else 'works'}", f"     - {text}"]
    lines += ["", "Failures", "--------", ""]
    lines += [f"- {BENCHES[bench]} at {case}: {'; '.join(problems)}" for bench, case, problems in failures] or ["None."]
    return "\n".join(lines) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("post", help="figures of a block deck's tables, after its run")
    step.add_argument("bench")
    runs = commands.add_parser("run", help="every bench at every crossing, then the report")
    runs.add_argument("folder")
    runs.add_argument("output")
    runs.add_argument("-j", "--jobs", type=int, default=2)
    write = commands.add_parser("report", help="the report from earlier runs")
    write.add_argument("folder")
    write.add_argument("output")
    args = parser.parse_args(argv)

    if args.command == "post":
        for name, value in post(args.bench).items():
            print(f"{name} = {value:.6g}")
        return 0
    if args.command == "run":
        Path(args.folder).mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda pair: run_one(args.folder, *pair), [(bench, case) for bench in BENCHES for case in CASES]))
    text, failures = report(args.folder, f"python3 benches/crossings.py report {args.folder} {args.output}")
    Path(args.output).write_text(text)
    print(f"{len(failures)} of {len(BENCHES) * len(CASES)} block runs fail; see {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, block_runs.SimulationError, measure.MeasureError, ModelError) as problem:
        print(f"crossings failed: {problem}", file=sys.stderr)
        sys.exit(1)
