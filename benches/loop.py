#!/usr/bin/env python3
"""Closed loop on transistors at one corner, with the block figures the model needs."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import numpy as np

import measure
from loop_model import Loop, ModelError, bandwidth_and_margin, fit_filter, simulate
from spice import Bench, SimulationError, control_inputs

F_REF = 62.5e6
RATIO = 16
F_TARGET = F_REF * RATIO
RELEASE = 8e-9
RING_START = 2e-9
INITIAL_ERROR = 1e-9
RUN_TIME = 2.5e-6
LOCK_SPAN = 0.5e-6
LOCK_TOLERANCE = 50e-12
COMPARE_SPAN = 2e-6


# oscillator at the ratio-16 target
SEGMENT = 15e-9
SETTLE = 5e-9


def piecewise(levels):
    points = [f"0 {levels[0]}"]
    for k in range(1, len(levels)):
        edge = k * SEGMENT
        points += [f"{edge:.4e} {levels[k - 1]}", f"{edge + 200e-12:.4e} {levels[k]}"]
    return "pwl(" + " ".join(points) + ")"


def oscillator(bench, vdd):
    def run(name, cases):
        sources = [f"vb{bit} b{bit} 0 " + piecewise([vdd if band >> bit & 1 else 0 for band, _ in cases]) for bit in range(3)]
        levels = [vctrl for _, vctrl in cases]
        sources.append("vctl vctrl 0 " + (str(levels[0]) if len(set(levels)) == 1 else piecewise(levels)))
        bench.run(name, OSC_DECK + "\n".join(sources) + LOADS,
                  [f"tran 20p {len(cases) * SEGMENT:.4e} 0 20p", f"wrdata {name}.txt v(clk_p)"])
        table = measure.read_table(bench.path(f"{name}.txt"))
        t, v = table["time"], table["v(clk_p)"]
        result = {}
        for k, case in enumerate(cases):
            keep = (t > k * SEGMENT + SETTLE) & (t < (k + 1) * SEGMENT)
            result[case] = measure.frequency(t[keep], v[keep], vdd / 2)
        return result

    coarse = run("osc_bands", [(band, 0.85) for band in range(8)])
    band = min(range(8), key=lambda b: abs(coarse[b, 0.85] - F_TARGET))
    fine = run("osc_gain", [(band, 0.75), (band, 0.95)])
    kvco = (fine[band, 0.95] - fine[band, 0.75]) / 0.2
    vctrl = 0.85 + (F_TARGET - coarse[band, 0.85]) / kvco
    if not 0.5 <= vctrl <= 1.2:
        raise SimulationError(f"no band reaches {F_TARGET / 1e6:.0f} MHz inside the control window")
    return band, vctrl, kvco, coarse


BIAS_CONSUMERS = """
vidle idle 0 0
vbusy busy 0 {vdd}
xpump_a idle busy idle busy cp vbuf ip_a in_a vdd 0 pump
xpump_b idle busy idle busy cp vbuf ip_b in_b vdd 0 pump
xbuffer cp vbuf in_buf vdd 0 pump_buffer
vcp cp 0 0.85
xmonitor vctrl vlo vhi in_mon enable low high vdd 0 window_monitor
"""

OSC_DECK = """
vdd vdd 0 {vdd}
vload vddl 0 {vdd}
venable enable 0 {vdd}
vratio0 ratio0 0 0
vratio1 ratio1 0 {vdd}
vrst rst 0 0
vsettle settle 0 0
xbias enable settle ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vdd 0 bias
xv2i vctrl ioff enable vp vn vdd 0 v2i
xring vp vn enable b0 b1 b2 o1 o2 o3 vdd 0 ring
xdivider o1 ratio0 ratio1 rst enable fb_p fb_n fb_clk vdd 0 divider
xout o2 enable clk_p clk_n vdd 0 out_buffer
.ic v(o1)=0
""" + BIAS_CONSUMERS


# pump current at the preset control voltage
def pump_current(bench, vdd, vctrl):
    body = f"""
vdd vdd 0 {{vdd}}
venable enable 0 {{vdd}}
vsettle settle 0 0
vcp cp 0 {vctrl}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vlow idle 0 0
vhigh busy 0 {{vdd}}
xbias enable settle ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vdd 0 bias
xpump_a up upb dn dnb cp vbuf ip_a in_a vdd 0 pump
xpump_b idle busy idle busy cp vbuf ip_b in_b vdd 0 pump
xbuffer cp vbuf in_buf vdd 0 pump_buffer
xmonitor cp vlo vhi in_mon enable low high vdd 0 window_monitor
xv2i cp ioff enable vp vn vdd 0 v2i
"""
    lines = [
        "op", "let i_idle = i(vcp)", 'echo "i_idle = $&i_idle"',
        f"alter vup dc={vdd}", "alter vupb dc=0", "op", "let i_up = i(vcp)", 'echo "i_up = $&i_up"',
        "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0", "op",
        "let i_dn = i(vcp)", 'echo "i_dn = $&i_dn"',
    ]
    figures = bench.run("pump", body, lines)
    # i(vcp) is the current into the source's positive node, so UP current into cp reads positive
    return figures["i_up"] - figures["i_idle"], figures["i_idle"] - figures["i_dn"]


# loop filter transfer at the corner
def filter_values(bench, vctrl):
    body = f"""
vmid vmid 0 0.85
vhold hold 0 0
vdd vdd 0 {{vdd}}
vbias bias 0 {vctrl}
rbias bias cp 1g
iin 0 cp dc 0 ac 1
xfilter cp vctrl hold vmid vdd 0 filter
* the V-to-I and monitor gates belong to the third pole
venable enable 0 {{vdd}}
vsettle settle 0 0
xbias enable settle ioff ip_a in_a ip_b in_b in_buf in_mon vmid_bias vlo vhi vdd 0 bias
xv2i vctrl ioff enable vp vn vdd 0 v2i
xmonitor vctrl vlo vhi in_mon enable low high vdd 0 window_monitor
rip_a vdd ip_a 50k
rip_b vdd ip_b 50k
rin_a in_a 0 50k
rin_b in_b 0 50k
rin_buf in_buf 0 50k
"""
    lines = [
        "ac dec 20 10k 1g",
        "let zr = real(v(cp))", "let zi = imag(v(cp))", "let hr = real(v(vctrl))", "let hi = imag(v(vctrl))",
        "wrdata filter.txt zr zi hr hi",
    ]
    bench.run("filter", body, lines)
    table = measure.read_table(bench.path("filter.txt"))
    f = table["frequency"]
    z_cp = table["zr"] + 1j * table["zi"]
    z_ctrl = table["hr"] + 1j * table["hi"]
    return fit_filter(f, z_cp, z_ctrl)


# corrector settled at 50 % duty, and its delay from the reference source
DCC_DECK = """
vdd vdd 0 {{vdd}}
vload vddl 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} 1n 300p 300p 7.7n 16n)
rsource ref_source ref_in 50
cpad ref_in 0 2p
xdcc ref_in ref_clk ref_p ref_n vdd 0 dcc
vfb fb 0 0
vclear clear 0 {{vdd}}
xpfd_a ref_p fb clear up_a upb_a dn_a dnb_a vdd 0 pfd
xpfd_b ref_n fb clear up_b upb_b dn_b dnb_b vdd 0 pfd
{loads}
.save v(ref_in) v(ref_p) v(ref_n) v(xdcc.vtrim) v(xdcc.sense_p) v(xdcc.sense_n)
* The corrector's edge timing needs the tighter tolerance with its 1 ns step between edges.
.options reltol=1e-4
"""

DCC_CYCLES = 53


def corrector(bench, vdd):
    stop = 1e-9 + DCC_CYCLES / F_REF
    bench.run("dcc", DCC_DECK.format(loads=CLOCK_PINS + REF_LOADS),
              [f"tran 1n {stop:.4e} 0 1n", "wrdata dcc.txt v(ref_in) v(ref_p) v(ref_n) v(xdcc.vtrim) v(xdcc.sense_p) v(xdcc.sense_n)"])
    table = measure.read_table(bench.path("dcc.txt"))
    t = table["time"]
    start = stop - 10 / F_REF
    # from the start of each source pulse, so the pad's edge and RC are included
    pulses = 1e-9 + np.arange(DCC_CYCLES) / F_REF
    ref_p = measure.crossings(t, table["v(ref_p)"], vdd / 2, "rise")
    delays = [ref_p[ref_p > edge][0] - edge for edge in pulses[pulses > start] if np.any(ref_p > edge)]
    if len(delays) < 5:
        raise SimulationError("the corrector gave too few ref_p edges")
    window = t > start
    state = {name: float(np.mean(table[f"v(xdcc.{name})"][window])) for name in ("vtrim", "sense_p", "sense_n")}
    return float(np.mean(delays)), state


# whole loop
LOOP_DECK = """
vdd vdd 0 {{vdd}}
vload vddl 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {delay} 300p 300p 7.7n 16n)
rsource ref_source ref_in 50
cpad ref_in 0 2p
xpll ref_in ref_clk fb_clk clk_p clk_n enable settle hold div_rst ratio0 ratio1 b0 b1 b2 vctrl_low vctrl_high vdd 0 bazlo
{controls}
{loads}
.ic v(xpll.cp)={vctrl} v(xpll.o1)=0 {dcc_state}
.save v(xpll.ref_p) v(xpll.ref_n) v(xpll.fb_p) v(xpll.fb_n) v(clk_p) v(xpll.vctrl) v(xpll.cp) i(vdd)
"""

# Every flop clock pin is represented by the two inverters that switch on the clock pin of
# sky130_fd_sc_hd__dfxtp_1 (its devices X16, X18, X19, X20), which carry the whole pin capacitance.
# The pins on one net are lumped into one such load of their summed width to save simulation time.
CLOCK_PINS = """
.subckt clock_pins clk vdd vss pins=1
xn1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w={0.42 * pins} l=0.15 ad={0.1218 * pins} as={0.1218 * pins} pd={2 * (0.42 * pins + 0.29)} ps={2 * (0.42 * pins + 0.29)}
xp1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w={0.64 * pins} l=0.15 ad={0.1856 * pins} as={0.1856 * pins} pd={2 * (0.64 * pins + 0.29)} ps={2 * (0.64 * pins + 0.29)}
xn2 clk_d clk_b vss vss sky130_fd_pr__nfet_01v8 w={0.42 * pins} l=0.15 ad={0.1218 * pins} as={0.1218 * pins} pd={2 * (0.42 * pins + 0.29)} ps={2 * (0.42 * pins + 0.29)}
xp2 clk_d clk_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={0.64 * pins} l=0.15 ad={0.1856 * pins} as={0.1856 * pins} pd={2 * (0.64 * pins + 0.29)} ps={2 * (0.64 * pins + 0.29)}
c_internal clk_d vss {2e-15 * pins}
.ends
"""

REF_LOADS = """
xref_load ref_clk vddl 0 clock_pins pins=2
"""

LOADS = CLOCK_PINS + """
xfb_load fb_clk vddl 0 clock_pins pins=1
cw_clk_p clk_p 0 50f
cw_clk_n clk_n 0 50f
xp_load clk_p vddl 0 clock_pins pins=4
xn_load clk_n vddl 0 clock_pins pins=4
.options klu
"""


def main():
    bench = Bench.from_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, vctrl, kvco, coarse = oscillator(bench, vdd)
    for b in range(8):
        bench.figure(f"f_band{b}_mhz", coarse[b, 0.85] / 1e6)
    bench.figure("band", band)
    bench.figure("vctrl_preset_v", vctrl)
    bench.figure("kvco_mhz_per_v", kvco / 1e6)

    icp_up, icp_dn = pump_current(bench, vdd, vctrl)
    bench.figure("icp_up_ua", icp_up * 1e6)
    bench.figure("icp_dn_ua", icp_dn * 1e6)
    rc = filter_values(bench, vctrl)
    for key, scale, unit in (("r1", 1e-3, "kohm"), ("c1", 1e12, "pf"), ("c2", 1e12, "pf"), ("r3", 1e-3, "kohm"), ("c3", 1e12, "pf")):
        bench.figure(f"{key}_{unit}", rc[key] * scale)

    dcc_delay, dcc_state = corrector(bench, vdd)
    bench.figure("dcc_delay_ns", dcc_delay * 1e9)
    bench.figure("vtrim_v", dcc_state["vtrim"])
    preset = " ".join(f"v(xpll.xdcc.{name})={value:.5f}" for name, value in dcc_state.items())
    controls = control_inputs(vdd, band=band, ratio=RATIO, release=RELEASE)

    # first feedback edge with the reference held low
    first = LOOP_DECK.format(delay="1", controls=controls, loads=LOADS + REF_LOADS, vctrl=vctrl, dcc_state=preset)
    bench.run("start", first, ["tran 20p 30n 0 20p", "wrdata start.txt v(xpll.fb_p) v(clk_p)"])
    table = measure.read_table(bench.path("start.txt"))
    fb_rises = measure.crossings(table["time"], table["v(xpll.fb_p)"], vdd / 2, "rise")
    clk_rises = measure.crossings(table["time"], table["v(clk_p)"], vdd / 2, "rise")
    fb_rises = fb_rises[fb_rises > RELEASE]
    if len(fb_rises) == 0:
        raise SimulationError("the divider gave no fb_p edge after release")
    t_fb = fb_rises[0]
    early = clk_rises[(clk_rises > RING_START) & (clk_rises < t_fb)]
    if len(early) < 3:
        raise SimulationError("too few oscillator edges before the first feedback edge")
    f_start = (len(early) - 1) / (early[-1] - early[0])

    # reference edge placed so that fb_p lags ref_p by the initial error
    delay = t_fb - INITIAL_ERROR - dcc_delay
    stop = delay + RUN_TIME
    deck = LOOP_DECK.format(delay=f"{delay:.6e}", controls=controls, loads=LOADS + REF_LOADS, vctrl=vctrl, dcc_state=preset)
    cpu = bench.run(
        "loop", deck,
        [f"tran 20p {stop:.6e} 0 20p", "wrdata loop.txt v(xpll.ref_p) v(xpll.ref_n) v(xpll.fb_p) v(xpll.fb_n) v(clk_p) v(xpll.vctrl) v(xpll.cp) i(vdd)"],
        timed=True,
    )
    bench.figure("loop_cpu_s", cpu)

    table = measure.read_table(bench.path("loop.txt"))
    t = table["time"]
    level = vdd / 2
    edges = {name: measure.crossings(t, table[f"v({name})"], level, "rise")
             for name in ("xpll.ref_p", "xpll.ref_n", "xpll.fb_p", "xpll.fb_n", "clk_p")}
    t_a, error_a = measure.phase_error(edges["xpll.ref_p"], edges["xpll.fb_p"])
    t_b, error_b = measure.phase_error(edges["xpll.ref_n"], edges["xpll.fb_n"])
    bench.figure("initial_error_ns", error_a[0] * 1e9)

    t_end = t[-1]
    start = t_end - LOCK_SPAN
    locked = min(
        measure.lock_status(edges["xpll.ref_p"], edges["xpll.fb_p"], edges["clk_p"], RATIO, start, LOCK_TOLERANCE),
        measure.lock_status(edges["xpll.ref_n"], edges["xpll.fb_n"], edges["clk_p"], RATIO, start, LOCK_TOLERANCE),
    )
    bench.figure("locked", locked)
    tail = t_a >= start
    bench.figure("phase_offset_a_ps", float(np.mean(error_a[tail])) * 1e12)
    bench.figure("phase_offset_b_ps", float(np.mean(error_b[t_b >= start])) * 1e12)
    try:
        settle = measure.settling_time(t_a, error_a, LOCK_TOLERANCE)
        bench.figure("settle_us", (settle - t_a[0]) * 1e6)
    except measure.MeasureError as problem:
        print(f"note: settling time not measured: {problem}")

    # supply power in lock, corrector and output buffer included
    power = measure.average_power(t, -table["i(vdd)"], vdd, start, t_end)
    bench.figure("power_mw", power * 1e3)

    # control-line ripple in lock
    for name, frequency in (("ripple_62m5_mv", F_REF), ("ripple_125m_mv", 2 * F_REF)):
        bench.figure(name, measure.tone_amplitude(t, table["v(xpll.vctrl)"], frequency, start, t_end) * 1e3)

    # behavioural loop from the same state, driven by the recorded reference edges
    spacing = measure.edge_spacing(edges["xpll.ref_p"][:10], edges["xpll.ref_n"])
    origin = t_fb - 2e-9
    loop = Loop(
        ratio=RATIO, f_ref=F_REF, icp_up=icp_up, icp_dn=icp_dn, kvco=kvco, f_start=f_start, v_start=vctrl,
        ref_duty=float(np.mean(spacing)), **rc,
    )
    reference = {"a": edges["xpll.ref_p"] - origin, "b": edges["xpll.ref_n"] - origin}
    history, _ = simulate(loop, edges["xpll.ref_p"][0] - origin, f_start * 2e-9, COMPARE_SPAN + 20e-9, reference)
    model_t, model_error = history["a"]
    bandwidth, margin, _ = bandwidth_and_margin(loop)
    bench.figure("model_bw_mhz", bandwidth / 1e6)
    bench.figure("model_pm_deg", margin)
    compare = t_a - t_a[0] <= COMPARE_SPAN
    count = int(np.count_nonzero(compare))
    if len(model_error) < count:
        raise SimulationError("the behavioural loop gave fewer comparisons than the transistor run")
    difference = np.abs(error_a[compare] - model_error[:count])
    bench.figure("model_err_pct", float(np.max(difference) / abs(error_a[0]) * 100))
    np.savetxt(bench.path("compare.txt"), np.column_stack([t_a[compare], error_a[compare], model_error[:count]]),
               header="time error_transistor error_model")
    bench.figure("cpu_s", bench.cpu)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError, measure.MeasureError, KeyError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
