import copy
import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wikeep import build, cells, liberty
from wikeep.cells import cell
from wikeep.verilog import described, verilog, write

NAME = "wikeep_dmux16_conv_1"
SPLIT = "wikeep_dmux16_split2_1"
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

TESTBENCH = """\
`timescale 1ns/1ps
module testbench;
  reg CLK;
  reg [15:0] RS, D;
  wire Z;
  integer errors, leg, trial;

  {name} dut ({connections});

  task check;
    input expected;
    input [8*40:1] label;
    begin
      #1;
      if (Z !== expected) begin
        $display("FAIL %0s: Z = %b, expected %b (CLK = %b RS = %h D = %h)", label, Z, expected, CLK, RS, D);
        errors = errors + 1;
      end
    end
  endtask

  initial begin
    errors = 0;

    // precharge, whatever the inputs
    CLK = 0; RS = 0; D = 0;
    check(0, "precharge, inputs low");
    RS = 16'hffff; D = 16'hffff;
    check(0, "precharge, inputs high");
    for (trial = 0; trial < 32; trial = trial + 1) begin
      RS = $random; D = $random;
      check(0, "precharge, random inputs");
    end

    // every leg on its own
    for (leg = 0; leg < 16; leg = leg + 1) begin
      CLK = 0; RS = 16'h1 << leg; D = 16'h1 << leg;
      check(0, "precharge, one leg on");
      CLK = 1;
      check(1, "one leg on");
    end

    // selected leg on
    CLK = 0; RS = 16'h0008; D = 16'h0008;
    check(0, "precharge, RS3 D3");
    CLK = 1;
    check(1, "RS3 D3");

    // no selected leg on
    CLK = 0; RS = 16'h0008; D = 16'h0010;
    check(0, "precharge, RS3 D4");
    CLK = 1;
    check(0, "RS3 D4");

    // late D5, falling again in precharge
    CLK = 0; RS = 16'h0020; D = 16'h0000;
    check(0, "precharge, RS5");
    CLK = 1;
    check(0, "RS5 before D5");
    D = 16'h0020;
    check(1, "late D5");
    CLK = 0;
    check(0, "precharge after D5");
    D = 16'h0000;
    check(0, "precharge, D5 low");
    CLK = 1;
    check(0, "next evaluation, D5 low");

    $display("errors %0d", errors);
    $finish;
  end
endmodule
"""


def conv(**changes):
    return dataclasses.replace(cell(NAME), **changes)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_simulation(tmp_path):
    model = write(cell(NAME), tmp_path)
    pins = cell(NAME).inputs + cell(NAME).outputs
    nets = [re.sub(r"^(RS|D)(\d+)$", r"\1[\2]", pin) for pin in pins]
    connections = ", ".join(f".{pin}({net})" for pin, net in zip(pins, nets))
    bench = tmp_path / "testbench.v"
    bench.write_text(TESTBENCH.format(name=NAME, connections=connections))

    simulation = tmp_path / "testbench.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", simulation, bench, model],
                              check=True, capture_output=True, text=True)
    assert not compiled.stderr, compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", simulation], check=True, capture_output=True, text=True)
    assert "FAIL" not in result.stdout, result.stdout
    assert "ERROR" not in result.stdout, result.stdout
    assert "errors 0" in result.stdout, result.stdout


def test_yosys_reads_model(tmp_path):
    model = write(cell(NAME), tmp_path)
    script = f"read_verilog {model}; hierarchy -check -top {NAME}; proc; check -assert"
    subprocess.run([tool("yosys"), "-q", "-p", script], check=True, capture_output=True, text=True)


def test_header_and_ports():
    text = verilog(cell(NAME))
    lines = text.splitlines()
    assert lines[0].startswith("// ") and "python -m wikeep.build" in lines[0]
    assert "`timescale 1ns/1ps" in lines
    assert "specify" not in text
    assert "$error" in text
    header = re.search(r"module (\w+) \(([^)]*)\);", text)
    assert header[1] == NAME
    assert [port.strip() for port in header[2].split(",")] == cell(NAME).inputs + cell(NAME).outputs


def test_write(tmp_path):
    path = write(cell(NAME), tmp_path / "verilog")
    assert path == tmp_path / "verilog" / f"{NAME}.v"
    assert path.read_text() == verilog(cell(NAME))


def test_function_follows_declared_string():
    text = verilog(conv(function={"Z": "!(RS0 | D1) & RS2"}))
    assert "else if (~(RS0 | D1) & RS2)" in text


def test_clock_factor_dropped_in_evaluation():
    text = verilog(conv(function={"Z": "!(RS0 | D1) & CLK"}))
    assert "else if (~(RS0 | D1))" in text


@pytest.mark.parametrize("function", [
    "RS0&(D0 | RS1&D1",
    "RS0&D0) | RS1&D1",
    "RS0 ^ D0",
    "RS0 + D0",
    "",
    "   ",
    "RS0 & | D0",
    "RS0 D0",
    "RS0 &",
    "()",
])
def test_garbled_function(function):
    with pytest.raises(ValueError):
        verilog(conv(function={"Z": function}))


def test_unknown_name():
    with pytest.raises(ValueError, match="D16 is not an input"):
        verilog(conv(function={"Z": "RS0&D0 | RS1&D16"}))


def test_missing_function():
    with pytest.raises(ValueError):
        verilog(conv(function={}))


def test_legal_check_follows_the_declared_string():
    text = verilog(conv(legal="!(RS0 & RS1) & !(RS2 & RS3)"))
    assert "  wire legal = ~(RS0 & RS1) & ~(RS2 & RS3);" in text


def test_no_legal_check_without_a_rule():
    text = verilog(conv(legal=""))
    assert "legal" not in text
    assert "an input fell while CLK was high" in text


@pytest.mark.parametrize("legal", ["!(RS0 & RS16)", "!(RS0 & RS1", "RS0 ^ RS1"])
def test_garbled_legal(legal):
    with pytest.raises(ValueError):
        verilog(conv(legal=legal))


@pytest.mark.parametrize("precharge", ["CLK", "", "!CLKX", "!!CLK", "!(CLK)", "CLK!"])
def test_bad_precharge(precharge):
    with pytest.raises(ValueError):
        verilog(conv(precharge=precharge))


# misuse: Verilator as signoff's block benches run it, and Icarus

MISUSE = CASES / "dmux16_misuse_tb.v"
FELL = "an input fell while CLK was high"
# registers at zero, at all ones, and random from a fixed seed
STARTS = [(), ("+verilator+rand+reset+1",), ("+verilator+rand+reset+2", "+verilator+seed+7")]
ILLEGAL = "inputs outside the legal set while CLK is high"


@pytest.fixture(scope="module", params=[NAME, SPLIT])
def misuse(request, tmp_path_factory):
    """The misuse testbench on the committed model of each multiplexer with one dynamic node or two."""
    folder = tmp_path_factory.mktemp(request.param)
    testbench = folder / MISUSE.name
    testbench.write_text(MISUSE.read_text().replace(NAME, request.param))
    return folder, testbench, ROOT / "views" / "verilog" / f"{request.param}.v"


@pytest.fixture(scope="module")
def verilated(misuse):
    folder, testbench, model = misuse
    subprocess.run([tool("verilator"), "--binary", "--timing", "--top-module", "misuse_tb", "-Mdir", str(folder / "obj"),
                    "-o", "misuse", str(testbench), str(model)],
                   check=True, capture_output=True, text=True)
    return folder / "obj" / "misuse"


@pytest.fixture(scope="module")
def icarus(misuse):
    folder, testbench, model = misuse
    simulation = folder / "misuse.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", simulation, testbench, model],
                   check=True, capture_output=True, text=True)
    return simulation


def verilator_run(binary, case, *options):
    return subprocess.run([binary, f"+case={case}", *options], capture_output=True, text=True, timeout=60)


def assert_passed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error" not in result.stdout + result.stderr
    assert "FAIL" not in result.stdout and "done" in result.stdout


def assert_icarus_passed(result):
    assert result.returncode == 0
    assert "ERROR" not in result.stdout + result.stderr
    assert "FAIL" not in result.stdout and "done" in result.stdout


def icarus_run(simulation, case):
    return subprocess.run([tool("vvp"), "-n", simulation, f"+case={case}"], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("start", STARTS)
def test_verilator_late_arrival_passes(verilated, start):
    result = verilator_run(verilated, "late", *start)
    assert_passed(result)


@pytest.mark.parametrize("start", STARTS)
@pytest.mark.parametrize("case, message", [("drop", FELL), ("two_rs", ILLEGAL)])
def test_verilator_misuse_fails(verilated, case, message, start):
    result = verilator_run(verilated, case, *start)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    assert message in output
    assert "done" not in result.stdout


def test_icarus_late_arrival_passes(icarus):
    result = icarus_run(icarus, "late")
    assert_icarus_passed(result)


@pytest.mark.parametrize("case, message", [("drop", FELL), ("two_rs", ILLEGAL)])
def test_icarus_misuse_fails(icarus, case, message):
    """Icarus prints the $error and goes on, with Z as evaluated."""
    result = icarus_run(icarus, case)
    errors = [line for line in result.stdout.splitlines() if line.startswith("ERROR")]
    assert len(errors) == 1 and message in errors[0], result.stdout
    assert "FAIL" not in result.stdout and "done" in result.stdout


def test_unknown_case_fails(icarus):
    assert "FAIL: unknown case" in icarus_run(icarus, "nokit").stdout


# specify values from the typ Liberty

def liberty_copy(root, change=None):
    text = (ROOT / "views" / "lib" / liberty.file_name("tt")).read_text()
    folder = root / "views" / "lib"
    folder.mkdir(parents=True)
    (folder / liberty.file_name("tt")).write_text(change(text) if change else text)
    return root


def replace_table(text, pin, timing_type, rows):
    """The Liberty text with the values of one pin's table of a timing type replaced."""
    start = text.index(f"pin ({pin}) {{")
    start = text.index(f"timing_type : {timing_type};", start)
    begin = text.index("values ( \\\n", start) + len("values ( \\\n")
    end = text.index(");", begin)
    body = ", \\\n".join(f'            "{", ".join(row)}"' for row in rows)
    return text[:begin] + body + " \\\n          " + text[end:]


def specify_of(model):
    lines = model.splitlines()
    return lines[lines.index("  specify") + 1:lines.index("  endspecify")]


def test_specify_follows_the_liberty(tmp_path):
    def change(text):
        text = replace_table(text, "D0", "setup_rising", [["-0.05", "-0.05"], ["-0.05", "-0.05"]])
        return replace_table(text, "RS0", "combinational", [["0.3", "0.3", "0.3"]] * 3)

    committed = specify_of(verilog(cell(NAME), build.timing(NAME, liberty_copy(tmp_path / "a"))))
    changed = specify_of(verilog(cell(NAME), build.timing(NAME, liberty_copy(tmp_path / "b", change))))
    differ = [(old, new) for old, new in zip(committed, changed) if old != new]
    assert [new for _, new in differ] == ["    (RS0 => Z) = 0.300;", "    $setup(negedge D0, posedge CLK, -0.050);"]


def test_replace_table_moves_the_d0_setup():
    text = (ROOT / "views" / "lib" / liberty.file_name("tt")).read_text()
    assert replace_table(text, "D0", "setup_rising", [["1", "2"], ["3", "4"]]).count('"3, 4"') == 1


@pytest.mark.parametrize("cut", ["half", "brace", "number"])
def test_garbled_liberty_fails(tmp_path, cut):
    def garble(text):
        if cut == "half":
            return text[:len(text) // 2]
        if cut == "brace":
            return text.rstrip()[:-1]
        return replace_table(text, "D0", "setup_rising", [["-0.05", "-0.0.5"], ["-0.05", "-0.05"]])

    with pytest.raises(ValueError):
        build.timing(NAME, liberty_copy(tmp_path, garble))


@pytest.mark.parametrize("name", [NAME, SPLIT])
def test_committed_specify_lies_in_the_tables(name):
    """Each committed delay and limit is its table's value at the stated point, inside the table's range."""
    library = liberty.read(ROOT / "views" / "lib" / liberty.file_name("tt"))
    found = liberty.find_cell(library, name)
    ranges = {}
    for pin in found.get_groups("pin"):
        for arc in pin.get_groups("timing"):
            for group in arc.groups:
                values = [float(value) for row in group.get_array("values") for value in row]
                key = (liberty.unquote(pin.args[0]), liberty.unquote(arc["related_pin"]),
                       liberty.unquote(arc["timing_type"]), group.group_name)
                ranges[key] = (min(values), max(values))

    model = (ROOT / "views" / "verilog" / f"{name}.v").read_text()
    assert model == verilog(cell(name), build.timing(name))
    lines = specify_of(model)
    checked = 0
    for line in lines:
        path = re.fullmatch(r"    \((\w+) => Z\) = \(?([-\d.]+)(?:, ([-\d.]+))?\)?;", line)
        setup = re.fullmatch(r"    \$setup\(negedge (\w+), posedge CLK, ([-\d.]+)\);", line)
        hold = re.fullmatch(r"    \$hold\(negedge CLK, negedge (\w+), ([-\d.]+)\);", line)
        if path:
            timing_type = "combinational" if path[1] != "CLK" else None
            pairs = [(("Z", path[1], timing_type or "rising_edge", "cell_rise"), path[2])]
            if path[3]:
                pairs.append((("Z", path[1], timing_type or "falling_edge", "cell_fall"), path[3]))
        elif setup:
            pairs = [((setup[1], "CLK", "setup_rising", "fall_constraint"), setup[2])]
        elif hold:
            pairs = [((hold[1], "CLK", "hold_falling", "fall_constraint"), hold[2])]
        else:
            raise AssertionError(f"cannot read {line!r}")
        for key, text in pairs:
            low, high = ranges[key]
            assert low - 0.0005 <= float(text) <= high + 0.0005, (line, low, high)
            checked += 1
    assert checked == 2 + 32 + 32 + 32


# the conditional cell and the delay line that drives its CLKD_N

COND = "wikeep_dmux16_cond_1"
LINE = "wikeep_kdly_1"
VERILOG_CASES = CASES / "verilog"
LINE_TIMING = {"source": "a test", "delays": {"CLK": {"cell_rise": 0.3, "cell_fall": 0.5}}, "setups": {}, "holds": {}}
ROSE = "CLKD_N did not rise while CLK was low"
FALLEN = "CLKD_N did not fall while CLK was high"
# messages of each case of cond_tb.v (a line stuck, tied or floating misses both edges)
COND_CASES = {
    "stuck1": (ROSE, FALLEN), "stuck0": (ROSE, FALLEN), "tied": (ROSE, FALLEN), "floating": (ROSE, FALLEN),
    "late": (FALLEN,), "early": (ROSE,), "drop": (FELL,), "two_rs": (ILLEGAL,),
}


def test_every_cell_has_a_model():
    assert all(described(cell(name)) for name in cells.CELLS)


def test_delay_line_model():
    text = verilog(cell(LINE))
    assert "  assign CLKD_N = ~CLK;" in text
    assert "specify" not in text and "$error" not in text and "reg" not in text
    assert specify_of(verilog(cell(LINE), LINE_TIMING)) == ["    (CLK => CLKD_N) = (0.300, 0.500);"]


def kdly_liberty(root, change=None):
    text = (VERILOG_CASES / "kdly.lib").read_text()
    folder = root / "views" / "lib"
    folder.mkdir(parents=True)
    (folder / liberty.file_name("tt")).write_text(change(text) if change else text)
    return root


def without_arc(text, timing_type):
    """The Liberty text without the timing group of one timing type."""
    pattern = r"      timing \(\) \{\n[^}]*?timing_type : " + timing_type + r";.*?\n      \}\n"
    changed = re.sub(pattern, "", text, count=1, flags=re.S)
    assert changed != text
    return changed


def test_delay_line_specify_from_the_liberty(tmp_path):
    timing = build.timing(LINE, kdly_liberty(tmp_path))
    assert specify_of(verilog(cell(LINE), timing)) == ["    (CLK => CLKD_N) = (0.280, 0.520);"]


@pytest.mark.parametrize("change, message", [
    (lambda text: without_arc(without_arc(text, "rising_edge"), "falling_edge"), "CLKD_N has no delay table"),
    (lambda text: text.replace("pin (CLKD_N)", "pin (CLKD)"), "0 pins named CLKD_N"),
    (lambda text: without_arc(text, "rising_edge"), "no falling delay from CLK to CLKD_N"),
    (lambda text: without_arc(text, "falling_edge"), "no rising delay from CLK to CLKD_N"),
])
def test_garbled_delay_line_liberty_fails(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        verilog(cell(LINE), build.timing(LINE, kdly_liberty(tmp_path, change)))


@pytest.mark.parametrize("change, message", [
    (lambda timing: timing["delays"].pop("CLK"), "no delay from CLK to CLKD_N"),
    (lambda timing: timing["delays"]["CLK"].pop("cell_fall"), "no falling delay"),
    (lambda timing: timing["delays"].update(D0={"cell_rise": 0.2}), "delay from D0 to CLKD_N"),
    (lambda timing: timing["delays"]["CLK"].update(cell_rise=-0.1), "negative"),
    (lambda timing: timing["setups"].update(CLK=("CLK", 0.1)), "setup on CLK"),
])
def test_garbled_delay_line_timing_fails(change, message):
    timing = copy.deepcopy(LINE_TIMING)
    change(timing)
    with pytest.raises(ValueError, match=message):
        verilog(cell(LINE), timing)


@pytest.mark.parametrize("changes", [
    {"precharge": "!CLK"},
    {"inputs": ["CLK", "RS0"]},
    {"function": {"CLKD_N": "CLK ^ CLK"}},
])
def test_garbled_delay_line_cell_fails(changes):
    with pytest.raises(ValueError):
        verilog(dataclasses.replace(cell(LINE), **changes))


def test_cond_model_is_the_conventional_one_with_the_protocol():
    """With the conventional cell's timing, the two models differ in CLKD_N and its check alone."""
    timing = build.timing(NAME)
    conditional = verilog(cell(COND), timing)
    start = conditional.index("  // CLKD_N must fall")
    stop = conditional.index("`endif", start)
    rest = (conditional[:start] + conditional[stop:]).replace(COND, NAME).split()
    assert [word for word in rest if word != "CLKD_N,"] == verilog(cell(NAME), timing).split()
    assert "CLKD_N" not in "".join(specify_of(conditional))


@pytest.mark.parametrize("change, message", [
    (lambda timing: timing["delays"].update(CLKD_N={"cell_rise": 0.1, "cell_fall": 0.1}), "delay from CLKD_N to Z"),
    (lambda timing: timing["setups"].update(CLKD_N=("CLK", 0.0)), "setup on CLKD_N"),
    (lambda timing: timing["holds"].update(CLKD_N=("CLK", 0.0)), "hold on CLKD_N"),
])
def test_cond_timing_with_clkd_n_fails(change, message):
    timing = build.timing(NAME)
    change(timing)
    with pytest.raises(ValueError, match=message):
        verilog(cell(COND), timing)


def test_cond_function_with_clkd_n_fails():
    with pytest.raises(ValueError, match="CLKD_N only gates the keeper"):
        verilog(dataclasses.replace(cell(COND), function={"Z": "CLK & RS0 & D0 & CLKD_N"}))


@pytest.mark.parametrize("name", [NAME, COND, SPLIT, LINE])
def test_verilator_lint(tmp_path, name):
    model = write(cell(name), tmp_path, LINE_TIMING if name == LINE else build.timing(SPLIT if name == SPLIT else NAME))
    result = subprocess.run([tool("verilator"), "--lint-only", "--timing", str(model)], capture_output=True, text=True)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr


@pytest.mark.parametrize("name", [COND, SPLIT, LINE])
def test_yosys_reads_new_models(tmp_path, name):
    model = write(cell(name), tmp_path, LINE_TIMING if name == LINE else build.timing(SPLIT if name == SPLIT else NAME))
    script = f"read_verilog {model}; hierarchy -check -top {name}; proc; check -assert"
    subprocess.run([tool("yosys"), "-q", "-p", script], check=True, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built_models(tmp_path_factory):
    """The two models as python -m wikeep.build writes them."""
    folder = tmp_path_factory.mktemp("models")
    return [write(cell(name), folder, build.timing(name)) for name in (LINE, COND)]


@pytest.fixture(scope="module")
def delayed_models(tmp_path_factory):
    """The two models with path delays, for Icarus with -gspecify."""
    folder = tmp_path_factory.mktemp("delayed")
    return [write(cell(LINE), folder, LINE_TIMING), write(cell(COND), folder, build.timing(NAME))]


def verilate(folder, top, sources):
    subprocess.run([tool("verilator"), "--binary", "--timing", "--top-module", top, "-Mdir", str(folder),
                    "-o", top, *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return folder / top


def icarus_build(folder, sources, *options):
    simulation = folder / "simulation.vvp"
    subprocess.run([tool("iverilog"), "-g2012", *options, "-o", simulation, *sources],
                   check=True, capture_output=True, text=True)
    return simulation


@pytest.fixture(scope="module")
def cond_verilated(tmp_path_factory, built_models):
    return verilate(tmp_path_factory.mktemp("cond_verilator"), "cond_tb", [VERILOG_CASES / "cond_tb.v", *built_models])


@pytest.fixture(scope="module", params=["zero delay", "specify"])
def cond_icarus(request, tmp_path_factory, built_models, delayed_models):
    folder = tmp_path_factory.mktemp("cond_icarus")
    if request.param == "specify":
        return icarus_build(folder, [VERILOG_CASES / "cond_tb.v", *delayed_models], "-gspecify")
    return icarus_build(folder, [VERILOG_CASES / "cond_tb.v", *built_models])


@pytest.mark.parametrize("start", STARTS)
def test_verilator_cond_with_delay_line_passes(cond_verilated, start):
    result = verilator_run(cond_verilated, "good", *start)
    assert_passed(result)


@pytest.mark.parametrize("case", COND_CASES)
def test_verilator_cond_misuse_fails(cond_verilated, case):
    """Verilator stops at the first $error."""
    result = verilator_run(cond_verilated, case)
    output = result.stdout + result.stderr
    assert result.returncode != 0, output
    errors = [line for line in output.splitlines() if "Assertion failed" in line]
    assert len(errors) == 1 and any(message in errors[0] for message in COND_CASES[case]), output
    assert "done" not in result.stdout


def test_icarus_cond_with_delay_line_passes(cond_icarus):
    result = icarus_run(cond_icarus, "good")
    assert_icarus_passed(result)


@pytest.mark.parametrize("case", COND_CASES)
def test_icarus_cond_misuse_fails(cond_icarus, case):
    """Icarus prints every $error and goes on, with Z as evaluated."""
    result = icarus_run(cond_icarus, case)
    errors = [line for line in result.stdout.splitlines() if line.startswith("ERROR")]
    found = {message for message in COND_CASES[case] for line in errors if message in line}
    assert found == set(COND_CASES[case]), result.stdout
    assert all(any(message in line for message in COND_CASES[case]) for line in errors), result.stdout
    assert "FAIL" not in result.stdout and "done" in result.stdout


def test_unknown_cond_case_fails(cond_icarus):
    assert "FAIL: unknown case" in icarus_run(cond_icarus, "nokit").stdout


def delays_printed(output):
    match = re.search(r"^fall ([\d.]+) rise ([\d.]+)$", output, re.M)
    assert match, output
    return float(match[1]), float(match[2])


def test_verilator_delay_line_inverts(tmp_path, built_models):
    binary = verilate(tmp_path, "kdly_tb", [VERILOG_CASES / "kdly_tb.v", built_models[0]])
    result = subprocess.run([binary], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and "FAIL" not in result.stdout, result.stdout + result.stderr
    assert delays_printed(result.stdout) == (0, 0)


@pytest.mark.parametrize("delayed", [False, True])
def test_icarus_delay_line_inverts(tmp_path, built_models, delayed_models, delayed):
    options = ["-gspecify"] if delayed else []
    model = delayed_models[0] if delayed else built_models[0]
    simulation = icarus_build(tmp_path, [VERILOG_CASES / "kdly_tb.v", model], *options)
    result = subprocess.run([tool("vvp"), "-n", simulation], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and "FAIL" not in result.stdout, result.stdout
    assert delays_printed(result.stdout) == ((0.5, 0.3) if delayed else (0, 0))


@pytest.mark.parametrize("name, count", [(COND, 2 + 32 + 32 + 32), (LINE, 2)])
def test_new_specify_lies_in_the_tables(name, count):
    """Each delay and limit that the build writes lies inside its table of the committed typ Liberty."""
    library = liberty.read(ROOT / "views" / "lib" / liberty.file_name("tt"))
    found = liberty.find_cell(library, name)
    assert found is not None, f"{name} is not in the typ Liberty"
    ranges = {}
    for pin in found.get_groups("pin"):
        for arc in pin.get_groups("timing"):
            for group in arc.groups:
                values = [float(value) for row in group.get_array("values") for value in row]
                key = (liberty.unquote(pin.args[0]), liberty.unquote(arc["related_pin"]),
                       liberty.unquote(arc["timing_type"]), group.group_name)
                assert key not in ranges, f"two {key} tables"
                ranges[key] = (min(values), max(values))

    def table(pin, related, kind, timing_type=None):
        keys = [key for key in ranges if key[:2] == (pin, related) and key[3] == kind
                and timing_type in (None, key[2])]
        assert len(keys) == 1, (pin, related, kind, keys)
        return ranges[keys[0]]

    checked = 0
    for line in specify_of(verilog(cell(name), build.timing(name))):
        path = re.fullmatch(r"    \((\w+) => (\w+)\) = \(?([-\d.]+)(?:, ([-\d.]+))?\)?;", line)
        setup = re.fullmatch(r"    \$setup\(negedge (\w+), posedge CLK, ([-\d.]+)\);", line)
        hold = re.fullmatch(r"    \$hold\(negedge CLK, negedge (\w+), ([-\d.]+)\);", line)
        if path:
            pairs = [(table(path[2], path[1], "cell_rise"), path[3])]
            if path[4]:
                pairs.append((table(path[2], path[1], "cell_fall"), path[4]))
        elif setup:
            pairs = [(table(setup[1], "CLK", "fall_constraint", "setup_rising"), setup[2])]
        elif hold:
            pairs = [(table(hold[1], "CLK", "fall_constraint", "hold_falling"), hold[2])]
        else:
            raise AssertionError(f"cannot read {line!r}")
        for (low, high), text in pairs:
            assert low - 0.0005 <= float(text) <= high + 0.0005, (line, low, high)
            checked += 1
    assert checked == count
