#!/usr/bin/env python3

import argparse
import json
import math
import os
import re
import resource
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import behavioural
import calibration
import measure
import osc
import osc_figures
import osc_schedule
import oscillator
from loop_model import ModelError, fit_filter
from spice import Bench, SimulationError, control_inputs, parallel

F_REF = 62.5e6
RATIO = 16
F_TARGET = F_REF * RATIO
RELEASE = 8e-9
RING_START = 2e-9
INITIAL_ERROR = 1e-9
RUN_TIME = 2.5e-6
START_TIME = 30e-9
LOCK_SPAN = 0.5e-6
LOCK_TOLERANCE = 50e-12
COMPARE_SPAN = 2e-6
PAIR_TOLERANCE = 1e-9
MODEL_LEAD = 2e-9
PRESET_TRIALS = 4
PRESET_TOLERANCE = 0.003

RING_LEVEL_COLUMNS = ["v(o1)", "v(fb_p)"]
# one run costs a quarter less than two side by side, which repeat the lead-in and tail
STEP_RUNS = 1

# bias settling from enable with settle low, ref_clk from a source
BIAS_ENABLE = 32e-9
BIAS_CYCLES = 96

# from the second cycle on, the charge a cycle repeats to 0.01 fC of the 1.7 fC that a 20 ps lead
# gives (tt decks of the clean-clone CI run of 9919ee7, six cycles), so two whole cycles after the
# first, which starts from the operating point, are enough
DETECTOR_CYCLES = 3
DETECTOR_EDGE = 100e-12
DETECTOR_SLOW_EDGE = 300e-12
CHARGE_OFFSET = 20e-12
CHARGE_GAIN_RANGE = (0.5, 2.0)

# a 50 mV step puts tens of ps between the two edge-count lines
TUNING_STEP = 0.05
TUNING_AT = 25e-9
TUNING_SETTLE = 20e-9
TUNING_SPAN = 15e-9
TUNING_EDGES = 8
CLOCK_PINS = ROOT / "benches" / "clock_pin.spice"
TOP = ROOT / "cells" / "bazlo.spice"
BENCHES = ROOT / "benches"

# a block deck under benches/ is a whole ngspice deck, run by hand, by make crossings and by this script, which
# sets its .param lines and the set lines of its control block and leaves the rest as it stands
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
VARIABLE = re.compile(r"^set\s+(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
PREAMBLE = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
STATE_MARK = "* settled state"


def block_deck(name, parameters=None, variables=None, state=None):
    """The netlist and control commands of benches/NAME.sp with its parameters set, as Bench.run takes them.

    parameters and variables map names to the text of their values; state, when given, takes the
    place of the settled-state mark.
    """
    path = BENCHES / f"{name}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as problem:
        raise SimulationError(f"cannot read {path}: {problem}") from None
    try:
        start = lines.index(".control")
        end = lines.index(".endc")
    except ValueError:
        raise SimulationError(f"{path} has no .control block") from None
    netlist, control = lines[1:start], lines[start + 1:end]
    if control[:len(PREAMBLE)] != PREAMBLE or not control or control[-1] != "quit":
        raise SimulationError(f"{path}: the control block must open with {'; '.join(PREAMBLE)} and end with quit")
    commands = control[len(PREAMBLE):-1]

    def assign(lines, pattern, values, form):
        found = set()
        for k, line in enumerate(lines):
            match = pattern.match(line)
            if match and match.group(1) in values:
                if match.group(1) in found:
                    raise SimulationError(f"{path} sets {match.group(1)} twice")
                found.add(match.group(1))
                lines[k] = form.format(match.group(1), values[match.group(1)])
        missing = sorted(set(values) - found)
        if missing:
            raise SimulationError(f"{path} has no parameter {', '.join(missing)}")

    assign(netlist, PARAMETER, parameters or {}, ".param {}={}")
    assign(commands, VARIABLE, variables or {}, "set {} = {}")

    # includes are read beside the deck, as ngspice and signoff read them
    for k, line in enumerate(netlist):
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            netlist[k] = f".include {BENCHES / match.group(1)}"
    if state is not None:
        if netlist.count(STATE_MARK) != 1:
            raise SimulationError(f"{path} has no single '{STATE_MARK}' line")
        netlist[netlist.index(STATE_MARK)] = state
    return "\n".join(netlist) + "\n", commands


def clock_pins():
    if not CLOCK_PINS.is_file():
        raise SimulationError(f"missing {CLOCK_PINS}")
    return f".include {CLOCK_PINS}"


# serializer and control-logic flops
OUTPUT_LOADS = """xfb_load fb_clk vddl 0 clock_pins pins=1
xp_load clk_p vddl 0 clock_pins pins=4
xn_load clk_n vddl 0 clock_pins pins=4
cw_clk_p clk_p 0 50f
cw_clk_n clk_n 0 50f"""
REF_LOAD = "xref_load ref_clk vddl 0 clock_pins pins=2"


# window, band table and divider delay, on the osc bench's trip and stepped runs
def oscillator_window(bench):
    bias_line = osc.bias_line(osc.subckt_ports(bench.netlist, "bias"))
    stop = osc_schedule.trip_ramps()[1][1]
    bench.run("trip", osc.trip_deck(bias_line, True),
              [f"tran 20n {stop * 1e9:.3f}n 0 20n", "wrdata trip.txt " + " ".join(osc_figures.TRIP_COLUMNS[1:])])
    return osc_figures.read_window(bench.folder), bias_line


def step_groups(cases, runs):
    """The stepped cases split by band into at most runs groups, each in its own serpentine order."""
    bands = sorted({band for band, _, _ in cases})
    share = -(-len(bands) // runs)
    return [[case for case in cases if case[0] in bands[k:k + share]] for k in range(0, len(bands), share)]


def stepped_run(bench, name, bias_line, cases, state):
    stop = osc_schedule.stop(len(cases))
    columns = [column for column in osc_figures.OSC_COLUMNS if column != "time"] + RING_LEVEL_COLUMNS
    deck = osc.osc_deck(bias_line, True, cases, state) + "\n.save " + " ".join(RING_LEVEL_COLUMNS)
    step = f"{osc.STEP * 1e12:g}p"
    bench.run(name, deck, [f"tran {step} {stop * 1e9:.3f}n 0 {step}", f"wrdata {name}.txt " + " ".join(columns)])
    return measure.read_table(bench.path(f"{name}.txt"), ["time"] + columns)


def oscillator_steps(bench, window, bias_line, settled, every_band=True):
    """Steps of the osc bench's schedule from the settled state, in STEP_RUNS runs side by side.

    Without every_band a first run at vmid finds the band nearest the target, and only that band
    and its neighbours are stepped, so the other bands hold their vmid step alone. Returns each
    run's table with its steps, and every step in band order.
    """
    state, values = osc.carried_state(settled)
    osc.check_inputs(window["inputs"], values)
    cases = osc_figures.schedule(window)
    runs, kept = [], []
    if not every_band:
        middle = [case for case in cases if case[1] == "vmid"]
        table = stepped_run(bench, "osc_vmid", bias_line, middle, state)
        found = osc_figures.step_table(table, window, middle)
        band = measure.pick_band({step["band"]: step["frequency"] for step in found}, F_TARGET)
        near = {band - 1, band, band + 1}
        runs.append((table, found))
        kept = [step for step in found if step["band"] not in near]
        cases = [case for case in cases if case[0] in near]
    groups = step_groups(cases, STEP_RUNS)
    tables = parallel(*[partial(stepped_run, bench, f"osc{k}", bias_line, cases, state) for k, cases in enumerate(groups)])
    stepped = [(table, osc_figures.step_table(table, window, cases)) for table, cases in zip(tables, groups)]
    steps = kept + [step for _, steps in stepped for step in steps]
    return runs + stepped, sorted(steps, key=lambda step: step["band"])


def divider_delay(runs, vdd):
    """Ring node o1 to fb_p at the target frequency, from every step of the stepped runs."""
    delays, periods = [], []
    for table, steps in runs:
        t = table["time"]
        ring = measure.crossings(t, table["v(o1)"], vdd / 2, "rise")
        feedback = measure.crossings(t, table["v(fb_p)"], vdd / 2, "rise")
        for k in range(len(steps)):
            delay, period = measure.ring_delays(ring, feedback, *osc_schedule.window(k))
            delays.append(delay)
            periods.append(period)
    return measure.wrapped_delay_fit(np.concatenate(delays), np.concatenate(periods), 1 / F_TARGET)


# pump current at the preset control voltage
def pump_current(bench, vdd, vctrl):
    figures = bench.run("pump", *block_deck("pump_current", {"control": f"{vctrl:.5f}"}))
    return measure.pump_currents(figures["i_idle"], figures["i_up"], figures["i_dn"])


# loop filter transfer at the corner
def filter_values(bench, vctrl):
    bench.run("filter", *block_deck("filter_values", {"control": f"{vctrl:.5f}"}))
    table = measure.read_table(bench.path("filter.txt"), ["frequency", "zr", "zi", "hr", "hi"])
    return fit_filter(table["frequency"], table["zr"] + 1j * table["zi"], table["hr"] + 1j * table["hi"])


# offset current against control voltage at the ring's starving gate, for the behavioural oscillator
V2I_STEP = 10e-3
IOFF_STEP = 2e-6


def offset_shift(bench, vctrl, ioff):
    """Control voltage step that moves the starving gate as much as one ampere more offset current."""
    values = {"control": f"{vctrl:.5f}", "offset": f"{ioff:.6g}", "control_step": f"{V2I_STEP:g}",
              "offset_step": f"{IOFF_STEP:g}"}
    figures = bench.run("v2i", *block_deck("v2i", values))
    return measure.offset_shift(figures["vn_0"], figures["vn_v"], figures["vn_i"], V2I_STEP, IOFF_STEP)


# nodes whose settled state carries over into the oscillator runs and the loop
NODE = re.compile(r"^\.ic v\(([^)]*)\) = (\S+)$")


# bias and corrector settled with the reference running, on the osc bench's schedule
TRIM_START = 5 / 9


def settle_stop():
    return osc.SETTLE_CYCLES / F_REF


def saved_nodes(path):
    """Every node voltage of an ngspice wrnodev file."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        match = NODE.match(line.strip())
        if match:
            try:
                nodes[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{path}: {line.strip()} holds no number") from None
    return nodes


def carried_state(path):
    nodes = {name: value for name, value in saved_nodes(path).items() if name.startswith(("xbias.", "xdcc."))}
    for part in ("xbias.", "xdcc."):
        if not any(name.startswith(part) for name in nodes):
            raise SimulationError(f"{path} holds no settled {part[:-1]} state")
    return nodes


def settle(bench, vdd):
    """Corrector delays, trim state and bias settling with settle high, and the nodes at the end of the run."""
    stop = settle_stop()
    figures = bench.run("settle", *block_deck("settle", {"trim_start": f"{TRIM_START * vdd:.4f}"}))
    ioff = [figures[f"ioff_cycle_{k}"] for k in range(osc.DRIFT_CYCLES)]
    drift = oscillator.settling_drift(ioff)
    if abs(drift) > osc.DRIFT_LIMIT:
        raise SimulationError(f"the offset current still moves by {drift * 100:.3g} % over the last {osc.DRIFT_CYCLES} "
                              f"reference cycles")

    table = measure.read_table(bench.path("settle.txt"))
    t = table["time"]
    measure.reached_stop(t, stop)
    start = stop - 10 / F_REF

    # from the start of each source pulse, so the pad's edge and RC are included
    pulses = 1e-9 + np.arange(osc.SETTLE_CYCLES) / F_REF
    pulses = pulses[(pulses > start) & (pulses < stop - 1 / F_REF)]
    ref_p = measure.crossings(t, table["v(ref_p)"], vdd / 2, "rise")
    ref_clk = measure.crossings(t, table["v(ref_clk)"], vdd / 2, "rise")
    delay = measure.source_delay(pulses, ref_p, 1 / F_REF)
    corrector = measure.source_delay(ref_clk[ref_clk > start], ref_p, 1 / F_REF)
    trim = {name: measure.mean_after(t, table[f"v(xdcc.{name})"], start) for name in ("vtrim", "sense_p", "sense_n")}

    # the bias starts from rest with enable high at the start of the run
    high = t <= osc.SETTLE_HIGH_CYCLES / F_REF
    tau_settle = measure.first_order_tau(t[high], table["i(vioff)"][high], 0.0, ioff[-1], 1 / F_REF)

    # offset current against its gate, which the settle switch sweeps over the whole range
    # cycle means, because the switched-capacitor ripple on both is larger than the 1 % step
    state = carried_state(bench.path("settled.ic"))
    gate_means = measure.cycle_means(t[high], table["v(xbias.filtered)"][high], 1 / F_REF, osc.SETTLE_HIGH_CYCLES)
    ioff_means = measure.cycle_means(t[high], table["i(vioff)"][high], 1 / F_REF, osc.SETTLE_HIGH_CYCLES)
    gate = gate_means[-1]
    gate_settled = measure.level_at(gate_means, ioff_means, 0.99 * ioff_means[-1])
    return dict(dcc_delay=delay, corrector_delay=corrector, dcc_state=trim, ioff=ioff[-1], tau_settle=tau_settle,
                gate=gate, gate_settled=gate_settled, state=state)


def bias_settling(bench, settled):
    """Time constant of the offset current after enable rises with settle low.

    With settle low the gate filter is far slower than a short run, and the current stays near
    zero until the gate has moved by a threshold voltage, so the gate's own time constant is
    read and carried to the level at which the current is within 1 % of its final value.
    """
    stop = BIAS_ENABLE + BIAS_CYCLES / F_REF
    bench.run("bias", *block_deck("bias_settling"))
    table = measure.read_table(bench.path("bias.txt"), ["time", "v(xbias.filtered)"])
    t, gate = table["time"], table["v(xbias.filtered)"]
    measure.reached_stop(t, stop)
    gate_tau = measure.first_order_tau(t, gate, BIAS_ENABLE, settled["gate"], 1 / F_REF)
    start = measure.mean_after(t[t <= BIAS_ENABLE], gate[t <= BIAS_ENABLE], 0.0)
    return measure.driven_tau(gate_tau, start, settled["gate"], settled["gate_settled"])


def initial_conditions(nodes, prefix=""):
    return "\n".join(f".ic v({prefix}{name})={value:.6g}" for name, value in sorted(nodes.items()))


# the detectors' latches have two stable states, so the operating point can leave a cell pumping
# from the first instant; they start cleared, as the logic leaves them when hold falls (the loop decks
# here, and the detector deck)
PFD_IDLE = ("up_n", "dn_n", "up_latch", "dn_latch")


def detector_stop():
    return 2e-9 + DETECTOR_CYCLES / F_REF


def detector_run(bench, vdd, vctrl, name, edge, lead=0.0):
    stop = detector_stop()
    values = {"control": f"{vctrl:.5f}", "edge": f"{edge:.4e}", "fb_start": f"{2e-9 + lead:.6e}"}
    bench.run(name, *block_deck("detector", values, {"table": name}))
    table = measure.read_table(bench.path(f"{name}.txt"), ["time", "v(up)", "v(dn)", "i(vcp)"])
    measure.reached_stop(table["time"], stop)
    return table


def detector(bench, vdd, vctrl, thresholds=True):
    """Reset delay, pump charge a cycle with ref and fb edges together, the charge slope about that
    point per second of reference lead, and the level at which each input switches."""
    runs = [("detector", DETECTOR_EDGE, 0.0), ("detector_lead", DETECTOR_EDGE, CHARGE_OFFSET),
            ("detector_lag", DETECTOR_EDGE, -CHARGE_OFFSET)]
    if thresholds:
        runs.append(("detector_slow", DETECTOR_SLOW_EDGE, 0.0))
    tables = parallel(*[partial(detector_run, bench, vdd, vctrl, name, edge, lead) for name, edge, lead in runs])
    fast = tables[0]

    # whole cycles after the first, which starts from the operating point
    starts = 1e-9 + np.arange(1, DETECTOR_CYCLES) / F_REF
    reset_delay = measure.reset_delay(fast["time"], fast["v(up)"], fast["v(dn)"], vdd / 2)
    charge, lead, lag = (measure.cycle_charge(table["time"], table["i(vcp)"], starts, 1 / F_REF) for table in tables[:3])
    slope = (lead - lag) / (2 * CHARGE_OFFSET)
    levels = {}
    if not thresholds:
        return reset_delay, charge, slope, levels
    slow = tables[3]
    for port, output in (("ref", "v(up)"), ("fb", "v(dn)")):
        rises = [measure.crossings(table["time"], table[output], vdd / 2, "rise") for table in (fast, slow)]
        fast_rises, slow_rises = (edges[edges > starts[0]] for edges in rises)
        levels[port] = measure.input_threshold(fast_rises, slow_rises, DETECTOR_EDGE, DETECTOR_SLOW_EDGE, vdd)
    return reset_delay, charge, slope, levels


def charge_gain(slope, icp_up, icp_dn):
    """Small-signal charge slope over the mean pump current; a lead of ref must give positive charge."""
    gain = slope / (0.5 * (icp_up + icp_dn))
    if not np.isfinite(gain) or not CHARGE_GAIN_RANGE[0] < gain < CHARGE_GAIN_RANGE[1]:
        raise SimulationError(f"charge slope {slope:.4g} A is {gain:.3g} times the pump current, outside "
                              f"{CHARGE_GAIN_RANGE[0]} to {CHARGE_GAIN_RANGE[1]}")
    return float(gain)


# ring frequency against a small vctrl step through the transistor V-to-I, with the settled bias
def tuning_response(bench, vdd, settled, band, vctrl):
    """Time constant of the ring frequency after a vctrl step, V-to-I and ring on transistors."""
    state, _ = osc.carried_state(settled)
    stop = TUNING_AT + TUNING_SPAN + TUNING_SETTLE
    values = {"band": str(band), "ratio_code": str({12: 0, 14: 1, 16: 2}[RATIO]),
              "control_low": f"{vctrl - 0.5 * TUNING_STEP:.5f}", "control_high": f"{vctrl + 0.5 * TUNING_STEP:.5f}"}
    bench.run("tuning", *block_deck("tuning", values, state=state))
    table = measure.read_table(bench.path("tuning.txt"), ["time", "v(o1)"])
    measure.reached_stop(table["time"], stop)
    rises = measure.crossings(table["time"], table["v(o1)"], vdd / 2, "rise")
    return frequency_lag(rises, TUNING_AT, TUNING_SETTLE, TUNING_SPAN)


def frequency_lag(rises, step, settle, span):
    """Lag of the frequency behind a step at time step, from the edge count before and after it.

    A straight line through the edge count over span before the step and another over span from
    settle after it meet the step time a count apart that equals the frequency change times the lag,
    which is the time constant of a first-order response.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 3 or np.any(np.diff(rises) <= 0):
        raise SimulationError("the ring gives too few rising edges for the tuning response")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.1):
        raise SimulationError("the ring period jumps by more than 10 % in the tuning run")
    count = np.arange(rises.size, dtype=float)
    lines = []
    for start, end in ((step - span, step), (step + settle, step + settle + span)):
        chosen = (rises >= start) & (rises <= end)
        if np.count_nonzero(chosen) < TUNING_EDGES:
            raise SimulationError(f"fewer than {TUNING_EDGES} ring edges between {start * 1e9:.3g} and {end * 1e9:.3g} ns")
        slope, offset = np.polyfit(rises[chosen], count[chosen], 1)
        if np.max(np.abs(np.polyval([slope, offset], rises[chosen]) - count[chosen])) > 0.02:
            raise SimulationError("the ring frequency is not steady on one side of the tuning step")
        lines.append((slope, offset))
    (f_before, n_before), (f_after, n_after) = lines
    if abs(f_after / f_before - 1) < 1e-3:
        raise SimulationError("the vctrl step does not move the ring frequency")
    lag = ((f_before - f_after) * step + n_before - n_after) / (f_after - f_before)
    if not 0 <= lag < settle:
        raise SimulationError(f"tuning lag {lag * 1e9:.3g} ns is not between 0 and the {settle * 1e9:.3g} ns wait")
    return float(lag)


# blocks the model needs
def lock_band(band_vctrl, band_freq, window):
    """Band nearest the target at vmid, with the control voltage and gain where it reaches the target."""
    middle = band_vctrl.index(window["vmid"]) if window["vmid"] in band_vctrl else None
    if middle is None:
        raise SimulationError(f"the band table has no column at vmid {window['vmid']} V")
    band = measure.pick_band({band: row[middle] for band, row in enumerate(band_freq)}, F_TARGET)
    curves = behavioural.fit_bands(band_vctrl, band_freq, window["vmid"])
    point = behavioural.lock_point({"curves": curves, "vmid": window["vmid"], "vctrl_low": window["trip_low"],
                                    "vctrl_high": window["trip_high"]}, band, F_TARGET)
    if point is None:
        raise SimulationError(f"band {band} does not reach {F_TARGET / 1e6:g} MHz inside the control window")
    return band, point[0], point[1]


def measure_blocks(bench, vdd, thresholds=True):
    """Block parameters at the corner in SI units; model holds behavioural's parameter dict."""
    settled, (window, bias_line) = parallel(partial(settle, bench, vdd), partial(oscillator_window, bench))
    (runs, steps), tau_bias = parallel(partial(oscillator_steps, bench, window, bias_line, bench.path("settled.ic")),
                                       partial(bias_settling, bench, settled))
    band_vctrl, band_freq = measure.band_grid([(s["band"], s["vctrl"], s["frequency"]) for s in steps])
    band, vctrl, kvco = lock_band(band_vctrl, band_freq, window)
    divider = divider_delay(runs, vdd)

    (icp_up, icp_dn), shift, rc, (reset_delay, charge, slope, levels), tau_tuning = parallel(
        partial(pump_current, bench, vdd, vctrl), partial(offset_shift, bench, vctrl, settled["ioff"]),
        partial(filter_values, bench, vctrl), partial(detector, bench, vdd, vctrl, thresholds),
        partial(tuning_response, bench, vdd, bench.path("settled.ic"), band, vctrl))
    model = dict(
        band_vctrl=band_vctrl, band_freq=band_freq, icp_up=icp_up, icp_dn=icp_dn, reset_delay=reset_delay,
        divider_delay=divider, corrector_delay=settled["corrector_delay"], **rc, tau_bias=tau_bias,
        tau_settle=settled["tau_settle"], vmid=window["vmid"], vctrl_low=window["trip_low"],
        vctrl_high=window["trip_high"], f_ref=F_REF, charge_gain=charge_gain(slope, icp_up, icp_dn),
        tau_tuning=tau_tuning,
    )
    # kept for a standalone run of the model: python3 model/behavioural.py FILE FOLDER
    bench.path("model_parameters.json").write_text(json.dumps(model, indent=1) + "\n")
    middle = band_vctrl.index(window["vmid"])
    blocks = dict(
        ratio=RATIO, f_ref=F_REF, band=band, f_band=[row[middle] for row in band_freq], v_start=vctrl, kvco=kvco,
        icp_up=icp_up, icp_dn=icp_dn, **rc, dcc_delay=settled["dcc_delay"], dcc_state=settled["dcc_state"],
        reset_delay=reset_delay, ref_threshold=levels.get("ref"), fb_threshold=levels.get("fb"),
        zero_error_charge=charge, ioff=settled["ioff"], ioff_shift=shift,
        bias_state={name: value for name, value in settled["state"].items() if name.startswith("xbias.")},
        model=model,
    )
    bench.path("blocks.json").write_text(json.dumps(blocks, indent=1, default=float) + "\n")
    return blocks


BLOCK_KEYS = ("ratio", "f_ref", "band", "f_band", "v_start", "kvco", "icp_up", "icp_dn", "r1", "c1", "c2", "r3", "c3",
              "dcc_delay", "dcc_state", "reset_delay", "ref_threshold", "fb_threshold", "zero_error_charge", "ioff",
              "ioff_shift", "bias_state", "model")


def print_blocks(bench, blocks):
    for band, frequency in enumerate(blocks["f_band"]):
        bench.figure(f"f_band{band}_mhz", frequency / 1e6)
    bench.figure("band", blocks["band"])
    bench.figure("vctrl_preset_v", blocks["v_start"])
    bench.figure("kvco_mhz_per_v", blocks["kvco"] / 1e6)
    bench.figure("icp_up_ua", blocks["icp_up"] * 1e6)
    bench.figure("icp_dn_ua", blocks["icp_dn"] * 1e6)
    for key, scale, unit in (("r1", 1e-3, "kohm"), ("c1", 1e12, "pf"), ("c2", 1e12, "pf"), ("r3", 1e-3, "kohm"), ("c3", 1e12, "pf")):
        bench.figure(f"{key}_{unit}", blocks[key] * scale)
    bench.figure("dcc_delay_ns", blocks["dcc_delay"] * 1e9)
    bench.figure("vtrim_v", blocks["dcc_state"]["vtrim"])
    bench.figure("ioff_ua", blocks["ioff"] * 1e6)
    bench.figure("ioff_shift_mv_per_ua", blocks["ioff_shift"] * 1e-3)
    bench.figure("reset_delay_ps", blocks["reset_delay"] * 1e12)
    if blocks["ref_threshold"] is not None:
        bench.figure("ref_threshold_v", blocks["ref_threshold"])
        bench.figure("fb_threshold_v", blocks["fb_threshold"])
    bench.figure("zero_error_charge_fc", blocks["zero_error_charge"] * 1e15)
    # a missing model parameter is reported by the model itself
    for key, name, scale in (("vmid", "vmid_v", 1), ("vctrl_low", "vctrl_low_v", 1), ("vctrl_high", "vctrl_high_v", 1),
                             ("divider_delay", "divider_delay_ns", 1e9), ("corrector_delay", "corrector_delay_ns", 1e9),
                             ("tau_bias", "tau_bias_us", 1e6), ("tau_settle", "tau_settle_us", 1e6),
                             ("charge_gain", "charge_gain", 1), ("tau_tuning", "tau_tuning_ns", 1e9)):
        if key in blocks["model"]:
            bench.figure(name, blocks["model"][key] * scale)


def behavioural_model(bench, blocks):
    """Bandwidth and margin of every band and ratio, then the cold starts; returns the model's CPU time."""
    values = behavioural.check_parameters(blocks["model"])
    try:
        sweep = behavioural.loop_sweep(values)
    except calibration.CalibrationError as problem:
        raise ModelError(f"loop sweep: {problem}") from None
    for case in sweep["cases"]:
        print(f"note: ratio {case['ratio']} band {case['band']} at {case['vctrl']:.3f} V, {case['kvco'] / 1e6:.0f} MHz/V, "
              f"difference {'/'.join(map(str, case['differences']))}, code {case['code']}, {case['icp'] * 1e6:.1f} uA: "
              f"{case['bandwidth'] / 1e6:.2f} MHz, {case['margin']:.1f} deg")
    bench.figure("gain_target", sweep["target"])
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg"):
        bench.figure(name, sweep[name])
    if sweep["unreachable"]:
        print(f"note: no band holds ratio {', '.join(map(str, sweep['unreachable']))} inside the window")
    # the builds and a failed cold start count too, so the time comes from the process accounting
    before = child_cpu()
    try:
        lock = behavioural.lock_time(values, bench.path("model"))
    except ModelError as problem:
        raise ModelError(f"cold start: {problem}") from None
    finally:
        bench.add_cpu(child_cpu() - before)
    for run in lock["runs"]:
        print(f"note: ratio {run['ratio']} locked after {run['lock_us']:.3g} us in band {run['band']} at "
              f"{run['vctrl']:.3f} V")
    bench.figure("lock_us", lock["lock_us"])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# reference source of the loop decks: 300 ps edges, 7.7 ns flat top, 16 ns period
SOURCE_EDGE = 300e-12
SOURCE_HIGH = 7.7e-9


def reference_source(delay):
    return f"vref ref_source 0 pulse(0 {{vdd}} {delay} {SOURCE_EDGE:.4g} {SOURCE_EDGE:.4g} {SOURCE_HIGH:.4g} {1 / F_REF:.4g})"


# whole loop
def fast_load(top):
    # the logic's own input flop on fb_fast, where the top level brings it out
    return "xfast_load fb_fast vddl 0 clock_pins pins=1" if "fb_fast" in osc.subckt_ports(top, "bazlo") else ""


def top_instance(top):
    """The top level as xpll, each port on the deck net of its own name."""
    return "xpll " + " ".join("0" if port == "vss" else port for port in osc.subckt_ports(top, "bazlo")) + " bazlo"


def loop_deck(delay, blocks, vdd, controls=None, v_start=None, saved=(), state=None, source=None, top=TOP):
    if controls is None:
        controls = control_inputs(vdd, band=blocks["band"], ratio=RATIO, release=RELEASE, gain=blocks.get("gain"))
    if state is None:
        v_start = blocks["v_start"] if v_start is None else v_start
        dcc = " ".join(f"v(xpll.xdcc.{name})={value:.5f}" for name, value in blocks["dcc_state"].items())
        idle = {f"xpfd_{cell}.{node}": vdd for cell in "ab" for node in PFD_IDLE}
        preset = (f".ic v(xpll.cp)={v_start:.5f} v(xpll.o1)=0 {dcc}\n" + initial_conditions(blocks["bias_state"], "xpll.")
                  + "\n" + initial_conditions(idle, "xpll."))
    else:
        preset = ".ic v(xpll.o1)=0\n" + initial_conditions(state)
    return f"""
vdd vdd 0 {{vdd}}
vload vddl 0 {{vdd}}
{source or reference_source(delay)}
rsource ref_source ref_in 50
cpad ref_in 0 2p
{top_instance(top)}
{controls}
{clock_pins()}
{OUTPUT_LOADS}
{fast_load(top)}
{REF_LOAD}
{preset}
.save {" ".join(LOOP_VECTORS + list(saved))}
.options klu
"""


LOOP_VECTORS = ["v(xpll.ref_p)", "v(xpll.ref_n)", "v(xpll.fb_p)", "v(xpll.fb_n)", "v(clk_p)", "v(xpll.vctrl)", "v(xpll.cp)", "i(vdd)"]


def first_feedback(bench, vdd, blocks, v_start=None, name="start"):
    # the reference is held low, so the first feedback edge and the free-running frequency are seen
    bench.run(name, loop_deck("1", blocks, vdd, v_start=v_start, top=bench.top),
              [f"tran 20p {START_TIME:.4e} 0 20p", f"wrdata {name}.txt v(xpll.fb_p) v(clk_p)"])
    table = measure.read_table(bench.path(f"{name}.txt"), ["time", "v(xpll.fb_p)", "v(clk_p)"])
    measure.reached_stop(table["time"], START_TIME)
    fb_rises = measure.crossings(table["time"], table["v(xpll.fb_p)"], vdd / 2, "rise")
    fb_rises = fb_rises[fb_rises > RELEASE]
    if fb_rises.size == 0:
        raise SimulationError("the divider gave no fb_p edge after release")
    clk_rises = measure.crossings(table["time"], table["v(clk_p)"], vdd / 2, "rise")
    return float(fb_rises[0]), measure.start_frequency(clk_rises, RING_START, fb_rises[0])


def transistor_edges(table, vdd, ref_level, fb_level):
    """Rising edges of the transistor loop, each detector input read at its own threshold."""
    t = table["time"]
    levels = {"ref_p": ref_level, "ref_n": ref_level, "fb_p": fb_level, "fb_n": fb_level}
    edges = {name: measure.crossings(t, table[f"v(xpll.{name})"], level or vdd / 2, "rise")
             for name, level in levels.items()}
    edges["clk"] = measure.crossings(t, table["v(clk_p)"], vdd / 2, "rise")
    return edges


def vctrl_slope(t, vctrl, span):
    """Straight-line slope of vctrl over the last span, in mV/us."""
    tail = t >= t[-1] - span
    return float(np.polyfit(t[tail], vctrl[tail], 1)[0]) * 1e-3


def lock_figures(t, edges, vctrl, after, span=LOCK_SPAN):
    """Lock, phase offsets and control ripple over the last span, from the first reference edge after after."""
    cells = []
    for ref, fb in (("ref_p", "fb_p"), ("ref_n", "fb_n")):
        times, errors = measure.phase_error(edges[ref][edges[ref] > after], edges[fb])
        cells.append((times, errors))
    (t_a, error_a), (t_b, error_b) = cells
    start = t[-1] - span
    figures = {"initial_error_ns": error_a[0] * 1e9}
    figures["locked"] = measure.worse_lock(
        measure.lock_status(edges["ref_p"], edges["fb_p"], edges["clk"], RATIO, start, LOCK_TOLERANCE),
        measure.lock_status(edges["ref_n"], edges["fb_n"], edges["clk"], RATIO, start, LOCK_TOLERANCE),
    )
    figures["phase_offset_a_ps"] = measure.mean_after(t_a, error_a, start) * 1e12
    figures["phase_offset_b_ps"] = measure.mean_after(t_b, error_b, start) * 1e12
    for name, frequency in (("ripple_62m5_mv", F_REF), ("ripple_125m_mv", 2 * F_REF)):
        figures[name] = measure.tone_amplitude(t, vctrl, frequency, start, t[-1]) * 1e3
    return figures, cells[0], cells[1]


# settling run: transistor blocks with a behavioural oscillator and divider, under bazlo_ctrl
LOGIC_SOURCE_DELAY = 1e-9
LOGIC_VECTORS = ["v(enable)", "v(div_rst)", "v(hold)", "v(locked)", "v(ratio0)", "v(ratio1)", "v(b0)", "v(b1)", "v(b2)",
                 "v(g0)", "v(g1)", "v(g2)", "v(g3)", "v(g4)"]
LOGIC_READY_EDGE = 3
# the logic releases the divider 67 reference cycles after the first register write (its bias wait
# and divider restart), and the run then holds the compared span, the first compared edge after the
# release and the last one's feedback edge
RELEASE_CYCLES = 67
SETTLING_CYCLES = RELEASE_CYCLES + math.ceil(COMPARE_SPAN * F_REF) + 3
SETTLING_STEP = 100e-12
FEEDBACK_EDGE = 140e-12
FREE_RUN = 100e-9
SETTLING_VECTORS = ["v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)", "v(phase)", "v(vctrl)", "v(cp)", "i(vioff)"]

# the run ends this long before a rising source edge, a few ns after the last ref_n edge and before
# the next ref_p edge, so both detectors rest; the transistor run starts from there with the same source
SOURCE_LEAD = 1e-9
CORE_BLOCKS = ("xdcc", "xpfd_a", "xpfd_b", "xpump_a", "xpump_b", "xbuffer", "xbias", "xfilter", "xmonitor")
CORE_NETS = ("ref_p", "ref_n", "up_a", "upb_a", "dn_a", "dnb_a", "up_b", "upb_b", "dn_b", "dnb_b", "cp", "vbuf",
             "ip_a", "in_a", "ip_b", "in_b", "in_buf", "in_mon", "vmid", "vlo", "vhi", "vctrl", "ioff")


MANUAL = 0x10


def logic_writes(band, gain=None, ratio=RATIO):
    # band and gain registers, then enable, ratio, manual and relock; out of reset the logic enters
    # its bias wait on its own, so no restart is needed
    codes = [(1, band)] + ([] if gain is None else [(4, gain)])
    return codes + [(0, behavioural.control_word(ratio) | MANUAL)]


def driven_codes(table, vdd, after):
    """Ratio and band that the logic's pins hold from after to the end of a run."""
    tail = table["time"] >= after
    if np.count_nonzero(tail) < 2:
        raise SimulationError("the run holds no samples of the logic's pins after release")
    bits = {}
    for pin in ("ratio0", "ratio1", "b0", "b1", "b2", "g0", "g1", "g2", "g3", "g4"):
        levels = table[f"v({pin})"][tail]
        high = levels > vdd / 2
        if high.any() and not high.all():
            raise SimulationError(f"the logic's {pin} pin changes after release")
        bits[pin] = int(high[0])
    codes = {0: 12, 1: 14, 2: 16}
    code = bits["ratio0"] | bits["ratio1"] << 1
    if code not in codes:
        raise SimulationError(f"the logic drives ratio code {code}, which selects no ratio")
    return (codes[code], bits["b0"] | bits["b1"] << 1 | bits["b2"] << 2,
            sum(bits[f"g{bit}"] << bit for bit in range(5)))


def first_write_edge(ref_clk_delay, reset_release, period=1 / F_REF):
    """The rising ref_clk edge at which the register port first takes a write after reset release."""
    edges = ref_clk_delay + period * np.arange(LOGIC_READY_EDGE + int(max(reset_release - ref_clk_delay, 0) / period) + 2)
    after = edges[edges > reset_release]
    return float(after[LOGIC_READY_EDGE - 1])


def logic_release(table, vdd):
    """div_rst release, core enable and the logic's locked output at the end of a run."""
    t = table["time"]
    falls = measure.crossings(t, table["v(div_rst)"], vdd / 2, "fall")
    starts = measure.crossings(t, table["v(enable)"], vdd / 2, "rise")
    if falls.size == 0 or starts.size == 0 or starts[0] >= falls[-1]:
        raise SimulationError("the control logic never enabled the core and released the divider")
    end = t >= t[-1] - LOCK_SPAN / 5
    return float(falls[-1]), float(starts[0]), int(np.median(table["v(locked)"][end]) > vdd / 2)


# the top level's blocks that the settling and static runs keep on transistors. the behavioural
# oscillator takes the place of the ring, divider and output buffer, and reads the offset current
# through the probe between the bias cell and the V-to-I.
BEHAVIOURAL_BLOCKS = ("xring", "xdivider", "xout")


def top_blocks(top):
    """Instance lines of the top level by name, with their nets named at deck level."""
    blocks, inside = {}, False
    for line in osc.joined_lines(Path(top).read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "bazlo"
            continue
        if not inside or words[0].lower() == ".ends":
            inside = False
            continue
        name = words[0].lower()
        if name.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            nets = ["0" if net == "vss" else net for net in nodes[:-1]]
            blocks[name] = " ".join([name] + nets + [nodes[-1]] + [word for word in words[1:] if "=" in word])
    return blocks


def chosen_blocks(top, names):
    blocks = top_blocks(top)
    missing = [name for name in names if name not in blocks]
    if missing:
        raise SimulationError(f"{top} holds no {', '.join(missing)} in the bazlo subcircuit")
    return [blocks[name] for name in names]


def core_lines(top):
    """The top level's blocks less the behavioural ones, the bias's offset current leaving on ioff_bias."""
    names = [name for name in top_blocks(top) if name not in BEHAVIOURAL_BLOCKS]
    lines = chosen_blocks(top, list(CORE_BLOCKS) + ["xv2i"] + [name for name in names if name not in CORE_BLOCKS + ("xv2i",)])
    bias = lines[CORE_BLOCKS.index("xbias")].split()
    if "ioff" not in bias:
        raise SimulationError(f"the bias instance of {top} has no ioff net")
    lines[CORE_BLOCKS.index("xbias")] = " ".join("ioff_bias" if net == "ioff" else net for net in bias)
    return "\n".join(lines)


def settling_deck(blocks, controls, oscillator, vmid, top, state=None, vectors=SETTLING_VECTORS + LOGIC_VECTORS):
    dcc = " ".join(f"v(xdcc.{name})={value:.5f}" for name, value in blocks["dcc_state"].items())
    start = f".ic v(cp)={vmid:.5f} v(vctrl)={vmid:.5f} {dcc}" if state is None else initial_conditions(state)
    return f"""
vdd vdd 0 {{vdd}}
vload vddl 0 {{vdd}}
{reference_source(f"{LOGIC_SOURCE_DELAY:.4e}")}
rsource ref_source ref_in 50
cpad ref_in 0 2p
{core_lines(top)}
{osc.IOFF_PROBE}
{oscillator}
{controls}
{clock_pins()}
xfb_load fb_clk vddl 0 clock_pins pins=1
{fast_load(top)}
{REF_LOAD}
{start}
.save {" ".join(vectors)}
.options klu
"""


def core_state(path):
    """Settled node voltages of every block but the oscillator and divider, named inside the bazlo instance."""
    nodes = {f"xpll.{name}": value for name, value in saved_nodes(path).items()
             if name.split(".")[0] in CORE_BLOCKS and "." in name or name in CORE_NETS}
    for part in CORE_BLOCKS:
        if not any(name.startswith(f"xpll.{part}.") for name in nodes):
            raise SimulationError(f"{path} holds no state of {part}")
    if "xpll.cp" not in nodes or "xpll.vctrl" not in nodes:
        raise SimulationError(f"{path} holds no control voltage")
    return nodes


def settling_run(bench, vdd, blocks):
    """Lock from reset under the logic; returns the settled state and cell A's offset."""
    period = 1 / F_REF
    model = behavioural.check_parameters(blocks["model"])
    folder = bench.path("settling")
    image = behavioural.build_logic(folder)
    osdi = behavioural.build_oscillator(folder)
    ref_clk_delay = LOGIC_SOURCE_DELAY + blocks["dcc_delay"] - model["corrector_delay"]
    first_edge = first_write_edge(ref_clk_delay, behavioural.RESET_RELEASE)
    stop = LOGIC_SOURCE_DELAY + (round((first_edge - LOGIC_SOURCE_DELAY) * F_REF) + SETTLING_CYCLES) * period - SOURCE_LEAD
    controls = behavioural.transistor_logic(folder, image, vdd, logic_writes(blocks["band"], blocks["gain"]), first_edge,
                                            stop)
    oscillator = behavioural.transistor_oscillator(model, vdd, RATIO, "vioff", blocks["ioff"], blocks["ioff_shift"],
                                                   FEEDBACK_EDGE)
    step = f"{SETTLING_STEP * 1e12:g}p"
    vectors = SETTLING_VECTORS + LOGIC_VECTORS
    bench.run("settling", settling_deck(blocks, controls, oscillator, model["vmid"], bench.top),
              [f"pre_osdi {osdi}", "set numdgt=12", f"tran {step} {stop:.6e} 0 {step}",
               "wrdata settling.txt " + " ".join(vectors), "wrnodev locked.ic"])
    table = behavioural.read_run(bench.path("settling.txt"))
    missing = [name for name in vectors if name not in table]
    if missing:
        raise SimulationError(f"settling.txt lacks {', '.join(missing)}")
    measure.reached_stop(table["time"], stop)
    latest = first_edge + (RELEASE_CYCLES + 0.5) * period
    locked, offset, comparison, replay = settling_figures(bench, vdd, blocks, table, latest)

    # source to ref_p in this run's own settled state, which the transistor run takes over
    t = table["time"]
    ref_p = measure.crossings(t, table["v(ref_p)"], blocks["ref_threshold"] or vdd / 2, "rise")
    sources = LOGIC_SOURCE_DELAY + np.arange(round((stop - LOGIC_SOURCE_DELAY) * F_REF)) * period
    receiver = measure.source_delay(sources[sources > stop - LOCK_SPAN], ref_p, period)
    bench.figure("receiver_delay_ns", receiver * 1e9)
    last = t > stop - 2 * period
    return dict(locked=locked, offset_a=offset, receiver=receiver, state=core_state(bench.path("locked.ic")),
                osdi=osdi, ioff=float(np.mean(table["i(vioff)"][last])), comparison=comparison, replay=replay)


# static run: the settling run's end state with the offset current that the ring sees held at its
# last value. the bias current still creeps through its slow gate filter at the end of the settling
# run and vctrl follows it, so the filter takes a steady charge each cycle that reads as phase error.
# the run starts in lock, and 0.39 us before the measured span is about three time constants of the
# loop at its least bandwidth, which leaves under a tenth of the few ps that the creep adds
STATIC_CYCLES = 40
STATIC_SPAN = 0.25e-6
STATIC_VECTORS = ["v(ref_p)", "v(ref_n)", "v(fb_p)", "v(fb_n)", "v(phase)", "v(vctrl)", "v(cp)"]
# nodes that only sources and the oscillator's ports touch have no diagonal entry, which KLU needs for
# an .ic, and the logic's own outputs are not in the deck
UNSET_NODES = ("locked", "cal_fail", "ratio0", "ratio1", "b0", "b1", "b2", "g0", "g1", "g2", "g3", "g4", "hl0", "hl1",
               "div_rst", "vring", "fbp", "fbn", "fbf")


def static_state(path):
    nodes = {name: value for name, value in saved_nodes(path).items() if name not in UNSET_NODES}
    if "cp" not in nodes or "phase" not in nodes:
        raise SimulationError(f"{path} holds no loop state")
    return nodes


def static_run(bench, vdd, blocks, osdi, ioff):
    """Phase offsets in lock with the ring's offset current held, from the settling run's end state."""
    model = behavioural.check_parameters(blocks["model"])
    oscillator = behavioural.transistor_oscillator(model, vdd, RATIO, "vheld", blocks["ioff"], blocks["ioff_shift"],
                                                   FEEDBACK_EDGE)
    # the ring reads the held current through vheld as it reads the bias through vioff
    held = f"iheld 0 held {ioff:.6e}\nvheld held 0 0"
    controls = control_inputs(vdd, blocks["band"], RATIO, None, gain=blocks["gain"])
    deck = settling_deck(blocks, controls + "\n" + held, oscillator, model["vmid"], bench.top,
                         static_state(bench.path("locked.ic")), STATIC_VECTORS)
    stop = LOGIC_SOURCE_DELAY + STATIC_CYCLES / F_REF - SOURCE_LEAD
    step = f"{SETTLING_STEP * 1e12:g}p"
    bench.run("static", deck,
              [f"pre_osdi {osdi}", "set numdgt=12", f"tran {step} {stop:.6e} 0 {step}",
               "wrdata static.txt " + " ".join(STATIC_VECTORS)])
    table = measure.read_table(bench.path("static.txt"), ["time"] + STATIC_VECTORS)
    t = table["time"]
    measure.reached_stop(t, stop)
    figures, _, _ = lock_figures(t, behavioural_edges(table, vdd, blocks), table["v(vctrl)"], 0.0, STATIC_SPAN)
    bench.figure("static_locked", figures["locked"])
    for cell in ("a", "b"):
        bench.figure(f"phase_offset_{cell}_ps", figures[f"phase_offset_{cell}_ps"])
    bench.figure("static_vctrl_slope_mv_per_us", vctrl_slope(t, table["v(vctrl)"], STATIC_SPAN))


def behavioural_edges(table, vdd, blocks):
    """Detector input edges at their thresholds, and the count from the behavioural oscillator's own cycles."""
    t = table["time"]
    levels = {"ref_p": blocks["ref_threshold"], "ref_n": blocks["ref_threshold"], "fb_p": blocks["fb_threshold"],
              "fb_n": blocks["fb_threshold"]}
    edges = {name: measure.crossings(t, table[f"v({name})"], level or vdd / 2, "rise") for name, level in levels.items()}
    edges["clk"] = measure.cycle_edges(t, table["v(phase)"])
    return edges


def settling_figures(bench, vdd, blocks, table, latest):
    """Lock, offsets, settling and model agreement of the settling run; returns the lock and cell A's offset."""
    t = table["time"]
    release, enabled, logic_locked = logic_release(table, vdd)
    if release > latest:
        raise SimulationError(f"the logic released the divider at {release * 1e9:.1f} ns, after the "
                              f"{RELEASE_CYCLES} reference cycles that the settling run's length allows for")

    # the behavioural divider holds its ratio as a parameter, so the logic's pins are checked against it
    driven = driven_codes(table, vdd, release)
    if driven != (RATIO, blocks["band"], blocks["gain"]):
        raise SimulationError(f"the logic drives ratio {driven[0]}, band {driven[1]} and gain {driven[2]}, while the "
                              f"behavioural oscillator runs ratio {RATIO} in band {blocks['band']} and the preset gain "
                              f"is {blocks['gain']}")
    edges = behavioural_edges(table, vdd, blocks)
    figures, cell_a, cell_b = lock_figures(t, edges, table["v(vctrl)"], release)
    # locked itself is left for the verdict of both runs, and the static run gives the phase offsets
    figures["settling_locked"] = figures.pop("locked")
    for cell in ("a", "b"):
        figures[f"settling_offset_{cell}_ps"] = figures.pop(f"phase_offset_{cell}_ps")
    for name, value in figures.items():
        bench.figure(name, value)
    bench.figure("logic_locked", logic_locked)
    bench.figure("release_ns", release * 1e9)
    bench.figure("vctrl_locked_v", measure.mean_after(t, table["v(vctrl)"], t[-1] - LOCK_SPAN))
    settle_time(bench, cell_a, cell_b)
    bench.figure("settling_vctrl_slope_mv_per_us", vctrl_slope(t, table["v(vctrl)"], LOCK_SPAN))
    f_start = measure.start_frequency(edges["clk"], release - FREE_RUN, release)
    comparison = partial(compare_model, bench, blocks, edges, cell_a, cell_b, f_start, release, blocks["model"]["vmid"])
    replay = partial(oscillator_replay, bench, vdd, blocks, table, release, edges["fb_p"], abs(cell_a[1][0]))
    return figures["settling_locked"], figures["settling_offset_a_ps"] * 1e-12, comparison, replay


def settle_time(bench, *cells):
    """From the first compared reference edge until both cells stay within the lock tolerance."""
    try:
        ends = [measure.settling_time(times, errors, LOCK_TOLERANCE) for times, errors in cells]
    except measure.MeasureError as problem:
        bench.say(f"note: settling time not measured: {problem}")
        return
    bench.figure("settle_us", measure.settling_span([times[0] for times, _ in cells], ends) * 1e6)


def preset(bench, vdd, blocks):
    """Control voltage at which the ring in the loop deck starts at N f_ref, its first feedback edge and frequency.

    The preset interpolated from the osc run's table still leaves the ring up to about 1 % off in
    the loop deck, so it is trimmed on the loop deck itself.
    """
    target = F_TARGET
    v_start = blocks["v_start"]
    for trial in range(PRESET_TRIALS):
        t_fb, f_start = first_feedback(bench, vdd, blocks, v_start, f"start{trial}")
        if abs(f_start / target - 1) <= PRESET_TOLERANCE:
            bench.figure("vctrl_trimmed_v", v_start)
            bench.figure("f_start_mhz", f_start / 1e6)
            return v_start, t_fb, f_start
        v_start = measure.trimmed_preset(v_start, f_start, target, blocks["kvco"])
    raise SimulationError(f"the ring starts at {f_start / 1e6:.4g} MHz after {PRESET_TRIALS} trims of the preset, "
                          f"not within {PRESET_TOLERANCE:.1%} of {target / 1e6:.4g} MHz")


def transistor_loop(bench, vdd, blocks):
    v_start, t_fb, f_start = preset(bench, vdd, blocks)

    # reference edge placed so that fb_p lags ref_p by the initial error
    delay = t_fb - INITIAL_ERROR - blocks["dcc_delay"]
    stop = delay + RUN_TIME
    bench.run("loop", loop_deck(f"{delay:.6e}", blocks, vdd, v_start=v_start, top=bench.top),
              [f"tran 20p {stop:.6e} 0 20p", "wrdata loop.txt " + " ".join(LOOP_VECTORS)])
    table = measure.read_table(bench.path("loop.txt"), ["time"] + LOOP_VECTORS)
    t = table["time"]
    measure.reached_stop(t, stop)
    edges = transistor_edges(table, vdd, blocks["ref_threshold"], blocks["fb_threshold"])
    figures, cell_a, cell_b = lock_figures(t, edges, table["v(xpll.vctrl)"], 0.0)

    # supply power in lock, corrector and output buffer included
    figures["power_mw"] = measure.supply_power(t, table["i(vdd)"], vdd, t[-1] - LOCK_SPAN, t[-1]) * 1e3
    for name, value in figures.items():
        bench.figure(name, value)
    settle_time(bench, cell_a)
    errors = compare_model(bench, blocks, edges, cell_a, cell_b, f_start, v_start=v_start)
    bench.figure("model_err_pct", measure.worst_cell_error(errors))


# transistor run: ten reference cycles from the settled state, in one run whose source moves
# after the fifth so that fb comes late and then early
CHECK_PERIODS = 10
CHECK_SWAP = 5
CHECK_ERROR = 30e-12
CHECK_MARGIN = 3e-9
FREE_START = 4e-9
FREE_TIME = 14e-9
FIRST_TIME = 8e-9
# the two halves must part in pump charge by at least this share of both pumps' full response
# over a half, which the loop's own correction of the error cuts to about a third
CHECK_LEAST = 0.1
# 2e-4 leaves 3 ps of drift a reference period
TRIM_RUNS = 3
TRIM_TOLERANCE = 2e-4
TRIMMED = ("xpll.cp", "xpll.vctrl", "xpll.vbuf")
# filter capacitor nodes with their keys in blocks; the pumps rest this long before each ref_p edge
CHARGE_VECTORS = ["v(xpll.xfilter.zero)"]
CHARGE_NODES = (("v(xpll.xfilter.zero)", "c1"), ("v(xpll.cp)", "c2"), ("v(xpll.vctrl)", "c3"))
IDLE = 0.5e-9
RESOLVED = ("xpll.xpump_a.", "xpll.xpump_b.", "xpll.xbuffer.")


def stepped_source(delay, vdd, periods, swap, step, period=1 / F_REF):
    """Reference source as the loop deck's pulse, with every rising edge from swap on moved by step."""
    starts = delay + period * np.arange(periods)
    starts[swap:] += step
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + SOURCE_EDGE, vdd), (start + SOURCE_EDGE + SOURCE_HIGH, vdd),
                   (start + 2 * SOURCE_EDGE + SOURCE_HIGH, 0.0)]
    return "vref ref_source 0 pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def check_source(delay, vdd):
    # fb lags by CHECK_ERROR over the first half, so a later reference makes it lead by as much
    return stepped_source(delay, vdd, CHECK_PERIODS + 2, CHECK_SWAP, 2 * CHECK_ERROR)


def trimmed_state(state, step):
    """The settled state with the filter moved by step volts; the pumps and buffer take their new operating point."""
    control = state["xpll.cp"]
    trimmed = {}
    for name, value in state.items():
        if name.startswith(RESOLVED):
            continue
        # filter nodes at the control voltage move with it, the hold switch's gate does not
        moves = name in TRIMMED or name.startswith("xpll.xfilter.") and abs(value - control) < 0.1
        trimmed[name] = value + step if moves else value
    return trimmed


def check_deck(top, blocks, vdd, state, delay, release, source=None):
    controls = control_inputs(vdd, band=blocks["band"], ratio=RATIO, release=release, gain=blocks["gain"])
    return loop_deck(delay, blocks, vdd, controls, saved=CHARGE_VECTORS, state=state, source=source, top=top)


def free_frequency(bench, vdd, blocks, state, name):
    # divider held and reference held low, so the pumps stay idle and the ring runs at the preset
    bench.run(name, check_deck(bench.top, blocks, vdd, state, "1", 1.0),
              [f"tran 20p {FREE_TIME:.4e} 0 20p", f"wrdata {name}.txt v(clk_p)"])
    table = measure.read_table(bench.path(f"{name}.txt"), ["time", "v(clk_p)"])
    measure.reached_stop(table["time"], FREE_TIME)
    rises = measure.crossings(table["time"], table["v(clk_p)"], vdd / 2, "rise")
    return measure.start_frequency(rises, FREE_START, FREE_TIME)


def first_edge(bench, vdd, blocks, state, release):
    # reference held low, so nothing but the ring sets the first fb_p edge
    bench.run("first", check_deck(bench.top, blocks, vdd, state, "1", release),
              [f"tran 20p {FIRST_TIME:.4e} 0 20p", "wrdata first.txt v(xpll.fb_p)"])
    table = measure.read_table(bench.path("first.txt"), ["time", "v(xpll.fb_p)"])
    measure.reached_stop(table["time"], FIRST_TIME)
    rises = measure.crossings(table["time"], table["v(xpll.fb_p)"], blocks["fb_threshold"] or vdd / 2, "rise")
    rises = rises[rises > release]
    if rises.size == 0:
        raise SimulationError("the divider gave no fb_p edge after release")
    return float(rises[0])


def check_run(bench, vdd, blocks, state, delay, release, receiver):
    """Count, first phase error, net pump charge and supply power of each half of the check run."""
    period = 1 / F_REF
    first = delay + receiver
    stop = first + (CHECK_PERIODS + 0.5) * period + CHECK_MARGIN
    vectors = LOOP_VECTORS + CHARGE_VECTORS
    bench.run("check", check_deck(bench.top, blocks, vdd, state, f"{delay:.6e}", release, check_source(delay, vdd)),
              [f"tran 20p {stop:.6e} 0 20p", "wrdata check.txt " + " ".join(vectors)])
    table = measure.read_table(bench.path("check.txt"), ["time"] + vectors)
    t = table["time"]
    measure.reached_stop(t, stop)
    edges = transistor_edges(table, vdd, blocks["ref_threshold"], blocks["fb_threshold"])
    counted = []
    for ref in ("ref_p", "ref_n"):
        rises = edges[ref][edges[ref] > delay][:CHECK_PERIODS + 1]
        counted.append(measure.count_status(rises, edges["clk"], RATIO, CHECK_PERIODS))
    ref = edges["ref_p"][edges["ref_p"] > delay][:CHECK_PERIODS + 1]
    times, errors = measure.phase_error(ref, edges["fb_p"])
    if times[0] != ref[0] or times.size < CHECK_PERIODS:
        raise SimulationError("check: a reference edge has no feedback edge beside it")

    # each half holds its pulses of both cells between two instants at which the pumps rest
    halves = []
    for begin, end in ((0, CHECK_SWAP), (CHECK_SWAP, CHECK_PERIODS)):
        charge = measure.filter_charge(t, [table[node] for node, _ in CHARGE_NODES],
                                       [blocks[key] for _, key in CHARGE_NODES], ref[begin] - IDLE, ref[end] - IDLE)
        halves.append(dict(error=float(errors[begin]), final=float(errors[end - 1]), charge=charge))
    power = measure.supply_power(t, table["i(vdd)"], vdd, ref[0], ref[-1])
    return measure.every_count(counted), halves, power


def transistor_check(bench, vdd, blocks, state, offset, receiver):
    """Count and correction sign of the transistor loop over ten reference cycles from the settled state."""
    f_free = free_frequency(bench, vdd, blocks, state, "free")
    bench.figure("ring_error_pct", (f_free / F_TARGET - 1) * 100)

    # the transistor ring need not run at the target where the behavioural one locked, so the
    # filter is moved until it does, and the check starts in lock
    settled = state["xpll.vctrl"]
    for run in range(TRIM_RUNS):
        if abs(f_free / F_TARGET - 1) < TRIM_TOLERANCE:
            break
        control = state["xpll.cp"]
        state = trimmed_state(state, measure.trimmed_preset(control, f_free, F_TARGET, blocks["kvco"]) - control)
        f_free = free_frequency(bench, vdd, blocks, state, f"free_trim{run + 1}")
    bench.figure("ring_trim_mv", (state["xpll.vctrl"] - settled) * 1e3)
    bench.figure("ring_trimmed_error_pct", (f_free / F_TARGET - 1) * 100)

    # the divider starts so that fb_p comes near the ref_p edge that the settled source gives
    target = SOURCE_LEAD + receiver + offset
    release = target - blocks["model"]["divider_delay"] - 0.5 / F_TARGET
    t_fb = first_edge(bench, vdd, blocks, state, release)
    count_ok, halves, power = check_run(bench, vdd, blocks, state, t_fb - offset - CHECK_ERROR - receiver, release,
                                        receiver)
    for name, half in zip(("check_lag", "check_lead"), halves):
        bench.figure(f"{name}_error_ps", half["error"] * 1e12)
        bench.figure(f"{name}_final_ps", half["final"] * 1e12)
        bench.figure(f"{name}_charge_fc", half["charge"] * 1e15)
    icp = 0.5 * (blocks["icp_up"] + blocks["icp_dn"])
    least = CHECK_LEAST * 2 * icp * CHECK_SWAP
    sign_ok = measure.correction_status([half["error"] for half in halves], [half["charge"] for half in halves], least)
    bench.figure("count_ok", count_ok)
    bench.figure("correction_sign_ok", sign_ok)
    # average supply power over the ten cycles, corrector and output buffer included
    bench.figure("power_mw", power * 1e3)
    return count_ok, sign_ok


# the settling run gives settling_locked, settle_us, logic_locked and model_err_pct, the static run
# the phase offsets, the transistor run count_ok, correction_sign_ok and power_mw; locked needs the
# settling run's lock, the count and the sign
def two_runs(bench, vdd, blocks):
    settled = settling_run(bench, vdd, blocks)
    errors, oscillator, _, (count_ok, sign_ok) = parallel(
        settled["comparison"], settled["replay"],
        partial(static_run, bench, vdd, blocks, settled["osdi"], settled["ioff"]),
        partial(transistor_check, bench, vdd, blocks, settled["state"], settled["offset_a"], settled["receiver"]))

    # the settling run's oscillator is the Verilog-A one, so the replay's drift adds to the cells' worst
    bench.figure("model_err_loop_pct", measure.worst_cell_error(errors))
    bench.figure("model_err_pct", measure.worst_cell_error(errors) + oscillator)
    bench.figure("locked", int(settled["locked"] and count_ok and sign_ok))


# oscillator replay: the transistor V-to-I, ring and divider open loop on the settling run's vctrl
# and offset current, against the Verilog-A oscillator's fb_p edges from the same divider release
REPLAY_LEAD = 30e-9
REPLAY_GRID = 0.5e-9
REPLAY_STEP = 20e-12


def pwl_source(name, nodes, times, values):
    points = [f"{time:.6e} {value:.6g}" for time, value in zip(times, values)]
    lines = [f"{name} {nodes} pwl("] + ["+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return "\n".join(lines + ["+ )"])


# the output buffer's input stages stand for the buffer on o2, at 40 % less time than the whole buffer
# into the clock pins and 0.002 % off in frequency (tt)
RING_LOAD = """xload_x0 load_x0 o2 vdd 0 out_buffer_inv_input
xload_x1 load_x1 load_x0 vdd 0 out_buffer_inv_x2
cw_load_x0 load_x0 0 0.5f
cw_load_x1 load_x1 0 1.5f"""


def replay_deck(top, table, release, stop, band, ratio):
    """V-to-I, ring and divider of the top level, with vctrl and the offset current as bin means of the settling
    run on a grid that starts REPLAY_LEAD before the divider release, which comes at REPLAY_LEAD."""
    start = release - REPLAY_LEAD
    count = int((stop - start) / REPLAY_GRID)
    times = REPLAY_GRID * (np.arange(count) + 0.5)
    vctrl = measure.bin_means(table["time"], table["v(vctrl)"], start, REPLAY_GRID, count)
    ioff = measure.bin_means(table["time"], table["i(vioff)"], start, REPLAY_GRID, count)
    blocks = chosen_blocks(top, ["xv2i", "xring", "xdivider"])
    loads = ["xfb_load fb_clk vddl 0 clock_pins"] + (["xfast_load fb_fast vddl 0 clock_pins"] if " fb_fast " in blocks[-1] else [])
    bits = "\n".join(f"vband{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else 0}" for bit in range(3))
    fall = [REPLAY_LEAD - 15e-12, REPLAY_LEAD + 15e-12]
    return "\n".join(["vdd vdd 0 {vdd}", "vload vddl 0 {vdd}", "venable enable 0 {vdd}",
                      f"vrst div_rst 0 pwl(0 {{vdd}} {fall[0]:.6e} {{vdd}} {fall[1]:.6e} 0)",
                      osc.ratio_sources(ratio), bits, pwl_source("vctl", "vctrl 0", times, vctrl),
                      pwl_source("iioff", "0 ioff", times, ioff), *blocks, RING_LOAD, *loads, clock_pins(),
                      ".ic v(o1)=0", ".save v(fb_p)", ".options klu"]), start, count * REPLAY_GRID


def oscillator_replay(bench, vdd, blocks, table, release, model_edges, initial_error):
    """Largest phase drift of the transistor oscillator against the Verilog-A one over the compared span, in % of
    the settling run's first phase error."""
    stop = table["time"][-1]
    deck, start, length = replay_deck(bench.top, table, release, stop, blocks["band"], RATIO)
    step = f"{REPLAY_STEP * 1e12:g}p"
    bench.run("replay", deck, [f"tran {step} {length:.6e} 0 {step}", "wrdata replay.txt v(fb_p)"])
    replayed = measure.read_table(bench.path("replay.txt"), ["time", "v(fb_p)"])
    measure.reached_stop(replayed["time"], length)
    level = blocks["fb_threshold"] or vdd / 2
    edges = start + measure.crossings(replayed["time"], replayed["v(fb_p)"], level, "rise")
    edges, model_edges = edges[edges > release], model_edges[model_edges > release]
    if model_edges.size == 0:
        raise SimulationError("the settling run gave no fb_p edge after release")
    drift, rate = measure.replay_drift(edges, model_edges, model_edges[0], COMPARE_SPAN, LOCK_SPAN)
    bench.figure("replay_drift_ps", drift * 1e12)
    bench.figure("replay_rate_ppm", rate * 1e6)
    bench.figure("model_err_osc_pct", drift / initial_error * 100)
    return drift / initial_error * 100


def model_reference(edges, origin):
    """Reference edges of each detector cell from the model's time origin, after its start-up clear."""
    reference = {}
    for cell, name in (("a", "ref_p"), ("b", "ref_n")):
        times = edges[name] - origin
        reference[cell] = times[times > behavioural.START_CLEAR + 0.1e-9]
    return reference


def model_origin(edges, release=RELEASE):
    """Start of the model run and this run's own first fb_p edge after release, which can differ from the start run's.

    The model starts a fixed lead before that edge, or before the first ref_p edge after release
    when the feedback lags it, so that the first compared reference edge lies inside the model run.
    """
    released = edges["fb_p"][edges["fb_p"] > release]
    if released.size == 0:
        raise SimulationError("the loop run gave no fb_p edge after release")
    references = edges["ref_p"][edges["ref_p"] > release]
    first = released[0] if references.size == 0 else min(released[0], references[0])
    return first - MODEL_LEAD, released[0]


def compare_model(bench, blocks, edges, cell_a, cell_b, f_start, release=RELEASE, v_start=None):
    """Behavioural loop from the same state, driven by the recorded reference edges."""
    values = behavioural.check_parameters(blocks["model"])
    origin, feedback = model_origin(edges, release)
    v_start = blocks["v_start"] if v_start is None else v_start
    history, cpu = behavioural.phase_step(values, blocks["band"], v_start, model_reference(edges, origin),
                                          f_start * (feedback - origin), COMPARE_SPAN + 20e-9, bench.path("phase_step"),
                                          ratio=RATIO, f_start=f_start, gain=blocks["gain"])
    bench.add_cpu(cpu)
    case = [c for c in behavioural.loop_sweep(values)["cases"] if c["ratio"] == RATIO and c["band"] == blocks["band"]]
    if case:
        bench.figure("model_bw_mhz", case[0]["bandwidth"] / 1e6)
        bench.figure("model_pm_deg", case[0]["margin"])
    errors = {}
    for cell, (times, error) in (("a", cell_a), ("b", cell_b)):
        model_t, model_error = history[cell]
        errors[cell] = measure.model_error_pct(times, error, model_t + origin, model_error, COMPARE_SPAN,
                                               PAIR_TOLERANCE)
        bench.figure(f"model_err_{cell}_pct", errors[cell])

    times, error = cell_a
    model_t, model_error = history["a"]
    compare = times - times[0] <= COMPARE_SPAN
    pairs = measure.pair_by_time(times[compare], model_t + origin, PAIR_TOLERANCE)
    np.savetxt(bench.path("compare.txt"), np.column_stack([times[compare], error[compare], model_error[pairs]]),
               header="time error_transistor error_model")
    return errors


def preset_gain(model, band, ratio=RATIO):
    """Pump code that bazlo_ctrl picks for band, by the model's counts at the two hold levels.

    Of the codes that the window phase allows, the one from the difference nearest the exact
    count difference is taken.
    """
    values = behavioural.check_parameters(model)
    cases = [case for case in behavioural.loop_sweep(values)["cases"] if case["ratio"] == ratio and case["band"] == band]
    if not cases:
        raise SimulationError(f"band {band} holds ratio {ratio} nowhere inside the judged window")
    curve, vmid = values["curves"][band], values["vmid"]
    high, low = (behavioural.band_frequency(curve, vmid, vmid + sign * calibration.HOLD_STEP) for sign in (1, -1))
    exact = calibration.WINDOW_CYCLES * (high - low) / (ratio / 2) / values["f_ref"]
    return min(cases, key=lambda case: min(abs(difference - exact) for difference in case["differences"]))["code"]


def load_blocks(path):
    try:
        blocks = json.loads(Path(path).read_text())
    except (OSError, ValueError) as problem:
        raise SimulationError(f"cannot read the blocks of {path}: {problem}") from None
    missing = [key for key in BLOCK_KEYS if key not in blocks]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="stop after the blocks and the behavioural model")
    parser.add_argument("--full", action="store_true", help="whole transistor loop for RUN_TIME instead of the two runs")
    parser.add_argument("--blocks", help="blocks.json of an earlier run at the same corner, in place of the block runs")
    args = parser.parse_args(argv)
    # make full runs the loop bench through signoff, which passes no arguments of its own
    args.full = args.full or os.environ.get("LOOP_FULL") == "1"

    bench = Bench.from_environment()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_VDD is not set to a number; run this bench through signoff") from None
    try:
        if args.blocks:
            blocks = load_blocks(args.blocks)
        else:
            blocks = measure_blocks(bench, vdd, thresholds=not args.model)
        print_blocks(bench, blocks)
        if not args.model:
            blocks["gain"] = preset_gain(blocks["model"], blocks["band"])
            bench.figure("gain_code", blocks["gain"])
        if args.model:
            behavioural_model(bench, blocks)
        elif args.full:
            transistor_loop(bench, vdd, blocks)
        else:
            two_runs(bench, vdd, blocks)
    finally:
        bench.figure("cpu_s", bench.cpu)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError, measure.MeasureError, KeyError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
