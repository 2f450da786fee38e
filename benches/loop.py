#!/usr/bin/env python3

import argparse
import os
import resource
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import behavioural
import block_runs
import calibration
import measure
import loop_base
import settling
from block_runs import F_REF, F_TARGET, RATIO
from loop_model import ModelError
from spice import Bench, SimulationError, control_inputs, parallel

RING_START = 2e-9
INITIAL_ERROR = 1e-9
RUN_TIME = 2.5e-6
START_TIME = 30e-9
PRESET_TRIALS = 4
PRESET_TOLERANCE = 0.003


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


def first_feedback(bench, vdd, blocks, v_start=None, name="start"):
    # the reference is held low, so the first feedback edge and the free-running frequency are seen
    bench.run(name, loop_base.loop_deck("1", blocks, vdd, v_start=v_start, top=bench.top),
              [f"tran 20p {START_TIME:.4e} 0 20p", f"wrdata {name}.txt v(xpll.fb_p) v(clk_p)"])
    table = measure.read_table(bench.path(f"{name}.txt"), ["time", "v(xpll.fb_p)", "v(clk_p)"])
    measure.reached_stop(table["time"], START_TIME)
    fb_rises = measure.crossings(table["time"], table["v(xpll.fb_p)"], vdd / 2, "rise")
    fb_rises = fb_rises[fb_rises > loop_base.RELEASE]
    if fb_rises.size == 0:
        raise SimulationError("the divider gave no fb_p edge after release")
    clk_rises = measure.crossings(table["time"], table["v(clk_p)"], vdd / 2, "rise")
    return float(fb_rises[0]), measure.start_frequency(clk_rises, RING_START, fb_rises[0])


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
    bench.run("loop", loop_base.loop_deck(f"{delay:.6e}", blocks, vdd, v_start=v_start, top=bench.top),
              [f"tran 20p {stop:.6e} 0 20p", "wrdata loop.txt " + " ".join(loop_base.LOOP_VECTORS)])
    table = measure.read_table(bench.path("loop.txt"), ["time"] + loop_base.LOOP_VECTORS)
    t = table["time"]
    measure.reached_stop(t, stop)
    edges = loop_base.transistor_edges(table, vdd, blocks["ref_threshold"], blocks["fb_threshold"])
    figures, cell_a, cell_b = loop_base.lock_figures(t, edges, table["v(xpll.vctrl)"], 0.0)

    # supply power in lock, corrector and output buffer included
    figures["power_mw"] = measure.supply_power(t, table["i(vdd)"], vdd, t[-1] - loop_base.LOCK_SPAN, t[-1]) * 1e3
    for name, value in figures.items():
        bench.figure(name, value)
    loop_base.settle_time(bench, cell_a)
    errors = loop_base.compare_model(bench, blocks, edges, cell_a, cell_b, f_start, v_start=v_start)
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
        points += [(start, 0.0), (start + loop_base.SOURCE_EDGE, vdd), (start + loop_base.SOURCE_EDGE + loop_base.SOURCE_HIGH, vdd),
                   (start + 2 * loop_base.SOURCE_EDGE + loop_base.SOURCE_HIGH, 0.0)]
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
    return loop_base.loop_deck(delay, blocks, vdd, controls, saved=CHARGE_VECTORS, state=state, source=source, top=top)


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
    vectors = loop_base.LOOP_VECTORS + CHARGE_VECTORS
    bench.run("check", check_deck(bench.top, blocks, vdd, state, f"{delay:.6e}", release, check_source(delay, vdd)),
              [f"tran 20p {stop:.6e} 0 20p", "wrdata check.txt " + " ".join(vectors)])
    table = measure.read_table(bench.path("check.txt"), ["time"] + vectors)
    t = table["time"]
    measure.reached_stop(t, stop)
    edges = loop_base.transistor_edges(table, vdd, blocks["ref_threshold"], blocks["fb_threshold"])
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
    target = settling.SOURCE_LEAD + receiver + offset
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


# the settling run gives settling_locked, settle_us, logic_locked and model_err_pct, the transistor
# run count_ok, correction_sign_ok and power_mw; locked needs the settling run's lock, the count and
# the sign. The static run, which gates no row, runs only when asked for (make static).
def two_runs(bench, vdd, blocks, static=False):
    settled = settling.settling_run(bench, vdd, blocks)
    tasks = [settled["comparison"], settled["replay"],
             partial(transistor_check, bench, vdd, blocks, settled["state"], settled["offset_a"], settled["receiver"])]
    if static:
        tasks.append(partial(settling.static_run, bench, vdd, blocks, settled["osdi"], settled["ioff"]))
    errors, oscillator, (count_ok, sign_ok) = parallel(*tasks)[:3]

    # the settling run's oscillator is the Verilog-A one, so the replay's drift adds to the cells' worst
    bench.figure("model_err_loop_pct", measure.worst_cell_error(errors))
    bench.figure("model_err_pct", measure.worst_cell_error(errors) + oscillator)
    bench.figure("locked", int(settled["locked"] and count_ok and sign_ok))


def preset_gain(model, band, ratio=RATIO):
    """Pump code that bazlo_ctrl picks for band, by the model's counts at the two hold levels.

    Of the codes that the window phase allows, the one from the difference nearest the exact
    count difference is taken.
    """
    values = behavioural.check_parameters(model)
    if not any(case["ratio"] == ratio and case["band"] == band for case in behavioural.loop_sweep(values)["cases"]):
        raise SimulationError(f"band {band} holds ratio {ratio} nowhere inside the judged window")
    return block_runs.lock_code(values["curves"], values["vmid"], band, ratio)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true", help="stop after the blocks and the behavioural model")
    parser.add_argument("--full", action="store_true", help="whole transistor loop for RUN_TIME instead of the two runs")
    parser.add_argument("--static", action="store_true", help="add the static run to the two runs")
    parser.add_argument("--blocks", help="blocks.json of an earlier run at the same corner, in place of the block runs")
    args = parser.parse_args(argv)
    # make full and make static run the loop bench through signoff, which passes no arguments of its own
    args.full = args.full or os.environ.get("LOOP_FULL") == "1"
    args.static = args.static or os.environ.get("LOOP_STATIC") == "1"

    bench = Bench.from_environment()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_VDD is not set to a number; run this bench through signoff") from None
    try:
        if args.blocks:
            blocks = block_runs.load_blocks(args.blocks)
        else:
            # the loop steps only the lock band and its neighbours, the model every band
            blocks = block_runs.measure_blocks(bench, vdd, thresholds=not args.model, every_band=args.model)
        block_runs.print_blocks(bench, blocks)
        if not args.model:
            blocks["gain"] = preset_gain(blocks["model"], blocks["band"])
            bench.figure("gain_code", blocks["gain"])
            if blocks["gain"] != blocks["detector_code"]:
                raise SimulationError(f"the logic picks code {blocks['gain']} but the detector ran at code "
                                      f"{blocks['detector_code']}")
        if args.model:
            behavioural_model(bench, blocks)
        elif args.full:
            transistor_loop(bench, vdd, blocks)
        else:
            two_runs(bench, vdd, blocks, args.static)
    finally:
        bench.figure("cpu_s", bench.cpu)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError, measure.MeasureError, KeyError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
