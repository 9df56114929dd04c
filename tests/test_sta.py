import re
from pathlib import Path

import pytest

from wikeep import liberty, sta

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
REPORTS = ["report_checks -path_delay min_max -format end -group_path_count 1000 -digits 4",
           "report_check_types -violators -digits 4"]


FLOP = "sg13g2_dfrbpq_1 launch (.CLK(CLK),"
LATCH = "sg13g2_dllrq_1 launch (.GATE_N(CLK),"


def netlist(folder, driver):
    """The D0 driver netlist, launching from its flip-flop or from a latch transparent while CLK is low."""
    text = (CASES / "d0_driver.v").read_text()
    assert text.count(FLOP) == 1
    path = folder / f"d0_{driver}.v"
    path.write_text(text if driver == "flop" else text.replace(FLOP, LATCH))
    return path


def analyse(folder, driver, multicycle):
    """OpenSTA at typ on the D0 driver netlist: every endpoint's checks, and the violators' lines."""
    sdc = folder / "case.sdc"
    text = (CASES / "d0_driver.sdc").read_text()
    if multicycle:
        text += (CASES / "monotonic_hold.sdc").read_text()
    sdc.write_text(text)
    libs = [sta.kit_lib("typ_1p20V_25C"), ROOT / "views" / "lib" / liberty.file_name("tt")]
    output = sta.run(sta.script(libs, netlist(folder, driver), "d0_driver", sdc, REPORTS), folder)
    return sta.checks(output), sta.violations(output)


# the hold multicycle on domino inputs

def test_flop_driver_fails_hold_with_multicycle(tmp_path):
    found, violators = analyse(tmp_path, "flop", True)
    hold = sta.only(found, "hold", "dut/D0")
    # launched at a CLK rise, D0 falls during the evaluation that the rise starts
    assert hold.slack < -0.5
    assert hold.required == pytest.approx(3.0, abs=1e-3)
    assert [check for check in found if not check.met] == [hold]
    assert violators


def test_flop_driver_passes_without_multicycle(tmp_path):
    """The line is needed: without it OpenSTA checks D0 against the CLK fall before the launch."""
    found, violators = analyse(tmp_path, "flop", False)
    hold = sta.only(found, "hold", "dut/D0")
    assert hold.slack > 0.5
    assert hold.required == pytest.approx(1.0, abs=1e-3)
    assert all(check.met for check in found)
    assert violators == []


@pytest.mark.parametrize("multicycle", [True, False])
def test_latch_driver_meets_every_check(tmp_path, multicycle):
    found, violators = analyse(tmp_path, "latch", multicycle)
    hold = sta.only(found, "hold", "dut/D0")
    # launched at the CLK fall, D0 is checked against that same fall
    assert hold.required == pytest.approx(1.0, abs=1e-3)
    assert 0 < hold.slack < 0.5
    assert {check.endpoint for check in found} == {"dut/D0", "launch/D", "capture/D", "ZOUT"}
    assert all(check.met for check in found)
    assert violators == []


def test_readme_gives_the_line():
    line, = [line for line in (CASES / "monotonic_hold.sdc").read_text().splitlines() if not line.startswith("#")]
    command = line.split(" -to ")[0]
    readme = (ROOT / "README.md").read_text()
    assert f"{command} -to " in readme


# reading OpenSTA's reports

REPORT = """\
min_delay/hold group CLK

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
dut/D0 (wikeep_dmux16_conv_1)           3.0000    2.1706   -0.8294 (VIOLATED)
launch/D (sg13g2_dfrbpq_1)             -0.0218    0.1000    0.1218 (MET)

max_delay/setup group CLK

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
capture/D (sg13g2_dlhq_1)               0.2877    0.2877    0.0000 (MET)
ZOUT (output)                           1.9000    0.4804    1.4196 (MET)

Group                                    Slack
----------------------------------------------
CLK                                    -0.8294
CLK                                     0.0000

wikeep end of report
"""


def test_checks():
    found = sta.checks(REPORT)
    assert [(check.kind, check.endpoint) for check in found] == [
        ("hold", "dut/D0"), ("hold", "launch/D"), ("setup", "capture/D"), ("setup", "ZOUT")]
    assert found[0].slack == pytest.approx(-0.8294)
    assert not found[0].met
    assert found[2].met


def test_violations():
    assert sta.violations(REPORT) == ["dut/D0 (wikeep_dmux16_conv_1)           3.0000    2.1706   -0.8294 (VIOLATED)",
                                      "CLK                                    -0.8294"]


@pytest.mark.parametrize("slack", ["-0.0001", "0.0000"])
def test_violations_group_slack_at_the_limit(slack):
    text = f"Group                                    Slack\n-----\nCLK     {slack}\n"
    assert sta.violations(text) == ([f"CLK     {slack}"] if slack.startswith("-") else [])


@pytest.mark.parametrize("garbled", [
    ("   -0.8294 (VIOLATED)", "   -0.8294 (VIOLATD)"),
    ("3.0000    2.1706", "3.0000    2.17x6"),
    ("(wikeep_dmux16_conv_1)", ""),
    ("-0.8294 (VIOLATED)", "0.8294 (VIOLATED)"),
    ("0.1218 (MET)", "-0.1218 (MET)"),
])
def test_checks_garbled_line(garbled):
    old, new = garbled
    with pytest.raises(sta.StaError):
        sta.checks(REPORT.replace(old, new, 1))


def test_checks_heading_without_endpoint():
    text = re.sub(r"capture/D .*\n|ZOUT \(output\).*\n", "", REPORT)
    with pytest.raises(sta.StaError, match="no endpoint under the setup heading"):
        sta.checks(text)


@pytest.mark.parametrize("text", ["", "wikeep end of report\n", "Group Slack\n"])
def test_checks_no_report(text):
    with pytest.raises(sta.StaError):
        sta.checks(text)


@pytest.mark.parametrize("order", ["first", "second"])
def test_only(order):
    found = sta.checks(REPORT)
    if order == "second":
        found.reverse()
    assert sta.only(found, "hold", "dut/D0").slack == pytest.approx(-0.8294)
    with pytest.raises(sta.StaError, match="0 setup checks at dut/D0"):
        sta.only(found, "setup", "dut/D0")
    with pytest.raises(sta.StaError, match="2 hold checks"):
        sta.only(found + [check for check in found if check.endpoint == "dut/D0"], "hold", "dut/D0")


# running OpenSTA

def test_run_without_sta(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.run("exit\n", tmp_path)


def test_run_unknown_cell(tmp_path):
    path = tmp_path / "nokit.v"
    path.write_text((CASES / "d0_driver.v").read_text().replace("sg13g2_dfrbpq_1", "nokit_flop"))
    libs = [sta.kit_lib("typ_1p20V_25C"), ROOT / "views" / "lib" / liberty.file_name("tt")]
    with pytest.raises(sta.StaError):
        sta.run(sta.script(libs, path, "d0_driver", CASES / "d0_driver.sdc", REPORTS), tmp_path / "run")


def test_run_cut_off(tmp_path):
    with pytest.raises(sta.StaError, match="stopped before the end"):
        sta.run("exit\n", tmp_path)


def test_kit_lib_unknown_corner():
    with pytest.raises(sta.StaError, match="missing"):
        sta.kit_lib("nokit_1p20V_25C")


def test_kit_lib_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sta.StaError, match="PDK_ROOT"):
        sta.kit_lib("typ_1p20V_25C")
