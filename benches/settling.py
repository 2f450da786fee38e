import math
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import behavioural
import block_runs
import measure
import osc_decks
import loop_base
from block_runs import F_REF, RATIO
from spice import SimulationError, control_inputs

# settling run: transistor blocks with a behavioural oscillator and divider, under bazlo_ctrl
LOGIC_SOURCE_DELAY = 1e-9
LOGIC_VECTORS = ["v(enable)", "v(div_rst)", "v(hold)", "v(locked)", "v(ratio0)", "v(ratio1)", "v(b0)", "v(b1)", "v(b2)",
                 "v(g0)", "v(g1)", "v(g2)", "v(g3)", "v(g4)"]
LOGIC_READY_EDGE = 3
# the logic releases the divider 67 reference cycles after the first register write (its bias wait
# and divider restart), and the run then holds the compared span, the first compared edge after the
# release and the last one's feedback edge
RELEASE_CYCLES = 67
SETTLING_CYCLES = RELEASE_CYCLES + math.ceil(loop_base.COMPARE_SPAN * F_REF) + 3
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
    end = t >= t[-1] - loop_base.LOCK_SPAN / 5
    return float(falls[-1]), float(starts[0]), int(np.median(table["v(locked)"][end]) > vdd / 2)


# the top level's blocks that the settling and static runs keep on transistors. the behavioural
# oscillator takes the place of the ring, divider and output buffer, and reads the offset current
# through the probe between the bias cell and the V-to-I.
BEHAVIOURAL_BLOCKS = ("xring", "xdivider", "xout")


def core_lines(top):
    """The top level's blocks less the behavioural ones, the bias's offset current leaving on ioff_bias."""
    names = [name for name in loop_base.top_blocks(top) if name not in BEHAVIOURAL_BLOCKS]
    lines = loop_base.chosen_blocks(top, list(CORE_BLOCKS) + ["xv2i"] + [name for name in names if name not in CORE_BLOCKS + ("xv2i",)])
    bias = lines[CORE_BLOCKS.index("xbias")].split()
    if "ioff" not in bias:
        raise SimulationError(f"the bias instance of {top} has no ioff net")
    lines[CORE_BLOCKS.index("xbias")] = " ".join("ioff_bias" if net == "ioff" else net for net in bias)
    return "\n".join(lines)


def settling_deck(blocks, controls, oscillator, vmid, top, state=None, vectors=SETTLING_VECTORS + LOGIC_VECTORS):
    dcc = " ".join(f"v(xdcc.{name})={value:.5f}" for name, value in blocks["dcc_state"].items())
    start = f".ic v(cp)={vmid:.5f} v(vctrl)={vmid:.5f} {dcc}" if state is None else block_runs.initial_conditions(state)
    return f"""
vdd vdd 0 {{vdd}}
vload vddl 0 {{vdd}}
{loop_base.reference_source(f"{LOGIC_SOURCE_DELAY:.4e}")}
rsource ref_source ref_in 50
cpad ref_in 0 2p
{core_lines(top)}
{osc_decks.IOFF_PROBE}
{oscillator}
{controls}
{block_runs.clock_pins()}
xfb_load fb_clk vddl 0 clock_pins pins=1
{loop_base.fast_load(top)}
{loop_base.REF_LOAD}
{start}
.save {" ".join(vectors)}
.options klu
"""


def core_state(path):
    """Settled node voltages of every block but the oscillator and divider, named inside the bazlo instance."""
    nodes = {f"xpll.{name}": value for name, value in block_runs.saved_nodes(path).items()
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
    receiver = measure.source_delay(sources[sources > stop - loop_base.LOCK_SPAN], ref_p, period)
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
    nodes = {name: value for name, value in block_runs.saved_nodes(path).items() if name not in UNSET_NODES}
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
    figures, _, _ = loop_base.lock_figures(t, behavioural_edges(table, vdd, blocks), table["v(vctrl)"], 0.0, STATIC_SPAN)
    bench.figure("static_locked", figures["locked"])
    for cell in ("a", "b"):
        bench.figure(f"phase_offset_{cell}_ps", figures[f"phase_offset_{cell}_ps"])
    bench.figure("static_vctrl_slope_mv_per_us", loop_base.vctrl_slope(t, table["v(vctrl)"], STATIC_SPAN))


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
    figures, cell_a, cell_b = loop_base.lock_figures(t, edges, table["v(vctrl)"], release)
    # locked itself is left for the verdict of both runs, and the static run gives the phase offsets
    figures["settling_locked"] = figures.pop("locked")
    for cell in ("a", "b"):
        figures[f"settling_offset_{cell}_ps"] = figures.pop(f"phase_offset_{cell}_ps")
    for name, value in figures.items():
        bench.figure(name, value)
    bench.figure("logic_locked", logic_locked)
    bench.figure("release_ns", release * 1e9)
    bench.figure("vctrl_locked_v", measure.mean_after(t, table["v(vctrl)"], t[-1] - loop_base.LOCK_SPAN))
    loop_base.settle_time(bench, cell_a, cell_b)
    bench.figure("settling_vctrl_slope_mv_per_us", loop_base.vctrl_slope(t, table["v(vctrl)"], loop_base.LOCK_SPAN))
    f_start = measure.start_frequency(edges["clk"], release - FREE_RUN, release)
    comparison = partial(loop_base.compare_model, bench, blocks, edges, cell_a, cell_b, f_start, release, blocks["model"]["vmid"])
    replay = partial(oscillator_replay, bench, vdd, blocks, table, release, edges["fb_p"], abs(cell_a[1][0]))
    return figures["settling_locked"], figures["settling_offset_a_ps"] * 1e-12, comparison, replay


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
    blocks = loop_base.chosen_blocks(top, ["xv2i", "xring", "xdivider"])
    loads = ["xfb_load fb_clk vddl 0 clock_pins"] + (["xfast_load fb_fast vddl 0 clock_pins"] if " fb_fast " in blocks[-1] else [])
    bits = "\n".join(f"vband{bit} b{bit} 0 {'{vdd}' if band >> bit & 1 else 0}" for bit in range(3))
    fall = [REPLAY_LEAD - 15e-12, REPLAY_LEAD + 15e-12]
    return "\n".join(["vdd vdd 0 {vdd}", "vload vddl 0 {vdd}", "venable enable 0 {vdd}",
                      f"vrst div_rst 0 pwl(0 {{vdd}} {fall[0]:.6e} {{vdd}} {fall[1]:.6e} 0)",
                      osc_decks.ratio_sources(ratio), bits, pwl_source("vctl", "vctrl 0", times, vctrl),
                      pwl_source("iioff", "0 ioff", times, ioff), *blocks, RING_LOAD, *loads, block_runs.clock_pins(),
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
    drift, rate = measure.replay_drift(edges, model_edges, model_edges[0], loop_base.COMPARE_SPAN, loop_base.LOCK_SPAN)
    bench.figure("replay_drift_ps", drift * 1e12)
    bench.figure("replay_rate_ppm", rate * 1e6)
    bench.figure("model_err_osc_pct", drift / initial_error * 100)
    return drift / initial_error * 100
