#!/usr/bin/env python3

import json
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "bazlo_ctrl.sv"
BENCH = ROOT / "tb" / "bazlo_ctrl_tb.sv"
RESET_BENCH = ROOT / "tb" / "bazlo_ctrl_reset_tb.sv"
BANDS = ROOT / "tests" / "cases" / "osc_bands.txt"
TOP = "bazlo_ctrl"
BAND_COUNT = 8

SYNTHESIS = """read_slang {rtl}
synth -top {top}
check -assert
tee -q -o stat.json stat -json
"""


class BenchError(Exception):
    pass


def read_bands(text):
    """(frequency in Hz, gain in Hz/V) of each band, from the table of one band a line."""
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise BenchError(f"band table line {number}: expected band, f_mhz and kvco_mhz_per_v")
        try:
            band, frequency, gain = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise BenchError(f"band table line {number}: not a number") from None
        if band in rows:
            raise BenchError(f"band table line {number}: band {band} given twice")
        if not (frequency > 0 and gain > 0):
            raise BenchError(f"band table line {number}: frequency and gain must be positive")
        rows[band] = (frequency * 1e6, gain * 1e6)
    if sorted(rows) != list(range(BAND_COUNT)):
        raise BenchError(f"band table must give bands 0 to {BAND_COUNT - 1} once each")
    bands = [rows[band] for band in range(BAND_COUNT)]
    if any(upper[0] <= lower[0] for lower, upper in zip(bands, bands[1:])):
        raise BenchError("band frequencies must rise with the band code")
    return bands


def band_include(bands):
    lines = []
    for band, (frequency, gain) in enumerate(bands):
        lines.append(f"    band_frequency[{band}] = {frequency:.6e};")
        lines.append(f"    band_gain[{band}] = {gain:.6e};")
    return "\n".join(lines) + "\n"


def count_checks(log):
    """(checks, failures) from a bench log, whose own failure count must agree."""
    passed = len(re.findall(r"^PASS ", log, re.MULTILINE))
    failed = len(re.findall(r"^FAIL ", log, re.MULTILINE))
    reported = re.findall(r"^failures = (\d+)\s*$", log, re.MULTILINE)
    if len(reported) != 1:
        raise BenchError("the bench log holds no single failures line")
    if int(reported[0]) != failed:
        raise BenchError(f"the bench reports {reported[0]} failures but printed {failed} FAIL lines")
    if passed + failed == 0:
        raise BenchError("the bench log holds no check")
    return passed + failed, failed


def unknown_outputs(log):
    found = re.findall(r"^unknown_outputs = (\d+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the reset test log holds no single unknown_outputs line")
    return int(found[0])


def lock_times(log):
    """Lock time in us at each ratio, from the cold starts that locked."""
    times = {}
    for ratio, value in re.findall(r"^LOCK ratio(\d+) (-?[0-9.]+)\s*$", log, re.MULTILINE):
        if float(value) > 0:
            times[int(ratio)] = float(value)
    return times


def synthesis_figures(text):
    """(cells, latches, flip-flops) from Yosys's stat -json."""
    try:
        modules = json.loads(text)["modules"]
        cells = modules["\\" + TOP]["num_cells_by_type"]
    except (ValueError, KeyError, TypeError):
        raise BenchError(f"the synthesis statistics hold no {TOP} cell counts") from None
    total = sum(cells.values())
    latches = sum(count for kind, count in cells.items() if "LATCH" in kind.upper() or re.match(r"^\$_?SR", kind))
    flops = sum(count for kind, count in cells.items() if "DFF" in kind.upper())
    return total, latches, flops


def run(command, folder, log_name, env=None):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    output = result.stdout + result.stderr
    (folder / log_name).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-5:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log_name}):\n{tail}")
    return output


def main():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = Path(tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)

    (folder / "osc_bands.svh").write_text(band_include(read_bands(BANDS.read_text())))

    run(["iverilog", "-g2012", "-I", str(folder), "-o", "bench.vvp", str(BENCH), str(RTL)], folder, "bench_compile.log")
    bench_log = run(["vvp", "-n", "bench.vvp"], folder, "bench.log")
    run(["iverilog", "-g2012", "-o", "reset.vvp", str(RESET_BENCH), str(RTL)], folder, "reset_compile.log")
    reset_log = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")

    # abc inside Yosys can hang with a long TMPDIR
    (folder / "synth.ys").write_text(SYNTHESIS.format(rtl=RTL, top=TOP))
    run(["yosys", "-q", "-l", "yosys.log", "-s", "synth.ys"], folder, "yosys.out", env=dict(os.environ, TMPDIR="/tmp"))
    stat = folder / "stat.json"
    if not stat.exists():
        raise BenchError("Yosys wrote no statistics")
    cells, latches, flops = synthesis_figures(stat.read_text())

    checks, bench_failures = count_checks(bench_log)
    reset_checks, reset_failures = count_checks(reset_log)
    unknown = unknown_outputs(reset_log)

    print(f"checks = {checks + reset_checks}")
    print(f"failures = {bench_failures + reset_failures + latches}")
    print(f"unknown_outputs = {unknown}")
    print(f"cells = {cells}")
    print(f"flops = {flops}")
    print(f"latches = {latches}")
    for ratio, time in sorted(lock_times(bench_log).items()):
        print(f"lock_us_ratio{ratio} = {time:.4g}")
    for line in (bench_log + reset_log).splitlines():
        if line.startswith("FAIL "):
            print(line, file=sys.stderr)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
