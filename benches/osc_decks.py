import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import osc_figures
import osc_schedule
from spice import SimulationError

PINS = ROOT / "benches" / "clock_pin.spice"
F_REF = 62.5e6
STEP = 20e-12
# the fine code is held at its top, as the pump current is printed at the top code
BIAS_NETS = {"enable": "bias_enable", "ioff": "ioff_bias", "vss": "0", "g0": "vdd", "g1": "vdd", "g2": "vdd"}
BIAS_PORTS = {"enable", "settle", "ref_clk", "ioff", "ip_a", "in_a", "ip_b", "in_b", "in_buf", "in_mon", "vmid", "vlo",
              "vhi", "vup", "vdown", "g0", "g1", "g2", "vdd", "vss"}

# the bias gets the 64 reference cycles that the sequencer waits, with settle high throughout as the
# logic holds it, so the state carried into later runs has its gate filter at its final level
SETTLE_CYCLES = 64
SETTLE_HIGH_CYCLES = 64
DRIFT_CYCLES = 8
DRIFT_LIMIT = 0.005
INPUT_TOLERANCE = 2e-3

# nodes whose settled state carries over into the stepped run
CARRIED = re.compile(r"^\.ic v\((xbias\.|xdcc\.|ref_in|ref_clk|ref_p|ref_n|vmid|vlo|vhi|ip_a|in_a|ip_b|in_b|in_buf)"
                     r"[^)]*\) = \S+$")

SUPPLIES = """
vdd vdd 0 {vdd}
vosc vdd vdd_osc 0
vload vddl 0 {vdd}
vbias_enable bias_enable 0 {vdd}
"""

# each unused bias output ends in the input device of its own consumer
BIAS_TERMINATIONS = {
    "ioff": "xterm_ioff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58",
    "ip_a": "xterm_ip_a ip_a ip_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74",
    "in_a": "xterm_in_a in_a in_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74",
    "ip_b": "xterm_ip_b ip_b ip_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74",
    "in_b": "xterm_in_b in_b in_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74",
    "in_buf": "xterm_in_buf in_buf in_buf 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74",
    "in_mon": "xterm_in_mon in_mon in_mon 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
}


def bias_terminations(consumers):
    unknown = set(consumers) - set(BIAS_TERMINATIONS)
    if unknown:
        raise SimulationError(f"the bias cell has no output {', '.join(sorted(unknown))}")
    return "\n".join(line for name, line in BIAS_TERMINATIONS.items() if name not in consumers)


IOFF_PROBE = "vioff ioff_bias ioff 0"
BIAS_LOADS = "\n".join([IOFF_PROBE, bias_terminations(["ioff", "in_mon"])])

# window monitor fed by the bias cell, flags into logic inputs; the stepped run leaves it out
# and terminates its reference, which saves a tenth of its time
MONITOR = """
xmonitor vctrl vlo vhi in_mon enable low high vdd 0 window_monitor
xlow_load low vddl 0 clock_pins
xhigh_load high vddl 0 clock_pins
"""



# reference pad and receiver, as in the loop
RECEIVER = """
vref ref_source 0 pulse(0 {vdd} 1n 300p 300p 7.7n 16n)
rsource ref_source ref_in 50
cpad ref_in 0 2p
xdcc ref_in ref_clk ref_p ref_n vdd 0 dcc
xref_load ref_clk vddl 0 clock_pins pins=2
"""

OSCILLATOR = """
xv2i vctrl ioff enable vp vn vdd_osc 0 v2i
xring vp vn enable b0 b1 b2 o1 o2 o3 vdd_osc 0 ring

* divider with the logic's fb_clk pin
xdivider o1 ratio0 ratio1 rst enable fb_p fb_n fb_clk fb_fast vdd 0 divider
xfb_load fb_clk vddl 0 clock_pins
xfast_load fb_fast vddl 0 clock_pins

* output buffer into the serializer clock pins and their wire
xout o2 enable clk_p clk_n vdd 0 out_buffer
xp_load clk_p vddl 0 clock_pins pins=4
xn_load clk_n vddl 0 clock_pins pins=4
cw_clk_p clk_p 0 50f
cw_clk_n clk_n 0 50f
"""


def joined_lines(text):
    """Netlist lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(netlist, name):
    for line in joined_lines(Path(netlist).read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word for word in words[2:] if "=" not in word]
    raise SimulationError(f"{netlist} holds no subcircuit {name}")


def bias_line(ports):
    unknown = set(ports) - BIAS_PORTS
    if unknown:
        raise SimulationError(f"the bias cell has ports this bench does not know: {', '.join(sorted(unknown))}")
    return "xbias " + " ".join(BIAS_NETS.get(port, port) for port in ports) + " bias"


def ratio_sources(ratio):
    code = {12: 0, 14: 1, 16: 2}[ratio]
    level = {True: "{vdd}", False: "0"}
    return f"vratio0 ratio0 0 {level[bool(code & 1)]}\nvratio1 ratio1 0 {level[bool(code & 2)]}"


def carried_state(path):
    """The .ic lines of the settled bias and receiver, and their values by node."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    kept = [line for line in lines if CARRIED.match(line)]
    values = {line[len(".ic v("):line.index(")")]: float(line.split("=")[1])
              for line in lines if line.startswith(".ic v(") and "=" in line}
    if not all(name in values for name in osc_figures.MONITOR_INPUTS):
        raise SimulationError(f"{path} holds no settled bias state")
    return "\n".join(kept), values


def check_inputs(held, running):
    """The monitor's inputs with ref_clk held low must match those with the reference running."""
    for name in osc_figures.MONITOR_INPUTS:
        if abs(held[name] - running[name]) > INPUT_TOLERANCE:
            raise SimulationError(f"{name} is {held[name]:.4f} V with ref_clk held low but {running[name]:.4f} V "
                                  f"with the reference running")


def trip_deck(bias, clocked):
    # the monitor's inputs do not depend on ref_clk, which is held low here because a
    # running reference over the slow ramps would cost far more than the rest of the bench.
    return "\n".join([SUPPLIES, bias, BIAS_LOADS, "vref_clk ref_clk 0 0" if clocked else "",
                      "vsettle settle 0 0", osc_schedule.trip_source(), "venable enable 0 {vdd}",
                      "xv2i vctrl ioff enable vp vn vdd_osc 0 v2i", MONITOR, f".include {PINS}"])


def settle_deck(bias, clocked, vctrl):
    high = SETTLE_HIGH_CYCLES / F_REF
    return "\n".join([SUPPLIES, bias, BIAS_LOADS, RECEIVER if clocked else "",
                      f"vsettle settle 0 pwl(0 {{vdd}} {high * 1e9:.3f}n {{vdd}} {high * 1e9 + 0.2:.3f}n 0)",
                      f"vctrl vctrl 0 {vctrl:.5f}", "venable enable 0 {vdd}",
                      "xv2i vctrl ioff enable vp vn vdd_osc 0 v2i", MONITOR, f".include {PINS}", ".options klu"])


def settle_commands():
    stop = SETTLE_CYCLES / F_REF
    commands = [f"tran 0.5n {stop * 1e9:.3f}n 0 0.5n"]
    for k in range(DRIFT_CYCLES):
        start = (SETTLE_CYCLES - DRIFT_CYCLES + k) / F_REF
        commands += [f"meas tran ioff_{k} avg i(vioff) from={start * 1e9:.3f}n to={(start + 1 / F_REF) * 1e9:.3f}n",
                     f'echo "ioff_cycle_{k} = $&ioff_{k}"']
    return commands + ["wrnodev settled.ic"]


def osc_deck(bias, clocked, cases, state):
    columns = [name for name in osc_figures.OSC_COLUMNS if name != "time"]
    # enable stays high, as in the settle run: an enable edge here would swing the offset mirror's
    # drain and kick its filtered gate about 10 mV through Cgd, 7 % more current than the settled
    # state. The ring is started by o1 held low at the operating point instead.
    return "\n".join([SUPPLIES, bias, IOFF_PROBE, bias_terminations(["ioff"]), RECEIVER if clocked else "",
                      "vsettle settle 0 0", "venable enable 0 {vdd}", "vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)",
                      ratio_sources(osc_figures.RATIO), osc_schedule.sources(cases), OSCILLATOR, f".include {PINS}", state,
                      ".ic v(o1)=0", ".save " + " ".join(columns), ".options klu"])
