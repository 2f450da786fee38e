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
GAIN_SWEEP = range(1, 301)
CODE_COUNT = 32

# a root module beside each bench ends vvp after this many reference cycles of 16 ns, above the
# bench's own watchdog, so a bench that stops advancing its cases still ends
LIMIT_CYCLES = 80000
LIMIT_MODULE = """`timescale 1ns / 1ps
module bench_limit;
  initial begin
    #({cycles} * 16);
    $display("bench_limit: stopped after {cycles} reference cycles");
    $finish;
  end
endmodule
"""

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


def check_bound(log):
    if re.search(r"^bench_limit: ", log, re.MULTILINE):
        raise BenchError(f"vvp reached its bound of {LIMIT_CYCLES} reference cycles")


def gain_target(text):
    """GAIN_TARGET as the RTL source declares it."""
    found = re.findall(r"^\s*localparam\s+int\s+GAIN_TARGET\s*=\s*(\d+)\s*;", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the RTL declares no single GAIN_TARGET")
    return int(found[0])


def gain_codes(log):
    """(target, {difference: (code, at_end)}) from the bench's sweep of the gain code."""
    targets = re.findall(r"^gain_target = (\d+)\s*$", log, re.MULTILINE)
    if len(targets) != 1:
        raise BenchError("the bench log holds no single gain_target line")
    codes = {}
    for line in log.splitlines():
        if not line.startswith("gain_code "):
            continue
        found = re.fullmatch(r"gain_code difference=(\d+) code=(\d+) at_end=([01])\s*", line)
        if not found:
            raise BenchError(f"unreadable gain code line: {line}")
        difference, code, at_end = (int(field) for field in found.groups())
        if difference in codes:
            raise BenchError(f"count difference {difference} given twice")
        if code >= CODE_COUNT:
            raise BenchError(f"gain code {code} out of range")
        codes[difference] = (code, at_end == 1)
    if sorted(codes) != list(GAIN_SWEEP):
        raise BenchError(f"the gain code sweep must give differences {GAIN_SWEEP.start} to {GAIN_SWEEP.stop - 1} once each")
    return int(targets[0]), codes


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

    (folder / "bench_limit.sv").write_text(LIMIT_MODULE.format(cycles=LIMIT_CYCLES))
    run(["iverilog", "-g2012", "-I", str(folder), "-s", "bazlo_ctrl_tb", "-s", "bench_limit", "-o", "bench.vvp",
         str(BENCH), str(RTL), "bench_limit.sv"], folder, "bench_compile.log")
    bench_log = run(["vvp", "-n", "bench.vvp"], folder, "bench.log")
    check_bound(bench_log)
    run(["iverilog", "-g2012", "-s", "bazlo_ctrl_reset_tb", "-s", "bench_limit", "-o", "reset.vvp", str(RESET_BENCH), str(RTL),
         "bench_limit.sv"], folder, "reset_compile.log")
    reset_log = run(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    check_bound(reset_log)

    # the sweep is what the model's copy of the gain arithmetic is tested against
    target, codes = gain_codes(bench_log)
    if target != gain_target(RTL.read_text()):
        raise BenchError(f"the bench swept the gain code with target {target}, the RTL declares {gain_target(RTL.read_text())}")
    (folder / "gain_codes.txt").write_text("".join(f"{difference} {code} {int(at_end)}\n" for difference, (code, at_end) in sorted(codes.items())))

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
