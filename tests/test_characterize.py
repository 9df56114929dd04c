import itertools
import math
from pathlib import Path

import pytest

from wikeep import bench, cells, config
from wikeep import characterize as ch
from wikeep.cells.dmux import at_most_one
from wikeep.characterize import CONFIRM_PCT, CONFIRM_PS, CharacterisationError
from wikeep.spice import run as spice

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
PS = 1e-12
VDD = 1.2


# the confirmation rule

@pytest.mark.parametrize("reference", [1 * NS, -1 * NS])
@pytest.mark.parametrize("sign", [1, -1])
def test_within_percent_limit(reference, sign):
    limit = abs(reference) * CONFIRM_PCT / 100
    assert limit > CONFIRM_PS * PS
    assert ch.within(reference + sign * 0.99 * limit, reference, CONFIRM_PCT, CONFIRM_PS)
    assert not ch.within(reference + sign * 1.01 * limit, reference, CONFIRM_PCT, CONFIRM_PS)


@pytest.mark.parametrize("reference", [10 * PS, -10 * PS])
@pytest.mark.parametrize("sign", [1, -1])
def test_within_picosecond_limit(reference, sign):
    limit = CONFIRM_PS * PS
    assert abs(reference) * CONFIRM_PCT / 100 < limit
    assert ch.within(reference + sign * 0.99 * limit, reference, CONFIRM_PCT, CONFIRM_PS)
    assert not ch.within(reference + sign * 1.01 * limit, reference, CONFIRM_PCT, CONFIRM_PS)


def test_within_zero_reference():
    assert ch.within(0.99 * PS, 0.0, CONFIRM_PCT, CONFIRM_PS)
    assert not ch.within(-1.01 * PS, 0.0, CONFIRM_PCT, CONFIRM_PS)


@pytest.mark.parametrize("value, reference", [(math.nan, 1 * NS), (1 * NS, math.nan)])
def test_within_not_a_number(value, reference):
    with pytest.raises((CharacterisationError, ValueError)):
        ch.within(value, reference, CONFIRM_PCT, CONFIRM_PS)


# picking the slowest and the worse

@pytest.mark.parametrize("times", [{"a": 1.0 * NS, "b": 1.1 * NS}, {"b": 1.1 * NS, "a": 1.0 * NS}])
def test_slowest_either_order(times):
    assert ch.slowest(times) == ("b", 1.1 * NS)


def test_slowest_negative():
    assert ch.slowest({"a": -20 * PS, "b": -30 * PS}) == ("a", -20 * PS)
    assert ch.slowest({"b": -30 * PS, "a": -20 * PS}) == ("a", -20 * PS)


@pytest.mark.parametrize("times", [
    {},
    {"a": 1.0 * NS, "b": math.nan},
    {"a": math.nan, "b": 1.0 * NS},
    {"a": 1.0 * NS, "b": math.inf},
    {"a": 1.0 * NS, "b": "1.1e-9"},
    {"a": None, "b": 1.0 * NS},
])
def test_slowest_garbled(times):
    with pytest.raises(CharacterisationError):
        ch.slowest(times)


def grid(values, key="rise"):
    return {index: {key: value} for index, value in values.items()}


def test_worse_entry_by_entry():
    first = grid({(0, 0): 1.0, (0, 1): 5.0, (1, 0): -3.0})
    second = grid({(0, 0): 2.0, (0, 1): 4.0, (1, 0): -4.0})
    expected = {(0, 0): 2.0, (0, 1): 5.0, (1, 0): -3.0}
    assert ch.worse([first, second], "rise") == expected
    assert ch.worse([second, first], "rise") == expected


def test_worse_single_table():
    assert ch.worse([grid({(0, 0): 1.0})], "rise") == {(0, 0): 1.0}


def test_worse_no_tables():
    with pytest.raises((CharacterisationError, IndexError)):
        ch.worse([], "rise")


def test_worse_missing_key():
    with pytest.raises((CharacterisationError, KeyError)):
        ch.worse([grid({(0, 0): 1.0}), grid({(0, 0): 2.0}, key="rslew")], "rise")


@pytest.mark.parametrize("order", [
    pytest.param("short last"),
    pytest.param("short first"),
])
def test_worse_missing_entry(order):
    full = grid({(0, 0): 1.0, (0, 1): 2.0})
    short = grid({(0, 0): 3.0})
    tables = [full, short] if order == "short last" else [short, full]
    with pytest.raises((CharacterisationError, KeyError)):
        ch.worse(tables, "rise")


@pytest.mark.parametrize("order", ["nan first", "nan last"])
def test_worse_not_a_number(order):
    tables = [grid({(0, 0): math.nan}), grid({(0, 0): 1.0})]
    if order == "nan last":
        tables.reverse()
    with pytest.raises(CharacterisationError):
        ch.worse(tables, "rise")


# setup of a middle pin from its margin

TABLE_SETUP = 50 * PS
SLOPE = 2e9                        # 2 mV per ps
REFERENCE_MARGIN = 0.01


def test_setup_estimate_more_margin():
    # 20 mV more margin at 2 mV per ps is 10 ps less setup
    estimate = ch.setup_estimate(TABLE_SETUP, SLOPE, 0.03, REFERENCE_MARGIN)
    assert estimate == pytest.approx(40 * PS)


def test_setup_estimate_less_margin():
    estimate = ch.setup_estimate(TABLE_SETUP, SLOPE, 0.0, REFERENCE_MARGIN)
    assert estimate == pytest.approx(55 * PS)


def test_setup_estimate_same_margin():
    assert ch.setup_estimate(TABLE_SETUP, SLOPE, REFERENCE_MARGIN, REFERENCE_MARGIN) == pytest.approx(TABLE_SETUP)


@pytest.mark.parametrize("slope", [0.0, -SLOPE, math.nan, math.inf])
def test_setup_estimate_bad_slope(slope):
    with pytest.raises(CharacterisationError, match="slope"):
        ch.setup_estimate(TABLE_SETUP, slope, 0.03, REFERENCE_MARGIN)


@pytest.mark.parametrize("margin, reference", [(math.nan, REFERENCE_MARGIN), (0.03, math.nan)])
def test_setup_estimate_bad_margin(margin, reference):
    with pytest.raises(CharacterisationError):
        ch.setup_estimate(TABLE_SETUP, SLOPE, margin, reference)


# the tables a middle pin takes

def dmux(legs):
    return ch.Cell(f"wikeep_dmux{legs}_conv_1", legs, 10.0, "CLK & (RS0&D0)")


@pytest.mark.parametrize("kind", ["RS", "D"])
def test_references_sixteen_legs(kind):
    cell = dmux(16)
    for leg in range(1, 15):
        expected = [f"{kind}0"] if leg % 2 == 0 else [f"{kind}15"]
        assert ch.references(cell, f"{kind}{leg}") == expected, leg


@pytest.mark.parametrize("kind", ["RS", "D"])
def test_references_five_legs(kind):
    cell = dmux(5)
    for leg in (1, 2, 3):
        assert ch.references(cell, f"{kind}{leg}") == [f"{kind}0", f"{kind}4"], leg


def split(legs=16):
    return ch.Cell(f"wikeep_dmux{legs}_split2_1", legs, 10.0, "CLK & (RS0&D0)", nodes=("dyn0", "dyn1"))


def test_end_pins_of_each_node():
    assert ch.end_pins(dmux(16)) == ["RS0", "D0", "RS15", "D15"]
    assert ch.end_pins(split()) == ["RS0", "D0", "RS7", "D7", "RS8", "D8", "RS15", "D15"]
    assert ch.first_pins(split()) == ["RS0", "D0", "RS8", "D8"]


@pytest.mark.parametrize("kind", ["RS", "D"])
def test_references_of_a_split_cell_stay_on_their_node(kind):
    cell = split()
    for leg in range(1, 7):
        assert ch.references(cell, f"{kind}{leg}") == [f"{kind}0" if leg % 2 == 0 else f"{kind}7"], leg
    for leg in range(9, 15):
        assert ch.references(cell, f"{kind}{leg}") == [f"{kind}8" if leg % 2 == 0 else f"{kind}15"], leg


@pytest.mark.parametrize("kind", ["RS", "D"])
def test_references_of_a_node_of_odd_legs_take_the_worse(kind):
    cell = ch.Cell("wikeep_dmux10_split2_1", 10, 10.0, "CLK & (RS0&D0)", nodes=("dyn0", "dyn1"))
    assert ch.references(cell, f"{kind}2") == [f"{kind}0", f"{kind}4"]
    assert ch.references(cell, f"{kind}6") == [f"{kind}5", f"{kind}9"]


def test_legs_that_do_not_split_over_the_nodes_fail():
    with pytest.raises(bench.MeasurementError):
        ch.end_pins(split(15))


def test_least_of_nests_min():
    assert ch.least_of(["a"]) == "a"
    assert ch.least_of(["a", "b", "c"]) == "min(min(a, b), c)"
    with pytest.raises(CharacterisationError):
        ch.least_of([])


class NodeRunner(ch.Characteriser):
    def __init__(self, cell):
        self.cell = cell


@pytest.mark.parametrize("first, second", [(1.10, 1.15), (1.15, 1.10)])
def test_least_node_takes_the_lower_node_in_both_orders(first, second):
    runner = NodeRunner(split())
    assert runner.least_node({"zmax": 0.0, "dmin_dyn0": first, "dmin_dyn1": second}) == 1.10


@pytest.mark.parametrize("values", [{"zmax": 0.0, "dmin_dyn0": 1.1}, {"zmax": 0.0, "dmin_dyn0": 1.1, "dmin_dyn1": math.nan}])
def test_least_node_fails_on_a_missing_or_garbled_node(values):
    with pytest.raises(CharacterisationError):
        NodeRunner(split()).least_node(values)


def test_planned_runs_follow_the_end_legs():
    # 281 is what the landed conventional cell ran at tt and ff
    assert ch.planned_runs(dmux(16)) == 281
    # two more end legs at 62 runs each less their confirmations, a second node's state picks, and
    # its first RS and D from the first node's (8 and 6 steps an entry, against 5 for other pins)
    assert ch.planned_runs(split()) == 281 + 2 * (4 + 18 + 2 * 4 * 5 + 4 - 4) + 4 + 4 * (8 + 6 - 2 * 5) == 425
    assert ch.run_budget(split()) == pytest.approx(1.1 * ch.planned_runs(split()))
    # a middle pin with its own tables takes a late-arrival grid and a setup table of 4 x 5 runs
    assert ch.planned_runs(split(), own_tables=3) == 425 + 3 * 29


def test_a_cell_with_no_bench_fails():
    with pytest.raises(bench.MeasurementError):
        bench.dmux_bench("nocell")


def late_grid(centre_rise):
    table = {(i, j): {"rise": 0.1 * NS, "rslew": 0.05 * NS} for i in range(3) for j in range(3)}
    table[1, 1] = {"rise": centre_rise, "rslew": 0.05 * NS}
    return table


def setup_grid(first):
    table = {(i, j): {"setup": 20 * PS, "slope": SLOPE, "margin": 0.01} for i in range(2) for j in range(2)}
    table[0, 0] = {"setup": first, "slope": SLOPE, "margin": 0.01}
    return table


@pytest.mark.parametrize("slow", ["RS0", "RS4"])
def test_reference_sources_either_order(slow):
    fast = "RS4" if slow == "RS0" else "RS0"
    late = {slow: late_grid(0.3 * NS), fast: late_grid(0.2 * NS)}
    setup = {slow: setup_grid(40 * PS), fast: setup_grid(30 * PS)}
    taken = ch.reference(dmux(5), "RS1", late, setup)
    assert taken.pins == ["RS0", "RS4"]
    assert taken.late_source == slow
    assert taken.setup_source == slow
    assert taken.rise[1, 1] == 0.3 * NS
    assert taken.setup[0, 0] == 40 * PS


# waveforms

def rising(points):
    times = [time for time, _ in points]
    return all(b > a for a, b in zip(times, times[1:]))


@pytest.mark.parametrize("points", [
    [(0.0, 0.0), (1e-9, 1.2), (1e-9, 0.0)],
    [(0.0, 0.0), (2e-9, 1.2), (1e-9, 0.0)],
])
def test_pwl_text_times_not_rising(points):
    with pytest.raises(CharacterisationError, match="do not rise"):
        ch.pwl_text(points)


def test_pwl_text():
    assert ch.pwl_text([(0.0, 0.0), (1e-9, 1.2)]) == "0 0 1e-09 1.2"


def test_edge_largest_slew():
    length = ch.ramp_length(ch.CLOCK_SLEWS[-1])
    assert ch.CLOCK_SLEWS[-1] == 0.6408
    points = ch.edge(0.0, VDD, ch.LATE_EDGE, length)
    assert rising(points)
    assert points[1][0] > 0
    assert (points[1][0] + points[2][0]) / 2 == pytest.approx(ch.LATE_EDGE)
    ch.pwl_text(points)


def test_clock_cycle_largest_slew():
    points = ch.clock_cycle(VDD, ch.ramp_length(ch.CLOCK_SLEWS[-1]))
    assert rising(points)
    assert points[-2][0] < ch.CLOCK_STOP
    ch.pwl_text(points)


@pytest.mark.parametrize("precharge", [None, 2e-9])
def test_evaluation_edge_largest_slew(precharge):
    length = ch.ramp_length(ch.CLOCK_SLEWS[-1])
    points = ch.evaluation_edge(VDD, length, precharge)
    assert rising(points)
    assert points[0][1] == (0.0 if precharge is None else VDD)
    assert points[-1][1] == VDD
    rise = ch.EVALUATION_RISE + (precharge or 0.0)
    assert (points[-3][0] + points[-2][0]) / 2 == pytest.approx(rise)
    assert points[-2][0] < ch.EVALUATION_STOP + (precharge or 0.0)
    ch.pwl_text(points)


def test_evaluation_point_measures_from_its_own_edge(tmp_path):
    runner = make_characteriser(tmp_path)
    settled = runner.evaluation_point("a", runner.cell.state(0, True), *ch.CENTRE)
    history = runner.evaluation_point("b", runner.cell.state(0, True), *ch.CENTRE, precharge=2e-9)
    assert settled.waves["CLK"][0] == (0.0, 0.0) and history.waves["CLK"][0] == (0.0, VDD)
    assert history.stop == pytest.approx(settled.stop + 2e-9)
    after = ch.EVALUATION_RISE - ch.ramp_length(ch.CENTRE[0])
    assert f"td={after:.6g} " in settled.measures["rise"]
    assert f"td={after + 2e-9:.6g} " in history.measures["rise"]


@pytest.mark.parametrize("arcs", [(), ("rise", "slew")])
def test_clock_tables_unknown_arcs(tmp_path, arcs):
    characteriser = make_characteriser(tmp_path)
    with pytest.raises(CharacterisationError, match="no clock arcs"):
        characteriser.clock_tables("leg0", characteriser.cell.state(0, True), "grid", arcs)


# a characteriser on a fake netlist

def make_characteriser(tmp_path, cell=None):
    cell = cell or dmux(2)
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    ports = " ".join(cell.inputs + ["Z", "VDD", "VSS"])
    netlist.write_text(f".subckt {cell.name} {ports}\n.ends\n")
    ctx = bench.Context(header, netlist, tmp_path / "runs", VDD)
    return ch.Characteriser(ctx, cell, "tt")


class Search:
    """A setup search over a cell whose setup is `setup`: brackets as ngspice would return them."""

    def __init__(self, setup):
        self.setup = setup
        self.calls = []

    def __call__(self, pin, input_slew, clock_slew, bracket, steps, label):
        self.calls.append((bracket, steps))
        low, high = bracket
        last = (high - low) / 2 ** steps
        if self.setup > high:
            return high - last, high, -0.05, ch.UNSEEN
        if self.setup < low:
            return low, low + last, -ch.UNSEEN, 0.05
        return self.setup - 0.3 * PS, self.setup + 0.3 * PS, -0.01, 0.02


def searched(tmp_path, monkeypatch, setup):
    characteriser = make_characteriser(tmp_path)
    search = Search(setup)
    monkeypatch.setattr(characteriser, "setup_search", search)
    return characteriser, search


def test_setup_value_bracketed(tmp_path, monkeypatch):
    characteriser, search = searched(tmp_path, monkeypatch, 52 * PS)
    setup, slope, margin = characteriser.setup_value("RS0", 0.0186, 0.0186, 50 * PS)
    assert setup == pytest.approx(52.3 * PS)
    assert slope == pytest.approx(0.03 / (0.6 * PS))
    assert margin == 0.02
    (bracket, steps), = search.calls
    assert bracket == pytest.approx((40 * PS, 60 * PS))
    assert steps == ch.SETUP_STEPS


def test_setup_value_cold(tmp_path, monkeypatch):
    characteriser, search = searched(tmp_path, monkeypatch, 100 * PS)
    assert characteriser.setup_value("RS0", 0.0186, 0.0186)[0] == pytest.approx(100.3 * PS)
    assert search.calls == [(ch.SETUP_FIRST, ch.SETUP_FIRST_STEPS)]


def test_setup_value_warm_never_passed(tmp_path, monkeypatch):
    characteriser, search = searched(tmp_path, monkeypatch, 80 * PS)
    assert characteriser.setup_value("RS0", 0.0186, 0.0186, 50 * PS)[0] == pytest.approx(80.3 * PS)
    (first, first_steps), (second, second_steps) = search.calls
    assert first == pytest.approx((40 * PS, 60 * PS))
    assert second == pytest.approx((55 * PS, 100 * PS))
    assert second_steps == first_steps + 1


def test_setup_value_warm_never_failed(tmp_path, monkeypatch):
    characteriser, search = searched(tmp_path, monkeypatch, 10 * PS)
    assert characteriser.setup_value("RS0", 0.0186, 0.0186, 50 * PS)[0] == pytest.approx(10.3 * PS)
    (first, first_steps), (second, second_steps) = search.calls
    assert first == pytest.approx((40 * PS, 60 * PS))
    assert second == pytest.approx((0.0, 45 * PS), abs=1e-18)
    assert second_steps == first_steps + 1


@pytest.mark.parametrize("setup", [2 * NS, -1 * NS])
def test_setup_value_cold_no_change(tmp_path, monkeypatch, setup):
    characteriser, search = searched(tmp_path, monkeypatch, setup)
    with pytest.raises(CharacterisationError, match="no change from fail to pass"):
        characteriser.setup_value("RS0", 0.0186, 0.0186)
    assert len(search.calls) == 1


@pytest.mark.parametrize("setup", [1 * NS, -1 * NS])
def test_setup_value_warm_unbracketed(tmp_path, monkeypatch, setup):
    characteriser, search = searched(tmp_path, monkeypatch, setup)
    with pytest.raises(CharacterisationError, match="no change from fail to pass"):
        characteriser.setup_value("RS0", 0.0186, 0.0186, 50 * PS)
    assert len(search.calls) == ch.SETUP_WIDENINGS + 1
    assert [steps for _, steps in search.calls] == [ch.SETUP_STEPS + k for k in range(ch.SETUP_WIDENINGS + 1)]


# sweeps with a fake ngspice

def points(characteriser, count=2):
    made = []
    for index in range(count):
        point = characteriser.clock_point(f"p{index}", characteriser.cell.state(0, False), *ch.CENTRE)
        rise = characteriser.evaluation_point(f"p{index}", characteriser.cell.state(0, False), *ch.CENTRE)
        point.measures = {"rise": rise.measures["rise"], "fall": point.measures["fall"]}
        made.append(point)
    return made


def fake_run(monkeypatch, characteriser, values):
    decks = []

    def run(label, title, body, control):
        decks.append((label, body, control))
        return spice.Run(Path("runs") / label, "", values)

    monkeypatch.setattr(characteriser.ctx, "run", run)
    return decks


def test_sweep(tmp_path, monkeypatch):
    characteriser = make_characteriser(tmp_path)
    values = {"p0.rise": 0.2 * NS, "p0.fall": 0.3 * NS, "p1.rise": 0.25 * NS, "p1.fall": 0.35 * NS}
    decks = fake_run(monkeypatch, characteriser, values)
    found = characteriser.sweep("demo", "two points", points(characteriser))
    assert found == {"p0": {"rise": 0.2 * NS, "fall": 0.3 * NS}, "p1": {"rise": 0.25 * NS, "fall": 0.35 * NS}}
    assert characteriser.analyses == 2
    (_, body, control), = decks
    assert body[-2].startswith("xdut ")
    assert sum(line.startswith("tran ") for line in control) == 2
    assert "echo wikeep p1.fall = $&fall" in control


def test_sweep_missing_measure(tmp_path, monkeypatch):
    characteriser = make_characteriser(tmp_path)
    fake_run(monkeypatch, characteriser, {"p0.rise": 0.2 * NS, "p0.fall": 0.3 * NS, "p1.rise": 0.25 * NS})
    with pytest.raises(spice.SimulationError, match="p1.fall"):
        characteriser.sweep("demo", "two points", points(characteriser))


def test_sweep_no_points(tmp_path):
    with pytest.raises(CharacterisationError, match="no points"):
        make_characteriser(tmp_path).sweep("demo", "nothing", [])


@pytest.mark.parametrize("index", [
    pytest.param(1),
    pytest.param(0),
])
def test_sweep_missing_waveform(tmp_path, monkeypatch, index):
    characteriser = make_characteriser(tmp_path)
    fake_run(monkeypatch, characteriser, {})
    swept = points(characteriser)
    del swept[index].waves["D1"]
    with pytest.raises(CharacterisationError, match="no waveform for D1"):
        characteriser.sweep("demo", "two points", swept)


@pytest.mark.parametrize("line", ["wikeep a.rise = nan", "wikeep a.rise = inf", "wikeep a.rise = 1.2e-9x"])
def test_read_values_garbled(line):
    with pytest.raises(spice.SimulationError, match="cannot read"):
        spice.read_values(f"wikeep a.fall = 1e-9\n{line}\n")


# one-hot rule of the RS inputs

def holds(text, levels):
    if not text:
        return True
    code = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return eval(code, {"__builtins__": {}}, levels)


@pytest.mark.parametrize("count", range(1, 9))
def test_at_most_one(count):
    names = [f"RS{k}" for k in range(count)]
    text = at_most_one(names)
    for bits in itertools.product((False, True), repeat=count):
        assert holds(text, dict(zip(names, bits))) == (sum(bits) <= 1), bits


def test_at_most_one_sixteen_short():
    assert len(at_most_one([f"RS{k}" for k in range(16)])) < 600


@pytest.mark.parametrize("names", [["RS0", "RS0"], ["RS0", "RS1", "RS2", "RS1"]])
def test_at_most_one_repeated(names):
    with pytest.raises(ValueError, match="twice"):
        at_most_one(names)


def test_cell_legal_is_one_hot():
    cell = cells.cell("wikeep_dmux16_conv_1")
    assert cell.legal == at_most_one([f"RS{k}" for k in range(16)])


# generated [[cell]] block of the signoff configuration

def test_committed_entries_current():
    text = (ROOT / config.CONFIG).read_text()
    start = text.index(config.BEGIN)
    stop = text.index(config.END) + len(config.END) + 1
    assert text[start:stop] == config.cell_entries(sorted(cells.CELLS))
    assert config.with_entries(text, config.cell_entries(sorted(cells.CELLS))) == text


def test_cell_entries():
    entries = config.cell_entries(["wikeep_dmux16_conv_1"])
    lines = entries.splitlines()
    assert lines[0] == config.BEGIN
    assert lines[-1] == config.END
    assert lines[1:4] == ["[[cell]]", 'name = "wikeep_dmux16_conv_1"',
                          f'legal = "{at_most_one([f"RS{k}" for k in range(16)])}"']


def test_with_entries_replaces_block():
    text = f"a = 1\n{config.BEGIN}\nold = 2\n{config.END}\nb = 3\n"
    entries = f"{config.BEGIN}\nnew = 4\n{config.END}\n"
    assert config.with_entries(text, entries) == f"a = 1\n{entries}b = 3\n"


@pytest.mark.parametrize("text", [
    "a = 1\n",
    f"a = 1\n{config.BEGIN}\nb = 2\n",
    f"a = 1\n{config.END}\nb = 2\n",
    f"{config.BEGIN}\n{config.END}\n{config.BEGIN}\n{config.END}\n",
    f"{config.BEGIN}\n{config.BEGIN}\n{config.END}\n",
    f"{config.END}\na = 1\n{config.BEGIN}\n",
])
def test_with_entries_bad_block(text):
    with pytest.raises(ValueError, match="needs one block"):
        config.with_entries(text, config.cell_entries(sorted(cells.CELLS)))


# the pass limit of a setup run

@pytest.mark.parametrize("z_peak, dyn_least, works", [
    (0.1 * VDD - 1e-4, 0.9 * VDD + 1e-4, True),
    (0.1 * VDD + 1e-4, 0.9 * VDD + 1e-4, False),
    (0.1 * VDD - 1e-4, 0.9 * VDD - 1e-4, False),
    (0.0, VDD, True),
])
def test_margin_limits(z_peak, dyn_least, works):
    assert (ch.margin(z_peak, dyn_least, VDD) > 0) == works


@pytest.mark.parametrize("z_peak, dyn_least", [(0.05, 1.15), (0.02, 1.09)])
def test_margin_takes_the_nearer_limit(z_peak, dyn_least):
    expected = min(0.1 * VDD - z_peak, dyn_least - 0.9 * VDD)
    assert ch.margin(z_peak, dyn_least, VDD) == pytest.approx(expected)


@pytest.mark.parametrize("z_peak, dyn_least", [(math.nan, 1.1), (0.01, math.inf), ("0.01", 1.1)])
def test_margin_not_a_number(z_peak, dyn_least):
    with pytest.raises(CharacterisationError):
        ch.margin(z_peak, dyn_least, VDD)


# the conditional cell with its delay cell in the deck

COND = "wikeep_dmux16_cond_1"
KDLY = "wikeep_kdly_1"


def conditional_characteriser(tmp_path, with_delay=True, delay=KDLY):
    cell = ch.Cell(COND, 2, 10.0, "CLK & (RS0&D0 | RS1&D1)", delay=delay, held=(("kb", 0), ("kx", 1)))
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    text = f".subckt {COND} CLK CLKD_N RS0 RS1 D0 D1 Z VDD VSS\n.ends\n"
    if with_delay:
        text += f".subckt {KDLY} CLK CLKD_N VDD VSS\n.ends\n"
    netlist.write_text(text)
    ctx = bench.Context(header, netlist, tmp_path / "runs", VDD)
    return ch.Characteriser(ctx, cell, "tt")


def test_conditional_deck_holds_its_delay_cell(tmp_path):
    runner = conditional_characteriser(tmp_path)
    body = runner.sources(runner.evaluation_point("p", runner.cell.state(0, True), *ch.CENTRE).waves)
    assert "ekd_vdd kd_vdd 0 vdd 0 1" in body
    assert "ekd_clk kd_clk 0 clk 0 1" in body
    assert f"xkd kd_clk clkd_n kd_vdd 0 {KDLY}" in body
    dut, = [line for line in body if line.startswith("xdut ")]
    assert dut.split()[1:3] == ["clk", "clkd_n"]
    assert not any(line.startswith("vclkd_n") for line in body)


def test_conditional_deck_without_delay_netlist_fails(tmp_path):
    runner = conditional_characteriser(tmp_path, with_delay=False)
    with pytest.raises(bench.MeasurementError, match=f"no subcircuit {KDLY}"):
        runner.sources(runner.evaluation_point("p", runner.cell.state(0, True), *ch.CENTRE).waves)


def test_conditional_cell_without_delay_cell_fails(tmp_path):
    runner = conditional_characteriser(tmp_path, delay=None)
    with pytest.raises(bench.MeasurementError, match="no node for port CLKD_N"):
        runner.sources(runner.evaluation_point("p", runner.cell.state(0, True), *ch.CENTRE).waves)


def test_clkd_n_capacitance_takes_a_deck_of_its_own(tmp_path, monkeypatch):
    runner = conditional_characteriser(tmp_path)
    values = {f"{pin}_clk{clock}.{name}": 1e-15 for pin in ("clk", "clkd_n") for clock in (0, 1) for name in ("qa", "qb")}
    decks = fake_run(monkeypatch, runner, values)
    runner.capacitance(["CLK", "CLKD_N"])
    labels = {label: body for label, body, _ in decks}
    assert sorted(labels) == ["capacitance", "capacitance_clkd_n"]
    assert any(line.startswith("xkd ") for line in labels["capacitance"])
    assert not any(line.startswith("xkd ") for line in labels["capacitance_clkd_n"])
    assert any(line.startswith("vclkd_n clkd_n 0 pwl(") for line in labels["capacitance_clkd_n"])


def test_leakage_sets_the_held_keeper_nets(tmp_path, monkeypatch):
    runner = conditional_characteriser(tmp_path)
    decks = fake_run(monkeypatch, runner, {})
    with pytest.raises(spice.SimulationError):
        runner.leakage()
    (_, body, _), = decks
    assert f"xkd kd_clk clkd_n kd_vdd 0 {KDLY}" in body
    assert body[-1] == ".nodeset v(xdut.dyn)=1.2 v(z)=0 v(xdut.kb)=0 v(xdut.kx)=1.2"


def leakage_values(nodes, low_node=None):
    """Settled levels of every leakage state: precharged, or the selected leg's node low when evaluated."""
    values = {}
    for group, count in (("precharge", 3), ("held", 3), ("evaluated", 3)):
        for index in range(count):
            name = f"{group}{index}"
            values[f"{name}.power"] = 1e-9
            values[f"{name}.z"] = VDD if group == "evaluated" else 0.0
            for node in nodes:
                values[f"{name}.{node}"] = 0.0 if group == "evaluated" and node == (low_node or node) else VDD
    return values


def test_leakage_of_a_split_cell_sets_and_reads_both_nodes(tmp_path, monkeypatch):
    runner = make_characteriser(tmp_path, split())
    decks = fake_run(monkeypatch, runner, leakage_values(("dyn0", "dyn1"), low_node="dyn0"))
    result = runner.leakage()
    assert set(result) == {"precharge", "held", "evaluated"}
    (_, body, control), = decks
    assert body[-1] == ".nodeset v(xdut.dyn0)=1.2 v(xdut.dyn1)=1.2 v(z)=0"
    assert "echo wikeep held1.dyn1 = $&v(xdut.dyn1)" in control


def test_leakage_with_one_node_low_while_held_fails(tmp_path, monkeypatch):
    runner = make_characteriser(tmp_path, split())
    values = leakage_values(("dyn0", "dyn1"), low_node="dyn0")
    values["held1.dyn1"] = 0.5
    fake_run(monkeypatch, runner, values)
    with pytest.raises(CharacterisationError, match="held1"):
        runner.leakage()


def test_leakage_with_a_nodeset_on_an_unknown_net_fails(tmp_path, monkeypatch):
    runner = make_characteriser(tmp_path, split())

    def run(label, title, body, control):
        return spice.Run(Path("runs") / label, "Warning: Nodeset on non-existent node - dyn1", leakage_values(("dyn0", "dyn1")))

    monkeypatch.setattr(runner.ctx, "run", run)
    with pytest.raises(CharacterisationError, match="nodeset names a net"):
        runner.leakage()


def test_sweep_waveform_without_a_source_fails(tmp_path, monkeypatch):
    runner = make_characteriser(tmp_path)
    fake_run(monkeypatch, runner, {})
    swept = points(runner)
    swept[1].waves["CLKD_N"] = ch.steady(0.0)
    with pytest.raises(CharacterisationError, match="CLKD_N, which has no source"):
        runner.sweep("demo", "two points", swept)


def test_cell_view_of_the_conditional_cell():
    cell = ch.cell_view(COND, ROOT / "views" / "lef")
    assert cell.delay == KDLY and cell.legs == 16
    assert dict(cell.held) == {"kb": 0.0, "kx": 1, "kg": 0.0}
    assert "CLKD_N" not in cell.inputs


def test_cell_view_of_the_delay_cell():
    cell = ch.cell_view(KDLY, ROOT / "views" / "lef")
    assert isinstance(cell, ch.DelayCell)
    assert cell.inputs == ["CLK"] and cell.function == "!CLK"


def test_conditional_cell_without_a_bench_fails(monkeypatch):
    monkeypatch.setattr(bench, "BENCHES", {"dmux16_conv": bench.CONVENTIONAL, "dmux16_cond": bench.Dmux(COND, 16)})
    with pytest.raises(bench.MeasurementError, match="no bench of it names its delay cell"):
        ch.cell_view(COND, ROOT / "views" / "lef")


def test_committed_entries_give_the_fixture():
    entries = config.cell_entries([COND]).splitlines()
    assert 'bias = {CLKD_N = "open"}' in entries
    start = entries.index('fixture = """')
    fixture = entries[start + 1:entries.index('"""', start + 1)]
    assert fixture == ["ekd_vdd kd_vdd VSS VDD VSS 1", "ekd_clk kd_clk VSS CLK VSS 1",
                       f"xkd kd_clk CLKD_N kd_vdd VSS {KDLY}"]
    ports = (ROOT / "views" / "spice" / f"{KDLY}.spice").read_text().splitlines()[1].split()
    assert ports == [".subckt", KDLY, "CLK", "CLKD_N", "VDD", "VSS"]


def test_fixture_of_a_cell_without_delay_bench_fails(monkeypatch):
    monkeypatch.setattr(bench, "BENCHES", {"dmux16_conv": bench.CONVENTIONAL, "dmux16_cond": bench.Dmux(COND, 16)})
    with pytest.raises(bench.MeasurementError, match="no bench of it names its delay cell"):
        config.cell_entries([COND])


# the delay cell

def delay_characteriser(tmp_path):
    cell = ch.DelayCell(KDLY, 16.0, "!CLK")
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {KDLY} CLK CLKD_N VDD VSS\n.ends\n")
    ctx = bench.Context(header, netlist, tmp_path / "runs", VDD)
    return ch.DelayCharacteriser(ctx, cell, "tt")


@pytest.mark.parametrize("slew", [ch.CLOCK_SLEWS[0], ch.CLOCK_SLEWS[-1]])
def test_delay_cycle_point_fits_its_timeline(tmp_path, slew):
    point = delay_characteriser(tmp_path).cycle_point("p", slew, ch.DELAY_LOADS[-1])
    clock = point.waves["CLK"]
    ch.pwl_text(clock)
    assert (clock[1][0] + clock[2][0]) / 2 == pytest.approx(ch.DELAY_RISE)
    assert (clock[3][0] + clock[4][0]) / 2 == pytest.approx(ch.DELAY_FALL)
    assert clock[4][0] < point.stop
    assert "targ v(clkd_n)" in point.measures["fall"] and "fall=1" in point.measures["fall"].split("targ")[1]
    assert "rise=1" in point.measures["fall"].split("targ")[0]


def test_delay_load_index_reaches_max_capacitance():
    assert ch.DELAY_LOADS[-1] == cells.kdly.MAX_CAPACITANCE_PF
    assert list(ch.DELAY_LOADS) == sorted(ch.DELAY_LOADS)


@pytest.mark.parametrize("low, high, fails", [
    (VDD * 0.91, VDD * 0.09, False),
    (VDD * 0.89, 0.0, True),
    (VDD, VDD * 0.11, True),
])
def test_delay_leakage_checks_the_settled_output(tmp_path, monkeypatch, low, high, fails):
    runner = delay_characteriser(tmp_path)
    fake_run(monkeypatch, runner, {"low.out": low, "high.out": high, "low.power": 1e-10, "high.power": 2e-10})
    if fails:
        with pytest.raises(CharacterisationError, match="CLKD_N settles"):
            runner.leakage()
    else:
        assert runner.leakage() == {"low": 1e-10, "high": 2e-10}


def test_delay_energy_takes_the_load_on_the_rise_only():
    grid = {(i, j): {"qfall": -10e-15, "qrise": -20e-15} for i in range(5) for j in range(5)}
    result = ch.DelayResult(grid, {"rise": 1e-15, "fall": 1e-15}, {"low": 0.0, "high": 0.0})
    fall, rise = ch.delay_energy(result, VDD)
    assert fall[0, 4] == pytest.approx(10e-15 * VDD)
    assert rise[0, 4] == pytest.approx(20e-15 * VDD - ch.DELAY_LOADS[4] * 1e-12 * VDD ** 2)
    assert rise[0, 0] > rise[0, 4]


def test_delay_energy_less_leakage():
    grid = {(i, j): {"qfall": -10e-15, "qrise": -20e-15} for i in range(5) for j in range(5)}
    result = ch.DelayResult(grid, {"rise": 1e-15, "fall": 1e-15}, {"low": 1e-6, "high": 2e-6})
    fall, _ = ch.delay_energy(result, VDD)
    assert fall[0, 0] == pytest.approx(10e-15 * VDD - 2e-6 * (ch.DELAY_FALL - ch.DELAY_RISE))


def test_templates_are_merged_once():
    views = [ch.liberty.Library("tt", VDD, 25, ch.TEMPLATES, [], 0.6),
             ch.liberty.Library("tt", VDD, 25, ch.DELAY_TEMPLATES + ch.TEMPLATES[:1], [], 0.6)]
    assert ch.templates(views) == ch.TEMPLATES + ch.DELAY_TEMPLATES


def test_templates_of_one_name_that_differ_fail():
    other = ch.liberty.Template(ch.DELAY_5.name, "input_net_transition", (0.1, 0.2), "total_output_net_capacitance", (0.01, 0.02))
    views = [ch.liberty.Library("tt", VDD, 25, [ch.DELAY_5], [], 0.6), ch.liberty.Library("tt", VDD, 25, [other], [], 0.6)]
    with pytest.raises(CharacterisationError, match="two templates named"):
        ch.templates(views)
