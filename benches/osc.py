#!/usr/bin/env python3
import os
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import block_runs
import measure
import osc_decks
import osc_figures
import osc_schedule
import oscillator
from spice import Bench, SimulationError, parallel


def pump_and_filter(bench, vdd, vctrl):
    """Pump current and loop filter at this temperature, for the drift of the calibrated gain."""
    (icp_up, icp_dn), values = parallel(partial(block_runs.pump_current, bench, vdd, vctrl),
                                        partial(block_runs.filter_values, bench, vctrl))
    bench.figure("icp_up_ua", icp_up * 1e6)
    bench.figure("icp_dn_ua", icp_dn * 1e6)
    for key, scale, unit in (("r1", 1e-3, "kohm"), ("c1", 1e12, "pf"), ("c2", 1e12, "pf"), ("r3", 1e-3, "kohm"),
                             ("c3", 1e12, "pf")):
        bench.figure(f"{key}_{unit}", values[key] * scale)


def main():
    bench = Bench.from_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    ports = osc_decks.subckt_ports(bench.netlist, "bias")
    clocked = "ref_clk" in ports
    bias = osc_decks.bias_line(ports)

    # window monitor trip points
    trip_stop = osc_schedule.trip_ramps()[1][1]
    bench.run("trip", osc_decks.trip_deck(bias, clocked),
              [f"tran 20n {trip_stop * 1e9:.3f}n 0 20n", "wrdata trip.txt " + " ".join(osc_figures.TRIP_COLUMNS[1:])])
    window = osc_figures.read_window(bench.folder)
    cases = osc_figures.schedule(window)

    # bias settled with the reference running, at the first step's vctrl
    figures = bench.run("settle", osc_decks.settle_deck(bias, clocked, cases[0][2]), osc_decks.settle_commands())
    averages = [figures[f"ioff_cycle_{k}"] for k in range(osc_decks.DRIFT_CYCLES)]
    drift = oscillator.settling_drift(averages)
    bench.figure("ioff_ua", averages[-1] * 1e6)
    bench.figure("ioff_drift_pct", drift * 100)
    if abs(drift) > osc_decks.DRIFT_LIMIT:
        raise SimulationError(f"the offset current still moves by {drift * 100:.3g} % over {osc_decks.DRIFT_CYCLES} reference "
                              f"cycles after {osc_decks.SETTLE_CYCLES}")
    state, settled = osc_decks.carried_state(bench.path("settled.ic"))
    osc_decks.check_inputs(window["inputs"], settled)

    # stepped bands and vctrl
    stop = osc_schedule.stop(len(cases))
    columns = [name for name in osc_figures.OSC_COLUMNS if name != "time"]
    bench.run("osc", osc_decks.osc_deck(bias, clocked, cases, state),
              [f"tran {osc_decks.STEP * 1e12:g}p {stop * 1e9:.3f}n 0 {osc_decks.STEP * 1e12:g}p", "wrdata osc.txt " + " ".join(columns)])

    osc_figures.report(bench.folder, vdd)
    pump_and_filter(bench, vdd, window["vmid"])
    bench.figure("cpu_s", bench.cpu)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError, KeyError, OSError, ValueError) as problem:
        print(f"osc bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
