"""Placement plan of the footed domino multiplexers.

The legs form one NMOS strip, DYN contacts low and FOOT contacts high, each row
joined by a Metal1 trunk over the diffusion. The footer sits at the left end, the
precharge, keeper and inverters at the right end, and an off-track CLK wire above
the trunks joins the two. RS and D pins are Metal1 bars on four tracks above it.
"""

import math

from .. import tech
from ..tech import rule, snap
from .sticks import CONT_TO_GATE, END_CAP, HALF_CONT, HALF_GATE, PAD, Diffusion, Gate, Layout, Strip, row

# vertical plan (um)
N_BOTTOM = 0.48           # pSD.j: 0.30 from the substrate tie's pSD at 0.18
P_BOTTOM = tech.NWELL_Y[0] + rule("NW.c")
PIN_TRACKS = (1.68, 2.10, 2.52, 2.94)
PIN_LENGTH = 0.90
LEG_GAP = 0.40            # RS to D over the uncontacted inner node
WIDE_GAP = 0.40           # contact to gate where a Metal1 stub must clear a poly landing
BREAK = 2 * (rule("Cnt.c") + HALF_CONT) + rule("Act.b")

CONT_ROW = rule("Cnt.a") + rule("Cnt.b")
LOW = N_BOTTOM + rule("Cnt.c") + HALF_CONT
HIGH = LOW + CONT_ROW
CLK_WIRE = HIGH + CONT_ROW
HALF_WIRE = rule("M1.a") / 2
HALF_PIN = tech.PIN_HEIGHT / 2


def stub(layout, x, y1, y2, net, wide=False):
    half = HALF_WIRE + (END_CAP if wide else 0)
    return layout.metal(x - half, y1, x + half, y2, net)


def draw(cell):
    legs = sum(1 for name in cell.inputs if name.startswith("RS"))
    if legs % 2:
        raise ValueError(f"{cell.name}: the leg strip pairs legs, {legs} is odd")
    size = {device.name: device for device in cell.devices}
    for device in cell.devices:
        if abs(device.length - rule("Gat.a")) > 1e-9:
            raise ValueError(f"{cell.name}/{device.name}: the generator draws L = {rule('Gat.a')} only")
    leg_width = size["NRS0"].width
    footer_width = size["NFOOT0"].width

    # the CLK wire must clear the lowest pin track by M1.b
    top = N_BOTTOM + leg_width
    if abs(top - rule("Cnt.c") - HALF_CONT - HIGH) > 1e-6 or footer_width != leg_width:
        raise ValueError(f"{cell.name}: legs and footer must be {HIGH + HALF_CONT + rule('Cnt.c') - N_BOTTOM:.2f} um wide in this plan")
    if CLK_WIRE + HALF_WIRE + rule("M1.b") > PIN_TRACKS[0] - HALF_PIN + 1e-9:
        raise ValueError("CLK wire and first pin track break M1.b")

    shapes = Layout(cell.name, 0.0, ports=cell.ports)

    # footer: VSS | CLK | FOOT | CLK | VSS
    v1 = 0.30
    clk_a = v1 + CONT_TO_GATE
    foot = clk_a + CONT_TO_GATE
    clk_b = foot + CONT_TO_GATE
    v2 = clk_b + CONT_TO_GATE
    footer = Strip("n", N_BOTTOM, [
        Diffusion(v1, "VSS"), Gate(clk_a, footer_width, "CLK", "NFOOT0"),
        Diffusion(foot, "FOOT", anchor="high"), Gate(clk_b, footer_width, "CLK", "NFOOT1"),
        Diffusion(v2, "VSS"),
    ])

    # legs: DYN | RSa | Xa | Da | FOOT | Db | Xb | RSb | DYN ...
    x = v2 + BREAK
    items = [Diffusion(x, "DYN")]
    gates = []
    foot_columns = [foot]
    for pair in range(legs // 2):
        a, b = 2 * pair, 2 * pair + 1
        x += CONT_TO_GATE
        items.append(Gate(x, leg_width, f"RS{a}", f"NRS{a}")); gates.append((x, f"RS{a}", 0))
        x += LEG_GAP
        items.append(Gate(x, leg_width, f"D{a}", f"ND{a}")); gates.append((x, f"D{a}", 2))
        x += CONT_TO_GATE
        items.append(Diffusion(x, "FOOT", anchor="high")); foot_columns.append(x)
        x += CONT_TO_GATE
        items.append(Gate(x, leg_width, f"D{b}", f"ND{b}")); gates.append((x, f"D{b}", 1))
        x += LEG_GAP
        items.append(Gate(x, leg_width, f"RS{b}", f"NRS{b}")); gates.append((x, f"RS{b}", 3))
        x += CONT_TO_GATE
        items.append(Diffusion(x, "DYN"))
    chain = Strip("n", N_BOTTOM, items)
    first_dyn, last_dyn = items[0].x, items[-1].x

    # right end columns
    vdd_a = last_dyn + 0.60
    pre = vdd_a + CONT_TO_GATE
    dyn_b = pre + WIDE_GAP
    keeper = dyn_b + WIDE_GAP
    vdd_c = keeper + CONT_TO_GATE
    kinv = vdd_c + CONT_TO_GATE
    kb = kinv + WIDE_GAP
    vdd_e = kb + BREAK
    out_a = vdd_e + CONT_TO_GATE
    z = out_a + CONT_TO_GATE
    out_b = z + CONT_TO_GATE
    vdd_g = out_b + CONT_TO_GATE

    p_keep = Strip("p", P_BOTTOM, [
        Diffusion(vdd_a, "VDD", rows=2, anchor="high"), Gate(pre, size["PPRE"].width, "CLK", "PPRE"),
        Diffusion(dyn_b, "DYN"), Gate(keeper, size["PK0"].width, "KB", "PK0"),
        Diffusion(vdd_c, "VDD", anchor="high"), Gate(kinv, size["PKI"].width, "DYN", "PKI"),
        Diffusion(kb, "KB"),
    ])
    p_out = Strip("p", P_BOTTOM, [
        Diffusion(vdd_e, "VDD", rows=2, anchor="high"), Gate(out_a, size["POUT0"].width, "DYN", "POUT0"),
        Diffusion(z, "Z", rows=2), Gate(out_b, size["POUT1"].width, "DYN", "POUT1"),
        Diffusion(vdd_g, "VDD", rows=2, anchor="high"),
    ])
    n_keep = Strip("n", N_BOTTOM, [
        Diffusion(vdd_c, "VSS"), Gate(kinv, size["NKI"].width, "DYN", "NKI"), Diffusion(kb, "KB"),
    ])
    n_out = Strip("n", N_BOTTOM, [
        Diffusion(vdd_e, "VSS"), Gate(out_a, size["NOUT0"].width, "DYN", "NOUT0"),
        Diffusion(z, "Z"), Gate(out_b, size["NOUT1"].width, "DYN", "NOUT1"),
        Diffusion(vdd_g, "VSS"),
    ])

    width = math.ceil((vdd_g + 0.30) / tech.SITE_WIDTH - 1e-9) * tech.SITE_WIDTH
    shapes.width = snap(width)
    row(shapes)
    strips = [footer, chain, p_keep, p_out, n_keep, n_out]
    for strip in strips:
        strip.draw(shapes)
    p_top = {item.device: P_BOTTOM + item.width for strip in (p_keep, p_out) for item in strip.items if isinstance(item, Gate)}
    n_top = {item.device: N_BOTTOM + item.width for strip in (n_keep, n_out) for item in strip.items if isinstance(item, Gate)}
    cap = rule("Gat.c")
    poly_bottom = N_BOTTOM - cap

    # footer gates and the CLK pin
    clk_track = PIN_TRACKS[0]
    for gate in (clk_a, clk_b):
        shapes.gate(gate, poly_bottom, clk_track + PAD / 2, "CLK")
        shapes.pad(gate, clk_track, "CLK")
    shapes.pin("CLK", clk_a - 0.35, clk_track - HALF_PIN, clk_b + 0.25, clk_track + HALF_PIN, "INPUT")
    stub(shapes, foot, CLK_WIRE - HALF_WIRE, clk_track + HALF_PIN, "CLK")
    shapes.metal(foot - HALF_WIRE, CLK_WIRE - HALF_WIRE, pre + HALF_CONT + END_CAP, CLK_WIRE + HALF_WIRE, "CLK")

    # leg gates and their pins
    for gate, name, track in gates:
        y = PIN_TRACKS[track]
        shapes.gate(gate, poly_bottom, y + PAD / 2, name)
        shapes.pad(gate, y, name)
        shapes.pin(name, gate - PIN_LENGTH / 2, y - HALF_PIN, gate + PIN_LENGTH / 2, y + HALF_PIN, "INPUT")

    # trunks and VSS stubs of the leg strip
    shapes.metal(foot - HALF_CONT - END_CAP, HIGH - HALF_CONT, foot_columns[-1] + HALF_CONT + END_CAP, HIGH + HALF_CONT, "FOOT")
    shapes.metal(first_dyn - HALF_CONT - END_CAP, LOW - HALF_CONT, dyn_b + HALF_WIRE, LOW + HALF_CONT, "DYN")
    for column in (v1, v2):
        stub(shapes, column, -tech.RAIL_HALF, LOW + HALF_CONT, "VSS", wide=True)

    # precharge and keeper gates
    shapes.gate(pre, CLK_WIRE - PAD / 2, p_top["PPRE"] + cap, "CLK")
    shapes.pad(pre, CLK_WIRE, "CLK")
    shapes.gate(keeper, CLK_WIRE - PAD / 2, p_top["PK0"] + cap, "KB")
    shapes.pad(keeper, CLK_WIRE, "KB")

    # inverter gates, joined under the straps
    dyn_track = PIN_TRACKS[0]
    for gate, n_name, p_name in ((kinv, "NKI", "PKI"), (out_a, "NOUT0", "POUT0"), (out_b, "NOUT1", "POUT1")):
        shapes.gate(gate, poly_bottom, p_top[p_name] + cap, "DYN")
    shapes.pad(kinv, dyn_track, "DYN")
    bridge = max(n_top.values()) + 0.12
    shapes.add("poly", kinv - HALF_GATE, bridge, out_b + HALF_GATE, bridge + 0.15, "DYN")

    # right end Metal1
    p_contact = P_BOTTOM + rule("Cnt.c") + HALF_CONT
    stub(shapes, dyn_b, LOW - HALF_CONT, p_contact + HALF_CONT + END_CAP, "DYN")
    shapes.metal(dyn_b - HALF_WIRE, dyn_track - HALF_WIRE, kinv + HALF_CONT + END_CAP, dyn_track + HALF_WIRE, "DYN")
    shapes.metal(keeper - HALF_CONT - END_CAP, CLK_WIRE - HALF_WIRE, kb + HALF_WIRE, CLK_WIRE + HALF_WIRE, "KB")
    stub(shapes, kb, LOW - HALF_CONT - END_CAP, p_contact + HALF_CONT + END_CAP, "KB")
    z_top = p_contact + CONT_ROW + HALF_CONT + END_CAP
    shapes.pin("Z", z - HALF_WIRE, LOW - HALF_CONT - END_CAP, z + HALF_WIRE, z_top, "OUTPUT")
    shapes.pin("Z", z - PIN_LENGTH / 2, dyn_track - HALF_PIN, z + PIN_LENGTH / 2, dyn_track + HALF_PIN, "OUTPUT")

    rail_top = tech.ROW_HEIGHT - tech.RAIL_HALF
    for strip in (p_keep, p_out):
        for item in strip.items:
            if isinstance(item, Diffusion) and item.net == "VDD":
                rows = strip.contact_rows(item, min(g.width for g in strip.neighbours(strip.items.index(item))))
                stub(shapes, item.x, min(rows) - HALF_CONT - END_CAP, rail_top, "VDD")
    for column in (vdd_c, vdd_e, vdd_g):
        stub(shapes, column, -tech.RAIL_HALF, LOW + HALF_CONT, "VSS", wide=True)

    return shapes
