"""Layout generators, one for each circuit plan."""


def draw(cell):
    """The layout of a cell, by the generator that its plan names."""
    if cell.plan == "domino":
        from . import dmux
        return dmux.draw(cell)
    if cell.plan == "split":
        from . import split
        return split.draw(cell)
    if cell.plan == "delay":
        from . import kdly
        return kdly.draw(cell)
    raise ValueError(f"{cell.name}: no layout generator for the plan {cell.plan!r}")
