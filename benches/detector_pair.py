import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import measure
import osc_decks
from spice import SimulationError

F_REF = 62.5e6
PERIOD = 1 / F_REF
RATIO = 16
F_TARGET = RATIO * F_REF
BIAS_CELL = ROOT / "cells" / "bias.spice"
CORRECTOR = ROOT / "cells" / "dcc.spice"
PINS = ROOT / "benches" / "clock_pin.spice"
DRIVERS = ("xdpn", "xdpp", "xdnn", "xdnp")

# divider clocked by a sine through 2 kohm, the ring stand-in of the divider bench
DIVIDER_RELEASE = 2.5e-9
DIVIDER_PERIODS = 2.5
DRIVER_SOURCE = 5e-9

# each detector cycle carries its own lag, duty and edges, and the pumps rest between pulses. The
# first charge window opens about FIRST_EDGE into the run, whatever the lag.
FIRST_EDGE = 3e-9
SOURCE_EDGE = 100e-12
WINDOW_LEAD = PERIOD / 4
OUTPUTS = ["v(up_a)", "v(dn_a)", "v(up_b)", "v(dn_b)"]
COLUMNS = ["time", "v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)", "i(vq_a)", "i(vq_b)"]


class Cycle:
    """One reference period of the detector run: feedback lag behind ref_p, duty, and the edge slowing."""

    def __init__(self, lag, duty=0.5, slow=1.0):
        if not np.isfinite(lag) or not abs(lag) < PERIOD / 4:
            raise SimulationError(f"feedback lag {lag!r} is not within a quarter period")
        if not 0.3 < duty < 0.7 or not slow >= 1:
            raise SimulationError(f"duty {duty!r} or edge slowing {slow!r} is out of range")
        self.lag, self.duty, self.slow = float(lag), float(duty), float(slow)


def corrector_drivers(names=DRIVERS, path=CORRECTOR):
    """The corrector's output driver devices as the cell draws them, at deck level with vss on ground."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise SimulationError(f"cannot read {path}: {problem}") from None
    found = {}
    for line in osc_decks.joined_lines(text):
        words = line.split("$")[0].split()
        if words and words[0].lower() in names:
            found[words[0].lower()] = " ".join("0" if word == "vss" else word for word in words)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{path} draws no {', '.join(missing)}")
    return [found[name] for name in names]


def bias_line(ref_clk, code):
    ports = osc_decks.subckt_ports(BIAS_CELL, "bias")
    nets = {"ref_clk": ref_clk, "vss": "0", **{f"g{bit}": "vdd" if code >> bit & 1 else "0" for bit in range(3)}}
    return "xbias " + " ".join(nets.get(port, port) for port in ports) + " bias"


def ratio_code(ratio):
    return {12: 0, 14: 1, 16: 2}[ratio]


# divider edges
def divider_deck():
    return "\n".join([
        "vdd vdd 0 {vdd}", "vload vddl 0 {vdd}", "venable enable 0 {vdd}",
        f"vo1 source 0 sin({{vdd/2}} {{vdd/2}} {F_TARGET:.6e})", "ro1 source o1 2k",
        f"vrst rst 0 pwl(0 {{vdd}} {DIVIDER_RELEASE:.4e} {{vdd}} {DIVIDER_RELEASE + 50e-12:.4e} 0)",
        osc_decks.ratio_sources(RATIO),
        "xdivider o1 ratio0 ratio1 rst enable fb_p fb_n fb_clk fb_fast vdd 0 divider",
        f".include {PINS}", "xfb_load fb_clk vddl 0 clock_pins pins=1", "xfast_load fb_fast vddl 0 clock_pins pins=1",
        # each detector's fb input is its input inverter alone
        "xfin_a fbi_a fb_p 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xfip_a fbi_a fb_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78",
        "xfin_b fbi_b fb_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xfip_b fbi_b fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78",
        "cw_fbi_a fbi_a 0 0.5f", "cw_fbi_b fbi_b 0 0.5f",
        # the corrector's ref_p driver into a detector input, for the delay from source to ref_p
        f"vp2 p2 0 pulse({{vdd}} 0 {DRIVER_SOURCE:.4e} {SOURCE_EDGE:.4e} {SOURCE_EDGE:.4e} {PERIOD / 2:.4e} {PERIOD:.4e})",
        *corrector_drivers(("xdpn", "xdpp")), "cw_ref_p ref_p 0 15f",
        "xrin refi ref_p 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xrip refi ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78",
        "cw_refi refi 0 0.5f", ".options klu",
    ])


def feedback_edges(t, fb_p, fb_n, vdd):
    """Edges of the last whole fb_p period, as offsets from its rising edge, and the 20-80 % rise times."""
    mid = vdd / 2
    rises = measure.crossings(t, fb_p, mid, "rise")
    if rises.size < 2:
        raise SimulationError("the divider gave fewer than two fb_p rising edges")
    start, end = rises[-2], rises[-1]
    if abs(end - start - PERIOD) > 0.01 * PERIOD:
        raise SimulationError(f"fb_p period {(end - start) * 1e9:.4g} ns is not {RATIO} clock cycles")
    offsets = {}
    for name, wave, edge in (("p_fall", fb_p, "fall"), ("n_rise", fb_n, "rise"), ("n_fall", fb_n, "fall")):
        found = measure.crossings(t, wave, mid, edge)
        found = found[(found > start - 0.1 * PERIOD) & (found < end - 0.1 * PERIOD)]
        if found.size != 1:
            raise SimulationError(f"{found.size} {name} edges in one fb_p period")
        offsets[name] = float(found[0] - start)
    rise = {}
    for name, wave in (("p", fb_p), ("n", fb_n)):
        low = measure.crossings(t, wave, 0.2 * vdd, "rise")
        high = measure.crossings(t, wave, 0.8 * vdd, "rise")
        low = low[low > start - 0.1 * PERIOD]
        high = high[high > low[0]] if low.size else high[:0]
        if high.size == 0:
            raise SimulationError(f"fb_{name} has no whole rising edge in the last period")
        rise[name] = float(high[0] - low[0])
    return offsets, rise


def divider_run(bench, vdd):
    """The divider's fb_p and fb_n edges at the target frequency, and the corrector driver's delay."""
    stop = DIVIDER_RELEASE + DIVIDER_PERIODS * PERIOD + 2e-9
    bench.run("divider", divider_deck(), [f"tran 20p {stop:.6e} 0 20p", "wrdata divider.txt v(fb_p) v(fb_n) v(ref_p)"])
    table = measure.read_table(bench.path("divider.txt"), ["time", "v(fb_p)", "v(fb_n)", "v(ref_p)"])
    measure.reached_stop(table["time"], stop)
    offsets, rise = feedback_edges(table["time"], table["v(fb_p)"], table["v(fb_n)"], vdd)
    rises = measure.crossings(table["time"], table["v(ref_p)"], vdd / 2, "rise")
    rises = rises[rises > DRIVER_SOURCE]
    if rises.size == 0:
        raise SimulationError("the ref_p driver gave no rising edge")
    offsets["driver"] = float(rises[0] - DRIVER_SOURCE - 0.5 * SOURCE_EDGE)
    return offsets, rise


# detector run
def pwl(name, nodes, points):
    text = [f"{time:.6e} {level}" for time, level in points]
    lines = [f"{name} {nodes} pwl("] + ["+ " + " ".join(text[k:k + 6]) for k in range(0, len(text), 6)]
    return "\n".join(lines + ["+ )"])


def pulse_points(edges, edge_times, start_high=False, high="{vdd}"):
    """PWL points of a logic wave crossing mid-supply at each edge time, alternately rising and falling."""
    levels = (high, "0") if start_high else ("0", high)
    points = [(0.0, levels[0])]
    state = 0
    for time, edge in zip(edges, edge_times):
        points += [(time - 0.5 * edge, levels[state]), (time + 0.5 * edge, levels[1 - state])]
        state = 1 - state
    return points


def pair_deck(cycles, offsets, rise, vctrl, code, vdd):
    """Both detector/pump cells at a pump code with the filter node held at vctrl.

    ref_p and ref_n come from the corrector's output drivers, fed by sources that carry each cycle's
    duty, and fb_p and fb_n are the divider's own edges replayed with their offsets and rise times.
    Returns the deck, the fb_p rising edges and the reference source's edges.
    """
    fb_rises = [WINDOW_LEAD + FIRST_EDGE + k * PERIOD for k in range(len(cycles))]
    fb_p, fb_n, fb_p_edges, fb_n_edges = [], [], [], []
    for start, cycle in zip(fb_rises, cycles):
        fb_p += [start, start + offsets["p_fall"]]
        fb_n += [start + offsets["n_rise"], start + offsets["n_fall"]]
        fb_p_edges += [rise["p"] / 0.6 * cycle.slow] * 2
        fb_n_edges += [rise["n"] / 0.6 * cycle.slow] * 2
    reference, source_edges = [], []
    for start, cycle in zip(fb_rises, cycles):
        rise_time = start - cycle.lag - offsets["driver"]
        reference += [rise_time, rise_time + cycle.duty * PERIOD]
        source_edges += [SOURCE_EDGE * cycle.slow] * 2
    # fb_n starts high when its fall comes before its rise in the period
    n_first_fall = offsets["n_fall"] < offsets["n_rise"]
    if n_first_fall:
        order = np.argsort(fb_n)
        fb_n, fb_n_edges = list(np.asarray(fb_n)[order]), list(np.asarray(fb_n_edges)[order])
    g = {bit: "{vdd}" if code >> bit & 1 else "0" for bit in range(5)}
    idle = " ".join(f"v(xpfd_{cell}.{node})={vdd}" for cell in "ab" for node in ("up_n", "dn_n", "up_latch", "dn_latch"))
    deck = "\n".join([
        "vdd vdd 0 {vdd}", "venable enable 0 {vdd}", "vsettle settle 0 0", "vclear clear 0 0",
        # the corrector's output drivers, from sources that carry its duty error. Holding the
        # corrector's own trim would need its integrator cut open, and the detectors see only its
        # drivers' edges.
        pwl("vp2", "p2 0", pulse_points(reference, source_edges, start_high=True)),
        pwl("vn2", "n2 0", pulse_points(reference, source_edges)),
        *corrector_drivers(),
        "cw_ref_p ref_p 0 15f", "cw_ref_n ref_n 0 15f",
        pwl("vfb_p", "fb_p 0", pulse_points(fb_p, fb_p_edges)),
        pwl("vfb_n", "fb_n 0", pulse_points(fb_n, fb_n_edges, start_high=n_first_fall)),
        "xpfd_a ref_p fb_p clear up_a upb_a dn_a dnb_a vdd 0 pfd",
        "xpfd_b ref_n fb_n clear up_b upb_b dn_b dnb_b vdd 0 pfd",
        "xpump_a up_a upb_a dn_a dnb_a out_a vbuf ip_a in_a g3 g4 vdd 0 pump",
        "xpump_b up_b upb_b dn_b dnb_b out_b vbuf ip_b in_b g3 g4 vdd 0 pump",
        "xbuffer cp vbuf in_buf g3 g4 vdd 0 pump_buffer",
        # the filter node held at the lock point; each cell's charge is read on its own probe
        "vq_a out_a cp 0", "vq_b out_b cp 0", f"vcp cp 0 {vctrl:.5f}",
        bias_line("0", code), osc_decks.bias_terminations(["ip_a", "in_a", "ip_b", "in_b", "in_buf"]),
        *(f"vg{bit} g{bit} 0 {g[bit]}" for bit in (3, 4)),
        f".ic {idle}",
        # a tighter truncation tolerance holds the charge a cycle to the 20 ps fixed-step result within 0.1 fC
        ".options klu trtol=1",
    ])
    return deck, fb_rises, reference


def cycle_charge(t, current, start):
    """Net charge of one reference period from start, by trapezoids over the simulator's own steps.

    The probe current rings from point to point over ngspice's long trapezoidal steps while the
    pump rests, and only a whole step carries its true charge, so each end of the period is moved
    to the nearest time point rather than interpolated.
    """
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    end = start + PERIOD
    if t.size < 2 or t.shape != current.shape or t[0] > start or t[-1] < end:
        raise SimulationError(f"the run does not cover {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    first, last = (int(np.argmin(np.abs(t - time))) for time in (start, end))
    span = slice(first, last + 1)
    return float(np.sum(0.5 * (current[span][1:] + current[span][:-1]) * np.diff(t[span])))


def read_cycles(path, cycles, fb_rises, reference, vdd, columns=COLUMNS):
    """The run's table, and the measured feedback lag, each cell's net charge and the window of every cycle."""
    table = measure.read_table(path, columns)
    t = table["time"]
    edges = {name: measure.crossings(t, table[f"v({name})"], vdd / 2, "rise") for name in ("ref_p", "ref_n", "fb_p")}
    found = []
    for k, cycle in enumerate(cycles):
        ref_rise, ref_fall = reference[2 * k], reference[2 * k + 1]
        ref_p = edges["ref_p"][np.abs(edges["ref_p"] - ref_rise) < PERIOD / 4]
        ref_n = edges["ref_n"][np.abs(edges["ref_n"] - ref_fall) < PERIOD / 4]
        fb_p = edges["fb_p"][np.abs(edges["fb_p"] - fb_rises[k]) < PERIOD / 4]
        if ref_p.size != 1 or ref_n.size != 1 or fb_p.size != 1:
            raise SimulationError(f"cycle {k} lacks a ref_p, ref_n or fb_p edge")
        found.append(dict(duty=cycle.duty, planned=cycle.lag, slow=cycle.slow, lag=float(fb_p[0] - ref_p[0]),
                          start=ref_rise - WINDOW_LEAD, ref_p=float(ref_p[0]), fb_p=float(fb_p[0]),
                          a=cycle_charge(t, table["i(vq_a)"], ref_rise - WINDOW_LEAD),
                          b=cycle_charge(t, table["i(vq_b)"], ref_fall - WINDOW_LEAD)))
    return table, found


def pair_run(bench, name, cycles, offsets, rise, vctrl, code, vdd, outputs=False):
    """Runs the pair deck; returns its table and the measured cycles."""
    deck, fb_rises, reference = pair_deck(cycles, offsets, rise, vctrl, code, vdd)
    # the stop is rounded as the deck prints it, so that a run that reaches it passes
    stop = float(f"{reference[-1] + PERIOD - WINDOW_LEAD + 0.2e-9:.6e}")
    columns = COLUMNS + (OUTPUTS if outputs else [])
    bench.run(name, deck, [f"tran 0.5n {stop:.6e} 0 0.5n", f"wrdata {name}.txt " + " ".join(columns[1:])])
    table, found = read_cycles(bench.path(f"{name}.txt"), cycles, fb_rises, reference, vdd, columns)
    measure.reached_stop(table["time"], stop)
    return table, found
