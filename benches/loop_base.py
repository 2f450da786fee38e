import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import behavioural
import block_runs
import measure
import osc_decks
from block_runs import F_REF, RATIO
from spice import SimulationError, control_inputs

TOP = ROOT / "cells" / "bazlo.spice"
RELEASE = 8e-9
LOCK_SPAN = 0.5e-6
LOCK_TOLERANCE = 50e-12
COMPARE_SPAN = 2e-6
PAIR_TOLERANCE = 1e-9
MODEL_LEAD = 2e-9


# serializer and control-logic flops
OUTPUT_LOADS = """xfb_load fb_clk vddl 0 clock_pins pins=1
xp_load clk_p vddl 0 clock_pins pins=4
xn_load clk_n vddl 0 clock_pins pins=4
cw_clk_p clk_p 0 50f
cw_clk_n clk_n 0 50f"""
REF_LOAD = "xref_load ref_clk vddl 0 clock_pins pins=2"

# reference source of the loop decks: 300 ps edges, 7.7 ns flat top, 16 ns period
SOURCE_EDGE = 300e-12
SOURCE_HIGH = 7.7e-9


def reference_source(delay):
    return f"vref ref_source 0 pulse(0 {{vdd}} {delay} {SOURCE_EDGE:.4g} {SOURCE_EDGE:.4g} {SOURCE_HIGH:.4g} {1 / F_REF:.4g})"


# whole loop
def fast_load(top):
    # the logic's own input flop on fb_fast, where the top level brings it out
    return "xfast_load fb_fast vddl 0 clock_pins pins=1" if "fb_fast" in osc_decks.subckt_ports(top, "bazlo") else ""


def top_instance(top):
    """The top level as xpll, each port on the deck net of its own name."""
    return "xpll " + " ".join("0" if port == "vss" else port for port in osc_decks.subckt_ports(top, "bazlo")) + " bazlo"


def loop_deck(delay, blocks, vdd, controls=None, v_start=None, saved=(), state=None, source=None, top=TOP):
    if controls is None:
        controls = control_inputs(vdd, band=blocks["band"], ratio=RATIO, release=RELEASE, gain=blocks.get("gain"))
    if state is None:
        v_start = blocks["v_start"] if v_start is None else v_start
        dcc = " ".join(f"v(xpll.xdcc.{name})={value:.5f}" for name, value in blocks["dcc_state"].items())
        idle = {f"xpfd_{cell}.{node}": vdd for cell in "ab" for node in block_runs.PFD_IDLE}
        preset = (f".ic v(xpll.cp)={v_start:.5f} v(xpll.o1)=0 {dcc}\n" + block_runs.initial_conditions(blocks["bias_state"], "xpll.")
                  + "\n" + block_runs.initial_conditions(idle, "xpll."))
    else:
        preset = ".ic v(xpll.o1)=0\n" + block_runs.initial_conditions(state)
    return f"""
vdd vdd 0 {{vdd}}
vload vddl 0 {{vdd}}
{source or reference_source(delay)}
rsource ref_source ref_in 50
cpad ref_in 0 2p
{top_instance(top)}
{controls}
{block_runs.clock_pins()}
{OUTPUT_LOADS}
{fast_load(top)}
{REF_LOAD}
{preset}
.save {" ".join(LOOP_VECTORS + list(saved))}
.options klu
"""


LOOP_VECTORS = ["v(xpll.ref_p)", "v(xpll.ref_n)", "v(xpll.fb_p)", "v(xpll.fb_n)", "v(clk_p)", "v(xpll.vctrl)", "v(xpll.cp)", "i(vdd)"]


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


def top_blocks(top):
    """Instance lines of the top level by name, with their nets named at deck level."""
    blocks, inside = {}, False
    for line in osc_decks.joined_lines(Path(top).read_text()):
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


def settle_time(bench, *cells):
    """From the first compared reference edge until both cells stay within the lock tolerance."""
    try:
        ends = [measure.settling_time(times, errors, LOCK_TOLERANCE) for times, errors in cells]
    except measure.MeasureError as problem:
        bench.say(f"note: settling time not measured: {problem}")
        return
    bench.figure("settle_us", measure.settling_span([times[0] for times, _ in cells], ends) * 1e6)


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
