#!/usr/bin/env python3
import math
import os
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import block_runs
import calibration
import measure
import oscillator
import osc_decks
import osc_schedule
import transfer
from spice import Bench, SimulationError, parallel

F_REF = 62.5e6
PERIOD = 1 / F_REF
RATIO = 16
F_TARGET = RATIO * F_REF
DUTIES = (0.49, 0.51)

# the bias gets the sequencer's 64-cycle wait with settle high, as in the osc bench
BIAS_CYCLES = 64
DRIFT_CYCLES = 8

# ring steps on the osc bench's segments. The run goes on past the last window, because a rise
# that starts just inside it must still reach full swing to count as an edge.
RING_STEP = 20e-12
RING_OVERRUN = 2e-9

# divider clocked by a sine through 2 kohm, the ring stand-in of the divider bench
DIVIDER_RELEASE = 2.5e-9
DIVIDER_PERIODS = 2.5

# detector cycles: each one carries its own phase and duty, and the pumps rest between pulses.
# The first charge window opens about FIRST_EDGE into the run, whatever the lag.
FIRST_EDGE = 3e-9
SOURCE_EDGE = 100e-12
PHASE_SPAN = 30e-12
WINDOW_LEAD = PERIOD / 4
EXTRAPOLATION = 1.0

DRIVER_SOURCE = 5e-9
BIAS_CELL = ROOT / "cells" / "bias.spice"
PINS = ROOT / "benches" / "clock_pin.spice"


class SpurError(ValueError):
    pass


# arithmetic

def ripple_current(dq, period=PERIOD):
    """Amplitude at 1/period of a train of +dq at rising and -dq at falling reference edges."""
    if not math.isfinite(dq) or not math.isfinite(period) or period <= 0:
        raise SpurError(f"charge {dq} or period {period} is not usable")
    return 4 * abs(dq) / period


def transimpedance(frequency, values):
    """Magnitude of the filter's pump current to vctrl transfer at frequency, in ohm."""
    missing = [key for key in transfer.FILTER_KEYS if key not in values]
    if missing:
        raise SpurError(f"filter values lack {', '.join(missing)}")
    for key in transfer.FILTER_KEYS:
        if not math.isfinite(values[key]) or values[key] <= 0:
            raise SpurError(f"filter value {key} = {values[key]} is not positive")
    return float(abs(transfer.filter_impedance(frequency, *(values[key] for key in transfer.FILTER_KEYS))))


def spur_dbc(kvco, ripple, f_ref=F_REF):
    """Sideband of a narrow FM by a ripple of amplitude ripple (V) on a gain of kvco (Hz/V), in dBc."""
    deviation = abs(kvco) * abs(ripple)
    if not math.isfinite(deviation) or deviation <= 0:
        raise SpurError(f"frequency deviation {deviation} Hz is not positive")
    return 20 * math.log10(deviation / (2 * f_ref))


def lock_phase(phases, totals, extrapolation=EXTRAPOLATION):
    """Phase at which the total charge, straight between two phases, is zero."""
    (p1, p2), (q1, q2) = phases, totals
    for value in (p1, p2, q1, q2):
        if not math.isfinite(value):
            raise SpurError("a phase or charge is not finite")
    if p1 == p2 or q1 == q2:
        raise SpurError("the two phases give no charge slope")
    if (q2 - q1) / (p2 - p1) <= 0:
        raise SpurError("the total charge does not rise with the feedback lag")
    phase = p1 - q1 * (p2 - p1) / (q2 - q1)
    low, high = min(p1, p2), max(p1, p2)
    margin = extrapolation * (high - low)
    if not low - margin <= phase <= high + margin:
        raise SpurError(f"zero charge at {phase * 1e12:.1f} ps, too far outside {low * 1e12:.1f} to {high * 1e12:.1f} ps")
    return phase


def at_phase(phases, values, phase):
    (p1, p2), (v1, v2) = phases, values
    return v1 + (v2 - v1) * (phase - p1) / (p2 - p1)


def alternating_charge(phases, charge_a, charge_b):
    """Lock phase and (Q_A - Q_B)/2 there, from each cell's net charge at two phases."""
    totals = [a + b for a, b in zip(charge_a, charge_b)]
    phase = lock_phase(phases, totals)
    return phase, 0.5 * (at_phase(phases, charge_a, phase) - at_phase(phases, charge_b, phase))


def worst(cases):
    """The case with the highest spur, of (label, dBc) pairs."""
    if not cases:
        raise SpurError("no spur case")
    for label, value in cases:
        if not math.isfinite(value):
            raise SpurError(f"spur of {label} is not finite")
    return max(cases, key=lambda case: case[1])


def lock_quadratic(vctrl, frequency, target):
    """Control voltage and slope where a quadratic through three band points reaches target."""
    v = np.asarray(vctrl, dtype=float)
    f = np.asarray(frequency, dtype=float)
    if v.shape != (3,) or f.shape != (3,) or not np.all(np.isfinite(v)) or not np.all(np.isfinite(f)):
        raise SpurError("three finite band points are needed")
    if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
        raise SpurError("the band frequency does not rise with vctrl")
    if not f[0] <= target <= f[-1]:
        raise SpurError(f"{target / 1e6:.1f} MHz lies outside {f[0] / 1e6:.1f} to {f[-1] / 1e6:.1f} MHz")
    q, k, c = np.polyfit(v - v[1], f, 2)
    low, high = v[0] - v[1], v[-1] - v[1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if np.polyval([q, k, c], middle) < target:
            low = middle
        else:
            high = middle
    x = 0.5 * (low + high)
    slope = k + 2 * q * x
    if slope <= 0:
        raise SpurError("the band has no positive gain at its lock point")
    return float(v[1] + x), float(slope)


def calibrated_code(f_high, f_low, target):
    """The pump code of bazlo_gain_code; of the codes that the window's phase allows, the larger current."""
    picked = calibration.codes(f_high, f_low, RATIO, F_REF, target)
    return max(picked), picked


# decks

def bias_line(ref_clk, code):
    ports = osc_decks.subckt_ports(BIAS_CELL, "bias")
    nets = {"ref_clk": ref_clk, "vss": "0", **{f"g{bit}": "vdd" if code >> bit & 1 else "0" for bit in range(3)}}
    return "xbias " + " ".join(nets.get(port, port) for port in ports) + " bias"


def bias_deck():
    return "\n".join([
        "vdd vdd 0 {vdd}", "venable enable 0 {vdd}", "vsettle settle 0 {vdd}",
        f"vref_clk ref_clk 0 pulse(0 {{vdd}} 1n 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
        bias_line("ref_clk", 7).replace(" ioff ", " ioff_bias ", 1), osc_decks.IOFF_PROBE, osc_decks.bias_terminations([]),
    ])


def settle_bias(bench):
    stop = BIAS_CYCLES * PERIOD
    commands = [f"tran 0.5n {stop:.4e} 0 0.5n"]
    for k in range(DRIFT_CYCLES):
        start = (BIAS_CYCLES - DRIFT_CYCLES + k) * PERIOD
        commands += [f"meas tran ioff_{k} avg i(vioff) from={start:.4e} to={start + PERIOD:.4e}",
                     f'echo "ioff_cycle_{k} = $&ioff_{k}"']
    for node in ("vmid", "vup", "vdown", "vlo", "vhi"):
        commands += [f"meas tran {node}_end find v({node}) at={stop - PERIOD:.4e}", f'echo "{node}_v = $&{node}_end"']
    figures = bench.run("bias", bias_deck(), commands)
    ioff = [figures[f"ioff_cycle_{k}"] for k in range(DRIFT_CYCLES)]
    drift = oscillator.settling_drift(ioff)
    if abs(drift) > osc_decks.DRIFT_LIMIT:
        raise SimulationError(f"the offset current still moves by {drift * 100:.3g} % at the end of the bias run")
    levels = {node: figures[f"{node}_v"] for node in ("vmid", "vup", "vdown", "vlo", "vhi")}
    if not levels["vlo"] < levels["vdown"] < levels["vmid"] < levels["vup"] < levels["vhi"]:
        raise SimulationError(f"the ladder levels are out of order: {levels}")
    return ioff[-1], levels


def ring_deck(ioff, steps):
    return "\n".join([
        "vdd vdd 0 {vdd}", "venable enable 0 {vdd}", f"iioff 0 ioff dc {ioff:.6e}",
        "xv2i vctrl ioff enable vp vn vdd 0 v2i", "xring vp vn enable b0 b1 b2 o1 o2 o3 vdd 0 ring",
        # the divider's clock input on o1 and the output buffer's input stages on o2
        "xload_div load_div o1 vdd 0 divider_inv_min",
        "xload_x0 load_x0 o2 vdd 0 out_buffer_inv_input", "xload_x1 load_x1 load_x0 vdd 0 out_buffer_inv_x2",
        "cw_load_x0 load_x0 0 0.5f", "cw_load_x1 load_x1 0 1.5f",
        osc_schedule.sources(steps), ".ic v(o1)=0", ".save v(o1)", ".options klu",
    ])


def ring_stop(count):
    return osc_schedule.window(count - 1)[1] + RING_OVERRUN


def step_frequencies(t, v, count, vdd):
    """Ring frequency in the window of each of count steps, from a run that must reach ring_stop(count)."""
    measure.reached_stop(t, ring_stop(count))
    rises = oscillator.full_swing_rises(t, v, vdd)
    return [oscillator.window_frequency(rises, *osc_schedule.window(k)) for k in range(count)]


def ring_frequencies(bench, name, ioff, steps, vdd):
    """Ring frequency at each (band, label, vctrl) step, on the osc bench's segments."""
    stop = ring_stop(len(steps))
    step = f"{RING_STEP * 1e12:g}p"
    bench.run(name, ring_deck(ioff, steps), [f"tran {step} {stop:.4e} 0 {step}", f"wrdata {name}.txt v(o1)"])
    table = measure.read_table(bench.path(f"{name}.txt"), ["time", "v(o1)"])
    return step_frequencies(table["time"], table["v(o1)"], len(steps), vdd)


def divider_deck():
    clock = 1 / F_TARGET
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
        *block_runs.corrector_drivers(("xdpn", "xdpp")), "cw_ref_p ref_p 0 15f",
        "xrin refi ref_p 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xrip refi ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78",
        "cw_refi refi 0 0.5f", f"* {clock:.4e} s clock", ".options klu",
    ])


def feedback_edges(t, fb_p, fb_n, vdd):
    """Edges of the last whole fb_p period, as offsets from its rising edge, and the 20-80 % rise times."""
    mid = vdd / 2
    rises = measure.crossings(t, fb_p, mid, "rise")
    if rises.size < 2:
        raise SpurError("the divider gave fewer than two fb_p rising edges")
    start, end = rises[-2], rises[-1]
    if abs(end - start - PERIOD) > 0.01 * PERIOD:
        raise SpurError(f"fb_p period {(end - start) * 1e9:.4g} ns is not 16 clock cycles")
    offsets = {}
    for name, wave, edge in (("p_fall", fb_p, "fall"), ("n_rise", fb_n, "rise"), ("n_fall", fb_n, "fall")):
        found = measure.crossings(t, wave, mid, edge)
        found = found[(found > start - 0.1 * PERIOD) & (found < end - 0.1 * PERIOD)]
        if found.size != 1:
            raise SpurError(f"{found.size} {name} edges in one fb_p period")
        offsets[name] = float(found[0] - start)
    rise = {}
    for name, wave in (("p", fb_p), ("n", fb_n)):
        low = measure.crossings(t, wave, 0.2 * vdd, "rise")
        high = measure.crossings(t, wave, 0.8 * vdd, "rise")
        low = low[low > start - 0.1 * PERIOD][0]
        high = high[high > low][0]
        rise[name] = float(high - low)
    return offsets, rise


def divider_run(bench, vdd):
    stop = DIVIDER_RELEASE + DIVIDER_PERIODS * PERIOD + 2e-9
    bench.run("divider", divider_deck(), [f"tran 20p {stop:.4e} 0 20p", "wrdata divider.txt v(fb_p) v(fb_n) v(ref_p)"])
    table = measure.read_table(bench.path("divider.txt"), ["time", "v(fb_p)", "v(fb_n)", "v(ref_p)"])
    measure.reached_stop(table["time"], stop)
    offsets, rise = feedback_edges(table["time"], table["v(fb_p)"], table["v(fb_n)"], vdd)
    rises = measure.crossings(table["time"], table["v(ref_p)"], vdd / 2, "rise")
    rises = rises[rises > DRIVER_SOURCE]
    if rises.size == 0:
        raise SpurError("the ref_p driver gave no rising edge")
    offsets["driver"] = float(rises[0] - DRIVER_SOURCE - 0.5 * SOURCE_EDGE)
    return offsets, rise


def pwl(name, nodes, points):
    text = [f"{time:.6e} {level}" for time, level in points]
    lines = [f"{name} {nodes} pwl("] + ["+ " + " ".join(text[k:k + 6]) for k in range(0, len(text), 6)]
    return "\n".join(lines + ["+ )"])


def pulse_points(edges, edge_time, start_high=False, high="{vdd}"):
    """PWL points of a logic wave crossing mid-supply at each edge time, alternately rising and falling."""
    levels = (high, "0") if start_high else ("0", high)
    points = [(0.0, levels[0])]
    state = 0
    for time in edges:
        points += [(time - 0.5 * edge_time, levels[state]), (time + 0.5 * edge_time, levels[1 - state])]
        state = 1 - state
    return points


def expected_lags(skew):
    """Feedback lag of ref_p at which each duty's total charge should be zero."""
    # cell B sees the lag plus the divider's skew less the duty's shift of ref_n, so the
    # total charge is near zero where the two lags are equal and opposite
    return {duty: 0.5 * ((duty - 0.5) * PERIOD - skew) for duty in DUTIES}


def cycle_plan(centres):
    """(duty, feedback lag of ref_p) of each detector cycle, two lags PHASE_SPAN either side of each duty's centre."""
    return [(duty, centres[duty] + side * PHASE_SPAN) for duty in DUTIES if duty in centres for side in (-1, 1)]


def detector_deck(plan, offsets, rise, vctrl, code, vdd):
    fb_rises = [WINDOW_LEAD + FIRST_EDGE + k * PERIOD for k in range(len(plan))]
    fb_p, fb_n = [], []
    for start in fb_rises:
        fb_p += [start, start + offsets["p_fall"]]
        fb_n += [start + offsets["n_rise"], start + offsets["n_fall"]]
    reference = []
    for start, (duty, lag) in zip(fb_rises, plan):
        rise_time = start - lag - offsets["driver"]
        reference += [rise_time, rise_time + duty * PERIOD]
    # fb_n starts high when its fall comes before its rise in the period
    n_first_fall = offsets["n_fall"] < offsets["n_rise"]
    if n_first_fall:
        fb_n = sorted(fb_n)
    g = {bit: "{vdd}" if code >> bit & 1 else "0" for bit in range(5)}
    idle = " ".join(f"v(xpfd_{cell}.{node})={vdd}" for cell in "ab" for node in ("up_n", "dn_n", "up_latch", "dn_latch"))
    return "\n".join([
        "vdd vdd 0 {vdd}", "venable enable 0 {vdd}", "vsettle settle 0 0", "vclear clear 0 0",
        # the corrector's output drivers, from sources that carry its duty error. Holding the
        # corrector's own trim would need its integrator cut open, and the detectors see only its
        # drivers' edges.
        pwl("vp2", "p2 0", pulse_points(reference, SOURCE_EDGE, start_high=True)),
        pwl("vn2", "n2 0", pulse_points(reference, SOURCE_EDGE)),
        *block_runs.corrector_drivers(),
        "cw_ref_p ref_p 0 15f", "cw_ref_n ref_n 0 15f",
        # the divider's own fb_p and fb_n edges at 1 GHz, replayed with their offsets and rise times
        pwl("vfb_p", "fb_p 0", pulse_points(fb_p, rise["p"] / 0.6)),
        pwl("vfb_n", "fb_n 0", pulse_points(fb_n, rise["n"] / 0.6, start_high=n_first_fall)),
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
    ]), fb_rises, reference


def cycle_charge(t, current, start):
    """Net charge of one reference period from start, by trapezoids over the simulator's own steps.

    The probe current rings from point to point over ngspice's long trapezoidal steps while the
    pump rests, and only a whole step carries its true charge, so each end of the period is moved
    to the nearest time point rather than interpolated.
    """
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    end = start + PERIOD
    if t.size < 2 or t.shape != current.shape or t[0] > start or t[-1] < end:
        raise SpurError(f"the run does not cover {start * 1e9:.4g} to {end * 1e9:.4g} ns")
    first, last = (int(np.argmin(np.abs(t - time))) for time in (start, end))
    span = slice(first, last + 1)
    return float(np.sum(0.5 * (current[span][1:] + current[span][:-1]) * np.diff(t[span])))


def read_charges(path, plan, fb_rises, reference, vdd):
    """Feedback lag and each cell's net charge in every cycle of the detector run."""
    columns = ["time", "v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)", "i(vq_a)", "i(vq_b)"]
    table = measure.read_table(path, columns)
    t = table["time"]
    edges = {name: measure.crossings(t, table[f"v({name})"], vdd / 2, "rise") for name in ("ref_p", "ref_n", "fb_p")}
    cycles = []
    for k, (duty, planned) in enumerate(plan):
        ref_rise, ref_fall = reference[2 * k], reference[2 * k + 1]
        ref_p = edges["ref_p"][np.abs(edges["ref_p"] - ref_rise) < PERIOD / 4]
        ref_n = edges["ref_n"][np.abs(edges["ref_n"] - ref_fall) < PERIOD / 4]
        fb_p = edges["fb_p"][np.abs(edges["fb_p"] - fb_rises[k]) < PERIOD / 4]
        if ref_p.size != 1 or ref_n.size != 1 or fb_p.size != 1:
            raise SpurError(f"cycle {k} lacks a ref_p, ref_n or fb_p edge")
        cycles.append(dict(duty=duty, planned=planned, lag=float(fb_p[0] - ref_p[0]),
                           a=cycle_charge(t, table["i(vq_a)"], ref_rise - WINDOW_LEAD),
                           b=cycle_charge(t, table["i(vq_b)"], ref_fall - WINDOW_LEAD)))
    return cycles


def detector_cycles(bench, name, plan, offsets, rise, vctrl, code, vdd):
    deck, fb_rises, reference = detector_deck(plan, offsets, rise, vctrl, code, vdd)
    stop = reference[-1] + PERIOD - WINDOW_LEAD + 0.2e-9
    bench.run(name, deck, [f"tran 0.5n {stop:.4e} 0 0.5n",
                           f"wrdata {name}.txt v(ref_p) v(ref_n) v(fb_p) v(fb_n) i(vq_a) i(vq_b)"])
    return read_charges(bench.path(f"{name}.txt"), plan, fb_rises, reference, vdd)


def duty_cycles(cycles, duty):
    """Lags and each cell's charge of the two cycles of one duty."""
    mine = [cycle for cycle in cycles if cycle["duty"] == duty]
    if len(mine) != 2:
        raise SpurError(f"{len(mine)} detector cycles of duty {duty}, two needed")
    return [cycle["lag"] for cycle in mine], [cycle["a"] for cycle in mine], [cycle["b"] for cycle in mine]


def measured_centres(cycles):
    """Lag of each duty's zero total charge, as measured and as a planned lag for another run."""
    centres, found = {}, {}
    for duty in DUTIES:
        phases, charge_a, charge_b = duty_cycles(cycles, duty)
        found[duty] = lock_phase(phases, [a + b for a, b in zip(charge_a, charge_b)])
        # the edges land a few ps off their plan, so the next plan is corrected by that amount
        slip = np.mean([cycle["planned"] - cycle["lag"] for cycle in cycles if cycle["duty"] == duty])
        centres[duty] = found[duty] + float(slip)
    return centres, found


def second_plan(cycles):
    """Plan of a second detector run around the zero of each duty whose two lags do not straddle it, and every zero."""
    centres, found = measured_centres(cycles)
    outside = {}
    for duty in DUTIES:
        phases = duty_cycles(cycles, duty)[0]
        if not min(phases) < found[duty] < max(phases):
            outside[duty] = centres[duty]
    return cycle_plan(outside), found


def judged_cycles(first, second):
    """Cycles of the first run, with those of each duty that the second run repeated taken from it."""
    repeated = {cycle["duty"] for cycle in second}
    return [cycle for cycle in first if cycle["duty"] not in repeated] + list(second)


def detector_run(bench, offsets, rise, vctrl, code, vdd):
    """Detector cycles whose two lags of each duty straddle its lock, and the zero that the first run found."""
    skew = offsets["n_rise"] - PERIOD / 2
    first = detector_cycles(bench, "detector", cycle_plan(expected_lags(skew)), offsets, rise, vctrl, code, vdd)
    plan, found = second_plan(first)
    second = detector_cycles(bench, "recentred", plan, offsets, rise, vctrl, code, vdd) if plan else []
    return judged_cycles(first, second), found, len(plan) // 2


def main():
    bench = Bench.from_environment()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_VDD is not set to a number; run this bench through signoff") from None

    try:
        # offset current and ladder, and the divider's edges
        (ioff, levels), (offsets, rise) = parallel(partial(settle_bias, bench), partial(divider_run, bench, vdd))
        bench.figure("ioff_ua", ioff * 1e6)
        bench.figure("fb_skew_ps", (offsets["n_rise"] - PERIOD / 2) * 1e12)
        bench.figure("ref_driver_ps", offsets["driver"] * 1e12)

        # band the search keeps, then the calibration's hold levels
        middle = [(band, "vmid", levels["vmid"]) for band in range(osc_schedule.BANDS)]
        at_vmid = ring_frequencies(bench, "bands", ioff, middle, vdd)
        band = measure.pick_band(dict(enumerate(at_vmid)), F_TARGET)
        held = [(band, "vdown", levels["vdown"]), (band, "vup", levels["vup"])]
        f_low, f_high = ring_frequencies(bench, "hold", ioff, held, vdd)
        vctrl, kvco = lock_quadratic([levels["vdown"], levels["vmid"], levels["vup"]],
                                     [f_low, at_vmid[band], f_high], F_TARGET)
        if not levels["vlo"] < vctrl < levels["vhi"]:
            raise SpurError(f"band {band} locks at {vctrl:.3f} V, outside {levels['vlo']:.3f} to {levels['vhi']:.3f} V")
        code, picked = calibrated_code(f_high, f_low, calibration.gain_target())
        for number, frequency in enumerate(at_vmid):
            bench.figure(f"f_band{number}_mhz", frequency / 1e6)
        bench.figure("band", band)
        bench.figure("vctrl_lock_v", vctrl)
        bench.figure("kvco_mhz_per_v", kvco / 1e6)
        bench.figure("kvco_chord_mhz_per_v", (f_high - f_low) / (levels["vup"] - levels["vdown"]) / 1e6)
        bench.figure("code", code)
        bench.figure("codes_allowed", len(picked))

        # filter at the lock point, and the charge of each cell
        values, (cycles, found, repeated) = parallel(partial(block_runs.filter_values, bench, vctrl),
                                                     partial(detector_run, bench, offsets, rise, vctrl, code, vdd))
        impedance = transimpedance(F_REF, values)
        bench.figure("z_62m5_kohm", impedance / 1e3)
        bench.figure("duties_recentred", repeated)

        cases = []
        for duty in DUTIES:
            phase, dq = alternating_charge(*duty_cycles(cycles, duty))
            ripple = ripple_current(dq) * impedance
            value = spur_dbc(kvco, ripple)
            label = f"duty{round(duty * 100)}"
            bench.figure(f"lock_estimate_{label}_ps", found[duty] * 1e12)
            bench.figure(f"lock_phase_{label}_ps", phase * 1e12)
            bench.figure(f"dq_{label}_fc", dq * 1e15)
            bench.figure(f"vm_{label}_uv", ripple * 1e6)
            bench.figure(f"spur_{label}_dbc", value)
            cases.append((label, value))
        label, value = worst(cases)
        bench.figure("spur_dbc", value)
    finally:
        bench.figure("cpu_s", bench.cpu)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SpurError, measure.MeasureError, calibration.CalibrationError, KeyError, OSError,
            ValueError) as problem:
        print(f"spur bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
