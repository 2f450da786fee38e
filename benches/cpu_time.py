#!/usr/bin/env python3

import os
import re
import sys
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", re.MULTILINE)


def analysis_seconds(log):
    times = [float(value) for value in PATTERN.findall(log)]
    if not times:
        raise ValueError("the log holds no rusage analysis time")
    return times[-1]


if __name__ == "__main__":
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        print(f"cpu_s = {analysis_seconds(path.read_text()):.4g}")
    except (OSError, ValueError) as problem:
        print(f"cpu time not read: {problem}", file=sys.stderr)
        sys.exit(1)
