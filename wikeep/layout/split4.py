"""Stage generator of the four-node split domino: two halves of two nodes mirrored about the NAND4.

Each half holds both nodes' footers and legs, then one PMOS strip with their precharge devices,
keepers and NAND4 fingers up to the axis, and the NAND4 stack sits under the fingers next to the
axis. CLK reaches every footer and precharge gate over a poly band at the top of the row.
"""

import math

from .. import tech
from ..tech import rule, snap
from .dmux import (BREAK, CONT_TO_GATE, COVER, DYN_WIRE, HALF_CONT, HALF_GATE, HALF_PAD, HALF_PIN, HALF_WIRE,
                   LEFT_COLUMN, LOW, MID, N_BOTTOM, N_TOP, P_BOTTOM, P_TOP, PIN_LENGTH, PIN_TRACKS, cover, footer_plan,
                   landing, leg_plan, narrow, stub)
from .split import CLK_TOP_HEIGHT, GAP, P_CONTACT, check_fingers, footer_strap, mirrored
from .sticks import Diffusion, Gate, Layout, Pin, Strip, row

NODES = 4
# leg pin bars long enough for a whole Via1 on a Metal2 track at every placement; at
# PIN_MIN_LENGTH a bar must sit on the 0.06 um phase grid to reach every track
BAR = tech.M2_TRACK_PITCH + tech.VIA1_SIZE + 2 * tech.VIA1_ENC_END
DYN_TRACK = PIN_TRACKS[0]
Z_TRACK = PIN_TRACKS[1]
EDGE = rule("Cnt.c") + HALF_CONT

# CLK band just over the landings on the top pin track
CLK_BAND = (PIN_TRACKS[3] + HALF_PAD + rule("Gat.b"), PIN_TRACKS[3] + HALF_PAD + rule("Gat.b") + CLK_TOP_HEIGHT)

# the outer node's poly bus to its NAND4 gates, between the substrate tie and the NMOS
BUS = (tech.SUBTIE_Y[1] + rule("Gat.d"), N_BOTTOM - rule("Gat.d"))

# poly bridge under the PMOS that joins the outer node's NAND4 fingers
BRIDGE = (N_TOP + rule("Gat.d"), P_BOTTOM - rule("Gat.c") - rule("Gat.b"))

# clearance of a landing at DYN_TRACK from a PMOS gate's bottom end, which it passes diagonally
DIAGONAL = rule("Gat.b")


def pin_track(track):
    """Leg pins of leg_plan's tracks 0 and 1 go on track 1, those of tracks 2 and 3 on track 3.

    This leaves track 0 free over the legs for the outer node's DYN. We skip track 2 because gates
    0.40 um apart take different tracks, and their landings on adjacent tracks would come closer
    than Gat.b at the corners.
    """
    return PIN_TRACKS[1] if track < 2 else PIN_TRACKS[3]


def sizes_of(cell):
    size = {device.name: device for device in cell.devices}
    nodes = sorted({device.drain for device in cell.devices if device.name.startswith("PPRE")})
    if nodes != [f"DYN{node}" for node in range(NODES)]:
        raise ValueError(f"{cell.name}: the four-node plan draws DYN0 to DYN3, not {', '.join(nodes)}")
    legs = sum(1 for name in cell.inputs if name.startswith("RS")) // NODES
    if legs % 2 or legs < 2:
        raise ValueError(f"{cell.name}: each node pairs its legs, {legs} cannot")
    fingers = len([name for name in size if name.startswith("NFOOT0_")])
    pmos = len([name for name in size if name.startswith("PZ0_")])
    if not fingers or not pmos:
        raise ValueError(f"{cell.name}: no footer or NAND4 PMOS on DYN0")
    for node in range(NODES):
        if len([name for name in size if name.startswith(f"NFOOT{node}_")]) != fingers:
            raise ValueError(f"{cell.name}: every node must have {fingers} footer fingers, as node 0 has")
        if len([name for name in size if name.startswith(f"PZ{node}_")]) != pmos:
            raise ValueError(f"{cell.name}: every node must have {pmos} NAND4 PMOS fingers, as node 0 has")

    # devices drawn alike must match in size
    groups = [[f"PPRE{node}" for node in range(NODES)], [f"PK{node}" for node in range(NODES)],
              [f"NZ{node}" for node in range(NODES)], [name for name in size if name.startswith(("NRS", "ND"))],
              [name for name in size if name.startswith("NFOOT")], [name for name in size if name.startswith("PZ")]]
    for group in groups:
        if len({(size[name].width, size[name].length) for name in group}) != 1:
            raise ValueError(f"{cell.name}: {', '.join(sorted(group))} must share one size, as they are drawn alike")

    band_gap = CLK_BAND[0] - rule("Gat.c") - rule("Gat.b") - P_BOTTOM
    check_fingers(cell, round(band_gap, 6), "the CLK band")
    if size["PPRE0"].width > CLK_BAND[0] - rule("Gat.d") - P_BOTTOM + 1e-9:
        raise ValueError(f"{cell.name}/PPRE0: too wide to meet the CLK band above it")
    if size["NRS0"].width < MID + HALF_CONT + rule("Cnt.c") - N_BOTTOM - 1e-9:
        raise ValueError(f"{cell.name}/NRS0: legs need two contact rows")
    least = P_CONTACT + HALF_CONT + rule("M1.b") + COVER + rule("Cnt.c") + HALF_CONT - P_BOTTOM
    if size["PZ0_0"].width < least - 1e-9:
        raise ValueError(f"{cell.name}/PZ0_0: under {least:.2f} um the VDD contacts come down to the Z strap")
    return size, legs, fingers, pmos


def reflected(start, fingers):
    """A footer that ends in a FOOT column on the right, next to its legs."""
    columns, gates = footer_plan(0.0, fingers)
    span = columns[-1][1]
    return ([(net, snap(start + span - x)) for net, x in reversed(columns)],
            [snap(start + span - x) for x in reversed(gates)])


def plan(cell):
    """x of every column and gate of the left half and the cell width."""
    size, legs, fingers, pmos = sizes_of(cell)
    x = {}

    # outer footer, outer legs, inner footer, inner legs
    start = LEFT_COLUMN
    for side in ("outer", "inner"):
        footer, footer_gates = reflected(start, fingers)
        columns, gates = leg_plan(legs, footer[-1][1] + BREAK)
        x[side] = {"footer": footer, "footer_gates": footer_gates, "legs": columns, "gates": gates}
        start = columns[-1][1] + BREAK
    last = x["inner"]["legs"][-1][1]
    last_gate = x["inner"]["gates"][-1][0]

    # the outer DYN's landing just past the inner legs, its poly dropping to the bus
    x["drop"] = snap(last + EDGE + rule("Gat.d") + HALF_GATE)

    # precharge strip: VDD | PPRE | DYN | PK | VDD for each node; the first VDD stub clears the
    # last pin, and the outer precharge gate clears the landing
    keeper = size["PK0"]
    stretch = keeper.length - rule("Gat.a") + 2 * narrow(keeper.width)
    pin_end = last_gate + BAR / 2
    pre = max(pin_end + rule("M1.b") + HALF_WIRE + CONT_TO_GATE,
              x["drop"] + HALF_PAD + DIAGONAL + HALF_GATE)
    x["vdd_a"] = snap(pre - CONT_TO_GATE)
    column = x["vdd_a"]
    for side in ("outer", "inner"):
        x[side]["pre"] = column + CONT_TO_GATE
        x[side]["dyn"] = x[side]["pre"] + CONT_TO_GATE
        x[side]["pk"] = x[side]["dyn"] + CONT_TO_GATE + stretch / 2
        x[side]["vdd"] = x[side]["pk"] + CONT_TO_GATE + stretch / 2
        column = x[side]["vdd"]

    # NAND4 PMOS: the outer node's fingers, then the inner node's, Z and VDD columns between
    nand = []
    for finger in range(2 * pmos):
        column += CONT_TO_GATE
        nand.append(("gate", column, "outer" if finger < pmos else "inner"))
        column += CONT_TO_GATE
        if finger < 2 * pmos - 1:
            nand.append(("Z" if finger % 2 == 0 else "VDD", column, None))
    x["nand"] = nand
    gates = [column for kind, column, _ in nand if kind == "gate"]
    x["nz_outer"], x["nz_inner"] = gates[pmos - 1], gates[pmos]

    width = math.ceil(2 * (gates[-1] + GAP) / tech.SITE_WIDTH - 1e-9) * tech.SITE_WIDTH
    x["width"] = snap(width)
    x["axis"] = snap(width / 2)
    return size, legs, x


def footer(shapes, size, part, node, clock_pin):
    """A footer left of its legs, with its gates up to the CLK band."""
    foot = f"FOOT{node}"
    fingers = [name for name in size if name.startswith(f"NFOOT{node}_")]
    items = []
    for index, (net, column) in enumerate(part["footer"]):
        items.append(Diffusion(column, foot if net == "FOOT" else "VSS", rows=2 if net == "FOOT" else 1))
        if index < len(part["footer_gates"]):
            items.append(Gate(part["footer_gates"][index], size[fingers[index]].width, "CLK", fingers[index]))
    Strip("n", N_BOTTOM, items).draw(shapes)

    for gate in part["footer_gates"]:
        shapes.gate(gate, N_BOTTOM - rule("Gat.c"), CLK_BAND[1], "CLK")
    footer_strap(shapes, part["footer"], foot)

    if clock_pin:
        gates = part["footer_gates"]
        for gate in gates:
            shapes.pad(gate, DYN_TRACK, "CLK")
        left, right = gates[0] - COVER, gates[-1] + COVER
        if right - left < BAR:
            right = left + BAR
        shapes.pin("CLK", left, DYN_TRACK - HALF_PIN, right, DYN_TRACK + HALF_PIN, "INPUT")


def legs(shapes, size, part, node):
    """A node's leg strip with its pins, FOOT trunk from its footer and DYN trunk."""
    dyn, foot = f"DYN{node}", f"FOOT{node}"
    leg_width = size["NRS0"].width
    first_leg = node * len(part["gates"]) // 2
    items = [Diffusion(column, dyn, anchor="high") if kind == "dyn" else Diffusion(column, foot, rows=2)
             for kind, column in part["legs"]]
    items += [Gate(column, leg_width, f"{kind}{leg + first_leg}", f"N{kind}{leg + first_leg}")
              for column, kind, leg, _ in part["gates"]]
    Strip("n", N_BOTTOM, sorted(items, key=lambda item: item.x)).draw(shapes)

    for column, kind, leg, track in part["gates"]:
        name = f"{kind}{leg + first_leg}"
        y = pin_track(track)
        shapes.gate(column, N_BOTTOM - rule("Gat.c"), y + HALF_PAD, name)
        shapes.pad(column, y, name)
        shapes.pin(name, column - BAR / 2, y - HALF_PIN, column + BAR / 2, y + HALF_PIN, "INPUT")

    foot_columns = [column for kind, column in part["legs"] if kind == "foot"]
    shapes.metal(part["footer"][-1][1] - COVER, LOW - HALF_CONT, foot_columns[-1] + COVER, LOW + HALF_CONT, foot)
    for column in foot_columns:
        stub(shapes, column, LOW, MID, foot)
        cover(shapes, column, MID, foot)

    leg_contact = N_BOTTOM + leg_width - rule("Cnt.c") - HALF_CONT
    dyn_columns = [column for kind, column in part["legs"] if kind == "dyn"]
    for column in dyn_columns:
        shapes.metal(column - COVER, leg_contact - HALF_CONT, column + COVER, DYN_WIRE + HALF_WIRE, dyn)
    return dyn_columns


def half(shapes, size, x, outer, inner, clock_pin):
    """One half in left-hand coordinates, outer node at the cell edge; the NAND4 stack is drawn apart."""
    dyn_outer, dyn_inner = f"DYN{outer}", f"DYN{inner}"
    cap = rule("Gat.c")

    # footers and legs of both nodes
    footer(shapes, size, x["outer"], outer, clock_pin)
    footer(shapes, size, x["inner"], inner, False)
    outer_columns = legs(shapes, size, x["outer"], outer)
    inner_columns = legs(shapes, size, x["inner"], inner)

    # outer DYN: trunk, up at its last column to the DYN track, over the inner quarter to the
    # landing and on to its precharge column
    drop, dyn_a = x["drop"], x["outer"]["dyn"]
    shapes.metal(outer_columns[0] - COVER, DYN_WIRE - HALF_WIRE, outer_columns[-1] + COVER, DYN_WIRE + HALF_WIRE, dyn_outer)
    stub(shapes, outer_columns[-1], DYN_WIRE, DYN_TRACK, dyn_outer)
    shapes.metal(outer_columns[-1] - HALF_WIRE, DYN_TRACK - HALF_WIRE, dyn_a + HALF_WIRE, DYN_TRACK + HALF_WIRE, dyn_outer)
    landing(shapes, drop, DYN_TRACK, dyn_outer)
    stub(shapes, dyn_a, DYN_TRACK - HALF_WIRE, P_CONTACT + COVER, dyn_outer)

    # inner DYN: trunk on to its precharge column, then up and along the DYN track to its NAND4 fingers
    dyn_b = x["inner"]["dyn"]
    inner_gates = [column for kind, column, side in x["nand"] if kind == "gate" and side == "inner"]
    outer_gates = [column for kind, column, side in x["nand"] if kind == "gate" and side == "outer"]
    shapes.metal(inner_columns[0] - COVER, DYN_WIRE - HALF_WIRE, dyn_b + HALF_WIRE, DYN_WIRE + HALF_WIRE, dyn_inner)
    stub(shapes, dyn_b, DYN_WIRE - HALF_WIRE, P_CONTACT + COVER, dyn_inner)
    shapes.metal(dyn_b - HALF_WIRE, DYN_TRACK - HALF_WIRE, inner_gates[-1] + COVER, DYN_TRACK + HALF_WIRE, dyn_inner)

    # PMOS strip from the first precharge to the axis
    strip = [Diffusion(x["vdd_a"], "VDD", rows=2, anchor="high")]
    for side, node in (("outer", outer), ("inner", inner)):
        part = x[side]
        keeper = size[f"PK{node}"]
        strip += [Gate(part["pre"], size[f"PPRE{node}"].width, "CLK", f"PPRE{node}"), Diffusion(part["dyn"], f"DYN{node}"),
                  Gate(part["pk"], keeper.width, "Z", f"PK{node}", keeper.length),
                  Diffusion(part["vdd"], "VDD", anchor="high")]
    names = {side: iter(sorted((name for name in size if name.startswith(f"PZ{node}_")), key=lambda name: int(name.split("_")[1])))
             for side, node in (("outer", outer), ("inner", inner))}
    for kind, column, side in x["nand"]:
        if kind == "gate":
            name = next(names[side])
            strip.append(Gate(column, size[name].width, f"DYN{outer if side == 'outer' else inner}", name))
        else:
            strip.append(Diffusion(column, kind, anchor="high" if kind == "VDD" else "low"))
    strip.append(Diffusion(x["axis"], "VDD", anchor="high"))
    p_strip = Strip("p", P_BOTTOM, strip)
    p_strip.draw(shapes)
    p_top = {item.device: P_BOTTOM + item.width for item in p_strip.items if isinstance(item, Gate)}

    # precharge gates up to the CLK band, keeper gates down to Z landings on the MID row
    for side, node in (("outer", outer), ("inner", inner)):
        part = x[side]
        shapes.gate(part["pre"], P_BOTTOM - cap, CLK_BAND[1], "CLK")
        keeper = size[f"PK{node}"]
        shapes.gate(part["pk"], P_BOTTOM - cap, p_top[f"PK{node}"] + cap, "Z", keeper.length)
        shapes.gate(part["pk"], MID - HALF_PAD, P_BOTTOM - cap + 0.01, "Z")
        landing(shapes, part["pk"], MID, "Z")

    # outer NAND4 fingers: bridged under the PMOS, the last one down through its stack gate to
    # the bus, which the outer DYN's landing reaches in poly under the inner node's wiring
    top = max(p_top[name] for name in p_top if name.startswith("PZ")) + cap
    for column in outer_gates[:-1]:
        shapes.gate(column, BRIDGE[0], top, dyn_outer)
    shapes.add("poly", outer_gates[0] - HALF_GATE, BRIDGE[0], outer_gates[-1] + HALF_GATE, BRIDGE[1], dyn_outer)
    shapes.gate(outer_gates[-1], BUS[0], top, dyn_outer)
    shapes.add("poly", drop - HALF_GATE, BUS[0], outer_gates[-1] + HALF_GATE, BUS[1], dyn_outer)
    shapes.gate(drop, BUS[0], DYN_TRACK, dyn_outer)

    # inner NAND4 fingers: landings on the DYN track, the first one down through its stack gate
    for column in inner_gates:
        shapes.pad(column, DYN_TRACK, dyn_inner)
        bottom = N_BOTTOM - cap if column == inner_gates[0] else DYN_TRACK - HALF_PAD
        shapes.gate(column, bottom, top, dyn_inner)

    # CLK band from the first footer gate to the axis
    first = x["outer"]["footer_gates"][0]
    shapes.add("poly", first - HALF_GATE, CLK_BAND[0], x["axis"], CLK_BAND[1], "CLK")

    # supply stubs of the PMOS strip
    rail_top = tech.ROW_HEIGHT - tech.RAIL_HALF
    for index, item in enumerate(p_strip.items):
        if isinstance(item, Diffusion) and item.net == "VDD":
            rows = p_strip.contact_rows(item, p_strip.height(index))
            stub(shapes, item.x, min(rows) - COVER, rail_top, "VDD")

    return [column for kind, column, _ in x["nand"] if kind == "Z"]


def draw(cell):
    size, _, x = plan(cell)
    width, axis = x["width"], x["axis"]
    shapes = Layout(cell.name, width, ports=cell.ports)
    row(shapes)

    # left half with nodes 0 and 1, the right half with nodes 3 and 2 drawn alike and mirrored
    z_left = half(shapes, size, x, 0, 1, True)
    right = Layout(cell.name, width, ports=cell.ports)
    half(right, size, x, 3, 2, False)
    flipped = {id(rect): mirrored(rect, width) for rect in right.rects}
    shapes.rects += flipped.values()
    shapes.pins += [Pin(pin.name, flipped[id(pin.rect)], pin.direction, pin.use) for pin in right.pins]
    z_columns = z_left + [width - column for column in z_left]

    # NAND4 stack under the fingers next to the axis: VSS | DYN0 | DYN1 | DYN2 | DYN3 | Z
    gates = [x["nz_outer"], x["nz_inner"], width - x["nz_inner"], width - x["nz_outer"]]
    vss, z = gates[0] - CONT_TO_GATE, gates[-1] + CONT_TO_GATE
    stack = [Diffusion(vss, "VSS")]
    stack += [Gate(gate, size[f"NZ{node}"].width, f"DYN{node}", f"NZ{node}") for node, gate in enumerate(gates)]
    stack.append(Diffusion(z, "Z", rows=2))
    Strip("n", N_BOTTOM, stack).draw(shapes)
    stub(shapes, vss, -tech.RAIL_HALF, LOW + HALF_CONT, "VSS", wide=True)

    # Z: the MID wire from keeper landing to keeper landing over the stack, up at the axis to the
    # PMOS drains' strap, and the pin on the second track over it
    left_keeper = x["outer"]["pk"]
    shapes.metal(left_keeper - COVER, MID - HALF_CONT, width - left_keeper + COVER, MID + HALF_CONT, "Z")
    cover(shapes, z, LOW, "Z")
    stub(shapes, z, LOW, MID, "Z")
    shapes.metal(axis - HALF_WIRE, MID - HALF_CONT, axis + HALF_WIRE, P_CONTACT + HALF_CONT, "Z")
    shapes.metal(min(z_columns) - COVER, P_CONTACT - HALF_CONT, max(z_columns) + COVER, P_CONTACT + HALF_CONT, "Z")
    for column in z_columns:
        cover(shapes, column, P_CONTACT, "Z")
    shapes.pin("Z", axis - PIN_LENGTH / 2, Z_TRACK - HALF_PIN, axis + PIN_LENGTH / 2, Z_TRACK + HALF_PIN, "OUTPUT")
    return shapes
