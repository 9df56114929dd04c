from .dmux import dmux_conv

CELLS = {
    "wikeep_dmux16_conv_1": lambda: dmux_conv(16),
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name}; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[name]()
