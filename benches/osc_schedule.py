# each step waits SETTLE for the V-to-I's tail, then reads the ring over the rest of its
# SEGMENT, which holds three rising edges down to 400 MHz.
LEAD = 30e-9
SEGMENT = 12.5e-9
SETTLE = 5e-9
EDGE = 0.2e-9
BANDS = 8

# the last step is held for one more fb_clk edge down to 580 MHz, so the divider count covers it
TAIL = 24e-9

# steps of one band beside the window ends, offsets from vmid in V
OFFSETS = {"vmid_m150": -0.15, "vmid": 0.0, "vmid_p150": 0.15}
MIN_GAP = 0.02


# window monitor trip points: vctrl ramps out from the middle of the window, slowly
# enough that the comparator delay moves a trip point by well under 1 mV.
TRIP_START = 0.85
TRIP_LOW = 0.4
TRIP_HIGH = 1.4
TRIP_HOLD = 0.5e-6
TRIP_RETURN = 1e-6
TRIP_RATE = 20e3


def trip_ramps():
    """(start, end) of the falling ramp of vctrl, then of the rising one."""
    down = (TRIP_HOLD, TRIP_HOLD + (TRIP_START - TRIP_LOW) / TRIP_RATE)
    up_start = down[1] + TRIP_RETURN + TRIP_HOLD
    return down, (up_start, up_start + (TRIP_HIGH - TRIP_START) / TRIP_RATE)


def trip_source():
    (down_start, down_end), (up_start, up_end) = trip_ramps()
    points = [(0, TRIP_START), (down_start, TRIP_START), (down_end, TRIP_LOW), (down_end + TRIP_RETURN, TRIP_START),
              (up_start, TRIP_START), (up_end, TRIP_HIGH)]
    return "vctrl vctrl 0 pwl(" + " ".join(f"{time * 1e9:.3f}n {level}" for time, level in points) + ")"


def levels(v_low, v_high, vmid):
    """(label, vctrl) of the steps of one band, from the low end of the window to the high end."""
    if not v_low < vmid < v_high:
        raise ValueError(f"vmid {vmid:.4g} V lies outside the window {v_low:.4g} to {v_high:.4g} V")
    points = [("low", v_low)]
    for label, offset in OFFSETS.items():
        vctrl = round(vmid + offset, 4)
        if v_low + MIN_GAP <= vctrl <= v_high - MIN_GAP:
            points.append((label, vctrl))
    points.append(("high", v_high))
    return points


def serpentine(bands, points):
    """(band, label, vctrl) of every step.

    The V-to-I settles over a few ns with a slow tail, so the sweep turns round at each
    band change and never jumps across the window. Band 0 runs downwards so that the
    last band ends at its fastest step, which has the shortest fb_clk period for the tail.
    """
    cases = []
    for band in bands:
        order = points[::-1] if band % 2 == 0 else points
        cases += [(band, label, vctrl) for label, vctrl in order]
    return cases


def cases(v_low, v_high, vmid):
    return serpentine(range(BANDS), levels(v_low, v_high, vmid))


def segment(k):
    start = LEAD + k * SEGMENT
    return start, start + SEGMENT


def window(k):
    start, end = segment(k)
    return start + SETTLE, end


def stop(count):
    return LEAD + count * SEGMENT + TAIL


def pwl(name, node, values, text):
    points = [f"0 {text(values[0])}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            edge = LEAD + k * SEGMENT
            points += [f"{edge * 1e9:.3f}n {text(values[k - 1])}", f"{(edge + EDGE) * 1e9:.3f}n {text(values[k])}"]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(points[i:i + 6]) for i in range(0, len(points), 6)]
    return "\n".join(lines + ["+ )"])


def sources(steps):
    logic = lambda bit: "{vdd}" if bit else "0"
    parts = [pwl(f"vb{bit}", f"b{bit}", [band >> bit & 1 for band, _, _ in steps], logic) for bit in range(3)]
    parts.append(pwl("vctrl", "vctrl", [vctrl for _, _, vctrl in steps], lambda level: f"{level:.5f}"))
    return "\n".join(parts)
