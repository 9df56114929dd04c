"""OpenSTA runs on small netlists of our cells and the kit's, and the slacks they report."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT_LIB = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
END = "wikeep end of report"
LIMIT = 600                        # s; a run of a few cells takes under a second

ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
GROUP = re.compile(r"^(min_delay/hold|max_delay/setup) group (\S+)$")
GROUP_SLACK = re.compile(r"^(\S+)\s+(-?\d+\.\d+)$")
RULE = re.compile(r"^-+$")


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    kind: str            # "hold" or "setup"
    endpoint: str        # instance/pin, or a port
    required: float      # ns
    arrival: float
    slack: float

    @property
    def met(self):
        return self.slack >= 0


def kit_lib(corner_name):
    """The kit's standard-cell Liberty of one corner, such as typ_1p20V_25C."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StaError("PDK_ROOT is not set")
    path = Path(root) / KIT_LIB / f"sg13g2_stdcell_{corner_name}.lib"
    if not path.is_file():
        raise StaError(f"{path} is missing")
    return path


def script(libs, netlist, top, sdc, reports):
    lines = [f"read_liberty {Path(lib).resolve()}" for lib in libs]
    lines += [f"read_verilog {Path(netlist).resolve()}", f"link_design {top}", f"read_sdc {Path(sdc).resolve()}"]
    lines += list(reports)
    lines += [f'puts "{END}"', "exit"]
    return "\n".join(lines) + "\n"


def run(text, folder):
    """Run OpenSTA on a script; any warning, error, crash or cut-off report fails."""
    binary = shutil.which("sta")
    if binary is None:
        raise StaError("sta (OpenSTA) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.tcl"
    path.write_text(text)
    try:
        result = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(path)], cwd=folder,
                                capture_output=True, text=True, timeout=LIMIT)
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA did not finish {path} within {LIMIT} s") from None
    output = result.stdout + result.stderr
    (folder / "sta.out").write_text(output)
    if result.returncode != 0:
        raise StaError(f"OpenSTA exited with {result.returncode} on {path}:\n{output}")
    complaints = [line for line in output.splitlines() if re.match(r"^(Warning|Error)\b", line)]
    if complaints:
        raise StaError(f"OpenSTA complained on {path}:\n" + "\n".join(complaints))
    if END not in output.splitlines():
        raise StaError(f"OpenSTA stopped before the end of {path}:\n{output}")
    return output


def checks(output):
    """The endpoints of report_checks -format end: a Check for each line under each group heading.

    A line under a heading that is no endpoint, a heading with no endpoint, or no heading at all fails.
    """
    found, kind, rows, in_table = [], None, 0, False
    for line in output.splitlines():
        text = line.strip()
        heading = GROUP.match(text)
        if heading:
            if kind is not None and rows == 0:
                raise StaError(f"no endpoint under the {kind} heading")
            kind, rows, in_table = ("hold" if heading.group(1).startswith("min") else "setup"), 0, False
            continue
        if kind is None:
            continue
        if RULE.match(text):
            in_table = True
            continue
        if not in_table:
            continue
        if not text:
            if rows == 0:
                raise StaError(f"no endpoint under the {kind} heading")
            kind, in_table = None, False
            continue
        match = ENDPOINT.match(text)
        if match is None:
            raise StaError(f"cannot read the endpoint line {line!r}")
        endpoint, _, required, arrival, slack, verdict = match.groups()
        check = Check(kind, endpoint, float(required), float(arrival), float(slack))
        if check.met != (verdict == "MET"):
            raise StaError(f"slack and verdict disagree in {line!r}")
        found.append(check)
        rows += 1
    if kind is not None and rows == 0:
        raise StaError(f"no endpoint under the {kind} heading")
    if not found:
        raise StaError("the report holds no endpoint")
    return found


def violations(output):
    """The lines of report_check_types -violators that report a violation or a negative group slack."""
    found = [line.strip() for line in output.splitlines() if "(VIOLATED)" in line]
    in_groups = False
    for line in output.splitlines():
        text = line.strip()
        if re.match(r"^Group\s+Slack$", text):
            in_groups = True
            continue
        if not in_groups or RULE.match(text):
            continue
        match = GROUP_SLACK.match(text)
        if match is None:
            in_groups = False
            continue
        if float(match.group(2)) < 0:
            found.append(text)
    return found


def only(found, kind, endpoint):
    """The one check of this kind at this endpoint; none or several fail."""
    matches = [check for check in found if check.kind == kind and check.endpoint == endpoint]
    if len(matches) != 1:
        raise StaError(f"{len(matches)} {kind} checks at {endpoint}")
    return matches[0]


def section(output, name):
    """The text that OpenSTA printed between `puts "section NAME"` and the next marker."""
    lines = output.splitlines()
    start = f"section {name}"
    if lines.count(start) != 1:
        raise StaError(f"{lines.count(start)} markers '{start}' in the output")
    index = lines.index(start) + 1
    stop = index
    while stop < len(lines) and not lines[stop].startswith("section ") and lines[stop] != END:
        stop += 1
    if stop == len(lines):
        raise StaError(f"section {name} has no end marker")
    return "\n".join(lines[index:stop])


def paths(text):
    """The checks of one report_checks -format end, or [] where OpenSTA says it found no path."""
    if text.strip() == "No paths found.":
        return []
    return checks(text)
