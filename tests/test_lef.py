from pathlib import Path

import pytest

from wikeep import tech
from wikeep.lefread import PHASES, nm, pin_access, read_lef, unreachable_phases

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VIEWS = sorted((ROOT / "views" / "lef").glob("*.lef"))

# an empty views/lef must fail here, not turn into a skipped parameter set
LEFS = [pytest.param(path, id=path.name) for path in VIEWS] or [pytest.param(None, id="no-lef")]


def macros(path):
    assert path is not None, "views/lef holds no LEF file"
    return read_lef(path).values()


def signal_pins(macro):
    return [pin for pin in macro.pins.values() if pin.use not in ("POWER", "GROUND")]


def covers(rects, box):
    """True when the union of rects covers box, all in nm."""
    x1, y1, x2, y2 = box
    xs = sorted({x1, x2} | {x for rect in rects for x in (rect[0], rect[2]) if x1 < x < x2})
    ys = sorted({y1, y2} | {y for rect in rects for y in (rect[1], rect[3]) if y1 < y < y2})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            if not any(r[0] <= left and right <= r[2] and r[1] <= bottom and top <= r[3] for r in rects):
                return False
    return True


# committed views

@pytest.mark.parametrize("path", LEFS)
def test_frame(path):
    for macro in macros(path):
        width, height = macro.size
        assert nm(height) == nm(tech.ROW_HEIGHT), macro.name
        assert width > 0 and nm(width) % nm(tech.SITE_WIDTH) == 0, macro.name
        assert macro.site == tech.SITE, macro.name
        assert macro.macro_class == "CORE", macro.name
        assert macro.origin == (0.0, 0.0), macro.name


@pytest.mark.parametrize("path", LEFS)
def test_rails(path):
    for macro in macros(path):
        width = nm(macro.size[0])
        for name, use, bottom, top in (("VDD", "POWER", 3.56, 4.00), ("VSS", "GROUND", -0.22, 0.22)):
            assert name in macro.pins, f"{macro.name} has no {name} pin"
            pin = macro.pins[name]
            assert pin.use == use, f"{macro.name}/{name}"
            rails = [tuple(map(nm, rect[1:])) for rect in pin.rects if rect[0] == "Metal1"]
            assert covers(rails, (0, nm(bottom), width, nm(top))), f"{macro.name}/{name} is no full-width rail"


@pytest.mark.parametrize("path", LEFS)
def test_signal_pins_on_metal1(path):
    for macro in macros(path):
        for pin in signal_pins(macro):
            assert pin.rects, f"{macro.name}/{pin.name} has no shapes"
            layers = {rect[0] for rect in pin.rects}
            assert layers == {"Metal1"}, f"{macro.name}/{pin.name} uses {sorted(layers)}"


@pytest.mark.parametrize("path", LEFS)
def test_pin_access(path):
    blocked = []
    for macro in macros(path):
        for pin in signal_pins(macro):
            phases = unreachable_phases(pin)
            if phases:
                blocked.append(f"{macro.name}/{pin.name} at phases {phases}")
    assert not blocked, "no whole Via1 on a Metal2 track: " + "; ".join(blocked)


# the rule on hand-written bars

@pytest.fixture(scope="module")
def bars():
    return read_lef(CASES / "pin_bars.lef")["pin_bars"]


def test_phases():
    assert PHASES == (0.0, 0.06, 0.12, 0.18, 0.24, 0.3, 0.36)


def test_bar_of_minimum_length(bars):
    assert unreachable_phases(bars.pins["LONG"]) == []
    assert pin_access(bars.pins["LONG"].rects[0], 0.0) == [0.84]


def test_bar_too_short(bars):
    assert unreachable_phases(bars.pins["SHORT"]) == [0.36]


def test_bar_too_thin(bars):
    assert unreachable_phases(bars.pins["THIN"]) == list(PHASES)


def test_bar_off_track(bars):
    assert unreachable_phases(bars.pins["OFFTRACK"]) == list(PHASES)


def test_bar_on_metal2():
    assert pin_access(("Metal2", 0.395, 0.735, 1.045, 0.945), 0.0) == []


def test_read_case(bars):
    assert bars.macro_class == "CORE"
    assert bars.size == (1.92, 3.78)
    assert bars.symmetry == ("X", "Y")
    assert list(bars.pins) == ["LONG", "SHORT", "THIN", "OFFTRACK", "VDD", "VSS"]
    assert (bars.pins["OFFTRACK"].direction, bars.pins["VDD"].use) == ("OUTPUT", "POWER")
    assert bars.obstructions == [("Metal1", 1.6, 0.5, 1.8, 3.2)]
    assert bars.pins["LONG"].gate_area == {"Metal1": 0.0819}
    assert bars.pins["SHORT"].gate_area == {}


def test_read_kit():
    library = read_lef(tech.stdcell("lef", "sg13g2_stdcell.lef"))
    inverter = library["sg13g2_inv_1"]
    assert inverter.size == (1.44, 3.78)
    assert set(inverter.pins) == {"A", "Y", "VDD", "VSS"}
    assert ("Metal1", 0.0, 3.56, 1.44, 4.0) in inverter.pins["VDD"].rects
    mux = library["sg13g2_mux2_1"]
    assert (mux.pins["S"].antenna_model, mux.pins["S"].gate_area) == ("OXIDE1", {"Metal1": 0.4069})
    assert (mux.pins["X"].diff_area, mux.pins["X"].gate_area) == ({"Metal1": 1.0081}, {})
    assert library["sg13g2_sdfbbp_1"].pins["D"].gate_area == {"Metal1": 0.1378, "Metal2": 0.1378}


# garbled input

@pytest.mark.parametrize("name, line", [
    ("rect_three_numbers", 11),
    ("bad_number", 11),
    ("unterminated_pin", 13),
    ("unterminated_macro", 2),
    ("missing_port_end", 12),
    ("missing_semicolon", 8),
    ("bad_antenna", 10),
    ("antenna_twice", 10),
])
def test_garbled(name, line):
    with pytest.raises(ValueError, match=rf"line {line}:"):
        read_lef(CASES / f"{name}.lef")


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        read_lef(tmp_path / "absent.lef")
