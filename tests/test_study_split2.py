import pytest

from wikeep import study_split2 as split
from wikeep.cells.dmux import Halves
from wikeep.study import StudyError

EXTRACTED = """* wikeep_dmux16_split2_1, extracted by Magic
.subckt wikeep_dmux16_split2_1 CLK RS0 D0 RS8 D8 Z VDD VSS
X0 VDD Z dyn0 VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.5u
X1 dyn1 Z VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.15u l=0.5u
X2 x0 D0 foot0 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u
X3 dyn0 RS0 x0 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u
X4 foot1 D8 x8 VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u
X5 foot1 CLK VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.96u l=0.13u
X6 zm dyn0 VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.13u
X7 Z dyn1 zm VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.13u
X8 Z dyn0 VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.8u l=0.13u
X9 dyn1 CLK VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u
C0 foot0 foot1 1.2e-17
C1 CLK foot1 4.1e-17
C2 dyn0 VSS 2.5e-15
.ends
"""


@pytest.mark.parametrize("line, role", [
    ("X0 VDD Z dyn0 VDD sg13_lv_pmos", "keeper"), ("X1 dyn1 Z VDD VDD sg13_lv_pmos", "keeper"),
    ("X2 x0 D0 foot0 VSS sg13_lv_nmos", "data"), ("X3 dyn0 RS0 x0 VSS sg13_lv_nmos", "select"),
    ("X5 foot1 CLK VSS VSS sg13_lv_nmos", "footer"), ("X9 dyn1 CLK VDD VDD sg13_lv_pmos", "precharge"),
    ("X6 zm dyn0 VSS VSS sg13_lv_nmos", "output_n"), ("X8 Z dyn0 VDD VDD sg13_lv_pmos", "output_p"),
])
def test_device_role(line, role):
    name, drain, gate, source, body, model = line.split()
    assert split.device_role(model, drain, gate, source) == role


@pytest.mark.parametrize("drain, gate, source, model", [
    ("Z", "Z", "VDD", "sg13_lv_pmos"), ("dyn0", "kb", "VDD", "sg13_lv_pmos"), ("dyn0", "Z", "VSS", "sg13_lv_nmos"),
])
def test_device_role_unknown(drain, gate, source, model):
    with pytest.raises(StudyError, match="no role"):
        split.device_role(model, drain, gate, source)


def test_shared_foot_joins_every_line():
    text = split.edited(EXTRACTED, "one shared foot")
    assert "foot1" not in text
    assert "X4 foot0 D8 x8 VSS" in text and "X5 foot0 CLK VSS VSS" in text
    assert "C1 CLK foot0 4.1e-17" in text

    # the coupling between the two feet is gone, the other capacitors stay
    assert not any(line.startswith("C0 ") for line in text.splitlines())
    assert "C2 dyn0 VSS 2.5e-15" in text


def test_no_keepers_drops_both_and_nothing_else():
    lines = split.edited(EXTRACTED, "no keepers").splitlines()
    assert [line.split()[0] for line in lines if line.startswith("X")] == [f"X{k}" for k in range(2, 10)]
    assert split.edited(EXTRACTED, "as drawn") == EXTRACTED


def test_garbled_device_line_fails():
    with pytest.raises(StudyError, match="cannot read the device line"):
        split.edited(EXTRACTED.replace("X6 zm dyn0 VSS VSS sg13_lv_nmos", "X6 zm dyn0 VSS"), "no keepers")


def test_mismatch_signs_and_eight_selects():
    shifts = split.mismatch_shifts(Halves(leg=0.96, keeper_width=0.15, keeper_length=0.50, nmos=0.80, pmos_finger=0.80))
    assert shifts["select"] > 0 and shifts["keeper"] > 0
    assert shifts["output_n"] < 0 and shifts["output_p"] < 0
    one = split.study.SIGMAS * split.study.threshold_sigma("nmos", 0.96, 0.13)
    assert shifts["select"] == pytest.approx(one / 8 ** 0.5)


def figures(slowest, ugnm=300.0, ugnm_500mhz=300.0, fmax=800.0):
    return {"slowest_tt_ps": slowest, "ugnm_fs_mv": ugnm, "ugnm_500mhz_fs_mv": ugnm_500mhz, "fmax_ss_mhz": fmax}


@pytest.mark.parametrize("change, admitted", [
    ({}, True), ({"ugnm": 250.0, "ugnm_500mhz": 250.0, "fmax": 500.0}, True),
    ({"ugnm": 249.9}, False), ({"ugnm_500mhz": 249.9}, False), ({"fmax": 499.9}, False),
])
def test_pick_at_the_split_rows(change, admitted):
    rows = [{"name": "point", "width_um": 27.84, "figures": figures(146.5, **change)}]
    if admitted:
        assert split.pick(rows)["name"] == "point"
    else:
        with pytest.raises(StudyError, match="no point"):
            split.pick(rows)


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_least_delay_then_narrowest(reverse):
    rows = [{"name": "fast", "width_um": 29.28, "figures": figures(144.0)},
            {"name": "narrow", "width_um": 27.84, "figures": figures(145.4)},
            {"name": "noisy", "width_um": 26.00, "figures": figures(140.0, ugnm=240.0)},
            {"name": "slow", "width_um": 25.00, "figures": figures(146.0)}]
    assert split.pick(rows[::-1] if reverse else rows)["name"] == "narrow"


def test_labels_differ_for_every_swept_size():
    base = split.BASE
    points = [point for _, sweep in split.STAGES for point in sweep(base)]
    assert len({split.label(point) for point in points}) == len(set(points))


def test_table_rows_name_both_halves():
    sizes = Halves(leg=0.96, footer_fingers=5, precharge=0.60, keeper_width=0.15, keeper_length=0.50, nmos=0.80,
                   pmos_finger=0.80, pmos_fingers=4)
    values = {name: 1.0 for name, _ in split.COLUMNS[6:] if name not in ("width_um", "ratio_tt")}
    row = {"stage": "footers", "sizes": sizes, "width_um": 27.84, "figures": {**values, "delay_tt_ps": 142.8}}
    reference = {"ref_tt_ps": 471.6, "ref_ss_ps": 747.6, "ref_energy_tt_fj": 53.2}
    lines = split.table([row], reference, "abc1234").splitlines()
    assert lines[0] == ".. generated by python -m wikeep.study_split2 at commit abc1234; do not edit"
    assert lines[3].split()[:7] == ["stage", "leg", "footers", "pre", "keepers", "nand2", "width_um"]
    assert lines[5].split()[:9] == ["footers", "0.96", "2x5x0.96", "0.60", "0.15/0.50", "2x4x0.80/0.80", "28.32", "142.8", "0.303"]


def test_staged_sweep_runs_each_point_once(monkeypatch, tmp_path):
    from wikeep import study

    monkeypatch.setattr(study, "commit", lambda: "abc1234")
    monkeypatch.setattr(study, "config", lambda folder, cells=(), command="": None)
    monkeypatch.setattr(study, "extract", lambda folder, *cells: None)
    monkeypatch.setattr(study, "reference_delays", lambda out, reference, pool: {"ref_tt_ps": 471.6})
    runs = []

    def job(sizes, folder, reference, pool):
        runs.append(sizes)
        return 27.0 + sizes.footer_fingers, figures(200.0 - 10 * sizes.footer_fingers + 5 * sizes.pmos_fingers)

    stages = [("footers", lambda best: [Halves(footer_fingers=f) for f in (3, 4)]),
              ("nand2", lambda best: [Halves(footer_fingers=best.footer_fingers, pmos_fingers=n) for n in (2, 4)])]
    rows, reference, best, revision = study.run(tmp_path, "test", stages, Halves(), split.label, job, split.pick)
    assert (best.footer_fingers, best.pmos_fingers) == (4, 2)
    assert [(row["stage"], row["sizes"].footer_fingers, row["sizes"].pmos_fingers) for row in rows] == [
        ("footers", 3, 2), ("footers", 4, 2), ("nand2", 4, 4)]
    assert len(runs) == 3 and revision == "abc1234" and reference == {"ref_tt_ps": 471.6}
