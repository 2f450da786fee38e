import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import behavioural
import calibration
import loop_model
from transfer import ModelError

VCTRL = [0.55, 0.7, 0.85, 1.0, 1.15]


def linear_bands(kvco=250e6, centre=1e9, step=0.1, top=6):
    """Band b runs at centre (1 + step (b - top)) at vmid, with gain in proportion."""
    rows = []
    for band in range(8):
        f_mid = centre * (1 + step * (band - top))
        rows.append([f_mid + kvco * f_mid / centre * (v - 0.85) for v in VCTRL])
    return rows


def parameters(**changes):
    values = dict(band_vctrl=VCTRL, band_freq=linear_bands(), icp_up=32e-6, icp_dn=32e-6, reset_delay=200e-12,
                  divider_delay=0.0, corrector_delay=2.8e-9, r1=10e3, c1=30e-12, c2=2e-12, r3=10e3, c3=0.4e-12,
                  tau_bias=15e-6, tau_settle=0.22e-6, vmid=0.85, vctrl_low=0.55, vctrl_high=1.15, charge_gain=1.0,
                  tau_tuning=0.0)
    values.update(changes)
    return values


# parameters

def test_nominal_parameters_pass():
    values = behavioural.check_parameters(parameters())
    f0, k, q, low, high = values["curves"][6]
    assert f0 == pytest.approx(1e9, rel=1e-9)
    assert k == pytest.approx(250e6, rel=1e-6)
    assert q == pytest.approx(0.0, abs=1.0)
    assert (low, high) == (0.55, 1.15)


@pytest.mark.parametrize("key", ["band_freq", "icp_dn", "divider_delay", "tau_settle", "vctrl_high", "c3"])
def test_a_missing_parameter_fails(key):
    values = parameters()
    del values[key]
    with pytest.raises(ModelError, match=key):
        behavioural.check_parameters(values)


@pytest.mark.parametrize("change", [
    dict(reset_delay=240.0),                                  # ps, not s
    dict(icp_up=32.0),                                        # uA, not A
    dict(band_freq=(np.array(linear_bands()) / 1e6).tolist()),  # MHz, not Hz
    dict(band_freq=linear_bands()[:7]),                       # a band missing
    dict(band_freq=[row[::-1] for row in linear_bands()]),    # falls with vctrl
    dict(band_vctrl=VCTRL[::-1]),
    dict(vctrl_low=0.9),                                      # window without vmid
    dict(tau_bias=-1e-6),
    dict(r1="10k"),
    dict(divider=1e-9),                                       # misspelt key
])
def test_a_wrong_parameter_fails(change):
    with pytest.raises(ModelError):
        behavioural.check_parameters(parameters(**change))


def test_quadratic_band_is_recovered():
    rows = [[9e8 + 2e8 * (v - 0.85) - 1e8 * (v - 0.85) ** 2 for v in VCTRL] for _ in range(8)]
    f0, k, q, _, _ = behavioural.check_parameters(parameters(band_freq=rows))["curves"][3]
    assert (f0, k, q) == pytest.approx((9e8, 2e8, -1e8), rel=1e-6)


def test_unstepped_bands_take_the_nearest_stepped_band_shape():
    # bands of one relative shape, stepped fully in 4 to 6 and at vmid alone elsewhere
    def shape(v):
        return 1 + 0.3 * (v - 0.85) - 0.1 * (v - 0.85) ** 2
    scales = [7e8 + 5e7 * band for band in range(8)]
    rows = [[scale * shape(v) if 4 <= band <= 6 or v == 0.85 else float("nan") for v in VCTRL] for band, scale in
            enumerate(scales)]
    curves = behavioural.fit_bands(VCTRL, rows, 0.85)
    for band, scale in enumerate(scales):
        assert curves[band][:3] == pytest.approx((scale, 0.3 * scale, -0.1 * scale), rel=1e-6)
        assert curves[band][3:] == (0.55, 1.15)

    # band 0 at 1.0 V alone scales the same shape from there
    rows[0] = [float("nan"), float("nan"), float("nan"), scales[0] * shape(1.0), float("nan")]
    assert behavioural.fit_bands(VCTRL, rows, 0.85)[0][0] == pytest.approx(scales[0], rel=1e-6)

    # a band with no frequency, or no band stepped twice, fails
    empty = [list(row) for row in rows]
    empty[2] = [float("nan")] * 5
    with pytest.raises(ModelError, match="band 2"):
        behavioural.fit_bands(VCTRL, empty, 0.85)
    single = [[value if v == 0.85 else float("nan") for v, value in zip(VCTRL, row)] for row in linear_bands()]
    with pytest.raises(ModelError, match="two control voltages"):
        behavioural.fit_bands(VCTRL, single, 0.85)
    infinite = [list(row) for row in rows]
    infinite[5][1] = float("inf")
    with pytest.raises(ModelError):
        behavioural.fit_bands(VCTRL, infinite, 0.85)


def test_lock_point_of_a_linear_band():
    values = behavioural.check_parameters(parameters())
    vctrl, kvco = behavioural.lock_point(values, 6, 1.05e9)
    assert vctrl == pytest.approx(0.85 + 0.05e9 / 250e6, abs=1e-6)
    assert kvco == pytest.approx(250e6)
    # band 6 spans 925 to 1075 MHz inside the window
    assert behavioural.lock_point(values, 6, 1.08e9) is None
    assert behavioural.lock_point(values, 6, 0.92e9) is None


# sweep over bands and ratios

def test_sweep_covers_every_band_that_holds_each_ratio():
    result = behavioural.loop_sweep(parameters())
    held = sorted({(case["ratio"], case["band"]) for case in result["cases"]})
    # bands 10 % apart, each spanning +-7.5 %: 750 MHz in bands 3 and 4, 875 MHz in 5, 1000 MHz in 6
    assert held == [(12, 3), (12, 4), (14, 5), (16, 6)]
    assert result["unreachable"] == []
    assert result["bw_min_mhz"] == pytest.approx(min(c["bandwidth"] for c in result["cases"]) / 1e6)
    assert result["bw_max_mhz"] == pytest.approx(max(c["bandwidth"] for c in result["cases"]) / 1e6)
    assert result["pm_min_deg"] == pytest.approx(min(c["margin"] for c in result["cases"]))


def test_sweep_gives_a_steeper_band_a_lower_code_and_the_same_bandwidth():
    cases = {}
    for kvco in (250e6, 400e6):
        rows = linear_bands()
        rows[6] = [1e9 + kvco * (v - 0.85) for v in VCTRL]
        result = behavioural.loop_sweep(parameters(band_freq=rows))
        cases[kvco] = [case for case in result["cases"] if (case["ratio"], case["band"]) == (16, 6)]
    assert max(case["code"] for case in cases[400e6]) < min(case["code"] for case in cases[250e6])
    bandwidths = [case["bandwidth"] for found in cases.values() for case in found]
    assert max(bandwidths) / min(bandwidths) < 1.2


def test_a_ratio_no_band_can_hold_is_listed():
    rows = [[840e6 + 30e6 * band + 250e6 * (v - 0.85) for v in VCTRL] for band in range(8)]
    result = behavioural.loop_sweep(parameters(band_freq=rows))
    # the slowest band starts at 765 MHz
    assert result["unreachable"] == [12]


def test_no_band_at_all_fails():
    with pytest.raises(ModelError):
        behavioural.loop_sweep(parameters(band_freq=linear_bands(centre=3e9)))


# pump code and hold levels

@pytest.mark.parametrize("code", [-1, 32, 3.5])
def test_a_gain_code_out_of_range_fails(code):
    with pytest.raises(calibration.CalibrationError):
        calibration.multiplier(code)


@pytest.mark.parametrize("change", [
    dict(hold_switch_resistance="300R"),
    dict(hold_switch_resistance=0.3e6),                       # kilohms read as ohms
    dict(hold_high=0.6),                                      # below vmid
    dict(hold_low=float("nan")),
])
def test_a_garbled_hold_setting_fails(change):
    values = behavioural.check_parameters(parameters())
    values.update(change)
    with pytest.raises(ModelError, match="hold"):
        behavioural.core_deck(values, "oscillator.osdi", 16)


def test_hold_settings_default_to_the_ladder_taps():
    values = behavioural.check_parameters(parameters())
    assert behavioural.hold_settings(values) == (0.85, 1.1, 0.6, 300.0)


# worst of the cold starts

@pytest.mark.parametrize("order", [1, -1])
def test_slowest_lock_in_either_order(order):
    runs = [dict(ratio=12, lock_us=6.1), dict(ratio=14, lock_us=7.9), dict(ratio=16, lock_us=5.2)][::order]
    assert behavioural.slowest_lock(runs)["ratio"] == 14


def test_slowest_lock_of_no_run_fails():
    with pytest.raises(ModelError):
        behavioural.slowest_lock([])


# core deck with fixed controls

def core_run(tmp_path, controls, events, t_end, vectors, band=6, ratio=16, vstart=0.85):
    """Core deck with constant or pulsed control sources and a d_source for ref_p, ref_n and hold_d."""
    values = behavioural.check_parameters(parameters())
    osdi = behavioural.build_oscillator(tmp_path)
    behavioural.digital_table(tmp_path / "edges.txt", ["ref_p", "ref_n", "hold_d"], events, t_end)
    levels = dict(enable="1", settle="0", div_rst="0", hold="0", hl0="0", hl1="0")
    levels.update({f"b{bit}": str(band >> bit & 1) for bit in range(3)})
    levels.update({f"g{bit}": str(31 >> bit & 1) for bit in range(5)})
    levels.update(controls)
    sources = "\n".join(f"v{name} {name} 0 {level}" for name, level in levels.items())
    deck = f"""core probe
{behavioural.core_deck(values, osdi, ratio)}
{sources}
aedges [ref_p ref_n hold_d] edges
.model edges d_source input_file="edges.txt"
.ic v(cp)={vstart} v(c1)={vstart} v(vctrl)={vstart} v(level)=1 v(phase)=0 v(count)=0
.control
{behavioural.simulator_setup(osdi)}
tran 10p {t_end:.6e} 0 0.2n uic
wrdata core.txt {' '.join(vectors)}
quit
.endc
.end
"""
    _, _, table = behavioural.run_to_end(tmp_path, "core", deck, t_end)
    return table


@pytest.mark.parametrize("code", [7, 23, 31])
def test_pump_charge_follows_the_gain_code(tmp_path, code):
    # one ref_p edge and a divider held in reset leave UP of cell A on from 2 ns
    events = [(0.0, "hold_d", 1), (0.5e-9, "hold_d", 0), (2e-9, "ref_p", 1)]
    table = core_run(tmp_path, dict(div_rst="1", **{f"g{bit}": str(code >> bit & 1) for bit in range(5)}),
                     events, 42e-9, ["v(cp)", "v(c1)", "v(vctrl)"], vstart=0.0)
    end = -1
    charge = 30e-12 * table["v(c1)"][end] + 2e-12 * table["v(cp)"][end] + 0.4e-12 * table["v(vctrl)"][end]
    assert charge == pytest.approx(32e-6 * calibration.multiplier(code) / 8 * 40e-9, rel=0.02)


def test_hold_levels_and_fast_feedback_count(tmp_path):
    # hold at vmid + 0.25 V from 0.2 us, at vmid - 0.25 V from 1.4 us, back at vmid from 2.6 us
    controls = dict(hold="1", hl0="pwl(0 0 0.2u 0 0.2001u 1 1.4u 1 1.4001u 0)",
                    hl1="pwl(0 0 1.4u 0 1.4001u 1 2.6u 1 2.6001u 0)")
    table = core_run(tmp_path, controls, [(0.0, "hold_d", 1)], 2.8e-6,
                     ["v(vctrl)", "v(c1)", "v(cp)", "v(fbf)", "v(fbp)"])
    t = table["time"]
    for start, level in ((0.2e-6, 1.1), (1.4e-6, 0.6), (2.6e-6, 0.85)):
        settled = (t > start + 100e-9) & (t < start + 150e-9)
        for node in ("v(vctrl)", "v(c1)", "v(cp)"):
            assert np.max(np.abs(table[node][settled] - level)) < 1e-3, (node, start)

    def count(name, start):
        edges = behavioural.measure.crossings(t, table[name], 0.0, "rise")
        return np.sum((edges > start) & (edges <= start + 1.024e-6))

    # band 6 at 250 MHz/V: 1062.5 and 937.5 MHz, divided by 8 over 64 reference cycles
    high, low = count("v(fbf)", 0.3e-6), count("v(fbf)", 1.5e-6)
    assert abs(high - 136) <= 1 and abs(low - 120) <= 1
    assert abs(count("v(fbp)", 0.3e-6) - 68) <= 1


# ngspice loop

def event_loop():
    loop = loop_model.Loop(ratio=16, f_ref=62.5e6, icp_up=32e-6, icp_dn=32e-6, kvco=250e6, f_start=1e9,
                           v_start=0.85, r1=10e3, c1=30e-12, c2=2e-12, r3=10e3, c3=0.4e-12, reset_delay=200e-12)
    return loop


@pytest.mark.parametrize("step", [200e-12, -200e-12])
def test_ngspice_loop_follows_the_event_loop_on_a_small_step(tmp_path, step):
    reference = {"a": 4e-9 + np.arange(80) * 16e-9, "b": 12e-9 + np.arange(80) * 16e-9}
    first = (4e-9 + step) * 1e9
    history, cpu = behavioural.phase_step(parameters(), 6, 0.85, reference, first, 1.2e-6, tmp_path)
    expected, _ = loop_model.simulate(event_loop(), 4e-9, first, 1.2e-6, reference)
    for cell in ("a", "b"):
        times, errors = history[cell]
        assert errors[0] == pytest.approx(step, abs=3e-12)
        count = min(len(errors), len(expected[cell][1]))
        assert count > 70
        assert np.max(np.abs(errors[:count] - expected[cell][1][:count])) < 0.03 * abs(step)
    # the step is pulled in, so late in the run little of it is left
    assert abs(history["a"][1][-1]) < 0.1 * abs(step)
    assert cpu > 0


def test_preset_frequency_trim_moves_the_phase(tmp_path):
    reference = {"a": 4e-9 + np.arange(8) * 16e-9, "b": 12e-9 + np.arange(8) * 16e-9}
    values = parameters(icp_up=1e-6, icp_dn=1e-6)
    history, _ = behavioural.phase_step(values, 6, 0.85, reference, 4.0, 120e-9, tmp_path, f_start=1.001e9)
    _, errors = history["a"]
    # 1 MHz fast moves the feedback 16 ps earlier each reference period
    assert np.diff(errors)[2] == pytest.approx(-16e-12, rel=0.1)


def test_phase_step_refuses_a_bad_preset(tmp_path):
    reference = {"a": 4e-9 + np.arange(8) * 16e-9, "b": 12e-9 + np.arange(8) * 16e-9}
    with pytest.raises(ModelError):
        behavioural.phase_step(parameters(), 8, 0.85, reference, 4.0, 100e-9, tmp_path)
    with pytest.raises(ModelError):
        behavioural.phase_step(parameters(), 6, 0.85, reference, 20.0, 100e-9, tmp_path)
    with pytest.raises(ModelError):
        behavioural.phase_step(parameters(), 6, 0.85, {"a": reference["a"]}, 4.0, 100e-9, tmp_path)


# logic through d_cosim

def test_cosim_vectors_keep_every_bit_in_place(tmp_path):
    image = behavioural.build_logic(tmp_path, [ROOT / "model" / "ctrl_cosim.sv", ROOT / "tests" / "cases" / "ctrl_probe.sv"])
    osdi = behavioural.build_oscillator(tmp_path)
    inputs = behavioural.LOGIC_IN
    events = [((k + 1) * 1e-9, name, 1) for k, name in enumerate(inputs)]
    behavioural.digital_table(tmp_path / "probe.txt", inputs, events, 30e-9)
    outputs = behavioural.LOGIC_OUT
    deck = f"""cosim probe
aprobe [{' '.join(inputs)}] probe
.model probe d_source input_file="probe.txt"
{behavioural.logic_instance(image)}
aseen [{' '.join(outputs)}] [{' '.join('seen_' + name for name in outputs)}] seen
.model seen dac_bridge out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12
rload seen_enable_d 0 1k
.control
{behavioural.simulator_setup(osdi)}
tran 10p 25n
""" + "\n".join(f"meas tran at_{name} when v(seen_{name})=0.5 rise=1" for name in outputs) + "\nquit\n.endc\n.end\n"
    figures, _ = behavioural.run_ngspice(tmp_path, "probe", deck)
    source = dict(enable_d="ref_clk", settle_d="fb_p", hold_d="fb_fast", div_rst_d="rst_n", ratio1_d="vctrl_low_d",
                  ratio0_d="vctrl_high_d", b2_d="reg_addr2", b1_d="reg_addr1", b0_d="reg_addr0", hl1_d="reg_wdata2",
                  hl0_d="reg_wdata1", locked_d="reg_wdata0", cal_fail_d="reg_write")
    source.update({f"g{bit}_d": f"reg_wdata{bit + 3}" for bit in range(5)})
    source.update({f"reg_rdata{bit}": f"reg_wdata{7 - bit}" for bit in range(8)})
    assert sorted(source) == sorted(outputs)
    for output, input_name in source.items():
        assert figures[f"at_{output}"] == pytest.approx((inputs.index(input_name) + 1) * 1e-9, abs=20e-12), output


def test_missing_logic_source_fails(tmp_path):
    with pytest.raises(ModelError, match="missing logic source"):
        behavioural.build_logic(tmp_path, [ROOT / "model" / "ctrl_cosim.sv", tmp_path / "absent.sv"])


def test_cold_start_refuses_an_unknown_ratio(tmp_path):
    with pytest.raises(ModelError):
        behavioural.cold_start(parameters(), 13, tmp_path)


def test_cold_start_searches_the_band_calibrates_and_locks(tmp_path):
    result = behavioural.cold_start(parameters(icp_up=60e-6, icp_dn=60e-6), 16, tmp_path)
    assert result["band"] == 6
    # band 6 runs at 1062.5 and 937.5 MHz at the hold levels: 136 and 120 counts of f / 8 in 64 cycles
    assert result["gain_count"] in (15, 16, 17)
    assert calibration.gain_code(result["gain_count"], calibration.gain_target()) == (result["gain"], False)
    assert 1.0 < result["lock_us"] < 10.0
    assert result["vctrl"] == pytest.approx(0.85, abs=0.02)
    assert abs(result["final_error_ps"]) < 20


def test_cold_start_with_every_band_too_fast_fails(tmp_path):
    with pytest.raises(ModelError, match="cal_fail 1"):
        behavioural.cold_start(parameters(band_freq=linear_bands(centre=3.0e9)), 12, tmp_path)


def test_transistor_pins_take_the_preset_band_and_gain_by_register(tmp_path):
    image = behavioural.build_logic(tmp_path)
    osdi = behavioural.build_oscillator(tmp_path)
    pins = behavioural.transistor_logic(tmp_path, image, 1.8, [(1, 5), (4, 19), (0, 0x3D)], 37e-9, 300e-9)
    deck = f"""logic pins
vref ref_clk 0 pulse(0 1.8 5n 100p 100p 7.9n 16n)
vfb fb_clk 0 pulse(0 1.8 9n 100p 100p 7.9n 16n)
vfast fb_fast 0 pulse(0 1.8 9n 100p 100p 3.9n 8n)
vlow vctrl_low 0 0
vhigh vctrl_high 0 0
{pins}
.control
{behavioural.simulator_setup(osdi)}
tran 10p 300n
""" + "\n".join(f"meas tran {pin}_end find v({pin}) at=290n" for pin in PIN_ORDER) + \
        "\nmeas tran hold_start find v(hold) at=4n\nquit\n.endc\n.end\n"
    figures, _ = behavioural.run_ngspice(tmp_path, "pins", deck)
    # band 5, ratio code 2, gain 19 (10011), hold level 00
    assert [round(figures[f"{pin}_end"], 3) for pin in PIN_ORDER] == \
        [1.8, 0.0, 1.8, 1.8, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0, 1.8, 0.0, 0.0]
    assert figures["hold_start"] == pytest.approx(1.8)


def test_transistor_oscillator_drives_fb_fast_at_vdd():
    values = behavioural.check_parameters(parameters())
    lines = behavioural.transistor_oscillator(values, 1.71, 16, "vioff", 125e-6, 1.1e4, 140e-12)
    assert "nring vring b0 b1 b2 enable settle div_rst level phase count fbp fbn fbf oscillator" in lines
    assert "[fb_p_d fb_n_d fb_fast_d] [fb_p fb_n fb_fast] feedback_level" in lines
    assert "out_high=1.71" in lines


PIN_ORDER = ("b0", "b1", "b2", "ratio1", "ratio0", "enable", "g0", "g1", "g2", "g3", "g4", "hl0", "hl1")


def test_a_register_write_before_reset_release_fails(tmp_path):
    with pytest.raises(ModelError):
        behavioural.transistor_logic(tmp_path, tmp_path / "logic.vvp", 1.8, [(0, 0x3D)], 2e-9, 100e-9)
