"""Behavioural Verilog models of the domino cells and of the keeper-time delay."""

import math
import re
from pathlib import Path

from .circuit import NAME

COMMAND = "python -m wikeep.build"
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\S))")
OPERATORS = "&|!()"
WIDTH = 96
DELAYED = "CLKD_N"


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


def leaves(tree):
    kind, value = tree
    if kind == "name":
        return [tree]
    if kind == "not":
        return leaves(value)
    return [leaf for child in value for leaf in leaves(child)]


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
    """Join words onto lines of at most WIDTH characters, breaking only between words."""
    lines, line = [], prefix
    for index, word in enumerate(words):
        piece = word + (joint if index < len(words) - 1 else suffix)
        if line.strip() and len(line) + len(piece.rstrip()) > WIDTH:
            lines.append(line.rstrip())
            line = indent
        line += piece
    lines.append(line.rstrip())
    return lines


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
        f"  // {output} holds while {pin} is high and no leg is on, as the dynamic node does",
        "  // verilator lint_off LATCH",
        "  always @*",
        f"    if (!{pin})",
        f"      {output} = 1'b0;",
    ]
    if len(parts) == 1:
        lines.append(f"    else if ({parts[0]})")
    else:
        lines.append(f"    else if ({parts[0]}")
        lines += [f"             | {part}" for part in parts[1:-1]]
        lines.append(f"             | {parts[-1]})")
    lines += [f"      {output} = 1'b1;", "  // verilator lint_on LATCH"]
    return lines


def time_value(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise ValueError(f"{what} {value!r} is no time")
    return value


def specify(cell, timing, pin):
    """Path delays and limits (ns) from the Liberty.

    timing holds "source" (words for the comment), "delays" ({input: {kind: ns}}), and "setups" and
    "holds" ({input: (related pin, ns)}): the setup of a falling input before the clock rises, and
    its hold after the clock falls.
    """
    lines = ["", f"  // Path delays and limits from {timing['source']}"]
    lines += ["  // verilator lint_off SPECIFYIGN", "  specify"]
    output = cell.outputs[0]
    inputs = [name for name in cell.inputs if name != DELAYED]
    extra = set(timing["delays"]) - set(inputs)
    if extra:
        raise ValueError(f"{cell.name}: the Liberty has a delay from {', '.join(sorted(extra))} to {output}, "
                         "which the model has no path for")
    for name in inputs:
        tables = timing["delays"].get(name)
        if tables is None:
            raise ValueError(f"{cell.name}: the Liberty has no delay from {name} to {output}")
        rise = tables.get("cell_rise")
        if rise is None:
            raise ValueError(f"{cell.name}: the Liberty has no rising delay from {name} to {output}")
        fall = tables.get("cell_fall")
        for value in (rise, fall):
            if value is not None and time_value(value, f"{cell.name}: delay from {name} to {output}") < 0:
                raise ValueError(f"{cell.name}: delay {value!r} from {name} to {output} is negative")
        if fall is None:
            # Z only rises on a late RS or D; its fall always comes from CLK
            lines.append(f"    ({name} => {output}) = {rise:.3f};")
        else:
            lines.append(f"    ({name} => {output}) = ({rise:.3f}, {fall:.3f});")

    # The setups are negative: an input may fall just after the clock rises. The hold of 0 after
    # the clock falls is the monotonic rule, which the $error above enforces.
    for kind in ("setups", "holds"):
        found = timing[kind]
        for name in inputs:
            if name == pin:
                continue
            if name not in found:
                raise ValueError(f"{cell.name}: the Liberty has no {kind[:-1]} of a falling {name}")
            related, value = found[name]
            if related != pin:
                raise ValueError(f"{cell.name}: the {kind[:-1]} of {name} is against {related}, not {pin}")
            value = time_value(value, f"{cell.name}: {kind[:-1]} of {name}")
            if kind == "setups":
                lines.append(f"    $setup(negedge {name}, posedge {pin}, {value:.3f});")
            else:
                lines.append(f"    $hold(negedge {pin}, negedge {name}, {value:.3f});")
        extra = set(found) - set(inputs) | ({pin} & set(found))
        if extra:
            raise ValueError(f"{cell.name}: the Liberty has a {kind[:-1]} on {', '.join(sorted(extra))}, which is no data input")
    lines += ["  endspecify", "  // verilator lint_on SPECIFYIGN"]
    return lines


def misuse(cell, pin, legal):
    """$error on an input falling while the clock is high, and on inputs outside the legal set."""
    output = cell.outputs[0]
    data = [name for name in cell.inputs if name not in (pin, DELAYED)]
    lines = [
        "",
        "`ifndef SYNTHESIS",
        f"  // Misuse while {pin} is high raises $error and leaves {output} as evaluated, as the dynamic",
        "  // node does. An x would not serve, because Verilator reads it as 0.",
    ]
    lines += wrap(f"  wire [{len(data) - 1}:0] data = {{", list(reversed(data)), ", ", "};", "    ")
    lines += [
        "",
        "  // last starts at 0 even when a simulation starts its registers random or at all ones, so",
        "  // that a fall is reported only after the input was seen to rise",
        f"  reg [{len(data) - 1}:0] last = 0;",
        "",
        "  always @(data) begin",
        f"    if ({pin} === 1'b1 && (last & ~data) != 0)",
        f'      $error("%m: an input fell while {pin} was high (%b to %b)", last, data);',
        "    last = data;",
        "  end",
    ]
    if legal is not None:
        terms = legal[1] if legal[0] == "and" else [legal]
        lines += [""] + wrap("  wire legal = ", [expression(term, "and") for term in terms], " & ", ";", "    ")
        lines += [
            "",
            f"  always @({pin} or legal)",
            f"    if ({pin} === 1'b1 && legal === 1'b0)",
            f'      $error("%m: inputs outside the legal set while {pin} is high (more than one RS)");',
        ]
    if DELAYED in cell.inputs:
        lines += protocol(pin)
    lines.append("`endif")
    return lines


def protocol(pin):
    """$error when CLKD_N fails to fall during an evaluation or to rise during a precharge."""
    line = DELAYED
    return [
        "",
        f"  // {line} must fall in every evaluation and rise in every precharge. Stuck high, it keeps PK2",
        f"  // off for good, and stuck low, it leaves PK2 on to fight the next evaluation. We compare",
        f"  // the times of the last edges, because a delay line without delay moves {line} in the same",
        f"  // time step as the {pin} edge, where a level test could see either order. Only 0 to 1 is a",
        f"  // rise and 1 to 0 a fall, so an x or z {line} never passes. The checks begin once {pin} has",
        "  // both risen and fallen after time 0.",
        "  reg clock_was = 1'bx, delayed_was = 1'bx;",
        "  realtime clock_rise = 0, clock_fall = 0, delayed_rise = 0, delayed_fall = 0;",
        "",
        f"  always @({line}) begin",
        f"    if (delayed_was === 1'b1 && {line} === 1'b0)",
        "      delayed_fall = $realtime;",
        f"    if (delayed_was === 1'b0 && {line} === 1'b1)",
        "      delayed_rise = $realtime;",
        f"    delayed_was = {line};",
        "  end",
        "",
        f"  always @({pin}) begin",
        f"    if (clock_was === 1'b0 && {pin} === 1'b1) begin",
        "      if (clock_rise > 0 && clock_fall > 0 && !(delayed_rise >= clock_fall && delayed_rise < $realtime))",
        f'        $error("%m: {line} did not rise while {pin} was low");',
        "      clock_rise = $realtime;",
        "    end",
        f"    if (clock_was === 1'b1 && {pin} === 1'b0) begin",
        "      if (clock_rise > 0 && clock_fall > 0 && !(delayed_fall >= clock_rise && delayed_fall < $realtime))",
        f'        $error("%m: {line} did not fall while {pin} was high");',
        "      clock_fall = $realtime;",
        "    end",
        f"    clock_was = {pin};",
        "  end",
    ]


def described(cell):
    """Whether this writer has a model for the cell: a footed domino cell or the keeper-time delay."""
    return bool(cell.precharge) or DELAYED in cell.outputs


def header(cell):
    lines = [
        f"// Generated by {COMMAND}, do not edit.",
        "`timescale 1ns/1ps",
        "`celldefine",
    ]
    lines += wrap(f"module {cell.name} (", cell.inputs + cell.outputs, ", ", ");", "    ")
    lines.append("")
    lines += wrap("  input ", cell.inputs, ", ", ";", "    ")
    lines += wrap("  output ", cell.outputs, ", ", ";", "    ")
    return lines


def line_specify(cell, timing):
    """The delay line's path, CLK to CLKD_N, with both delays from the Liberty (ns)."""
    name, output = cell.inputs[0], cell.outputs[0]
    for kind in ("setups", "holds"):
        if timing[kind]:
            raise ValueError(f"{cell.name}: the Liberty has a {kind[:-1]} on {', '.join(sorted(timing[kind]))}, "
                             "but the delay line has no data input")
    extra = set(timing["delays"]) - {name}
    if extra:
        raise ValueError(f"{cell.name}: the Liberty has a delay from {', '.join(sorted(extra))} to {output}, "
                         "which is not an input")
    tables = timing["delays"].get(name)
    if tables is None:
        raise ValueError(f"{cell.name}: the Liberty has no delay from {name} to {output}")
    values = []
    for kind, edge in (("cell_rise", "rising"), ("cell_fall", "falling")):
        value = tables.get(kind)
        if value is None:
            raise ValueError(f"{cell.name}: the Liberty has no {edge} delay from {name} to {output}")
        if time_value(value, f"{cell.name}: delay from {name} to {output}") < 0:
            raise ValueError(f"{cell.name}: delay {value!r} from {name} to {output} is negative")
        values.append(value)
    return [
        "",
        f"  // Path delays from {timing['source']}",
        "  // verilator lint_off SPECIFYIGN",
        "  specify",
        f"    ({name} => {output}) = ({values[0]:.3f}, {values[1]:.3f});",
        "  endspecify",
        "  // verilator lint_on SPECIFYIGN",
    ]


def delay_line(cell, timing=None):
    """Model of the keeper-time delay. The output follows its function at once, and the delay is
    in the specify block alone, which Verilator ignores."""
    if cell.precharge:
        raise ValueError(f"{cell.name}: the delay line takes no precharge, but has {cell.precharge!r}")
    if len(cell.inputs) != 1:
        raise ValueError(f"{cell.name}: a delay line has one input, not {len(cell.inputs)}")
    tree = parse_function(cell.function[DELAYED], cell.inputs, f"{cell.name}/{DELAYED}")
    lines = header(cell) + ["", f"  assign {DELAYED} = {expression(tree)};"]
    if timing is not None:
        lines += line_specify(cell, timing)
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def verilog(cell, timing=None):
    """Behavioural model of one footed domino cell or of the delay line, with path delays when
    timing is given."""
    check_ports(cell)
    if len(cell.outputs) != 1:
        raise ValueError(f"{cell.name}: models are written for cells with one output")
    if DELAYED in cell.outputs:
        return delay_line(cell, timing)
    pin = clock(cell)
    trees = {
        output: parse_function(cell.function[output], cell.inputs, f"{cell.name}/{output}")
        for output in cell.outputs
    }
    if any(("name", DELAYED) in leaves(tree) for tree in trees.values()):
        raise ValueError(f"{cell.name}: {DELAYED} only gates the keeper, so it has no place in a function")

    lines = header(cell)
    lines += wrap("  reg ", cell.outputs, ", ", ";", "    ")
    lines.append("")
    for output in cell.outputs:
        lines += evaluation(output, trees[output], pin)
    legal = parse_function(cell.legal, cell.inputs, f"{cell.name}/legal") if cell.legal else None
    lines += misuse(cell, pin, legal)
    if timing is not None:
        lines += specify(cell, timing, pin)
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def write(cell, folder, timing=None):
    """Write folder/CELL.v and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.v"
    path.write_text(verilog(cell, timing))
    return path
