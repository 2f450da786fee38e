import json
import re
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import behavioural
import calibration
import detector_pair
import measure
import osc_decks
import osc_figures
import osc_schedule
import oscillator
from detector_pair import F_REF, F_TARGET, RATIO
from loop_model import fit_filter
from spice import SimulationError, parallel

RING_LEVEL_COLUMNS = ["v(o1)", "v(fb_p)"]
# one run costs a quarter less than two side by side, which repeat the lead-in and tail
STEP_RUNS = 1

# bias settling from enable with settle low, ref_clk from a source
BIAS_ENABLE = 32e-9
BIAS_CYCLES = 96

# detector pair: a cycle from the operating point, then zero lag, feedback late and early, and zero
# lag with every edge three times slower for the input levels
CHARGE_LAG = 20e-12
SLOW_EDGES = 3.0
CHARGE_GAIN_RANGE = (0.5, 2.0)

# a 50 mV step puts tens of ps between the two edge-count lines
TUNING_STEP = 0.05
TUNING_AT = 25e-9
TUNING_SETTLE = 20e-9
TUNING_SPAN = 15e-9
TUNING_EDGES = 8
CLOCK_PINS = ROOT / "benches" / "clock_pin.spice"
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


# window, band table and divider delay, on the osc bench's trip and stepped runs
def oscillator_window(bench):
    bias_line = osc_decks.bias_line(osc_decks.subckt_ports(bench.netlist, "bias"))
    stop = osc_schedule.trip_ramps()[1][1]
    bench.run("trip", osc_decks.trip_deck(bias_line, True),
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
    deck = osc_decks.osc_deck(bias_line, True, cases, state) + "\n.save " + " ".join(RING_LEVEL_COLUMNS)
    step = f"{osc_decks.STEP * 1e12:g}p"
    bench.run(name, deck, [f"tran {step} {stop * 1e9:.3f}n 0 {step}", f"wrdata {name}.txt " + " ".join(columns)])
    return measure.read_table(bench.path(f"{name}.txt"), ["time"] + columns)


def oscillator_steps(bench, window, bias_line, settled, every_band=True):
    """Steps of the osc bench's schedule from the settled state, in STEP_RUNS runs side by side.

    Without every_band a first run at vmid finds the band nearest the target, and only that band
    and its neighbours are stepped, so the other bands hold their vmid step alone. Returns each
    run's table with its steps, and every step in band order.
    """
    state, values = osc_decks.carried_state(settled)
    osc_decks.check_inputs(window["inputs"], values)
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
    return osc_decks.SETTLE_CYCLES / F_REF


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
    ioff = [figures[f"ioff_cycle_{k}"] for k in range(osc_decks.DRIFT_CYCLES)]
    drift = oscillator.settling_drift(ioff)
    if abs(drift) > osc_decks.DRIFT_LIMIT:
        raise SimulationError(f"the offset current still moves by {drift * 100:.3g} % over the last {osc_decks.DRIFT_CYCLES} "
                              f"reference cycles")

    table = measure.read_table(bench.path("settle.txt"))
    t = table["time"]
    measure.reached_stop(t, stop)
    start = stop - 10 / F_REF

    # from the start of each source pulse, so the pad's edge and RC are included
    pulses = 1e-9 + np.arange(osc_decks.SETTLE_CYCLES) / F_REF
    pulses = pulses[(pulses > start) & (pulses < stop - 1 / F_REF)]
    ref_p = measure.crossings(t, table["v(ref_p)"], vdd / 2, "rise")
    ref_clk = measure.crossings(t, table["v(ref_clk)"], vdd / 2, "rise")
    delay = measure.source_delay(pulses, ref_p, 1 / F_REF)
    corrector = measure.source_delay(ref_clk[ref_clk > start], ref_p, 1 / F_REF)
    trim = {name: measure.mean_after(t, table[f"v(xdcc.{name})"], start) for name in ("vtrim", "sense_p", "sense_n")}

    # the bias starts from rest with enable high at the start of the run
    high = t <= osc_decks.SETTLE_HIGH_CYCLES / F_REF
    tau_settle = measure.first_order_tau(t[high], table["i(vioff)"][high], 0.0, ioff[-1], 1 / F_REF)

    # offset current against its gate, which the settle switch sweeps over the whole range
    # cycle means, because the switched-capacitor ripple on both is larger than the 1 % step
    state = carried_state(bench.path("settled.ic"))
    gate_means = measure.cycle_means(t[high], table["v(xbias.filtered)"][high], 1 / F_REF, osc_decks.SETTLE_HIGH_CYCLES)
    ioff_means = measure.cycle_means(t[high], table["i(vioff)"][high], 1 / F_REF, osc_decks.SETTLE_HIGH_CYCLES)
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


def detector_cycles(thresholds):
    cycles = [detector_pair.Cycle(0.0), detector_pair.Cycle(0.0), detector_pair.Cycle(CHARGE_LAG),
              detector_pair.Cycle(-CHARGE_LAG)]
    return cycles + ([detector_pair.Cycle(0.0, slow=SLOW_EDGES)] if thresholds else [])


def input_level(table, fast, slow, port, vdd):
    """Level at which a detector input switches, from the zero-lag cycles at both edge speeds."""
    t = table["time"]
    wave, output = {"ref": ("v(ref_p)", "v(up_a)"), "fb": ("v(fb_p)", "v(dn_a)")}[port]
    edges = []
    for cycle in (fast, slow):
        centre = cycle["ref_p" if port == "ref" else "fb_p"]
        rises = measure.crossings(t, table[output], vdd / 2, "rise")
        rises = rises[(rises > centre - 0.5e-9) & (rises < centre + 2e-9)]
        if rises.size == 0:
            raise SimulationError(f"no {output} edge after the {port} edge at {centre * 1e9:.4g} ns")
        near = (t > centre - 2e-9) & (t < centre + 2e-9)
        edges.append((t[near], table[wave][near], rises[0]))
    return measure.switching_level(edges[0], edges[1], vdd)


def detector(bench, vdd, vctrl, code, feedback, thresholds=True):
    """Reset delay, cell A's charge a cycle at zero lag, the charge slope per second of feedback lag
    (both cells' mean) and the level at which each input switches, from one run of both cells at
    the pump code, fed by the corrector's drivers and the divider's edges."""
    offsets, rise = feedback
    cycles = detector_cycles(thresholds)
    table, found = detector_pair.pair_run(bench, "detector", cycles, offsets, rise, vctrl, code, vdd, outputs=True)
    zero, late, early = found[1:4]
    t = table["time"]
    window = (t >= zero["start"]) & (t <= early["start"] + detector_pair.PERIOD)
    reset_delay = measure.reset_delay(t[window], table["v(up_a)"][window], table["v(dn_a)"][window], vdd / 2)
    slope = np.mean([(late[cell] - early[cell]) / (late["lag"] - early["lag"]) for cell in "ab"])
    levels = {}
    if thresholds:
        levels = {port: input_level(table, zero, found[4], port, vdd) for port in ("ref", "fb")}
    return reset_delay, zero["a"], float(slope), levels


def charge_gain(slope, current):
    """Small-signal charge slope over the pump current at the same code; a late feedback must give positive charge."""
    gain = slope / current
    if not np.isfinite(gain) or not CHARGE_GAIN_RANGE[0] < gain < CHARGE_GAIN_RANGE[1]:
        raise SimulationError(f"charge slope {slope:.4g} A is {gain:.3g} times the pump current, outside "
                              f"{CHARGE_GAIN_RANGE[0]} to {CHARGE_GAIN_RANGE[1]}")
    return float(gain)


def lock_code(curves, vmid, band, ratio=RATIO):
    """Pump code that bazlo_ctrl picks for band, by the counts at the two hold levels.

    Of the codes that the window phase allows, the one from the difference nearest the exact
    count difference is taken.
    """
    high, low = (behavioural.band_frequency(curves[band], vmid, vmid + sign * calibration.HOLD_STEP) for sign in (1, -1))
    exact = calibration.WINDOW_CYCLES * (high - low) / (ratio / 2) / F_REF
    picked = calibration.codes(high, low, ratio, F_REF, calibration.gain_target())
    return min(sorted(picked), key=lambda code: min(abs(difference - exact) for difference in picked[code]))


# ring frequency against a small vctrl step through the transistor V-to-I, with the settled bias
def tuning_response(bench, vdd, settled, band, vctrl):
    """Time constant of the ring frequency after a vctrl step, V-to-I and ring on transistors."""
    state, _ = osc_decks.carried_state(settled)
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


def measure_blocks(bench, vdd, thresholds=True, every_band=True):
    """Block parameters at the corner in SI units; model holds behavioural's parameter dict."""
    settled, (window, bias_line), feedback = parallel(partial(settle, bench, vdd), partial(oscillator_window, bench),
                                                      partial(detector_pair.divider_run, bench, vdd))
    (runs, steps), tau_bias = parallel(
        partial(oscillator_steps, bench, window, bias_line, bench.path("settled.ic"), every_band),
        partial(bias_settling, bench, settled))
    band_vctrl, band_freq = measure.band_grid([(s["band"], s["vctrl"], s["frequency"]) for s in steps],
                                              holes=not every_band)
    band, vctrl, kvco = lock_band(band_vctrl, band_freq, window)
    code = lock_code(behavioural.fit_bands(band_vctrl, band_freq, window["vmid"]), window["vmid"], band)
    divider = divider_delay(runs, vdd)

    (icp_up, icp_dn), shift, rc, (reset_delay, charge, slope, levels), tau_tuning = parallel(
        partial(pump_current, bench, vdd, vctrl), partial(offset_shift, bench, vctrl, settled["ioff"]),
        partial(filter_values, bench, vctrl), partial(detector, bench, vdd, vctrl, code, feedback, thresholds),
        partial(tuning_response, bench, vdd, bench.path("settled.ic"), band, vctrl))
    current = calibration.pump_current(code, 0.5 * (icp_up + icp_dn))
    model = dict(
        band_vctrl=band_vctrl, band_freq=band_freq, icp_up=icp_up, icp_dn=icp_dn, reset_delay=reset_delay,
        divider_delay=divider, corrector_delay=settled["corrector_delay"], **rc, tau_bias=tau_bias,
        tau_settle=settled["tau_settle"], vmid=window["vmid"], vctrl_low=window["trip_low"],
        vctrl_high=window["trip_high"], f_ref=F_REF, charge_gain=charge_gain(slope, current),
        tau_tuning=tau_tuning,
    )
    # kept for a standalone run of the model: python3 model/behavioural.py FILE FOLDER
    bench.path("model_parameters.json").write_text(json.dumps(model, indent=1) + "\n")
    middle = band_vctrl.index(window["vmid"])
    blocks = dict(
        ratio=RATIO, f_ref=F_REF, band=band, f_band=[row[middle] for row in band_freq], v_start=vctrl, kvco=kvco,
        icp_up=icp_up, icp_dn=icp_dn, **rc, dcc_delay=settled["dcc_delay"], dcc_state=settled["dcc_state"],
        reset_delay=reset_delay, ref_threshold=levels.get("ref"), fb_threshold=levels.get("fb"),
        zero_error_charge=charge, detector_code=code, ioff=settled["ioff"], ioff_shift=shift,
        bias_state={name: value for name, value in settled["state"].items() if name.startswith("xbias.")},
        model=model,
    )
    bench.path("blocks.json").write_text(json.dumps(blocks, indent=1, default=float) + "\n")
    return blocks


BLOCK_KEYS = ("ratio", "f_ref", "band", "f_band", "v_start", "kvco", "icp_up", "icp_dn", "r1", "c1", "c2", "r3", "c3",
              "dcc_delay", "dcc_state", "reset_delay", "ref_threshold", "fb_threshold", "zero_error_charge",
              "detector_code", "ioff", "ioff_shift", "bias_state", "model")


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
    bench.figure("detector_code", blocks["detector_code"])
    # a missing model parameter is reported by the model itself
    for key, name, scale in (("vmid", "vmid_v", 1), ("vctrl_low", "vctrl_low_v", 1), ("vctrl_high", "vctrl_high_v", 1),
                             ("divider_delay", "divider_delay_ns", 1e9), ("corrector_delay", "corrector_delay_ns", 1e9),
                             ("tau_bias", "tau_bias_us", 1e6), ("tau_settle", "tau_settle_us", 1e6),
                             ("charge_gain", "charge_gain", 1), ("tau_tuning", "tau_tuning_ns", 1e9)):
        if key in blocks["model"]:
            bench.figure(name, blocks["model"][key] * scale)


def load_blocks(path):
    try:
        blocks = json.loads(Path(path).read_text())
    except (OSError, ValueError) as problem:
        raise SimulationError(f"cannot read the blocks of {path}: {problem}") from None
    missing = [key for key in BLOCK_KEYS if key not in blocks]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    return blocks
