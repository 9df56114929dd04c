import dataclasses
import re
import shutil
import subprocess

import pytest

from wikeep.cells import cell
from wikeep.verilog import verilog, write

NAME = "wikeep_dmux16_conv_1"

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

    // late D5, then D5 falling
    CLK = 0; RS = 16'h0020; D = 16'h0000;
    check(0, "precharge, RS5");
    CLK = 1;
    check(0, "RS5 before D5");
    D = 16'h0020;
    check(1, "late D5");
    D = 16'h0000;
    check(1, "D5 fallen");
    check(1, "D5 fallen, held");
    CLK = 0;
    check(0, "precharge after D5");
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
    compiled = subprocess.run([tool("iverilog"), "-g2001", "-Wall", "-o", simulation, bench, model],
                              check=True, capture_output=True, text=True)
    assert not compiled.stderr, compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", simulation], check=True, capture_output=True, text=True)
    assert "FAIL" not in result.stdout, result.stdout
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


@pytest.mark.parametrize("precharge", ["CLK", "", "!CLKX", "!!CLK", "!(CLK)", "CLK!"])
def test_bad_precharge(precharge):
    with pytest.raises(ValueError):
        verilog(conv(precharge=precharge))
