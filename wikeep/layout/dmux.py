"""Stage generator of the footed domino multiplexers.

The legs form one NMOS strip as tall as the row allows under the NWell. FOOT contacts low
and DYN high, each joined by a Metal1 trunk over the diffusion. The footer sits at the right
end of the strip, under the precharge device, so the clock stays local to the right end.
RS and D pins are Metal1 bars on four tracks above the legs. The keeper group follows the
footer and is drawn by the keeper style's own code; the output inverter closes the cell.
"""

import math
from dataclasses import dataclass, field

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
CONTACT_HEIGHT = 2 * (rule("Cnt.c") + HALF_CONT)

# clock poly under the first pin track, clear of both diffusions
CLK_BAR = (N_TOP + rule("Gat.d"), P_BOTTOM - rule("Gat.c") - rule("Gat.b"))

# the conditional keeper's wiring levels between the strips: landings over its 0.30 um NMOS, a
# through track, and landings under the PMOS that keep M1.b to the VDD stubs above
GATE_N_MAX = CONTACT_HEIGHT
N_LANDING = N_BOTTOM + GATE_N_MAX + rule("Cnt.e") + HALF_CONT
THROUGH = 1.42
P_LANDING = P_BOTTOM + rule("Cnt.c") + HALF_CONT - COVER - rule("M1.b") - HALF_CONT
OUT_LANDING = PIN_TRACKS[0] - HALF_PIN - rule("M1.b") - HALF_CONT
OUT_ENTRY = HALF_PAD + rule("Gat.b") + HALF_GATE - CONT_TO_GATE


def narrow(width):
    """Extra room between a gate too narrow for a contact and its columns, which widen to one."""
    return rule("Gat.d") + rule("Cnt.c") - rule("Cnt.f") if width < CONTACT_HEIGHT - 1e-9 else 0.0


def stub(layout, x, y1, y2, net, wide=False):
    half = HALF_WIRE + (END_CAP if wide else 0)
    return layout.metal(x - half, y1, x + half, y2, net)


def cover(layout, x, y, net):
    """Metal1 over one contact, end caps left and right."""
    return layout.metal(x - COVER, y - HALF_CONT, x + COVER, y + HALF_CONT, net)


def landing(layout, x, y, net):
    """A poly landing with its contact and Metal1 over it."""
    layout.pad(x, y, net)
    cover(layout, x, y, net)


def keeper_names(cell):
    """The long keeper devices: PMOS of the keeper group from DYN to VDD."""
    return [device.name for device in cell.group("keeper")
            if device.kind == "pmos" and {device.drain, device.source} == {"DYN", "VDD"}]


def check_sizes(cell, size):
    for name in ("legs", "clocked", "keeper", "output"):
        cell.group(name)
    keepers = keeper_names(cell)
    if not keepers:
        raise ValueError(f"{cell.name}: the keeper group holds no keeper PMOS from DYN to VDD")
    for device in cell.devices:
        if device.name not in keepers and abs(device.length - rule("Gat.a")) > 1e-9:
            raise ValueError(f"{cell.name}/{device.name}: the generator draws L = {rule('Gat.a')} only, except for the keeper")
    if len({size[name].length for name in keepers}) != 1:
        raise ValueError(f"{cell.name}: the keeper devices {', '.join(keepers)} must share one length")
    for device in cell.devices:
        top = (N_BOTTOM if device.kind == "nmos" else P_BOTTOM) + device.width
        if top > (N_TOP if device.kind == "nmos" else P_TOP) + 1e-9:
            limit = (N_TOP - N_BOTTOM) if device.kind == "nmos" else (P_TOP - P_BOTTOM)
            raise ValueError(f"{cell.name}/{device.name}: {device.width} um is over the {limit:.2f} um a finger can take in the row")
    for name in ("NRS0", "NFOOT0"):
        if size[name].width < MID + HALF_CONT + rule("Cnt.c") - N_BOTTOM - 1e-9:
            raise ValueError(f"{cell.name}/{name}: legs and footer need {MID + HALF_CONT + rule('Cnt.c') - N_BOTTOM:.2f} um for two contact rows")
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


@dataclass
class Stage:
    """Shapes and the positions that one group hands to the next."""

    cell: object
    size: dict
    shapes: Layout
    legs: int
    gates: list = field(default_factory=list)          # leg gates: (x, net, pin track)
    dyn_columns: list = field(default_factory=list)
    foot_columns: list = field(default_factory=list)
    strips_n: list = field(default_factory=list)
    strips_p: list = field(default_factory=list)
    footer_gates: list = field(default_factory=list)
    footer_columns: list = field(default_factory=list)
    x: dict = field(default_factory=dict)               # named columns and gates of the groups


def leg_plan(legs, start=LEFT_COLUMN):
    """Columns ("dyn" or "foot", x) and gates (x, "RS" or "D", leg, pin track) of a leg strip.

    DYN | RSa | Xa | Da | FOOT | Db | Xb | RSb | DYN ..., legs numbered from 0.
    """
    x = start
    columns, gates = [("dyn", x)], []
    for pair in range(legs // 2):
        a, b = 2 * pair, 2 * pair + 1
        x += CONT_TO_GATE; gates.append((x, "RS", a, 0))
        x += LEG_GAP; gates.append((x, "D", a, 2))
        x += CONT_TO_GATE; columns.append(("foot", x))
        x += CONT_TO_GATE; gates.append((x, "D", b, 1))
        x += LEG_GAP; gates.append((x, "RS", b, 3))
        x += CONT_TO_GATE; columns.append(("dyn", x))
    return columns, gates


def footer_plan(start, fingers):
    """Columns (net, x) and gate x of a footer: FOOT | CLK | VSS | CLK | FOOT ..., starting at start."""
    x = start
    columns, gates = [("FOOT", x)], []
    for index in range(fingers):
        x += CONT_TO_GATE; gates.append(x)
        x += CONT_TO_GATE; columns.append(("VSS" if index % 2 == 0 else "FOOT", x))
    return columns, gates


def place_legs(stage):
    leg_width = stage.size["NRS0"].width
    columns, gates = leg_plan(stage.legs)
    items = []
    for kind, x in columns:
        items.append(Diffusion(x, "DYN", anchor="high") if kind == "dyn" else Diffusion(x, "FOOT", rows=2))
        (stage.dyn_columns if kind == "dyn" else stage.foot_columns).append(x)
    for x, kind, leg, track in gates:
        items.append(Gate(x, leg_width, f"{kind}{leg}", f"N{kind}{leg}"))
        stage.gates.append((x, f"{kind}{leg}", track))
    return Strip("n", N_BOTTOM, sorted(items, key=lambda item: item.x))


# footer under the precharge; the first FOOT column takes the trunk
def place_footer(stage):
    footer = sorted((device for device in stage.cell.devices if device.name.startswith("NFOOT")), key=lambda d: int(d.name[5:]))
    columns, gates = footer_plan(stage.dyn_columns[-1] + BREAK, len(footer))
    stage.footer_columns += [(x, net) for net, x in columns]
    stage.footer_gates += gates
    items = []
    for index, (net, x) in enumerate(columns):
        items.append(Diffusion(x, net, rows=2 if net == "FOOT" else 1))
        if index < len(gates):
            items.append(Gate(gates[index], footer[index].width, "CLK", footer[index].name))
    return items


class KeeperLoop:
    """The precharge strip with one keeper PMOS, and the keeper inverter beside it.

    VDD | PPRE | DYN | keeper | VDD | PKI | KB over the footer, with the keeper's gate taken up
    over the keeper inverter in poly to a landing on the KB column.
    """

    def __init__(self, stage, keeper):
        self.stage = stage
        self.keeper_name = keeper

    def place(self, footer_items):
        stage, size = self.stage, self.stage.size
        keeper_length = size[self.keeper_name].length
        stretch = keeper_length - rule("Gat.a") + 2 * narrow(size[self.keeper_name].width)

        # keeper inverter shares the footer's last VSS column, or starts its own strip
        last_column, last_net = stage.footer_columns[-1]
        if last_net == "VSS":
            ground = last_column
            n_keep = None
        else:
            ground = last_column + BREAK
            n_keep = [Diffusion(ground, "VSS")]
        self.ground, self.n_keep = ground, n_keep

        # precharge and keeper above the footer, aligned on the keeper inverter; the precharge
        # VDD stub must clear the last RS pin, which can push the keeper inverter right
        track3_end = stage.gates[-1][0] + PIN_LENGTH / 2
        kinv = max(ground + CONT_TO_GATE, track3_end + rule("M1.b") + HALF_WIRE + 5 * CONT_TO_GATE + stretch)
        vdd_c = kinv - CONT_TO_GATE
        keeper = vdd_c - CONT_TO_GATE - stretch / 2
        dyn_b = keeper - CONT_TO_GATE - stretch / 2
        pre = dyn_b - CONT_TO_GATE
        vdd_a = pre - CONT_TO_GATE
        kb = kinv + WIDE_GAP
        stage.x.update(kinv=kinv, keeper=keeper, dyn_b=dyn_b, pre=pre, vdd_a=vdd_a, kb=kb)

        keeper_inverter = [Gate(kinv, size["NKI"].width, "DYN", "NKI"), Diffusion(kb, "KB")]
        if n_keep is None:
            stage.strips_n.append(Strip("n", N_BOTTOM, footer_items + keeper_inverter))
        else:
            stage.strips_n += [Strip("n", N_BOTTOM, footer_items), Strip("n", N_BOTTOM, n_keep + keeper_inverter)]
        stage.strips_p.append(Strip("p", P_BOTTOM, [
            Diffusion(vdd_a, "VDD", rows=2, anchor="high"), Gate(pre, size["PPRE"].width, "CLK", "PPRE"),
            Diffusion(dyn_b, "DYN"), Gate(keeper, size[self.keeper_name].width, "KB", self.keeper_name, keeper_length),
            Diffusion(vdd_c, "VDD", anchor="high"), Gate(kinv, size["PKI"].width, "DYN", "PKI"),
            Diffusion(kb, "KB"),
        ]))
        return kb

    def grounds(self):
        return [self.ground] if self.n_keep is not None else []

    def kb_wire(self, p_top):
        return max(p_top["PKI"] + rule("Gat.c") + rule("Gat.b"), max(p_top[self.keeper_name], p_top["PKI"]) + rule("Gat.d")) + HALF_KB_WIRE

    def route_kb(self, p_top, reach=None):
        """Keeper gate up over the keeper inverter to a landing on the KB column.

        With reach, KB goes on in poly to that x, and the KB column keeps its Metal1 to the PMOS
        side, so its NMOS contact is joined elsewhere.
        """
        shapes, x = self.stage.shapes, self.stage.x
        keeper, kb = x["keeper"], x["kb"]
        keeper_length = self.stage.size[self.keeper_name].length
        kb_wire = self.kb_wire(p_top)
        shapes.gate(keeper, P_BOTTOM - rule("Gat.c"), kb_wire + HALF_KB_WIRE, "KB", keeper_length)
        shapes.add("poly", keeper - keeper_length / 2, kb_wire - HALF_KB_WIRE, reach or kb, kb_wire + HALF_KB_WIRE, "KB")
        shapes.pad(kb, kb_wire, "KB")
        if reach is None:
            stub(shapes, kb, LOW - COVER, kb_wire + COVER, "KB")
        else:
            stub(shapes, kb, P_BOTTOM + rule("Cnt.c") + HALF_CONT - COVER, kb_wire + COVER, "KB")
        return kb_wire


class Conventional(KeeperLoop):
    """PK0 alone, and the keeper inverter's gate bridged in poly to the output inverter."""

    def __init__(self, stage):
        super().__init__(stage, "PK0")

    def route(self, p_top):
        self.route_kb(p_top)

    def output_dyn(self, out_b, bridge):
        kinv = self.stage.x["kinv"]
        self.stage.shapes.add("poly", kinv - HALF_GATE, bridge, out_b + HALF_GATE, bridge + 0.15, "DYN")


class Conditional(KeeperLoop):
    """PK1 in the keeper loop, then the NOR2 and inverter that make KG = CLKD_N | KB, then PK2.

    Every drain is joined from the NMOS side and the PMOS side to the gate it drives, so no
    Metal1 crosses between the strips and DYN runs through on one track to PK2 and the output.
    """

    def __init__(self, stage):
        super().__init__(stage, "PK1")

    def place(self, footer_items):
        kb = super().place(footer_items)
        stage, size = self.stage, self.stage.size
        for name in ("NKA", "NKB", "NKG"):
            if size[name].width > GATE_N_MAX + 1e-9:
                raise ValueError(f"{stage.cell.name}/{name}: {size[name].width} um is over the {GATE_N_MAX:.2f} um that the landings above it leave")
        stretch = size["PK2"].length - rule("Gat.a") + 2 * narrow(size["PK2"].width)

        # NOR2 and inverter: VSS | KB | KX | CLKD_N | VSS | KX | KG over VDD | KB | KY | CLKD_N | KX, VDD | KX | KG
        first = kb + BREAK
        nor_b = first + CONT_TO_GATE
        kx = nor_b + WIDE_GAP
        nor_a = kx + CONT_TO_GATE
        kx_p = nor_a + CONT_TO_GATE
        vdd_i = kx_p + BREAK
        inv = vdd_i + CONT_TO_GATE
        kg = inv + WIDE_GAP
        stage.strips_n.append(Strip("n", N_BOTTOM, [
            Diffusion(first, "VSS"), Gate(nor_b, size["NKB"].width, "KB", "NKB"), Diffusion(kx, "KX"),
            Gate(nor_a, size["NKA"].width, "CLKD_N", "NKA"), Diffusion(kx_p, "VSS"),
            Gate(inv, size["NKG"].width, "KX", "NKG"), Diffusion(kg, "KG"),
        ]))
        stage.strips_p.append(Strip("p", P_BOTTOM, [
            Diffusion(first, "VDD", anchor="high"), Gate(nor_b, size["PKB"].width, "KB", "PKB"),
            Diffusion(kx, "KY", cut=False), Gate(nor_a, size["PKA"].width, "CLKD_N", "PKA"), Diffusion(kx_p, "KX"),
        ]))
        stage.strips_p.append(Strip("p", P_BOTTOM, [
            Diffusion(vdd_i, "VDD", anchor="high"), Gate(inv, size["PKG"].width, "KX", "PKG"), Diffusion(kg, "KG"),
        ]))

        # PK2: VDD | KG | DYN
        vdd_k = kg + BREAK
        pk2 = vdd_k + CONT_TO_GATE + stretch / 2
        dyn_k = pk2 + CONT_TO_GATE + stretch / 2
        stage.strips_p.append(Strip("p", P_BOTTOM, [
            Diffusion(vdd_k, "VDD", anchor="high"), Gate(pk2, size["PK2"].width, "KG", "PK2", size["PK2"].length),
            Diffusion(dyn_k, "DYN"),
        ]))
        stage.x.update(first=first, nor_b=nor_b, kx=kx, nor_a=nor_a, kx_p=kx_p, vdd_i=vdd_i, inv=inv, kg=kg,
                       vdd_k=vdd_k, pk2=pk2, dyn_k=dyn_k)
        return dyn_k

    def join(self, column, gate, net, side):
        """A drain column to a landing on the gate it drives, over the NMOS or under the PMOS."""
        shapes = self.stage.shapes
        if side == "n":
            level = N_LANDING
            stub(shapes, column, LOW - COVER, level + HALF_CONT, net)
        else:
            level = P_LANDING
            stub(shapes, column, level - HALF_CONT, P_BOTTOM + rule("Cnt.c") + HALF_CONT + COVER, net)
        shapes.metal(column - HALF_WIRE, level - HALF_CONT, gate, level + HALF_CONT, net)
        landing(shapes, gate, level, net)

    def route(self, p_top):
        shapes, x, size = self.stage.shapes, self.stage.x, self.stage.size
        cap = rule("Gat.c")
        p_contact = P_BOTTOM + rule("Cnt.c") + HALF_CONT
        kb_wire = self.route_kb(p_top, reach=x["nor_b"] + HALF_GATE)

        # gates of the NOR2 and the inverter; KB's gate line meets the keeper's poly on top
        shapes.gate(x["nor_b"], N_BOTTOM - cap, kb_wire + HALF_KB_WIRE, "KB")
        shapes.gate(x["nor_a"], N_BOTTOM - cap, PIN_TRACKS[3] + HALF_PAD, "CLKD_N")
        shapes.gate(x["inv"], N_BOTTOM - cap, p_top["PKG"] + cap, "KX")

        # KB: keeper inverter's NMOS drain to a landing on the NOR2's KB gate
        self.join(x["kb"], x["nor_b"], "KB", "n")

        # KX: NMOS drain and PMOS drain each to a landing on the inverter's gate
        self.join(x["kx"], x["inv"], "KX", "n")
        self.join(x["kx_p"], x["inv"], "KX", "p")

        # KG: the inverter's drains to landings on PK2's gate, which reaches down past the PMOS
        shapes.gate(x["pk2"], N_LANDING - HALF_PAD, p_top["PK2"] + cap, "KG", size["PK2"].length)
        self.join(x["kg"], x["pk2"], "KG", "n")
        self.join(x["kg"], x["pk2"], "KG", "p")

        # CLKD_N: landing above the NOR2's PMOS, pin between the VDD stubs
        track = PIN_TRACKS[3]
        shapes.pad(x["nor_a"], track, "CLKD_N")
        left = x["first"] + HALF_WIRE + rule("M1.b")
        shapes.pin("CLKD_N", left, track - HALF_PIN, left + PIN_LENGTH, track + HALF_PIN, "INPUT")

        # DYN: down from the keeper inverter's landing to the through track, up into PK2's drain
        kinv, dyn_k = x["kinv"], x["dyn_k"]
        shapes.metal(kinv - COVER, THROUGH - HALF_WIRE, kinv + COVER, PIN_TRACKS[0] + HALF_WIRE, "DYN")
        shapes.metal(kinv - HALF_WIRE, THROUGH - HALF_WIRE, dyn_k + HALF_WIRE, THROUGH + HALF_WIRE, "DYN")
        stub(shapes, dyn_k, OUT_LANDING - HALF_CONT, p_contact + COVER, "DYN")

    def grounds(self):
        return super().grounds() + [self.stage.x["first"], self.stage.x["kx_p"]]

    def output_dyn(self, out_b, bridge):
        """The output inverter takes DYN at a landing left of its first gate, under the Z pin."""
        shapes, x = self.stage.shapes, self.stage.x
        entry = x["vdd_e"] - OUT_ENTRY
        shapes.add("poly", entry - HALF_GATE, bridge, out_b + HALF_GATE, bridge + 0.15, "DYN")
        shapes.add("poly", entry - HALF_PAD, bridge, entry + HALF_PAD, OUT_LANDING, "DYN")
        landing(shapes, entry, OUT_LANDING, "DYN")
        shapes.metal(x["dyn_k"] - HALF_WIRE, OUT_LANDING - HALF_CONT, entry, OUT_LANDING + HALF_CONT, "DYN")


KEEPERS = {"conventional": Conventional, "conditional": Conditional}


def draw(cell):
    legs = sum(1 for name in cell.inputs if name.startswith("RS"))
    if legs % 2:
        raise ValueError(f"{cell.name}: the leg strip pairs legs, {legs} is odd")
    if cell.keeper not in KEEPERS:
        raise ValueError(f"{cell.name}: no keeper group drawing for the keeper style {cell.keeper!r}")
    size = {device.name: device for device in cell.devices}
    check_sizes(cell, size)
    leg_width = size["NRS0"].width
    shapes = Layout(cell.name, 0.0, ports=cell.ports)
    stage = Stage(cell, size, shapes, legs)
    cap = rule("Gat.c")
    poly_bottom = N_BOTTOM - cap

    # groups left to right
    chain = place_legs(stage)
    footer_items = place_footer(stage)
    keeper = KEEPERS[cell.keeper](stage)
    last = keeper.place(footer_items)
    pre, dyn_b, kinv = stage.x["pre"], stage.x["dyn_b"], stage.x["kinv"]

    # clock landings on the footer gates left of the DYN riser, or one on the poly bar
    limit = min(dyn_b - HALF_WIRE - rule("M1.b") - COVER, pre - HALF_GATE - rule("Gat.b") - HALF_PAD)
    pads = [gate for gate in stage.footer_gates if gate <= limit + 1e-9]
    if not pads:
        if limit - HALF_PAD < stage.gates[-1][0] + HALF_GATE + rule("Gat.b") - 1e-9:
            raise ValueError(f"{cell.name}: no room for the CLK landing between the legs and the precharge")
        pads = [snap(limit)]

    # output inverter
    vdd_e = last + BREAK
    out_a = vdd_e + CONT_TO_GATE
    z = out_a + CONT_TO_GATE
    out_b = z + CONT_TO_GATE
    vdd_g = out_b + CONT_TO_GATE
    stage.x.update(vdd_e=vdd_e, out_a=out_a, z=z, out_b=out_b, vdd_g=vdd_g)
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
    strips = [chain, *stage.strips_n, stage.strips_p[0], p_out, n_out, *stage.strips_p[1:]]
    for strip in strips:
        strip.draw(shapes)
    p_strips = stage.strips_p + [p_out]
    n_strips = stage.strips_n + [n_out]
    p_top = {item.device: P_BOTTOM + item.width for strip in p_strips for item in strip.items if isinstance(item, Gate)}
    n_top = {item.device: N_BOTTOM + item.width for strip in n_strips for item in strip.items if isinstance(item, Gate)}

    # leg gates and their pins
    for gate, name, track in stage.gates:
        y = PIN_TRACKS[track]
        shapes.gate(gate, poly_bottom, y + PAD / 2, name)
        shapes.pad(gate, y, name)
        shapes.pin(name, gate - PIN_LENGTH / 2, y - HALF_PIN, gate + PIN_LENGTH / 2, y + HALF_PIN, "INPUT")

    # FOOT trunk low over the legs, on to the footer's first column
    first_foot = stage.footer_columns[0][0]
    shapes.metal(stage.foot_columns[0] - COVER, LOW - HALF_CONT, first_foot + COVER, LOW + HALF_CONT, "FOOT")
    for column in stage.foot_columns:
        stub(shapes, column, LOW, MID, "FOOT")
        cover(shapes, column, MID, "FOOT")

    # DYN trunk above it, on over the footer to the precharge column
    leg_contact = N_BOTTOM + leg_width - rule("Cnt.c") - HALF_CONT
    shapes.metal(stage.dyn_columns[0] - COVER, DYN_WIRE - HALF_WIRE, dyn_b + HALF_WIRE, DYN_WIRE + HALF_WIRE, "DYN")
    for column in stage.dyn_columns:
        shapes.metal(column - COVER, leg_contact - HALF_CONT, column + COVER, DYN_WIRE + HALF_WIRE, "DYN")

    # footer: FOOT strap at the middle row, VSS stubs to the rail
    foot_nets = [c for c, net in stage.footer_columns if net == "FOOT"]
    shapes.metal(foot_nets[0] - COVER, MID - HALF_CONT, foot_nets[-1] + COVER, MID + HALF_CONT, "FOOT")
    for column in foot_nets:
        cover(shapes, column, LOW, "FOOT")
        stub(shapes, column, LOW, MID, "FOOT")
    grounds = [c for c, net in stage.footer_columns if net == "VSS"] + keeper.grounds()
    for column in grounds:
        stub(shapes, column, -tech.RAIL_HALF, LOW + HALF_CONT, "VSS", wide=True)

    # clock: footer gates up to a poly bar, the precharge gate down to it, pads under the CLK pin
    bar_left = min(stage.footer_gates[0] - HALF_GATE, pre - HALF_GATE, min(pads) - HALF_PAD)
    bar_right = max(stage.footer_gates[-1], pre) + HALF_GATE
    shapes.add("poly", bar_left, CLK_BAR[0], bar_right, CLK_BAR[1], "CLK")
    for gate in stage.footer_gates:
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

    # keeper group's own wiring
    keeper.route(p_top)

    # inverter gates, joined under the straps
    for gate, n_name, p_name in ((kinv, "NKI", "PKI"), (out_a, "NOUT0", "POUT0"), (out_b, "NOUT1", "POUT1")):
        shapes.gate(gate, poly_bottom, p_top[p_name] + cap, "DYN")
    shapes.pad(kinv, dyn_track, "DYN")
    bridge = max(n_top["NKI"], n_top["NOUT0"], n_top["NOUT1"]) + 0.12
    keeper.output_dyn(out_b, bridge)

    # output
    z_rows = p_out.contact_rows(p_out.items[2], size["POUT0"].width)
    z_top = max(z_rows) + COVER
    shapes.pin("Z", z - HALF_WIRE, LOW - COVER, z + HALF_WIRE, z_top, "OUTPUT")
    shapes.pin("Z", z - PIN_LENGTH / 2, dyn_track - HALF_PIN, z + PIN_LENGTH / 2, dyn_track + HALF_PIN, "OUTPUT")

    # supply stubs
    rail_top = tech.ROW_HEIGHT - tech.RAIL_HALF
    for strip in p_strips:
        for item in strip.items:
            if isinstance(item, Diffusion) and item.net == "VDD":
                index = strip.items.index(item)
                rows = strip.contact_rows(item, strip.height(index))
                stub(shapes, item.x, min(rows) - COVER, rail_top, "VDD")
    for column in (vdd_e, vdd_g):
        stub(shapes, column, -tech.RAIL_HALF, LOW + HALF_CONT, "VSS", wide=True)

    return shapes
