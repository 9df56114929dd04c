import math

import pytest

from wikeep import liberty
from wikeep.cells import cell
from wikeep.verilog import verilog

CELL = "wikeep_buf_1"
SLEWS = (0.01, 0.1)
LOADS = (0.001, 0.01)
DELAY = liberty.Template("delay_2x2", "input_net_transition", SLEWS, "total_output_net_capacitance", LOADS)
RISE = [[0.10, 0.20], [0.30, 0.50]]
FALL = [[0.15, 0.25], [0.35, 0.65]]


# numbers

@pytest.mark.parametrize("value, text", [
    (0, "0"),
    (0.0, "0"),
    (-0.0, "0"),
    (1.5, "1.5"),
    (-2, "-2"),
    (1.23456789, "1.23457"),
    (-0.000123456789, "-0.000123457"),
    (123456.7, "123457"),
])
def test_fmt(value, text):
    assert liberty.fmt(value) == text


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "1.0", None])
def test_fmt_not_a_number(value):
    with pytest.raises(ValueError, match="cannot write"):
        liberty.fmt(value)


def test_numbers():
    assert liberty.numbers([0.0186, -0.0, 0.6408]) == "0.0186, 0, 0.6408"
    with pytest.raises(ValueError):
        liberty.numbers([0.1, math.nan])


# tables

def test_table():
    table = liberty.Table(DELAY, [tuple(row) for row in RISE])
    assert table.values == RISE
    assert table.index_1 == SLEWS
    assert table.index_2 == LOADS


def test_table_one_index():
    template = liberty.Template("cap_2", "input_net_transition", SLEWS)
    assert liberty.Table(template, [1.0, 2.0]).values == [[1.0], [2.0]]


@pytest.mark.parametrize("values", [
    [[0.1, 0.2]],
    [[0.1, 0.2], [0.3, 0.4], [0.5, 0.6]],
    [[0.1, 0.2], [0.3]],
    [[0.1, 0.2, 0.25], [0.3, 0.4, 0.45]],
    [0.1, 0.2],
    [],
])
def test_table_wrong_shape(values):
    with pytest.raises(ValueError, match="needs 2 rows of 2"):
        liberty.Table(DELAY, values)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "0.4", None])
def test_table_not_a_number(value):
    with pytest.raises(ValueError, match="holds"):
        liberty.Table(DELAY, [[0.1, 0.2], [0.3, value]])


# corners

@pytest.mark.parametrize("corner, name", [
    ("tt", "wikeep_typ_1p20V_25C"),
    ("ss", "wikeep_slow_1p08V_125C"),
    ("ff", "wikeep_fast_1p32V_m40C"),
])
def test_library_name(corner, name):
    assert liberty.library_name(corner) == name
    assert liberty.file_name(corner) == f"{name}.lib"


@pytest.mark.parametrize("corner", ["nokit", "TT", "typ", "", "fs"])
def test_library_name_unknown(corner):
    with pytest.raises(ValueError, match="no Liberty corner"):
        liberty.library_name(corner)
    with pytest.raises(ValueError, match="no Liberty corner"):
        liberty.file_name(corner)


# writing and reading back

def arc(related, rise=RISE, fall=FALL):
    tables = [("cell_rise", liberty.Table(DELAY, rise))]
    if fall is not None:
        tables.append(("cell_fall", liberty.Table(DELAY, fall)))
    return liberty.Arc(related, "combinational", tables, timing_sense="positive_unate", about="A to Z")


def small_library(arcs=None):
    pins = [
        liberty.Pin("A", "input", 0.002, 0.0021, 0.0019),
        liberty.Pin("Z", "output", function="A", max_capacitance=LOADS[-1], timing=arcs or [arc("A")]),
    ]
    view = liberty.CellView(CELL, 3.78, 12.5, [liberty.LeakageState("A", 12.5, "A high")], pins, about="a buffer")
    return liberty.Library("tt", 1.2, 25.0, [DELAY], [view], max_transition=SLEWS[-1])


@pytest.fixture
def written(tmp_path):
    return liberty.write(small_library(), tmp_path)


def z_arcs(library):
    found = liberty.find_cell(library, CELL)
    pins = [pin for pin in found.get_groups("pin") if liberty.unquote(pin.args[0]) == "Z"]
    return pins[0].get_groups("timing")


def test_round_trip(written):
    assert written.name == "wikeep_typ_1p20V_25C.lib"
    library = liberty.read(written)
    assert liberty.unquote(library.args[0]) == "wikeep_typ_1p20V_25C"
    timing, = z_arcs(library)
    assert liberty.unquote(timing["related_pin"]) == "A"
    for kind, expected in (("cell_rise", RISE), ("cell_fall", FALL)):
        group, = timing.get_groups(kind)
        assert group.get_array("values").tolist() == expected
        assert group.get_array("index_1").tolist() == [list(SLEWS)]
        assert group.get_array("index_2").tolist() == [list(LOADS)]


@pytest.mark.parametrize("i, j", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_delays_grid_point(written, i, j):
    found = liberty.delays(liberty.read(written), CELL, "Z", SLEWS[i], LOADS[j])
    assert found == {"A": {"cell_rise": pytest.approx(RISE[i][j]), "cell_fall": pytest.approx(FALL[i][j])}}


def test_delays_between_points(written):
    # a quarter of the way along the slews and three quarters along the loads
    slew = SLEWS[0] + 0.25 * (SLEWS[1] - SLEWS[0])
    load = LOADS[0] + 0.75 * (LOADS[1] - LOADS[0])
    rise = 0.75 * 0.25 * 0.10 + 0.25 * 0.25 * 0.30 + 0.75 * 0.75 * 0.20 + 0.25 * 0.75 * 0.50
    fall = 0.75 * 0.25 * 0.15 + 0.25 * 0.25 * 0.35 + 0.75 * 0.75 * 0.25 + 0.25 * 0.75 * 0.65
    found = liberty.delays(liberty.read(written), CELL, "Z", slew, load)["A"]
    assert found["cell_rise"] == pytest.approx(0.24375)
    assert found["cell_rise"] == pytest.approx(rise)
    assert found["cell_fall"] == pytest.approx(fall)


@pytest.mark.parametrize("slew, load", [
    (SLEWS[0] - 1e-9, LOADS[0]),
    (SLEWS[-1] + 1e-9, LOADS[0]),
    (SLEWS[0], LOADS[0] - 1e-9),
    (SLEWS[0], LOADS[-1] + 1e-9),
])
def test_delays_outside(written, slew, load):
    with pytest.raises(ValueError, match="outside the table"):
        liberty.delays(liberty.read(written), CELL, "Z", slew, load)


def test_read_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        liberty.read(tmp_path / "wikeep_typ_1p20V_25C.lib")


@pytest.mark.parametrize("cut", ["half", "last brace"])
def test_read_truncated(written, cut):
    text = written.read_text()
    written.write_text(text[:len(text) // 2] if cut == "half" else text.rstrip()[:-1])
    with pytest.raises(ValueError, match="is not Liberty"):
        liberty.read(written)


def test_delays_garbled_number(written):
    text = written.read_text()
    assert text.count('"0.3, 0.5"') == 1
    written.write_text(text.replace('"0.3, 0.5"', '"0.3, 0.5x"'))
    with pytest.raises(ValueError):
        liberty.delays(liberty.read(written), CELL, "Z", SLEWS[0], LOADS[0])


def test_delays_unknown_cell(written):
    library = liberty.read(written)
    assert liberty.find_cell(library, "wikeep_dmux16_conv_1") is None
    with pytest.raises(KeyError, match="no cell wikeep_dmux16_conv_1"):
        liberty.delays(library, "wikeep_dmux16_conv_1", "Z", SLEWS[0], LOADS[0])


def test_delays_unknown_output(written):
    with pytest.raises(ValueError, match="0 pins named Q"):
        liberty.delays(liberty.read(written), CELL, "Q", SLEWS[0], LOADS[0])


SLOWER = [[value + 0.1 for value in row] for row in RISE]


@pytest.mark.parametrize("order", [
    pytest.param("slower last"),
    pytest.param("slower first"),
])
def test_delays_two_tables_of_one_kind(tmp_path, order):
    arcs = [arc("A", RISE, None), arc("A", SLOWER, None)]
    if order == "slower first":
        arcs.reverse()
    library = liberty.read(liberty.write(small_library(arcs), tmp_path))
    try:
        found = liberty.delays(library, CELL, "Z", SLEWS[0], LOADS[0])
    except ValueError:
        return
    assert found["A"]["cell_rise"] == pytest.approx(SLOWER[0][0])


# Verilog path delays

DMUX = "wikeep_dmux16_conv_1"


def dmux_delays():
    found = {"CLK": {"cell_rise": 0.24349, "cell_fall": 0.48351}}
    for leg in range(16):
        found[f"RS{leg}"] = {"cell_rise": 0.2516}
        found[f"D{leg}"] = {"cell_rise": 0.2604}
    return found


def dmux_limits(value):
    return {f"{kind}{leg}": ("CLK", value) for leg in range(16) for kind in ("RS", "D")}


def timing(delays, setups=None, holds=None):
    return {"source": "wikeep_typ_1p20V_25C.lib at an input slew of 0.174 ns and a load of 0.039 pF",
            "delays": delays, "setups": setups or dmux_limits(-0.0412), "holds": holds or dmux_limits(0.0)}


def specify_lines(model):
    lines = model.splitlines()
    return lines[lines.index("  specify") + 1:lines.index("  endspecify")]


def test_verilog_specify():
    model = verilog(cell(DMUX), timing(dmux_delays()))
    paths = specify_lines(model)
    assert paths[0] == "    (CLK => Z) = (0.243, 0.484);"
    assert "    (RS0 => Z) = 0.252;" in paths
    assert "    (D15 => Z) = 0.260;" in paths
    assert "    $setup(negedge RS0, posedge CLK, -0.041);" in paths
    assert "    $hold(negedge CLK, negedge D15, 0.000);" in paths
    assert len(paths) == 33 + 32 + 32
    assert "  // Path delays and limits from wikeep_typ_1p20V_25C.lib at an input slew" in model
    assert model.index("  endspecify") < model.index("endmodule")


def test_verilog_without_timing():
    assert "specify" not in verilog(cell(DMUX))


def test_verilog_data_pin_with_fall():
    delays = dmux_delays()
    delays["D3"]["cell_fall"] = 0.1
    assert "    (D3 => Z) = (0.260, 0.100);" in specify_lines(verilog(cell(DMUX), timing(delays)))


@pytest.mark.parametrize("pin", ["CLK", "RS0", "D15"])
def test_verilog_pin_without_delays(pin):
    delays = dmux_delays()
    del delays[pin]
    with pytest.raises(ValueError, match=f"no delay from {pin} to Z"):
        verilog(cell(DMUX), timing(delays))


@pytest.mark.parametrize("pin", ["CLK", "RS7"])
def test_verilog_pin_without_rise(pin):
    delays = dmux_delays()
    del delays[pin]["cell_rise"]
    with pytest.raises(ValueError, match=f"no rising delay from {pin} to Z"):
        verilog(cell(DMUX), timing(delays))


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_verilog_delay_not_a_number(value):
    delays = dmux_delays()
    delays["RS3"]["cell_rise"] = value
    with pytest.raises(ValueError):
        verilog(cell(DMUX), timing(delays))


@pytest.mark.parametrize("kind", ["setups", "holds"])
@pytest.mark.parametrize("pin", ["RS0", "D15"])
def test_verilog_pin_without_limit(kind, pin):
    limits = dmux_limits(0.01)
    del limits[pin]
    with pytest.raises(ValueError, match=f"no {kind[:-1]} of a falling {pin}"):
        verilog(cell(DMUX), timing(dmux_delays(), **{kind: limits}))


@pytest.mark.parametrize("kind", ["setups", "holds"])
@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.1"])
def test_verilog_limit_not_a_number(kind, value):
    limits = dmux_limits(0.01)
    limits["D4"] = ("CLK", value)
    with pytest.raises(ValueError, match="no time"):
        verilog(cell(DMUX), timing(dmux_delays(), **{kind: limits}))


def test_verilog_limit_against_another_pin():
    limits = dmux_limits(0.01)
    limits["RS2"] = ("D2", 0.01)
    with pytest.raises(ValueError, match="against D2, not CLK"):
        verilog(cell(DMUX), timing(dmux_delays(), setups=limits))


@pytest.mark.parametrize("pin", ["CLK", "Z", "D16"])
def test_verilog_limit_on_a_pin_that_takes_none(pin):
    limits = dmux_limits(0.01)
    limits[pin] = ("CLK", 0.01)
    with pytest.raises(ValueError, match=f"on {pin}, which is no data input"):
        verilog(cell(DMUX), timing(dmux_delays(), holds=limits))


def test_verilog_negative_delay():
    delays = dmux_delays()
    delays["D2"]["cell_rise"] = -0.001
    with pytest.raises(ValueError, match="negative"):
        verilog(cell(DMUX), timing(delays))


# constraint tables

CONSTRAINT = liberty.Template("constraint_2x2", "constrained_pin_transition", SLEWS, "related_pin_transition", SLEWS)
SETUP = [[-0.03, -0.06], [-0.05, -0.09]]


def constraint_library(arcs):
    pins = [
        liberty.Pin("CK", "input", 0.002, 0.002, 0.002, clock=True),
        liberty.Pin("A", "input", 0.002, 0.0021, 0.0019, timing=arcs),
        liberty.Pin("Z", "output", function="A & CK", max_capacitance=LOADS[-1], timing=[arc("A")]),
    ]
    view = liberty.CellView(CELL, 3.78, 12.5, [liberty.LeakageState("A", 12.5, "A high")], pins, about="a gate")
    return liberty.Library("tt", 1.2, 25.0, [DELAY, CONSTRAINT], [view], max_transition=SLEWS[-1])


def setup_arc(values, related="CK", timing_type="setup_rising", kind="fall_constraint"):
    return liberty.Arc(related, timing_type, [(kind, liberty.Table(CONSTRAINT, values))])


def test_constraints_grid_and_between(tmp_path):
    library = liberty.read(liberty.write(constraint_library([setup_arc(SETUP)]), tmp_path))
    found = liberty.constraints(library, CELL, "setup_rising", "fall_constraint", SLEWS[1], SLEWS[0])
    assert found == {"A": ("CK", pytest.approx(-0.05))}
    middle = (SLEWS[0] + SLEWS[1]) / 2
    found = liberty.constraints(library, CELL, "setup_rising", "fall_constraint", middle, middle)
    assert found["A"][1] == pytest.approx(sum(map(sum, SETUP)) / 4)


def test_constraints_other_kinds_left_out(tmp_path):
    arcs = [setup_arc(SETUP, kind="rise_constraint"), setup_arc(SETUP, timing_type="hold_falling")]
    library = liberty.read(liberty.write(constraint_library(arcs), tmp_path))
    assert liberty.constraints(library, CELL, "setup_rising", "fall_constraint", SLEWS[0], SLEWS[0]) == {}


@pytest.mark.parametrize("order", ["stricter last", "stricter first"])
def test_constraints_two_tables_take_the_greater(tmp_path, order):
    stricter = [[value + 0.02 for value in row] for row in SETUP]
    arcs = [setup_arc(SETUP), setup_arc(stricter)]
    if order == "stricter first":
        arcs.reverse()
    library = liberty.read(liberty.write(constraint_library(arcs), tmp_path))
    found = liberty.constraints(library, CELL, "setup_rising", "fall_constraint", SLEWS[0], SLEWS[0])
    assert found["A"][1] == pytest.approx(-0.01)


def test_constraints_against_two_pins(tmp_path):
    arcs = [setup_arc(SETUP), setup_arc(SETUP, related="Z")]
    library = liberty.read(liberty.write(constraint_library(arcs), tmp_path))
    with pytest.raises(ValueError, match="against CK and Z"):
        liberty.constraints(library, CELL, "setup_rising", "fall_constraint", SLEWS[0], SLEWS[0])


def test_constraints_outside_the_table(tmp_path):
    library = liberty.read(liberty.write(constraint_library([setup_arc(SETUP)]), tmp_path))
    with pytest.raises(ValueError, match="outside the table"):
        liberty.constraints(library, CELL, "setup_rising", "fall_constraint", SLEWS[1] + 1e-9, SLEWS[0])


def test_constraints_unknown_cell(tmp_path):
    library = liberty.read(liberty.write(constraint_library([setup_arc(SETUP)]), tmp_path))
    with pytest.raises(KeyError, match="no cell nokit_buf_1"):
        liberty.constraints(library, "nokit_buf_1", "setup_rising", "fall_constraint", SLEWS[0], SLEWS[0])


def test_constraints_garbled_number(tmp_path):
    path = liberty.write(constraint_library([setup_arc(SETUP)]), tmp_path)
    text = path.read_text()
    assert text.count('"-0.05, -0.09"') == 1
    path.write_text(text.replace('"-0.05, -0.09"', '"-0.05, -0.0.9"'))
    with pytest.raises(ValueError):
        liberty.constraints(liberty.read(path), CELL, "setup_rising", "fall_constraint", SLEWS[0], SLEWS[0])
