#!/usr/bin/env python3
import math
import os
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

import block_runs
import calibration
import detector_pair
import measure
import oscillator
import osc_decks
import osc_schedule
import transfer
from detector_pair import F_REF, F_TARGET, PERIOD, RATIO
from spice import Bench, SimulationError, parallel

DUTIES = (0.49, 0.51)

# the bias gets the sequencer's 64-cycle wait with settle high, as in the osc bench
BIAS_CYCLES = 64
DRIFT_CYCLES = 8

# ring steps on the osc bench's segments. The run goes on past the last window, because a rise
# that starts just inside it must still reach full swing to count as an edge.
RING_STEP = 20e-12
RING_OVERRUN = 2e-9

# two lags either side of each duty's expected lock
PHASE_SPAN = 30e-12
EXTRAPOLATION = 1.0


class SpurError(ValueError):
    pass


# arithmetic

def ripple_current(dq, period=PERIOD):
    """Amplitude at 1/period of a train of +dq at rising and -dq at falling reference edges."""
    if not math.isfinite(dq) or not math.isfinite(period) or period <= 0:
        raise SpurError(f"charge {dq} or period {period} is not usable")
    return 4 * abs(dq) / period


def transimpedance(frequency, values):
    """Magnitude of the filter's pump current to vctrl transfer at frequency, in ohm."""
    missing = [key for key in transfer.FILTER_KEYS if key not in values]
    if missing:
        raise SpurError(f"filter values lack {', '.join(missing)}")
    for key in transfer.FILTER_KEYS:
        if not math.isfinite(values[key]) or values[key] <= 0:
            raise SpurError(f"filter value {key} = {values[key]} is not positive")
    return float(abs(transfer.filter_impedance(frequency, *(values[key] for key in transfer.FILTER_KEYS))))


def spur_dbc(kvco, ripple, f_ref=F_REF):
    """Sideband of a narrow FM by a ripple of amplitude ripple (V) on a gain of kvco (Hz/V), in dBc."""
    deviation = abs(kvco) * abs(ripple)
    if not math.isfinite(deviation) or deviation <= 0:
        raise SpurError(f"frequency deviation {deviation} Hz is not positive")
    return 20 * math.log10(deviation / (2 * f_ref))


def lock_phase(phases, totals, extrapolation=EXTRAPOLATION):
    """Phase at which the total charge, straight between two phases, is zero."""
    (p1, p2), (q1, q2) = phases, totals
    for value in (p1, p2, q1, q2):
        if not math.isfinite(value):
            raise SpurError("a phase or charge is not finite")
    if p1 == p2 or q1 == q2:
        raise SpurError("the two phases give no charge slope")
    if (q2 - q1) / (p2 - p1) <= 0:
        raise SpurError("the total charge does not rise with the feedback lag")
    phase = p1 - q1 * (p2 - p1) / (q2 - q1)
    low, high = min(p1, p2), max(p1, p2)
    margin = extrapolation * (high - low)
    if not low - margin <= phase <= high + margin:
        raise SpurError(f"zero charge at {phase * 1e12:.1f} ps, too far outside {low * 1e12:.1f} to {high * 1e12:.1f} ps")
    return phase


def at_phase(phases, values, phase):
    (p1, p2), (v1, v2) = phases, values
    return v1 + (v2 - v1) * (phase - p1) / (p2 - p1)


def alternating_charge(phases, charge_a, charge_b):
    """Lock phase and (Q_A - Q_B)/2 there, from each cell's net charge at two phases."""
    totals = [a + b for a, b in zip(charge_a, charge_b)]
    phase = lock_phase(phases, totals)
    return phase, 0.5 * (at_phase(phases, charge_a, phase) - at_phase(phases, charge_b, phase))


def worst(cases):
    """The case with the highest spur, of (label, dBc) pairs."""
    if not cases:
        raise SpurError("no spur case")
    for label, value in cases:
        if not math.isfinite(value):
            raise SpurError(f"spur of {label} is not finite")
    return max(cases, key=lambda case: case[1])


def lock_quadratic(vctrl, frequency, target):
    """Control voltage and slope where a quadratic through three band points reaches target."""
    v = np.asarray(vctrl, dtype=float)
    f = np.asarray(frequency, dtype=float)
    if v.shape != (3,) or f.shape != (3,) or not np.all(np.isfinite(v)) or not np.all(np.isfinite(f)):
        raise SpurError("three finite band points are needed")
    if np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
        raise SpurError("the band frequency does not rise with vctrl")
    if not f[0] <= target <= f[-1]:
        raise SpurError(f"{target / 1e6:.1f} MHz lies outside {f[0] / 1e6:.1f} to {f[-1] / 1e6:.1f} MHz")
    q, k, c = np.polyfit(v - v[1], f, 2)
    low, high = v[0] - v[1], v[-1] - v[1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if np.polyval([q, k, c], middle) < target:
            low = middle
        else:
            high = middle
    x = 0.5 * (low + high)
    slope = k + 2 * q * x
    if slope <= 0:
        raise SpurError("the band has no positive gain at its lock point")
    return float(v[1] + x), float(slope)


def calibrated_code(f_high, f_low, target):
    """The pump code of bazlo_gain_code; of the codes that the window's phase allows, the larger current."""
    picked = calibration.codes(f_high, f_low, RATIO, F_REF, target)
    return max(picked), picked


# decks

def bias_deck():
    return "\n".join([
        "vdd vdd 0 {vdd}", "venable enable 0 {vdd}", "vsettle settle 0 {vdd}",
        f"vref_clk ref_clk 0 pulse(0 {{vdd}} 1n 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})",
        detector_pair.bias_line("ref_clk", 7).replace(" ioff ", " ioff_bias ", 1), osc_decks.IOFF_PROBE, osc_decks.bias_terminations([]),
    ])


def settle_bias(bench):
    stop = BIAS_CYCLES * PERIOD
    commands = [f"tran 0.5n {stop:.4e} 0 0.5n"]
    for k in range(DRIFT_CYCLES):
        start = (BIAS_CYCLES - DRIFT_CYCLES + k) * PERIOD
        commands += [f"meas tran ioff_{k} avg i(vioff) from={start:.4e} to={start + PERIOD:.4e}",
                     f'echo "ioff_cycle_{k} = $&ioff_{k}"']
    for node in ("vmid", "vup", "vdown", "vlo", "vhi"):
        commands += [f"meas tran {node}_end find v({node}) at={stop - PERIOD:.4e}", f'echo "{node}_v = $&{node}_end"']
    figures = bench.run("bias", bias_deck(), commands)
    ioff = [figures[f"ioff_cycle_{k}"] for k in range(DRIFT_CYCLES)]
    drift = oscillator.settling_drift(ioff)
    if abs(drift) > osc_decks.DRIFT_LIMIT:
        raise SimulationError(f"the offset current still moves by {drift * 100:.3g} % at the end of the bias run")
    levels = {node: figures[f"{node}_v"] for node in ("vmid", "vup", "vdown", "vlo", "vhi")}
    if not levels["vlo"] < levels["vdown"] < levels["vmid"] < levels["vup"] < levels["vhi"]:
        raise SimulationError(f"the ladder levels are out of order: {levels}")
    return ioff[-1], levels


def ring_deck(ioff, steps):
    return "\n".join([
        "vdd vdd 0 {vdd}", "venable enable 0 {vdd}", f"iioff 0 ioff dc {ioff:.6e}",
        "xv2i vctrl ioff enable vp vn vdd 0 v2i", "xring vp vn enable b0 b1 b2 o1 o2 o3 vdd 0 ring",
        # the divider's clock input on o1 and the output buffer's input stages on o2
        "xload_div load_div o1 vdd 0 divider_inv_min",
        "xload_x0 load_x0 o2 vdd 0 out_buffer_inv_input", "xload_x1 load_x1 load_x0 vdd 0 out_buffer_inv_x2",
        "cw_load_x0 load_x0 0 0.5f", "cw_load_x1 load_x1 0 1.5f",
        osc_schedule.sources(steps), ".ic v(o1)=0", ".save v(o1)", ".options klu",
    ])


def ring_stop(count):
    # rounded as the deck prints it, so that a run that reaches it passes
    return float(f"{osc_schedule.window(count - 1)[1] + RING_OVERRUN:.6e}")


def step_frequencies(t, v, count, vdd):
    """Ring frequency in the window of each of count steps, from a run that must reach ring_stop(count)."""
    measure.reached_stop(t, ring_stop(count))
    rises = oscillator.full_swing_rises(t, v, vdd)
    return [oscillator.window_frequency(rises, *osc_schedule.window(k)) for k in range(count)]


def ring_frequencies(bench, name, ioff, steps, vdd):
    """Ring frequency at each (band, label, vctrl) step, on the osc bench's segments."""
    stop = ring_stop(len(steps))
    step = f"{RING_STEP * 1e12:g}p"
    bench.run(name, ring_deck(ioff, steps), [f"tran {step} {stop:.6e} 0 {step}", f"wrdata {name}.txt v(o1)"])
    table = measure.read_table(bench.path(f"{name}.txt"), ["time", "v(o1)"])
    return step_frequencies(table["time"], table["v(o1)"], len(steps), vdd)


def expected_lags(skew):
    """Feedback lag of ref_p at which each duty's total charge should be zero."""
    # cell B sees the lag plus the divider's skew less the duty's shift of ref_n, so the
    # total charge is near zero where the two lags are equal and opposite
    return {duty: 0.5 * ((duty - 0.5) * PERIOD - skew) for duty in DUTIES}


def cycle_plan(centres):
    """(duty, feedback lag of ref_p) of each detector cycle, two lags PHASE_SPAN either side of each duty's centre."""
    return [(duty, centres[duty] + side * PHASE_SPAN) for duty in DUTIES if duty in centres for side in (-1, 1)]


def detector_cycles(bench, name, plan, offsets, rise, vctrl, code, vdd):
    cycles = [detector_pair.Cycle(lag, duty) for duty, lag in plan]
    return detector_pair.pair_run(bench, name, cycles, offsets, rise, vctrl, code, vdd)[1]


def duty_cycles(cycles, duty):
    """Lags and each cell's charge of the two cycles of one duty."""
    mine = [cycle for cycle in cycles if cycle["duty"] == duty]
    if len(mine) != 2:
        raise SpurError(f"{len(mine)} detector cycles of duty {duty}, two needed")
    return [cycle["lag"] for cycle in mine], [cycle["a"] for cycle in mine], [cycle["b"] for cycle in mine]


def measured_centres(cycles):
    """Lag of each duty's zero total charge, as measured and as a planned lag for another run."""
    centres, found = {}, {}
    for duty in DUTIES:
        phases, charge_a, charge_b = duty_cycles(cycles, duty)
        found[duty] = lock_phase(phases, [a + b for a, b in zip(charge_a, charge_b)])
        # the edges land a few ps off their plan, so the next plan is corrected by that amount
        slip = np.mean([cycle["planned"] - cycle["lag"] for cycle in cycles if cycle["duty"] == duty])
        centres[duty] = found[duty] + float(slip)
    return centres, found


def second_plan(cycles):
    """Plan of a second detector run around the zero of each duty whose two lags do not straddle it, and every zero."""
    centres, found = measured_centres(cycles)
    outside = {}
    for duty in DUTIES:
        phases = duty_cycles(cycles, duty)[0]
        if not min(phases) < found[duty] < max(phases):
            outside[duty] = centres[duty]
    return cycle_plan(outside), found


def judged_cycles(first, second):
    """Cycles of the first run, with those of each duty that the second run repeated taken from it."""
    repeated = {cycle["duty"] for cycle in second}
    return [cycle for cycle in first if cycle["duty"] not in repeated] + list(second)


def detector_run(bench, offsets, rise, vctrl, code, vdd):
    """Detector cycles whose two lags of each duty straddle its lock, and the zero that the first run found."""
    skew = offsets["n_rise"] - PERIOD / 2
    first = detector_cycles(bench, "detector", cycle_plan(expected_lags(skew)), offsets, rise, vctrl, code, vdd)
    plan, found = second_plan(first)
    second = detector_cycles(bench, "recentred", plan, offsets, rise, vctrl, code, vdd) if plan else []
    return judged_cycles(first, second), found, len(plan) // 2


def main():
    bench = Bench.from_environment()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_VDD is not set to a number; run this bench through signoff") from None

    try:
        # offset current and ladder, and the divider's edges
        (ioff, levels), (offsets, rise) = parallel(partial(settle_bias, bench), partial(detector_pair.divider_run, bench, vdd))
        bench.figure("ioff_ua", ioff * 1e6)
        bench.figure("fb_skew_ps", (offsets["n_rise"] - PERIOD / 2) * 1e12)
        bench.figure("ref_driver_ps", offsets["driver"] * 1e12)

        # band the search keeps, then the calibration's hold levels
        middle = [(band, "vmid", levels["vmid"]) for band in range(osc_schedule.BANDS)]
        at_vmid = ring_frequencies(bench, "bands", ioff, middle, vdd)
        band = measure.pick_band(dict(enumerate(at_vmid)), F_TARGET)
        held = [(band, "vdown", levels["vdown"]), (band, "vup", levels["vup"])]
        f_low, f_high = ring_frequencies(bench, "hold", ioff, held, vdd)
        vctrl, kvco = lock_quadratic([levels["vdown"], levels["vmid"], levels["vup"]],
                                     [f_low, at_vmid[band], f_high], F_TARGET)
        if not levels["vlo"] < vctrl < levels["vhi"]:
            raise SpurError(f"band {band} locks at {vctrl:.3f} V, outside {levels['vlo']:.3f} to {levels['vhi']:.3f} V")
        code, picked = calibrated_code(f_high, f_low, calibration.gain_target())
        for number, frequency in enumerate(at_vmid):
            bench.figure(f"f_band{number}_mhz", frequency / 1e6)
        bench.figure("band", band)
        bench.figure("vctrl_lock_v", vctrl)
        bench.figure("kvco_mhz_per_v", kvco / 1e6)
        bench.figure("kvco_chord_mhz_per_v", (f_high - f_low) / (levels["vup"] - levels["vdown"]) / 1e6)
        bench.figure("code", code)
        bench.figure("codes_allowed", len(picked))

        # filter at the lock point, and the charge of each cell
        values, (cycles, found, repeated) = parallel(partial(block_runs.filter_values, bench, vctrl),
                                                     partial(detector_run, bench, offsets, rise, vctrl, code, vdd))
        impedance = transimpedance(F_REF, values)
        bench.figure("z_62m5_kohm", impedance / 1e3)
        bench.figure("duties_recentred", repeated)

        cases = []
        for duty in DUTIES:
            phase, dq = alternating_charge(*duty_cycles(cycles, duty))
            ripple = ripple_current(dq) * impedance
            value = spur_dbc(kvco, ripple)
            label = f"duty{round(duty * 100)}"
            bench.figure(f"lock_estimate_{label}_ps", found[duty] * 1e12)
            bench.figure(f"lock_phase_{label}_ps", phase * 1e12)
            bench.figure(f"dq_{label}_fc", dq * 1e15)
            bench.figure(f"vm_{label}_uv", ripple * 1e6)
            bench.figure(f"spur_{label}_dbc", value)
            cases.append((label, value))
        label, value = worst(cases)
        bench.figure("spur_dbc", value)
    finally:
        bench.figure("cpu_s", bench.cpu)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, SpurError, measure.MeasureError, calibration.CalibrationError, KeyError, OSError,
            ValueError) as problem:
        print(f"spur bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
