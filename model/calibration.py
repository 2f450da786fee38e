import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROL_SOURCE = ROOT / "rtl" / "bazlo_ctrl.sv"

HOLD_STEP = 0.25
WINDOW_CYCLES = 64
TOP_CODE = 31
DIFFERENCE_BITS = 10

TARGET = re.compile(r"\blocalparam\b[^;=]*?\bGAIN_TARGET\s*=\s*([^;]+);")
LOGIC_LINE = re.compile(r"^gain_code difference=(-?\d+) code=(\d+) at_end=([01])$")


class CalibrationError(ValueError):
    pass


def gain_target(path=CONTROL_SOURCE):
    """GAIN_TARGET of bazlo_ctrl, read from the RTL so that the model and the logic never differ."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise CalibrationError(f"cannot read {path}: {problem.strerror}") from None
    found = TARGET.findall(text)
    if len(found) != 1:
        raise CalibrationError(f"{path} holds {len(found)} GAIN_TARGET localparams, not one")
    value = found[0].strip()
    match = re.fullmatch(r"(?:\d+'d)?(\d+)", value.replace("_", ""))
    if not match or int(match.group(1)) <= 0:
        raise CalibrationError(f"GAIN_TARGET = {value} in {path} is not a positive decimal integer")
    return int(match.group(1))


def split(code):
    if not isinstance(code, int) or not 0 <= code <= TOP_CODE:
        raise CalibrationError(f"pump code {code!r} is not 0 to {TOP_CODE}")
    return code >> 3, code & 7


def multiplier(code):
    """M(g): the pump current at code g over the current at g = 7."""
    coarse, fine = split(code)
    return 2 ** coarse * 8 / (15 - fine)


def pump_current(code, top_current):
    return top_current * multiplier(code) / multiplier(TOP_CODE)


def gain_code(difference, target):
    """Code and out-of-range flag for a count difference, in the integer arithmetic of bazlo_gain_code."""
    if not isinstance(difference, int) or not isinstance(target, int) or target <= 0:
        raise CalibrationError(f"difference {difference!r} and target {target!r} must be integers, target positive")
    if difference >= 2 ** DIFFERENCE_BITS:
        raise CalibrationError(f"difference {difference} does not fit {DIFFERENCE_BITS} bits")
    if difference <= 0:
        return TOP_CODE, True
    chosen = None
    for code in range(TOP_CODE + 1):
        coarse, fine = split(code)
        if difference * 8 * 2 ** coarse <= target * (15 - fine):
            chosen = code
    if chosen is None:
        return 0, True
    return chosen, chosen == TOP_CODE


def window_counts(frequency, ratio, f_ref, cycles=WINDOW_CYCLES):
    """Counts of fb_fast rising edges that a window of cycles reference periods can return.

    fb_fast runs at frequency / (ratio / 2), and the window's start falls anywhere in its period,
    so the count is the whole number either side of the true one.
    """
    for name, value in (("frequency", frequency), ("f_ref", f_ref)):
        if not math.isfinite(value) or value <= 0:
            raise CalibrationError(f"{name} = {value} is not a positive frequency")
    if ratio not in (12, 14, 16):
        raise CalibrationError(f"ratio {ratio} is not 12, 14 or 16")
    # rounded so that a whole number of periods is not split by the float error
    periods = round(cycles * frequency / (ratio / 2) / f_ref, 9)
    return sorted({math.floor(periods), math.ceil(periods)})


def differences(f_high, f_low, ratio, f_ref, cycles=WINDOW_CYCLES):
    """Every count difference from windows at the high and low hold levels."""
    return sorted({high - low for high in window_counts(f_high, ratio, f_ref, cycles)
                   for low in window_counts(f_low, ratio, f_ref, cycles)})


def codes(f_high, f_low, ratio, f_ref, target, cycles=WINDOW_CYCLES):
    """Each code that the logic can pick from the two windows, with the differences that give it."""
    picked = {}
    for difference in differences(f_high, f_low, ratio, f_ref, cycles):
        code, _ = gain_code(difference, target)
        picked.setdefault(code, []).append(difference)
    return picked


def logic_lines(text):
    """(difference, code, at_end) of every gain_code line of a logic bench log; none at all fails."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("gain_code"):
            continue
        match = LOGIC_LINE.match(line)
        if not match:
            raise CalibrationError(f"line {number} is not a gain_code line: {line}")
        found.append(tuple(int(field) for field in match.groups()))
    if not found:
        raise CalibrationError("no gain_code line in the logic bench log")
    return found


def check_logic(text, target):
    """Lines of the logic bench whose code or flag differs from the arithmetic here."""
    wrong = []
    for difference, code, at_end in logic_lines(text):
        expected = gain_code(difference, target)
        if (code, bool(at_end)) != expected:
            wrong.append((difference, code, at_end, expected))
    return wrong
