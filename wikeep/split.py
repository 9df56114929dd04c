"""Keeper split study of wikeep_dmux16_cond_1, on netlists that signoff extracts."""

import argparse
import dataclasses
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, circuit, study
from .cells import dmux, kdly
from .layout import draw, lef, magic
from .spice import run as spice

ROOT = Path(__file__).resolve().parent.parent
COND = "wikeep_dmux16_cond_1"
CONV = "wikeep_dmux16_conv_1"
KDLY = "wikeep_kdly_1"
CORNERS = ("tt", "ss", "fs")
COMMAND = "python -m wikeep.split"

# PK0 as drawn, and at the same W/L twice as wide and long, which leaves PK1 three widths
KEEPERS = [(0.30, 1.00, (0.15,)), (0.60, 2.00, (0.15, 0.30, 0.45))]
DELAY_LENGTHS = (0.40, 0.50, 0.60)
UGNM_FLOOR = 250.0        # the conventional cell's margin at fs


def limits():
    rows = {row["name"]: row for row in tomllib.loads(bench.LIMITS.read_text())["spec"]}
    own = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "wikeep.toml").read_text()).get("spec", [])}
    return rows, own


ROWS, OWN_ROWS = limits()
LOSS_MAX = float(ROWS["dmux16_cond_ugnm_loss"]["max"])
MARGIN_MIN = float(ROWS["dmux16_cond_tkeeper"]["min"])
TKEEPER_MAX = float(ROWS["kdly_tkeeper"]["max"])


@dataclasses.dataclass(frozen=True)
class Point:
    pk0_width: float
    pk0_length: float
    pk1: float
    delay_length: float

    @property
    def sizes(self):
        return dataclasses.replace(dmux.CONV16, keeper_width=self.pk0_width, keeper_length=self.pk0_length)

    @property
    def label(self):
        return f"k{self.pk0_width:.2f}x{self.pk0_length:.2f}_p{self.pk1:.2f}_d{self.delay_length:.2f}"

    def cells(self):
        return {
            CONV: dmux.dmux_conv(16, self.sizes),
            COND: dmux.dmux_cond(16, self.sizes, dataclasses.replace(dmux.COND16, pk1=self.pk1)),
            KDLY: kdly.kdly(dataclasses.replace(kdly.KDLY, length=self.delay_length)),
        }


# the width rule, read from extracted netlists
def keepers(netlist_text):
    """{gate: [(w, l), ...]} of the PMOS from DYN to VDD that CLK does not drive (um)."""
    found = {}
    for line, fields in study.read_lines(netlist_text):
        if not fields:
            continue
        name, drain, gate, source, body, model, rest = fields
        if not model.endswith("pmos") or {drain.lower(), source.lower()} != {"dyn", "vdd"} or gate.lower() == "clk":
            continue
        params = dict(word.split("=", 1) for word in rest.split() if "=" in word)
        if "w" not in params or "l" not in params:
            raise study.StudyError(f"the keeper line {line!r} gives no w or l")
        found.setdefault(gate.lower(), []).append((circuit.size_um(params["w"]), circuit.size_um(params["l"])))
    return found


def check_split(conventional, conditional, tolerance=1e-6):
    """PK1 (gate KB) and PK2 (gate KG) against PK0: widths that add up and one common length."""
    pk0, split = keepers(conventional), keepers(conditional)
    if set(pk0) != {"kb"} or set(split) != {"kb", "kg"}:
        raise study.StudyError(f"keeper gates {sorted(pk0)} and {sorted(split)}, where kb and kb, kg were expected")
    lengths = {round(length, 6) for devices in (pk0["kb"], split["kb"], split["kg"]) for _, length in devices}
    if len(lengths) != 1:
        raise study.StudyError(f"the keepers have lengths {sorted(lengths)} um, not one")
    whole = sum(width for width, _ in pk0["kb"])
    parts = sum(width for width, _ in split["kb"]) + sum(width for width, _ in split["kg"])
    if abs(whole - parts) > tolerance:
        raise study.StudyError(f"PK1 and PK2 add up to {parts:.3f} um, PK0 is {whole:.3f} um")
    return whole, lengths.pop()


def points():
    return [Point(width, length, pk1, delay) for width, length, splits in KEEPERS for pk1 in splits for delay in DELAY_LENGTHS]


def build(point, folder):
    """Layout, Magic and signoff extract of the three cells of one point; returns the netlist text."""
    folder = Path(folder)
    cells = point.cells()
    widths = {}
    for name, cell in cells.items():
        layout = draw(cell)
        _, errors, _ = magic.run(layout, folder)
        if errors:
            raise study.StudyError(f"{folder}: Magic finds {errors} DRC errors in {name}")
        for sub, text in (("spice", circuit.spice(cell, header="keeper split study point")), ("lef", lef.lef(layout))):
            (folder / sub).mkdir(parents=True, exist_ok=True)
            (folder / sub / f"{name}.{'spice' if sub == 'spice' else 'lef'}").write_text(text)
        widths[name] = layout.width
    study.config(folder, list(cells), f"{COMMAND} for one point of the keeper split study")
    study.extract(folder, *cells)
    parts = []
    for name in cells:
        netlist = folder / "build" / "extracted" / f"{name}.spice"
        if not netlist.is_file():
            raise study.StudyError(f"{folder}: signoff extract wrote no {netlist.name}")
        parts.append(netlist.read_text())
    return "\n".join(parts), widths


def measure(point, folder, reference, pool):
    text, widths = build(point, folder)
    jobs = {}
    for corner in CORNERS:
        ctx = study.context(Path(folder) / "sim", corner, text, reference)
        jobs[("cond", corner)] = pool.submit(bench.measure, ctx, bench.BENCHES["dmux16_cond"])
        line = study.context(Path(folder) / "line", corner, text, reference)
        jobs[("kdly", corner)] = pool.submit(bench.measure_delay, line, bench.BENCHES["kdly"])
    result = {key: job.result()[0] for key, job in jobs.items()}
    return {"widths": widths, "figures": result}


def admissible(row):
    figures = row["figures"]
    for corner in CORNERS:
        cond, line = figures[("cond", corner)], figures[("kdly", corner)]
        if cond["ugnm_loss_mv"] > LOSS_MAX or cond["tkeeper_margin_ps"] <= MARGIN_MIN:
            return False
        if line["tkeeper_ps"] > TKEEPER_MAX or line["recovery_ps"] > float(OWN_ROWS["kdly_recovery"]["max"]):
            return False
        if cond["evaluates_500mhz"] < 1:
            return False
    fs = figures[("cond", "fs")]
    return fs["ugnm_mv"] >= UGNM_FLOOR and fs["ugnm_500mhz_mv"] >= UGNM_FLOOR


def least_margin(row):
    return min(row["figures"][("cond", corner)]["tkeeper_margin_ps"] for corner in CORNERS)


def pick(rows):
    """The admissible point with the least delay at tt.

    PK2 is off until T_keeper has passed, so the delay hardly moves with T_keeper. Points within
    TIE of the least delay count as equal, and the one with the most T_keeper margin wins, since
    the margin is what clock skew between a delay cell and its lanes eats.
    """
    good = [row for row in rows if admissible(row)]
    if not good:
        raise study.StudyError("no point of the split meets the noise margin, loss and T_keeper rows")
    least = min(row["figures"][("cond", "tt")]["delay_ps"] for row in good)
    close = [row for row in good if row["figures"][("cond", "tt")]["delay_ps"] <= least * (1 + study.TIE)]
    return max(close, key=least_margin)


COLUMNS = [
    ("pk0", lambda p, f: f"{p.pk0_width:.2f}/{p.pk0_length:.2f}"),
    ("pk1", lambda p, f: f"{p.pk1:.2f}"),
    ("pk2", lambda p, f: f"{p.pk0_width - p.pk1:.2f}"),
    ("kdly_l", lambda p, f: f"{p.delay_length:.2f}"),
    ("delay_tt_ps", lambda p, f: f"{f[('cond', 'tt')]['delay_ps']:.1f}"),
    ("conv_tt_ps", lambda p, f: f"{f[('conv_delay', 'tt')]:.1f}"),
    ("energy_tt_fj", lambda p, f: f"{f[('cond', 'tt')]['energy_fj']:.1f}"),
    ("ugnm_fs_mv", lambda p, f: f"{f[('cond', 'fs')]['ugnm_mv']:.0f}"),
    ("ugnm_500mhz_fs_mv", lambda p, f: f"{f[('cond', 'fs')]['ugnm_500mhz_mv']:.0f}"),
    *[(f"loss_{c}_mv", (lambda c: lambda p, f: f"{f[('cond', c)]['ugnm_loss_mv']:.1f}")(c)) for c in CORNERS],
    *[(f"margin_{c}_ps", (lambda c: lambda p, f: f"{f[('cond', c)]['tkeeper_margin_ps']:.1f}")(c)) for c in CORNERS],
    ("tkeeper_ss_ps", lambda p, f: f"{f[('kdly', 'ss')]['tkeeper_ps']:.1f}"),
    ("recovery_ss_ps", lambda p, f: f"{f[('kdly', 'ss')]['recovery_ps']:.1f}"),
]


def table(rows, picked, revision):
    header = [name for name, _ in COLUMNS] + ["pick"]
    body = []
    for row in rows:
        figures = dict(row["figures"])
        figures[("conv_delay", "tt")] = row["conv_tt_ps"]
        mark = "picked" if row is picked else ("" if admissible(row) else "out")
        body.append([value(row["point"], figures) for _, value in COLUMNS] + [mark])
    return "\n".join(study.simple_table(header, body, COMMAND, revision))


def run(out):
    out = Path(out)
    revision = study.commit()
    reference_folder = out / "reference_cell"
    study.config(reference_folder)
    study.extract(reference_folder, bench.MUX4)
    reference = reference_folder / "build" / "extracted" / f"{bench.MUX4}.spice"
    pool = ThreadPoolExecutor(max_workers=64)
    points_pool = ThreadPoolExecutor(max_workers=12)
    jobs = {point: points_pool.submit(measure, point, out / "points" / point.label, reference, pool) for point in points()}
    rows = []
    for point, job in jobs.items():
        row = {"point": point, **job.result()}
        rows.append(row)
        print(f"{point.label}: " + " ".join(f"{key[0]}.{key[1]}.delay={value.get('delay_ps', 0):.1f}" for key, value in row["figures"].items()), flush=True)

    # the conventional cell at each PK0, for the cost of redrawing it
    conv = {}
    for width, length, _ in KEEPERS:
        point = next(p for p in points() if (p.pk0_width, p.pk0_length) == (width, length))
        folder = out / "points" / point.label
        text = (folder / "build" / "extracted" / f"{CONV}.spice").read_text()
        ctx = study.context(folder / "conv", "tt", text, reference)
        conv[(width, length)] = pool.submit(bench.measure, ctx, bench.BENCHES["dmux16_conv"])
    for row in rows:
        figures, _ = conv[(row["point"].pk0_width, row["point"].pk0_length)].result()
        row["conv_tt_ps"] = figures["delay_ps"]
    pool.shutdown()
    points_pool.shutdown()
    return rows, revision


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default=str(ROOT / "build" / "split"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "study_cond16.rst"))
    args = parser.parse_args(argv)
    try:
        rows, revision = run(args.out)
        picked = pick(rows)
    except (study.StudyError, bench.MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"split: {error}", file=sys.stderr)
        return 1
    Path(args.table).write_text(table(rows, picked, revision))
    print(f"picked: {picked['point']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
