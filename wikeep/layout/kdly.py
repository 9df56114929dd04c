"""Placement plan of the keeper-time delay, three inverters from CLK to CLKD_N."""

import math

from .. import tech
from ..tech import rule, snap
from .dmux import N_BOTTOM, N_TOP, P_BOTTOM, P_TOP, PIN_LENGTH, PIN_TRACKS, stub
from .sticks import END_CAP, HALF_CONT, PAD, Diffusion, Gate, Layout, Strip, row

# name: kind, drain, gate, source
PLAN = {
    "NS1": ("nmos", "X1", "CLK", "VSS"),
    "PS1": ("pmos", "X1", "CLK", "VDD"),
    "NS2": ("nmos", "X2", "X1", "VSS"),
    "PS2": ("pmos", "X2", "X1", "VDD"),
    "NS30": ("nmos", "CLKD_N", "X2", "VSS"),
    "NS31": ("nmos", "CLKD_N", "X2", "VSS"),
    "PS30": ("pmos", "CLKD_N", "X2", "VDD"),
    "PS31": ("pmos", "CLKD_N", "X2", "VDD"),
}

# width budget of the delay line, in sites
MAX_SITES = 12

GRID = tech.GRID
HALF_WIRE = rule("M1.a") / 2
HALF_PIN = tech.PIN_HEIGHT / 2
HALF_PAD = PAD / 2
COVER = HALF_CONT + END_CAP
SPACE = rule("M1.b")
CONT_ROW = rule("Cnt.a") + rule("Cnt.b")
EDGE = rule("Cnt.c") + HALF_CONT
CONTACT_HEIGHT = 2 * EDGE
BREAK = 2 * EDGE + rule("Act.b")
# half of Act.b to the neighbour, and the PMOS implant inside the template's 0.07 um overhang
SIDE = EDGE + max(rule("Act.b") / 2, rule("pSD.c") - tech.PSD_OVERHANG)
MARGIN = rule("M1.b") / 2
MAX_ROWS = 4

# wiring levels between and over the strips
LANDING = PIN_TRACKS[0]
LOW_WAY = 3 * tech.M1_TRACK_PITCH
HIGH_WAY = PIN_TRACKS[1]
LANDING_CLEAR = max(rule("Cnt.e") + HALF_CONT, rule("Gat.d") + HALF_PAD)
BRIDGE = 0.15


def up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def devices(cell):
    size = {device.name: device for device in cell.devices}
    missing = [name for name in PLAN if name not in size]
    if missing:
        raise ValueError(f"{cell.name}: the delay plan needs the devices {missing}")
    extra = sorted(set(size) - set(PLAN))
    if extra:
        raise ValueError(f"{cell.name}: the delay plan has no place for {extra}")
    for name, (kind, drain, gate, source) in PLAN.items():
        device = size[name]
        if (device.kind, device.drain, device.gate, device.source) != (kind, drain, gate, source):
            raise ValueError(f"{cell.name}/{name}: the delay plan draws it as {kind} {drain} {gate} {source}")
        limit = N_TOP - N_BOTTOM if kind == "nmos" else P_TOP - P_BOTTOM
        if device.width > limit + 1e-9:
            raise ValueError(f"{cell.name}/{name}: {device.width} um is over the {limit:.2f} um a finger can take in the row")
        for value, what in ((device.width, "W"), (device.length, "L")):
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise ValueError(f"{cell.name}/{name}: {what} = {value} um is off the {GRID} um grid")
    return size


def reach(*pair):
    """Contact column to the centre of a gate line, set by its longer and its narrower device."""
    narrow = rule("Gat.d") + rule("Cnt.c") - rule("Cnt.f") if min(d.width for d in pair) < CONTACT_HEIGHT - 1e-9 else 0.0
    return rule("Cnt.f") + HALF_CONT + max(d.length for d in pair) / 2 + narrow


def segment(x, length):
    """Left and right edge of one gate, on the grid and within 2.5 nm of centre x."""
    left = down(x - length / 2)
    return left, round(left + length, 3)


def gate(x, device):
    left, right = segment(x, device.length)
    return Gate((left + right) / 2, device.width, device.gate, device.name, device.length)


def rows_up(bottom, ceiling):
    """Contacts stacked from a strip's bottom whose Metal1 stays under ceiling."""
    return int((ceiling - COVER - bottom - EDGE) / CONT_ROW + 1e-6) + 1


def rows_down(top, floor):
    return int((top - EDGE - COVER - floor) / CONT_ROW + 1e-6) + 1


def place(layout, kind, y0, items):
    strip = Strip(kind, y0, items)
    strip.draw(layout)


def hang(layout, items):
    """A PMOS strip aligned to P_TOP: drawn upside down from -P_TOP, then flipped.

    Contact anchors read upside down too, so "low" puts a column's contacts at the top.
    """
    scratch = Layout(layout.name, layout.width)
    place(scratch, "p", -P_TOP, items)
    for rect in scratch.rects:
        layout.add(rect.layer, rect.x1, -rect.y2, rect.x2, -rect.y1, rect.net)


def cuts(layout, kind, x):
    """Centres of the contacts drawn in one column, bottom to top."""
    return sorted(round((r.y1 + r.y2) / 2, 3) for r in layout.of(kind) if abs((r.x1 + r.x2) / 2 - x) < GRID)


def line(layout, x, n, p, split):
    """One gate line: its NMOS part up to split, its PMOS part from there, each at its own length."""
    cap = rule("Gat.c")
    for device, y1, y2 in ((n, N_BOTTOM - cap, split), (p, split, P_TOP + cap)):
        left, right = segment(x, device.length)
        layout.add("poly", left, y1, right, y2, device.gate)


def draw(cell):
    size = devices(cell)
    ns1, ps1, ns2, ps2 = (size[name] for name in ("NS1", "PS1", "NS2", "PS2"))
    fingers = [(size[f"NS3{k}"], size[f"PS3{k}"]) for k in range(2)]

    # columns and gate lines, left to right:
    # X1 | CLK | VSS | X1 | X2 ,  VSS | X2 | CLKD_N | X2 | VSS
    first = reach(ns1, ps1)
    x1_column = up(max(SIDE, MARGIN + PIN_LENGTH / 2 + GRID - first))
    clk_gate = x1_column + first
    clk_landing = down(clk_gate)
    supply_a = round(x1_column + 2 * first, 3)

    # the X1 riser on the second gate line keeps M1.b to the CLK bar
    second = reach(ns2, ps2)
    start = up(max(supply_a, clk_landing + PIN_LENGTH / 2 + SPACE + HALF_WIRE + GRID - second))
    x1_gate = start + second
    x1_landing = down(x1_gate)
    x2_column = up(max(start + 2 * second, x1_landing + 2 * HALF_WIRE + SPACE))

    supply_b = round(x2_column + BREAK, 3)
    (n30, p30), (n31, p31) = fingers
    out_gates = [supply_b + reach(n30, p30)]
    out_column = round(supply_b + 2 * reach(n30, p30), 3)
    out_gates.append(out_column + reach(n31, p31))
    supply_c = round(out_column + 2 * reach(n31, p31), 3)

    # the X2 landing moves left off its gate where the CLKD_N riser would crowd it
    x2_landing = min(down(out_gates[0]), round(out_column - HALF_WIRE - SPACE - COVER, 3))

    sites = math.ceil((supply_c + SIDE) / tech.SITE_WIDTH - 1e-6)
    if sites > MAX_SITES:
        raise ValueError(
            f"{cell.name}: L = {ns1.length} um on NS1 and {ps2.length} um on PS2 need {sites * tech.SITE_WIDTH:.2f} um, "
            f"over the {MAX_SITES} sites ({MAX_SITES * tech.SITE_WIDTH:.2f} um) of the delay plan")
    shapes = Layout(cell.name, snap(sites * tech.SITE_WIDTH), ports=cell.ports)
    row(shapes)

    # contact rows that leave room for the wiring levels
    clk_bar = (LANDING - HALF_PIN, LANDING + HALF_PIN)
    out_bar = (HIGH_WAY - HALF_PIN, HIGH_WAY + HALF_PIN)
    x1_rows_n = rows_up(N_BOTTOM, LOW_WAY + HALF_WIRE)
    x1_rows_p = rows_down(P_TOP, HIGH_WAY - HALF_WIRE)
    vss_rows = rows_up(N_BOTTOM, LOW_WAY - HALF_WIRE - SPACE)
    vdd_rows = rows_down(P_TOP, HIGH_WAY + HALF_WIRE + SPACE)
    out_vdd_rows = rows_down(P_TOP, out_bar[1] + SPACE)

    # strips: NMOS on N_BOTTOM, PMOS hung from P_TOP
    place(shapes, "n", N_BOTTOM, [
        Diffusion(x1_column, "X1", rows=x1_rows_n), gate(clk_gate, ns1),
        Diffusion(supply_a, "VSS", rows=vss_rows), gate(x1_gate, ns2),
        Diffusion(x2_column, "X2", rows=MAX_ROWS),
    ])
    hang(shapes, [
        Diffusion(x1_column, "X1", rows=x1_rows_p), gate(clk_gate, ps1),
        Diffusion(supply_a, "VDD", rows=vdd_rows), gate(x1_gate, ps2),
        Diffusion(x2_column, "X2", rows=MAX_ROWS),
    ])
    place(shapes, "n", N_BOTTOM, [
        Diffusion(supply_b, "VSS", rows=MAX_ROWS), gate(out_gates[0], n30),
        Diffusion(out_column, "CLKD_N", rows=MAX_ROWS), gate(out_gates[1], n31),
        Diffusion(supply_c, "VSS", rows=MAX_ROWS),
    ])
    hang(shapes, [
        Diffusion(supply_b, "VDD", rows=out_vdd_rows), gate(out_gates[0], p30),
        Diffusion(out_column, "CLKD_N", rows=MAX_ROWS), gate(out_gates[1], p31),
        Diffusion(supply_c, "VDD", rows=out_vdd_rows),
    ])

    # X2 level in the output stage's gap, over the VSS contacts and under the CLKD_N bar
    n_top = N_BOTTOM + max(n.width for n, _ in fingers)
    p_bottom = P_TOP - max(p.width for _, p in fingers)
    vss_top = cuts(shapes, "ndc", supply_b)[-1] + COVER
    x2_level = up(max(n_top + LANDING_CLEAR, vss_top + SPACE + HALF_CONT))
    if x2_level > min(p_bottom - LANDING_CLEAR, out_bar[0] - SPACE - HALF_CONT) + 1e-9:
        raise ValueError(f"{cell.name}: no room for the X2 landing between the output fingers")

    # gate lines and landings
    line(shapes, clk_gate, ns1, ps1, LANDING)
    line(shapes, x1_gate, ns2, ps2, LANDING)
    for x, (n, p) in zip(out_gates, fingers):
        line(shapes, x, n, p, x2_level)
    shapes.pad(clk_landing, LANDING, "CLK")
    shapes.pad(x1_landing, LANDING, "X1")
    shapes.pad(x2_landing, x2_level, "X2")
    right = segment(out_gates[1], max(n31.length, p31.length))[1]
    shapes.add("poly", x2_landing, x2_level - BRIDGE / 2, right, x2_level + BRIDGE / 2, "X2")

    # CLK
    shapes.pin("CLK", clk_landing - PIN_LENGTH / 2, clk_bar[0], clk_landing + PIN_LENGTH / 2, clk_bar[1], "INPUT")

    # X1 passes the CLK bar below and above, then rises on its gate line
    n_cuts = cuts(shapes, "ndc", x1_column)
    p_cuts = cuts(shapes, "pdc", x1_column)
    stub(shapes, x1_column, n_cuts[0] - COVER, LOW_WAY + HALF_WIRE, "X1")
    stub(shapes, x1_column, HIGH_WAY - HALF_WIRE, p_cuts[-1] + COVER, "X1")
    for level in (LOW_WAY, HIGH_WAY):
        shapes.metal(x1_column - HALF_WIRE, level - HALF_WIRE, x1_landing + HALF_WIRE, level + HALF_WIRE, "X1")
    stub(shapes, x1_landing, LOW_WAY - HALF_WIRE, HIGH_WAY + HALF_WIRE, "X1")

    # X2
    n_cuts = cuts(shapes, "ndc", x2_column)
    p_cuts = cuts(shapes, "pdc", x2_column)
    stub(shapes, x2_column, n_cuts[0] - COVER, p_cuts[-1] + COVER, "X2")
    shapes.metal(x2_column - HALF_WIRE, x2_level - HALF_CONT, x2_landing + COVER, x2_level + HALF_CONT, "X2")

    # CLKD_N riser and bar over the output PMOS
    n_cuts = cuts(shapes, "ndc", out_column)
    p_cuts = cuts(shapes, "pdc", out_column)
    stub(shapes, out_column, n_cuts[0] - COVER, p_cuts[-1] + COVER, "CLKD_N")
    shapes.pin("CLKD_N", out_column - PIN_LENGTH / 2, out_bar[0], out_column + PIN_LENGTH / 2, out_bar[1], "OUTPUT")

    # supply stubs
    for column in (supply_a, supply_b, supply_c):
        stub(shapes, column, -tech.RAIL_HALF, cuts(shapes, "ndc", column)[-1] + COVER, "VSS", wide=True)
        stub(shapes, column, cuts(shapes, "pdc", column)[0] - COVER, tech.ROW_HEIGHT - tech.RAIL_HALF, "VDD", wide=True)

    return shapes
