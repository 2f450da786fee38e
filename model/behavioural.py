import math
import subprocess
from functools import partial
from pathlib import Path

import numpy as np

import calibration
import measure
import spice
import transfer
from transfer import ModelError

ROOT = Path(__file__).resolve().parent.parent
OSCILLATOR_SOURCE = ROOT / "model" / "oscillator.va"
COSIM_SOURCES = [ROOT / "model" / "ctrl_cosim.sv", ROOT / "rtl" / "bazlo_ctrl.sv"]

F_REF = 62.5e6
RATIOS = (12, 14, 16)
BANDS = 8
CELLS = 2

# measured blocks at the corner, all in SI units
REQUIRED = (
    "band_vctrl", "band_freq", "icp_up", "icp_dn", "reset_delay", "divider_delay", "corrector_delay",
    "r1", "c1", "c2", "r3", "c3", "tau_bias", "tau_settle", "vmid", "vctrl_low", "vctrl_high", "charge_gain",
    "tau_tuning",
)
OPTIONAL = {"f_ref": F_REF, "hold_resistance": 2e3}

# every other digital delay is this short, so that the measured ones set the timing
GATE_DELAY = 1e-12
BRIDGE_EDGE = 20e-12
COLD_START_TIME = 14e-6
RESET_RELEASE = 3e-9
START_CLEAR = 0.5e-9
FIRST_REFERENCE = 5e-9
LEVEL_LAG = 1e-9
READ_SPAN = 0.3e-6
GAIN_COUNT_REGISTER = 5

# pump code and hold levels of the gain calibration
GAIN_BITS = 5
# the switches set C1 directly, so a few hundred ohms settle it in a few ns
HOLD_SWITCH_RESISTANCE = 300.0


def check_parameters(params):
    """Validated copy of the measured parameters, with the band curves fitted."""
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    unknown = sorted(set(params) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")
    values = dict(OPTIONAL)
    values.update(params)

    for key in set(REQUIRED + tuple(OPTIONAL)) - {"band_vctrl", "band_freq", "icp_up", "icp_dn"}:
        value = values[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{key} = {value!r} is not a number")
        if value <= 0 and key not in ("divider_delay", "tau_tuning"):
            raise ModelError(f"{key} = {value} must be positive")
    for key in ("icp_up", "icp_dn"):
        if not isinstance(values[key], (int, float)) or not 1e-7 < values[key] < 1e-3:
            raise ModelError(f"{key} = {values[key]!r} is not a pump current in amperes")
    for key, limit in (("reset_delay", 5e-9), ("divider_delay", 5e-9), ("corrector_delay", 1 / values["f_ref"])):
        if not 0 <= values[key] < limit:
            raise ModelError(f"{key} = {values[key]} is not a delay in seconds below {limit:.3g}")
    if not values["reset_delay"] > 3 * GATE_DELAY:
        raise ModelError("reset_delay is shorter than the gates it stands for")
    if not 0.5 < values["charge_gain"] < 2.0:
        raise ModelError(f"charge_gain = {values['charge_gain']} is not a charge slope over the pump current")
    if not 0 <= values["tau_tuning"] < 50e-9:
        raise ModelError(f"tau_tuning = {values['tau_tuning']} is not a time constant in seconds below 50 ns")
    if not 0 < values["vctrl_low"] < values["vmid"] < values["vctrl_high"] < 2.0:
        raise ModelError("the control window must hold vmid: vctrl_low < vmid < vctrl_high")

    values["curves"] = fit_bands(values["band_vctrl"], values["band_freq"], values["vmid"])
    return values


def fit_bands(vctrl, freq, vmid):
    """Quadratic in vctrl - vmid for each band; returns (f0, k, q, low, high) a band.

    A band stepped at fewer than two control voltages (nan elsewhere) takes the shape of the nearest
    band that was stepped, scaled to its own frequency, because the bank moves a ring's frequency by
    a factor that hardly depends on its current.
    """
    v = np.asarray(vctrl, dtype=float)
    f = np.asarray(freq, dtype=float)
    if v.ndim != 1 or len(v) < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(v) <= 0):
        raise ModelError("band_vctrl must be at least two increasing voltages")
    measured = ~np.isnan(f) if f.shape == (BANDS, len(v)) else None
    if measured is None or not np.all(np.isfinite(f[measured])) or np.any(f[measured] <= 0):
        raise ModelError(f"band_freq must be {BANDS} rows of {len(v)} positive frequencies, nan where not stepped")
    if np.any(f[measured] < 1e7):
        raise ModelError("band_freq holds values below 10 MHz; it must be in hertz")
    counts = measured.sum(axis=1)
    if np.any(counts == 0):
        raise ModelError(f"band {int(np.flatnonzero(counts == 0)[0])} has no frequency")
    fitted = [band for band in range(BANDS) if counts[band] >= 2]
    if not fitted:
        raise ModelError("no band is stepped at two control voltages or more")
    curves = [None] * BANDS
    for band in fitted:
        x, y = v[measured[band]] - vmid, f[band][measured[band]]
        order = 2 if len(x) >= 3 else 1
        coefficients = np.polyfit(x, y, order)
        q, k, f0 = (coefficients if order == 2 else np.concatenate([[0.0], coefficients]))
        if np.max(np.abs(np.polyval(coefficients, x) / y - 1)) > 0.02:
            raise ModelError(f"band {band} does not follow a quadratic in vctrl within 2 %")
        slopes = k + 2 * q * (v - vmid)
        if np.any(slopes <= 0):
            raise ModelError(f"band {band} frequency does not rise with vctrl")
        curves[band] = (float(f0), float(k), float(q), float(v[0]), float(v[-1]))
    for band in range(BANDS):
        if curves[band] is not None:
            continue
        f0, k, q, low, high = curves[min(fitted, key=lambda other: (abs(other - band), other))]
        x = v[measured[band]][0] - vmid
        scale = f[band][measured[band]][0] / (f0 + k * x + q * x ** 2)
        curves[band] = (f0 * scale, k * scale, q * scale, low, high)
    return curves


def band_frequency(curve, vmid, v):
    """A fitted band at vctrl v, continued along its end slope outside the fitted span."""
    f0, k, q, low, high = curve
    inside = min(max(v, low), high) - vmid
    return f0 + k * inside + q * inside ** 2 + (k + 2 * q * inside) * (v - vmid - inside)


def lock_point(values, band, target, window=None):
    """Control voltage and gain where a band gives target inside the window, or None.

    window defaults to the monitor's trip levels, vctrl_low to vctrl_high.
    """
    curve = values["curves"][band]
    f0, k, q, low, high = curve
    vmid = values["vmid"]
    v_low, v_high = window or (values["vctrl_low"], values["vctrl_high"])
    if not band_frequency(curve, vmid, v_low) <= target <= band_frequency(curve, vmid, v_high):
        return None
    a, b = v_low, v_high
    for _ in range(60):
        middle = 0.5 * (a + b)
        if band_frequency(curve, vmid, middle) < target:
            a = middle
        else:
            b = middle
    v = 0.5 * (a + b)
    inside = min(max(v, low), high) - vmid
    return v, k + 2 * q * inside


def judged_window(values):
    """The span of the band table, which is the osc bench's judged window."""
    spans = {(curve[3], curve[4]) for curve in values["curves"]}
    if len(spans) != 1:
        raise ModelError("the bands are fitted over different spans")
    return spans.pop()


def calibrated_cases(values, ratio, band, target, top_current, counted=None):
    """Loop figures of a band locked at ratio inside the judged window, for each code the logic can pick.

    counted holds the parameters whose band curves give the counts, when the calibration ran at
    other conditions (the other temperature end); values give the loop in lock.
    """
    point = lock_point(values, band, ratio * values["f_ref"], judged_window(values))
    if point is None:
        return []
    vctrl, kvco = point
    source = counted or values
    if counted and lock_point(counted, band, ratio * counted["f_ref"], judged_window(counted)) is None:
        return []
    curve, vmid = source["curves"][band], source["vmid"]
    f_high = band_frequency(curve, vmid, vmid + calibration.HOLD_STEP)
    f_low = band_frequency(curve, vmid, vmid - calibration.HOLD_STEP)
    filter_values = {key: values[key] for key in transfer.FILTER_KEYS}
    cases = []
    for code, found in sorted(calibration.codes(f_high, f_low, ratio, source["f_ref"], target).items()):
        icp = calibration.pump_current(code, top_current)
        bandwidth, margin, unity = transfer.bandwidth_and_margin(
            icp, kvco, ratio, filter_values, values["f_ref"], CELLS, values["divider_delay"], values["tau_tuning"],
            values["charge_gain"])
        cases.append(dict(ratio=ratio, band=band, vctrl=vctrl, kvco=kvco, differences=found, code=code, icp=icp,
                          bandwidth=bandwidth, margin=margin, unity=unity))
    return cases


def loop_sweep(params, target=None, counted=None):
    """Bandwidth and phase margin for every band that holds a ratio's frequency inside the judged window.

    Each band runs at every code that the logic can pick from its counts, with the pump current
    measured at the top code (icp_up and icp_dn) scaled by M(g) / 8. target defaults to the
    GAIN_TARGET of the RTL.
    """
    values = params if "curves" in params else check_parameters(params)
    target = calibration.gain_target() if target is None else target
    top_current = 0.5 * (values["icp_up"] + values["icp_dn"])
    cases, unreachable = [], []
    for ratio in RATIOS:
        found = [case for band in range(BANDS) for case in calibrated_cases(values, ratio, band, target, top_current,
                                                                            counted)]
        if not found:
            unreachable.append(ratio)
        cases += found
    if not cases:
        raise ModelError("no band holds any ratio's frequency inside the judged window")
    return dict(
        bw_min_mhz=min(case["bandwidth"] for case in cases) / 1e6,
        bw_max_mhz=max(case["bandwidth"] for case in cases) / 1e6,
        pm_min_deg=min(case["margin"] for case in cases),
        cases=cases,
        unreachable=unreachable,
        target=target,
    )


# builds

def run_command(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"{what}: {command[0]} is not installed") from None
    if result.returncode != 0:
        raise ModelError(f"{what} failed: {(result.stdout + result.stderr).strip()[-600:]}")
    return result


def build_oscillator(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    product = folder / "oscillator.osdi"
    run_command(["openvaf", str(OSCILLATOR_SOURCE), "-o", str(product)], folder, "openvaf")
    return product


def build_logic(folder, sources=None):
    """Icarus image of bazlo_ctrl behind the one-vector wrapper, for d_cosim's ivlng."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(path) for path in (sources or COSIM_SOURCES)]
    absent = [str(path) for path in sources if not path.is_file()]
    if absent:
        raise ModelError(f"missing logic source {', '.join(absent)}")
    product = folder / "bazlo_ctrl.vvp"
    run_command(["iverilog", "-g2012", "-s", "bazlo_ctrl_cosim", "-o", str(product)] + [str(p) for p in sources],
                folder, "iverilog")
    return product


# decks

def oscillator_model(values, ratio, trim=1.0):
    vmid = values["vmid"]
    lows = [curve[3] for curve in values["curves"]]
    highs = [curve[4] for curve in values["curves"]]
    fields = [f"vmid={vmid}", f"vfit_low={min(lows)}", f"vfit_high={max(highs)}", f"ratio={ratio}",
              f"divider_delay={values['divider_delay']:.6g}", f"tau_bias={values['tau_bias']:.6g}",
              f"tau_settle={values['tau_settle']:.6g}", f"trim={trim:.9g}"]
    for band, (f0, k, q, _, _) in enumerate(values["curves"]):
        fields += [f"f0_{band}={f0:.9g}", f"k_{band}={k:.9g}", f"q_{band}={q:.9g}"]
    lines = [".model oscillator bazlo_oscillator"]
    for start in range(0, len(fields), 6):
        lines.append("+ " + " ".join(fields[start:start + 6]))
    return "\n".join(lines)


def pump_scale():
    """Expression for M(g) / 8 of the gain nodes g0 to g4, which sit at 0 or 1."""
    fine = "(v(g0)+2*v(g1)+4*v(g2))"
    return f"pow(2,v(g3)+2*v(g4))/(15-{fine})"


def hold_settings(values):
    """Hold levels for hl = 00, 01 and 10, and the resistance of each hold switch."""
    vmid = values["vmid"]
    high = values.get("hold_high", vmid + calibration.HOLD_STEP)
    low = values.get("hold_low", vmid - calibration.HOLD_STEP)
    resistance = values.get("hold_switch_resistance", HOLD_SWITCH_RESISTANCE)
    for name, value in (("hold_high", high), ("hold_low", low), ("hold_switch_resistance", resistance)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} = {value!r} is not a number")
    if not 0 < low < vmid < high < 2.0:
        raise ModelError(f"hold levels {low} and {high} V must lie either side of vmid")
    if not 1.0 <= resistance <= 10e3:
        raise ModelError(f"hold_switch_resistance = {resistance} is not a switch resistance in ohms")
    return vmid, high, low, resistance


def core_deck(values, osdi, ratio, trim=1.0):
    """Oscillator, divider bridges, detectors, pumps, filter and hold switches."""
    reset_gate = values["reset_delay"] - 2 * GATE_DELAY
    vmid, hold_high, hold_low, hold_resistance = hold_settings(values)
    return f"""
* oscillator and divider
nring vctrl b0 b1 b2 enable settle div_rst level phase count fbp fbn fbf oscillator
{oscillator_model(values, ratio, trim)}
afeedback [fbp fbn fbf] [fb_p fb_n fb_fast] zero_crossing
.model zero_crossing adc_bridge in_low=0 in_high=0 rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}

* detectors with their reset delay, cleared by hold
apull one pullup
.model pullup d_pullup
aup_a one ref_p NULL clear_a up_a NULL flop
adn_a one fb_p NULL clear_a dn_a NULL flop
aboth_a [up_a dn_a] both_a reset_gate
aclear_a [both_a hold_d] clear_a or_gate
aup_b one ref_n NULL clear_b up_b NULL flop
adn_b one fb_n NULL clear_b dn_b NULL flop
aboth_b [up_b dn_b] both_b reset_gate
aclear_b [both_b hold_d] clear_b or_gate
.model flop d_dff clk_delay={GATE_DELAY} set_delay={GATE_DELAY} reset_delay={GATE_DELAY} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY} ic=0
.model reset_gate d_and rise_delay={reset_gate:.6g} fall_delay={GATE_DELAY}
.model or_gate d_or rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}

* pumps, scaled by the bias level and the gain code
apumps [up_a dn_a up_b dn_b] [pu_a pd_a pu_b pd_b] pump_switch
.model pump_switch dac_bridge out_low=0 out_high=1 t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}
bpump 0 cp i=v(level)*{pump_scale()}*({values['icp_up']:.6g}*(v(pu_a)+v(pu_b))-{values['icp_dn']:.6g}*(v(pd_a)+v(pd_b)))

* filter and hold switches
r1 cp c1 {values['r1']:.6g}
c1 c1 0 {values['c1']:.6g}
c2 cp 0 {values['c2']:.6g}
r3 cp vctrl {values['r3']:.6g}
c3 vctrl 0 {values['c3']:.6g}
bheld held 0 v={vmid:.6g}+v(hl0)*(1-v(hl1))*{hold_high - vmid:.6g}+v(hl1)*(1-v(hl0))*{hold_low - vmid:.6g}
shold_cp cp held hold 0 hold_switch
shold_c1 c1 held hold 0 hold_switch
shold_vctrl vctrl held hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron={hold_resistance:.6g} roff=1e12
"""


def transistor_oscillator(values, vdd, ratio, probe, ioff, shift, edge):
    """Deck lines for the oscillator and divider among transistor blocks.

    The ring sees the control voltage moved by shift volts for each ampere of offset current,
    measured through the source probe, above its settled value ioff, so the transistor bias sets
    the frequency. fb_p, fb_n, fb_clk and fb_fast leave at vdd with linear edges of length edge,
    whose midpoint keeps the measured divider delay. The deck must load the OSDI file of
    build_oscillator with pre_osdi.
    """
    if not 1e-6 < ioff < 1e-3:
        raise ModelError(f"ioff = {ioff!r} is not an offset current in amperes")
    if not 0 < shift < 1e6:
        raise ModelError(f"shift = {shift!r} is not a control voltage step per ampere of offset current")
    timed = dict(values, divider_delay=max(values["divider_delay"] - 0.5 * edge - GATE_DELAY, 0.0),
                 tau_bias=LEVEL_LAG, tau_settle=LEVEL_LAG)
    return f"""* oscillator and divider, behavioural
bshift vring 0 v=v(vctrl) + {shift:.6g} * (i({probe}) - {ioff:.6g})
nring vring b0 b1 b2 enable settle div_rst level phase count fbp fbn fbf oscillator
{oscillator_model(timed, ratio)}
* the state nodes only integrate, so a leak gives them a dc path
rphase phase 0 1e12
rcount count 0 1e12
afeedback [fbp fbn fbf] [fb_p_d fb_n_d fb_fast_d] zero_crossing
.model zero_crossing adc_bridge in_low=0 in_high=0 rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
afeedback_out [fb_p_d fb_n_d fb_fast_d] [fb_p fb_n fb_fast] feedback_level
* fb_clk is the inverse of fb_n, in phase with fb_p
afeedback_clock [fb_p_d] [fb_clk] feedback_level
.model feedback_level dac_bridge out_low=0 out_high={vdd:.4g} t_rise={edge:.4g} t_fall={edge:.4g}"""


def simulator_setup(osdi):
    return f"pre_osdi {osdi}\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=12"


def digital_table(path, names, events, end):
    """d_source file: one line for each time at which any signal changes."""
    state = {name: 0 for name in names}
    changes = {}
    for time, name, level in events:
        if name not in state:
            raise ModelError(f"stimulus for unknown signal {name}")
        if not 0 <= time < end:
            continue
        changes.setdefault(int(round(time * 1e15)), []).append((name, level))
    lines = ["0 " + " ".join("0s" for _ in names)]
    for time in sorted(changes):
        for name, level in changes[time]:
            state[name] = level
        lines.append(f"{time * 1e-15:.12e} " + " ".join(f"{state[name]}s" for name in names))
    if 0 in changes:
        lines.pop(0)
    Path(path).write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck):
    folder = Path(folder).resolve()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        code, log, cpu = spice.ngspice(folder, path.name)
    except spice.SimulationError as problem:
        raise ModelError(str(problem)) from None
    (folder / f"{name}.log").write_text(log)
    # Icarus cannot step back when ngspice rejects a time point after a logic event, so it reports
    # a time reversal and keeps its state. Its inputs come from the same events when the step is
    # retried, so the run stands, and the count is returned with the figures.
    reversals = sum("time reversal" in line for line in log.splitlines())
    bad = [line for line in log.splitlines() if "time reversal" not in line
           and any(word in line.lower() for word in ("error", "fatal", "aborted", "timestep too small",
                                                     "singular matrix", "no such vector", "failed"))]
    if code != 0 or bad:
        raise ModelError(f"{name}: ngspice exit {code}: {'; '.join(bad[:3])}")
    figures = {"time_reversals": reversals}
    for line in log.splitlines():
        match = measure_line(line)
        if match:
            figures[match[0]] = match[1]
    return figures, cpu


def run_to_end(folder, name, deck, t_end):
    figures, cpu = run_ngspice(folder, name, deck)
    table = read_run(Path(folder) / f"{name}.txt")
    measure.reached_stop(table["time"], t_end)
    return figures, cpu, table


def read_run(path):
    table = measure.read_table(path)
    # a bridge event can leave two time points closer than the printed precision
    distinct = np.concatenate([[True], np.diff(table["time"]) > 0])
    return {name: column[distinct] for name, column in table.items()}


def measure_line(line):
    fields = line.split("=")
    if len(fields) != 2:
        return None
    name, value = fields[0].strip(), fields[1].split()
    if not name.isidentifier() or not value:
        return None
    try:
        return name, float(value[0])
    except ValueError:
        return None


# phase step from a preset state

def phase_step(params, band, vctrl, reference, first_fb_phase, t_end, folder, ratio=16, f_start=None,
               gain=calibration.TOP_CODE):
    """Phase error of each cell, feedback minus reference, from a preset band, gain code and vctrl.

    reference holds the rising ref_p ("a") and ref_n ("b") times from the start of the run;
    first_fb_phase is the oscillator phase in cycles at the first fb_p edge; f_start, when given,
    trims the band curve to the oscillator frequency measured at the preset.
    """
    values = params if "curves" in params else check_parameters(params)
    if band not in range(BANDS):
        raise ModelError(f"band {band} is not 0 to {BANDS - 1}")
    try:
        calibration.split(gain)
    except calibration.CalibrationError as problem:
        raise ModelError(str(problem)) from None
    if ratio not in RATIOS:
        raise ModelError(f"ratio {ratio} is not one of {RATIOS}")
    if not 0 < first_fb_phase < ratio:
        raise ModelError("the first feedback edge must come within one divider period")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = build_oscillator(folder)

    f_band = band_frequency(values["curves"][band], values["vmid"], vctrl)
    trim = 1.0 if f_start is None else f_start / f_band
    f_begin = trim * f_band
    period = 1 / values["f_ref"]

    edges = {}
    for cell in ("a", "b"):
        times = np.asarray(reference.get(cell, ()), dtype=float)
        if times.ndim != 1 or len(times) < 2 or np.any(np.diff(times) <= 0) or times[0] <= START_CLEAR:
            raise ModelError(f"reference edges of cell {cell} must be increasing times after {START_CLEAR * 1e9} ns")
        edges[cell] = times[times < t_end]
    # the detectors are cleared while the bridges take up the divider's preset levels. d_source
    # loses its whole table when an event falls within about 0.1 ns of the start, so this is 0.5 ns.
    events = [(0.0, "hold_d", 1), (START_CLEAR, "hold_d", 0)]
    for name, cell in (("ref_p", "a"), ("ref_n", "b")):
        for time in edges[cell]:
            events += [(time, name, 1), (time + 0.5 * period, name, 0)]
    digital_table(folder / "reference.txt", ["ref_p", "ref_n", "hold_d"], events, t_end)

    count = ratio / 2 + f_begin * values["divider_delay"] - first_fb_phase
    level = {True: 1, False: 0}
    deck = f"""bazlo behavioural phase step
{core_deck(values, osdi, ratio, trim)}
* preset controls
vb0 b0 0 {level[bool(band & 1)]}
vb1 b1 0 {level[bool(band & 2)]}
vb2 b2 0 {level[bool(band & 4)]}
{chr(10).join(f"vg{bit} g{bit} 0 {gain >> bit & 1}" for bit in range(GAIN_BITS))}
vhl0 hl0 0 0
vhl1 hl1 0 0
venable enable 0 1
vsettle settle 0 0
vrst div_rst 0 0
vhold hold 0 0
areference [ref_p ref_n hold_d] reference
.model reference d_source input_file="reference.txt"
.ic v(cp)={vctrl} v(c1)={vctrl} v(vctrl)={vctrl} v(level)=1 v(phase)=0 v(count)={count:.9g}
.control
{simulator_setup(osdi)}
tran 10p {t_end:.6e} 0 0.5n uic
wrdata step.txt v(fbp) v(fbn) v(vctrl)
quit
.endc
.end
"""
    _, cpu, table = run_to_end(folder, "step", deck, t_end)
    t = table["time"]
    history = {}
    for cell, name in (("a", "v(fbp)"), ("b", "v(fbn)")):
        fb = measure.crossings(t, table[name], 0.0, "rise")
        history[cell] = measure.phase_error(edges[cell], fb)
    return history, cpu


# cold start with the logic through d_cosim

def control_word(ratio):
    """Register 0 of bazlo_ctrl: enable (bit 0), ratio code (bits 2:1) and relock (bit 5)."""
    code = {12: 0, 14: 1, 16: 2}[ratio]
    return 0x21 | code << 1


STIMULUS = ["ref_clk", "ref_p", "ref_n", "rst_n", "reg_addr2", "reg_addr1", "reg_addr0"] + \
    [f"reg_wdata{bit}" for bit in range(7, -1, -1)] + ["reg_write"]
LOGIC_IN = ["ref_clk", "fb_p", "fb_fast", "rst_n", "vctrl_low_d", "vctrl_high_d", "reg_addr2", "reg_addr1",
            "reg_addr0"] + [f"reg_wdata{bit}" for bit in range(7, -1, -1)] + ["reg_write"]
CONTROL_PINS = ["enable", "settle", "hold", "div_rst", "ratio1", "ratio0", "b2", "b1", "b0"] + \
    [f"g{bit}" for bit in range(GAIN_BITS - 1, -1, -1)] + ["hl1", "hl0", "locked", "cal_fail"]
LOGIC_OUT = [f"{pin}_d" for pin in CONTROL_PINS] + [f"reg_rdata{bit}" for bit in range(7, -1, -1)]


def logic_instance(image):
    return f"""* control logic through d_cosim
alogic [{' '.join(LOGIC_IN)}] [{' '.join(LOGIC_OUT)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={GATE_DELAY}"""


def cold_start_stimulus(values, writes, t_end):
    period = 1 / values["f_ref"]
    delay = values["corrector_delay"]
    events = [(RESET_RELEASE, "rst_n", 1)]
    cycles = int((t_end - FIRST_REFERENCE) / period) + 1
    for n in range(cycles):
        rise = FIRST_REFERENCE + n * period
        fall = rise + 0.5 * period
        events += [(rise, "ref_clk", 1), (fall, "ref_clk", 0),
                   (rise + delay, "ref_p", 1), (fall + delay, "ref_p", 0),
                   (fall + delay, "ref_n", 1), (rise + period + delay, "ref_n", 0)]
    events += register_events(writes, FIRST_REFERENCE + 2 * period, period)

    # the gain count register is read over the end of the run
    read = t_end - READ_SPAN
    if read <= FIRST_REFERENCE + (len(writes) + 2) * period:
        raise ModelError("the cold start ends before its register writes and the gain count read")
    return events + [(read, f"reg_addr{bit}", GAIN_COUNT_REGISTER >> bit & 1) for bit in range(3)]


def register_events(writes, first_edge, period):
    """Register port events, one write on each ref_clk edge from first_edge."""
    events = []
    # each write is set up half a cycle before its ref_clk edge and held half a cycle after
    for n, (address, data) in enumerate(writes):
        edge = first_edge + n * period
        if not 0 <= address < 8 or not 0 <= data < 256:
            raise ModelError(f"register write {address}, {data} out of range")
        for bit in range(3):
            events.append((edge - 0.5 * period, f"reg_addr{bit}", address >> bit & 1))
        for bit in range(8):
            events.append((edge - 0.5 * period, f"reg_wdata{bit}", data >> bit & 1))
        events += [(edge - 0.5 * period, "reg_write", 1), (edge + 0.5 * period, "reg_write", 0)]
    return events


def transistor_logic(folder, image, vdd, writes, first_edge, t_end, reset_release=RESET_RELEASE, f_ref=F_REF):
    """Deck lines that put bazlo_ctrl through d_cosim on the pins of the bazlo subcircuit.

    The logic reads ref_clk, fb_clk, fb_fast, vctrl_low and vctrl_high at vdd / 2 and drives
    enable, settle, hold, div_rst, ratio0, ratio1, b0 to b2, g0 to g4, hl0, hl1, locked and
    cal_fail with 30 ps edges at vdd. writes go in on successive ref_clk rising edges from
    first_edge, which must be the time of a ref_clk rising edge in the transistor run.
    """
    folder = Path(folder).resolve()
    names = ["rst_n", "reg_addr2", "reg_addr1", "reg_addr0"] + [f"reg_wdata{bit}" for bit in range(7, -1, -1)] + \
        ["reg_write"]
    if first_edge - 0.5 / f_ref <= max(reset_release, START_CLEAR):
        raise ModelError("the first register write must come after the reset release")
    events = [(reset_release, "rst_n", 1)] + register_events(writes, first_edge, 1 / f_ref)
    digital_table(folder / "registers.txt", names, events, t_end)
    level = vdd / 2
    pins = CONTROL_PINS
    return f"""* control logic through d_cosim, with its pins bridged at vdd
aregisters [{' '.join(names)}] registers
.model registers d_source input_file="{folder / 'registers.txt'}"
alogic_in [ref_clk fb_clk fb_fast vctrl_low vctrl_high] [ref_clk_d fb_clk_d fb_fast_d vctrl_low_d vctrl_high_d] logic_input
.model logic_input adc_bridge in_low={level:.4g} in_high={level:.4g} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
alogic [ref_clk_d fb_clk_d fb_fast_d {' '.join(names[:1])} vctrl_low_d vctrl_high_d {' '.join(names[1:])}]
+ [{' '.join(pin + '_d' for pin in pins)} {' '.join(f'reg_rdata{bit}' for bit in range(7, -1, -1))}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={GATE_DELAY}
alogic_out [{' '.join(pin + '_d' for pin in pins)}] [{' '.join(pins)}] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd:.4g} t_rise=30p t_fall=30p"""


def cold_start(params, ratio, folder, writes=None, logic=None, t_end=COLD_START_TIME):
    """One cold start at a ratio; returns the time from reset release to locked and the state."""
    values = params if "curves" in params else check_parameters(params)
    if ratio not in RATIOS:
        raise ModelError(f"ratio {ratio} is not one of {RATIOS}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = build_oscillator(folder)
    image = Path(logic) if logic else build_logic(folder)
    writes = [(0, control_word(ratio))] if writes is None else writes
    digital_table(folder / "stimulus.txt", STIMULUS, cold_start_stimulus(values, writes, t_end), t_end)
    v_high, v_low = values["vctrl_high"], values["vctrl_low"]
    code = {12: 0, 14: 1, 16: 2}[ratio]

    deck = f"""bazlo behavioural cold start
{core_deck(values, osdi, ratio)}
* reference, reset and register writes
astimulus [{' '.join(STIMULUS)}] stimulus
.model stimulus d_source input_file="stimulus.txt"

{logic_instance(image)}
acontrols [{' '.join(pin + '_d' for pin in CONTROL_PINS)}] [{' '.join(CONTROL_PINS)}] control_level
areadback [{' '.join(f'reg_rdata{bit}' for bit in range(8))}] [{' '.join(f'rd{bit}' for bit in range(8))}] control_level
.model control_level dac_bridge out_low=0 out_high=1 t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE}

* window monitor, off while enable is low
ahigh [vctrl] [above] above_window
.model above_window adc_bridge in_low={v_high} in_high={v_high} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
alow [vctrl] [inside_low] inside_window
.model inside_window adc_bridge in_low={v_low} in_high={v_low} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
abelow inside_low below inverter
.model inverter d_inverter rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
amon_high [above enable_d] vctrl_high_d monitor_gate
amon_low [below enable_d] vctrl_low_d monitor_gate
.model monitor_gate d_and rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}
.ic v(cp)=0 v(c1)=0 v(vctrl)=0 v(level)=0 v(phase)=0 v(count)=0
.control
{simulator_setup(osdi)}
tran 10p {t_end:.6e} 0 0.5n uic
meas tran fb_last when v(fbp)=0 rise=last
let fb_cycles = (fb_last - {FIRST_REFERENCE + values['corrector_delay']:.9e}) * {values['f_ref']:.9e}
let fb_offset = (fb_cycles - floor(fb_cycles + 0.5)) / {values['f_ref']:.9e}
echo "final_offset = $&fb_offset"
let band_code = v(b0) + 2 * v(b1) + 4 * v(b2)
let ratio_code = v(ratio0) + 2 * v(ratio1)
let gain_code = {' + '.join(f'{1 << bit} * v(g{bit})' for bit in range(GAIN_BITS))}
let read_data = {' + '.join(f'{1 << bit} * v(rd{bit})' for bit in range(8))}
wrdata cold.txt v(vctrl) v(locked) v(cal_fail) v(hold) v(div_rst) band_code ratio_code gain_code read_data v(level)
quit
.endc
.end
"""
    figures, cpu, table = run_to_end(folder, "cold", deck, t_end)
    t = table["time"]
    end = t >= t_end - 0.1e-6
    band = int(round(float(np.median(table["band_code"][end]))))
    gain = int(round(float(np.median(table["gain_code"][end]))))
    gain_count = int(round(float(np.median(table["read_data"][end]))))
    failed = float(np.median(table["v(cal_fail)"][end])) > 0.5
    seen_ratio = int(round(float(np.median(table["ratio_code"][end]))))
    if seen_ratio != code:
        raise ModelError(f"ratio {ratio}: the logic set ratio code {seen_ratio}, not {code}")
    locked_at = measure.crossings(t, table["v(locked)"], 0.5, "rise")
    if len(locked_at) == 0 or failed:
        raise ModelError(f"ratio {ratio}: no lock within {t_end * 1e6:.1f} us (band {band}, gain {gain}, "
                         f"gain count {gain_count}, cal_fail {int(failed)})")
    if float(np.median(table["v(locked)"][end])) < 0.5:
        raise ModelError(f"ratio {ratio}: locked rose at {locked_at[0] * 1e6:.2f} us but did not hold")
    error = figures.get("final_offset")
    if error is None:
        raise ModelError(f"ratio {ratio}: no final phase error in the cold-start log")
    return dict(ratio=ratio, lock_us=(locked_at[0] - RESET_RELEASE) * 1e6, band=band, gain=gain,
                gain_count=gain_count, vctrl=float(np.median(table["v(vctrl)"][end])),
                final_error_ps=error * 1e12, time_reversals=figures["time_reversals"], cpu_s=cpu)


def slowest_lock(runs):
    """The cold start with the longest lock time."""
    if not runs:
        raise ModelError("no cold start to judge")
    return max(runs, key=lambda run: run["lock_us"])


def lock_time(params, folder, writes=None, logic=None, t_end=COLD_START_TIME):
    """Worst cold start over the three ratios."""
    values = params if "curves" in params else check_parameters(params)
    folder = Path(folder).resolve()
    image = Path(logic) if logic else build_logic(folder / "build")
    runs = spice.parallel(*[partial(cold_start, values, ratio, folder / f"cold_{ratio}",
                                    None if writes is None else writes(ratio), image, t_end) for ratio in RATIOS])
    return dict(lock_us=slowest_lock(runs)["lock_us"], runs=runs, cpu_s=sum(run["cpu_s"] for run in runs))


def model_figures(params, folder):
    """Bandwidth, margin and lock time of the model bench at one corner."""
    values = check_parameters(params)
    sweep = loop_sweep(values)
    lock = lock_time(values, folder)
    return dict(bw_min_mhz=sweep["bw_min_mhz"], bw_max_mhz=sweep["bw_max_mhz"], pm_min_deg=sweep["pm_min_deg"],
                lock_us=lock["lock_us"], cases=sweep["cases"], unreachable=sweep["unreachable"], runs=lock["runs"],
                cpu_s=lock["cpu_s"])


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: behavioural.py PARAMETERS.json RUN_FOLDER")
    import json
    try:
        params = json.loads(Path(argv[1]).read_text())
    except (OSError, ValueError) as problem:
        raise SystemExit(f"cannot read {argv[1]}: {problem}")
    figures = model_figures(params, argv[2])
    for case in figures["cases"]:
        print(f"ratio {case['ratio']} band {case['band']}: vctrl {case['vctrl']:.3f} V, "
              f"kvco {case['kvco'] / 1e6:.1f} MHz/V, bandwidth {case['bandwidth'] / 1e6:.2f} MHz, "
              f"margin {case['margin']:.1f} deg")
    for run in figures["runs"]:
        print(f"ratio {run['ratio']}: locked after {run['lock_us']:.2f} us in band {run['band']} with gain "
              f"{run['gain']} (count difference {run['gain_count']}) at "
              f"{run['vctrl']:.3f} V, final error {run['final_error_ps']:.0f} ps, "
              f"{run['time_reversals']} logic time reversals, cpu {run['cpu_s']:.1f} s")
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "lock_us", "cpu_s"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    import sys

    try:
        main(sys.argv)
    except ModelError as problem:
        print(f"model failed: {problem}", file=sys.stderr)
        sys.exit(1)
