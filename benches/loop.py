#!/usr/bin/env python3

import argparse
import json
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import behavioural
import measure
import osc
import osc_figures
import osc_schedule
import oscillator
from loop_model import ModelError, fit_filter
from spice import Bench, SimulationError, control_inputs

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

SETTLE_VCTRL = 0.85
RING_LEVEL_COLUMNS = ["v(o1)", "v(fb_p)"]

# bias settling from enable with settle low, ref_clk from a source
BIAS_ENABLE = 32e-9
BIAS_CYCLES = 96

DETECTOR_CYCLES = 6
DETECTOR_EDGE = 100e-12
DETECTOR_SLOW_EDGE = 300e-12
CLOCK_PINS = ROOT / "benches" / "clock_pin.spice"


# every output of the bias cell whose block is not in a deck ends in that block's own
# input device (the osc bench's set), so each mirror sees the drain voltage it has in the loop
def bias(consumers, ref_clk="0", probe=False):
    terminations = osc.bias_terminations(consumers)
    ioff = "ioff_bias" if probe else "ioff"
    lines = [f"xbias enable settle {ref_clk} {ioff} ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vdd 0 bias"]
    if probe:
        lines.append(osc.IOFF_PROBE)
    lines.append(terminations)
    return "\n".join(lines)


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


def oscillator_steps(bench, window, bias_line, settled):
    cases = osc_figures.schedule(window)
    state, values = osc.carried_state(settled)
    osc.check_inputs(window["inputs"], values)
    stop = osc_schedule.stop(len(cases))
    columns = [name for name in osc_figures.OSC_COLUMNS if name != "time"] + RING_LEVEL_COLUMNS
    deck = osc.osc_deck(bias_line, True, cases, state) + "\n.save " + " ".join(RING_LEVEL_COLUMNS)
    step = f"{osc.STEP * 1e12:g}p"
    bench.run("osc", deck, [f"tran {step} {stop * 1e9:.3f}n 0 {step}", "wrdata osc.txt " + " ".join(columns)])
    table = measure.read_table(bench.path("osc.txt"), ["time"] + columns)
    return table, osc_figures.step_table(table, window, cases)


def divider_delay(table, steps, vdd):
    """Ring node o1 to fb_p at the target frequency, from the steps of every band."""
    t = table["time"]
    ring = measure.crossings(t, table["v(o1)"], vdd / 2, "rise")
    feedback = measure.crossings(t, table["v(fb_p)"], vdd / 2, "rise")
    readings = [measure.ring_delays(ring, feedback, *osc_schedule.window(k)) for k in range(len(steps))]
    delays = np.concatenate([delay for delay, _ in readings])
    periods = np.concatenate([period for _, period in readings])
    return measure.wrapped_delay_fit(delays, periods, 1 / F_TARGET)


# pump current at the preset control voltage
def pump_deck(vctrl):
    return f"""
vdd vdd 0 {{vdd}}
venable enable 0 {{vdd}}
vsettle settle 0 0
vcp cp 0 {vctrl:.5f}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
{bias(["ip_a", "in_a", "in_buf"])}
xpump_a up upb dn dnb cp vbuf ip_a in_a vdd 0 pump
xbuffer cp vbuf in_buf vdd 0 pump_buffer
"""


def pump_current(bench, vdd, vctrl):
    lines = [
        "op", "let i_idle = i(vcp)", 'echo "i_idle = $&i_idle"',
        f"alter vup dc={vdd}", "alter vupb dc=0", "op", "let i_up = i(vcp)", 'echo "i_up = $&i_up"',
        "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0", "op",
        "let i_dn = i(vcp)", 'echo "i_dn = $&i_dn"',
    ]
    figures = bench.run("pump", pump_deck(vctrl), lines)
    return measure.pump_currents(figures["i_idle"], figures["i_up"], figures["i_dn"])


# loop filter transfer at the corner
def filter_deck(vctrl):
    # the v2i and monitor gates belong to the third pole
    return f"""
vdd vdd 0 {{vdd}}
venable enable 0 {{vdd}}
vsettle settle 0 0
vhold hold 0 0
vcp_dc cp_dc 0 {vctrl:.5f}
rcp_dc cp_dc cp 1g
iin 0 cp dc 0 ac 1
xfilter cp vctrl hold vmid vdd 0 filter
{bias(["ioff", "in_mon"])}
xv2i vctrl ioff enable vp vn vdd 0 v2i
xmonitor vctrl vlo vhi in_mon enable low high vdd 0 window_monitor
"""


def filter_values(bench, vctrl):
    lines = [
        "ac dec 20 10k 1g",
        "let zr = real(v(cp))", "let zi = imag(v(cp))", "let hr = real(v(vctrl))", "let hi = imag(v(vctrl))",
        "wrdata filter.txt zr zi hr hi",
    ]
    bench.run("filter", filter_deck(vctrl), lines)
    table = measure.read_table(bench.path("filter.txt"), ["frequency", "zr", "zi", "hr", "hi"])
    return fit_filter(table["frequency"], table["zr"] + 1j * table["zi"], table["hr"] + 1j * table["hi"])


# reference pad and receiver, as in the loop
RECEIVER = """vref ref_source 0 pulse(0 {vdd} 1n 300p 300p 7.7n 16n)
rsource ref_source ref_in 50
cpad ref_in 0 2p
xdcc ref_in ref_clk ref_p ref_n vdd 0 dcc"""

# nodes whose settled state carries over into the oscillator runs and the loop
CARRIED = re.compile(r"^\.ic v\(((?:xbias|xdcc)\.[^)]*)\) = (\S+)$")


# bias and corrector settled with the reference running, on the osc bench's schedule
def settle_deck():
    high = osc.SETTLE_HIGH_CYCLES / F_REF
    return f"""
vdd vdd 0 {{vdd}}
vload vddl 0 {{vdd}}
venable enable 0 {{vdd}}
vsettle settle 0 pwl(0 {{vdd}} {high * 1e9:.3f}n {{vdd}} {high * 1e9 + 0.2:.3f}n 0)
vctl vctrl 0 {SETTLE_VCTRL}
{RECEIVER}
vfb fb 0 0
vclear clear 0 {{vdd}}
xpfd_a ref_p fb clear up_a upb_a dn_a dnb_a vdd 0 pfd
xpfd_b ref_n fb clear up_b upb_b dn_b dnb_b vdd 0 pfd
{bias(["ioff", "in_mon"], ref_clk="ref_clk", probe=True)}
xv2i vctrl ioff enable vp vn vdd 0 v2i
xmonitor vctrl vlo vhi in_mon enable low high vdd 0 window_monitor
{clock_pins()}
{REF_LOAD}
.save v(xbias.filtered) v(ref_in) v(ref_clk) v(ref_p) v(ref_n) v(xdcc.vtrim) v(xdcc.sense_p) v(xdcc.sense_n) i(vioff)
* the corrector steps 1 ns between edges, which needs the tighter tolerance
.options reltol=1e-4
"""


def settle_stop():
    return osc.SETTLE_CYCLES / F_REF


def carried_state(path):
    nodes = {}
    for line in Path(path).read_text().splitlines():
        match = CARRIED.match(line.strip())
        if match:
            try:
                nodes[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{path}: {line.strip()} holds no number") from None
    for part in ("xbias.", "xdcc."):
        if not any(name.startswith(part) for name in nodes):
            raise SimulationError(f"{path} holds no settled {part[:-1]} state")
    return nodes


def settle(bench, vdd):
    """Corrector delays, trim state and bias settling with settle high, and the nodes at the end of the run."""
    stop = settle_stop()
    commands = [f"tran 0.5n {stop:.4e} 0 0.5n"]
    for k in range(osc.DRIFT_CYCLES):
        start = (osc.SETTLE_CYCLES - osc.DRIFT_CYCLES + k) / F_REF
        commands += [f"meas tran ioff_{k} avg i(vioff) from={start:.4e} to={start + 1 / F_REF:.4e}",
                     f'echo "ioff_cycle_{k} = $&ioff_{k}"']
    commands += ["wrdata settle.txt v(ref_in) v(ref_clk) v(ref_p) v(ref_n) v(xdcc.vtrim) v(xdcc.sense_p) "
                 "v(xdcc.sense_n) i(vioff) v(xbias.filtered)", "wrnodev settled.ic"]
    figures = bench.run("settle", settle_deck(), commands)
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


def bias_deck():
    return f"""
vdd vdd 0 {{vdd}}
venable enable 0 pwl(0 0 {BIAS_ENABLE * 1e9:.3f}n 0 {BIAS_ENABLE * 1e9 + 0.05:.3f}n {{vdd}})
vsettle settle 0 0
vref_clk ref_clk 0 pulse(0 {{vdd}} 1n 100p 100p 7.9n 16n)
{bias([], ref_clk="ref_clk", probe=True)}
"""


def bias_settling(bench, settled):
    """Time constant of the offset current after enable rises with settle low.

    With settle low the gate filter is far slower than a short run, and the current stays near
    zero until the gate has moved by a threshold voltage, so the gate's own time constant is
    read and carried to the level at which the current is within 1 % of its final value.
    """
    stop = BIAS_ENABLE + BIAS_CYCLES / F_REF
    bench.run("bias", bias_deck(), [f"tran 0.5n {stop:.4e} 0 0.5n", "wrdata bias.txt v(xbias.filtered)"])
    table = measure.read_table(bench.path("bias.txt"), ["time", "v(xbias.filtered)"])
    t, gate = table["time"], table["v(xbias.filtered)"]
    measure.reached_stop(t, stop)
    gate_tau = measure.first_order_tau(t, gate, BIAS_ENABLE, settled["gate"], 1 / F_REF)
    start = measure.mean_after(t[t <= BIAS_ENABLE], gate[t <= BIAS_ENABLE], 0.0)
    return measure.driven_tau(gate_tau, start, settled["gate"], settled["gate_settled"])


def initial_conditions(nodes, prefix=""):
    return "\n".join(f".ic v({prefix}{name})={value:.6g}" for name, value in sorted(nodes.items()))


# detector reset pulse and input thresholds, with ref and fb edges together
def detector_deck(vctrl, edge):
    return f"""
vdd vdd 0 {{vdd}}
venable enable 0 {{vdd}}
vsettle settle 0 0
vclear clear 0 0
vref ref 0 pulse(0 {{vdd}} 2n {edge:.4e} {edge:.4e} 7.7n 16n)
vfb fb 0 pulse(0 {{vdd}} 2n {edge:.4e} {edge:.4e} 7.7n 16n)
vcp cp 0 {vctrl:.5f}
xpfd ref fb clear up upb dn dnb vdd 0 pfd
xpump up upb dn dnb cp vbuf ip_a in_a vdd 0 pump
xbuffer cp vbuf in_buf vdd 0 pump_buffer
{bias(["ip_a", "in_a", "in_buf"])}
"""


def detector_stop():
    return 2e-9 + DETECTOR_CYCLES / F_REF


def detector_run(bench, vdd, vctrl, name, edge):
    stop = detector_stop()
    bench.run(name, detector_deck(vctrl, edge), [f"tran 5p {stop:.4e} 0 5p", f"wrdata {name}.txt v(up) v(dn) i(vcp)"])
    table = measure.read_table(bench.path(f"{name}.txt"), ["time", "v(up)", "v(dn)", "i(vcp)"])
    measure.reached_stop(table["time"], stop)
    return table


def detector(bench, vdd, vctrl, thresholds=True):
    """Reset delay and pump charge a cycle with ref and fb edges together, and the level at which each input switches."""
    fast = detector_run(bench, vdd, vctrl, "detector", DETECTOR_EDGE)

    # whole cycles after the first, which starts from the operating point
    starts = 1e-9 + np.arange(1, DETECTOR_CYCLES) / F_REF
    reset_delay = measure.reset_delay(fast["time"], fast["v(up)"], fast["v(dn)"], vdd / 2)
    charge = measure.cycle_charge(fast["time"], fast["i(vcp)"], starts, 1 / F_REF)
    levels = {}
    if not thresholds:
        return reset_delay, charge, levels
    slow = detector_run(bench, vdd, vctrl, "detector_slow", DETECTOR_SLOW_EDGE)
    for port, output in (("ref", "v(up)"), ("fb", "v(dn)")):
        rises = [measure.crossings(table["time"], table[output], vdd / 2, "rise") for table in (fast, slow)]
        fast_rises, slow_rises = (edges[edges > starts[0]] for edges in rises)
        levels[port] = measure.input_threshold(fast_rises, slow_rises, DETECTOR_EDGE, DETECTOR_SLOW_EDGE, vdd)
    return reset_delay, charge, levels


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
    settled = settle(bench, vdd)
    window, bias_line = oscillator_window(bench)
    table, steps = oscillator_steps(bench, window, bias_line, bench.path("settled.ic"))
    band_vctrl, band_freq = measure.band_grid([(s["band"], s["vctrl"], s["frequency"]) for s in steps])
    band, vctrl, kvco = lock_band(band_vctrl, band_freq, window)
    divider = divider_delay(table, steps, vdd)
    tau_bias = bias_settling(bench, settled)

    icp_up, icp_dn = pump_current(bench, vdd, vctrl)
    rc = filter_values(bench, vctrl)
    reset_delay, charge, levels = detector(bench, vdd, vctrl, thresholds)
    model = dict(
        band_vctrl=band_vctrl, band_freq=band_freq, icp_up=icp_up, icp_dn=icp_dn, reset_delay=reset_delay,
        divider_delay=divider, corrector_delay=settled["corrector_delay"], **rc, tau_bias=tau_bias,
        tau_settle=settled["tau_settle"], vmid=window["vmid"], vctrl_low=window["trip_low"],
        vctrl_high=window["trip_high"], f_ref=F_REF,
    )
    # kept for a standalone run of the model: python3 model/behavioural.py FILE FOLDER
    bench.path("model_parameters.json").write_text(json.dumps(model, indent=1) + "\n")
    middle = band_vctrl.index(window["vmid"])
    return dict(
        ratio=RATIO, f_ref=F_REF, band=band, f_band=[row[middle] for row in band_freq], v_start=vctrl, kvco=kvco,
        icp_up=icp_up, icp_dn=icp_dn, **rc, dcc_delay=settled["dcc_delay"], dcc_state=settled["dcc_state"],
        reset_delay=reset_delay, ref_threshold=levels.get("ref"), fb_threshold=levels.get("fb"),
        zero_error_charge=charge, ioff=settled["ioff"],
        bias_state={name: value for name, value in settled["state"].items() if name.startswith("xbias.")},
        model=model,
    )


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
    bench.figure("reset_delay_ps", blocks["reset_delay"] * 1e12)
    if blocks["ref_threshold"] is not None:
        bench.figure("ref_threshold_v", blocks["ref_threshold"])
        bench.figure("fb_threshold_v", blocks["fb_threshold"])
    bench.figure("zero_error_charge_fc", blocks["zero_error_charge"] * 1e15)
    # a missing model parameter is reported by the model itself
    for key, name, scale in (("vmid", "vmid_v", 1), ("vctrl_low", "vctrl_low_v", 1), ("vctrl_high", "vctrl_high_v", 1),
                             ("divider_delay", "divider_delay_ns", 1e9), ("corrector_delay", "corrector_delay_ns", 1e9),
                             ("tau_bias", "tau_bias_us", 1e6), ("tau_settle", "tau_settle_us", 1e6)):
        if key in blocks["model"]:
            bench.figure(name, blocks["model"][key] * scale)


def behavioural_model(bench, blocks):
    """Bandwidth and margin of every band and ratio, then the cold starts; returns the model's CPU time."""
    values = behavioural.check_parameters(blocks["model"])
    sweep = behavioural.loop_sweep(values)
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
        bench.cpu += child_cpu() - before
    for run in lock["runs"]:
        print(f"note: ratio {run['ratio']} locked after {run['lock_us']:.3g} us in band {run['band']} at "
              f"{run['vctrl']:.3f} V")
    bench.figure("lock_us", lock["lock_us"])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# the detectors' latches have two stable states, so the operating point can leave a cell pumping
# from the first instant; they start cleared, as the logic leaves them when hold falls
PFD_IDLE = ("up_n", "dn_n", "up_latch", "dn_latch")


# whole loop
def loop_deck(delay, blocks, vdd, controls=None, v_start=None, saved=()):
    if controls is None:
        controls = control_inputs(vdd, band=blocks["band"], ratio=RATIO, release=RELEASE)
    v_start = blocks["v_start"] if v_start is None else v_start
    preset = " ".join(f"v(xpll.xdcc.{name})={value:.5f}" for name, value in blocks["dcc_state"].items())
    bias_state = initial_conditions(blocks["bias_state"], prefix="xpll.")
    idle = initial_conditions({f"xpfd_{cell}.{node}": vdd for cell in "ab" for node in PFD_IDLE}, prefix="xpll.")
    return f"""
vdd vdd 0 {{vdd}}
vload vddl 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {delay} 300p 300p 7.7n 16n)
rsource ref_source ref_in 50
cpad ref_in 0 2p
xpll ref_in ref_clk fb_clk clk_p clk_n enable settle hold div_rst ratio0 ratio1 b0 b1 b2 vctrl_low vctrl_high vdd 0 bazlo
{controls}
{clock_pins()}
{OUTPUT_LOADS}
{REF_LOAD}
.ic v(xpll.cp)={v_start:.5f} v(xpll.o1)=0 {preset}
{bias_state}
{idle}
.save {" ".join(LOOP_VECTORS + list(saved))}
.options klu
"""


LOOP_VECTORS = ["v(xpll.ref_p)", "v(xpll.ref_n)", "v(xpll.fb_p)", "v(xpll.fb_n)", "v(clk_p)", "v(xpll.vctrl)", "v(xpll.cp)", "i(vdd)"]


def first_feedback(bench, vdd, blocks, v_start=None, name="start"):
    # the reference is held low, so the first feedback edge and the free-running frequency are seen
    bench.run(name, loop_deck("1", blocks, vdd, v_start=v_start),
              [f"tran 20p {START_TIME:.4e} 0 20p", f"wrdata {name}.txt v(xpll.fb_p) v(clk_p)"])
    table = measure.read_table(bench.path(f"{name}.txt"), ["time", "v(xpll.fb_p)", "v(clk_p)"])
    measure.reached_stop(table["time"], START_TIME)
    fb_rises = measure.crossings(table["time"], table["v(xpll.fb_p)"], vdd / 2, "rise")
    fb_rises = fb_rises[fb_rises > RELEASE]
    if fb_rises.size == 0:
        raise SimulationError("the divider gave no fb_p edge after release")
    clk_rises = measure.crossings(table["time"], table["v(clk_p)"], vdd / 2, "rise")
    return float(fb_rises[0]), measure.start_frequency(clk_rises, RING_START, fb_rises[0])


def loop_figures(table, vdd, stop, ref_level, fb_level):
    """Lock, phase offsets, power and ripple of the transistor loop, with each detector input read at its own threshold."""
    t = table["time"]
    measure.reached_stop(t, stop)
    levels = {"xpll.ref_p": ref_level, "xpll.ref_n": ref_level, "xpll.fb_p": fb_level, "xpll.fb_n": fb_level, "clk_p": vdd / 2}
    edges = {name: measure.crossings(t, table[f"v({name})"], level, "rise") for name, level in levels.items()}
    t_a, error_a = measure.phase_error(edges["xpll.ref_p"], edges["xpll.fb_p"])
    t_b, error_b = measure.phase_error(edges["xpll.ref_n"], edges["xpll.fb_n"])

    start = t[-1] - LOCK_SPAN
    figures = {"initial_error_ns": error_a[0] * 1e9}
    figures["locked"] = measure.worse_lock(
        measure.lock_status(edges["xpll.ref_p"], edges["xpll.fb_p"], edges["clk_p"], RATIO, start, LOCK_TOLERANCE),
        measure.lock_status(edges["xpll.ref_n"], edges["xpll.fb_n"], edges["clk_p"], RATIO, start, LOCK_TOLERANCE),
    )
    figures["phase_offset_a_ps"] = measure.mean_after(t_a, error_a, start) * 1e12
    figures["phase_offset_b_ps"] = measure.mean_after(t_b, error_b, start) * 1e12

    # supply power in lock, corrector and output buffer included
    figures["power_mw"] = measure.supply_power(t, table["i(vdd)"], vdd, start, t[-1]) * 1e3

    # control-line ripple in lock
    for name, frequency in (("ripple_62m5_mv", F_REF), ("ripple_125m_mv", 2 * F_REF)):
        figures[name] = measure.tone_amplitude(t, table["v(xpll.vctrl)"], frequency, start, t[-1]) * 1e3
    return figures, edges, (t_a, error_a), (t_b, error_b)


# control pins from bazlo_ctrl through d_cosim, preset band and lock with no search
LOGIC_SOURCE_DELAY = 1e-9
LOGIC_VECTORS = ["v(enable)", "v(div_rst)", "v(hold)", "v(locked)"]
LOGIC_STARTUP_CYCLES = 8
LOGIC_READY_EDGE = 3
LOGIC_SETTLE = 5e-9


def logic_writes(band):
    # band register, then enable, ratio 16, restart, manual and relock
    return [(1, band), (0, 0x3D)]


def first_write_edge(ref_clk_delay, reset_release, period=1 / F_REF):
    """The rising ref_clk edge at which the register port first takes a write after reset release."""
    edges = ref_clk_delay + period * np.arange(LOGIC_READY_EDGE + int(max(reset_release - ref_clk_delay, 0) / period) + 2)
    after = edges[edges > reset_release]
    return float(after[LOGIC_READY_EDGE - 1])


def logic_release(table, vdd):
    """div_rst release, ring start and the logic's locked output at the end of a run."""
    t = table["time"]
    falls = measure.crossings(t, table["v(div_rst)"], vdd / 2, "fall")
    starts = measure.crossings(t, table["v(enable)"], vdd / 2, "rise")
    if falls.size == 0 or starts.size == 0 or starts[0] >= falls[0]:
        raise SimulationError("the control logic never enabled the core and released the divider")
    end = t >= t[-1] - LOCK_SPAN / 5
    return float(falls[0]), float(starts[0]), int(np.median(table["v(locked)"][end]) > vdd / 2)


def logic_loop(bench, vdd, blocks):
    period = 1 / F_REF
    model = blocks["model"]
    folder = bench.path("logic")
    image = behavioural.build_logic(folder)
    ref_clk_delay = LOGIC_SOURCE_DELAY + blocks["dcc_delay"] - model["corrector_delay"]
    first_edge = first_write_edge(ref_clk_delay, behavioural.RESET_RELEASE)
    stop = first_edge + LOGIC_STARTUP_CYCLES * period + RUN_TIME
    controls = behavioural.transistor_logic(folder, image, vdd, logic_writes(blocks["band"]), first_edge, stop)

    # hold keeps cp at vmid until the release, so the loop acquires from there
    deck = loop_deck(f"{LOGIC_SOURCE_DELAY:.4e}", blocks, vdd, controls, model["vmid"], LOGIC_VECTORS)
    bench.run("loop", deck, [f"tran 20p {stop:.6e} 0 20p", "wrdata loop.txt " + " ".join(LOOP_VECTORS + LOGIC_VECTORS)])
    table = measure.read_table(bench.path("loop.txt"), ["time"] + LOOP_VECTORS + LOGIC_VECTORS)
    release, enabled, logic_locked = logic_release(table, vdd)
    bench.figure("logic_locked", logic_locked)
    bench.figure("release_ns", release * 1e9)
    figures, edges, cell_a, cell_b = loop_figures(table, vdd, stop, blocks["ref_threshold"], blocks["fb_threshold"])
    for name, value in figures.items():
        bench.figure(name, value)
    settle_time(bench, *cell_a)
    clk_rises = measure.crossings(table["time"], table["v(clk_p)"], vdd / 2, "rise")
    f_start = measure.start_frequency(clk_rises, enabled + LOGIC_SETTLE, release)
    compare_model(bench, blocks, edges, cell_a, cell_b, f_start, release, model["vmid"])


def settle_time(bench, times, errors):
    try:
        bench.figure("settle_us", (measure.settling_time(times, errors, LOCK_TOLERANCE) - times[0]) * 1e6)
    except measure.MeasureError as problem:
        print(f"note: settling time not measured: {problem}")


def preset(bench, vdd, blocks):
    """Control voltage at which the ring in the loop deck starts at N f_ref, its first feedback edge and frequency.

    The stepped osc run reads a band's frequency after the bank has been switched through the lower
    bands, and a ring started with its band already set runs a few percent away from it, so the
    preset is trimmed on the loop deck itself.
    """
    target = RATIO * F_REF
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
    bench.run("loop", loop_deck(f"{delay:.6e}", blocks, vdd, v_start=v_start),
              [f"tran 20p {stop:.6e} 0 20p", "wrdata loop.txt " + " ".join(LOOP_VECTORS)])
    table = measure.read_table(bench.path("loop.txt"), ["time"] + LOOP_VECTORS)
    figures, edges, (t_a, error_a), (t_b, error_b) = loop_figures(table, vdd, stop, blocks["ref_threshold"],
                                                                  blocks["fb_threshold"])
    for name, value in figures.items():
        bench.figure(name, value)
    settle_time(bench, t_a, error_a)
    compare_model(bench, blocks, edges, (t_a, error_a), (t_b, error_b), f_start, v_start=v_start)


def model_reference(edges, origin):
    """Reference edges of each detector cell from the model's time origin, after its start-up clear."""
    reference = {}
    for cell, name in (("a", "xpll.ref_p"), ("b", "xpll.ref_n")):
        times = edges[name] - origin
        reference[cell] = times[times > behavioural.START_CLEAR + 0.1e-9]
    return reference


def model_origin(edges, release=RELEASE):
    # the model starts a fixed lead before this run's own first feedback edge, which can differ from the start run's
    released = edges["xpll.fb_p"][edges["xpll.fb_p"] > release]
    if released.size == 0:
        raise SimulationError("the loop run gave no fb_p edge after release")
    return released[0] - MODEL_LEAD


def compare_model(bench, blocks, edges, cell_a, cell_b, f_start, release=RELEASE, v_start=None):
    """Behavioural loop from the same state, driven by the recorded reference edges."""
    values = behavioural.check_parameters(blocks["model"])
    origin = model_origin(edges, release)
    v_start = blocks["v_start"] if v_start is None else v_start
    history, cpu = behavioural.phase_step(values, blocks["band"], v_start, model_reference(edges, origin),
                                          f_start * MODEL_LEAD, COMPARE_SPAN + 20e-9, bench.path("phase_step"),
                                          ratio=RATIO, f_start=f_start)
    bench.cpu += cpu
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
    bench.figure("model_err_pct", max(errors.values()))

    times, error = cell_a
    model_t, model_error = history["a"]
    compare = times - times[0] <= COMPARE_SPAN
    pairs = measure.pair_by_time(times[compare], model_t + origin, PAIR_TOLERANCE)
    np.savetxt(bench.path("compare.txt"), np.column_stack([times[compare], error[compare], model_error[pairs]]),
               header="time error_transistor error_model")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="stop after the blocks and the behavioural model")
    parser.add_argument("--logic", action="store_true", help="drive the control pins from bazlo_ctrl through d_cosim")
    args = parser.parse_args(argv)

    bench = Bench.from_environment()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_VDD is not set to a number; run this bench through signoff") from None
    blocks = measure_blocks(bench, vdd, thresholds=not args.model)
    print_blocks(bench, blocks)
    try:
        if args.model:
            behavioural_model(bench, blocks)
        elif args.logic:
            logic_loop(bench, vdd, blocks)
        else:
            transistor_loop(bench, vdd, blocks)
    finally:
        bench.figure("cpu_s", bench.cpu)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError, measure.MeasureError, KeyError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
