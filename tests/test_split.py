"""The keeper split: W(PK1) + W(PK2) = W(PK0) at one length, from extracted netlists."""

import tomllib
from pathlib import Path

import pytest

from wikeep import split, study

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "keepers"
EXTRACTED = ROOT / "build" / "extracted"


def text(name):
    return (CASES / name).read_text()


def test_extracted_cells_keep_the_width_rule():
    conventional = (EXTRACTED / "wikeep_dmux16_conv_1.spice").read_text()
    conditional = (EXTRACTED / "wikeep_dmux16_cond_1.spice").read_text()
    width, length = split.check_split(conventional, conditional)
    assert (width, length) == (pytest.approx(0.30), pytest.approx(1.00))


def test_case_keeps_the_rule():
    assert split.check_split(text("conv.spice"), text("cond.spice")) == (pytest.approx(0.30), pytest.approx(1.0))


def test_precharge_device_is_no_keeper():
    assert split.keepers(text("cond.spice")) == {"kb": [(0.15, 1.0)], "kg": [(0.15, 1.0)]}


@pytest.mark.parametrize("case, message", [
    ("cond_narrow.spice", "add up to 0.295"),
    ("cond_wide.spice", "add up to 0.305"),
    ("cond_long.spice", "lengths"),
    ("cond_garbled.spice", "gives no w or l"),
])
def test_split_just_past_the_rule_fails(case, message):
    with pytest.raises(study.StudyError, match=message):
        split.check_split(text("conv.spice"), text(case))


def test_swapped_cells_fail():
    with pytest.raises(study.StudyError, match="keeper gates"):
        split.check_split(text("cond.spice"), text("conv.spice"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        split.check_split(text("conv.spice"), (tmp_path / "none.spice").read_text())


# admissible points and the pick

def figures(delay=183.8, loss=-4.7, margin=100.0, ugnm=265.0, ugnm_500mhz=300.0, tkeeper=800.0, recovery=480.0):
    cond = {"delay_ps": delay, "ugnm_loss_mv": loss, "tkeeper_margin_ps": margin, "ugnm_mv": ugnm,
            "ugnm_500mhz_mv": ugnm_500mhz, "evaluates_500mhz": 1}
    line = {"tkeeper_ps": tkeeper, "recovery_ps": recovery}
    return {"figures": {**{("cond", c): dict(cond) for c in split.CORNERS}, **{("kdly", c): dict(line) for c in split.CORNERS}}}


@pytest.mark.parametrize("change, admitted", [
    (dict(loss=10.0), True), (dict(loss=10.05), False),
    (dict(margin=0.05), True), (dict(margin=0.0), False),
    (dict(ugnm=250.0), True), (dict(ugnm=249.9), False),
    (dict(ugnm_500mhz=249.9), False),
    (dict(tkeeper=1000.0), True), (dict(tkeeper=1000.1), False),
    (dict(recovery=1000.1), False),
])
def test_admissible_at_each_limit(change, admitted):
    assert split.admissible(figures(**change)) is admitted


def row_max(name):
    for path in (ROOT / "signoff" / "wikeep.limits.toml", ROOT / "signoff" / "wikeep.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row["name"] == name:
                return float(row["max"])
    raise KeyError(name)


@pytest.mark.parametrize("row, figure", [("kdly_tkeeper", "tkeeper"), ("kdly_recovery", "recovery")])
def test_delay_cell_rows_at_and_just_past_the_limit(row, figure):
    limit = row_max(row)
    assert split.admissible(figures(**{figure: limit}))
    assert not split.admissible(figures(**{figure: limit + 0.1}))


def test_one_corner_out_is_out():
    row = figures()
    row["figures"][("cond", "ss")]["tkeeper_margin_ps"] = -1.0
    assert not split.admissible(row)


def test_pick_takes_the_least_delay_in_either_order():
    fast, slow = figures(delay=180.0), figures(delay=190.0)
    assert split.pick([fast, slow]) is fast
    assert split.pick([slow, fast]) is fast


def test_pick_breaks_a_tie_on_margin_in_either_order():
    tight, wide = figures(delay=183.8, margin=47.0), figures(delay=183.9, margin=107.0)
    assert split.pick([tight, wide]) is wide
    assert split.pick([wide, tight]) is wide


def test_pick_skips_an_inadmissible_faster_point():
    fast, good = figures(delay=170.0, loss=12.0), figures(delay=190.0)
    assert split.pick([fast, good]) is good


def test_pick_without_admissible_point_fails():
    with pytest.raises(study.StudyError, match="no point"):
        split.pick([figures(margin=-5.0)])


def test_missing_figure_fails():
    row = figures()
    del row["figures"][("cond", "fs")]["ugnm_loss_mv"]
    with pytest.raises(KeyError):
        split.admissible(row)
