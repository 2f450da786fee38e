import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_AREA = 2e-15
MIM_EDGE = 0.15
STAGE_NODES = ("o1", "o2", "o3")


def elements(path, name):
    """The elements of one subcircuit as lists of lower-case words."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside = False
    found = []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == name
            continue
        if words[0] == ".ends":
            if inside:
                return found
            continue
        if inside:
            found.append(words)
    raise ValueError(f"{path} holds no complete subcircuit {name}")


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def fixed_load(devices, node):
    """MIM to vss at the kit's nominal values on one ring node."""
    total = 0.0
    for words in devices:
        if words[0].startswith("xc0") and words[1] == node and words[2] == "vss" and words[3] == MIM:
            size = parameters(words)
            total += MIM_AREA * (float(size["w"]) + MIM_EDGE) * (float(size["l"]) + MIM_EDGE)
    return total


def test_stage_nodes_carry_equal_fixed_loads():
    devices = elements(CELLS / "ring.spice", "ring")
    loads = [fixed_load(devices, node) for node in STAGE_NODES]
    assert loads[0] > 35e-15
    assert loads == pytest.approx([loads[0]] * 3, rel=1e-9)


def test_ring_units_are_of_one_size():
    sizes = {(parameters(words)["w"], parameters(words)["l"])
             for words in elements(CELLS / "ring.spice", "ring") if MIM in words}
    assert sizes == {("2.0", "2.0")}


# the drawn ring's wiring comes from its extraction, and LVS refuses ideal elements
def test_ring_schematic_holds_no_ideal_capacitor():
    assert not [words for words in elements(CELLS / "ring.spice", "ring") if words[0].startswith("c")]


def test_bleed_sink_and_return_match():
    devices = {words[0]: words for words in elements(CELLS / "v2i.spice", "v2i")}
    sink, back, diode = devices["xbs"], devices["xbr"], devices["xbd"]
    assert sink[1] == "source" and back[1] == "ioff"
    assert sink[2] == back[2] == diode[1] == diode[2]
    assert sink[5] == back[5] == diode[5]
    for key in ("w", "l", "nf"):
        assert parameters(sink).get(key) == parameters(back).get(key) == parameters(diode).get(key)


def test_a_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ring vp vn\nxa a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(ValueError):
        elements(netlist, "ring")
    with pytest.raises(ValueError):
        elements(netlist, "v2i")
