#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import measure
import oscillator
import osc_decks
import osc_figures
import osc_schedule
from spice import Bench, SimulationError

BAND = 7
STEP = 20e-12
# the ring starts from o1 held low at the settled operating point, and its first edges are left out
START = 8e-9
CYCLES = 20
# the read window holds CYCLES periods down to this frequency
SLOWEST = 0.8e9
COLUMNS = ["time", "v(clk_p)", "v(o1)", "v(vctrl)", "v(b0)", "v(b1)", "v(b2)"]

# the blocks around the ring are the bench's fixture, taken as schematics like the clock pin load, so that
# the row judges the drawn ring alone
FIXTURE = ["v2i", "bias", "window_monitor", "dcc", "divider", "out_buffer"]


def fixture():
    paths = [ROOT / "cells" / f"{name}.spice" for name in FIXTURE]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError(f"missing fixture {', '.join(missing)}")
    return "\n".join(f".include {path}" for path in paths)


def top_deck(bias, clocked, vctrl, state):
    """The V-to-I and ring at one vctrl and the fastest band, with the divider on o1 and the buffer on o2."""
    bands = "\n".join(f"vb{bit} b{bit} 0 {{vdd}}" if BAND >> bit & 1 else f"vb{bit} b{bit} 0 0" for bit in range(3))
    return "\n".join([osc_decks.SUPPLIES, bias, osc_decks.IOFF_PROBE, osc_decks.bias_terminations(["ioff"]),
                      osc_decks.RECEIVER if clocked else "", "vsettle settle 0 0", "venable enable 0 {vdd}",
                      "vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)", osc_decks.ratio_sources(osc_figures.RATIO), bands,
                      f"vctrl vctrl 0 {vctrl:.5f}", osc_decks.OSCILLATOR, f".include {osc_decks.PINS}", state, ".ic v(o1)=0",
                      ".save " + " ".join(COLUMNS[1:]), ".options klu"])


def stop_time():
    return START + CYCLES / SLOWEST


def read_frequency(folder, vdd, vctrl):
    """Frequency of clk_p over the read window, after checking that the run held the band and vctrl asked for."""
    table = measure.read_table(Path(folder) / "ring.txt", COLUMNS)
    t = table["time"]
    end = stop_time()
    if t[-1] < end * (1 - 1e-6):
        raise measure.MeasureError(f"the run ends at {t[-1] * 1e9:.4g} ns, before {end * 1e9:.4g} ns")
    keep = t >= START
    seen_band = sum(int(table[f"v(b{bit})"][keep].min() > vdd / 2) << bit for bit in range(3))
    if seen_band != BAND or any(table[f"v(b{bit})"][keep].min() < vdd / 2 < table[f"v(b{bit})"][keep].max()
                                for bit in range(3)):
        raise measure.MeasureError(f"the run held band {seen_band}, not band {BAND}")
    if abs(float(table["v(vctrl)"][keep].mean()) - vctrl) > 1e-3:
        raise measure.MeasureError(f"vctrl reads {float(table['v(vctrl)'][keep].mean()):.4f} V, not {vctrl:.4f} V")
    rises = oscillator.full_swing_rises(t, table["v(clk_p)"], vdd)
    return oscillator.window_frequency(rises, START, end)


def main():
    bench = Bench.from_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    ports = osc_decks.subckt_ports(ROOT / "cells" / "bias.spice", "bias")
    blocks = fixture()
    clocked = "ref_clk" in ports
    bias = osc_decks.bias_line(ports)

    # window monitor trip points, as the osc bench finds them
    trip_stop = osc_schedule.trip_ramps()[1][1]
    bench.run("trip", blocks + "\n" + osc_decks.trip_deck(bias, clocked),
              [f"tran 20n {trip_stop * 1e9:.3f}n 0 20n", "wrdata trip.txt " + " ".join(osc_figures.TRIP_COLUMNS[1:])])
    window = osc_figures.read_window(bench.folder)
    if abs(window["vdd"] - vdd) > osc_figures.SUPPLY_TOLERANCE:
        raise SimulationError(f"the trip run's supply {window['vdd']:.4g} V is not the corner's {vdd:.4g} V")
    vctrl = window["v_high"]
    bench.figure("trip_high_v", window["trip_high"])
    bench.figure("window_high_v", vctrl)

    # offset current settled with the reference running, at that vctrl
    figures = bench.run("settle", blocks + "\n" + osc_decks.settle_deck(bias, clocked, vctrl), osc_decks.settle_commands())
    averages = [figures[f"ioff_cycle_{k}"] for k in range(osc_decks.DRIFT_CYCLES)]
    drift = oscillator.settling_drift(averages)
    bench.figure("ioff_ua", averages[-1] * 1e6)
    if abs(drift) > osc_decks.DRIFT_LIMIT:
        raise SimulationError(f"the offset current still moves by {drift * 100:.3g} % at the end of its settling run")
    state, _ = osc_decks.carried_state(bench.path("settled.ic"))

    # fastest band at the top of the window
    stop = stop_time()
    bench.run("ring", blocks + "\n" + top_deck(bias, clocked, vctrl, state),
              [f"tran {STEP * 1e12:g}p {stop * 1e9:.3f}n 0 {STEP * 1e12:g}p", "wrdata ring.txt " + " ".join(COLUMNS[1:])])
    frequency = read_frequency(bench.folder, vdd, vctrl)
    bench.figure("f_high_mhz", frequency / 1e6)
    bench.figure("cpu_s", bench.cpu)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, KeyError, OSError, ValueError) as problem:
        print(f"ring bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
