"""Sticks to rectangles: diffusion strips, gates, contacts and Metal1 on the kit's rules."""

from dataclasses import dataclass, field

from .. import tech
from ..tech import rule, snap

HALF_GATE = rule("Gat.a") / 2
HALF_CONT = rule("Cnt.a") / 2
CONT_TO_GATE = rule("Cnt.f") + HALF_CONT + HALF_GATE
PAD = rule("Cnt.a") + 2 * rule("Cnt.d")
END_CAP = rule("M1.c1")


@dataclass
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float
    net: str = ""

    def __post_init__(self):
        self.x1, self.y1, self.x2, self.y2 = (snap(v) for v in (self.x1, self.y1, self.x2, self.y2))
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty {self.layer} rectangle {self.x1} {self.y1} {self.x2} {self.y2}")

    @property
    def box(self):
        return (self.x1, self.y1, self.x2, self.y2)


@dataclass
class Pin:
    name: str
    rect: Rect
    direction: str
    use: str = "SIGNAL"


@dataclass
class Layout:
    name: str
    width: float
    rects: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    hints_psd: list = field(default_factory=list)
    ports: list = field(default_factory=list)

    def add(self, layer, x1, y1, x2, y2, net=""):
        rect = Rect(layer, x1, y1, x2, y2, net)
        self.rects.append(rect)
        return rect

    def of(self, layer):
        return [rect for rect in self.rects if rect.layer == layer]

    def metal(self, x1, y1, x2, y2, net):
        if not net:
            raise ValueError(f"Metal1 at {x1} {y1} has no net")
        return self.add("m1", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net)

    def contact(self, kind, x, y, net):
        """One 0.16 um cut centred at (x, y); kind is the Magic contact type."""
        return self.add(kind, x - HALF_CONT, y - HALF_CONT, x + HALF_CONT, y + HALF_CONT, net)

    def pad(self, x, y, net):
        """Poly landing with one contact, Cnt.d all round."""
        self.add("poly", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)
        return self.contact("pc", x, y, net)

    def gate(self, x, y1, y2, net, length=rule("Gat.a")):
        return self.add("poly", x - length / 2, y1, x + length / 2, y2, net)

    def pin(self, name, x1, y1, x2, y2, direction):
        rect = self.metal(x1, y1, x2, y2, name)
        self.pins.append(Pin(name, rect, direction))
        return rect


@dataclass
class Gate:
    x: float
    width: float
    net: str
    device: str
    length: float = rule("Gat.a")

    @property
    def half(self):
        return self.length / 2


@dataclass
class Diffusion:
    x: float
    net: str
    rows: int = 1          # contacts stacked in the column
    anchor: str = "low"    # contacts start at the bottom or the top of the strip
    cut: bool = True


class Strip:
    """One continuous diffusion: alternating source/drain columns and gates, bottom-aligned at y0."""

    def __init__(self, kind, y0, items):
        if kind not in ("n", "p"):
            raise ValueError(f"strip kind {kind!r}")
        self.kind = kind
        self.y0 = y0
        self.items = items
        if not items or not isinstance(items[0], Diffusion) or not isinstance(items[-1], Diffusion):
            raise ValueError("a strip starts and ends with a source or drain column")
        for left, right in zip(items, items[1:]):
            if right.x <= left.x:
                raise ValueError("strip items must run left to right")
            if isinstance(left, Gate) and isinstance(right, Gate):
                if right.x - left.x < left.half + right.half + rule("Gat.b") - 1e-9:
                    raise ValueError(f"gates at {left.x} and {right.x} break Gat.b")
            elif isinstance(left, Gate) or isinstance(right, Gate):
                gate = left if isinstance(left, Gate) else right
                if right.x - left.x < rule("Cnt.f") + HALF_CONT + gate.half - 1e-9:
                    raise ValueError(f"contact and gate at {left.x} and {right.x} break Cnt.f")

    def neighbours(self, index):
        gates = []
        for step in (-1, 1):
            j = index + step
            if 0 <= j < len(self.items) and isinstance(self.items[j], Gate):
                gates.append(self.items[j])
        return gates

    def draw(self, layout):
        diff = "ndiff" if self.kind == "n" else "pdiff"
        cont = "ndc" if self.kind == "n" else "pdc"
        y0 = self.y0
        edge = rule("Cnt.c") + HALF_CONT
        for index, item in enumerate(self.items):
            if isinstance(item, Gate):
                layout.add(diff, item.x - item.half, y0, item.x + item.half, y0 + item.width)
                after = self.items[index + 1]
                if isinstance(after, Gate):
                    # uncontacted node between two gates in series
                    layout.add(diff, item.x + item.half, y0, after.x - after.half, y0 + min(item.width, after.width))
                continue
            gates = self.neighbours(index)
            left = self.items[index - 1] if index > 0 else None
            right = self.items[index + 1] if index + 1 < len(self.items) else None
            x1 = left.x + left.half if isinstance(left, Gate) else item.x - edge
            x2 = right.x - right.half if isinstance(right, Gate) else item.x + edge
            low = min(g.width for g in gates)
            layout.add(diff, x1, y0, x2, y0 + low, item.net)

            # a column beside a gate too narrow for its contact widens to it, Gat.d clear of the gate
            height = self.height(index)
            if height > low + 1e-9:
                for gate in gates:
                    if gate.width < height - 1e-9 and abs(gate.x - item.x) < gate.half + rule("Gat.d") + edge - 1e-9:
                        raise ValueError(f"column {item.net} at {item.x} is too close to the {gate.width} um gate at {gate.x} to widen for its contact")
                layout.add(diff, item.x - edge, y0, item.x + edge, y0 + height, item.net)

                # and reaches a wider gate at its width, so a long column leaves no Act.b notch
                for gate in gates:
                    if gate.width > low + 1e-9:
                        top = y0 + min(gate.width, height)
                        if gate.x > item.x and item.x + edge < gate.x - gate.half:
                            layout.add(diff, item.x + edge, y0, gate.x - gate.half, top, item.net)
                        elif gate.x < item.x and gate.x + gate.half < item.x - edge:
                            layout.add(diff, gate.x + gate.half, y0, item.x - edge, top, item.net)

            # shoulder next to a wider gate, long enough for Act.c
            for gate in gates:
                if gate.width > low + 1e-9:
                    if gate is left:
                        layout.add(diff, x1, y0, min(x2, x1 + rule("Act.c")), y0 + gate.width, item.net)
                    else:
                        layout.add(diff, max(x1, x2 - rule("Act.c")), y0, x2, y0 + gate.width, item.net)
            if item.cut:
                for y in self.contact_rows(item, height):
                    layout.contact(cont, item.x, y, item.net)

    def height(self, index):
        """Height of a source or drain column: its narrower gate's width, or one contact's if that is more."""
        item = self.items[index]
        low = min(g.width for g in self.neighbours(index))
        if item.cut:
            return max(low, 2 * (rule("Cnt.c") + HALF_CONT))
        return low

    def contact_rows(self, item, height):
        pitch = rule("Cnt.a") + rule("Cnt.b")
        first = self.y0 + rule("Cnt.c") + HALF_CONT
        last = self.y0 + height - rule("Cnt.c") - HALF_CONT
        if last < first - 1e-9:
            raise ValueError(f"column {item.net} at {item.x} is too narrow for a contact")
        count = min(item.rows, int((last - first) / pitch + 1e-9) + 1)
        if item.anchor == "low":
            return [first + k * pitch for k in range(count)]
        return [last - k * pitch for k in range(count)]

    def span(self):
        edge = rule("Cnt.c") + HALF_CONT
        return self.items[0].x - edge, self.items[-1].x + edge


def row(layout):
    """Rails, ties, wells and pSD hints of the kit's row template."""
    width = layout.width
    height = tech.ROW_HEIGHT
    rail = tech.RAIL_HALF
    layout.add("nwell", -tech.NWELL_OVERHANG, tech.NWELL_Y[0], width + tech.NWELL_OVERHANG, tech.NWELL_Y[1])
    layout.add("psd", 0, tech.SUBTIE_Y[0], width, tech.SUBTIE_Y[1])
    layout.add("nsd", 0, tech.NWTIE_Y[0], width, tech.NWTIE_Y[1])
    sites = round(width / tech.SITE_WIDTH)
    for site in range(sites):
        x = tech.SITE_WIDTH / 2 + site * tech.SITE_WIDTH
        layout.contact("psc", x, 0.0, "VSS")
        layout.contact("nsc", x, height, "VDD")
    layout.pins.append(Pin("VSS", layout.metal(0, -rail, width, rail, "VSS"), "INOUT", "GROUND"))
    layout.pins.append(Pin("VDD", layout.metal(0, height - rail, width, height + rail, "VDD"), "INOUT", "POWER"))
    layout.hints_psd = [
        (-tech.PSD_OVERHANG, tech.SUBTIE_PSD_Y[0], width + tech.PSD_OVERHANG, tech.SUBTIE_PSD_Y[1]),
        (-tech.PSD_OVERHANG, tech.PSD_BAND_Y[0], width + tech.PSD_OVERHANG, tech.PSD_BAND_Y[1]),
    ]
