import json
import random
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wikeep import cells
from wikeep import characterize as ch
from wikeep import liberty
from wikeep.spice import wave

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CHARACTERISED = ROOT / "build" / "char"
NAME = "wikeep_dmux16_conv_1"


def cell():
    return ch.cell_view(NAME, ROOT / "views" / "lef")


def characteriser(folder, corner="tt", extracted=EXTRACTED):
    assert (Path(extracted) / f"{NAME}.spice").is_file(), "the cell is not extracted; make test runs signoff extract first"
    target = cell()
    ctx, _ = ch.corner_context(target, corner, folder, extracted)
    return ch.Characteriser(ctx, target, corner)


def committed(corner="tt"):
    return liberty.read(ROOT / "views" / "lib" / liberty.file_name(corner))


def clock_table(corner, kind, slew, load):
    library = committed(corner)
    arcs = liberty.find_cell(library, NAME)
    for pin in arcs.get_groups("pin"):
        if liberty.unquote(pin.args[0]) != "Z":
            continue
        for arc in pin.get_groups("timing"):
            if liberty.unquote(arc["related_pin"]) == "CLK":
                for group in arc.get_groups(kind):
                    return liberty.table_at(group, slew, load) * 1e-9
    raise AssertionError(f"no CLK to Z {kind} table")


def setup_table(corner, pin, input_slew, clock_slew):
    arcs = liberty.find_cell(committed(corner), NAME)
    for group in arcs.get_groups("pin"):
        if liberty.unquote(group.args[0]) != pin:
            continue
        for arc in group.get_groups("timing"):
            if str(arc["timing_type"]).strip('"') == "setup_rising":
                return liberty.table_at(arc.get_groups("fall_constraint")[0], input_slew, clock_slew) * 1e-9
    raise AssertionError(f"no setup_rising table on {pin}")


def dense(point, step=0.5e-12):
    point.step = step
    return point


# side states

def test_picked_state_is_the_slowest_of_the_list(tmp_path):
    runner = characteriser(tmp_path)
    states, values, rise, fall = runner.pick_clock_states()
    assert set(values) == set(states) == {"leg0", "leg0_d1", "leg15", "leg15_d1"}
    assert rise[1] == max(v["rise"] for v in values.values())
    assert fall[1] == max(v["fall"] for v in values.values())
    # every unselected D at 1 is the slow state, at both ends of the cell
    assert values["leg0_d1"]["fall"] > 1.05 * values["leg0"]["fall"]
    assert values["leg15_d1"]["rise"] > values["leg15"]["rise"]


def test_precharge_side_state_is_slowest(tmp_path):
    """Stands in for signoff's arcs check of CLK to Z, whose side-state draws miss the slowest state."""
    runner = characteriser(tmp_path)
    target = runner.cell
    slew, load = 0.3294, 0.001

    # the state that signoff's arcs check reported as its slowest at this point (tt)
    drawn = target.state(10, False)
    for leg in (2, 4, 7):
        drawn[f"D{leg}"] = 1
    states = {"drawn": drawn, "leg10_d1": target.state(10, True), "leg0_d1": target.state(0, True)}
    generator = random.Random(7)
    for sample in range(4):
        leg = generator.randrange(target.legs)
        state = target.state(leg, False)
        for other in generator.sample([k for k in range(target.legs) if k != leg], 8):
            state[f"D{other}"] = 1
        states[f"random{sample}"] = state
    points = [dense(runner.clock_point(name, state, slew, load), 1e-12) for name, state in states.items()]
    values = runner.sweep("states", "precharge in drawn and listed states", points)

    assert values["drawn"]["fall"] == pytest.approx(349.7e-12, abs=2e-12), "signoff's own figure for its state"
    assert values["leg10_d1"]["fall"] > 1.08 * values["drawn"]["fall"]
    slowest = max(v["fall"] for v in values.values())
    assert values["leg0_d1"]["fall"] >= slowest - 0.5e-12
    table = clock_table("tt", "cell_fall", slew, load)
    assert ch.within(table, values["leg0_d1"]["fall"], 2.0, 1.0)


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_evaluation_after_a_settled_precharge(tmp_path, corner):
    """The evaluation table holds the history of a stopped clock; a 1 ns precharge gives a faster evaluation."""
    runner = characteriser(tmp_path, corner)
    state = runner.cell.state(0, True)
    points = [runner.evaluation_point("settled", state, *ch.CENTRE),
              runner.evaluation_point("short", state, *ch.CENTRE, precharge=1e-9)]
    values = runner.sweep("history", "evaluation after a settled and a 1 ns precharge", points)
    settled, short = values["settled"]["rise"], values["short"]["rise"]

    assert settled > 1.03 * short
    assert ch.within(clock_table(corner, "cell_rise", *ch.CENTRE), settled, 1.0, 0.5)


def leakage_table(corner, when_starts):
    arcs = liberty.find_cell(committed(corner), NAME)
    for group in arcs.get_groups("leakage_power"):
        if liberty.unquote(group["when"]).startswith(when_starts):
            return float(group["value"]) * 1e-12
    raise AssertionError(f"no leakage_power with when {when_starts}...")


def test_leakage_is_the_mean_over_the_data(tmp_path):
    """Stands in for signoff's leakage items, whose own draws hold few D high."""
    runner = characteriser(tmp_path)
    values = runner.leakage()
    held = values["held"]
    # no, every other and every unselected D high
    assert held[0] < held[1] < held[2]
    assert held[2] > 2.5 * held[0]
    table = leakage_table("tt", "CLK & !(")
    assert table == pytest.approx(sum(held) / 3, rel=0.01)
    assert table > 1.5 * held[0]
    evaluated = values["evaluated"]
    assert evaluated[0] < evaluated[1] < evaluated[2]
    assert leakage_table("tt", "CLK & (") == pytest.approx(sum(evaluated) / 3, rel=0.01)


def test_clock_table_against_dense_run(tmp_path):
    runner = characteriser(tmp_path)
    slew, load = 0.0186, 0.001
    deck_values = runner.sweep("dense_measures", "dense run", [dense(runner.evaluation_point("m", runner.cell.state(0, True), slew, load), 0.2e-12)])["m"]

    # the same edge measured in Python on a written waveform
    body_point = runner.evaluation_point("w", runner.cell.state(0, True), slew, load)
    control_run = runner.ctx.transient(
        "dense_wave", "dense waveform",
        [f"v{pin.lower()} {pin.lower()} 0 pwl({ch.pwl_text(body_point.waves[pin])})" for pin in runner.cell.inputs]
        + [runner.ctx.instance("dut", NAME, {**{pin: pin.lower() for pin in runner.cell.inputs}, "Z": "z"}),
           f"cload z 0 {load * 1e-12:.6g}"],
        f"tran 0.2p {ch.EVALUATION_STOP:.6g}", ["v(clk)", "v(z)"])
    t, z, clk = control_run["time"], control_run["v(z)"], control_run["v(clk)"]
    vdd = runner.ctx.vdd
    start = ch.EVALUATION_RISE - ch.ramp_length(slew)
    clock_edge = wave.crossing(t, clk, vdd / 2, "rise", start, ch.EVALUATION_STOP)
    z50 = wave.crossing(t, z, vdd / 2, "rise", start, ch.EVALUATION_STOP)
    z20 = wave.crossing(t, z, 0.2 * vdd, "rise", start, ch.EVALUATION_STOP)
    z80 = wave.crossing(t, z, 0.8 * vdd, "rise", start, ch.EVALUATION_STOP)
    assert clock_edge == pytest.approx(ch.EVALUATION_RISE, abs=0.2e-12)

    table_delay = clock_table("tt", "cell_rise", slew, load)
    assert ch.within(table_delay, z50 - clock_edge, 2.0, 1.0)
    assert ch.within(deck_values["rise"], z50 - clock_edge, 1.0, 0.5)
    assert ch.within(deck_values["rslew"], z80 - z20, 1.0, 0.5)


# setup

@pytest.mark.parametrize("pin, input_slew, clock_slew", [("RS0", 0.0186, 0.0186), ("D0", 0.3294, 0.3294), ("RS15", 0.0186, 0.3294)])
def test_setup_table_against_single_runs(tmp_path, pin, input_slew, clock_slew):
    """The table's setup works, and 1 ps less fails, since each search ends on a 0.6 ps bracket."""
    runner = characteriser(tmp_path)
    setup = setup_table("tt", pin, input_slew, clock_slew)
    assert runner.setup_margin(pin, input_slew, clock_slew, setup, "at_table") > 0
    assert runner.setup_margin(pin, input_slew, clock_slew, setup - 1e-12, "short") < 0


# middle pins

def planted_netlist(folder):
    """The extracted cell with RS7's device narrowed (a slower pin) and D9's widened (a faster one)."""
    text = (EXTRACTED / f"{NAME}.spice").read_text()
    changed = {}

    def resize(match):
        gate, width = match.group(2), match.group(4)
        new = {"RS7": "0.6u", "D9": "1.5u"}.get(gate)
        if new is None:
            return match.group(0)
        changed[gate] = changed.get(gate, 0) + 1
        return f"{match.group(1)}{gate}{match.group(3)}w={new}"

    text = re.sub(r"^(X\S+ \S+ )(\S+)( .*?)w=(\S+)", resize, text, flags=re.MULTILINE)
    assert changed == {"RS7": 1, "D9": 1}, changed
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{NAME}.spice").write_text(text)
    return folder


def test_planted_middle_pins_get_their_own_tables(tmp_path):
    extracted = planted_netlist(tmp_path / "extracted")
    runner = characteriser(tmp_path / "runs", extracted=extracted)
    with ThreadPoolExecutor(max_workers=8) as pool:
        result = ch.characterise(runner, pool)
    # a leg's RS and D devices are in series, so both pins of each planted leg move
    assert set(result.own) == {"RS7", "D7", "RS9", "D9"}
    assert all(pin in result.late and pin in result.setup for pin in result.own)
    delay, table_delay, _, _ = result.confirmations["RS7"]
    assert delay > 1.02 * table_delay
    delay, table_delay, _, _ = result.confirmations["D9"]
    assert delay < 0.98 * table_delay

    view = ch.library(runner.cell, "tt", runner.ctx.vdd, 25.0, result)
    text = liberty.render(view)
    assert "related_pin : \"RS7\"" in text


# run count

@pytest.mark.parametrize("name", [name for name in cells.CHARACTERISED if cells.cell(name).plan != "delay"])
@pytest.mark.parametrize("corner", ch.CORNERS)
def test_run_count_within_budget(name, corner):
    path = CHARACTERISED / name / corner / "summary.json"
    assert path.is_file(), f"{path} is missing; CI's liberty stage (make char) writes it"
    summary = json.loads(path.read_text())
    budget = ch.run_budget(ch.cell_view(name, ROOT / "views" / "lef"), len(summary["own_tables"]))
    assert 0 < summary["runs"] <= budget, f"{summary['runs']} runs at {corner}, budget {budget:.0f}"


def setup_waveforms(runner, pin, input_slew, clock_slew, setup, label):
    """A second simulation of a falling pin `setup` before CLK rises, measured in Python on its waveforms.

    Its step is 1 ps against the searches' 10 ps. The finer step leaves DYN about 2 % of VDD higher,
    so the table's setup is a few ps larger than this run needs.
    """
    waves, length = runner.setup_deck(pin, input_slew, clock_slew)
    waves[pin] = ch.edge(runner.ctx.vdd, 0.0, ch.SETUP_CLOCK - setup, length)
    table = runner.ctx.transient(label, f"falling {pin} at {setup * 1e12:.1f} ps before CLK",
                                 runner.sources(waves), f"tran 1p {ch.SETUP_STOP:.6g}",
                                 ["v(clk)", f"v({pin.lower()})", "v(z)", "v(xdut.dyn)"])
    t = table["time"]
    vdd = runner.ctx.vdd
    clock = wave.crossing(t, table["v(clk)"], vdd / 2, "rise", 0, ch.SETUP_STOP)
    fall = wave.crossing(t, table[f"v({pin.lower()})"], vdd / 2, "fall", 0, ch.SETUP_STOP)
    _, z = wave.window(t, table["v(z)"], clock, ch.SETUP_STOP)
    _, dyn = wave.window(t, table["v(xdut.dyn)"], clock, ch.SETUP_STOP)
    return clock - fall, max(z) / vdd, min(dyn) / vdd


def test_setup_works_at_the_table_and_not_30_pct_short(tmp_path):
    """signoff's arcs check does not simulate the setup of a falling input, so this run does."""
    runner = characteriser(tmp_path)
    pin, input_slew, clock_slew = "D0", 0.0186, 0.0186
    setup = setup_table("tt", pin, input_slew, clock_slew)
    # a negative setup lets the input fall after CLK rises; 30 % short of it is later still
    short = setup - 0.3 * abs(setup)
    assert short < setup < 0

    measured, z_peak, dyn_least = setup_waveforms(runner, pin, input_slew, clock_slew, setup, "at_table")
    assert measured == pytest.approx(setup, abs=0.5e-12)
    assert z_peak < ch.Z_LOW and dyn_least > ch.DYN_HIGH

    measured, z_peak, dyn_least = setup_waveforms(runner, pin, input_slew, clock_slew, short, "short")
    assert measured == pytest.approx(short, abs=0.5e-12)
    assert z_peak > ch.Z_LOW or dyn_least < ch.DYN_HIGH


# the conditional cell, with CLKD_N from its delay cell

COND = "wikeep_dmux16_cond_1"
KDLY = "wikeep_kdly_1"


def conditional(folder, corner="tt"):
    for name in (COND, KDLY):
        assert (EXTRACTED / f"{name}.spice").is_file(), "the cells are not extracted; make test runs signoff extract first"
    target = ch.cell_view(COND, ROOT / "views" / "lef")
    ctx, _ = ch.corner_context(target, corner, folder, EXTRACTED)
    return ch.Characteriser(ctx, target, corner)


def cell_table(corner, name, output, related, kind, slew, load):
    arcs = liberty.find_cell(committed(corner), name)
    for pin in arcs.get_groups("pin"):
        if liberty.unquote(pin.args[0]) != output:
            continue
        for arc in pin.get_groups("timing"):
            if liberty.unquote(arc["related_pin"]) == related:
                for group in arc.get_groups(kind):
                    return liberty.table_at(group, slew, load) * 1e-9
    raise AssertionError(f"no {related} to {output} {kind} table in {name}")


def test_conditional_clock_table_against_dense_run(tmp_path):
    """The evaluation table of the conditional cell against a deck written here, on a 0.2 ps step."""
    runner = conditional(tmp_path)
    slew, load = 0.0186, 0.001
    point = runner.evaluation_point("w", runner.cell.state(0, True), slew, load)
    vdd = runner.ctx.vdd
    nodes = {pin: pin.lower() for pin in runner.cell.inputs}
    body = [f"v{pin.lower()} {pin.lower()} 0 pwl({ch.pwl_text(point.waves[pin])})" for pin in runner.cell.inputs]
    body += ["ecopy_vdd copy_vdd 0 vdd 0 1", "ecopy_clk copy_clk 0 clk 0 1",
             runner.ctx.instance("line", KDLY, {"CLK": "copy_clk", "CLKD_N": "delayed", "VDD": "copy_vdd"}),
             runner.ctx.instance("dut", COND, {**nodes, "CLKD_N": "delayed", "Z": "z"}),
             f"cload z 0 {load * 1e-12:.6g}"]
    table = runner.ctx.transient("dense_wave", "dense waveform", body, f"tran 0.2p {ch.EVALUATION_STOP:.6g}",
                                 ["v(clk)", "v(z)", "v(delayed)"])
    t, z, clk, delayed = table["time"], table["v(z)"], table["v(clk)"], table["v(delayed)"]
    start = ch.EVALUATION_RISE - ch.ramp_length(slew)
    clock_edge = wave.crossing(t, clk, vdd / 2, "rise", start, ch.EVALUATION_STOP)
    z50 = wave.crossing(t, z, vdd / 2, "rise", start, ch.EVALUATION_STOP)
    keeper = wave.crossing(t, delayed, vdd / 2, "fall", start, ch.EVALUATION_STOP)

    # CLKD_N falls after Z has risen, as in a block
    assert z50 < keeper
    assert ch.within(cell_table("tt", COND, "Z", "CLK", "cell_rise", slew, load), z50 - clock_edge, 2.0, 1.0)


def test_conditional_energy_and_clock_pin_are_its_own():
    """The delay cell's CLK charge and energy stay out of the conditional cell's Liberty."""
    library = committed("tt")

    def clock_capacitance(name):
        pins = {liberty.unquote(pin.args[0]): pin for pin in liberty.find_cell(library, name).get_groups("pin")}
        return float(pins["CLK"]["capacitance"])

    def energy(name, output, load):
        pins = {liberty.unquote(pin.args[0]): pin for pin in liberty.find_cell(library, name).get_groups("pin")}
        power, = pins[output].get_groups("internal_power")
        return sum(liberty.table_at(power.get_groups(kind)[0], 0.174, load) for kind in ("rise_power", "fall_power"))

    line = clock_capacitance(KDLY)
    assert abs(clock_capacitance(COND) - clock_capacitance(NAME)) < line / 2
    cycle = energy(KDLY, "CLKD_N", 0.001)
    assert abs(energy(COND, "Z", 0.039) - energy(NAME, "Z", 0.039)) < cycle / 2


# CLKD_N capacitance against the gates and wires of the extracted netlist

MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) \S+ (sg13_lv_[np]mos) .*\bw=([0-9.]+)u l=([0-9.]+)u")
WIRE = re.compile(r"^C\S+ (\S+) (\S+) ([0-9.eE+-]+)$")


def oxide(device):
    """Gate oxide thickness and overlap length (m) of an extracted device, from the kit's model cards."""
    import os

    text = (Path(os.environ["PDK_ROOT"]) / MODELS).read_text()
    kind = "nmos" if device.endswith("nmos") else "pmos"
    tox = float(re.search(rf"toxo\s*=\s*'([0-9.e+-]+)\*sg13g2_lv_{kind}_toxo'", text).group(1))
    lov, shrink = re.search(rf"lov\s*=\s*'([0-9.e+-]+) -\(\(1-pre_layout\)\*([0-9.e+-]+) ?\)", text[text.index(f"sg13g2_lv_{kind}_toxo"):]).groups()
    # the extracted devices carry pre_layout=0
    return tox, float(lov) - float(shrink)


def test_clkd_n_capacitance_against_gate_areas():
    """The charge over swing lies between the fixed part (wires and gate overlaps) and that plus
    the whole oxide capacitance of the channels. Twice or half the figure would fall outside."""
    text = (EXTRACTED / f"{COND}.spice").read_text().splitlines()
    epsilon = 3.9 * 8.854e-12
    channel = overlap = wires = 0.0
    gates = 0
    for line in text:
        found = DEVICE.match(line)
        if found and found.group(2) == "CLKD_N":
            tox, lov = oxide(found.group(4))
            width, length = float(found.group(5)) * 1e-6, float(found.group(6)) * 1e-6
            channel += epsilon / tox * width * length
            overlap += epsilon / tox * width * 2 * lov
            gates += 1
        found = WIRE.match(line)
        if found and "CLKD_N" in found.group(1, 2):
            wires += float(found.group(3))
    assert gates == 2 and wires > 0
    low, high = wires + overlap, wires + overlap + channel

    arcs = liberty.find_cell(committed("tt"), COND)
    pins = {liberty.unquote(pin.args[0]): pin for pin in arcs.get_groups("pin")}
    measured = float(pins["CLKD_N"]["capacitance"]) * 1e-12
    assert low < measured < high, f"{measured * 1e15:.3f} fF outside {low * 1e15:.3f} to {high * 1e15:.3f} fF"
    assert 2 * measured > high and measured / 2 < low
    assert not pins["CLKD_N"].get_groups("timing")


@pytest.mark.parametrize("corner", ch.CORNERS)
def test_delay_run_count_within_budget(corner):
    path = CHARACTERISED / KDLY / corner / "summary.json"
    assert path.is_file(), f"{path} is missing; CI's liberty stage (make char) writes it"
    runs = json.loads(path.read_text())["runs"]
    assert 0 < runs <= ch.DELAY_RUN_BUDGET, f"{runs} runs at {corner}, budget {ch.DELAY_RUN_BUDGET}"


# the split cell: tables picked per dynamic node

SPLIT = "wikeep_dmux16_split2_1"


def split_runner(folder, corner="tt"):
    assert (EXTRACTED / f"{SPLIT}.spice").is_file(), "the cell is not extracted; make test runs signoff extract first"
    target = ch.cell_view(SPLIT, ROOT / "views" / "lef")
    ctx, _ = ch.corner_context(target, corner, folder, EXTRACTED)
    return ch.Characteriser(ctx, target, corner)


def test_split_middle_pin_table_against_dense_run(tmp_path):
    """RS9 takes RS15's late-arrival table (its own node, same parity); a deck written here, on a 0.5 ps step."""
    runner = split_runner(tmp_path)
    slew, load = 0.174, 0.039
    pin = "RS9"
    taken = cell_table("tt", SPLIT, "Z", pin, "cell_rise", slew, load)
    assert taken == cell_table("tt", SPLIT, "Z", "RS15", "cell_rise", slew, load)
    assert taken != cell_table("tt", SPLIT, "Z", "RS0", "cell_rise", slew, load)

    # the characteriser takes the slower of the unselected D all low and all high
    delays = []
    for unselected_d in (False, True):
        point = runner.late_point("w", pin, runner.late_state(pin, unselected_d), slew, load)
        body = runner.sources(point.waves)
        body[-1] = f"cload z 0 {load * 1e-12:.6g}"
        table = runner.ctx.transient(f"dense_late_d{int(unselected_d)}", "dense waveform of a late RS9", body,
                                     f"tran 0.5p {ch.LATE_STOP:.6g}", ["v(rs9)", "v(z)"])
        t, vdd = table["time"], runner.ctx.vdd
        start = ch.LATE_EDGE - ch.ramp_length(slew)
        edge = wave.crossing(t, table["v(rs9)"], vdd / 2, "rise", start, ch.LATE_STOP)
        delays.append(wave.crossing(t, table["v(z)"], vdd / 2, "rise", start, ch.LATE_STOP) - edge)
    assert ch.within(taken, max(delays), 2.0, 1.0), f"table {taken * 1e12:.1f} ps, dense runs {[d * 1e12 for d in delays]} ps"


@pytest.mark.parametrize("corner", ch.CORNERS)
def test_split_side_states_with_every_d_high_are_slowest(corner):
    """signoff's own draws never hold every unselected D high, the state of the split cell's tables."""
    summary = json.loads((CHARACTERISED / SPLIT / corner / "summary.json").read_text())
    centre = summary["side_state_centre_ps"]
    assert set(centre) == {f"leg{leg}{d}" for leg in (0, 7, 8, 15) for d in ("", "_d1")}
    for leg in (0, 7, 8, 15):
        for edge in ("rise", "fall"):
            assert centre[f"leg{leg}_d1"][edge] > 1.03 * centre[f"leg{leg}"][edge], (leg, edge)
    for edge in ("rise", "fall"):
        assert summary["side_states"][edge] == max(centre, key=lambda name: centre[name][edge])
