import klayout.db as db
import pytest

from wikeep import tech

KIT_CELLS = [("sg13g2_inv_1", 1.44), ("sg13g2_fill_1", 0.48)]


@pytest.fixture(scope="module")
def kit():
    path = tech.stdcell("gds", "sg13g2_stdcell.gds")
    assert path.is_file(), f"{path} is missing"
    layout = db.Layout()
    layout.read(str(path))
    return layout


def nm(value):
    return round(value * 1000)


def region(layout, cell, layer):
    index = layout.find_layer(*tech.GDS_LAYERS[layer])
    assert index is not None, f"the kit's GDS has no layer {layer}"
    return db.Region(layout.cell(cell).begin_shapes_rec(index)).merged()


def full_width_boxes(shapes):
    """Bands of a merged region that span its whole x extent, as boxes in dbu."""
    box = shapes.bbox()
    holes = sorted((hole.bbox().bottom, hole.bbox().top) for hole in (db.Region(box) - shapes).each())
    bands = []
    bottom = box.bottom
    for low, high in holes + [(box.top, box.top)]:
        if low > bottom:
            bands.append((box.left, bottom, box.right, low))
        bottom = max(bottom, high)
    return bands


def template(width, layer):
    return sorted(tuple(map(nm, shape[1:])) for shape in tech.row_template(width) if shape[0] == layer)


@pytest.mark.parametrize("cell, width", KIT_CELLS)
@pytest.mark.parametrize("layer", ["Metal1", "Activ", "NWell", "pSD"])
def test_full_width_boxes(kit, cell, width, layer):
    assert full_width_boxes(region(kit, cell, layer)) == template(width, layer)


@pytest.mark.parametrize("cell, width", KIT_CELLS)
@pytest.mark.parametrize("layer", ["NWell", "pSD"])
def test_well_and_implant_exact(kit, cell, width, layer):
    drawn = region(kit, cell, layer)
    ours = db.Region([db.Box(*box) for box in template(width, layer)])
    assert (drawn ^ ours).is_empty()


@pytest.mark.parametrize("cell, width", KIT_CELLS)
def test_boundary(kit, cell, width):
    assert region(kit, cell, "prBoundary").bbox() == db.Box(0, 0, nm(width), nm(tech.ROW_HEIGHT))


@pytest.mark.parametrize("width", [1.0, 0, -0.48])
def test_width_off_site_grid(width):
    with pytest.raises(ValueError, match="whole number"):
        tech.row_template(width)


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    folder = tmp_path / "nokit"
    folder.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(folder))
    with pytest.raises(RuntimeError, match="not installed"):
        tech.pdk_root()


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="not set"):
        tech.pdk_root()
