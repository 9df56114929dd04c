import copy
import re
from collections import Counter
from pathlib import Path

import pytest

from wikeep.cells import cell
from wikeep.cells.dmux import CONV16
from wikeep.circuit import MODELS, read_spice, spice, um

CASES = Path(__file__).resolve().parent / "cases"
NAME = "wikeep_dmux16_conv_1"
LEGS = 16


@pytest.fixture
def dmux():
    return cell(NAME)


def test_ports(dmux):
    first = spice(dmux).splitlines()[0].split()
    ports = ["CLK"] + [f"RS{leg}" for leg in range(LEGS)] + [f"D{leg}" for leg in range(LEGS)] + ["Z", "VDD", "VSS"]
    assert first == [".subckt", NAME] + ports


def test_device_lines(dmux):
    lines = [line for line in spice(dmux).splitlines() if line.startswith("X")]

    # 32 leg devices, the footer fingers, precharge, keeper, keeper inverter, 4 output fingers
    assert len(lines) == 2 * LEGS + CONV16.footer_fingers + 1 + 1 + 2 + 4
    for line in lines:
        words = line.split()
        assert words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"), line
        assert re.search(r" w=\d", line) and re.search(r" l=\d", line), line


def test_read_back(dmux):
    (netlist,) = read_spice(spice(dmux))
    assert netlist["name"] == NAME
    assert netlist["ports"] == dmux.ports
    assert len(netlist["devices"]) == len(dmux.devices)
    for device, read in zip(dmux.devices, netlist["devices"]):
        assert read["name"] == device.name
        assert read["pins"] == [device.drain, device.gate, device.source, device.bulk]
        assert read["model"] == MODELS[device.kind]
        assert read["w"] == pytest.approx(device.width)
        assert read["l"] == pytest.approx(device.length)


def test_function_names_each_input_once(dmux):
    names = Counter(re.findall(r"[A-Za-z_]\w*", dmux.function["Z"]))
    for leg in range(LEGS):
        assert names[f"RS{leg}"] == 1 and names[f"D{leg}"] == 1, leg
    assert set(names) <= set(dmux.inputs)


def test_check_duplicate_device(dmux):
    dmux.devices.append(copy.copy(dmux.devices[0]))
    with pytest.raises(ValueError, match="appears twice"):
        dmux.check()


def test_check_unknown_kind(dmux):
    dmux.devices[0].kind = "npn"
    with pytest.raises(ValueError, match="unknown device kind"):
        dmux.check()


def test_check_unconnected_port(dmux):
    dmux.inputs.append("EN")
    with pytest.raises(ValueError, match="port EN touches no device"):
        dmux.check()


def test_check_output_without_function(dmux):
    dmux.function = {}
    with pytest.raises(ValueError, match="output Z has no declared function"):
        dmux.check()


@pytest.mark.parametrize("name, message", [
    ("garbled_device", r"line 3: cannot read parameter"),
    ("missing_ends", r"ends inside a \.subckt"),
    ("empty", r"holds no \.subckt"),
])
def test_read_spice_garbled(name, message):
    with pytest.raises(ValueError, match=message):
        read_spice((CASES / f"{name}.spice").read_text())


def test_bad_size_and_model():
    good = spice(cell(NAME))
    with pytest.raises(ValueError, match="cannot read size"):
        read_spice(re.sub(r" w=[0-9.]+u", " w=abc", good, count=1))
    with pytest.raises(ValueError, match="unknown model"):
        read_spice(good.replace("sg13_lv_nmos", "nokit_nmos", 1))
    with pytest.raises(ValueError, match="nanometres"):
        um(0.1234)
