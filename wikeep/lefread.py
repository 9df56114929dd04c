"""LEF macro reader and the Metal2 pin access rule."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import tech

TOKEN = re.compile(r'"[^"]*"|"|;|[^\s;"]+')
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

HEADER = {
    "VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE",
    "NOWIREEXTENSIONATPIN", "MANUFACTURINGGRID", "USEMINSPACING", "CLEARANCEMEASURE",
}
HEADER_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS"}
MACRO_SKIP = {"PROPERTY", "FOREIGN"}
PIN_SKIP = {"PROPERTY", "NETEXPR", "SHAPE"}
OXIDES = {"OXIDE1", "OXIDE2", "OXIDE3", "OXIDE4"}

# words that open a statement of their own, so a statement that runs into one has lost its ';'
KEYWORDS = {
    "END", "MACRO", "PIN", "PORT", "OBS", "RECT", "POLYGON", "PATH", "VIA",
    "CLASS", "SIZE", "ORIGIN", "SYMMETRY", "SITE", "FOREIGN", "PROPERTY",
    "DIRECTION", "USE", "SHAPE", "NETEXPR",
}


@dataclass
class Pin:
    name: str
    direction: str | None = None
    use: str | None = None
    rects: list = field(default_factory=list)
    antenna_model: str | None = None
    gate_area: dict = field(default_factory=dict)      # um2 by layer, None where no LAYER is given
    diff_area: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    macro_class: str | None = None
    size: tuple | None = None
    site: str | None = None
    symmetry: tuple = ()
    origin: tuple = (0.0, 0.0)
    pins: dict = field(default_factory=dict)
    obstructions: list = field(default_factory=list)


class Tokens:
    def __init__(self, text, source):
        self.source = source
        self.words = []
        self.last_line = 0
        for number, line in enumerate(text.splitlines(), 1):
            self.last_line = number
            for word in TOKEN.findall(line):
                if word.startswith("#"):
                    break
                if word == '"':
                    raise self.error(number, "string is not closed on its line")
                self.words.append((word, number))
        self.index = 0

    def error(self, line, message):
        return ValueError(f"{self.source} line {line}: {message}")

    def done(self):
        return self.index >= len(self.words)

    def next(self, what, opened):
        if self.done():
            raise self.error(opened, f"{what} is not closed, the file ends at line {self.last_line}")
        word = self.words[self.index]
        self.index += 1
        return word

    def name(self, what, at):
        word, line = self.next(what, at)
        if word == ";" or word in KEYWORDS:
            raise self.error(line, f"{what} has no name")
        return word

    def statement(self, keyword, at):
        words = []
        while True:
            if self.done():
                raise self.error(at, f"{keyword} statement has no ';'")
            word, line = self.words[self.index]
            if word in KEYWORDS or (word.startswith("ANTENNA") and word != "ANTENNACELL"):
                raise self.error(line, f"{keyword} statement of line {at} has no ';' before {word}")
            self.index += 1
            if word == ";":
                return words
            words.append(word)

    def number(self, word, at):
        if not NUMBER.match(word):
            raise self.error(at, f"{word!r} is not a number")
        return float(word)

    def numbers(self, keyword, at, count):
        words = self.statement(keyword, at)
        if len(words) != count:
            raise self.error(at, f"{keyword} needs {count} numbers, found {len(words)}: {' '.join(words)}")
        return [self.number(word, at) for word in words]


def read_lef(path):
    """Macros of a LEF file, by name in file order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"LEF file {path} does not exist")
    return parse_lef(path.read_text(), str(path))


def parse_lef(text, source="<lef>"):
    tokens = Tokens(text, source)
    macros = {}
    while not tokens.done():
        word, at = tokens.next("file", 0)
        if word == "MACRO":
            macro = read_macro(tokens, at)
            if macro.name in macros:
                raise tokens.error(at, f"MACRO {macro.name} appears twice")
            macros[macro.name] = macro
        elif word == "SITE":
            name = tokens.name("SITE", at)
            skip_block(tokens, f"SITE {name}", name, at)
        elif word in HEADER_BLOCKS:
            skip_block(tokens, word, word, at)
        elif word in HEADER:
            tokens.statement(word, at)
        elif word == "END":
            end, line = tokens.next("END", at)
            if end != "LIBRARY":
                raise tokens.error(line, f"END {end} closes nothing")
            if not tokens.done():
                raise tokens.error(tokens.words[tokens.index][1], "text after END LIBRARY")
        else:
            raise tokens.error(at, f"unexpected {word} at the top level")
    if not macros:
        raise ValueError(f"{source}: holds no MACRO")
    return macros


def skip_block(tokens, what, closing, opened):
    while True:
        word, at = tokens.next(what, opened)
        if word == "END":
            end, line = tokens.next(what, opened)
            if end != closing:
                raise tokens.error(line, f"END {end} does not close {what} of line {opened}")
            return
        words = []
        while word != ";":
            if word == "END":
                raise tokens.error(at, f"statement in {what} has no ';' before END")
            words.append(word)
            word, at = tokens.next(what, opened)


def read_macro(tokens, opened):
    name = tokens.name("MACRO", opened)
    macro = Macro(name)
    what = f"MACRO {name}"
    while True:
        word, at = tokens.next(what, opened)
        if word == "END":
            end, line = tokens.next(what, opened)
            if end != name:
                raise tokens.error(line, f"END {end} does not close {what} of line {opened}")
            break
        if word == "CLASS":
            macro.macro_class = " ".join(tokens.statement(word, at))
        elif word == "SIZE":
            words = tokens.statement(word, at)
            if len(words) != 3 or words[1] != "BY":
                raise tokens.error(at, f"SIZE must read SIZE w BY h, found {' '.join(words)}")
            macro.size = (tokens.number(words[0], at), tokens.number(words[2], at))
        elif word == "ORIGIN":
            macro.origin = tuple(tokens.numbers(word, at, 2))
        elif word == "SYMMETRY":
            words = tokens.statement(word, at)
            for axis in words:
                if axis not in ("X", "Y", "R90"):
                    raise tokens.error(at, f"unknown symmetry {axis}")
            macro.symmetry = tuple(words)
        elif word == "SITE":
            words = tokens.statement(word, at)
            if not words:
                raise tokens.error(at, "SITE has no name")
            macro.site = words[0]
        elif word == "PIN":
            pin = read_pin(tokens, at, name)
            if pin.name in macro.pins:
                raise tokens.error(at, f"PIN {pin.name} appears twice in {what}")
            macro.pins[pin.name] = pin
        elif word == "OBS":
            macro.obstructions += read_geometry(tokens, f"OBS of {what}", at)
        elif word in MACRO_SKIP:
            tokens.statement(word, at)
        else:
            raise tokens.error(at, f"unexpected {word} in {what}")
    if macro.size is None:
        raise tokens.error(opened, f"{what} has no SIZE")
    return macro


def read_pin(tokens, opened, macro):
    name = tokens.name("PIN", opened)
    pin = Pin(name)
    what = f"PIN {name} of MACRO {macro}"
    port = None
    while True:
        word, at = tokens.next(what, opened)
        if word == "END":
            end, line = tokens.next(what, opened)
            if end != name:
                raise tokens.error(line, f"END {end} does not close {what} of line {opened}")
            return pin
        if word == "DIRECTION":
            pin.direction = " ".join(tokens.statement(word, at))
        elif word == "USE":
            pin.use = " ".join(tokens.statement(word, at))
        elif word == "PORT":
            port = at
            pin.rects += read_geometry(tokens, f"PORT of {what}", at)
        elif word == "ANTENNAMODEL":
            words = tokens.statement(word, at)
            if len(words) != 1 or words[0] not in OXIDES:
                raise tokens.error(at, f"ANTENNAMODEL must name OXIDE1 to OXIDE4, found {' '.join(words)}")
            if pin.antenna_model not in (None, words[0]):
                raise tokens.error(at, f"{what} gives a second antenna model, which this reader does not take")
            pin.antenna_model = words[0]
        elif word in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            areas = pin.gate_area if word == "ANTENNAGATEAREA" else pin.diff_area
            layer, value = antenna_area(tokens, word, at)
            if layer in areas:
                raise tokens.error(at, f"{word} of {what} gives LAYER {layer} twice")
            areas[layer] = value
        elif word in PIN_SKIP or word.startswith("ANTENNA"):
            tokens.statement(word, at)
        elif word == name and port is not None:
            raise tokens.error(at, f"END {name} was taken as the END of the PORT of line {port}, which has none")
        else:
            raise tokens.error(at, f"unexpected {word} in {what}")


def antenna_area(tokens, keyword, at):
    """LAYER and value of 'keyword value [LAYER name] ;'."""
    words = tokens.statement(keyword, at)
    if len(words) not in (1, 3) or (len(words) == 3 and words[1] != "LAYER"):
        raise tokens.error(at, f"{keyword} must read {keyword} value [LAYER name], found {' '.join(words)}")
    value = tokens.number(words[0], at)
    if value < 0:
        raise tokens.error(at, f"{keyword} {words[0]} is negative")
    return (words[2] if len(words) == 3 else None), value


def read_geometry(tokens, what, opened):
    rects = []
    layer = None
    while True:
        word, at = tokens.next(what, opened)
        if word == "END":
            return rects
        if word == "LAYER":
            words = tokens.statement(word, at)
            if not words:
                raise tokens.error(at, "LAYER has no name")
            layer = words[0]
        elif word == "RECT":
            words = tokens.statement(word, at)
            if words[:1] == ["MASK"]:
                words = words[2:]
            if len(words) != 4:
                raise tokens.error(at, f"RECT needs 4 numbers, found {len(words)}: {' '.join(words)}")
            if layer is None:
                raise tokens.error(at, f"RECT in {what} comes before any LAYER")
            x1, y1, x2, y2 = (tokens.number(value, at) for value in words)
            if x1 == x2 or y1 == y2:
                raise tokens.error(at, "RECT has no area")
            rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        elif word in ("WIDTH", "CLASS"):
            tokens.statement(word, at)
        elif word in ("POLYGON", "PATH", "VIA"):
            raise tokens.error(at, f"{word} in {what} is not supported, only RECT is read")
        else:
            raise tokens.error(at, f"unexpected {word} in {what}")


# pin access on the Metal2 track grid

def nm(value):
    return round(value * 1000)


def placement_phases():
    """Offsets of the cell origin past the last Metal2 track, one per distinct placement."""
    site = nm(tech.SITE_WIDTH)
    pitch = nm(tech.M2_TRACK_PITCH)
    count = pitch // math.gcd(site, pitch)
    return tuple(site * index % pitch / 1000 for index in range(count))


PHASES = placement_phases()


def pin_access(rect, phase):
    """Metal2 tracks (cell x) that can take a whole Via1 on this Metal1 rect at this phase.

    A cell at die x = 0.48 i sees the tracks at x = 0.42 k - phase. A flipped
    placement sees them at 0.42 k + phase, which is again one of the seven
    phases, so checking every phase covers both orientations.
    """
    layer, x1, y1, x2, y2 = rect
    if layer != "Metal1":
        return []
    x1, y1, x2, y2, offset = nm(x1), nm(y1), nm(x2), nm(y2), nm(phase)
    via = nm(tech.VIA1_SIZE)
    if y2 - y1 < via + 2 * nm(tech.VIA1_ENC_SIDE):
        return []
    if (y1 + y2) % (2 * nm(tech.M1_TRACK_PITCH)):
        return []

    # compare doubled distances so that an odd via size stays exact
    reach = via + 2 * nm(tech.VIA1_ENC_END)
    pitch = nm(tech.M2_TRACK_PITCH)
    tracks = []
    for step in range(-((-x1 - offset) // pitch), (x2 + offset) // pitch + 1):
        track = step * pitch - offset
        if 2 * (track - x1) >= reach and 2 * (x2 - track) >= reach:
            tracks.append(track / 1000)
    return tracks


def unreachable_phases(pin):
    """Phases at which no rect of the pin takes a Via1 on a Metal2 track."""
    return [phase for phase in PHASES if not any(pin_access(rect, phase) for rect in pin.rects)]
