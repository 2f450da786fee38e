#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import measure

# top-code current of each pump cell at typical (architecture, loop gain calibration). The calibration
# measures the oscillator gain alone, so an error here goes straight into the loop bandwidth.
TOP_CURRENT = 60e-6
TOLERANCE = 0.2
OUT = ROOT / "build" / "pump_check"
FIGURE = re.compile(r"^\s*(i_idle|i_up|i_dn)\s*=\s*(\S+)\s*$", re.MULTILINE)


class CheckError(ValueError):
    pass


def read_currents(log):
    """UP and DN currents of the pump current deck's log, each printed once."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in found:
            raise CheckError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in ("i_idle", "i_up", "i_dn") if name not in found]
    if missing:
        raise CheckError(f"the log holds no {', '.join(missing)}")
    try:
        return measure.pump_currents(found["i_idle"], found["i_up"], found["i_dn"])
    except measure.MeasureError as problem:
        raise CheckError(str(problem)) from None


def outside(up, dn, nominal=TOP_CURRENT, tolerance=TOLERANCE):
    """The currents that lie outside nominal +- tolerance, by name."""
    low, high = nominal * (1 - tolerance), nominal * (1 + tolerance)
    return [f"{name} {value * 1e6:.1f} uA" for name, value in (("UP", up), ("DN", dn)) if not low <= value <= high]


def main():
    command = ["signoff", "sim", "signoff/bazlo.toml", "pump_current", "--corner", "tt", "-j", "1", "--out", str(OUT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"signoff sim failed: {(result.stdout + result.stderr).strip()[-400:]}")
    log = OUT / "spec" / "pump_current" / "tt" / "run.log"
    try:
        up, dn = read_currents(log.read_text())
    except OSError as problem:
        raise CheckError(f"cannot read {log}: {problem.strerror}") from None
    print(f"pump current at the top code, tt: UP {up * 1e6:.1f} uA, DN {dn * 1e6:.1f} uA")
    wrong = outside(up, dn)
    if wrong:
        raise CheckError(f"pump current outside {TOP_CURRENT * 1e6:.0f} uA +- {TOLERANCE:.0%}: {', '.join(wrong)}")


if __name__ == "__main__":
    try:
        main()
    except CheckError as problem:
        print(f"pump check failed: {problem}", file=sys.stderr)
        sys.exit(1)
