from .dmux import dmux_cond as conditional, dmux_conv as conventional, dmux_split2 as split
from .kdly import kdly as delay_line

CELLS = {
    "wikeep_dmux16_conv_1": lambda: conventional(16),
    "wikeep_dmux16_cond_1": lambda: conditional(16),
    "wikeep_dmux16_split2_1": lambda: split(16),
    "wikeep_kdly_1": delay_line,
}

# cells that the characteriser takes; the block takes those of signoff's list that it also has a lane plan for
CHARACTERISED = ["wikeep_dmux16_conv_1", "wikeep_dmux16_cond_1", "wikeep_dmux16_split2_1", "wikeep_kdly_1"]


def cell(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell {name}; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[name]()
