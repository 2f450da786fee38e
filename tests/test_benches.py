import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import block_runs  # noqa: E402
import crossings  # noqa: E402
import loop  # noqa: E402
import settling  # noqa: E402
import loop_base  # noqa: E402
import measure  # noqa: E402
import osc_decks  # noqa: E402
from spice import Bench, SimulationError, control_inputs  # noqa: E402


def test_control_inputs_encode_ratio_and_band():
    lines = control_inputs(1.8, band=5, ratio=14, release=3e-9).splitlines()
    assert "vratio0 ratio0 0 {vdd}" in lines
    assert "vratio1 ratio1 0 0" in lines
    assert "vband0 b0 0 {vdd}" in lines
    assert "vband1 b1 0 0" in lines
    assert "vband2 b2 0 {vdd}" in lines
    assert "vhold hold 0 0" in lines


def test_control_inputs_drive_the_gain_code_and_hold_level():
    lines = control_inputs(1.8, band=5, ratio=16, release=None, gain=22, hold_level=1).splitlines()
    assert [line for line in lines if line.startswith("vgain")] == [
        "vgain0 g0 0 0", "vgain1 g1 0 {vdd}", "vgain2 g2 0 {vdd}", "vgain3 g3 0 0", "vgain4 g4 0 {vdd}"]
    assert "vhold_level0 hl0 0 {vdd}" in lines and "vhold_level1 hl1 0 0" in lines
    assert not any(line.startswith(("vgain", "vhold_level")) for line in control_inputs(1.8, 5, 16, None).splitlines())
    for gain, hold_level in ((32, 0), (-1, 0), (3.0, 0), (True, 0), (5, 4)):
        with pytest.raises(SimulationError):
            control_inputs(1.8, 5, 16, None, gain=gain, hold_level=hold_level)


def test_control_inputs_refuse_an_odd_ratio():
    with pytest.raises(KeyError):
        control_inputs(1.8, band=0, ratio=15, release=3e-9)


def bench(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text("* no cells\n")
    return Bench(tmp_path, header, netlist)


def test_a_deck_prints_its_figures(tmp_path):
    figures = bench(tmp_path).run("divider", "v1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 3k", ["op", 'echo "vb = $&v(b)"'])
    assert figures["vb"] == pytest.approx(1.35)


def test_a_deck_with_an_unknown_cell_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench(tmp_path).run("broken", "v1 a 0 {vdd}\nx1 a 0 no_such_cell", ["op"])


def test_a_bench_needs_its_netlist(tmp_path):
    (tmp_path / "header.spice").write_text("")
    with pytest.raises(SimulationError):
        Bench(tmp_path, tmp_path / "header.spice", tmp_path / "missing.spice")


# loop bench

def deck_text(name, parameters=None, variables=None, state=None):
    body, commands = block_runs.block_deck(name, parameters, variables, state)
    return body + "\n".join(commands)


# every output of the bias cell whose block is not in a deck ends in that block's own input device (the
# osc bench's set), with the fine code at its top, so each mirror sees the drain voltage it has in the loop
BIAS_DECKS = {"pump_current": ("0", ["ip_a", "in_a", "in_buf"], False),
              "filter_values": ("0", ["ioff", "in_mon"], False),
              "detector": ("0", ["ip_a", "in_a", "in_buf"], False),
              "bias_settling": ("ref_clk", [], True),
              "settle": ("ref_clk", ["ioff", "in_mon"], True)}


def bias_lines(ref_clk, consumers, probe):
    nets = {"ref_clk": ref_clk, "ioff": "ioff_bias" if probe else "ioff", "vss": "0", "g0": "vdd", "g1": "vdd", "g2": "vdd"}
    ports = osc_decks.subckt_ports(ROOT / "cells" / "bias.spice", "bias")
    lines = ["xbias " + " ".join(nets.get(port, port) for port in ports) + " bias"]
    if probe:
        lines.append(osc_decks.IOFF_PROBE)
    return lines + osc_decks.bias_terminations(consumers).splitlines()


@pytest.mark.parametrize("name", sorted(BIAS_DECKS))
def test_block_decks_hold_the_bias_cell_on_its_ports_and_terminate_its_open_outputs(name):
    lines = deck_text(name).splitlines()
    start = [k for k, line in enumerate(lines) if line.startswith("xbias ")]
    assert len(start) == 1
    expected = bias_lines(*BIAS_DECKS[name])
    assert lines[start[0]:start[0] + len(expected)] == expected


def test_the_tuning_deck_holds_the_osc_bench_bias():
    lines = deck_text("tuning").splitlines()
    line = osc_decks.bias_line(osc_decks.subckt_ports(ROOT / "cells" / "bias.spice", "bias"))
    expected = [line, osc_decks.IOFF_PROBE] + osc_decks.bias_terminations(["ioff"]).splitlines()
    start = lines.index(line)
    assert lines[start:start + len(expected)] == expected
    for piece in (osc_decks.RECEIVER, osc_decks.OSCILLATOR):
        text = "\n".join(line for line in piece.strip().splitlines() if line)
        assert text in "\n".join(line for line in lines if line)


def test_bias_terminations_reject_an_unknown_output():
    assert {line.split()[1] for line in bias_lines("0", ["ip_a", "in_a", "in_buf"], False)[1:]} == {"ioff", "ip_b", "in_b", "in_mon"}
    with pytest.raises(SimulationError):
        osc_decks.bias_terminations(["ip_c"])


def test_every_deck_terminates_every_bias_output():
    decks = [deck_text(name) for name in BIAS_DECKS]
    bias_line = "xbias enable settle ref_clk ioff_bias ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vdd 0 bias"
    decks += [osc_decks.trip_deck(bias_line, True), osc_decks.settle_deck(bias_line, True, 0.85),
              osc_decks.osc_deck(bias_line, True, [(0, "vmid", 0.85)], "")]
    for deck in decks:
        nodes = {word for line in deck.splitlines() if line and not line.startswith((".", "*", "xbias"))
                 for word in line.split()[1:]}
        for output in osc_decks.BIAS_TERMINATIONS:
            assert output in nodes, output


# block decks as files

def test_a_block_deck_takes_its_parameters_and_control_variables():
    body, commands = block_runs.block_deck("v2i", {"control": "0.77418", "offset": "0.000126217"})
    lines = body.splitlines()
    assert ".param control=0.77418" in lines and ".param offset=0.000126217" in lines
    assert ".param control_step=10m" in lines
    assert "vctl vctrl 0 {control}" in lines
    assert commands[:2] == ["op", 'echo "vn_0 = $&v(vn)"']
    assert "set num_threads=1" not in commands and "quit" not in commands


def test_a_block_deck_reads_its_includes_beside_it():
    body, _ = block_runs.block_deck("settle", {"trim_start": "1.0000"})
    assert f".include {ROOT / 'benches' / 'clock_pin.spice'}" in body.splitlines()
    assert ".ic v(xdcc.vtrim)={trim_start}" in body.splitlines()


def test_the_settle_deck_measures_the_drift_cycles_that_the_script_reads():
    _, commands = block_runs.block_deck("settle")
    stop = block_runs.settle_stop()
    assert commands[0] == f"tran 0.5n {stop:.4e} 0 0.5n"
    for k in range(osc_decks.DRIFT_CYCLES):
        start = (osc_decks.SETTLE_CYCLES - osc_decks.DRIFT_CYCLES + k) / loop.F_REF
        assert f"meas tran ioff_{k} avg i(vioff) from={start:.4e} to={start + 1 / loop.F_REF:.4e}" in commands
        assert f'echo "ioff_cycle_{k} = $&ioff_{k}"' in commands


def test_the_bias_and_detector_decks_run_as_long_as_the_script_reads():
    _, commands = block_runs.block_deck("bias_settling")
    assert commands[0] == f"tran 0.5n {block_runs.BIAS_ENABLE + block_runs.BIAS_CYCLES / loop.F_REF:.4e} 0 0.5n"
    body, _ = block_runs.block_deck("bias_settling")
    high = block_runs.BIAS_ENABLE * 1e9
    assert f"venable enable 0 pwl(0 0 {high:.3f}n 0 {high + 0.05:.3f}n {{vdd}})" in body.splitlines()
    _, commands = block_runs.block_deck("detector")
    assert f"tran 5p {crossings.detector_stop():.4e} 0 5p" in commands


@pytest.mark.parametrize("parameters, variables", [({"no_such": "1"}, None), (None, {"no_such": "x"})])
def test_a_block_deck_without_the_named_parameter_fails(parameters, variables):
    with pytest.raises(SimulationError, match="no_such"):
        block_runs.block_deck("detector", parameters, variables)


def test_a_missing_or_malformed_block_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(block_runs, "BENCHES", tmp_path)
    with pytest.raises(SimulationError, match="cannot read"):
        block_runs.block_deck("absent")
    (tmp_path / "open.sp").write_text("open\nv1 a 0 1\n.end\n")
    with pytest.raises(SimulationError, match="control"):
        block_runs.block_deck("open")
    (tmp_path / "bare.sp").write_text("bare\n.param a=1\n.param a=2\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="open with"):
        block_runs.block_deck("bare")
    (tmp_path / "twice.sp").write_text("twice\n.param a=1\n.param a=2\n.control\n" + "\n".join(block_runs.PREAMBLE)
                                       + "\nop\nquit\n.endc\n.end\n")
    with pytest.raises(SimulationError, match="twice"):
        block_runs.block_deck("twice", {"a": "3"})
    with pytest.raises(SimulationError, match="settled state"):
        block_runs.block_deck("twice", state=".ic v(a)=1")


def test_settled_state_is_carried(tmp_path):
    path = tmp_path / "settled.ic"
    path.write_text(".ic v(vmid) = 0.9\n.ic v(xbias.filtered) = 1.0934\n.ic v(xdcc.vtrim) = 0.99\n.ic v(cp) = 0.5\n")
    state = block_runs.carried_state(path)
    assert state == {"xbias.filtered": 1.0934, "xdcc.vtrim": 0.99}
    assert block_runs.initial_conditions({"xbias.filtered": 1.0934}, prefix="xpll.") == ".ic v(xpll.xbias.filtered)=1.0934"
    path.write_text(".ic v(xdcc.vtrim) = 0.99\n")
    with pytest.raises(SimulationError, match="xbias"):
        block_runs.carried_state(path)
    path.write_text(".ic v(xbias.filtered) = garbage\n.ic v(xdcc.vtrim) = 0.99\n")
    with pytest.raises(SimulationError):
        block_runs.carried_state(path)


def settled_nodes(blocks=settling.CORE_BLOCKS):
    lines = [".ic v(vdd) = 1.8", ".ic v(ref_in) = 0", ".ic v(cp) = 0.78", ".ic v(vctrl) = 0.781", ".ic v(fb_p) = 0",
             ".ic v(phase) = 1234.5", ".ic v(nring.x) = 1", ".ic v(vp) = 1.1"]
    lines += [f".ic v({block}.node) = 0.5" for block in blocks]
    return "\n".join(lines) + "\n"


def test_core_state_names_the_nodes_inside_the_loop(tmp_path):
    path = tmp_path / "locked.ic"
    path.write_text(settled_nodes())
    state = settling.core_state(path)
    assert state["xpll.cp"] == 0.78 and state["xpll.vctrl"] == 0.781
    assert state["xpll.xbias.node"] == 0.5 and state["xpll.xfilter.node"] == 0.5
    # ports, the behavioural oscillator and the ring's bias stay out
    for name in ("xpll.vdd", "xpll.ref_in", "xpll.fb_p", "xpll.phase", "xpll.nring.x", "xpll.vp"):
        assert name not in state
    assert len(state) == 2 + len(settling.CORE_BLOCKS)


def test_core_state_refuses_a_missing_block_or_garbage(tmp_path):
    path = tmp_path / "locked.ic"
    path.write_text(settled_nodes([block for block in settling.CORE_BLOCKS if block != "xfilter"]))
    with pytest.raises(SimulationError, match="xfilter"):
        settling.core_state(path)
    path.write_text(settled_nodes().replace("v(cp) = 0.78", "v(cp) = nan?"))
    with pytest.raises(SimulationError):
        settling.core_state(path)
    path.write_text(settled_nodes().replace(".ic v(cp) = 0.78\n", ""))
    with pytest.raises(SimulationError, match="control voltage"):
        settling.core_state(path)


def test_core_lines_keep_the_transistor_blocks_of_the_top_level():
    lines = settling.core_lines(ROOT / "cells" / "bazlo.spice").splitlines()
    names = [line.split()[0] for line in lines]
    assert set(names) == set(settling.CORE_BLOCKS) | {"xv2i"}
    bias = next(line.split() for line in lines if line.startswith("xbias "))
    assert bias[1:5] == ["enable", "settle", "ref_clk", "ioff_bias"] and "ioff" not in bias
    assert "xv2i vctrl ioff enable vp vn vdd 0 v2i" in lines
    assert all(line.split()[-3:-1] == ["vdd", "0"] for line in lines)


NEW_TOP = """.subckt bazlo ref_in ref_clk fb_clk clk_p clk_n enable settle hold div_rst ratio0 ratio1 b0 b1 b2 vctrl_low
+ vctrl_high g0 g1 g2 g3 g4 hl0 hl1 fb_fast vdd vss
xdcc ref_in ref_clk ref_p ref_n vdd vss dcc
xpfd_a ref_p fb_p hold up_a upb_a dn_a dnb_a vdd vss pfd
xpfd_b ref_n fb_n hold up_b upb_b dn_b dnb_b vdd vss pfd
xpump_a up_a upb_a dn_a dnb_a cp vbuf ip_a in_a g3
+ g4 vdd vss pump
xpump_b up_b upb_b dn_b dnb_b cp vbuf ip_b in_b g3 g4 vdd vss pump
xbuffer cp vbuf in_buf g3 g4 vdd vss pump_buffer
* bias and filter
xbias enable settle ref_clk ioff ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown g0 g1 g2 vdd vss bias
xfilter cp vctrl hold hl0 hl1 enable vmid vup vdown vdd vss filter
xmonitor vctrl vlo vhi in_mon enable vctrl_low vctrl_high vdd vss window_monitor
xv2i vctrl ioff enable vp vn vdd vss v2i
xring vp vn enable b0 b1 b2 o1 o2 o3 vdd vss ring
xdivider o1 ratio0 ratio1 div_rst enable fb_p fb_n fb_clk fb_fast vdd vss divider
xout o2 enable clk_p clk_n vdd vss out_buffer
.ends
"""


def test_core_lines_follow_new_pins_and_refuse_a_missing_block(tmp_path):
    top = tmp_path / "bazlo.spice"
    top.write_text(NEW_TOP)
    lines = settling.core_lines(top).splitlines()
    assert "xpump_a up_a upb_a dn_a dnb_a cp vbuf ip_a in_a g3 g4 vdd 0 pump" in lines
    assert "xbias enable settle ref_clk ioff_bias ip_a in_a ip_b in_b in_buf in_mon vmid vlo vhi vup vdown g0 g1 g2 vdd 0 bias" in lines
    assert not any(line.startswith(("xring", "xdivider", "xout")) for line in lines)
    assert loop_base.top_instance(top).endswith("vctrl_high g0 g1 g2 g3 g4 hl0 hl1 fb_fast vdd 0 bazlo")
    assert loop_base.fast_load(top) == "xfast_load fb_fast vddl 0 clock_pins pins=1"
    top.write_text(NEW_TOP.replace("xfilter", "* xfilter"))
    with pytest.raises(SimulationError, match="xfilter"):
        settling.core_lines(top)
    top.write_text(NEW_TOP.replace("ref_clk ioff ip_a", "ref_clk ioff_x ip_a"))
    with pytest.raises(SimulationError, match="ioff"):
        settling.core_lines(top)


def test_logic_writes_keep_the_bias_wait():
    writes = settling.logic_writes(5, 22)
    assert writes[:2] == [(1, 5), (4, 22)]
    address, data = writes[-1]
    # enable, ratio 16, manual and no restart bit
    assert address == 0 and data & 1 and data >> 1 & 3 == 2 and data & 0x10 and not data & 0x08
    assert settling.logic_writes(5, 22, 12)[-1][1] >> 1 & 3 == 0
    assert [address for address, _ in settling.logic_writes(5)] == [1, 0]


def pin_table(ratio0, ratio1, band, vdd=1.8, release=100e-9, before=0.0, gain=21):
    t = np.arange(0, 300e-9, 1e-9)
    table = {"time": t}
    pins = [("ratio0", ratio0), ("ratio1", ratio1), ("b0", band & 1), ("b1", band & 2), ("b2", band & 4)]
    pins += [(f"g{bit}", gain >> bit & 1) for bit in range(5)]
    for pin, high in pins:
        table[f"v({pin})"] = np.where(t < release, before, vdd if high else 0.0)
    return table


@pytest.mark.parametrize("ratio0, ratio1, ratio", [(0, 1, 16), (1, 0, 14), (0, 0, 12)])
def test_driven_codes_read_the_logic_pins_after_release(ratio0, ratio1, ratio):
    assert settling.driven_codes(pin_table(ratio0, ratio1, 6, before=1.8), 1.8, 100e-9) == (ratio, 6, 21)
    assert settling.driven_codes(pin_table(ratio0, ratio1, 1, gain=10), 1.8, 100e-9) == (ratio, 1, 10)


def test_driven_codes_refuse_a_pin_that_moves_or_an_unknown_code():
    with pytest.raises(SimulationError, match="changes"):
        settling.driven_codes(pin_table(0, 1, 6, release=150e-9), 1.8, 100e-9)
    with pytest.raises(SimulationError, match="code 3"):
        settling.driven_codes(pin_table(1, 1, 6), 1.8, 100e-9)
    with pytest.raises(SimulationError):
        settling.driven_codes(pin_table(0, 1, 6), 1.8, 400e-9)
    with pytest.raises(KeyError):
        settling.driven_codes({key: value for key, value in pin_table(0, 1, 6).items() if key != "v(b2)"}, 1.8, 100e-9)


def pwl_points(deck, name):
    lines = deck.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith(f"{name} "))
    words = []
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].replace(")", " ").split()
    values = np.array([float(word) for word in words])
    return values[0::2], values[1::2]


def test_replay_deck_carries_vctrl_and_the_offset_current_from_the_release():
    t = np.linspace(0, 2e-6, 20001)
    table = {"time": t, "v(vctrl)": 0.8 + 0.05 * t / 2e-6, "i(vioff)": 120e-6 + 0 * t}
    release = 0.5e-6
    deck, start, length = settling.replay_deck(ROOT / "cells" / "bazlo.spice", table, release, 2e-6, 5, 16)
    assert start == pytest.approx(release - settling.REPLAY_LEAD)
    assert length == pytest.approx(2e-6 - start, abs=settling.REPLAY_GRID)
    times, vctrl = pwl_points(deck, "vctl")
    assert vctrl == pytest.approx(0.8 + 0.05 * (times + start) / 2e-6, abs=1e-6)
    _, ioff = pwl_points(deck, "iioff")
    assert ioff == pytest.approx(np.full(ioff.size, 120e-6))
    assert "iioff 0 ioff pwl(" in deck
    rst = next(line for line in deck.splitlines() if line.startswith("vrst "))
    fall = [float(word) for word in rst.split("pwl(")[1].rstrip(")").split()[2::2]]
    assert 0.5 * sum(fall) == pytest.approx(settling.REPLAY_LEAD)
    assert "vband0 b0 0 {vdd}" in deck and "vband1 b1 0 0" in deck and "vband2 b2 0 {vdd}" in deck
    assert "vratio1 ratio1 0 {vdd}" in deck and "vratio0 ratio0 0 0" in deck
    assert "xring vp vn enable b0 b1 b2 o1 o2 o3 vdd 0 ring" in deck.splitlines()
    divider = next(line.split() for line in deck.splitlines() if line.startswith("xdivider "))
    assert divider[1:9] == ["o1", "ratio0", "ratio1", "div_rst", "enable", "fb_p", "fb_n", "fb_clk"]


def test_oscillator_among_transistors():
    values = loop.behavioural.check_parameters(MODEL)
    lines = loop.behavioural.transistor_oscillator(values, 1.8, 16, "vioff", 125e-6, 1.1e4, 140e-12)
    assert "v(vctrl) + 11000 * (i(vioff) - 0.000125)" in lines
    assert "divider_delay=9.29e-10" in lines
    assert "out_high=1.8" in lines and "t_rise=1.4e-10" in lines
    with pytest.raises(loop.ModelError):
        loop.behavioural.transistor_oscillator(values, 1.8, 16, "vioff", 125.0, 1.1e4, 140e-12)
    with pytest.raises(loop.ModelError):
        loop.behavioural.transistor_oscillator(values, 1.8, 16, "vioff", 125e-6, -1.1e4, 140e-12)


def band_frequency(band, vctrl):
    return 1240e6 / (1 + 0.115 * (7 - band)) * (1 + 0.3 * (vctrl - 0.85))


WINDOW = {"vmid": 0.85, "trip_low": 0.54, "trip_high": 1.17}
GRID = [0.56, 0.7, 0.85, 1.0, 1.15]


def stepped_bands(monkeypatch, every_band):
    """Runs and cases that oscillator_steps hands to the stepped runs, with band_frequency's bands."""
    window = {"v_low": 0.56, "v_high": 1.15, "vmid": 0.85, "inputs": {}}
    monkeypatch.setattr(block_runs.osc_decks, "carried_state", lambda path: ("", {}))
    monkeypatch.setattr(block_runs.osc_decks, "check_inputs", lambda held, running: None)
    runs = []

    def stepped_run(bench, name, bias_line, cases, state):
        runs.append((name, cases))
        return {"name": name}

    def step_table(table, window, cases):
        return [{"band": band, "label": label, "vctrl": vctrl, "frequency": band_frequency(band, vctrl)}
                for band, label, vctrl in cases]

    monkeypatch.setattr(block_runs, "stepped_run", stepped_run)
    monkeypatch.setattr(block_runs.osc_figures, "step_table", step_table)
    result = block_runs.oscillator_steps(None, window, "", "settled.ic", every_band)
    return runs, result


def test_oscillator_steps_cover_every_band_for_the_model(monkeypatch):
    runs, (tables, steps) = stepped_bands(monkeypatch, True)
    assert len(runs) == block_runs.STEP_RUNS
    assert sorted({case[0] for _, cases in runs for case in cases}) == list(range(8))
    assert len(steps) == 40 and [step["band"] for step in steps] == sorted(step["band"] for step in steps)


def test_oscillator_steps_step_the_lock_band_and_its_neighbours_for_the_loop(monkeypatch):
    runs, (tables, steps) = stepped_bands(monkeypatch, False)
    # band 5 is nearest 1 GHz at vmid
    assert runs[0][0] == "osc_vmid" and [case[0] for case in runs[0][1]] == list(range(8))
    assert {case[1] for case in runs[0][1]} == {"vmid"}
    assert sorted({case[0] for _, cases in runs[1:] for case in cases}) == [4, 5, 6]
    assert len(tables) == 1 + block_runs.STEP_RUNS and len(tables[0][1]) == 8
    for band in range(8):
        labels = {step["label"] for step in steps if step["band"] == band}
        assert labels == ({"low", "vmid_m150", "vmid", "vmid_p150", "high"} if band in (4, 5, 6) else {"vmid"})


def test_lock_band_from_the_band_table():
    band, vctrl, kvco = block_runs.lock_band(GRID, [[band_frequency(b, v) for v in GRID] for b in range(8)], WINDOW)
    centre = band_frequency(5, 0.85)
    assert band == 5
    assert vctrl == pytest.approx(0.85 + (1e9 / centre - 1) / 0.3, abs=1e-4)
    assert kvco == pytest.approx(0.3 * centre, rel=1e-4)


def test_lock_band_needs_a_vmid_column_and_a_reachable_band():
    table = [[band_frequency(b, v) for v in GRID] for b in range(8)]
    with pytest.raises(SimulationError, match="vmid"):
        block_runs.lock_band(GRID, table, dict(WINDOW, vmid=0.86))
    with pytest.raises(SimulationError, match="does not reach"):
        block_runs.lock_band(GRID, [[f / 2 for f in row] for row in table], WINDOW)


def ring_run(offset, slope, band_periods, vdd=1.8, step=5e-12, per_band=5):
    """o1 and fb_p of a stepped run with five steps a band, fb_p offset + slope * period after every 14th o1 rise."""
    periods = [value for value in band_periods for _ in range(per_band)]
    starts = [block_runs.osc_schedule.segment(k)[0] for k in range(len(periods))]
    t = np.arange(0, block_runs.osc_schedule.stop(len(periods)), step)
    period = np.array(periods)[np.clip(np.searchsorted(starts, t, "right") - 1, 0, None)]
    phase = np.cumsum(step / period)
    o1 = vdd / 2 * (1 - np.cos(2 * np.pi * (phase + 0.25)))
    rises = np.interp(np.arange(1, int(phase[-1])), phase, t)
    fb = np.zeros(t.size)
    for edge in rises[::14]:
        local = period[np.searchsorted(t, edge)]
        fb[(t >= edge + offset + slope * local) & (t < edge + offset + slope * local + 5e-9)] = vdd
    steps = [{"band": k // per_band, "frequency": 1 / value} for k, value in enumerate(periods)]
    return {"time": t, "v(o1)": o1, "v(fb_p)": fb}, steps


PERIODS = [1.4e-9, 1.3e-9, 1.2e-9, 1.1e-9, 1.0e-9, 0.9e-9, 0.8e-9, 0.7e-9]


@pytest.mark.parametrize("offset, slope", [(0.4e-9, 0.6), (1.0e-9, 0.0), (0.2e-9, 0.3)])
def test_divider_delay_longer_than_a_ring_period(offset, slope):
    table, steps = ring_run(offset, slope, PERIODS)
    assert block_runs.divider_delay([(table, steps)], 1.8) == pytest.approx(offset + slope * 1e-9, abs=10e-12)


def test_divider_delay_over_runs_of_two_bands():
    # each run holds two bands, and the fit needs the periods of all four
    runs = [ring_run(0.4e-9, 0.6, PERIODS[k:k + 2]) for k in range(0, len(PERIODS), 2)]
    assert block_runs.divider_delay(runs, 1.8) == pytest.approx(0.4e-9 + 0.6 * 1e-9, abs=10e-12)


def test_divider_delay_needs_feedback_edges():
    table, steps = ring_run(0.4e-9, 0.6, PERIODS)
    table["v(fb_p)"] = np.zeros(table["time"].size)
    with pytest.raises(measure.MeasureError):
        block_runs.divider_delay([(table, steps)], 1.8)


def test_step_groups_split_by_band_in_serpentine_order():
    cases = block_runs.osc_schedule.cases(0.55, 1.15, 0.85)
    groups = block_runs.step_groups(cases, 4)
    assert [sorted({band for band, _, _ in group}) for group in groups] == [[0, 1], [2, 3], [4, 5], [6, 7]]
    assert [case for group in groups for case in group] == cases
    assert groups[1][0][2] == 1.15 and groups[1][-1][2] == 1.15


def test_step_groups_never_give_an_empty_run():
    cases = block_runs.osc_schedule.cases(0.55, 1.15, 0.85)
    assert [len(group) for group in block_runs.step_groups(cases, 3)] == [15, 15, 10]


MODEL = {"band_vctrl": GRID, "band_freq": [[band_frequency(b, v) for v in GRID] for b in range(8)],
         "icp_up": 32e-6, "icp_dn": 32e-6, "reset_delay": 240e-12, "divider_delay": 1e-9, "corrector_delay": 2.8e-9,
         "r1": 1e4, "c1": 3e-11, "c2": 2e-12, "r3": 1e4, "c3": 4e-13, "tau_bias": 15e-6, "tau_settle": 0.2e-6,
         "vmid": 0.85, "vctrl_low": 0.54, "vctrl_high": 1.17, "f_ref": 62.5e6, "charge_gain": 1.0, "tau_tuning": 0.5e-9}
BLOCKS = {"ratio": 16, "f_band": [1e9] * 8, "band": 5, "v_start": 0.85, "kvco": 300e6, "icp_up": 32e-6,
          "icp_dn": 32e-6, "r1": 1e4, "c1": 3e-11, "c2": 2e-12, "r3": 1e4, "c3": 4e-13, "dcc_delay": 3.2e-9,
          "dcc_state": {"vtrim": 0.9}, "reset_delay": 374e-12, "ref_threshold": None, "fb_threshold": None,
          "zero_error_charge": -5.7e-15, "detector_code": 16, "ioff": 125e-6, "ioff_shift": 1.1e4,
          "bias_state": {"xbias.filtered": 1.1}, "model": MODEL}


def test_preset_gain_takes_the_code_of_the_nearest_count_difference():
    # band 5 spans 0.15 of 1008 MHz over the 0.5 V between the hold levels: 19.36 counts in 64 cycles at ratio 16
    exact = 64 * 0.3 * 0.5 * band_frequency(5, 0.85) / 8 / 62.5e6
    target = loop.calibration.gain_target()
    assert loop.preset_gain(MODEL, 5) == loop.calibration.gain_code(round(exact), target)[0]
    with pytest.raises(SimulationError, match="band 0"):
        loop.preset_gain(MODEL, 0)


def model_mode(monkeypatch, tmp_path, lock_time):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(loop.Bench, "from_environment", classmethod(lambda cls: bench(tmp_path)))
    monkeypatch.setattr(block_runs, "measure_blocks", lambda *_, **__: BLOCKS)
    monkeypatch.setattr(loop, "transistor_loop", lambda *_: pytest.fail("the model mode ran the transistor loop"))
    monkeypatch.setattr(loop, "two_runs", lambda *_: pytest.fail("the model mode ran the settling run"))
    monkeypatch.setattr(loop.behavioural, "lock_time", lock_time)


def test_model_mode_prints_the_model_figures(monkeypatch, capsys, tmp_path):
    runs = [{"ratio": ratio, "lock_us": lock, "band": 5, "vctrl": 0.9} for ratio, lock in ((12, 6.2), (14, 6.9), (16, 6.5))]
    model_mode(monkeypatch, tmp_path, lambda *_: {"lock_us": 6.9, "runs": runs, "cpu_s": 20.0})
    loop.main(["--model"])
    printed = capsys.readouterr().out
    sweep = loop.behavioural.loop_sweep(MODEL)
    assert f"bw_min_mhz = {sweep['bw_min_mhz']:.6g}" in printed
    assert f"pm_min_deg = {sweep['pm_min_deg']:.6g}" in printed
    assert "lock_us = 6.9" in printed
    assert "reset_delay_ps = 374" in printed
    assert "divider_delay_ns = 1" in printed
    assert "cpu_s = " in printed


def test_model_mode_prints_bandwidth_when_a_cold_start_fails(monkeypatch, capsys, tmp_path):
    def refuse(*_):
        raise loop.ModelError("ratio 12: no lock within 14.0 us (band 2, cal_fail 1)")
    model_mode(monkeypatch, tmp_path, refuse)
    with pytest.raises(loop.ModelError, match="cold start: ratio 12"):
        loop.main(["--model"])
    printed = capsys.readouterr().out
    assert "bw_min_mhz = " in printed and "pm_min_deg = " in printed
    assert "lock_us" not in printed
    assert "cpu_s = " in printed


def test_model_mode_refuses_a_parameter_set_with_a_key_missing(monkeypatch, tmp_path):
    model_mode(monkeypatch, tmp_path, lambda *_: pytest.fail("cold start with a key missing"))
    monkeypatch.setitem(BLOCKS, "model", {key: value for key, value in MODEL.items() if key != "divider_delay"})
    with pytest.raises(loop.ModelError, match="divider_delay"):
        loop.main(["--model"])


def test_model_comparison_starts_at_the_run_own_first_feedback_edge(monkeypatch, capsys, tmp_path):
    period = 1 / loop.F_REF
    ref_p = 3e-9 + np.arange(140) * period
    fb_p = np.concatenate([[5e-9], ref_p[1:] + 1e-9 * np.exp(-np.arange(1, 140) / 30)])
    edges = {"ref_p": ref_p, "ref_n": ref_p + period / 2, "fb_p": fb_p, "fb_n": fb_p + period / 2}
    cell_a = measure.phase_error(ref_p, fb_p[1:])
    cell_b = measure.phase_error(ref_p + period / 2, fb_p[1:] + period / 2)
    seen = {}

    def phase_step(values, band, vctrl, reference, first_fb_phase, t_end, folder, ratio, f_start, gain):
        seen.update(band=band, vctrl=vctrl, reference=reference, phase=first_fb_phase, ratio=ratio, gain=gain)
        origin = loop_base.RELEASE + 1e-9 - loop_base.MODEL_LEAD
        # cell a 20 ps late of the transistors throughout, cell b exact
        return {"a": (cell_a[0] - origin, cell_a[1] + 20e-12), "b": (cell_b[0] - origin, cell_b[1])}, 1.5

    monkeypatch.setattr(loop.behavioural, "phase_step", phase_step)
    bench_ = bench(tmp_path)
    edges["fb_p"] = np.concatenate([[loop_base.RELEASE + 1e-9], fb_p[1:]])
    errors = loop_base.compare_model(bench_, {"model": MODEL, "band": 5, "v_start": 0.9, "gain": 17}, edges, cell_a, cell_b,
                                1e9)
    printed = capsys.readouterr().out
    first = abs(cell_a[1][0])
    assert f"model_err_a_pct = {20e-12 / first * 100:.6g}" in printed
    assert "model_err_b_pct = 0" in printed
    assert errors == pytest.approx({"a": 20e-12 / first * 100, "b": 0.0})
    assert seen["band"] == 5 and seen["ratio"] == 16 and seen["gain"] == 17 and seen["phase"] == pytest.approx(2.0)
    origin = loop_base.RELEASE + 1e-9 - loop_base.MODEL_LEAD
    assert seen["reference"]["a"][0] == pytest.approx(ref_p[ref_p - origin > 0.6e-9][0] - origin)
    assert seen["reference"]["b"][0] == pytest.approx(ref_p[0] + period / 2 - origin)
    assert bench_.cpu == 1.5


def test_model_comparison_needs_a_feedback_edge_after_release():
    with pytest.raises(SimulationError, match="no fb_p edge"):
        loop_base.model_origin({"fb_p": np.array([1e-9, 2e-9]), "ref_p": np.array([1e-9, 17e-9])})


def test_model_origin_leads_a_reference_edge_ahead_of_the_feedback():
    # feedback 4.5 ns behind the first reference edge after release, as the logic's restart leaves it
    edges = {"fb_p": np.array([2e-9, 1.1265e-6]), "ref_p": np.array([1.106e-6, 1.122e-6, 1.138e-6])}
    origin, feedback = loop_base.model_origin(edges, 1.121e-6)
    assert origin == pytest.approx(1.122e-6 - loop_base.MODEL_LEAD) and feedback == pytest.approx(1.1265e-6)
    edges["fb_p"] = np.array([2e-9, 1.1215e-6])
    assert loop_base.model_origin(edges, 1.121e-6) == pytest.approx((1.1215e-6 - loop_base.MODEL_LEAD, 1.1215e-6))


@pytest.mark.parametrize("delay, edge", [(0.6e-9, 48.6e-9), (5e-9, 37e-9), (2.9e-9, 50.9e-9), (3.1e-9, 35.1e-9)])
def test_register_writes_start_on_the_third_ref_clk_edge_after_reset(delay, edge):
    assert settling.first_write_edge(delay, 3e-9) == pytest.approx(edge)


def logic_table(release, enable, locked, vdd=1.8, stop=2e-6):
    t = np.arange(0, stop, 0.1e-9)
    return {"time": t, "v(div_rst)": np.where(t < release, vdd, 0.0), "v(enable)": np.where(t < enable, 0.0, vdd),
            "v(hold)": np.where(t < release, vdd, 0.0), "v(locked)": np.where(t < 1.5e-6, 0.0, vdd * locked)}


@pytest.mark.parametrize("locked", [0, 1])
def test_logic_release_and_locked(locked):
    release, enabled, seen = settling.logic_release(logic_table(120e-9, 66e-9, locked), 1.8)
    assert release == pytest.approx(120e-9, abs=0.1e-9)
    assert enabled == pytest.approx(66e-9, abs=0.1e-9)
    assert seen == locked


def test_logic_that_never_releases_the_divider_fails():
    with pytest.raises(SimulationError, match="never"):
        settling.logic_release(logic_table(3e-6, 66e-9, 1), 1.8)
    with pytest.raises(SimulationError, match="never"):
        settling.logic_release(logic_table(120e-9, 150e-9, 1), 1.8)


def test_trimmed_state_moves_the_filter_only():
    state = {"xpll.cp": 0.83, "xpll.vctrl": 0.831, "xpll.vbuf": 0.829, "xpll.xfilter.zero": 0.828,
             "xpll.xfilter.hold_b": 1.8, "xpll.xpump_a.srcp": 1.07, "xpll.xbuffer.tail": 0.47,
             "xpll.xbias.filtered": 1.07, "xpll.ref_p": 0.01}
    trimmed = loop.trimmed_state(state, -0.05)
    assert trimmed["xpll.cp"] == pytest.approx(0.78) and trimmed["xpll.vctrl"] == pytest.approx(0.781)
    assert trimmed["xpll.vbuf"] == pytest.approx(0.779) and trimmed["xpll.xfilter.zero"] == pytest.approx(0.778)
    assert trimmed["xpll.xfilter.hold_b"] == 1.8 and trimmed["xpll.xbias.filtered"] == 1.07
    assert "xpll.xpump_a.srcp" not in trimmed and "xpll.xbuffer.tail" not in trimmed
    assert state["xpll.cp"] == 0.83


def source_rises(line, vdd):
    values = np.array([float(word) for word in line.split("pwl(")[1].rstrip(")").split()])
    t, v = values[0::2], values[1::2]
    return measure.crossings(t, v, vdd / 2, "rise")


def test_stepped_source_moves_the_later_edges():
    line = loop.stepped_source(3e-9, 1.8, 12, 5, 60e-12)
    rises = source_rises(line, 1.8)
    nominal = 3e-9 + loop_base.SOURCE_EDGE / 2 + np.arange(12) / loop.F_REF
    assert rises.size == 12
    assert np.allclose(rises[:5], nominal[:5], atol=1e-15)
    assert np.allclose(rises[5:], nominal[5:] + 60e-12, atol=1e-15)

    # the pulse keeps the loop deck's shape
    falls = measure.crossings(*[np.array([float(w) for w in line.split("pwl(")[1].rstrip(")").split()])[k::2]
                                for k in (0, 1)], 0.9, "fall")
    assert np.allclose(falls - rises, loop_base.SOURCE_EDGE + loop_base.SOURCE_HIGH, atol=1e-15)


def test_check_source_turns_the_lag_into_a_lead():
    # feedback edges placed CHECK_ERROR after the first reference edges, as check_run places them
    rises = source_rises(loop.check_source(3e-9, 1.8), 1.8)
    feedback = rises[0] + loop.CHECK_ERROR + np.arange(loop.CHECK_PERIODS) / loop.F_REF
    errors = feedback - rises[:loop.CHECK_PERIODS]
    assert np.allclose(errors[:loop.CHECK_SWAP], loop.CHECK_ERROR, atol=1e-15)
    assert np.allclose(errors[loop.CHECK_SWAP:], -loop.CHECK_ERROR, atol=1e-15)


def test_static_state_drops_the_logic_outputs(tmp_path):
    path = tmp_path / "locked.ic"
    path.write_text(".ic v(cp) = 0.7374\n.ic v(phase) = 2994.83\n.ic v(locked) = 1.71\n.ic v(cal_fail) = 0\n"
                    ".ic v(xpfd_a.up_n) = 1.71\n.ic v(fbp) = -0.889\n.ic v(b0) = 1.71\n")
    assert settling.static_state(path) == {"cp": 0.7374, "phase": 2994.83, "xpfd_a.up_n": 1.71}


def test_static_state_needs_the_loop_state(tmp_path):
    path = tmp_path / "locked.ic"
    path.write_text(".ic v(cp) = 0.7374\n")
    with pytest.raises(loop.SimulationError):
        settling.static_state(path)
    path.write_text("")
    with pytest.raises(loop.SimulationError):
        settling.static_state(path)
    path.write_text(".ic v(cp) = 0.7374\n.ic v(phase) = nan-ish\n")
    with pytest.raises(loop.SimulationError, match="no number"):
        settling.static_state(path)


def test_control_inputs_without_a_release_leave_the_divider_running():
    lines = control_inputs(1.8, band=5, ratio=16, release=None).splitlines()
    assert "vrst div_rst 0 0" in lines
    assert "vband0 b0 0 {vdd}" in lines and "vband1 b1 0 0" in lines and "vband2 b2 0 {vdd}" in lines
    assert "vhold hold 0 0" in lines and "vsettle settle 0 0" in lines


@pytest.mark.parametrize("slope", [5.06e3, -1.8e3])
def test_vctrl_slope_reads_the_tail_in_mv_per_us(slope):
    t = np.linspace(0, 3e-6, 3001)
    # a ramp over the last half microsecond only, after a step that an average over the run would see
    vctrl = 0.8 + np.where(t > 2.4e-6, slope * (t - 2.4e-6), -0.01)
    assert loop_base.vctrl_slope(t, vctrl, 0.5e-6) == pytest.approx(slope * 1e-3, rel=1e-6)
