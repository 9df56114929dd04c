"""Antenna areas of a drawn cell's pins, from its rectangles."""

DIFFUSION = ("ndiff", "pdiff")


def nm(value):
    return round(value * 1000)


def union_area(boxes):
    """Area in um2 of the union of (x1, y1, x2, y2) boxes, each overlap counted once."""
    boxes = [tuple(nm(v) for v in box) for box in boxes]
    xs = sorted({x for box in boxes for x in (box[0], box[2])})
    area = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((box[1], box[3]) for box in boxes if box[0] <= left and right <= box[2])
        covered, top = 0, None
        for bottom, upper in spans:
            if top is None or bottom > top:
                covered += upper - bottom
                top = upper
            elif upper > top:
                covered += upper - top
                top = upper
        area += covered * (right - left)
    return area / 1e6


def gate_area(layout, net):
    """Poly of the net over any diffusion."""
    diffusion = [rect for rect in layout.rects if rect.layer in DIFFUSION]
    overlaps = []
    for poly in layout.of("poly"):
        if poly.net != net:
            continue
        for diff in diffusion:
            box = (max(poly.x1, diff.x1), max(poly.y1, diff.y1), min(poly.x2, diff.x2), min(poly.y2, diff.y2))
            if box[0] < box[2] and box[1] < box[3]:
                overlaps.append(box)
    return union_area(overlaps)


def diffusion_area(layout, net):
    """Source and drain diffusion tagged with the net."""
    return union_area([rect.box for rect in layout.rects if rect.layer in DIFFUSION and rect.net == net])
