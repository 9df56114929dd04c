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


def dmux_conv(legs=16, sizes=CONV16):
    name = f"wikeep_dmux{legs}_conv_1"
    inputs = ["CLK"] + [f"RS{leg}" for leg in range(legs)] + [f"D{leg}" for leg in range(legs)]
    cell = Cell(name, inputs, ["Z"], {"Z": function(legs)}, precharge="!CLK",
                legal=at_most_one([f"RS{leg}" for leg in range(legs)]))

    # legs, RS next to DYN
    for leg in range(legs):
        cell.add(f"NRS{leg}", "nmos", "DYN", f"RS{leg}", f"X{leg}", sizes.leg)
        cell.add(f"ND{leg}", "nmos", f"X{leg}", f"D{leg}", "FOOT", sizes.leg)

    # clocked devices
    for finger in range(sizes.footer_fingers):
        cell.add(f"NFOOT{finger}", "nmos", "FOOT", "CLK", "VSS", sizes.footer_finger)
    cell.add("PPRE", "pmos", "DYN", "CLK", "VDD", sizes.precharge)

    # keeper loop
    cell.add("PK0", "pmos", "DYN", "KB", "VDD", sizes.keeper_width, sizes.keeper_length)
    cell.add("NKI", "nmos", "KB", "DYN", "VSS", sizes.keeper_inv_n)
    cell.add("PKI", "pmos", "KB", "DYN", "VDD", sizes.keeper_inv_p)

    # skewed output inverter
    for finger in range(2):
        cell.add(f"NOUT{finger}", "nmos", "Z", "DYN", "VSS", sizes.output_n_finger)
    for finger in range(2):
        cell.add(f"POUT{finger}", "pmos", "Z", "DYN", "VDD", sizes.output_p_finger)
    return cell.check()
