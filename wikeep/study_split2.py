"""Sizing study of the split domino wikeep_dmux16_split2_1, on netlists that signoff extracts."""

import argparse
import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, circuit, study
from .cells.dmux import Halves, dmux_split2
from .layout import lef, magic
from .layout import split as plan
from .spice import run as spice

ROOT = Path(__file__).resolve().parent.parent
CELL = "wikeep_dmux16_split2_1"
BENCH = bench.BENCHES["dmux16_split2"]
COMMAND = "python -m wikeep.study_split2"
UGNM_ROW = study.spec_min("dmux16_split2_ugnm")
UGNM_500MHZ_ROW = study.spec_min("dmux16_split2_ugnm_500mhz")
FMAX_ROW = study.spec_min("dmux16_split2_fmax")
BASE = Halves()


# stages: each sweeps some sizes around the best point so far
def stage_footer(best):
    return [dataclasses.replace(best, leg=leg, footer_fingers=fingers, nmos=nmos)
            for leg in (0.80, 0.96) for fingers in (3, 4, 5, 6) for nmos in (0.60, 0.96)]


def stage_nand(best):
    """The NAND2 PMOS with the keepers, because a stronger NAND2 turns at a lower noise level."""
    return [dataclasses.replace(best, pmos_finger=width, pmos_fingers=fingers, keeper_length=length)
            for width in (0.70, 0.80) for fingers in (2, 4) for length in (0.50, 0.75, 1.00)]


def stage_precharge(best):
    return [dataclasses.replace(best, precharge=width) for width in (0.60, 0.80, 1.00)]


def stage_keeper(best):
    return [dataclasses.replace(best, keeper_width=width, keeper_length=length)
            for width in (0.15, 0.30) for length in (0.50, 0.75, 1.00, 1.50, 2.00)]


def stage_again(best):
    return ([dataclasses.replace(best, footer_fingers=fingers) for fingers in (3, 4, 5, 6)]
            + [dataclasses.replace(best, nmos=nmos) for nmos in (0.60, 0.80, 0.96)])


STAGES = [("legs, footers and NAND2 NMOS", stage_footer), ("NAND2 PMOS and keepers", stage_nand),
          ("precharge", stage_precharge), ("keepers", stage_keeper), ("footers and NAND2 NMOS again", stage_again)]


def label(sizes):
    return (f"l{sizes.leg:.2f}_f{sizes.footer_fingers}x{sizes.footer_finger:.2f}_p{sizes.precharge:.2f}"
            f"_k{sizes.keeper_width:.2f}x{sizes.keeper_length:.2f}_z{sizes.pmos_fingers}x{sizes.pmos_finger:.2f}n{sizes.nmos:.2f}")


def device_role(model, drain, gate, source):
    nets = {drain.lower(), source.lower()}
    kind = "nmos" if model.endswith("nmos") else "pmos"
    if study.stage_role(model, gate):
        return study.stage_role(model, gate)
    if gate == "Z" and kind == "pmos" and nets & {"dyn0", "dyn1"}:
        return "keeper"
    if gate.lower() in ("dyn0", "dyn1"):
        return f"output_{kind[0]}"
    raise study.StudyError(f"no role for {model} {drain} {gate} {source}")


def mismatch_shifts(sizes, sigmas=study.SIGMAS):
    """Gate offsets of the hold loop, each in the direction that lowers the held UGNM.

    Eight selects share a node, so they take the mean shift of eight devices.
    """
    return {
        "select": sigmas * study.threshold_sigma("nmos", sizes.leg, 0.13) / 8 ** 0.5,
        "keeper": sigmas * study.threshold_sigma("pmos", sizes.keeper_width, sizes.keeper_length),
        "output_n": -sigmas * study.threshold_sigma("nmos", sizes.nmos, 0.13),
        "output_p": -sigmas * study.threshold_sigma("pmos", sizes.pmos_finger, 0.13),
    }


def build_point(sizes, folder):
    folder = Path(folder)
    cell = dmux_split2(16, sizes)
    layout = plan.draw(cell)
    _, errors, _ = magic.run(layout, folder)
    if errors:
        raise study.StudyError(f"{folder}: Magic finds {errors} DRC errors")
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    (folder / "spice" / f"{CELL}.spice").write_text(circuit.spice(cell, header="split sizing study point"))
    (folder / "lef").mkdir(parents=True, exist_ok=True)
    (folder / "lef" / f"{CELL}.lef").write_text(lef.lef(layout))
    study.config(folder, (CELL,), f"{COMMAND} for one point of the sizing study")
    study.extract(folder)
    netlist = folder / "build" / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        raise study.StudyError(f"{folder}: signoff extract wrote no {netlist.name}")
    return netlist, layout.width


def measure_point(folder, netlist, reference, sizes, pool):
    text = Path(netlist).read_text()
    contexts = {name: study.context(folder, name, text, reference) for name in ("tt", "ss", "fs")}
    mismatch = study.context(folder / "mismatch", "fs", study.shifted(text, mismatch_shifts(sizes), device_role), reference)
    fs, ss = contexts["fs"], contexts["ss"]
    states = bench.check_side_states(BENCH, BENCH.side_states())
    sides = {(corner, name): pool.submit(bench.cycles, contexts[corner], BENCH, levels, f"side_{name}")
             for corner in ("tt", "ss") for name, levels in states}
    jobs = {
        "ugnm": pool.submit(bench.ugnm_search, lambda vn: bench.held_peak(fs, BENCH, vn), fs.vdd),
        "ugnm_500mhz": pool.submit(bench.ugnm_search, lambda vn: bench.noise_peak(fs, BENCH, vn), fs.vdd),
        "ugnm_mismatch": pool.submit(bench.ugnm_search, lambda vn: bench.held_peak(mismatch, BENCH, vn), fs.vdd),
        "fmax_ss": pool.submit(bench.fmax_search, lambda period: bench.operation(ss, BENCH, period)[0]),
    }
    result = {name: job.result() for name, job in jobs.items()}
    side = {key: job.result() for key, job in sides.items()}
    slowest = {corner: bench.slowest({name: figures["delay"] for (c, name), figures in side.items() if c == corner})
               for corner in ("tt", "ss")}
    return {
        "delay_tt_ps": side[("tt", "leg0")]["delay"] * 1e12,
        "slowest_tt_ps": slowest["tt"][1] * 1e12,
        "slowest_ss_ps": slowest["ss"][1] * 1e12,
        "precharge_tt_ps": side[("tt", "leg0")]["precharge"] * 1e12,
        "precharge_ss_ps": side[("ss", "leg0")]["precharge"] * 1e12,
        "energy_tt_fj": side[("tt", "leg0")]["energy_fj"],
        "ugnm_fs_mv": result["ugnm"] * 1e3,
        "ugnm_500mhz_fs_mv": result["ugnm_500mhz"] * 1e3,
        "ugnm_mismatch_fs_mv": result["ugnm_mismatch"] * 1e3,
        "fmax_ss_mhz": result["fmax_ss"] / 1e6,
    }


def pick(rows):
    return study.pick(rows, (UGNM_ROW, UGNM_500MHZ_ROW, FMAX_ROW))


COLUMNS = [("stage", "{}"), ("leg", "{:.2f}"), ("footers", "{}"), ("pre", "{:.2f}"), ("keepers", "{}"),
           ("nand2", "{}")] + study.FIGURE_COLUMNS


def size_values(sizes):
    return {
        "leg": sizes.leg, "footers": f"2x{sizes.footer_fingers}x{sizes.footer_finger:.2f}", "pre": sizes.precharge,
        "keepers": f"{sizes.keeper_width:.2f}/{sizes.keeper_length:.2f}",
        "nand2": f"2x{sizes.pmos_fingers}x{sizes.pmos_finger:.2f}/{sizes.nmos:.2f}",
    }


def table(rows, reference, revision):
    return study.table(rows, reference, COMMAND, revision, COLUMNS, size_values)


def point_job(sizes, folder, reference, pool):
    netlist, width = build_point(sizes, folder)
    return width, measure_point(folder / "sim", netlist, reference, sizes, pool)


def run(out):
    return study.run(out, COMMAND, STAGES, BASE, label, point_job, pick)


# bounds: the picked cell's extracted netlist with its feet joined or its keepers taken out
def edited(netlist_text, change):
    out = []
    for line, fields in study.read_lines(netlist_text):
        if fields:
            name, drain, gate, source, body, model, rest = fields
            if change == "no keepers" and device_role(model, drain, gate, source) == "keeper":
                continue
        if change == "one shared foot":
            words = ["foot0" if word.lower() == "foot1" else word for word in line.split()]

            # a coupling capacitor between the two feet is gone once they are one node
            if words and words[0][:1].upper() == "C" and len(words) > 3 and words[1].lower() == words[2].lower():
                continue
            line = " ".join(words)
        out.append(line)
    if change == "one shared foot" and re.search(r"\bfoot1\b", "\n".join(out), re.IGNORECASE):
        raise study.StudyError("FOOT1 is still named in the netlist after joining the feet")
    return "\n".join(out) + "\n"


BOUNDS = ["as drawn", "one shared foot", "no keepers"]


def bounds(netlist, reference, out):
    """Delay and energy at tt of the cell of make extract with its two feet joined, or without keepers."""
    text = Path(netlist).read_text()
    pool = ThreadPoolExecutor(max_workers=16)
    jobs = {}
    for change in BOUNDS:
        ctx = study.context(Path(out) / change.replace(" ", "_"), "tt", edited(text, change), reference)
        for name, levels in BENCH.side_states():
            jobs[(change, name)] = pool.submit(bench.cycles, ctx, BENCH, levels, f"bound_{name}")
    result = {key: job.result() for key, job in jobs.items()}
    pool.shutdown()
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--out", default=str(ROOT / "build" / "study_split2"))
    parser.add_argument("--table", default=str(ROOT / "doc" / "study_split2.rst"))
    parser.add_argument("--bounds", action="store_true",
                        help="only time the cell of make extract at tt with its feet joined or its keepers taken out")
    args = parser.parse_args(argv)
    try:
        if args.bounds:
            reference = ROOT / "build" / "extracted" / f"{bench.MUX4}.spice"
            netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
            for path in (reference, netlist):
                if not path.is_file():
                    raise study.StudyError(f"{path} is missing; run make extract first")
            result = bounds(netlist, reference, Path(args.out) / "bounds")
            print(f"# {COMMAND} --bounds at commit {study.commit()}, tt")
            for change in BOUNDS:
                figures = {name: result[(change, name)] for name, _ in BENCH.side_states()}
                slow_name, slow = bench.slowest({name: value["delay"] for name, value in figures.items()})
                print(f"{change}: delay vector {figures['leg0']['delay'] * 1e12:.1f} ps, slowest {slow * 1e12:.1f} ps ({slow_name}), "
                      f"energy {figures['leg0']['energy_fj']:.1f} fJ")
            return 0
        rows, reference, best, revision = run(args.out)
    except (study.StudyError, bench.MeasurementError, spice.SimulationError, ValueError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    Path(args.table).write_text(table(rows, reference, revision))
    print(f"picked: {best}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
