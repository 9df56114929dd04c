"""Stage generator of the split domino: two halves mirrored about the NAND2 in the middle.

Each half is the conventional stage's left end, its legs, footer and precharge. The keepers and
the NAND2 PMOS continue the precharge strip into the middle, and the NAND2's NMOS stack sits
under the gap between the two PMOS groups, where Z rises from its MID wire to the PMOS drains.
"""

import math

from .. import tech
from ..tech import rule, snap
from .dmux import (BREAK, CLK_BAR, CONT_TO_GATE, COVER, DYN_WIRE, HALF_CONT, HALF_GATE, HALF_PAD, HALF_PIN,
                   HALF_WIRE, LOW, MID, N_BOTTOM, N_TOP, P_BOTTOM, P_TOP, PIN_LENGTH, PIN_TRACKS, cover,
                   footer_plan, landing, leg_plan, narrow, stub)
from .sticks import Diffusion, Gate, Layout, Pin, Rect, Strip, row

P_CONTACT = P_BOTTOM + rule("Cnt.c") + HALF_CONT
P_CAP_MAX = 0.80           # PMOS width under the CLK poly that crosses the middle
CLK_TOP = P_BOTTOM + P_CAP_MAX + 2 * rule("Gat.c")
CLK_TOP_HEIGHT = 0.18
DYN_TRACK = PIN_TRACKS[0]
Z_TRACK = PIN_TRACKS[1]
Z_STRAP_TOP = P_CONTACT + HALF_CONT
GAP = rule("M1.b") + HALF_WIRE + COVER   # NAND2 gate to the Z riser between the PMOS groups


def sizes_of(cell):
    size = {device.name: device for device in cell.devices}

    # two nodes only: the stage's middle is closed to Metal1 on both sides, so a second pair of
    # nodes could reach it only through the CLK poly over the top
    nodes = sorted({device.drain for device in cell.devices if device.name.startswith("PPRE")})
    if nodes != ["DYN0", "DYN1"]:
        raise ValueError(f"{cell.name}: the split plan draws the two dynamic nodes DYN0 and DYN1 about a NAND2, not {', '.join(nodes)}")
    half = sum(1 for name in cell.inputs if name.startswith("RS")) // 2
    if half % 2 or half < 2:
        raise ValueError(f"{cell.name}: each half pairs its legs, {half} cannot")
    fingers = sorted(name for name in size if name.startswith("NFOOT0_"))
    pmos = sorted(name for name in size if name.startswith("PZ0_"))
    if not fingers or not pmos:
        raise ValueError(f"{cell.name}: no footer or NAND2 PMOS on DYN0")
    if len(pmos) % 2:
        raise ValueError(f"{cell.name}: the NAND2 PMOS of a node are drawn in pairs around a Z column, not {len(pmos)}")
    pairs = [("PPRE0", "PPRE1"), ("PK0", "PK1"), ("NZ0", "NZ1")]
    pairs += [(name, name.replace("0_", "1_", 1)) for name in fingers + pmos]
    pairs += [(f"{kind}{leg}", f"{kind}{leg + half}") for kind in ("NRS", "ND") for leg in range(half)]
    for left, right in pairs:
        if right not in size or (size[left].width, size[left].length) != (size[right].width, size[right].length):
            raise ValueError(f"{cell.name}: {right} must mirror {left}, as the two halves are drawn alike")
    check_fingers(cell, P_CAP_MAX, "the CLK poly over the middle")
    if size["PPRE0"].width > CLK_TOP - rule("Gat.d") - P_BOTTOM + 1e-9:
        raise ValueError(f"{cell.name}/PPRE0: too wide to meet the CLK poly above it")
    least = Z_STRAP_TOP + rule("M1.b") + COVER + rule("Cnt.c") + HALF_CONT - P_BOTTOM
    if size[pmos[0]].width < least - 1e-9:
        raise ValueError(f"{cell.name}/{pmos[0]}: under {least:.2f} um the VDD contacts come down to the Z strap")
    if size["PK0"].width > 0.30 + 1e-9:
        raise ValueError(f"{cell.name}/PK0: a keeper over 0.30 um would meet the Z strap")
    return size, half, len(fingers), len(pmos)


def footer_strap(shapes, footer, foot):
    """The FOOT strap over a footer's drain columns, and its source columns down to VSS."""
    columns = [column for net, column in footer if net == "FOOT"]
    shapes.metal(columns[0] - COVER, MID - HALF_CONT, columns[-1] + COVER, MID + HALF_CONT, foot)
    for column in columns:
        cover(shapes, column, LOW, foot)
        stub(shapes, column, LOW, MID, foot)
    for net, column in footer:
        if net == "VSS":
            stub(shapes, column, -tech.RAIL_HALF, LOW + HALF_CONT, "VSS", wide=True)


def check_fingers(cell, pmos_limit, under):
    """Every device but the keepers at the least length, each finger within the row, and every
    PMOS but the precharge devices under the CLK poly that crosses them."""
    for device in cell.devices:
        if device.name.startswith("PK"):
            continue
        if abs(device.length - rule("Gat.a")) > 1e-9:
            raise ValueError(f"{cell.name}/{device.name}: the generator draws L = {rule('Gat.a')} only, except for the keepers")
        if device.kind == "pmos" and not device.name.startswith("PPRE") and device.width > pmos_limit + 1e-9:
            raise ValueError(f"{cell.name}/{device.name}: {device.width} um is over the {pmos_limit:g} um that {under} leaves")
        limit = (N_TOP - N_BOTTOM) if device.kind == "nmos" else (P_TOP - P_BOTTOM)
        if device.width > limit + 1e-9:
            raise ValueError(f"{cell.name}/{device.name}: {device.width} um is over the {limit:.2f} um a finger can take in the row")


def plan(cell):
    """x of every column and gate of the left half, the NAND2 stack and the cell width."""
    size, half, fingers, pmos = sizes_of(cell)
    x = {}

    legs, gates = leg_plan(half)
    footer, footer_gates = footer_plan(legs[-1][1] + BREAK, fingers)
    x.update(legs=legs, gates=gates, footer=footer, footer_gates=footer_gates)
    last = footer[-1][1]

    # precharge, keeper: VDD | PPRE | DYN | PK | VDD; the keeper's gate poly drops past the footer's
    # end, the precharge's VDD stub clears the last RS pin, and a footer gate is left for the CLK landing
    keeper = size["PK0"]
    stretch = keeper.length - rule("Gat.a") + 2 * narrow(keeper.width)
    track3_end = gates[-1][0] + PIN_LENGTH / 2
    pk = max(last + HALF_CONT + rule("Cnt.c") + rule("Gat.d") + HALF_PAD + 0.07,
             footer_gates[-1] + HALF_GATE + rule("Gat.b") + HALF_GATE,
             track3_end + rule("M1.b") + HALF_WIRE + 3 * CONT_TO_GATE + stretch / 2,
             footer_gates[0] + HALF_PAD + rule("Gat.b") + HALF_GATE + 2 * CONT_TO_GATE + stretch / 2)
    x["pk"] = snap(pk)
    x["dyn_b"] = x["pk"] - CONT_TO_GATE - stretch / 2
    x["pre"] = x["dyn_b"] - CONT_TO_GATE
    x["vdd_a"] = x["pre"] - CONT_TO_GATE
    x["vdd_k"] = x["pk"] + CONT_TO_GATE + stretch / 2

    # NAND2 PMOS of this node: VDD | P | Z | P | VDD ...; the last one sits GAP from the axis
    column = x["vdd_k"]
    nand = []
    for finger in range(pmos):
        column += CONT_TO_GATE; nand.append(("gate", column))
        column += CONT_TO_GATE
        if finger < pmos - 1:
            nand.append(("Z" if finger % 2 == 0 else "VDD", column))
    x["nand"] = nand
    last_gate = nand[-1][1]

    # width: whole sites, the axis at the middle
    width = math.ceil(2 * (last_gate + GAP) / tech.SITE_WIDTH - 1e-9) * tech.SITE_WIDTH
    x["width"] = snap(width)
    x["axis"] = snap(width / 2)
    return size, half, x


def half(shapes, cell, size, half_legs, x, node, first_leg, pin_clk):
    """One half in left-hand coordinates: legs, footer, clock, precharge and keeper, its NAND2 PMOS."""
    dyn, foot = f"DYN{node}", f"FOOT{node}"
    leg_width = size["NRS0"].width
    poly_bottom = N_BOTTOM - rule("Gat.c")
    cap = rule("Gat.c")

    # leg strip
    items = [Diffusion(column, dyn, anchor="high") if kind == "dyn" else Diffusion(column, foot, rows=2)
             for kind, column in x["legs"]]
    items += [Gate(column, leg_width, f"{kind}{leg + first_leg}", f"N{kind}{leg + first_leg}")
              for column, kind, leg, _ in x["gates"]]
    Strip("n", N_BOTTOM, sorted(items, key=lambda item: item.x)).draw(shapes)

    # leg gates and pins
    for column, kind, leg, track in x["gates"]:
        name = f"{kind}{leg + first_leg}"
        y = PIN_TRACKS[track]
        shapes.gate(column, poly_bottom, y + HALF_PAD, name)
        shapes.pad(column, y, name)
        shapes.pin(name, column - PIN_LENGTH / 2, y - HALF_PIN, column + PIN_LENGTH / 2, y + HALF_PIN, "INPUT")

    # footer strip
    fingers = [name for name in size if name.startswith(f"NFOOT{node}_")]
    footer = []
    for index, (net, column) in enumerate(x["footer"]):
        footer.append(Diffusion(column, foot if net == "FOOT" else "VSS", rows=2 if net == "FOOT" else 1))
        if index < len(x["footer_gates"]):
            footer.append(Gate(x["footer_gates"][index], size[fingers[index]].width, "CLK", fingers[index]))
    Strip("n", N_BOTTOM, footer).draw(shapes)

    # FOOT trunk low over the legs, on to the footer's first column, and the strap over the footer
    foot_columns = [column for kind, column in x["legs"] if kind == "foot"]
    first_foot = x["footer"][0][1]
    shapes.metal(foot_columns[0] - COVER, LOW - HALF_CONT, first_foot + COVER, LOW + HALF_CONT, foot)
    for column in foot_columns:
        stub(shapes, column, LOW, MID, foot)
        cover(shapes, column, MID, foot)
    footer_strap(shapes, x["footer"], foot)

    # DYN trunk above it, on over the footer to the precharge column, then up and along the first track
    dyn_b = x["dyn_b"]
    leg_contact = N_BOTTOM + leg_width - rule("Cnt.c") - HALF_CONT
    dyn_columns = [column for kind, column in x["legs"] if kind == "dyn"]
    shapes.metal(dyn_columns[0] - COVER, DYN_WIRE - HALF_WIRE, dyn_b + HALF_WIRE, DYN_WIRE + HALF_WIRE, dyn)
    for column in dyn_columns:
        shapes.metal(column - COVER, leg_contact - HALF_CONT, column + COVER, DYN_WIRE + HALF_WIRE, dyn)
    stub(shapes, dyn_b, DYN_WIRE - HALF_WIRE, P_CONTACT + COVER, dyn)
    nand_gates = [column for kind, column in x["nand"] if kind == "gate"]
    shapes.metal(dyn_b - HALF_WIRE, DYN_TRACK - HALF_WIRE, nand_gates[-1] + COVER, DYN_TRACK + HALF_WIRE, dyn)

    # precharge strip into the middle: VDD | PPRE | DYN | PK | VDD | P | Z | P | VDD ... up to the axis
    keeper = size[f"PK{node}"]
    pmos = sorted((name for name in size if name.startswith(f"PZ{node}_")), key=lambda name: int(name.split("_")[1]))
    strip = [Diffusion(x["vdd_a"], "VDD", rows=2, anchor="high"), Gate(x["pre"], size[f"PPRE{node}"].width, "CLK", f"PPRE{node}"),
             Diffusion(dyn_b, dyn), Gate(x["pk"], keeper.width, "Z", f"PK{node}", keeper.length),
             Diffusion(x["vdd_k"], "VDD", anchor="high")]
    names = iter(pmos)
    for kind, column in x["nand"]:
        if kind == "gate":
            strip.append(Gate(column, size[pmos[0]].width, dyn, next(names)))
        else:
            strip.append(Diffusion(column, kind, anchor="high" if kind == "VDD" else "low"))
    strip.append(Diffusion(x["axis"], "VDD", anchor="high"))
    p_strip = Strip("p", P_BOTTOM, strip)
    p_strip.draw(shapes)

    # NAND2 PMOS gates down to landings on the DYN track
    p_top = P_BOTTOM + size[pmos[0]].width
    for column in nand_gates:
        shapes.gate(column, DYN_TRACK - HALF_PAD, p_top + cap, dyn)
        shapes.pad(column, DYN_TRACK, dyn)

    # keeper gate down past the footer to a Z landing on the MID row
    top = P_BOTTOM + keeper.width + cap
    shapes.gate(x["pk"], P_BOTTOM - cap, top, "Z", keeper.length)
    shapes.gate(x["pk"], MID - HALF_PAD, P_BOTTOM - cap + 0.01, "Z")
    landing(shapes, x["pk"], MID, "Z")

    # clock: footer gates up to the bar, the precharge gate from the bar to the CLK poly over the middle
    limit = min(dyn_b - HALF_WIRE - rule("M1.b") - COVER, x["pre"] - HALF_GATE - rule("Gat.b") - HALF_PAD)
    pads = [gate for gate in x["footer_gates"] if gate <= limit + 1e-9]
    if not pads:
        raise ValueError(f"{cell.name}: no footer gate left of the DYN riser for the CLK landing")
    bar_left = min(x["footer_gates"][0] - HALF_GATE, min(pads) - HALF_PAD)
    bar_right = max(x["footer_gates"][-1], x["pre"]) + HALF_GATE
    shapes.add("poly", bar_left, CLK_BAR[0], bar_right, CLK_BAR[1], "CLK")
    for gate in x["footer_gates"]:
        shapes.gate(gate, poly_bottom, CLK_BAR[1], "CLK")
    shapes.gate(x["pre"], CLK_BAR[0], CLK_TOP + CLK_TOP_HEIGHT, "CLK")
    if pin_clk:
        for gate in pads:
            shapes.pad(gate, DYN_TRACK, "CLK")
        right = max(pads) + COVER
        left = min(min(pads) - COVER, right - PIN_LENGTH)
        shapes.pin("CLK", left, DYN_TRACK - HALF_PIN, right, DYN_TRACK + HALF_PIN, "INPUT")

    # supply stubs of the precharge strip
    rail_top = tech.ROW_HEIGHT - tech.RAIL_HALF
    for index, item in enumerate(p_strip.items):
        if isinstance(item, Diffusion) and item.net == "VDD":
            rows = p_strip.contact_rows(item, p_strip.height(index))
            stub(shapes, item.x, min(rows) - COVER, rail_top, "VDD")

    # Z drains of the NAND2 PMOS down to the strap on the low contact row
    return [column for kind, column in x["nand"] if kind == "Z"]


def mirrored(rect, width):
    return Rect(rect.layer, width - rect.x2, rect.y1, width - rect.x1, rect.y2, rect.net)


def draw(cell):
    size, half_legs, x = plan(cell)
    width, axis = x["width"], x["axis"]
    shapes = Layout(cell.name, width, ports=cell.ports)
    row(shapes)

    # left half, then the right half drawn the same way and mirrored about the axis
    z_left = half(shapes, cell, size, half_legs, x, 0, 0, True)
    right = Layout(cell.name, width, ports=cell.ports)
    half(right, cell, size, half_legs, x, 1, half_legs, False)
    flipped = {id(rect): mirrored(rect, width) for rect in right.rects}
    shapes.rects += flipped.values()
    shapes.pins += [Pin(pin.name, flipped[id(pin.rect)], pin.direction, pin.use) for pin in right.pins]
    z_columns = z_left + [width - column for column in z_left]

    # NAND2 NMOS stack under the axis: VSS | DYN0 | ZM | DYN1 | Z
    gate_a = x["nand"][-1][1]
    gate_b = width - gate_a
    vss_n = gate_a - CONT_TO_GATE
    z_n = gate_b + CONT_TO_GATE
    Strip("n", N_BOTTOM, [
        Diffusion(vss_n, "VSS"), Gate(gate_a, size["NZ0"].width, "DYN0", "NZ0"),
        Gate(gate_b, size["NZ1"].width, "DYN1", "NZ1"), Diffusion(z_n, "Z", rows=2),
    ]).draw(shapes)
    poly_bottom = N_BOTTOM - rule("Gat.c")
    shapes.gate(gate_a, poly_bottom, DYN_TRACK, "DYN0")
    shapes.gate(gate_b, poly_bottom, DYN_TRACK, "DYN1")
    stub(shapes, vss_n, -tech.RAIL_HALF, LOW + HALF_CONT, "VSS", wide=True)

    # Z: the MID wire from keeper landing to keeper landing over the stack, up at the axis to the
    # PMOS drains' strap, and the pin on the second track over it
    left_keeper, right_keeper = x["pk"], width - x["pk"]
    shapes.metal(left_keeper - COVER, MID - HALF_CONT, right_keeper + COVER, MID + HALF_CONT, "Z")
    cover(shapes, z_n, LOW, "Z")
    stub(shapes, z_n, LOW, MID, "Z")
    strap = P_CONTACT
    shapes.metal(axis - HALF_WIRE, MID - HALF_CONT, axis + HALF_WIRE, strap + HALF_CONT, "Z")
    shapes.metal(min(z_columns) - COVER, strap - HALF_CONT, max(z_columns) + COVER, strap + HALF_CONT, "Z")
    for column in z_columns:
        cover(shapes, column, strap, "Z")
    shapes.pin("Z", axis - PIN_LENGTH / 2, Z_TRACK - HALF_PIN, axis + PIN_LENGTH / 2, Z_TRACK + HALF_PIN, "OUTPUT")

    # CLK poly over the middle, from precharge gate to precharge gate
    shapes.add("poly", x["pre"] - HALF_GATE, CLK_TOP, width - x["pre"] + HALF_GATE, CLK_TOP + CLK_TOP_HEIGHT, "CLK")
    return shapes
