import json
import re
from pathlib import Path

import pytest

from wikeep import block, cells, liberty, sta
from wikeep.cells.dmux import dmux_conv

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BLOCK_CASES = CASES / "block"
CELL = "wikeep_dmux16_conv_1"
CONDITIONAL = "wikeep_dmux16_cond_1"
SPLIT = "wikeep_dmux16_split2_1"
LIST = [CELL, CONDITIONAL, block.DELAY_CELL]
LANDED = [CELL, CONDITIONAL, SPLIT, block.DELAY_CELL]
INSTANCE = re.compile(r"^\s*(\w+) (\w+) \((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\(([^()]*)\)")


def instances(text):
    """Cell, name and pin connections of every instance in a generated netlist."""
    found = {}
    for cell, name, body in INSTANCE.findall(text):
        if cell == "module":
            continue
        assert name not in found, name
        found[name] = (cell, dict(CONNECTION.findall(body)))
    return found


@pytest.fixture
def second_cell(monkeypatch):
    """A second lane cell under another name, so that the list holds two."""
    def renamed():
        cell = dmux_conv(16)
        cell.name = "wikeep_dmux16_other_1"
        return cell
    monkeypatch.setitem(cells.CELLS, "wikeep_dmux16_other_1", renamed)
    return "wikeep_dmux16_other_1"


# the generated netlist

def test_every_lane_is_wired_to_its_own_latches():
    found = instances(block.verilog([CELL]))
    assert sum(cell == block.INPUT_LATCH for cell, _ in found.values()) == block.WAYS + block.LANES * block.WAYS
    assert sum(cell == block.OUTPUT_LATCH for cell, _ in found.values()) == block.LANES
    for way in range(block.WAYS):
        cell, pins = found[f"sel_latch_{way}"]
        assert pins == {"D": f"SEL[{way}]", "GATE_N": "CLK", "RESET_B": "1'b1", "Q": f"sel_q[{way}]"}
    for lane in range(block.LANES):
        cell, pins = found[f"lane_{lane}"]
        assert cell == CELL
        assert pins["CLK"] == "CLK"
        assert pins["Z"] == f"lane_z[{lane}]"
        for way in range(block.WAYS):
            bit = lane * block.WAYS + way
            assert pins[f"RS{way}"] == f"sel_q[{way}]"
            assert pins[f"D{way}"] == f"din_q[{bit}]"
            latch, latch_pins = found[f"din_latch_{bit}"]
            assert latch == block.INPUT_LATCH
            assert latch_pins == {"D": f"DIN[{bit}]", "GATE_N": "CLK", "RESET_B": "1'b1", "Q": f"din_q[{bit}]"}
        assert found[f"out_latch_{lane}"] == (block.OUTPUT_LATCH, {"D": f"lane_z[{lane}]", "GATE": "CLK", "Q": f"DOUT[{lane}]"})


@pytest.mark.parametrize("names", [[CELL], LIST])
def test_each_net_has_one_driver(names):
    found = instances(block.verilog(names))
    driven = [pins[pin] for _, pins in found.values() for pin in ("Q", "Z") if pin in pins]
    driven += [pins["CLKD_N"] for cell, pins in found.values() if cell == block.DELAY_CELL]
    assert len(driven) == len(set(driven))


def test_each_cell_of_the_list_gets_lanes(second_cell):
    found = instances(block.verilog([CELL, second_cell]))
    lanes = [found[f"lane_{lane}"][0] for lane in range(block.LANES)]
    assert lanes.count(CELL) == lanes.count(second_cell) == block.LANES // 2
    assert lanes[:2] == [CELL, second_cell]
    assert block.deal([second_cell, CELL])[:2] == [second_cell, CELL]


def test_committed_config_lists_the_netlist_cells():
    listed = block.read_cells(ROOT / block.CONFIG)
    names, others = block.planned(listed)
    assert names == LANDED
    assert others == []


def test_conditional_lanes_take_clkd_n_from_their_delay_cell():
    found = instances(block.verilog(LIST))
    lanes = [found[f"lane_{lane}"] for lane in range(block.LANES)]
    assert [cell for cell, _ in lanes[:2]] == [CELL, CONDITIONAL]
    assert all("CLKD_N" not in pins for cell, pins in lanes if cell == CELL)
    conditional = [lane for lane, (cell, _) in enumerate(lanes) if cell == CONDITIONAL]
    assert len(conditional) == block.LANES // 2
    for lane in conditional:
        assert lanes[lane][1]["CLKD_N"] == f"clkd_n_{conditional.index(lane) // 8}"
    delays = {name: pins for name, (cell, pins) in found.items() if cell == block.DELAY_CELL}
    assert delays == {"kdly_0": {"CLK": "CLK", "CLKD_N": "clkd_n_0"}, "kdly_1": {"CLK": "CLK", "CLKD_N": "clkd_n_1"}}
    assert block.delay_groups(block.deal(LIST)) == [conditional[:8], conditional[8:]]


def test_a_last_group_of_fewer_than_eight_gets_its_own_delay_cell(second_cell):
    # conv, cond, other: 11 conditional lanes (1, 4, ..., 31)
    plan = block.deal([CELL, CONDITIONAL, second_cell, block.DELAY_CELL])
    groups = block.delay_groups(plan)
    assert groups == [[1, 4, 7, 10, 13, 16, 19, 22], [25, 28, 31]]
    found = instances(block.verilog([CELL, CONDITIONAL, second_cell, block.DELAY_CELL]))
    assert sorted(name for name, (cell, _) in found.items() if cell == block.DELAY_CELL) == ["kdly_0", "kdly_1"]
    assert found["lane_31"][1]["CLKD_N"] == "clkd_n_1"
    assert "CLKD_N" not in found["lane_30"][1]


def test_delay_cell_position_in_the_list_does_not_change_the_netlist():
    assert block.verilog([block.DELAY_CELL, CELL, CONDITIONAL]) == block.verilog(LIST)


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / block.COMMITTED).read_text() == block.verilog(LANDED)


def test_conditional_cell_without_a_delay_cell_fails():
    with pytest.raises(ValueError, match="take CLKD_N from a wikeep_kdly_1, which is not in the cell list"):
        block.verilog([CELL, CONDITIONAL])
    assert block.planned([CELL, CONDITIONAL]) == ([CELL, CONDITIONAL], [])


def test_delay_cell_without_a_conditional_cell_is_left_out():
    assert block.planned([CELL, block.DELAY_CELL]) == ([CELL], [block.DELAY_CELL])
    with pytest.raises(ValueError, match="no lane cell takes CLKD_N"):
        block.deal([CELL, block.DELAY_CELL])
    with pytest.raises(ValueError, match="no lane cell"):
        block.deal([block.DELAY_CELL])


def test_cells_without_a_lane_plan_are_named(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "wikeep_dmux8_conv_1", lambda: dmux_conv(8))
    assert block.planned(["wikeep_dmux8_conv_1", CELL]) == ([CELL], ["wikeep_dmux8_conv_1"])
    assert block.planned([CELL, "wikeep_dmux8_conv_1"]) == ([CELL], ["wikeep_dmux8_conv_1"])


# lists that must fail

@pytest.mark.parametrize("names", [[], "wikeep_dmux16_conv_1", None, [CELL, CELL], [CELL, 3], ["nokit_mux_1"]])
def test_garbled_list_fails(names):
    with pytest.raises((ValueError, KeyError)):
        block.verilog(names)


def test_cell_without_a_lane_plan_fails(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "wikeep_dmux8_conv_1", lambda: dmux_conv(8))
    with pytest.raises(ValueError, match="no lane plan"):
        block.deal([CELL, "wikeep_dmux8_conv_1"])


def test_more_cells_than_lanes_fails(monkeypatch):
    names = [f"wikeep_dmux16_copy{index}_1" for index in range(block.LANES + 1)]
    for name in names:
        monkeypatch.setitem(cells.CELLS, name, lambda: dmux_conv(16))
    with pytest.raises(ValueError, match="do not fit"):
        block.deal(names)
    assert len(set(block.deal(names[:block.LANES]))) == block.LANES


def test_config_without_cells_fails(tmp_path):
    config = tmp_path / "none.toml"
    config.write_text('name = "wikeep"\n[library]\nlayout = "x"\n')
    with pytest.raises(ValueError, match="no \\[library\\] cells"):
        block.read_cells(config)


def test_garbled_config_fails(tmp_path):
    config = tmp_path / "garbled.toml"
    config.write_text('[library]\ncells = ["wikeep_dmux16_conv_1"\n')
    with pytest.raises(Exception):
        block.read_cells(config)


def test_missing_config_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        block.read_cells(tmp_path / "missing.toml")


# no CLK rising launch reaches a domino input

def domino_report(folder, text):
    netlist = folder / "busmux.v"
    netlist.write_text(text)
    return block.domino_paths(netlist, folder)


def test_no_clk_rise_launch_reaches_a_domino_input(tmp_path):
    found = domino_report(tmp_path, (ROOT / block.COMMITTED).read_text())
    assert found["rise"] == []

    # every domino input is timed from the CLK fall that opens its latch
    pins = block.LANES * 2 * block.WAYS
    assert len([check for check in found["fall"] if check.kind == "setup"]) == pins
    assert len([check for check in found["fall"] if check.kind == "hold"]) == pins


def test_flop_on_one_data_input_is_found(tmp_path):
    """A rising-edge flip-flop in place of one data latch launches into D5 of lane 0."""
    text = (ROOT / block.COMMITTED).read_text()
    latch = "sg13g2_dllrq_1 din_latch_5 (.D(DIN[5]), .GATE_N(CLK),"
    assert text.count(latch) == 1
    found = domino_report(tmp_path, text.replace(latch, "sg13g2_dfrbpq_1 din_latch_5 (.D(DIN[5]), .CLK(CLK),"))
    assert {(check.kind, check.endpoint) for check in found["rise"]} == {("setup", "lane_0/D5"), ("hold", "lane_0/D5")}


# report sections

def test_section_reads_between_markers():
    output = "section rise\nNo paths found.\nsection fall\nNo paths found.\n" + sta.END
    assert sta.paths(sta.section(output, "rise")) == []
    assert sta.section(output, "fall").strip() == "No paths found."


@pytest.mark.parametrize("output", ["section rise\nNo paths found.\n",
                                    "No paths found.\n" + sta.END,
                                    "section rise\nsection rise\n" + sta.END])
def test_section_without_its_markers_fails(output):
    with pytest.raises(sta.StaError):
        sta.section(output, "rise")


@pytest.mark.parametrize("text", ["", "No path found.", "Startpoint: x\n"])
def test_unreadable_paths_fail(text):
    with pytest.raises(sta.StaError):
        sta.paths(text)


# the flow's reports

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "busmux"
TIME_LINE = "Elapsed time: 0:03.70[h:]min:sec. CPU time: user {user} sys {system} (105%). Peak memory: 142416KB.\n"


def step_logs(folder, times):
    folder.mkdir(parents=True, exist_ok=True)
    for step, (user, system) in times.items():
        (folder / f"{step}.log").write_text("read_db x.odb\n" + TIME_LINE.format(user=user, system=system))
    return folder


def every_step(seconds=1.0):
    return {step: (f"{seconds:.2f}", "0.50") for step in block.STEPS}


def test_step_cpu_adds_user_and_system(tmp_path):
    times = every_step()
    times["5_2_route"] = ("659.89", "0.93")
    found = block.step_cpu(step_logs(tmp_path, times))
    assert found["5_2_route"] == pytest.approx(660.82)
    assert found["1_2_yosys"] == pytest.approx(1.5)
    assert len(found) == len(block.STEPS)


def test_step_cpu_takes_the_last_time_line(tmp_path):
    logs = step_logs(tmp_path, every_step())
    path = logs / "5_1_grt.log"
    path.write_text(TIME_LINE.format(user="1.00", system="0.00") + TIME_LINE.format(user="120.00", system="1.00"))
    assert block.step_cpu(logs)["5_1_grt"] == pytest.approx(121.0)


def test_step_without_time_line_fails(tmp_path):
    logs = step_logs(tmp_path, every_step())
    (logs / "4_1_cts.log").write_text("[INFO CTS-0001] building\n")
    with pytest.raises(ValueError, match="no CPU time line"):
        block.step_cpu(logs)


def test_missing_step_fails(tmp_path):
    logs = step_logs(tmp_path, every_step())
    (logs / "5_2_route.log").unlink()
    with pytest.raises(ValueError, match="5_2_route"):
        block.step_cpu(logs)


def test_unfinished_step_fails(tmp_path):
    logs = step_logs(tmp_path, every_step())
    (logs / "6_report.tmp.log").write_text("report_metrics\n")
    with pytest.raises(ValueError, match="unfinished"):
        block.step_cpu(logs)


def test_metrics_of_the_final_report():
    found = block.metrics(FIXTURES / "6_report.json")
    assert found["core area (um2)"] == pytest.approx(31214.9)
    assert found["worst hold slack (ns)"] == pytest.approx(0.153453)
    assert 0 < found["utilisation"] < 1
    # fill cells are not in the instance area: with them, every site of the core is taken
    assert found["instance area (um2)"] / found["core area (um2)"] == pytest.approx(found["utilisation"], abs=1e-6)
    assert found["instance area (um2)"] + found["fill area (um2)"] == pytest.approx(found["core area (um2)"], rel=1e-4)


@pytest.mark.parametrize("value", [None, "0.15", True])
def test_missing_or_garbled_metric_fails(tmp_path, value):
    data = json.loads((FIXTURES / "6_report.json").read_text())
    if value is None:
        del data["finish__timing__hold__ws"]
    else:
        data["finish__timing__hold__ws"] = value
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="finish__timing__hold__ws"):
        block.metrics(path)


def test_unreadable_metrics_file_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__design__core__area": 31214.9')
    with pytest.raises(json.JSONDecodeError):
        block.metrics(path)


def test_antenna_counts_of_the_route_log():
    assert block.antenna_violations(FIXTURES / "5_2_route_tail.log") == {"net": 0, "pin": 0}


def test_antenna_counts_take_the_last_check(tmp_path):
    path = tmp_path / "route.log"
    path.write_text("[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
                    "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n")
    assert block.antenna_violations(path) == {"net": 1, "pin": 2}


def test_route_log_without_antenna_check_fails(tmp_path):
    path = tmp_path / "route.log"
    path.write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(ValueError, match="net and pin"):
        block.antenna_violations(path)


SPEF_HEADER = (BLOCK_CASES / "clock_tree.spef").read_text().split("*NAME_MAP")[0]


def block_spef(wire=0.040):
    """CLKD_N nets of the committed plan, each with `wire` pF on the driver's node."""
    lines = [SPEF_HEADER]
    for group, lanes in enumerate(block.delay_groups(block.deal(LANDED))):
        driver = f"kdly_{group}:CLKD_N"
        lines += [f"*D_NET clkd_n_{group} {wire}", "*CONN", f"*I {driver} O *D wikeep_kdly_1"]
        lines += [f"*I lane_{lane}:CLKD_N I *D wikeep_dmux16_cond_1" for lane in lanes]
        lines += ["*CAP", f"1 {driver} {wire}", "*RES"]
        lines += [f"{index + 1} {driver} lane_{lane}:CLKD_N 10" for index, lane in enumerate(lanes)]
        lines += ["*END", ""]
    return "\n".join(lines)


ROUTE_PASSES = FIXTURES / "5_2_route_passes.log"


def test_router_violations_per_pass():
    assert block.router_violations(ROUTE_PASSES) == [[1127, 525, 550, 63, 0]]


def test_router_run_after_an_antenna_repair_is_counted_apart(tmp_path):
    path = tmp_path / "route.log"
    text = ROUTE_PASSES.read_text()
    path.write_text(text + "[INFO DRT-0194] Start detail routing.\n[INFO DRT-0195] Start 0th optimization iteration.\n"
                    "[INFO DRT-0199]   Number of violations = 4.\n")
    assert block.router_violations(path) == [[1127, 525, 550, 63, 0], [4]]


@pytest.mark.parametrize("old, new, message", [
    ("[INFO DRT-0199]   Number of violations = 63.\n", "", "cannot place"),
    ("[INFO DRT-0199]   Number of violations = 0.\n", "", "router pass 4 has no violation count"),
    ("[INFO DRT-0195] Start 2nd optimization iteration.\n", "", "outside a router pass"),
    ("[INFO DRT-0194] Start detail routing.\n", "", "cannot place"),
    ("Number of violations = 550.", "Number of violations = many.", "cannot read"),
    ("Start 3rd optimization", "Start third optimization", "cannot read"),
])
def test_garbled_router_log_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new, name="5_2_route_passes.log", folder=FIXTURES)
    with pytest.raises(ValueError, match=message):
        block.router_violations(path)


def test_route_log_without_a_router_run_fails():
    with pytest.raises(ValueError, match="no complete routing run"):
        block.router_violations(FIXTURES / "5_2_route_tail.log")


def flow_folder(root, netlist, spef=None):
    run = root / block.FLOW
    logs = step_logs(run / "logs" / block.FLOW_RUN, every_step())
    (logs / "6_report.json").write_text((FIXTURES / "6_report.json").read_text())
    with open(logs / "5_2_route.log", "a") as route:
        route.write(ROUTE_PASSES.read_text())
        route.write((FIXTURES / "5_2_route_tail.log").read_text())
    results = run / "results" / block.FLOW_RUN
    results.mkdir(parents=True)
    (results / "6_final.v").write_text(netlist)
    (results / block.STA_NETLIST).write_text(netlist)
    (results / block.SPEF).write_text(spef or block_spef())
    reports = run / "reports" / block.FLOW_RUN
    reports.mkdir(parents=True)
    (reports / block.CLKD_REPORT).write_text("clkd_n_0 kdly_0 dont_touch 1\nclkd_n_1 kdly_1 dont_touch 1\n")
    (reports / block.CLKD_LENGTHS).write_text("tool net total_wl #pins\ndrt: clkd_n_0 250.5 9\ndrt: clkd_n_1 260.5 9\n")
    return results, reports


def test_report_passes_the_generated_netlist(tmp_path, capsys):
    flow_folder(tmp_path, (ROOT / block.COMMITTED).read_text())
    assert block.report(tmp_path) == 0
    out = capsys.readouterr().out
    assert "1024 setup and 1024 hold of 1024; reached from a CLK rise: 0" in out
    assert "clkd_n_1: routed 260.5 um, " in out
    assert "core taken with fill cells: 1.000" in out
    assert "detailed router run 1, violations after each pass: 1127, 525, 550, 63, 0" in out
    assert "kdly_0/CLK: CLK arrival differs from its lanes' by up to 0.0 ps" in out


def test_report_fails_on_a_clkd_n_net_over_max_capacitance(tmp_path, capsys):
    # clkd_n_1 has three lanes of 1.2 fF, so 62 fF of wire takes both nets past 65 fF
    flow_folder(tmp_path, (ROOT / block.COMMITTED).read_text(), block_spef(wire=0.062))
    assert block.report(tmp_path) == 1
    assert "failed: clkd_n_0, clkd_n_1" in capsys.readouterr().out


def test_report_fails_on_a_net_that_is_not_dont_touch(tmp_path, capsys):
    _, reports = flow_folder(tmp_path, (ROOT / block.COMMITTED).read_text())
    (reports / block.CLKD_REPORT).write_text("clkd_n_0 kdly_0 dont_touch 1\nclkd_n_1 kdly_1 dont_touch 0\n")
    assert block.report(tmp_path) == 1
    out = capsys.readouterr().out
    assert "NOT dont_touch" in out
    assert "failed: clkd_n_1" in out


def test_report_fails_on_a_late_delay_cell(tmp_path, capsys):
    """Four buffers ahead of kdly_1's CLK put it well over 107.1 ps behind its lanes."""
    text = (ROOT / block.COMMITTED).read_text()
    delay = "wikeep_kdly_1 kdly_1 (.CLK(CLK),"
    assert text.count(delay) == 1
    chain = "".join(f"  sg13g2_buf_1 slow_{index} (.A({'CLK' if index == 0 else f'slow_clk_{index - 1}'}), "
                    f".X(slow_clk_{index}));\n" for index in range(4))
    text = text.replace(delay, chain + "  wikeep_kdly_1 kdly_1 (.CLK(slow_clk_3),")
    flow_folder(tmp_path, text)
    assert block.report(tmp_path) == 1
    out = capsys.readouterr().out
    assert "kdly_0/CLK: CLK arrival differs from its lanes' by up to 0.0 ps" in out
    assert "delay cell later) of 107.1 ps" in out
    assert "failed: kdly_1/CLK" in out


@pytest.mark.parametrize("missing", ["reports/" + block.CLKD_REPORT, "reports/" + block.CLKD_LENGTHS,
                                     "results/" + block.SPEF, "results/" + block.STA_NETLIST])
def test_report_without_a_clkd_n_input_fails(tmp_path, missing):
    results, reports = flow_folder(tmp_path, (ROOT / block.COMMITTED).read_text())
    folder, name = missing.split("/")
    ((reports if folder == "reports" else results) / name).unlink()
    with pytest.raises((FileNotFoundError, sta.StaError)):
        block.report(tmp_path)


def test_report_fails_on_a_missing_clkd_n_net(tmp_path):
    _, reports = flow_folder(tmp_path, (ROOT / block.COMMITTED).read_text())
    (reports / block.CLKD_REPORT).write_text("clkd_n_0 kdly_0 dont_touch 1\n")
    with pytest.raises(ValueError, match="not the CLKD_N nets"):
        block.report(tmp_path)


def test_typ_liberty_gives_the_delay_cell_max_capacitance():
    library = liberty.read(ROOT / "views" / "lib" / liberty.file_name("tt"))
    assert block.max_capacitance(library) == pytest.approx(0.065)
    assert 0 < block.pin_capacitance([library], CONDITIONAL, "CLKD_N") < 0.002


def test_report_fails_on_a_lane_without_clock(tmp_path, capsys):
    """A lane whose CLK is tied off has no checks on its inputs, and no rise path either."""
    text = (ROOT / block.COMMITTED).read_text()
    lane = "wikeep_dmux16_conv_1 lane_3 (\n    .CLK(CLK),"
    assert text.count(lane) == 1
    flow_folder(tmp_path, text.replace(lane, "wikeep_dmux16_conv_1 lane_3 (\n    .CLK(1'b0),"))
    assert block.report(tmp_path) == 1
    assert "992 setup and 992 hold of 1024; reached from a CLK rise: 0" in capsys.readouterr().out


def test_report_fails_on_a_rise_launch(tmp_path, capsys):
    text = (ROOT / block.COMMITTED).read_text()
    latch = "sg13g2_dllrq_1 sel_latch_3 (.D(SEL[3]), .GATE_N(CLK),"
    assert text.count(latch) == 1
    flow_folder(tmp_path, text.replace(latch, "sg13g2_dfrbpq_1 sel_latch_3 (.D(SEL[3]), .CLK(CLK),"))
    assert block.report(tmp_path) == 1
    out = capsys.readouterr().out
    assert f"reached from a CLK rise: {2 * block.LANES}" in out
    assert "hold lane_31/RS3" in out


# CLKD_N capacitance from the SPEF

GROUPS = [[1, 3], [5]]


def short_libraries():
    return [liberty.read(BLOCK_CASES / "clkd_n.lib")]


def case_nets(spef="clkd_n.spef"):
    return block.clkd_nets(BLOCK_CASES / "6_clkd_n.rpt", BLOCK_CASES / "6_clkd_n_length.csv",
                           BLOCK_CASES / spef, GROUPS, short_libraries())


def test_spef_nets_resolve_the_name_map():
    found = block.spef_nets(BLOCK_CASES / "clkd_n.spef", ["clkd_n_0", "lane_z[1]"])
    wire, pins = found["clkd_n_0"]
    assert wire == pytest.approx(0.0621)
    assert pins == [("kdly_0/CLKD_N", "O", "wikeep_kdly_1"), ("lane_1/CLKD_N", "I", CONDITIONAL),
                    ("lane_3/CLKD_N", "I", CONDITIONAL)]
    assert found["lane_z[1]"][0] == pytest.approx(0.0011)


def test_clkd_n_capacitance_adds_the_pins():
    nets = case_nets()
    # the worst of capacitance, rise_capacitance and fall_capacitance: 1.42 fF a lane
    assert nets["clkd_n_0"] == pytest.approx((212.35, 0.0621, 2 * 0.00142, True))
    # an antenna diode on the net counts too
    assert nets["clkd_n_1"] == pytest.approx((40.10, 0.0500, 0.00142 + 0.0010804, True))
    assert block.clkd_failures(nets, block.max_capacitance(short_libraries()[0])) == []


def test_clkd_n_just_past_max_capacitance_fails():
    nets = case_nets("clkd_n_over.spef")
    assert sum(nets["clkd_n_1"][1:3]) == pytest.approx(0.0650204)
    assert block.clkd_failures(nets, 0.065) == ["clkd_n_1"]
    # just under, on clkd_n_0 at 64.94 fF
    assert sum(nets["clkd_n_0"][1:3]) == pytest.approx(0.06494)


@pytest.mark.parametrize("rise, fall", [("0.00142", "0.00138"), ("0.00138", "0.00142")])
def test_pin_capacitance_takes_the_worst_edge(tmp_path, rise, fall):
    text = (BLOCK_CASES / "clkd_n.lib").read_text()
    text = text.replace("rise_capacitance : 0.00142", f"rise_capacitance : {rise}")
    text = text.replace("fall_capacitance : 0.00138", f"fall_capacitance : {fall}")
    (tmp_path / "swapped.lib").write_text(text)
    library = liberty.read(tmp_path / "swapped.lib")
    assert block.pin_capacitance([library], CONDITIONAL, "CLKD_N") == pytest.approx(0.00142)


def test_liberty_without_max_capacitance_fails(tmp_path):
    text = (BLOCK_CASES / "clkd_n.lib").read_text().replace("max_capacitance : 0.065;", "")
    (tmp_path / "open.lib").write_text(text)
    with pytest.raises(ValueError, match="no max_capacitance"):
        block.max_capacitance(liberty.read(tmp_path / "open.lib"))


def test_pin_without_liberty_fails():
    with pytest.raises(ValueError, match="0 Liberty cells named sg13g2_dlhq_1"):
        block.pin_capacitance(short_libraries(), "sg13g2_dlhq_1", "D")
    with pytest.raises(ValueError, match="0 Liberty pins named CLK"):
        block.pin_capacitance(short_libraries(), CONDITIONAL, "CLK")


def edited(tmp_path, old, new, count=1, name="clkd_n.spef", folder=BLOCK_CASES):
    text = (folder / name).read_text()
    assert text.count(old) == count, old
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *3 0.0500\n", "*D_NET *9 0.0500\n", "is not in the SPEF name map"),
    ("*D_NET *3 0.0500\n", "*D_NET *2 0.0500\n", "two D_NET of clkd_n_0"),
    ("2 *3:2 0.0470\n", "2 *3:2 0.0480\n", "add up to"),
    ("2 *3:2 0.0470\n", "2 *3:2 0,0470\n", "cannot read"),
    ("3 *3:2 *15:A 1.0\n*END", "3 *3:2 *15:A 1.0\n", "has no \\*END"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 NF", "C_UNIT"),
    ('"PIN_CAP NONE"', '"PIN_CAP C"', "PIN_CAP NONE"),
    ("*I *14:CLKD_N I *D wikeep_dmux16_cond_1", "*I *14:CLKD_N I", "no cell for the pin"),
    ("*I *14:CLKD_N I *D", "*I *14:CLKD_N X *D", "cannot read"),
    ("*CONN\n*I *11", "*CONN\n*Q *11", "cannot read"),
])
def test_garbled_spef_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(ValueError, match=message):
        block.spef_nets(path, ["clkd_n_0", "clkd_n_1"])


def test_spef_without_the_net_fails(tmp_path):
    with pytest.raises(ValueError, match="no D_NET of clkd_n_2"):
        block.spef_nets(BLOCK_CASES / "clkd_n.spef", ["clkd_n_0", "clkd_n_2"])
    (tmp_path / "empty.spef").write_text("")
    with pytest.raises(ValueError, match="is not SPEF"):
        block.spef_nets(tmp_path / "empty.spef", ["clkd_n_0"])
    with pytest.raises(FileNotFoundError):
        block.spef_nets(tmp_path / "missing.spef", ["clkd_n_0"])


@pytest.mark.parametrize("old, new, message", [
    ("*I *13:CLKD_N I *C 30.5 12.1 *D wikeep_dmux16_cond_1\n", "", "does not reach lane_3/CLKD_N"),
    ("*I *10:CLKD_N O", "*I *10:CLKD_N I", "is driven by"),
    ("*I *15:A I *D sg13g2_antennanp", "*I *12:CLKD_N I *D wikeep_dmux16_cond_1", "also reaches lane_1/CLKD_N"),
])
def test_clkd_n_net_that_is_not_its_delay_cell_and_lanes_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(ValueError, match=message):
        block.clkd_nets(BLOCK_CASES / "6_clkd_n.rpt", BLOCK_CASES / "6_clkd_n_length.csv", path, GROUPS,
                        short_libraries())


@pytest.mark.parametrize("text, message", [
    ("", "not the CLKD_N nets"),
    ("clkd_n_0 kdly_0 dont_touch 1\n", "not the CLKD_N nets"),
    ("clkd_n_0 kdly_1 dont_touch 1\nclkd_n_1 kdly_0 dont_touch 1\n", "not the CLKD_N nets"),
    ("clkd_n_0 kdly_0 dont_touch 1\nclkd_n_1 kdly_1 dont_touch yes\n", "cannot read"),
    ("clkd_n_0 kdly_0 dont_touch 1\nclkd_n_0 kdly_0 dont_touch 1\n", "appears twice"),
])
def test_garbled_dont_touch_list_fails(tmp_path, text, message):
    (tmp_path / "flags.rpt").write_text(text)
    with pytest.raises(ValueError, match=message):
        block.clkd_nets(tmp_path / "flags.rpt", BLOCK_CASES / "6_clkd_n_length.csv", BLOCK_CASES / "clkd_n.spef",
                        GROUPS, short_libraries())


def test_net_that_is_not_dont_touch_fails(tmp_path):
    (tmp_path / "flags.rpt").write_text("clkd_n_0 kdly_0 dont_touch 0\nclkd_n_1 kdly_1 dont_touch 1\n")
    nets = block.clkd_nets(tmp_path / "flags.rpt", BLOCK_CASES / "6_clkd_n_length.csv",
                           BLOCK_CASES / "clkd_n.spef", GROUPS, short_libraries())
    assert block.clkd_failures(nets, 0.065) == ["clkd_n_0"]


@pytest.mark.parametrize("old, new, message", [
    ("tool net total_wl #pins", "tool net length", "header"),
    ("drt: clkd_n_1 40.10 3\n", "", "no length for clkd_n_1"),
    ("drt: clkd_n_1 40.10 3", "drt: clkd_n_1 40,10 3", "cannot read"),
    ("drt: clkd_n_1 40.10 3", "grt: clkd_n_1 40.10 3", "unexpected line"),
])
def test_garbled_length_report_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new, name="6_clkd_n_length.csv")
    with pytest.raises(ValueError, match=message):
        block.routed_lengths(path, ["clkd_n_0", "clkd_n_1"])


# delay cells' CLK arrival against their lanes'

def case_arrivals(name):
    return block.read_arrivals((BLOCK_CASES / name).read_text(), block.delay_clock_pins(GROUPS))


def test_arrival_difference_takes_the_worst_lane_and_edge():
    skews = block.delay_skews(case_arrivals("arrivals.out"), GROUPS)
    # kdly_0: worst on the last lane's CLK fall, lane_3 latest at 1.3070 against 1.2000
    value, lane, edge, later = skews["kdly_0/CLK"]
    assert (lane, edge, later) == ("lane_3", "fall", "lane")
    assert value == pytest.approx(0.1070)
    # kdly_1 arrives after its lane
    value, lane, edge, later = skews["kdly_1/CLK"]
    assert (lane, edge, later) == ("lane_5", "fall", "delay cell")
    assert value == pytest.approx(0.052)
    assert block.skew_failures(skews) == []


def test_arrival_difference_just_past_the_margin_fails():
    skews = block.delay_skews(case_arrivals("arrivals_over.out"), GROUPS)
    # now the first lane's CLK rise is worst, 107.2 ps behind kdly_0
    value, lane, edge, later = skews["kdly_0/CLK"]
    assert (lane, edge, later) == ("lane_1", "rise", "lane")
    assert value == pytest.approx(0.1072)
    assert block.skew_failures(skews) == ["kdly_0/CLK"]
    assert block.TKEEPER_MARGIN_NS == pytest.approx(0.1071)


def test_arrival_difference_is_the_same_in_either_lane_order():
    arrivals = case_arrivals("arrivals_over.out")
    lanes = {lane: arrivals[f"{lane}/CLK"] for lane in ("lane_1", "lane_3")}
    forward = block.arrival_difference(arrivals["kdly_0/CLK"], lanes)
    backward = block.arrival_difference(arrivals["kdly_0/CLK"], dict(reversed(list(lanes.items()))))
    assert forward == backward


@pytest.mark.parametrize("old, new, message", [
    ("section lane_3/CLK\n(CLK ^) r 0.2100:0.2200 f ---:---\n(CLK v) r ---:--- f 1.3050:1.3070\n", "",
     "0 markers 'section lane_3/CLK'"),
    ("section lane_3/CLK\n", "", "cannot read"),
    ("wikeep end of report\n", "", "no end marker"),
    ("(CLK v) r ---:--- f 1.3050:1.3070\n", "", "not both"),
    ("(CLK v) r ---:--- f 1.3050:1.3070", "(CLK v) r ---:--- f ---:---", "cannot read"),
    ("(CLK v) r ---:--- f 1.3050:1.3070", "(CLK v) r 1.3050:1.3070 f 1.3050:1.3070", "cannot read"),
    ("(CLK v) r ---:--- f 1.3050:1.3070", "(CLK v) r ---:--- f 1.3050:late", "cannot read"),
    ("(CLK v) r ---:--- f 1.3050:1.3070", "(CLK ^) r 0.2100:0.2200 f ---:---", "cannot read"),
    ("(CLK v) r ---:--- f 1.3050:1.3070", "No paths found.", "cannot read"),
])
def test_garbled_arrival_report_fails(tmp_path, old, new, message):
    path = edited(tmp_path, old, new, name="arrivals.out")
    with pytest.raises((ValueError, sta.StaError), match=message):
        block.read_arrivals(path.read_text(), block.delay_clock_pins(GROUPS))


def test_inverted_clock_at_a_lane_fails(tmp_path):
    path = edited(tmp_path, "(CLK ^) r 0.2100:0.2200 f ---:---\n(CLK v) r ---:--- f 1.3050:1.3070",
                  "(CLK ^) r ---:--- f 0.2100:0.2200\n(CLK v) r 1.3050:1.3070 f ---:---", name="arrivals.out")
    arrivals = block.read_arrivals(path.read_text(), block.delay_clock_pins(GROUPS))
    with pytest.raises(ValueError, match="sees the CLK rise as a rise, lane_3 as a fall"):
        block.delay_skews(arrivals, GROUPS)


def test_clock_arrivals_read_the_spef(tmp_path):
    """OpenSTA puts the buffered latch behind the other, and more so on a heavier SPEF."""
    pins = ["early/GATE", "late/GATE"]

    def difference(spef, folder):
        found = block.clock_arrivals(BLOCK_CASES / "clock_tree.v", spef, pins, folder,
                                     sdc=BLOCK_CASES / "clock_tree.sdc")
        return block.arrival_difference(found["early/GATE"], {"late": found["late/GATE"]})

    light = difference(BLOCK_CASES / "clock_tree.spef", tmp_path / "light")
    heavy_spef = tmp_path / "heavy.spef"
    heavy_spef.write_text((BLOCK_CASES / "clock_tree.spef").read_text()
                          .replace("*D_NET *1 0.0200", "*D_NET *1 0.0400").replace(" 0.0100\n", " 0.0200\n"))
    heavy = difference(heavy_spef, tmp_path / "heavy")
    assert light[1:] == ("late", "rise", "lane") or light[1:] == ("late", "fall", "lane")
    assert 0.02 < light[0] < heavy[0] < 0.5


def test_cells_without_a_liberty_stay_out(monkeypatch):
    monkeypatch.setattr(cells, "CHARACTERISED", [name for name in cells.CHARACTERISED if name != SPLIT])
    assert block.planned([CELL, SPLIT]) == ([CELL], [SPLIT])
    assert block.planned([SPLIT, CELL, CONDITIONAL, block.DELAY_CELL]) == ([CELL, CONDITIONAL, block.DELAY_CELL], [SPLIT])
