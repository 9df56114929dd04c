"""The keeper-time delay: CLKD_N, an inverted copy of CLK delayed by T_keeper."""

from dataclasses import dataclass

from ..circuit import Cell


@dataclass(frozen=True)
class Delay:
    """Three inverters, skewed so that CLKD_N falls late and rises early (um).

    The first stage pulls down through a long NMOS and the second pulls up through a long PMOS,
    so T_keeper (CLK rising to CLKD_N falling) comes from two long devices, while the rising
    CLKD_N passes two short ones. The last stage drives eight CLKD_N pins and their wire.
    """

    length: float = 0.60          # NS1 and PS2, the devices that set T_keeper; keeper split study
    slow_n: float = 0.30
    fast_p: float = 0.60
    fast_n: float = 0.60
    slow_p: float = 0.60
    drive_n: float = 0.96         # one of two fingers
    drive_p: float = 1.24         # one of two fingers


KDLY = Delay()

# max_capacitance: eight CLKD_N pins and about 300 um of route, at the signal wire capacitance of
# the flow's ihp-sg13g2 platform (setRC.tcl, set_wire_rc -signal, 1.73072e-4 pF/um)
FANOUT = 8
WIRE_UM = 300
WIRE_PF_PER_UM = 1.73072e-4
PIN_PF_ALLOWANCE = 0.0015      # the extracted CLKD_N pin of wikeep_dmux16_cond_1 takes 1.40 fF at tt
MAX_CAPACITANCE_PF = 0.065


def kdly(sizes=KDLY):
    cell = Cell("wikeep_kdly_1", ["CLK"], ["CLKD_N"], {"CLKD_N": "!CLK"}, plan="delay")
    cell.add("NS1", "nmos", "X1", "CLK", "VSS", sizes.slow_n, sizes.length)
    cell.add("PS1", "pmos", "X1", "CLK", "VDD", sizes.fast_p)
    cell.add("NS2", "nmos", "X2", "X1", "VSS", sizes.fast_n)
    cell.add("PS2", "pmos", "X2", "X1", "VDD", sizes.slow_p, sizes.length)
    for finger in range(2):
        cell.add(f"NS3{finger}", "nmos", "CLKD_N", "X2", "VSS", sizes.drive_n)
    for finger in range(2):
        cell.add(f"PS3{finger}", "pmos", "CLKD_N", "X2", "VDD", sizes.drive_p)
    return cell.check()
