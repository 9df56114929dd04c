"""Footed domino RS/D multiplexers."""

from dataclasses import dataclass

from ..circuit import Cell


@dataclass(frozen=True)
class Sizes:
    """Device sizes of the domino stage (um); a footer or output width is one finger's."""

    leg: float = 0.64
    footer_finger: float = 0.64
    footer_fingers: int = 2
    precharge: float = 0.80
    keeper_width: float = 0.30
    keeper_length: float = 0.13
    keeper_inv_n: float = 0.30
    keeper_inv_p: float = 0.30
    output_n_finger: float = 0.30
    output_p_finger: float = 1.10


# picked by the sizing study (python -m wikeep.study, doc/study.rst)
CONV16 = Sizes(leg=0.96, footer_finger=0.96, footer_fingers=6, precharge=0.80, keeper_width=0.30,
               keeper_length=1.00, keeper_inv_n=0.30, keeper_inv_p=0.30, output_n_finger=0.30,
               output_p_finger=1.24)


def function(legs):
    """Z while CLK is high is the OR of every leg; CLK low precharges Z to 0."""
    return "CLK & (" + " | ".join(f"RS{leg}&D{leg}" for leg in range(legs)) + ")"


def any_of(names):
    return names[0] if len(names) == 1 else "(" + " | ".join(names) + ")"


def at_most_one(names):
    """At most one of names is 1, built by halves: each half at most one, and not one in both halves.

    This grows as n log n, where the form with every pair grows as n squared, and signoff evaluates
    it at every step it explores.
    """
    names = list(names)
    if len(set(names)) != len(names):
        raise ValueError(f"a name appears twice in {names}")
    if len(names) < 2:
        return ""
    if len(names) == 2:
        return f"!({names[0]} & {names[1]})"
    half = len(names) // 2
    left, right = names[:half], names[half:]
    parts = [at_most_one(left), at_most_one(right), f"!({any_of(left)} & {any_of(right)})"]
    return " & ".join(part for part in parts if part)


@dataclass(frozen=True)
class Split:
    """The conditional keeper: PK0 of the conventional cell split into PK1 (gate KB) and PK2 (gate KG).

    PK1 and PK2 take PK0's length, and their widths add up to PK0's. The gate of PK2 is the OR of
    CLKD_N and KB, drawn as a NOR2 (NKA, NKB, PKA, PKB) and an inverter (NKG, PKG).
    """

    pk1: float = 0.15
    gate_n: float = 0.30
    gate_p: float = 0.30


COND16 = Split()


def stage(name, inputs, legs, sizes, keeper):
    """The common domino stage of section "Common domino stage" of the architecture, by groups."""
    cell = Cell(name, inputs, ["Z"], {"Z": function(legs)}, precharge="!CLK",
                legal=at_most_one([f"RS{leg}" for leg in range(legs)]), keeper=keeper)

    # legs, RS next to DYN
    for leg in range(legs):
        cell.add(f"NRS{leg}", "nmos", "DYN", f"RS{leg}", f"X{leg}", sizes.leg, group="legs")
        cell.add(f"ND{leg}", "nmos", f"X{leg}", f"D{leg}", "FOOT", sizes.leg, group="legs")

    # clocked devices
    for finger in range(sizes.footer_fingers):
        cell.add(f"NFOOT{finger}", "nmos", "FOOT", "CLK", "VSS", sizes.footer_finger, group="clocked")
    cell.add("PPRE", "pmos", "DYN", "CLK", "VDD", sizes.precharge, group="clocked")
    return cell


def output(cell, sizes):
    """The skewed output inverter, two fingers of each kind."""
    for finger in range(2):
        cell.add(f"NOUT{finger}", "nmos", "Z", "DYN", "VSS", sizes.output_n_finger, group="output")
    for finger in range(2):
        cell.add(f"POUT{finger}", "pmos", "Z", "DYN", "VDD", sizes.output_p_finger, group="output")
    return cell.check()


def keeper_inverter(cell, sizes):
    cell.add("NKI", "nmos", "KB", "DYN", "VSS", sizes.keeper_inv_n, group="keeper")
    cell.add("PKI", "pmos", "KB", "DYN", "VDD", sizes.keeper_inv_p, group="keeper")


def data_inputs(legs):
    return [f"RS{leg}" for leg in range(legs)] + [f"D{leg}" for leg in range(legs)]


def dmux_conv(legs=16, sizes=CONV16):
    cell = stage(f"wikeep_dmux{legs}_conv_1", ["CLK"] + data_inputs(legs), legs, sizes, "conventional")
    cell.add("PK0", "pmos", "DYN", "KB", "VDD", sizes.keeper_width, sizes.keeper_length, group="keeper")
    keeper_inverter(cell, sizes)
    return output(cell, sizes)


def dmux_cond(legs=16, sizes=CONV16, split=COND16):
    """The conditional keeper of section II.B of the survey: PK2 helps only once CLKD_N has fallen."""
    pk2 = round(sizes.keeper_width - split.pk1, 3)
    if pk2 < 0.15 - 1e-9 or split.pk1 < 0.15 - 1e-9:
        raise ValueError(f"PK0 of {sizes.keeper_width} um cannot split into PK1 of {split.pk1} um and a PK2 of at least 0.15 um")
    cell = stage(f"wikeep_dmux{legs}_cond_1", ["CLK", "CLKD_N"] + data_inputs(legs), legs, sizes, "conditional")
    cell.add("PK1", "pmos", "DYN", "KB", "VDD", split.pk1, sizes.keeper_length, group="keeper")
    keeper_inverter(cell, sizes)

    # KG = CLKD_N | KB: a NOR2 into KX, then an inverter
    cell.add("NKB", "nmos", "KX", "KB", "VSS", split.gate_n, group="keeper")
    cell.add("NKA", "nmos", "KX", "CLKD_N", "VSS", split.gate_n, group="keeper")
    cell.add("PKB", "pmos", "KY", "KB", "VDD", split.gate_p, group="keeper")
    cell.add("PKA", "pmos", "KX", "CLKD_N", "KY", split.gate_p, group="keeper")
    cell.add("NKG", "nmos", "KG", "KX", "VSS", split.gate_n, group="keeper")
    cell.add("PKG", "pmos", "KG", "KX", "VDD", split.gate_p, group="keeper")
    cell.add("PK2", "pmos", "DYN", "KG", "VDD", pk2, sizes.keeper_length, group="keeper")
    return output(cell, sizes)


@dataclass(frozen=True)
class Halves:
    """Device sizes of the split stage (um); a footer or NAND2 PMOS width is one finger's.

    Each half has its own footer, precharge and keeper. The NAND2 has one NMOS stack and
    pmos_fingers PMOS fingers on each dynamic node.
    """

    leg: float = 0.96
    footer_finger: float = 0.96
    footer_fingers: int = 3
    precharge: float = 0.80
    keeper_width: float = 0.15
    keeper_length: float = 1.00
    nmos: float = 0.60
    pmos_finger: float = 0.80
    pmos_fingers: int = 2


# picked by the split sizing study (python -m wikeep.study_split2, doc/study.rst)
SPLIT16 = Halves(leg=0.96, footer_finger=0.96, footer_fingers=5, precharge=0.60, keeper_width=0.15,
                 keeper_length=0.50, nmos=0.80, pmos_finger=0.80, pmos_fingers=4)


def dmux_split(legs=16, sizes=SPLIT16, nodes=2):
    """The split domino of section II.C of the survey: nodes dynamic nodes of legs / nodes, a NAND into Z.

    Every keeper takes Z as its gate, so the keepers hold while every node is high and let go once
    one has fallen and Z has risen. The NAND's NMOS stack has DYN0 next to VSS and the last node
    next to Z.
    """
    if nodes < 2 or legs % (2 * nodes):
        raise ValueError(f"{legs} legs do not split into {nodes} nodes of paired legs")
    per_node = legs // nodes
    cell = Cell(f"wikeep_dmux{legs}_split{nodes}_1", ["CLK"] + data_inputs(legs), ["Z"], {"Z": function(legs)},
                precharge="!CLK", legal=at_most_one([f"RS{leg}" for leg in range(legs)]), plan="split", keeper="split")

    # legs, RS next to DYN, each node with its own foot
    for leg in range(legs):
        node = leg // per_node
        cell.add(f"NRS{leg}", "nmos", f"DYN{node}", f"RS{leg}", f"X{leg}", sizes.leg, group="legs")
        cell.add(f"ND{leg}", "nmos", f"X{leg}", f"D{leg}", f"FOOT{node}", sizes.leg, group="legs")

    # clocked devices and keepers of each node
    for node in range(nodes):
        for finger in range(sizes.footer_fingers):
            cell.add(f"NFOOT{node}_{finger}", "nmos", f"FOOT{node}", "CLK", "VSS", sizes.footer_finger, group="clocked")
        cell.add(f"PPRE{node}", "pmos", f"DYN{node}", "CLK", "VDD", sizes.precharge, group="clocked")
        cell.add(f"PK{node}", "pmos", f"DYN{node}", "Z", "VDD", sizes.keeper_width, sizes.keeper_length, group="keeper")

    # NAND into Z, the stack's inner nodes ZM (two nodes) or ZM0, ZM1 ...
    inner = ["ZM"] if nodes == 2 else [f"ZM{node}" for node in range(nodes - 1)]
    stack = ["VSS"] + inner + ["Z"]
    for node in range(nodes):
        cell.add(f"NZ{node}", "nmos", stack[node + 1], f"DYN{node}", stack[node], sizes.nmos, group="output")
    for node in range(nodes):
        for finger in range(sizes.pmos_fingers):
            cell.add(f"PZ{node}_{finger}", "pmos", "Z", f"DYN{node}", "VDD", sizes.pmos_finger, group="output")
    return cell.check()


def dmux_split2(legs=16, sizes=SPLIT16):
    return dmux_split(legs, sizes, nodes=2)
