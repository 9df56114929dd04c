import pytest

from wikeep import study, tech
from wikeep.cells.dmux import Sizes
from wikeep.spice import run as spice

SIZES = Sizes(leg=0.96, keeper_width=0.30, keeper_length=1.00)

# one select and one keeper, as signoff extract writes them
CUT = """.subckt cut RS0 kb dn dp VDD VSS
X1 dn RS0 VSS VSS sg13_lv_nmos w=0.96u l=0.13u pre_layout=0
X2 dp kb VDD VDD sg13_lv_pmos w=0.3u l=1u pre_layout=0
.ends cut
"""


def wrappers():
    parameters = tech.pdk_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
    lines = []
    for kind in ("nmos", "pmos"):
        lines += [
            f".subckt {kind}_delvto d g s b shift=0 w=1u l=0.13u pre_layout=0 rfmode=0 ng=1 swsoa=0",
            f".include {parameters}",
            f"N1 d g s b sg13g2_lv_{kind}_psp w=w l=l delvto=shift",
            ".ends",
        ]
    return "\n".join(lines)


def currents(tmp_path, gate_n, gate_p):
    """Drain currents of the shifted cut and of the kit's PSP models with DELVTO, at fs."""
    shifts = study.mismatch_shifts(SIZES)
    cut = study.shifted(CUT, {"select": shifts["select"], "keeper": shifts["keeper"]})
    deck = "\n".join([
        "* gate offsets of the sizing study against the kit's threshold shift",
        spice.kit_header("fs", 1.32, 125),
        cut,
        wrappers(),
        "vdd vdd 0 1.32",
        f"vgn gn 0 {gate_n}",
        f"vgp gp 0 {gate_p}",
        "xcut gn gp dn dp vdd 0 cut",
        "vdn vdd dn 0",
        "vdp dp 0 0",
        "xplain gn gp dnp dpp vdd 0 cut_plain",
        "vdnp vdd dnp 0",
        "vdpp dpp 0 0",
        # a lower NMOS threshold and a higher PMOS one, as the offsets stand for
        f"xn dnk gn 0 0 nmos_delvto shift={-shifts['select']:.6g} w=0.96u l=0.13u",
        "vdnk vdd dnk 0",
        f"xp dpk gp vdd vdd pmos_delvto shift={shifts['keeper']:.6g} w=0.3u l=1u",
        "vdpk dpk 0 0",
        CUT.replace(".subckt cut", ".subckt cut_plain").replace(".ends cut", ".ends cut_plain"),
        ".control",
        "set num_threads=1",
        "op",
        *[f"let {name} = abs(i({source}))" for name, source in
          (("n", "vdn"), ("p", "vdp"), ("n_plain", "vdnp"), ("p_plain", "vdpp"), ("n_kit", "vdnk"), ("p_kit", "vdpk"))],
        *[f"echo wikeep {name} = $&{name}" for name in ("n", "p", "n_plain", "p_plain", "n_kit", "p_kit")],
        f"echo {spice.MARK}",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    return spice.simulate(deck, tmp_path / f"delvto_{gate_n}_{gate_p}").values


# a held select near the noise margin, and the keeper both on and near its threshold
@pytest.mark.parametrize("gate_n, gate_p", [(0.40, 0.0), (0.30, 0.90)])
def test_offset_matches_kit_delvto(tmp_path, gate_n, gate_p):
    values = currents(tmp_path, gate_n, gate_p)
    for kind in ("n", "p"):
        assert values[kind] == pytest.approx(values[f"{kind}_kit"], rel=0.01), kind
        assert abs(values[kind] / values[f"{kind}_plain"] - 1) > 0.02, f"the {kind} offset changes nothing"

