"""Behavioural Verilog models of the domino cells."""

import math
import re
import textwrap
from pathlib import Path

from .circuit import NAME

COMMAND = "python -m wikeep.build"
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\S))")
OPERATORS = "&|!()"
WIDTH = 96


def tokens(text, where):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            break
        name, symbol = match.groups()
        if symbol is not None and symbol not in OPERATORS:
            raise ValueError(f"{where}: unknown operator {symbol!r} in {text!r}")
        found.append(name or symbol)
        position = match.end()
    if not found:
        raise ValueError(f"{where}: function is empty")
    return found


class Parser:
    """Recursive descent over ! (highest), & and | (lowest), as in Liberty."""

    def __init__(self, text, names, where):
        self.text = text
        self.names = names
        self.where = where
        self.tokens = tokens(text, where)
        self.position = 0

    def fail(self, problem):
        raise ValueError(f"{self.where}: {problem} in {self.text!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("function ends too early")
        self.position += 1
        return token

    def parse(self):
        tree = self.disjunction()
        if self.peek() == ")":
            self.fail("unbalanced parentheses")
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()!r}")
        return tree

    def disjunction(self):
        terms = [self.conjunction()]
        while self.peek() == "|":
            self.take()
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def conjunction(self):
        factors = [self.factor()]
        while self.peek() == "&":
            self.take()
            factors.append(self.factor())
        return factors[0] if len(factors) == 1 else ("and", factors)

    def factor(self):
        token = self.take()
        if token == "!":
            return ("not", self.factor())
        if token == "(":
            tree = self.disjunction()
            if self.take() != ")":
                self.fail("unbalanced parentheses")
            return tree
        if token in ("&", "|", ")"):
            self.fail(f"unexpected {token!r}")
        if token not in self.names:
            self.fail(f"{token} is not an input")
        return ("name", token)


def expression(tree, parent=None):
    kind, value = tree
    if kind == "name":
        return value
    if kind == "not":
        return "~" + expression(value, "not")
    joint = " & " if kind == "and" else " | "
    text = joint.join(expression(child, kind) for child in value)
    return text if parent is None else f"({text})"


def parse_function(text, names, where="function"):
    """Parse a declared function string, returning its syntax tree."""
    if not isinstance(text, str):
        raise ValueError(f"{where}: function {text!r} is not a string")
    return Parser(text, set(names), where).parse()


def clock(cell):
    """The clock pin named by the precharge string ("!CLK" precharges while CLK is 0)."""
    match = re.fullmatch(r"!([A-Za-z_][A-Za-z0-9_]*)", cell.precharge or "")
    if match is None:
        raise ValueError(f"{cell.name}: precharge {cell.precharge!r} is not of the form !NAME")
    name = match.group(1)
    if name not in cell.inputs:
        raise ValueError(f"{cell.name}: precharge clock {name} is not an input")
    return name


def check_ports(cell):
    if not NAME.match(cell.name):
        raise ValueError(f"bad cell name {cell.name!r}")
    if not cell.inputs or not cell.outputs:
        raise ValueError(f"{cell.name}: a cell needs inputs and outputs")
    ports = cell.inputs + cell.outputs
    for port in ports:
        if not isinstance(port, str) or not NAME.match(port):
            raise ValueError(f"{cell.name}: bad port name {port!r}")
        if ports.count(port) > 1:
            raise ValueError(f"{cell.name}: port {port} appears twice")
    extra = set(cell.function) - set(cell.outputs)
    if extra:
        raise ValueError(f"{cell.name}: function given for {', '.join(sorted(extra))}, which is not an output")
    for output in cell.outputs:
        if output not in cell.function:
            raise ValueError(f"{cell.name}: output {output} has no declared function")


def wrap(prefix, words, joint, suffix, indent):
    """Join words onto lines of at most WIDTH characters."""
    text = prefix + joint.join(words) + suffix
    return textwrap.wrap(text, WIDTH, subsequent_indent=indent, break_long_words=False, break_on_hyphens=False)


def without_clock(tree, pin):
    """The function with the clock's own factor dropped: in the evaluation branch the clock is 1."""
    if tree[0] == "and" and ("name", pin) in tree[1]:
        factors = [factor for factor in tree[1] if factor != ("name", pin)]
        return factors[0] if len(factors) == 1 else ("and", factors)
    return tree


def evaluation(output, tree, pin):
    tree = without_clock(tree, pin)
    terms = tree[1] if tree[0] == "or" else [tree]
    parts = [expression(term, "or" if len(terms) > 1 else None) for term in terms]
    lines = [
        "  always @*",
        f"    if (!{pin})",
        f"      {output} <= 1'b0;",
    ]
    if len(parts) == 1:
        lines.append(f"    else if ({parts[0]})")
    else:
        lines.append(f"    else if ({parts[0]}")
        lines += [f"             | {part}" for part in parts[1:-1]]
        lines.append(f"             | {parts[-1]})")
    lines.append(f"      {output} <= 1'b1;")
    return lines


def specify(cell, timing):
    """Path delays (ns) from the Liberty: timing = {"source": words, "delays": {pin: {kind: ns}}}."""
    lines = ["", f"  // Path delays from {timing['source']}"]
    lines.append("  specify")
    output = cell.outputs[0]
    for pin in cell.inputs:
        tables = timing["delays"].get(pin)
        if tables is None:
            raise ValueError(f"{cell.name}: the Liberty has no delay from {pin} to {output}")
        rise = tables.get("cell_rise")
        if rise is None:
            raise ValueError(f"{cell.name}: the Liberty has no rising delay from {pin} to {output}")
        fall = tables.get("cell_fall")
        for value in (rise, fall):
            if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ValueError(f"{cell.name}: delay {value!r} from {pin} to {output} is no time")
        if fall is None:
            # Z only rises on a late RS or D; its fall always comes from CLK
            lines.append(f"    ({pin} => {output}) = {rise:.3f};")
        else:
            lines.append(f"    ({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines.append("  endspecify")
    return lines


def verilog(cell, timing=None):
    """Behavioural model of one footed domino cell, with path delays when timing is given."""
    check_ports(cell)
    pin = clock(cell)
    trees = {
        output: parse_function(cell.function[output], cell.inputs, f"{cell.name}/{output}")
        for output in cell.outputs
    }

    lines = [
        f"// Generated by {COMMAND}, do not edit.",
        "`timescale 1ns/1ps",
        "`celldefine",
    ]
    lines += wrap(f"module {cell.name} (", cell.inputs + cell.outputs, ", ", ");", "    ")
    lines.append("")
    lines += wrap("  input ", cell.inputs, ", ", ";", "    ")
    lines += wrap("  output ", cell.outputs, ", ", ";", "    ")
    lines += wrap("  reg ", cell.outputs, ", ", ";", "    ")
    lines += [
        "",
        "  // An output stays at 1 when an input falls during evaluation, because the dynamic",
        f"  // node has discharged and only the next precharge ({pin} low) restores it.",
    ]
    for output in cell.outputs:
        lines += evaluation(output, trees[output], pin)
    if timing is not None:
        if len(cell.outputs) != 1:
            raise ValueError(f"{cell.name}: path delays are written for cells with one output")
        lines += specify(cell, timing)
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write(cell, folder, timing=None):
    """Write folder/CELL.v and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.v"
    path.write_text(verilog(cell, timing))
    return path
