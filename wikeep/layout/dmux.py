"""Placement plan of the footed domino multiplexers.

The legs form one NMOS strip as tall as the row allows under the NWell. FOOT contacts low
and DYN high, each joined by a Metal1 trunk over the diffusion. The footer sits at the right
end of the strip, under the precharge device, so the clock stays local to the right end.
RS and D pins are Metal1 bars on four tracks above the legs.
"""

import math

from .. import tech
from ..tech import rule, snap
from .sticks import CONT_TO_GATE, END_CAP, HALF_CONT, HALF_GATE, PAD, Diffusion, Gate, Layout, Strip, row

# vertical plan (um)
N_BOTTOM = 0.48           # pSD.j: 0.30 from the substrate tie's pSD at 0.18
N_TOP = tech.NWELL_Y[0] - rule("NW.d")
P_BOTTOM = tech.NWELL_Y[0] + rule("NW.c")
P_TOP = tech.NWTIE_Y[0] - rule("pSD.i") - rule("pSD.d1")
PIN_TRACKS = (1.68, 2.10, 2.52, 2.94)
PIN_LENGTH = 0.90
LEG_GAP = 0.40            # RS to D over the uncontacted inner node
WIDE_GAP = 0.40           # contact to gate where a Metal1 stub must clear a poly landing
BREAK = 2 * (rule("Cnt.c") + HALF_CONT) + rule("Act.b")
LEFT_COLUMN = 0.40        # first DYN column; the RS0 bar keeps 0.2 um from the cell edge

CONT_ROW = rule("Cnt.a") + rule("Cnt.b")
LOW = N_BOTTOM + rule("Cnt.c") + HALF_CONT
MID = LOW + CONT_ROW
DYN_WIRE = MID + CONT_ROW
HALF_WIRE = rule("M1.a") / 2
HALF_PIN = tech.PIN_HEIGHT / 2
HALF_PAD = PAD / 2
COVER = HALF_CONT + END_CAP
HALF_KB_WIRE = 0.075

# clock poly under the first pin track, clear of both diffusions
CLK_BAR = (N_TOP + rule("Gat.d"), P_BOTTOM - rule("Gat.c") - rule("Gat.b"))


def stub(layout, x, y1, y2, net, wide=False):
    half = HALF_WIRE + (END_CAP if wide else 0)
    return layout.metal(x - half, y1, x + half, y2, net)


def cover(layout, x, y, net):
    """Metal1 over one contact, end caps left and right."""
    return layout.metal(x - COVER, y - HALF_CONT, x + COVER, y + HALF_CONT, net)


def check_sizes(cell, size):
    for device in cell.devices:
        if device.name != "PK0" and abs(device.length - rule("Gat.a")) > 1e-9:
            raise ValueError(f"{cell.name}/{device.name}: the generator draws L = {rule('Gat.a')} only, except for the keeper")
    for device in cell.devices:
        top = (N_BOTTOM if device.kind == "nmos" else P_BOTTOM) + device.width
        if top > (N_TOP if device.kind == "nmos" else P_TOP) + 1e-9:
            limit = (N_TOP - N_BOTTOM) if device.kind == "nmos" else (P_TOP - P_BOTTOM)
            raise ValueError(f"{cell.name}/{device.name}: {device.width} um is over the {limit:.2f} um a finger can take in the row")
    for name in ("NRS0", "NFOOT0"):
        if size[name].width < MID + HALF_CONT + rule("Cnt.c") - N_BOTTOM - 1e-9:
            raise ValueError(f"{cell.name}/{name}: legs and footer need {MID + HALF_CONT + rule('Cnt.c') - N_BOTTOM:.2f} um for two contact rows")
    contact_height = 2 * (rule("Cnt.c") + HALF_CONT)
    if size["PK0"].width < contact_height - 1e-9:
        raise ValueError(f"{cell.name}/PK0: the DYN column it shares with the precharge needs {contact_height:.2f} um for a contact")
    legs = [device for device in cell.devices if device.name.startswith(("NRS", "ND"))]
    if len({device.width for device in legs}) != 1:
        raise ValueError(f"{cell.name}: every leg device must have the same width")
    footer = [device for device in cell.devices if device.name.startswith("NFOOT")]
    if len({device.width for device in footer}) != 1:
        raise ValueError(f"{cell.name}: every footer finger must have the same width")
    for prefix in ("NOUT", "POUT"):
        fingers = [device for device in cell.devices if device.name.startswith(prefix)]
        if len(fingers) != 2 or fingers[0].width != fingers[1].width:
            raise ValueError(f"{cell.name}: the output inverter is drawn as two equal {prefix} fingers")


def draw(cell):
    legs = sum(1 for name in cell.inputs if name.startswith("RS"))
    if legs % 2:
        raise ValueError(f"{cell.name}: the leg strip pairs legs, {legs} is odd")
    size = {device.name: device for device in cell.devices}
    check_sizes(cell, size)
    leg_width = size["NRS0"].width
    footer = sorted((device for device in cell.devices if device.name.startswith("NFOOT")), key=lambda d: int(d.name[5:]))
    keeper_length = size["PK0"].length
    stretch = keeper_length - rule("Gat.a")

    shapes = Layout(cell.name, 0.0, ports=cell.ports)
    cap = rule("Gat.c")
    poly_bottom = N_BOTTOM - cap

    # legs: DYN | RSa | Xa | Da | FOOT | Db | Xb | RSb | DYN ...
    x = LEFT_COLUMN
    items = [Diffusion(x, "DYN", anchor="high")]
    gates = []
    foot_columns, dyn_columns = [], [x]
    for pair in range(legs // 2):
        a, b = 2 * pair, 2 * pair + 1
        x += CONT_TO_GATE
        items.append(Gate(x, leg_width, f"RS{a}", f"NRS{a}")); gates.append((x, f"RS{a}", 0))
        x += LEG_GAP
        items.append(Gate(x, leg_width, f"D{a}", f"ND{a}")); gates.append((x, f"D{a}", 2))
        x += CONT_TO_GATE
        items.append(Diffusion(x, "FOOT", rows=2)); foot_columns.append(x)
        x += CONT_TO_GATE
        items.append(Gate(x, leg_width, f"D{b}", f"ND{b}")); gates.append((x, f"D{b}", 1))
        x += LEG_GAP
        items.append(Gate(x, leg_width, f"RS{b}", f"NRS{b}")); gates.append((x, f"RS{b}", 3))
        x += CONT_TO_GATE
        items.append(Diffusion(x, "DYN", anchor="high")); dyn_columns.append(x)
    chain = Strip("n", N_BOTTOM, items)
    last_dyn = dyn_columns[-1]

    # footer: FOOT | CLK | VSS | CLK | FOOT ..., the first FOOT column takes the trunk
    column = last_dyn + BREAK
    footer_items = [Diffusion(column, "FOOT", rows=2)]
    footer_gates, footer_columns = [], [(column, "FOOT")]
    for index, device in enumerate(footer):
        column += CONT_TO_GATE
        footer_items.append(Gate(column, device.width, "CLK", device.name)); footer_gates.append(column)
        column += CONT_TO_GATE
        net = "VSS" if index % 2 == 0 else "FOOT"
        footer_items.append(Diffusion(column, net, rows=2 if net == "FOOT" else 1)); footer_columns.append((column, net))

    # keeper inverter shares the footer's last VSS column, or starts its own strip
    last_column, last_net = footer_columns[-1]
    if last_net == "VSS":
        ground = last_column
        n_keep = None
    else:
        ground = last_column + BREAK
        n_keep = [Diffusion(ground, "VSS")]

    # precharge and keeper above the footer, aligned on the keeper inverter; the precharge
    # VDD stub must clear the last RS pin, which can push the keeper inverter right
    track3_end = gates[-1][0] + PIN_LENGTH / 2
    kinv = max(ground + CONT_TO_GATE, track3_end + rule("M1.b") + HALF_WIRE + 5 * CONT_TO_GATE + stretch)
    vdd_c = kinv - CONT_TO_GATE
    keeper = vdd_c - CONT_TO_GATE - stretch / 2
    dyn_b = keeper - CONT_TO_GATE - stretch / 2
    pre = dyn_b - CONT_TO_GATE
    vdd_a = pre - CONT_TO_GATE
    kb = kinv + WIDE_GAP

    # clock landings on the footer gates left of the DYN riser, or one on the poly bar
    limit = min(dyn_b - HALF_WIRE - rule("M1.b") - COVER, pre - HALF_GATE - rule("Gat.b") - HALF_PAD)
    pads = [gate for gate in footer_gates if gate <= limit + 1e-9]
    if not pads:
        if limit - HALF_PAD < gates[-1][0] + HALF_GATE + rule("Gat.b") - 1e-9:
            raise ValueError(f"{cell.name}: no room for the CLK landing between the legs and the precharge")
        pads = [snap(limit)]

    keeper_inverter = [Gate(kinv, size["NKI"].width, "DYN", "NKI"), Diffusion(kb, "KB")]
    if n_keep is None:
        strips_n = [Strip("n", N_BOTTOM, footer_items + keeper_inverter)]
    else:
        strips_n = [Strip("n", N_BOTTOM, footer_items), Strip("n", N_BOTTOM, n_keep + keeper_inverter)]

    p_keep = Strip("p", P_BOTTOM, [
        Diffusion(vdd_a, "VDD", rows=2, anchor="high"), Gate(pre, size["PPRE"].width, "CLK", "PPRE"),
        Diffusion(dyn_b, "DYN"), Gate(keeper, size["PK0"].width, "KB", "PK0", keeper_length),
        Diffusion(vdd_c, "VDD", anchor="high"), Gate(kinv, size["PKI"].width, "DYN", "PKI"),
        Diffusion(kb, "KB"),
    ])

    # output inverter
    vdd_e = kb + BREAK
    out_a = vdd_e + CONT_TO_GATE
    z = out_a + CONT_TO_GATE
    out_b = z + CONT_TO_GATE
    vdd_g = out_b + CONT_TO_GATE
    p_out = Strip("p", P_BOTTOM, [
        Diffusion(vdd_e, "VDD", rows=2, anchor="high"), Gate(out_a, size["POUT0"].width, "DYN", "POUT0"),
        Diffusion(z, "Z", rows=3), Gate(out_b, size["POUT1"].width, "DYN", "POUT1"),
        Diffusion(vdd_g, "VDD", rows=2, anchor="high"),
    ])
    n_out = Strip("n", N_BOTTOM, [
        Diffusion(vdd_e, "VSS"), Gate(out_a, size["NOUT0"].width, "DYN", "NOUT0"),
        Diffusion(z, "Z"), Gate(out_b, size["NOUT1"].width, "DYN", "NOUT1"),
        Diffusion(vdd_g, "VSS"),
    ])

    width = math.ceil((vdd_g + 0.30) / tech.SITE_WIDTH - 1e-9) * tech.SITE_WIDTH
    shapes.width = snap(width)
    row(shapes)
    strips = [chain, *strips_n, p_keep, p_out, n_out]
    for strip in strips:
        strip.draw(shapes)
    p_top = {item.device: P_BOTTOM + item.width for strip in (p_keep, p_out) for item in strip.items if isinstance(item, Gate)}
    n_top = {item.device: N_BOTTOM + item.width for strip in strips_n + [n_out] for item in strip.items if isinstance(item, Gate)}

    # leg gates and their pins
    for gate, name, track in gates:
        y = PIN_TRACKS[track]
        shapes.gate(gate, poly_bottom, y + PAD / 2, name)
        shapes.pad(gate, y, name)
        shapes.pin(name, gate - PIN_LENGTH / 2, y - HALF_PIN, gate + PIN_LENGTH / 2, y + HALF_PIN, "INPUT")

    # FOOT trunk low over the legs, on to the footer's first column
    first_foot = footer_columns[0][0]
    shapes.metal(foot_columns[0] - COVER, LOW - HALF_CONT, first_foot + COVER, LOW + HALF_CONT, "FOOT")
    for column in foot_columns:
        stub(shapes, column, LOW, MID, "FOOT")
        cover(shapes, column, MID, "FOOT")

    # DYN trunk above it, on over the footer to the precharge column
    leg_contact = N_BOTTOM + leg_width - rule("Cnt.c") - HALF_CONT
    shapes.metal(dyn_columns[0] - COVER, DYN_WIRE - HALF_WIRE, dyn_b + HALF_WIRE, DYN_WIRE + HALF_WIRE, "DYN")
    for column in dyn_columns:
        shapes.metal(column - COVER, leg_contact - HALF_CONT, column + COVER, DYN_WIRE + HALF_WIRE, "DYN")

    # footer: FOOT strap at the middle row, VSS stubs to the rail
    foot_nets = [c for c, net in footer_columns if net == "FOOT"]
    shapes.metal(foot_nets[0] - COVER, MID - HALF_CONT, foot_nets[-1] + COVER, MID + HALF_CONT, "FOOT")
    for column in foot_nets:
        cover(shapes, column, LOW, "FOOT")
        stub(shapes, column, LOW, MID, "FOOT")
    grounds = [c for c, net in footer_columns if net == "VSS"] + ([ground] if n_keep is not None else [])
    for column in grounds:
        stub(shapes, column, -tech.RAIL_HALF, LOW + HALF_CONT, "VSS", wide=True)

    # clock: footer gates up to a poly bar, the precharge gate down to it, pads under the CLK pin
    bar_left = min(footer_gates[0] - HALF_GATE, pre - HALF_GATE, min(pads) - HALF_PAD)
    bar_right = max(footer_gates[-1], pre) + HALF_GATE
    shapes.add("poly", bar_left, CLK_BAR[0], bar_right, CLK_BAR[1], "CLK")
    for gate in footer_gates:
        shapes.gate(gate, poly_bottom, CLK_BAR[1], "CLK")
    shapes.gate(pre, CLK_BAR[0], p_top["PPRE"] + cap, "CLK")
    clk_track = PIN_TRACKS[0]
    for gate in pads:
        shapes.pad(gate, clk_track, "CLK")
    right = max(pads) + COVER
    left = min(min(pads) - COVER, right - PIN_LENGTH)
    shapes.pin("CLK", left, clk_track - HALF_PIN, right, clk_track + HALF_PIN, "INPUT")

    # DYN riser at the precharge column, then along the first track to the inverter gates
    p_contact = P_BOTTOM + rule("Cnt.c") + HALF_CONT
    dyn_track = PIN_TRACKS[0]
    stub(shapes, dyn_b, DYN_WIRE - HALF_WIRE, p_contact + COVER, "DYN")
    shapes.metal(dyn_b - HALF_WIRE, dyn_track - HALF_WIRE, kinv + COVER, dyn_track + HALF_WIRE, "DYN")

    # keeper gate: up over the keeper inverter to a landing on the KB column
    kb_wire = max(p_top["PKI"] + cap + rule("Gat.b"), max(p_top["PK0"], p_top["PKI"]) + rule("Gat.d")) + HALF_KB_WIRE
    shapes.gate(keeper, P_BOTTOM - cap, kb_wire + HALF_KB_WIRE, "KB", keeper_length)
    shapes.add("poly", keeper - keeper_length / 2, kb_wire - HALF_KB_WIRE, kb, kb_wire + HALF_KB_WIRE, "KB")
    shapes.pad(kb, kb_wire, "KB")
    stub(shapes, kb, LOW - COVER, kb_wire + COVER, "KB")

    # inverter gates, joined under the straps
    for gate, n_name, p_name in ((kinv, "NKI", "PKI"), (out_a, "NOUT0", "POUT0"), (out_b, "NOUT1", "POUT1")):
        shapes.gate(gate, poly_bottom, p_top[p_name] + cap, "DYN")
    shapes.pad(kinv, dyn_track, "DYN")
    bridge = max(n_top["NKI"], n_top["NOUT0"], n_top["NOUT1"]) + 0.12
    shapes.add("poly", kinv - HALF_GATE, bridge, out_b + HALF_GATE, bridge + 0.15, "DYN")

    # output
    z_rows = p_out.contact_rows(p_out.items[2], size["POUT0"].width)
    z_top = max(z_rows) + COVER
    shapes.pin("Z", z - HALF_WIRE, LOW - COVER, z + HALF_WIRE, z_top, "OUTPUT")
    shapes.pin("Z", z - PIN_LENGTH / 2, dyn_track - HALF_PIN, z + PIN_LENGTH / 2, dyn_track + HALF_PIN, "OUTPUT")

    # supply stubs
    rail_top = tech.ROW_HEIGHT - tech.RAIL_HALF
    for strip in (p_keep, p_out):
        for item in strip.items:
            if isinstance(item, Diffusion) and item.net == "VDD":
                rows = strip.contact_rows(item, min(g.width for g in strip.neighbours(strip.items.index(item))))
                stub(shapes, item.x, min(rows) - COVER, rail_top, "VDD")
    for column in (vdd_e, vdd_g):
        stub(shapes, column, -tech.RAIL_HALF, LOW + HALF_CONT, "VSS", wide=True)

    return shapes
