"""Domino stages drawn through Magic and extracted by it: every described device must be found."""

import dataclasses
from pathlib import Path

import pytest

from wikeep import build, cells
from wikeep import layout as plans
from wikeep.cells.dmux import SPLIT16, Halves, dmux_split
from wikeep.layout import extract, magic, split

CASES = Path(__file__).resolve().parent / "cases" / "extracted"


def four_nodes():
    """SPLIT16's devices with three footer fingers and two NAND4 PMOS fingers a node."""
    return dmux_split(16, dataclasses.replace(SPLIT16, footer_fingers=3, pmos_fingers=2), nodes=4)


STAGES = {
    "split2": lambda: cells.cell("wikeep_dmux16_split2_1"),
    "split4": four_nodes,
    "cond": lambda: cells.cell("wikeep_dmux16_cond_1"),
}


@pytest.fixture(scope="module", params=sorted(STAGES))
def stage(request, tmp_path_factory):
    cell = STAGES[request.param]()
    folder = tmp_path_factory.mktemp(request.param)
    layout = plans.draw(cell)
    build.covered(layout)
    _, errors, _ = magic.run(layout, folder)
    netlist = extract.run(cell.name, folder / "mag")
    return {"cell": cell, "errors": errors, "text": netlist.read_text(), "folder": folder}


def device_lines(text):
    lines = text.splitlines()
    return lines, [index for index, line in enumerate(lines) if line.startswith("X")]


def test_magic_drc(stage):
    assert stage["errors"] == 0, f"Magic reports {stage['errors']} DRC errors, see {stage['folder']}/mag"


def test_every_device_found(stage):
    placed = extract.match(stage["cell"], stage["text"])
    assert sorted(placed) == sorted(device.name for device in stage["cell"].devices)
    assert len(set(placed.values())) == len(placed)


# the check must fail on a netlist that lacks a device or joins two nets

def test_each_missing_device_fails(stage):
    lines, devices = device_lines(stage["text"])
    for index in devices:
        cut = "\n".join(lines[:index] + lines[index + 1:]) + "\n"
        with pytest.raises(ValueError, match="is not in the extracted netlist"):
            extract.match(stage["cell"], cut)


def test_extra_device_fails(stage):
    lines, devices = device_lines(stage["text"])
    copy = lines[devices[0]].replace(lines[devices[0]].split()[0], "X9999", 1)
    doubled = "\n".join(lines[:devices[0]] + [copy] + lines[devices[0]:]) + "\n"
    count = len(stage["cell"].devices)
    with pytest.raises(ValueError, match=f"{count + 1} extracted devices for {count} described; no described device for X"):
        extract.match(stage["cell"], doubled)


def test_gate_on_another_net_fails(stage):
    placed = extract.match(stage["cell"], stage["text"])
    lines, devices = device_lines(stage["text"])
    by_name = {lines[index].split()[0]: index for index in devices}
    ours = next(device for device in stage["cell"].devices if device.gate not in stage["cell"].ports)
    index = by_name[placed[ours.name]]
    words = lines[index].split()
    other = next(lines[j].split()[1] for j in devices
                 if lines[j].split()[1] not in stage["cell"].ports and lines[j].split()[1] != words[2])
    lines[index] = " ".join(words[:2] + [other] + words[3:])
    with pytest.raises(ValueError, match="is not in the extracted netlist"):
        extract.match(stage["cell"], "\n".join(lines) + "\n")


def test_wrong_width_fails(stage):
    placed = extract.match(stage["cell"], stage["text"])
    lines, devices = device_lines(stage["text"])
    keeper = next(device for device in stage["cell"].devices if device.name.startswith("PK"))
    index = next(j for j in devices if lines[j].split()[0] == placed[keeper.name])
    lines[index] = lines[index].replace(f" w={keeper.width:g}u ", f" w={keeper.width + 0.005:g}u ")
    with pytest.raises(ValueError, match="is not in the extracted netlist"):
        extract.match(stage["cell"], "\n".join(lines) + "\n")


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "line 4: X1 gives no w or l"),
    ("resistor.spice", "line 4: cannot read 'R0 a_50_96# Z 10'"),
])
def test_unreadable_netlist_fails(case, message):
    cell = cells.cell("wikeep_dmux16_split2_1")
    cell.name = "stage"
    with pytest.raises(ValueError, match=message):
        extract.match(cell, (CASES / case).read_text())


def test_other_subcircuit_fails():
    with pytest.raises(ValueError, match="a .subckt other than wikeep_dmux16_split2_1"):
        extract.match(cells.cell("wikeep_dmux16_split2_1"), (CASES / "garbled.spice").read_text())


def test_empty_netlist_fails():
    with pytest.raises(ValueError, match="no complete .subckt"):
        extract.match(cells.cell("wikeep_dmux16_split2_1"), "* nothing\n")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="draw the cell through Magic first"):
        extract.run("wikeep_dmux16_split2_1", tmp_path)


# four dynamic nodes: a plan of their own, and no library cell yet

def test_four_nodes_described():
    cell = dmux_split(16, Halves(footer_fingers=3, pmos_fingers=2), nodes=4)
    stack = [(device.drain, device.gate, device.source) for device in cell.group("output") if device.kind == "nmos"]
    assert stack == [("ZM0", "DYN0", "VSS"), ("ZM1", "DYN1", "ZM0"), ("ZM2", "DYN2", "ZM1"), ("Z", "DYN3", "ZM2")]
    for node in range(4):
        legs = [device for device in cell.group("legs") if device.name.startswith("NRS") and device.drain == f"DYN{node}"]
        assert [device.name for device in legs] == [f"NRS{leg}" for leg in range(4 * node, 4 * node + 4)]
        assert cell.device(f"PK{node}").gate == "Z" and cell.device(f"PPRE{node}").gate == "CLK"
        assert {device.drain for device in cell.devices if device.name.startswith(f"NFOOT{node}_")} == {f"FOOT{node}"}
    assert "wikeep_dmux16_split4_1" not in cells.CELLS


def test_four_nodes_refused_by_the_two_node_plan():
    with pytest.raises(ValueError, match="draws the two dynamic nodes DYN0 and DYN1 about a NAND2, not DYN0, DYN1, DYN2, DYN3"):
        split.draw(four_nodes())


def test_three_nodes_not_drawn():
    cell = dmux_split(12, nodes=3)
    with pytest.raises(ValueError, match="drawn with 2 or 4 dynamic nodes, not 3"):
        plans.draw(cell)


@pytest.mark.parametrize("legs, nodes", [(16, 3), (12, 4), (16, 1)])
def test_nodes_without_paired_legs(legs, nodes):
    with pytest.raises(ValueError, match=f"{legs} legs do not split into {nodes} nodes of paired legs"):
        dmux_split(legs, nodes=nodes)
