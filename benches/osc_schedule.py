#!/usr/bin/env python3
"""Writes the stepped band and vctrl sources of benches/osc.sp, and holds the schedule that its post script reads."""

import sys

LEAD = 30e-9
SEGMENT = 11e-9
SETTLE = 5e-9
EDGE = 0.2e-9
VCTRL = [0.5, 0.55, 0.6, 0.85, 1.15, 1.2]

# The V-to-I settles over a few ns after a step, so the sweep turns round at each band change
# and never jumps across the whole window.
CASES = [(band, vctrl) for band in range(8) for vctrl in (VCTRL if band % 2 == 0 else VCTRL[::-1])]
STOP = LEAD + len(CASES) * SEGMENT


def window(k):
    start = LEAD + k * SEGMENT
    return start + SETTLE, start + SEGMENT


def pwl(name, node, levels, text):
    points = [f"0 {text(levels[0])}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            edge = LEAD + k * SEGMENT
            points += [f"{edge * 1e9:.1f}n {text(levels[k - 1])}", f"{(edge + EDGE) * 1e9:.1f}n {text(levels[k])}"]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(points[i:i + 6]) for i in range(0, len(points), 6)]
    return "\n".join(lines + ["+ )"])


def sources():
    logic = lambda bit: "{vdd}" if bit else "0"
    parts = [pwl(f"vb{bit}", f"b{bit}", [band >> bit & 1 for band, _ in CASES], logic) for bit in range(3)]
    parts.append(pwl("vctrl", "vctrl", [vctrl for _, vctrl in CASES], str))
    return "\n".join(parts)


if __name__ == "__main__":
    sys.stdout.write(sources() + "\n")
