"""Liberty writer: a characterised library of one corner, rendered from a jinja2 template."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent / "templates"
COMMAND = "python -m wikeep.characterize"

# our corners and the kit's names for them, as in sg13g2_stdcell_typ_1p20V_25C.lib
KIT_NAMES = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}


def library_name(corner):
    if corner not in KIT_NAMES:
        raise ValueError(f"no Liberty corner {corner!r}; the Liberty corners are {', '.join(KIT_NAMES)}")
    return f"wikeep_{KIT_NAMES[corner]}"


def file_name(corner):
    return f"{library_name(corner)}.lib"


@dataclass(frozen=True)
class Template:
    name: str
    variable_1: str
    index_1: tuple
    variable_2: str = ""
    index_2: tuple = ()
    group: str = "lu_table_template"


@dataclass
class Table:
    template: Template
    values: list

    def __post_init__(self):
        rows = len(self.template.index_1)
        columns = len(self.template.index_2) or 1
        values = [list(row) if isinstance(row, (list, tuple)) else [row] for row in self.values]
        if len(values) != rows or any(len(row) != columns for row in values):
            shape = [len(row) for row in values]
            raise ValueError(f"table of {self.template.name} needs {rows} rows of {columns}, got {shape}")
        for row in values:
            for value in row:
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ValueError(f"table of {self.template.name} holds {value!r}")
        self.values = values

    @property
    def index_1(self):
        return self.template.index_1

    @property
    def index_2(self):
        return self.template.index_2


@dataclass
class Arc:
    related_pin: str
    timing_type: str
    tables: list
    timing_sense: str = ""
    about: str = ""


@dataclass
class Power:
    related_pin: str
    tables: list
    about: str = ""


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = 0.0
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    clock: bool = False
    function: str = ""
    max_capacitance: float = 0.0
    timing: list = field(default_factory=list)
    internal_power: list = field(default_factory=list)


@dataclass
class LeakageState:
    when: str
    value: float
    about: str = ""


@dataclass
class CellView:
    name: str
    area: float
    leakage: float
    leakage_states: list
    pins: list
    about: str = ""


@dataclass
class Library:
    corner: str
    voltage: float
    temperature: float
    templates: list
    cells: list
    max_transition: float
    command: str = COMMAND

    @property
    def name(self):
        return library_name(self.corner)


def fmt(value):
    """Six significant digits, as the kit's files give them."""
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"cannot write {value!r} into Liberty")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(fmt(value) for value in values)


def render(library):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
        trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True, autoescape=False,
    )
    environment.globals.update(fmt=fmt, numbers=numbers)
    return environment.get_template("liberty.lib.j2").render(library=library)


def write(library, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / file_name(library.corner)
    path.write_text(render(library))
    return path


# reading back

def read(path):
    """A Liberty file parsed by liberty-parser; a missing or garbled file fails."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Liberty file {path} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:  # liberty-parser raises its own parse errors
        raise ValueError(f"{path} is not Liberty: {error}") from None


def find_cell(library, name):
    for cell in library.get_groups("cell"):
        if cell.args and str(cell.args[0]).strip('"') == name:
            return cell
    return None


def unquote(value):
    return str(value).strip().strip('"')


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation inside a table's index range; a point outside it fails."""
    def bracket(index, value, what):
        if not index[0] - 1e-12 <= value <= index[-1] + 1e-12:
            raise ValueError(f"{what} {value:g} lies outside the table's {index[0]:g} to {index[-1]:g}")
        for k in range(len(index) - 1):
            if value <= index[k + 1] + 1e-12:
                return k, (value - index[k]) / (index[k + 1] - index[k])
        return len(index) - 2, 1.0

    i, u = bracket(index_1, x, "index_1")
    j, v = bracket(index_2, y, "index_2")
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def table_at(group, x, y):
    index_1 = [float(value) for value in group.get_array("index_1")[0]]
    index_2 = [float(value) for value in group.get_array("index_2")[0]]
    values = [[float(value) for value in row] for row in group.get_array("values")]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError(f"{group.group_name}: values do not fit index_1 and index_2")
    return interpolate(index_1, index_2, values, x, y)


def delays(library, cell_name, output, slew, load):
    """{related pin: {table kind: ns}} of an output's delay tables at one input slew (ns) and load (pF)."""
    cell = find_cell(library, cell_name)
    if cell is None:
        raise KeyError(f"the Liberty has no cell {cell_name}")
    pins = [pin for pin in cell.get_groups("pin") if unquote(pin.args[0]) == output]
    if len(pins) != 1:
        raise ValueError(f"{cell_name}: {len(pins)} pins named {output}")
    found = {}
    for arc in pins[0].get_groups("timing"):
        related = unquote(arc["related_pin"])
        for kind in ("cell_rise", "cell_fall"):
            for group in arc.get_groups(kind):
                # two arcs from one pin (conditional ones, say): the model takes the slower
                value = table_at(group, slew, load)
                tables = found.setdefault(related, {})
                tables[kind] = max(value, tables.get(kind, value))
    if not found:
        raise ValueError(f"{cell_name}/{output} has no delay table")
    return found


def constraints(library, cell_name, timing_type, kind, slew, related_slew):
    """{pin: (related pin, ns)} of one kind of constraint table, such as setup_rising's fall_constraint.

    Each table is read at the constrained pin's slew and the related pin's slew (ns). Two tables of
    one kind on a pin give the greater value, which is the stricter setup or hold.
    """
    cell = find_cell(library, cell_name)
    if cell is None:
        raise KeyError(f"the Liberty has no cell {cell_name}")
    found = {}
    for pin in cell.get_groups("pin"):
        name = unquote(pin.args[0])
        for arc in pin.get_groups("timing"):
            if unquote(arc["timing_type"]) != timing_type:
                continue
            related = unquote(arc["related_pin"])
            for group in arc.get_groups(kind):
                value = table_at(group, slew, related_slew)
                if name in found and found[name][0] != related:
                    raise ValueError(f"{cell_name}/{name}: {timing_type} tables against {found[name][0]} and {related}")
                found[name] = (related, max(value, found.get(name, (related, value))[1]))
    return found
