import math
import re
from pathlib import Path

import pytest

from wikeep.cells.dmux import Sizes
from wikeep.study import (
    COLUMNS, SIGMAS, StudyError, admissible, device_role, edited, mismatch_shifts, pick, shifted, table,
    threshold_sigma,
)

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "study_netlist.spice").read_text()
ROLES = {
    "X0": "select", "X1": "select", "X2": "data", "X3": "data", "X4": "footer", "X5": "precharge",
    "X6": "keeper", "X7": "keeper_inverter_n", "X8": "keeper_inverter_p", "X9": "output_n", "X10": "output_p",
}
SHIFTS = {"select": 0.012, "keeper": 0.025, "keeper_inverter_n": -0.018, "output_p": -0.006, "footer": 0.0}
SHIFTED = [name for name, role in ROLES.items() if SHIFTS.get(role)]
COEFFICIENT_MV_UM = {"nmos": 3.9, "pmos": 2.2}


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def sources(text):
    return [line.split() for line in text.splitlines() if line.startswith("V")]


def without(text, name):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(f"{name} "))


def before_ends(text, line):
    return text.replace(".ends", f"{line}\n.ends")


# admissible rows

LIMITS = {"ugnm_fs_mv": 250.0, "ugnm_500mhz_fs_mv": 250.0, "fmax_ss_mhz": 500.0}


def test_admissible_at_limits():
    assert admissible(LIMITS)


@pytest.mark.parametrize("name, value", [("ugnm_fs_mv", 249.9), ("ugnm_500mhz_fs_mv", 249.9), ("fmax_ss_mhz", 499.9)])
def test_admissible_past_limit(name, value):
    assert not admissible({**LIMITS, name: value})


# picking a row

def point(name, width, slowest, ugnm=300.0):
    figures = {"slowest_tt_ps": slowest, "ugnm_fs_mv": ugnm, "ugnm_500mhz_fs_mv": 300.0, "fmax_ss_mhz": 800.0}
    return {"name": name, "width_um": width, "figures": figures}


@pytest.fixture(params=["forward", "reversed"])
def order(request):
    return (lambda rows: rows) if request.param == "forward" else (lambda rows: rows[::-1])


def test_pick_fastest(order):
    rows = [point("wide", 5.0, 120.0), point("fast", 6.0, 100.0), point("narrow", 4.0, 130.0)]
    assert pick(order(rows))["name"] == "fast"


def test_pick_tie_inside(order):
    rows = [point("fast", 6.0, 100.0), point("narrow", 5.0, 100.99)]
    assert pick(order(rows))["name"] == "narrow"


def test_pick_tie_outside(order):
    rows = [point("fast", 6.0, 100.0), point("narrow", 5.0, 101.01)]
    assert pick(order(rows))["name"] == "fast"


def test_pick_skips_inadmissible(order):
    rows = [point("noisy", 4.0, 90.0, ugnm=240.0), point("fast", 6.0, 100.0), point("slow", 5.0, 110.0)]
    assert pick(order(rows))["name"] == "fast"


def test_pick_none_admissible():
    with pytest.raises(StudyError, match="no point"):
        pick([point("noisy", 4.0, 90.0, ugnm=240.0)])


def test_pick_empty():
    with pytest.raises(StudyError, match="no point"):
        pick([])


# threshold mismatch

@pytest.mark.parametrize("kind, width, length, rounded", [("nmos", 0.96, 0.13, 11.04), ("pmos", 0.30, 1.00, 4.02)])
def test_threshold_sigma(kind, width, length, rounded):
    expected = COEFFICIENT_MV_UM[kind] / math.sqrt(width * length)
    assert threshold_sigma(kind, width, length) * 1e3 == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(rounded, abs=0.005)


def test_threshold_sigma_unknown_kind():
    with pytest.raises(KeyError, match="hvnmos"):
        threshold_sigma("hvnmos", 0.30, 0.13)


def test_mismatch_signs():
    shifts = mismatch_shifts(Sizes())
    assert set(shifts) == {"select", "keeper", "keeper_inverter_n", "keeper_inverter_p", "output_n", "output_p"}
    assert shifts["select"] > 0 and shifts["keeper"] > 0
    assert all(shifts[role] < 0 for role in ("keeper_inverter_n", "keeper_inverter_p", "output_n", "output_p"))


def test_mismatch_values():
    sizes = Sizes(leg=0.96, keeper_width=0.45, keeper_length=2.0, keeper_inv_n=0.30, keeper_inv_p=0.50,
                  output_n_finger=0.60, output_p_finger=1.24)
    nmos, pmos = COEFFICIENT_MV_UM["nmos"] * 1e-3, COEFFICIENT_MV_UM["pmos"] * 1e-3
    expected = {
        "select": 3 * nmos / math.sqrt(0.96 * 0.13) / 4,
        "keeper": 3 * pmos / math.sqrt(0.45 * 2.0),
        "keeper_inverter_n": -3 * nmos / math.sqrt(0.30 * 0.13),
        "keeper_inverter_p": -3 * pmos / math.sqrt(0.50 * 0.13),
        "output_n": -3 * nmos / math.sqrt(0.60 * 0.13),
        "output_p": -3 * pmos / math.sqrt(1.24 * 0.13),
    }
    assert mismatch_shifts(sizes) == pytest.approx(expected, rel=1e-4)


def test_mismatch_select_quarter():
    shifts = mismatch_shifts(Sizes(leg=0.30, keeper_inv_n=0.30))
    assert shifts["select"] == pytest.approx(-shifts["keeper_inverter_n"] / 4, rel=1e-9)


def test_mismatch_sigmas():
    sizes = Sizes()
    one = mismatch_shifts(sizes, sigmas=1.0)
    assert SIGMAS == 3.0
    assert mismatch_shifts(sizes) == pytest.approx({role: SIGMAS * value for role, value in one.items()})
    assert mismatch_shifts(sizes, sigmas=6.0) == pytest.approx({role: 6.0 * value for role, value in one.items()})


# device roles

@pytest.mark.parametrize("name", ROLES)
def test_device_role(name):
    fields = devices(NETLIST)[name]
    assert device_role(fields[5], fields[1], fields[2], fields[3]) == ROLES[name]


def test_device_role_unplaceable():
    with pytest.raises(StudyError, match="no role"):
        device_role("sg13_lv_nmos", "foot", "dyn", "VSS")


@pytest.mark.parametrize("drain, gate, source", [("Z", "foot", "VSS"), ("kb", "x0", "VSS")])
def test_device_role_unknown_gate(drain, gate, source):
    with pytest.raises(StudyError, match="no role"):
        device_role("sg13_lv_nmos", drain, gate, source)


# gate offsets

def test_shifted_sources():
    text = shifted(NETLIST, SHIFTS)
    original, changed = devices(NETLIST), devices(text)
    found = {source[1]: source for source in sources(text)}
    assert len(found) == len(sources(text)) == len(SHIFTED)
    for name in SHIFTED:
        _, plus, minus, dc, value = found[changed[name][2]]
        assert minus == original[name][2]
        assert dc == "dc"
        assert float(value) == pytest.approx(SHIFTS[ROLES[name]], rel=1e-6)


def test_shifted_sources_before_ends():
    lines = shifted(NETLIST, SHIFTS).splitlines()
    ends = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    assert ends == len(lines) - 1
    assert [line[0] for line in lines[ends - len(SHIFTED):ends]] == ["V"] * len(SHIFTED)
    assert not any(line.startswith("V") for line in lines[:ends - len(SHIFTED)])


def test_shifted_device_fields():
    original, changed = devices(NETLIST), devices(shifted(NETLIST, SHIFTS))
    nets = {net for fields in original.values() for net in fields[1:5]}
    for name in SHIFTED:
        assert changed[name][2] not in nets
        assert changed[name][:2] + changed[name][3:] == original[name][:2] + original[name][3:]


def test_shifted_other_lines():
    text = shifted(NETLIST, SHIFTS)
    kept = [line for line in text.splitlines() if not line.startswith("V")]
    original = NETLIST.splitlines()
    assert len(kept) == len(original)
    for new, old in zip(kept, original):
        if old.split()[0] not in SHIFTED:
            assert new == old


def test_shifted_absent_role():
    with pytest.raises(StudyError, match="keeper"):
        shifted(without(NETLIST, "X6"), {"keeper": 0.02})


def test_shifted_unplaceable_device():
    text = before_ends(NETLIST, "X11 foot dyn VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0")
    with pytest.raises(StudyError, match="no role"):
        shifted(text, SHIFTS)


# garbled device lines
@pytest.mark.parametrize("line", [
    "X11 x0 RS0 dyn sg13_lv_nmos w=0.64u l=0.13u pre_layout=0",
    "X11 dyn RS0 x0 VSS sg13_hv_nmos w=0.64u l=0.45u pre_layout=0",
])
def test_shifted_garbled_device(line):
    with pytest.raises(StudyError, match="cannot read the device line"):
        shifted(before_ends(NETLIST, line), SHIFTS)


def test_shifted_missing_ends():
    text = "".join(line for line in NETLIST.splitlines(keepends=True) if not line.startswith(".ends"))
    with pytest.raises(StudyError, match="0 .ends lines"):
        shifted(text, SHIFTS)


# results table

FIGURES = {
    "delay_tt_ps": 150.0, "slowest_tt_ps": 160.0, "slowest_ss_ps": 240.0, "precharge_tt_ps": 80.0,
    "precharge_ss_ps": 120.0, "energy_tt_fj": 45.0, "ugnm_fs_mv": 300.0, "ugnm_500mhz_fs_mv": 280.0,
    "ugnm_mismatch_fs_mv": 260.0, "fmax_ss_mhz": 900.0,
}
REFERENCE = {"ref_tt_ps": 120.0, "ref_ss_ps": 200.0, "ref_energy_tt_fj": 30.0, "ref_energy_ss_fj": 35.0}
TABLE_ROWS = [
    {"stage": "legs and footer", "sizes": Sizes(), "width_um": 10.0, "figures": FIGURES},
    {"stage": "keeper", "sizes": Sizes(keeper_length=1.0), "width_um": 10.0, "figures": {**FIGURES, "delay_tt_ps": 96.0}},
    {"stage": "footer again", "sizes": Sizes(footer_fingers=4), "width_um": 11.5, "figures": FIGURES},
]


def grid(text):
    lines = text.splitlines()
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"=+(  =+)*", line)]
    assert len(rules) == 3
    split = [re.split(r"\s{2,}", line.strip()) for line in lines[rules[0] + 1:rules[2]] if line != lines[rules[1]]]
    return split[0], split[1:]


def test_table_header():
    text = table(TABLE_ROWS, REFERENCE, "python -m wikeep.study", "b8f71f5+changes")
    assert text.splitlines()[0] == ".. generated by python -m wikeep.study at commit b8f71f5+changes; do not edit"


def test_table_rows():
    header, body = grid(table(TABLE_ROWS, REFERENCE, "python -m wikeep.study", "b8f71f5"))
    assert header == [name for name, _ in COLUMNS]
    assert len(body) == len(TABLE_ROWS)
    assert all(len(line) == len(COLUMNS) for line in body)
    assert [line[0] for line in body] == [row["stage"] for row in TABLE_ROWS]


def test_table_ratio():
    header, body = grid(table(TABLE_ROWS, REFERENCE, "python -m wikeep.study", "b8f71f5"))
    column = header.index("ratio_tt")
    ratios = [float(line[column]) for line in body]
    expected = [row["figures"]["delay_tt_ps"] / REFERENCE["ref_tt_ps"] for row in TABLE_ROWS]
    assert ratios == pytest.approx(expected, abs=5e-4)


# bounds

def test_edited_no_keeper():
    kept = devices(edited(NETLIST, ["no keeper"]))
    assert "X6" not in kept and len(kept) == len(ROLES) - 1


def test_edited_repeats():
    text = edited(NETLIST, ["footer four times", "output twice"])
    kept = devices(text)
    assert sorted(name for name in kept if name.startswith("X4")) == ["X4", "X4_copy0", "X4_copy1", "X4_copy2"]
    assert sorted(name for name in kept if name.startswith(("X9", "X10"))) == ["X10", "X10_twin", "X9", "X9_twin"]
    assert kept["X4_copy1"][1:] == devices(NETLIST)["X4"][1:]


def test_edited_unplaceable_device():
    with pytest.raises(StudyError, match="no role"):
        edited(before_ends(NETLIST, "X11 foot dyn VSS VSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0"), ["no keeper"])
