"""Layout generators, one for each circuit plan."""


def draw(cell):
    """The layout of a cell, by the generator that its plan names."""
    if cell.plan == "domino":
        from . import dmux
        return dmux.draw(cell)
    if cell.plan == "split":
        from . import split, split4
        nodes = sum(1 for device in cell.devices if device.name.startswith("PPRE"))
        generators = {2: split, 4: split4}
        if nodes not in generators:
            raise ValueError(f"{cell.name}: the split stage is drawn with 2 or 4 dynamic nodes, not {nodes}")
        return generators[nodes].draw(cell)
    if cell.plan == "delay":
        from . import kdly
        return kdly.draw(cell)
    raise ValueError(f"{cell.name}: no layout generator for the plan {cell.plan!r}")
