import copy
import dataclasses
import re

import pytest

from wikeep import build, tech
from wikeep.cells.kdly import KDLY, kdly
from wikeep.layout import kdly as plan
from wikeep.layout import lef, magic
from wikeep.layout.dmux import N_BOTTOM, P_TOP
from wikeep.lefread import nm, read_lef, unreachable_phases

NAME = "wikeep_kdly_1"

# the study's range of NS1 and PS2 lengths, with one odd multiple of the grid
LENGTHS = [0.30, 0.305, 0.50, 0.80]


def delay(length=KDLY.length, **sizes):
    return kdly(dataclasses.replace(KDLY, length=length, **sizes))


@pytest.fixture(scope="module", params=LENGTHS, ids=lambda length: f"L{length}")
def drawn(request, tmp_path_factory):
    layout = plan.draw(delay(request.param))
    folder = tmp_path_factory.mktemp(f"kdly_{request.param}")
    _, errors, _ = magic.run(layout, folder)
    abstract = folder / f"{NAME}.lef"
    abstract.write_text(lef.lef(layout))
    return {"length": request.param, "layout": layout, "magic_drc": errors, "lef": abstract, "folder": folder}


def test_width_on_site_grid(drawn):
    width = drawn["layout"].width
    assert nm(width) > 0 and nm(width) % nm(tech.SITE_WIDTH) == 0


def test_default_width():
    assert plan.draw(delay()).width == pytest.approx(9 * tech.SITE_WIDTH)


def test_magic_drc(drawn):
    log = drawn["folder"] / "mag" / f"{NAME}.magic.log"
    assert drawn["magic_drc"] == 0, f"Magic reports {drawn['magic_drc']} DRC errors, see {log}"


# a narrow device beside a wide one in a shared column, which Strip widens without an Act.b notch
@pytest.mark.parametrize("sizes", [
    dict(slow_n=0.20, fast_p=1.24, fast_n=0.96, slow_p=0.20, drive_n=0.30, drive_p=0.30),
    dict(length=0.75, slow_n=0.50, fast_p=1.09, fast_n=0.78, slow_p=0.175),
], ids=["both_strips", "long_slow_p"])
def test_magic_drc_mixed_widths(sizes, tmp_path):
    _, errors, _ = magic.run(plan.draw(delay(**sizes)), tmp_path)
    assert errors == 0, f"Magic reports {errors} DRC errors, see {tmp_path}/mag/{NAME}.magic.log"


def test_contacts_covered(drawn):
    build.covered(drawn["layout"])


def test_pin_access(drawn):
    pins = read_lef(drawn["lef"])[NAME].pins
    blocked = {name: unreachable_phases(pins[name]) for name in ("CLK", "CLKD_N")}
    assert blocked == {"CLK": [], "CLKD_N": []}


def test_long_gates_drawn(drawn):
    """NS1 over the NMOS and PS2 over the PMOS carry the study's length, every other gate 0.13 um."""
    poly = drawn["layout"].of("poly")
    lengths = {
        net: sorted({round(rect.x2 - rect.x1, 3) for rect in poly if rect.net == net and rect.y1 < y < rect.y2})
        for net, y in (("CLK", N_BOTTOM + 0.1), ("X1", P_TOP - 0.1))
    }
    assert lengths == {"CLK": [drawn["length"]], "X1": [drawn["length"]]}


# refused input

def test_length_too_long():
    with pytest.raises(ValueError, match=re.escape("L = 2.0 um on NS1 and 2.0 um on PS2 need 7.20 um, over the 12 sites (5.76 um)")):
        plan.draw(delay(2.0))


def test_length_off_grid():
    with pytest.raises(ValueError, match=re.escape("NS1: L = 0.5025 um is off the 0.005 um grid")):
        plan.draw(delay(0.5025))


def test_width_past_row():
    with pytest.raises(ValueError, match=re.escape("PS30: 1.245 um is over the 1.24 um a finger can take in the row")):
        plan.draw(delay(drive_p=1.245))


def test_missing_device():
    cell = copy.deepcopy(delay())
    cell.devices = [device for device in cell.devices if device.name != "PS31"]
    with pytest.raises(ValueError, match=re.escape("the delay plan needs the devices ['PS31']")):
        plan.draw(cell)


def test_rewired_device():
    cell = copy.deepcopy(delay())
    cell.device("NS2").gate = "CLK"
    with pytest.raises(ValueError, match=re.escape("NS2: the delay plan draws it as nmos X2 X1 VSS")):
        plan.draw(cell)
