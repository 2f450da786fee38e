import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import block_runs  # noqa: E402
import detector_pair  # noqa: E402
from detector_pair import PERIOD, Cycle  # noqa: E402
from spice import SimulationError  # noqa: E402

OFFSETS = {"p_fall": 8e-9, "n_rise": 8.03e-9, "n_fall": 0.03e-9, "driver": 80e-12}
RISE = {"p": 60e-12, "n": 60e-12}
VDD = 1.8


def test_cycles_refuse_a_lag_duty_or_slowing_out_of_range():
    assert Cycle(20e-12).lag == 20e-12
    for lag, duty, slow in ((5e-9, 0.5, 1.0), (float("nan"), 0.5, 1.0), (0.0, 0.9, 1.0), (0.0, 0.5, 0.5)):
        with pytest.raises(SimulationError):
            Cycle(lag, duty, slow)


def test_pair_deck_places_each_reference_edge_ahead_of_its_feedback_edge_by_the_lag():
    cycles = [Cycle(0.0), Cycle(20e-12), Cycle(-20e-12, duty=0.49), Cycle(0.0, slow=3.0)]
    deck, fb_rises, reference = detector_pair.pair_deck(cycles, OFFSETS, RISE, 0.85, 0b10110, VDD)
    assert np.diff(fb_rises) == pytest.approx([PERIOD] * 3)
    for k, cycle in enumerate(cycles):
        assert reference[2 * k] == pytest.approx(fb_rises[k] - cycle.lag - OFFSETS["driver"])
        assert reference[2 * k + 1] - reference[2 * k] == pytest.approx(cycle.duty * PERIOD)
    lines = deck.splitlines()
    # the corrector's own drivers, both pumps at the code, the filter node held
    for line in detector_pair.corrector_drivers():
        assert line in lines
    assert "vg3 g3 0 0" in lines and "vg4 g4 0 {vdd}" in lines
    assert "vcp cp 0 0.85000" in lines
    bias = [line for line in lines if line.startswith("xbias ")][0].split()
    ports = detector_pair.osc_decks.subckt_ports(detector_pair.BIAS_CELL, "bias")
    nets = dict(zip(ports, bias[1:]))
    assert (nets["g0"], nets["g1"], nets["g2"]) == ("0", "vdd", "vdd")
    # the slow cycle's source edges are three times as long
    first = lines.index("vp2 p2 0 pwl(")
    points = []
    for line in lines[first + 1:]:
        if line == "+ )":
            break
        points += line[2:].split()
    times = [float(word) for word in points[2::2]]
    widths = np.diff(times)[::2]
    assert widths[-1] == pytest.approx(3 * widths[0], rel=1e-3)


def square(t, rises, falls):
    v = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        v[(t >= rise) & (t < fall)] = VDD
    return v


def pulse_current(t, times, charges, width=0.2e-9):
    current = np.zeros_like(t)
    for time, charge in zip(times, charges):
        current[(t >= time) & (t < time + width)] += charge / width
    return current


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")
    return path


def synthetic_run(cycles, charges_a, charges_b):
    deck, fb_rises, reference = detector_pair.pair_deck(cycles, OFFSETS, RISE, 0.85, 16, VDD)
    t = np.arange(0, reference[-1] + PERIOD, 1e-12)
    ref_rises, ref_falls = reference[0::2], reference[1::2]
    table = {"time": t, "v(ref_p)": square(t, ref_rises, ref_falls),
             "v(ref_n)": square(t, ref_falls, [rise + PERIOD for rise in ref_rises]),
             "v(fb_p)": square(t, fb_rises, [rise + OFFSETS["p_fall"] for rise in fb_rises]),
             "i(vq_a)": pulse_current(t, ref_rises, charges_a), "i(vq_b)": pulse_current(t, ref_falls, charges_b)}
    table["v(fb_n)"] = table["v(fb_p)"]
    return table, fb_rises, reference


def test_read_cycles_gives_each_cell_its_own_charge_and_the_measured_lag(tmp_path):
    cycles = [Cycle(0.0), Cycle(20e-12), Cycle(-20e-12)]
    charges_a, charges_b = [1e-15, 3e-15, -2e-15], [0.5e-15, -4e-15, 2.5e-15]
    table, fb_rises, reference = synthetic_run(cycles, charges_a, charges_b)
    _, found = detector_pair.read_cycles(write_table(tmp_path / "run.txt", table), cycles, fb_rises, reference, VDD)
    assert [cycle["lag"] for cycle in found] == pytest.approx([OFFSETS["driver"] + lag for lag in (0, 20e-12, -20e-12)],
                                                             abs=2e-12)
    assert [cycle["a"] for cycle in found] == pytest.approx(charges_a, rel=1e-2)
    assert [cycle["b"] for cycle in found] == pytest.approx(charges_b, rel=1e-2)

    # a cycle whose reference edge is missing fails
    table["v(ref_p)"][t_index(table, reference[2]):] = 0.0
    with pytest.raises(SimulationError, match="cycle 1"):
        detector_pair.read_cycles(write_table(tmp_path / "cut.txt", table), cycles, fb_rises, reference, VDD)


def t_index(table, time):
    return int(np.searchsorted(table["time"], time - 1e-9))


def test_detector_takes_the_slope_from_late_minus_early_of_both_cells(monkeypatch, tmp_path):
    # cell A 1.2 times and cell B 1.4 times 30 uA over 40 ps of lag, about offsets of their own
    gain_a, gain_b, current = 1.2, 1.4, 30e-6
    cycles = block_runs.detector_cycles(False)
    lags = [cycle.lag for cycle in cycles]
    charges_a = [0.2e-15 + gain_a * current * lag for lag in lags]
    charges_b = [-0.1e-15 + gain_b * current * lag for lag in lags]
    table, fb_rises, reference = synthetic_run(cycles, charges_a, charges_b)
    # UP and DN pulses of 300 ps that overlap by 250 ps in every cycle
    t = table["time"]
    table["v(up_a)"] = square(t, [rise for rise in reference[0::2]], [rise + 300e-12 for rise in reference[0::2]])
    table["v(dn_a)"] = square(t, [rise + 50e-12 for rise in reference[0::2]],
                              [rise + 300e-12 for rise in reference[0::2]])
    table["v(up_b)"], table["v(dn_b)"] = table["v(up_a)"], table["v(dn_a)"]
    columns = detector_pair.COLUMNS + detector_pair.OUTPUTS
    path = write_table(tmp_path / "run.txt", {name: table[name] for name in columns})
    table, found = detector_pair.read_cycles(path, cycles, fb_rises, reference, VDD, columns)
    monkeypatch.setattr(detector_pair, "pair_run", lambda *args, **kwargs: (table, found))

    reset_delay, charge, slope, levels = block_runs.detector(None, VDD, 0.85, 16, (OFFSETS, RISE), False)
    assert reset_delay == pytest.approx(250e-12, abs=2e-12)
    assert charge == pytest.approx(charges_a[1], rel=1e-2)
    assert slope == pytest.approx(0.5 * (gain_a + gain_b) * current, rel=2e-2)
    assert levels == {}
    assert block_runs.charge_gain(slope, current) == pytest.approx(1.3, rel=2e-2)


def test_lock_code_is_the_code_of_the_nearest_count_difference():
    # a linear band of 300 MHz/V at 1008 MHz: 19.35 counts over the hold levels in 64 cycles at ratio 16
    curves = [(1008e6, 300e6, 0.0, 0.55, 1.15)] * 8
    exact = 64 * 300e6 * 0.5 / 8 / 62.5e6
    code = block_runs.lock_code(curves, 0.85, 5)
    target = block_runs.calibration.gain_target()
    assert code == block_runs.calibration.gain_code(round(exact), target)[0]
    # a steeper band gets a lower code
    steep = [(1008e6, 600e6, 0.0, 0.55, 1.15)] * 8
    assert block_runs.lock_code(steep, 0.85, 5) < code


def test_input_level_reads_each_input_against_its_own_output():
    # ref_p ramps over 100 and 300 ps, fb_p over 60 and 180 ps; UP answers ref at 1.1 V and DN answers fb at 0.8 V,
    # each 70 ps after its input crosses
    t = np.arange(0, 40e-9, 1e-12)
    table = {"time": t}
    fast, slow = {"ref_p": 5e-9, "fb_p": 5.01e-9}, {"ref_p": 25e-9, "fb_p": 25.01e-9}
    for wave, output, widths, level in (("v(ref_p)", "v(up_a)", (100e-12, 300e-12), 1.1),
                                        ("v(fb_p)", "v(dn_a)", (60e-12, 180e-12), 0.8)):
        key = wave[2:-1]
        v, out = np.zeros_like(t), np.zeros_like(t)
        for cycle, width in ((fast, widths[0]), (slow, widths[1])):
            start = cycle[key] - 0.5 * width
            v += np.clip((t - start) / width, 0, 1) * VDD * (t < cycle[key] + 5e-9)
            crossing = start + level / VDD * width
            out[(t >= crossing + 70e-12) & (t < crossing + 1e-9)] = VDD
        table[wave], table[output] = v, out
    # the 1 ps grid of the outputs leaves about 10 mV of resolution
    assert block_runs.input_level(table, fast, slow, "ref", VDD) == pytest.approx(1.1, abs=0.02)
    assert block_runs.input_level(table, fast, slow, "fb", VDD) == pytest.approx(0.8, abs=0.02)
    # an output that never answers fails
    table["v(up_a)"] = np.zeros_like(t)
    with pytest.raises(SimulationError, match="no v\\(up_a\\) edge"):
        block_runs.input_level(table, fast, slow, "ref", VDD)


def test_pair_run_passes_a_run_that_ends_at_its_printed_stop(tmp_path):
    # the spur bench's tt sample 3 ended at the stop that the deck printed, 0.5 ps short of the unrounded one
    cycles = [Cycle(-90e-12, 0.49), Cycle(-30e-12, 0.49), Cycle(60e-12, 0.51), Cycle(114.6e-12, 0.51)]
    table, fb_rises, reference = synthetic_run(cycles, [1e-15] * 4, [-1e-15] * 4)

    class Bench:
        def path(self, name):
            return tmp_path / name

        def run(self, name, deck, commands):
            stop = float(commands[0].split()[2])
            kept = table["time"] <= stop
            ended = {key: np.append(values[kept], values[kept][-1]) for key, values in table.items()}
            ended["time"][-1] = stop
            write_table(tmp_path / f"{name}.txt", ended)

    _, found = detector_pair.pair_run(Bench(), "detector", cycles, OFFSETS, RISE, 0.85, 16, VDD)
    assert [cycle["duty"] for cycle in found] == [0.49, 0.49, 0.51, 0.51]
