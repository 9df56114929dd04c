"""Transistor-level cell descriptions and the schematic SPICE writer."""

import re
from dataclasses import dataclass, field

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float = 0.13

    @property
    def bulk(self):
        return "VSS" if self.kind == "nmos" else "VDD"


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    function: dict
    precharge: str = ""
    legal: str = ""               # allowed inputs, for signoff; one-hot RS in the multiplexers
    devices: list = field(default_factory=list)
    plan: str = "domino"          # the layout generator that draws it: domino stage or delay line
    groups: dict = field(default_factory=dict)   # a domino stage's device groups, by name
    keeper: str = ""              # a domino stage's keeper style, which picks how its keeper group is drawn

    @property
    def ports(self):
        return self.inputs + self.outputs + ["VDD", "VSS"]

    def add(self, name, kind, drain, gate, source, width, length=0.13, group=None):
        self.devices.append(Device(name, kind, drain, gate, source, width, length))
        if group:
            self.groups.setdefault(group, []).append(name)

    def group(self, name):
        """The devices of one group, in the order they were added."""
        if name not in self.groups:
            raise KeyError(f"{self.name} has no device group {name}")
        return [self.device(device) for device in self.groups[name]]

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")

    def nets(self):
        nets = set()
        for device in self.devices:
            nets.update((device.drain, device.gate, device.source, device.bulk))
        return nets

    def check(self):
        if not NAME.match(self.name):
            raise ValueError(f"bad cell name {self.name!r}")
        if not self.devices:
            raise ValueError(f"{self.name} has no devices")
        seen = set()
        for device in self.devices:
            if device.kind not in MODELS:
                raise ValueError(f"{self.name}/{device.name}: unknown device kind {device.kind!r}")
            if device.name in seen:
                raise ValueError(f"{self.name}: device {device.name} appears twice")
            seen.add(device.name)
            for net in (device.drain, device.gate, device.source):
                if not NAME.match(net):
                    raise ValueError(f"{self.name}/{device.name}: bad net name {net!r}")
            if not (0.15 <= device.width <= 50) or not (0.13 <= device.length <= 10):
                raise ValueError(f"{self.name}/{device.name}: size w={device.width} l={device.length} is out of range")
        grouped = [name for names in self.groups.values() for name in names]
        if len(grouped) != len(set(grouped)):
            raise ValueError(f"{self.name}: a device is in two groups")
        if self.groups and set(grouped) != seen:
            raise ValueError(f"{self.name}: devices {sorted(seen - set(grouped))} are in no group")
        nets = self.nets()
        for port in self.ports:
            if port not in nets:
                raise ValueError(f"{self.name}: port {port} touches no device")
        for output in self.outputs:
            if output not in self.function:
                raise ValueError(f"{self.name}: output {output} has no declared function")
        return self


def um(value):
    if abs(value * 1000 - round(value * 1000)) > 1e-6 or value <= 0:
        raise ValueError(f"size {value} um is not a positive whole number of nanometres")
    return f"{value:.3f}u".replace(".000u", "u")


SIZE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u|n)?$")


def size_um(text):
    match = SIZE.match(text)
    if not match:
        raise ValueError(f"cannot read size {text!r}")
    value = float(match.group(1))
    scale = {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]
    return value * scale


def spice(cell, header=None):
    """Schematic netlist of one cell, one X line a device, sizes in um."""
    cell.check()
    lines = []
    if header:
        lines.append(f"* {header}")
    lines.append(f".subckt {cell.name} {' '.join(cell.ports)}")
    for device in cell.devices:
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{MODELS[device.kind]} w={um(device.width)} l={um(device.length)} ng=1"
        )
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def read_spice(text):
    """Parse a netlist written by spice() back into (name, ports, devices)."""
    cells = []
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"line {number}: unexpected .subckt")
            current = {"name": words[1], "ports": words[2:], "devices": []}
        elif key == ".ends":
            if current is None:
                raise ValueError(f"line {number}: .ends without .subckt")
            cells.append(current)
            current = None
        elif key.startswith("x") and current is not None:
            if len(words) < 6:
                raise ValueError(f"line {number}: device line is too short: {line}")
            params = {}
            for word in words[6:]:
                if "=" not in word:
                    raise ValueError(f"line {number}: cannot read parameter {word!r}")
                name, value = word.split("=", 1)
                params[name.lower()] = value
            if "w" not in params or "l" not in params:
                raise ValueError(f"line {number}: device has no w or l")
            if words[5] not in MODELS.values():
                raise ValueError(f"line {number}: unknown model {words[5]!r}")
            try:
                params["w"], params["l"] = size_um(params["w"]), size_um(params["l"])
            except ValueError as error:
                raise ValueError(f"line {number}: {error}") from None
            current["devices"].append({"name": words[0][1:], "pins": words[1:5], "model": words[5], **params})
        else:
            raise ValueError(f"line {number}: cannot read {line!r}")
    if current is not None:
        raise ValueError("netlist ends inside a .subckt")
    if not cells:
        raise ValueError("netlist holds no .subckt")
    return cells
