import copy
import dataclasses
import math
import re
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from test_stage import four_nodes
from test_template import full_width_boxes, nm, template
from wikeep import build, cells, tech, verilog
from wikeep import layout as plans
from wikeep.layout import dmux, lef, magic
from wikeep.layout import split as split_plan
from wikeep.layout import split4
from wikeep.lefread import read_lef, unreachable_phases
from wikeep.cells.dmux import dmux_conv
from wikeep.layout.sticks import Diffusion, Gate, Layout, Rect, Strip

ROOT = Path(__file__).resolve().parent.parent
NAME = "wikeep_dmux16_conv_1"

# GDS layer numbers of Via1 up to TopMetal2
ABOVE_METAL1 = {19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134}


def snapshot(folder):
    return {path: (path.stat().st_mtime_ns, path.stat().st_size) for path in folder.rglob("*") if path.is_file()}


@pytest.fixture(scope="module", params=sorted(cells.CELLS))
def built(request, tmp_path_factory):
    root = tmp_path_factory.mktemp("layout")
    before = snapshot(ROOT / "views")
    result = build.build_cell(request.param, root=root, build=root / "build")
    result["name"] = request.param
    result["root"] = root
    result["views_untouched"] = snapshot(ROOT / "views") == before
    return result


@pytest.fixture(scope="module")
def gds(built):
    layout = db.Layout()
    layout.read(str(built["gds"]))
    return layout


@pytest.fixture
def drawn():
    return dmux.draw(cells.cell(NAME))


def region(layout, layer):
    index = layout.find_layer(*tech.GDS_LAYERS[layer])
    assert index is not None, f"the GDS of {layout.top_cell().name} has no layer {layer}"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


# build into a scratch folder

def test_build_folders(built):
    root, name = built["root"], built["name"]
    expected = [f"build/views/spice/{name}.spice", f"build/views/lef/{name}.lef", f"build/gds/{name}.gds", f"build/mag/{name}.mag"]
    keys = ["schematic", "lef", "gds", "mag"]
    if verilog.described(cells.cell(name)):
        expected.append(f"build/views/verilog/{name}.v")
        keys.append("verilog")
    else:
        assert built["verilog"] is None and not (root / "build" / "views" / "verilog" / f"{name}.v").exists()
    for path in expected:
        assert (root / path).is_file(), f"{path} was not written"
    for key in keys:
        assert built[key].is_relative_to(root), f"{key} went to {built[key]}"
    assert [path.name for path in root.iterdir()] == ["build"]
    assert built["views_untouched"], "build_cell into a scratch folder changed the repository's views/"


def test_magic_drc(built):
    log = built["mag"].parent / f"{built['name']}.magic.log"
    assert built["magic_drc"] == 0, f"Magic reports {built['magic_drc']} DRC errors, see {log}"


# row template edges in the GDS

def test_width_on_site_grid(built):
    assert nm(built["width"]) > 0 and nm(built["width"]) % nm(tech.SITE_WIDTH) == 0


@pytest.mark.parametrize("layer", ["Metal1", "Activ", "NWell", "pSD"])
def test_full_width_boxes(built, gds, layer):
    assert full_width_boxes(region(gds, layer)) == template(built["width"], layer)


@pytest.mark.parametrize("layer", ["NWell", "pSD"])
def test_well_and_implant_exact(built, gds, layer):
    ours = db.Region([db.Box(*box) for box in template(built["width"], layer)])
    assert (region(gds, layer) ^ ours).is_empty()


def test_boundary(built, gds):
    assert gds.top_cell().name == built["name"]
    assert region(gds, "prBoundary").bbox() == db.Box(0, 0, nm(built["width"]), nm(tech.ROW_HEIGHT))


def test_metal1_only(gds):
    found = sorted(str(gds.get_info(index)) for index in gds.layer_indexes() if gds.get_info(index).layer in ABOVE_METAL1)
    assert not found, f"layers above Metal1 in the GDS: {found}"


def test_labels_on_metal1(gds):
    index = gds.find_layer(*tech.GDS_LAYERS["Metal1.text"])
    assert index is not None, "the GDS has no Metal1 labels"
    labels = db.Texts(gds.top_cell().begin_shapes_rec(index))
    assert {text.string for text in labels.each()} == set(cells.cell(gds.top_cell().name).ports)
    off = [text.string for text in labels.not_interacting(region(gds, "Metal1")).each()]
    assert not off, f"labels off Metal1: {off}"


# committed views

@pytest.mark.parametrize("key, folder", [("lef", "lef"), ("schematic", "spice"), ("verilog", "verilog")])
def test_committed_view_current(built, key, folder):
    if built[key] is None:
        assert not (ROOT / "views" / folder / f"{built['name']}.v").exists(), f"views/{folder} holds a model that the build no longer writes"
        return
    committed = ROOT / "views" / folder / built[key].name
    assert committed.is_file(), f"views/{folder}/{built[key].name} is missing, run `make views`"
    assert built[key].read_text() == committed.read_text(), f"views/{folder}/{built[key].name} is out of date, run `make views`"


# refused input

@pytest.mark.parametrize("items, message", [
    ([Diffusion(0, "A"), Gate(0.3, 0.64, "G", "M0"), Gate(0.6, 0.64, "H", "M1"), Diffusion(0.9, "B")],
     "gates at 0.3 and 0.6 break Gat.b"),
    ([Diffusion(0, "A"), Gate(0.25, 0.64, "G", "M0"), Diffusion(0.6, "B")],
     "contact and gate at 0 and 0.25 break Cnt.f"),
    ([Gate(0, 0.64, "G", "M0"), Diffusion(0.3, "A")], "starts and ends with a source or drain column"),
])
def test_bad_strip(items, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        Strip("n", 0.48, items)


def test_empty_rect():
    with pytest.raises(ValueError, match="empty m1 rectangle"):
        Rect("m1", 1.0, 0.0, 1.0, 0.5)


def test_metal_without_net():
    with pytest.raises(ValueError, match="has no net"):
        Layout("cell", 1.44).metal(0, 0, 0.5, 0.16, "")


@pytest.mark.parametrize("change", ["delete", "renet"])
def test_contact_without_metal(drawn, change):
    build.covered(drawn)
    cut = next(rect for rect in drawn.rects if rect.layer == "ndc" and rect.net == "FOOT")
    over = [rect for rect in drawn.of("m1") if rect.net == "FOOT"
            and rect.x1 <= cut.x1 and rect.y1 <= cut.y1 and rect.x2 >= cut.x2 and rect.y2 >= cut.y2]
    assert len(over) == 1
    if change == "delete":
        drawn.rects.remove(over[0])
    else:
        over[0].net = "DYN"
    with pytest.raises(ValueError, match=re.escape(f"ndc of FOOT at {cut.x1} {cut.y1} has no Metal1 of its net")):
        build.covered(drawn)


def test_lef_port_without_pin(drawn):
    drawn.pins = [pin for pin in drawn.pins if pin.name != "D7"]
    with pytest.raises(ValueError, match=re.escape("ports ['D7'] have no pin")):
        lef.lef(drawn)


def test_tcl_unknown_layer(drawn, tmp_path):
    drawn.add("metal2", 0, 0, 1, 1, "Z")
    with pytest.raises(ValueError, match=re.escape("no Magic type for ['metal2']")):
        magic.tcl(drawn, tmp_path, tmp_path / "cell.gds")


def test_magic_not_on_path(drawn, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(RuntimeError, match="magic is not on PATH"):
        magic.run(drawn, tmp_path / "build")


def test_odd_legs():
    with pytest.raises(ValueError, match="15 is odd"):
        dmux.draw(cells.dmux.dmux_conv(15))


def test_long_output_device():
    cell = copy.deepcopy(cells.cell(NAME))
    cell.device("NOUT0").length = 0.26
    with pytest.raises(ValueError, match=re.escape("NOUT0: the generator draws L = 0.13 only, except for the keeper")):
        dmux.draw(cell)


def test_long_keeper_drawn():
    cell = dmux_conv(16, dataclasses.replace(cells.dmux.CONV16, keeper_length=0.50))
    drawn = dmux.draw(cell)
    keeper = [rect for rect in drawn.of("poly") if rect.net == "KB" and rect.y1 < dmux.P_BOTTOM < rect.y2]
    assert [round(rect.x2 - rect.x1, 3) for rect in keeper] == [0.5]


@pytest.mark.parametrize("name, width, message", [
    ("NRS0", 0.965, "0.965 um is over the 0.96 um a finger can take"),
    ("PPRE", 1.245, "1.245 um is over the 1.24 um a finger can take"),
])
def test_width_past_plan(name, width, message):
    cell = copy.deepcopy(cells.cell(NAME))
    cell.device(name).width = width
    with pytest.raises(ValueError, match=re.escape(message)):
        dmux.draw(cell)


@pytest.mark.parametrize("name, width", [("NRS0", 0.96), ("PPRE", 1.24), ("PK0", 0.30)])
def test_width_at_plan_limit(name, width):
    cell = copy.deepcopy(cells.cell(NAME))
    for device in cell.devices:
        if device.name == name or (name == "NRS0" and device.name.startswith(("NRS", "ND"))):
            device.width = width
    dmux.draw(cell)


def test_narrow_keeper_columns_widen():
    cell = copy.deepcopy(cells.cell(NAME))
    cell.device("PK0").width = 0.15
    drawn = dmux.draw(cell)
    columns = [rect for rect in drawn.of("pdiff") if rect.net in ("DYN", "VDD") and rect.y1 == dmux.P_BOTTOM
               and abs(rect.y2 - rect.y1 - dmux.CONTACT_HEIGHT) < 1e-9]
    assert len(columns) >= 2


def test_narrow_gate_too_close_to_widen():
    items = [Diffusion(0.0, "A"), Gate(0.255, 0.15, "G", "M1"), Diffusion(0.51, "B")]
    with pytest.raises(ValueError, match="too close to the 0.15 um gate"):
        Strip("p", 2.06, items).draw(Layout("narrow", 1.0))


def test_unequal_legs():
    cell = copy.deepcopy(cells.cell(NAME))
    cell.device("ND5").width = 0.80
    with pytest.raises(ValueError, match="every leg device must have the same width"):
        dmux.draw(cell)


# spacing of different nets in the drawn layout

def spacing(first, second):
    """Euclidean distance between two boxes, in nm."""
    a, b = [nm(v) for v in first], [nm(v) for v in second]
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


@pytest.mark.parametrize("gap, legal", [(0.179, False), (0.18, True)])
def test_spacing_at_limit(gap, legal):
    box = (0.0, 0.0, 1.0, 0.5)
    for other in ((1.0 + gap, 0.0, 2.0, 0.5), (0.0, 0.5 + gap, 1.0, 1.0)):
        assert (spacing(box, other) >= 180) == legal
        assert (spacing(other, box) >= 180) == legal


def test_spacing_diagonal():
    assert spacing((0, 0, 1, 1), (1.128, 1.128, 2, 2)) >= 180
    assert spacing((1.127, 1.127, 2, 2), (0, 0, 1, 1)) < 180


# M1.b and Gat.b, a quick own check ahead of the kit's deck in signoff
@pytest.mark.parametrize("layer, rule", [("m1", "M1.b"), ("poly", "Gat.b")])
def test_spacing_of_nets(drawn, layer, rule):
    limit = nm(tech.rule(rule))
    close = [f"{a.net} {a.box} and {b.net} {b.box}" for a, b in combinations(drawn.of(layer), 2)
             if a.net != b.net and spacing(a.box, b.box) < limit]
    assert not close, f"{rule} broken between " + "; ".join(close)


# the conditional keeper group

COND = "wikeep_dmux16_cond_1"


@pytest.mark.parametrize("width, legal", [(0.30, True), (0.305, False)])
def test_conditional_nmos_under_the_landings(width, legal):
    cell = copy.deepcopy(cells.cell(COND))
    cell.device("NKG").width = width
    if legal:
        dmux.draw(cell)
    else:
        with pytest.raises(ValueError, match="that the landings above it leave"):
            dmux.draw(cell)


def test_keepers_share_one_length():
    cell = copy.deepcopy(cells.cell(COND))
    cell.device("PK2").length = 1.005
    with pytest.raises(ValueError, match="must share one length"):
        dmux.draw(cell)


def test_unknown_keeper_style():
    cell = copy.deepcopy(cells.cell(COND))
    cell.keeper = "nokeeper"
    with pytest.raises(ValueError, match="no keeper group drawing"):
        dmux.draw(cell)


def test_widened_column_reaches_the_wider_gate():
    items = [Diffusion(0.0, "A"), Gate(0.30, 0.15, "G", "M0"), Diffusion(0.60, "B"), Gate(1.10, 0.60, "H", "M1"),
             Diffusion(1.40, "C")]
    drawn = Layout("notch", 2.0)
    Strip("n", 0.48, items).draw(drawn)
    reach = [rect for rect in drawn.of("ndiff") if rect.net == "B" and rect.x1 == 0.75 and rect.x2 == 1.035]
    assert [round(rect.y2 - rect.y1, 3) for rect in reach] == [0.30]


# the split stage: two halves mirrored about the NAND2

SPLIT = "wikeep_dmux16_split2_1"


@pytest.mark.parametrize("layer, rule", [("m1", "M1.b"), ("poly", "Gat.b")])
def test_split_spacing_of_nets(layer, rule):
    drawn = plans.draw(cells.cell(SPLIT))
    limit = nm(tech.rule(rule))
    close = [f"{a.net} {a.box} and {b.net} {b.box}" for a, b in combinations(drawn.of(layer), 2)
             if a.net != b.net and spacing(a.box, b.box) < limit]
    assert not close, f"{rule} broken between " + "; ".join(close)


def test_split_halves_mirror():
    drawn = plans.draw(cells.cell(SPLIT))
    width = drawn.width
    pins = {pin.name: pin.rect for pin in drawn.pins if pin.name not in ("VDD", "VSS", "CLK", "Z")}
    for leg in range(8):
        for name in (f"RS{leg}", f"D{leg}"):
            left, right = pins[name], pins[name.replace(str(leg), str(leg + 8))]
            assert (right.x1, right.x2) == (round(width - left.x2, 3), round(width - left.x1, 3)), name
            assert (right.y1, right.y2) == (left.y1, left.y2), name


@pytest.mark.parametrize("width, legal", [(0.80, True), (0.805, False)])
def test_split_pmos_under_the_clock_poly(width, legal):
    check_split_pmos(width, legal, "that the CLK poly over the middle leaves")


@pytest.mark.parametrize("width, legal", [(0.69, True), (0.685, False)])
def test_split_pmos_over_the_z_strap(width, legal):
    check_split_pmos(width, legal, "the VDD contacts come down to the Z strap")


def check_split_pmos(width, legal, message):
    cell = copy.deepcopy(cells.cell(SPLIT))
    for device in cell.devices:
        if device.name.startswith("PZ"):
            device.width = width
    if legal:
        split_plan.draw(cell)
    else:
        with pytest.raises(ValueError, match=message):
            split_plan.draw(cell)


def test_split_pmos_in_pairs():
    cell = copy.deepcopy(cells.cell(SPLIT))
    cell.devices = [device for device in cell.devices if device.name != "PZ0_1"]
    cell.groups["output"].remove("PZ0_1")
    with pytest.raises(ValueError, match="drawn in pairs around a Z column"):
        split_plan.draw(cell)


def test_split_long_output_device():
    cell = copy.deepcopy(cells.cell(SPLIT))
    cell.device("NZ0").length = cell.device("NZ1").length = 0.26
    with pytest.raises(ValueError, match="draws L = 0.13 only"):
        split_plan.draw(cell)


@pytest.mark.parametrize("width, legal", [(0.30, True), (0.305, False)])
def test_split_keeper_under_the_z_strap(width, legal):
    cell = copy.deepcopy(cells.cell(SPLIT))
    cell.device("PK0").width = cell.device("PK1").width = width
    if legal:
        split_plan.draw(cell)
    else:
        with pytest.raises(ValueError, match="would meet the Z strap"):
            split_plan.draw(cell)


@pytest.mark.parametrize("name", ["PK1", "NZ1", "PZ1_1", "NFOOT1_2", "ND12"])
def test_split_halves_must_match(name):
    cell = copy.deepcopy(cells.cell(SPLIT))
    cell.device(name).width += 0.05
    with pytest.raises(ValueError, match=f"{name} must mirror"):
        split_plan.draw(cell)


# the four-node split stage, not a library cell yet

@pytest.fixture(scope="module")
def four():
    return plans.draw(four_nodes())


@pytest.mark.parametrize("layer, rule", [("m1", "M1.b"), ("poly", "Gat.b")])
def test_split4_spacing_of_nets(four, layer, rule):
    limit = nm(tech.rule(rule))
    close = [f"{a.net} {a.box} and {b.net} {b.box}" for a, b in combinations(four.of(layer), 2)
             if a.net != b.net and spacing(a.box, b.box) < limit]
    assert not close, f"{rule} broken between " + "; ".join(close)


def test_split4_halves_mirror(four):
    pins = {pin.name: pin.rect for pin in four.pins if pin.name not in ("VDD", "VSS", "CLK", "Z")}
    for leg in range(8):
        mirror = 12 + leg if leg < 4 else leg + 4
        for kind in ("RS", "D"):
            left, right = pins[f"{kind}{leg}"], pins[f"{kind}{mirror}"]
            assert (right.x1, right.x2) == (round(four.width - left.x2, 3), round(four.width - left.x1, 3)), kind + str(leg)
            assert (right.y1, right.y2) == (left.y1, left.y2), kind + str(leg)


def test_split4_pin_access(four, tmp_path):
    path = tmp_path / "split4.lef"
    path.write_text(lef.lef(four))
    macro = read_lef(path)[four.name]
    blocked = {pin.name: unreachable_phases(pin) for pin in macro.pins.values() if pin.use not in ("POWER", "GROUND")}
    assert not {name: phases for name, phases in blocked.items() if phases}
    assert {rect[0] for pin in macro.pins.values() for rect in pin.rects} == {"Metal1"}


@pytest.mark.parametrize("width, legal", [(0.85, True), (0.855, False)])
def test_split4_pmos_under_the_clock_band(width, legal):
    cell = four_nodes()
    for device in cell.devices:
        if device.name.startswith("PZ"):
            device.width = width
    if legal:
        split4.draw(cell)
    else:
        with pytest.raises(ValueError, match="that the CLK band leaves"):
            split4.draw(cell)


@pytest.mark.parametrize("name", ["PK2", "NZ3", "PZ1_1", "NFOOT3_2", "ND12"])
def test_split4_devices_drawn_alike(name):
    cell = four_nodes()
    cell.device(name).width -= 0.05
    with pytest.raises(ValueError, match="must share one size"):
        split4.draw(cell)
