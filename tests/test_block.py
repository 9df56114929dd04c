import json
import re
from pathlib import Path

import pytest

from wikeep import block, cells, sta
from wikeep.cells.dmux import dmux_conv

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELL = "wikeep_dmux16_conv_1"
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


def test_each_net_has_one_driver():
    found = instances(block.verilog([CELL]))
    driven = [pins[pin] for _, pins in found.values() for pin in ("Q", "Z") if pin in pins]
    assert len(driven) == len(set(driven))


def test_each_cell_of_the_list_gets_lanes(second_cell):
    found = instances(block.verilog([CELL, second_cell]))
    lanes = [found[f"lane_{lane}"][0] for lane in range(block.LANES)]
    assert lanes.count(CELL) == lanes.count(second_cell) == block.LANES // 2
    assert lanes[:2] == [CELL, second_cell]
    assert block.deal([second_cell, CELL])[:2] == [second_cell, CELL]


def test_committed_config_lists_the_netlist_cells():
    names, others = block.planned(block.read_cells(ROOT / block.CONFIG))
    assert names == [CELL]
    assert others == ["wikeep_dmux16_cond_1", "wikeep_kdly_1"]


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


def flow_folder(root, netlist):
    run = root / block.FLOW
    logs = step_logs(run / "logs" / block.FLOW_RUN, every_step())
    (logs / "6_report.json").write_text((FIXTURES / "6_report.json").read_text())
    with open(logs / "5_2_route.log", "a") as route:
        route.write((FIXTURES / "5_2_route_tail.log").read_text())
    results = run / "results" / block.FLOW_RUN
    results.mkdir(parents=True)
    (results / "6_final.v").write_text(netlist)


def test_report_passes_the_generated_netlist(tmp_path, capsys):
    flow_folder(tmp_path, (ROOT / block.COMMITTED).read_text())
    assert block.report(tmp_path) == 0
    assert "1024 setup and 1024 hold of 1024; reached from a CLK rise: 0" in capsys.readouterr().out


def test_report_fails_on_a_lane_without_clock(tmp_path, capsys):
    """A lane whose CLK is tied off has no checks on its inputs, and no rise path either."""
    text = (ROOT / block.COMMITTED).read_text()
    lane = "wikeep_dmux16_conv_1 lane_4 (\n    .CLK(CLK),"
    assert text.count(lane) == 1
    flow_folder(tmp_path, text.replace(lane, "wikeep_dmux16_conv_1 lane_4 (\n    .CLK(1'b0),"))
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
