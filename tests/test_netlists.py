import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import block_runs  # noqa: E402
import loop  # noqa: E402
import settling  # noqa: E402
import loop_base  # noqa: E402
import osc_decks  # noqa: E402
import osc_schedule  # noqa: E402

CASES = Path(__file__).parent / "cases"
CELLS = sorted((ROOT / "cells").glob("*.spice"))
KIT_DEVICE = "sky130_fd_pr__"
KIT_CELL = "sky130_fd_sc_hd__"
BENCH_ELEMENTS = set("vrcx")


class Netlist:
    """Subcircuits and top-level elements of SPICE text, with the includes it names inside the project."""

    def __init__(self):
        self.subcircuits = {}
        self.origin = {}
        self.top = []

    def read(self, path):
        self.parse(Path(path).read_text(), Path(path))
        return self

    def parse(self, text, origin):
        current = None
        control = False
        for line in logical_lines(text):
            words = tokens(line)
            keyword = words[0]
            if control:
                control = keyword != ".endc"
            elif keyword == ".control":
                control = True
            elif keyword == ".subckt":
                name = words[1]
                if name in self.subcircuits:
                    raise ValueError(f"{origin}: subcircuit {name} defined twice")
                current = name
                self.subcircuits[name] = []
                self.origin[name] = origin
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(f"{origin}: .ends outside a subcircuit")
                current = None
            elif keyword == ".include":
                path = Path(words[1].strip("'\""))
                if not path.is_file():
                    raise ValueError(f"{origin}: included file {path} is missing")
                if ROOT in path.resolve().parents:
                    self.parse(path.read_text(), path)
            elif keyword.startswith("."):
                if current is not None and keyword not in (".param",):
                    self.subcircuits[current].append(words)
            else:
                (self.top if current is None else self.subcircuits[current]).append(words)
        if current is not None:
            raise ValueError(f"{origin}: subcircuit {current} has no .ends")
        return self


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line.lower().startswith((".include", ".lib")):
            line = line.lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def tokens(line):
    # whitespace inside braces or parentheses does not split a token
    words, depth, word = [], 0, ""
    for character in line:
        depth += character in "({"
        depth -= character in ")}"
        if character.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if word:
        words.append(word)
    return words


def instance(words):
    positional = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return positional[1:-1], positional[-1], parameters


def subcircuit_faults(netlist, cells):
    """Every element of a project subcircuit that is not a kit device, a project instance or a cw_ capacitor."""
    faults = []
    for name, elements in netlist.subcircuits.items():
        in_cell = name in cells
        for words in elements:
            element = words[0]
            where = f"{name}: {element}"
            if element.startswith("."):
                faults.append(f"{where} statement inside a subcircuit")
            elif element[0] == "x":
                _, target, parameters = instance(words)
                if target.startswith(KIT_DEVICE):
                    continue
                if target.startswith(KIT_CELL) and not in_cell:
                    continue
                if target in (cells if in_cell else netlist.subcircuits):
                    if "m" in parameters:
                        faults.append(f"{where} m= on a project subcircuit")
                    continue
                faults.append(f"{where} instance of {target}, neither a kit device nor a project subcircuit")
            elif element[0] == "c" and element.startswith("cw_"):
                continue
            else:
                faults.append(f"{where} element other than a kit device or a cw_ capacitor")
    return faults


def top_faults(netlist, cells):
    """Top-level elements of a whole-loop deck that touch the IP other than at its ports from the bench."""
    faults = []
    used = {instance(words)[1] for name in cells for words in netlist.subcircuits[name] if words[0][0] == "x"}
    tops = set(cells) - used
    ip = [words for words in netlist.top if words[0][0] == "x" and instance(words)[1] in tops]
    if len(ip) != 1:
        return [f"{len(ip)} IP instances at the top level, one expected"]
    ports = set(instance(ip[0])[0]) - {"0"}
    for words in netlist.top:
        element = words[0]
        kind = element[0]
        if words is ip[0]:
            continue
        if kind == "x":
            _, target, _ = instance(words)
            if not (target.startswith(KIT_DEVICE) or target.startswith(KIT_CELL) or target in netlist.subcircuits):
                faults.append(f"{element} instance of unknown {target}")
            elif target in cells:
                faults.append(f"{element} second IP block {target} outside the IP")
            continue
        if kind not in BENCH_ELEMENTS:
            faults.append(f"{element} element other than a source, a pad or a load at the top level")
            continue
        nodes = [node for node in words[1:3] if node != "0"]
        if len(nodes) == 2 and set(nodes) <= ports:
            faults.append(f"{element} connects IP ports {nodes[0]} and {nodes[1]}")
        if any("." in node for node in nodes):
            faults.append(f"{element} reaches inside the IP")
    return faults


def cell_netlist():
    netlist = Netlist()
    for path in CELLS:
        netlist.read(path)
    return netlist


def deck_netlist(text):
    netlist = cell_netlist()
    return netlist.parse(text, Path("deck"))


STATE = {"xbias.filtered": 1.1, "xdcc.vtrim": 0.9}


def bias_line():
    return osc_decks.bias_line(osc_decks.subckt_ports(ROOT / "cells" / "bias.spice", "bias"))
BLOCKS = {"band": 5, "gain": 19, "v_start": 0.85, "dcc_state": {"vtrim": 0.9, "sense_p": 0.9, "sense_n": 0.9},
          "bias_state": {"xbias.filtered": 1.1}}

DECKS = {
    "osc": lambda: osc_decks.osc_deck(bias_line(), True, osc_schedule.cases(0.56, 1.15, 0.85), ""),
    "trip": lambda: osc_decks.trip_deck(bias_line(), True),
    **{name: lambda name=name: block_runs.block_deck(name)[0]
       for name in ("bias_settling", "pump_current", "filter_values", "v2i", "settle", "detector", "tuning")},
    "loop": lambda: loop_base.loop_deck("3.2e-9", BLOCKS, 1.8),
}


def test_cells_hold_only_kit_devices():
    netlist = cell_netlist()
    assert {"bazlo", "pfd", "pump", "ring", "divider"} <= set(netlist.subcircuits)
    assert subcircuit_faults(netlist, set(netlist.subcircuits)) == []


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_bench_decks_hold_only_kit_devices(deck):
    cells = set(cell_netlist().subcircuits)
    netlist = deck_netlist(DECKS[deck]())
    assert subcircuit_faults(netlist, cells) == []
    assert netlist.top


def test_loop_deck_drives_only_the_ports():
    cells = set(cell_netlist().subcircuits)
    netlist = deck_netlist(DECKS["loop"]())
    assert top_faults(netlist, cells) == []


def test_loop_deck_starts_both_detectors_cleared():
    deck = loop_base.loop_deck("3.2e-9", BLOCKS, 1.71)
    pfd = (ROOT / "cells" / "pfd.spice").read_text().split()
    for cell in "ab":
        for node in block_runs.PFD_IDLE:
            assert node in pfd, node
            assert f".ic v(xpll.xpfd_{cell}.{node})=1.71" in deck


def test_detector_deck_starts_the_detector_cleared():
    deck = block_runs.block_deck("detector")[0].splitlines()
    for node in block_runs.PFD_IDLE:
        assert f".ic v(xpfd.{node})={{vdd}}" in deck


def test_loop_deck_under_the_control_logic_drives_only_the_ports(tmp_path):
    controls = loop.behavioural.transistor_logic(tmp_path, tmp_path / "bazlo_ctrl.vvp", 1.8, settling.logic_writes(5),
                                                 50e-9, 3e-6)
    deck = loop_base.loop_deck("1e-9", BLOCKS, 1.8, controls, 0.85, settling.LOGIC_VECTORS)
    cells = set(cell_netlist().subcircuits)
    # the control logic and its bridges are the only other elements at the top level
    logic = ("aregisters ", "alogic_in ", "alogic ", "alogic_out ")
    faults = top_faults(deck_netlist(deck), cells)
    assert sorted(fault.split()[0] for fault in faults) == sorted(name.strip() for name in logic)
    assert all(fault.startswith(logic) and "other than a source" in fault for fault in faults)


def test_planted_faults_in_cells_are_found():
    netlist = cell_netlist().read(CASES / "bad_cells.spice")
    faults = subcircuit_faults(netlist, set(netlist.subcircuits))
    planted = ["ideal_source", "plain_resistor", "behavioural", "xspice", "multiplied", "unknown_model",
               "switch", "plain_capacitor", "controlled", "standard_cell", "own_model", "inductor", "transconductor"]
    for name in planted:
        assert any(fault.startswith(f"bad_{name}:") for fault in faults), name
    assert not any(fault.startswith("good_cell:") for fault in faults)


def test_planted_faults_in_a_loop_deck_are_found():
    title, text = (CASES / "bad_loop.sp").read_text().split("\n", 1)
    assert title.startswith("bazlo")
    netlist = deck_netlist(text)
    cells = set(cell_netlist().subcircuits)
    faults = top_faults(netlist, cells)
    for element in ("vshort", "ebetween", "rbridge", "xdcc_extra"):
        assert any(fault.startswith(element + " ") for fault in faults), element
    assert not any(fault.split()[0] in ("vdd", "vref", "rsource", "cpad", "cw_clk_p") for fault in faults)


def test_a_deck_with_a_missing_include_fails():
    with pytest.raises(ValueError, match="missing"):
        deck_netlist(f".include {ROOT / 'benches' / 'no_such_file.spice'}\n")


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        Netlist().parse(".subckt open a b\nxr a b sky130_fd_pr__res_high_po w=1 l=1\n", Path("open"))
