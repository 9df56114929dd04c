"""Footed domino RS/D multiplexers."""

from ..circuit import Cell

# Provisional sizes (um). The keeper, keeper inverter and output stage are
# placeholders until the keeper sizing study sets them.
LEG_WIDTH = 0.64
FOOTER_FINGER = 0.64
PRECHARGE_WIDTH = 0.80
KEEPER_WIDTH = 0.30
KEEPER_LENGTH = 0.13
KEEPER_INV_N = 0.30
KEEPER_INV_P = 0.30
OUTPUT_N_FINGER = 0.30
OUTPUT_P_FINGER = 1.10


def function(legs):
    return " | ".join(f"RS{leg}&D{leg}" for leg in range(legs))


def dmux_conv(legs=16):
    name = f"wikeep_dmux{legs}_conv_1"
    inputs = ["CLK"] + [f"RS{leg}" for leg in range(legs)] + [f"D{leg}" for leg in range(legs)]
    cell = Cell(name, inputs, ["Z"], {"Z": function(legs)}, precharge="!CLK")

    # legs, RS next to DYN
    for leg in range(legs):
        cell.add(f"NRS{leg}", "nmos", "DYN", f"RS{leg}", f"X{leg}", LEG_WIDTH)
        cell.add(f"ND{leg}", "nmos", f"X{leg}", f"D{leg}", "FOOT", LEG_WIDTH)

    # clocked devices
    cell.add("NFOOT0", "nmos", "FOOT", "CLK", "VSS", FOOTER_FINGER)
    cell.add("NFOOT1", "nmos", "FOOT", "CLK", "VSS", FOOTER_FINGER)
    cell.add("PPRE", "pmos", "DYN", "CLK", "VDD", PRECHARGE_WIDTH)

    # keeper loop
    cell.add("PK0", "pmos", "DYN", "KB", "VDD", KEEPER_WIDTH, KEEPER_LENGTH)
    cell.add("NKI", "nmos", "KB", "DYN", "VSS", KEEPER_INV_N)
    cell.add("PKI", "pmos", "KB", "DYN", "VDD", KEEPER_INV_P)

    # skewed output inverter
    cell.add("NOUT0", "nmos", "Z", "DYN", "VSS", OUTPUT_N_FINGER)
    cell.add("NOUT1", "nmos", "Z", "DYN", "VSS", OUTPUT_N_FINGER)
    cell.add("POUT0", "pmos", "Z", "DYN", "VDD", OUTPUT_P_FINGER)
    cell.add("POUT1", "pmos", "Z", "DYN", "VDD", OUTPUT_P_FINGER)
    return cell.check()
