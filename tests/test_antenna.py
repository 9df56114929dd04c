import re
from pathlib import Path

import klayout.db as db
import pytest

from wikeep import cells, tech
from wikeep.layout import antenna, dmux, lef
from wikeep.layout.sticks import Layout, row
from wikeep.lefread import parse_lef, read_lef

ROOT = Path(__file__).resolve().parent.parent
NAME = "wikeep_dmux16_conv_1"
GDS = ROOT / "build" / "gds" / f"{NAME}.gds"
LEF = ROOT / "views" / "lef" / f"{NAME}.lef"
CELL = cells.cell(NAME)


def close(written, measured):
    return abs(written - measured) <= max(0.005 * measured, 0.001)


@pytest.fixture(scope="module")
def committed():
    return read_lef(LEF)[NAME]


@pytest.fixture
def drawn():
    return dmux.draw(cells.cell(NAME))


# second computation from the built GDS

class Extraction:
    """Nets of the GDS traced through Metal1, Cont, GatPoly and source/drain Activ."""

    def __init__(self, path):
        assert path.is_file(), f"{path} is missing, run make extract"
        layout = db.Layout()
        layout.read(str(path))
        self.scale = layout.dbu ** 2
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))

        def index(name):
            found = layout.find_layer(*tech.GDS_LAYERS[name])
            assert found is not None, f"{path.name} has no {name} layer"
            return found

        self.activ = self.l2n.make_polygon_layer(index("Activ"), "Activ")
        self.poly = self.l2n.make_polygon_layer(index("GatPoly"), "GatPoly")
        cont = self.l2n.make_polygon_layer(index("Cont"), "Cont")
        metal = self.l2n.make_polygon_layer(index("Metal1"), "Metal1")
        labels = self.l2n.make_text_layer(index("Metal1.text"), "labels")
        self.source_drain = self.activ - self.poly
        self.l2n.register(self.source_drain, "source_drain")
        for layer in (self.source_drain, self.poly, cont, metal):
            self.l2n.connect(layer)
            if layer is not cont:
                self.l2n.connect(cont, layer)
        self.l2n.connect(metal, labels)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(layout.top_cell().name)

    def net(self, name):
        net = self.circuit.net_by_name(name)
        assert net is not None, f"no net {name} in {GDS.name}"
        return net

    def gate_area(self, name):
        poly = self.l2n.shapes_of_net(self.net(name), self.poly, True)
        return (poly & self.activ).area() * self.scale

    def diffusion_area(self, name):
        return self.l2n.shapes_of_net(self.net(name), self.source_drain, True).merged().area() * self.scale


@pytest.fixture(scope="module")
def extracted():
    return Extraction(GDS)


@pytest.mark.parametrize("name", CELL.inputs)
def test_gate_area_against_gds(committed, extracted, name):
    pin = committed.pins[name]
    assert pin.antenna_model == "OXIDE1"
    assert list(pin.gate_area) == ["Metal1"] and not pin.diff_area
    measured = extracted.gate_area(name)
    assert measured > 0, f"{name} reaches no gate in {GDS.name}"
    assert close(pin.gate_area["Metal1"], measured), f"{name}: LEF {pin.gate_area['Metal1']}, GDS {measured:.4f}"


@pytest.mark.parametrize("name", CELL.outputs)
def test_diffusion_area_against_gds(committed, extracted, name):
    pin = committed.pins[name]
    assert list(pin.diff_area) == ["Metal1"] and not pin.gate_area
    measured = extracted.diffusion_area(name)
    assert measured > 0, f"{name} reaches no diffusion in {GDS.name}"
    assert close(pin.diff_area["Metal1"], measured), f"{name}: LEF {pin.diff_area['Metal1']}, GDS {measured:.4f}"


def test_supply_pins_bare(committed):
    for name in ("VDD", "VSS"):
        pin = committed.pins[name]
        assert (pin.antenna_model, pin.gate_area, pin.diff_area) == (None, {}, {}), name


def test_missing_gds(tmp_path):
    with pytest.raises(AssertionError, match="is missing"):
        Extraction(tmp_path / f"{NAME}.gds")


@pytest.mark.parametrize("written, measured, agree", [
    (0.1257, 0.1248, True), (0.1259, 0.1248, False), (0.1239, 0.1248, True), (0.1237, 0.1248, False),
    (1.0049, 1.0, True), (1.0051, 1.0, False), (0.9951, 1.0, True), (0.9949, 1.0, False),
])
def test_tolerance(written, measured, agree):
    assert close(written, measured) == agree


# figures from the drawn rectangles

def test_gate_area_matches_schematic(drawn):
    for name in CELL.inputs:
        expected = sum(device.width * device.length for device in CELL.devices if device.gate == name)
        assert antenna.gate_area(drawn, name) == pytest.approx(expected, abs=1e-9), name


def test_figures_written(drawn):
    macro = parse_lef(lef.lef(drawn))[NAME]
    assert macro.pins["RS0"].gate_area == {"Metal1": 0.1248}
    assert macro.pins["CLK"].gate_area == {"Metal1": 0.8528}
    assert macro.pins["Z"].diff_area == {"Metal1": 0.5852}


def test_statement_order(drawn):
    text = lef.lef(drawn)
    for name, expected in (("RS0", ["DIRECTION", "USE", "ANTENNAMODEL", "ANTENNAGATEAREA", "PORT"]),
                           ("Z", ["DIRECTION", "USE", "ANTENNADIFFAREA", "PORT"])):
        block = text.split(f"  PIN {name}\n", 1)[1]
        assert [line.split()[0] for line in block.splitlines()[:len(expected)]] == expected, name


@pytest.mark.parametrize("boxes", [
    [(0.0, 0.0, 1.0, 0.5), (0.5, 0.25, 1.5, 1.0)],
    [(0.5, 0.25, 1.5, 1.0), (0.0, 0.0, 1.0, 0.5)],
])
def test_overlap_counted_once(boxes):
    layout = Layout("cell", 1.92)
    for box in boxes:
        layout.add("ndiff", *box, net="Z")
    layout.add("pdiff", 0.0, 2.0, 1.0, 2.5, net="Z")
    layout.add("ndiff", 0.0, 1.5, 1.0, 1.8)
    assert antenna.diffusion_area(layout, "Z") == pytest.approx(0.5 + 0.75 - 0.125 + 0.5, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_poly_overlap_counted_once(order):
    layout = Layout("cell", 1.92)
    layout.add("ndiff", 0.0, 0.5, 1.0, 1.0)
    for box in [(0.4, 0.3, 0.53, 1.2), (0.4, 0.8, 0.6, 1.4)][::order]:
        layout.add("poly", *box, net="A")
    layout.add("poly", 0.8, 0.3, 0.93, 1.2, net="B")
    assert antenna.gate_area(layout, "A") == pytest.approx(0.13 * 0.5 + 0.07 * 0.2, abs=1e-9)


def cell(overlap, z_diffusion=True):
    """One n device (gate A, drain Z), the gate's poly reaching past the diffusion top by overlap."""
    layout = Layout("cell", 1.92, ports=["A", "Z", "VDD", "VSS"])
    row(layout)
    layout.add("ndiff", 0.655, 0.48, 0.785, 0.78)
    if z_diffusion:
        layout.add("ndiff", 0.785, 0.48, 1.165, 0.78, net="Z")
    layout.add("poly", 0.655, 0.78 - overlap, 0.785, 1.8, net="A")
    layout.pin("A", 0.3, 1.575, 1.2, 1.785, "INPUT")
    layout.pin("Z", 0.9, 2.415, 1.8, 2.625, "OUTPUT")
    return layout


def test_gate_just_over_diffusion():
    macro = parse_lef(lef.lef(cell(0.01)))["cell"]
    assert macro.pins["A"].gate_area == {"Metal1": 0.0013}
    assert macro.pins["Z"].diff_area == {"Metal1": 0.114}


def test_gate_only_touching_diffusion():
    with pytest.raises(ValueError, match="cell: input A has no gate area"):
        lef.lef(cell(0.0))


def test_output_without_diffusion():
    with pytest.raises(ValueError, match="cell: output Z has no diffusion"):
        lef.lef(cell(0.01, z_diffusion=False))


def test_input_without_gate_in_cell(drawn):
    for rect in drawn.of("poly"):
        if rect.net == "D7":
            rect.net = ""
    with pytest.raises(ValueError, match=re.escape(f"{NAME}: input D7 has no gate area")):
        lef.lef(drawn)


def test_output_without_diffusion_in_cell(drawn):
    drawn.rects = [rect for rect in drawn.rects if not (rect.layer in antenna.DIFFUSION and rect.net == "Z")]
    with pytest.raises(ValueError, match=re.escape(f"{NAME}: output Z has no diffusion")):
        lef.lef(drawn)
