"""One ngspice run a folder, single-threaded, with at most one run a core at a time."""

import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import tech

MARK = "wikeep-done"
ERROR = re.compile(r"error|timestep too small|singular matrix|no such vector|not found|aborted", re.IGNORECASE)
ECHO = re.compile(r"^wikeep\s+(\S+)\s*=\s*(\S+)\s*$")
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

_slots = threading.BoundedSemaphore(os.cpu_count() or 1)


class SimulationError(RuntimeError):
    pass


def kit_header(process, vdd, temp):
    """Models, temperature and supply as signoff writes them for a corner of the kit."""
    models = tech.pdk_root() / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* {process}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
    ])


def subckt_ports(netlist):
    """Port lists of every .subckt in a netlist file, continuation lines joined."""
    text = Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 3:
                raise SimulationError(f"{netlist}: .subckt line without ports: {line!r}")
            ports[words[1]] = words[2:]
    if not ports:
        raise SimulationError(f"{netlist} holds no .subckt")
    return ports


@dataclass
class Run:
    folder: Path
    log: str
    values: dict

    def table(self, name):
        return read_table(self.folder / name)

    @property
    def nodeset_missed(self):
        """ngspice only warns about a nodeset on a net it does not know, and then solves the wrong state."""
        return "nodeset on non-existent node" in self.log.lower()

    def value(self, name):
        if name not in self.values:
            raise SimulationError(f"{self.folder}: the deck printed no value {name}")
        return self.values[name]


def read_values(log):
    values = {}
    for line in log.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = float("nan")
            if not np.isfinite(value):
                raise SimulationError(f"cannot read the value in {line.strip()!r}")
            values[match.group(1)] = value
    return values


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path} holds fewer than two points")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise SimulationError(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: the first column does not rise")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def spiceinit(folder):
    source = tech.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(source, folder / ".spiceinit")


def simulate(deck, folder):
    """Run one deck in batch mode in its own folder and check that it finished cleanly."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    threads = THREADS.findall(deck)
    if not threads or any(count != "1" for count in threads):
        raise SimulationError(f"{folder}: the deck must say set num_threads=1, and only that")
    spiceinit(folder)
    (folder / "deck.sp").write_text(deck)

    # the kit's .spiceinit finds its OSDI models through PDK, which the machine sets to another kit
    env = dict(os.environ, PDK=tech.KIT, PDK_ROOT=str(tech.pdk_root().parent), OMP_NUM_THREADS="1")
    with _slots:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
    log = result.stdout
    (folder / "ngspice.out").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with status {result.returncode}")
    bad = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if bad:
        raise SimulationError(f"{folder}: ngspice reported: {bad[0]}")
    if MARK not in log:
        raise SimulationError(f"{folder}: the deck did not reach its end")
    return Run(folder, log, read_values(log))
