"""Cases for studies.mim_check, DR-16's own check: the MIM top plates' metal4
over metal3 overlap taken out of the Cw elements of a synthetic extraction,
the core's subckt and the whole mixer's flat one (tests/cases/mim_check)."""
import tomllib
from pathlib import Path

import pytest

from studies import mim_check as mc

# two MIM units of 10 x 10 um between t and b (2 x 100 um2 x 84.03 aF/um2 =
# 16.806 fF), one of 5 x 4 um with m=2 between u and VSS (3.3612 fF)
CELLS = """* The cells of bench x
* ramix_core, extracted by Magic
.subckt ramix_core t b u VSS
X0 t b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 t b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 u VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=4 m=2
X3 b u VSS VSS sky130_fd_pr__nfet_01v8 ad=0.696 pd=5.38 as=0.696 ps=5.38 w=2.4 l=0.5
Cw0 b t 2e-14
Cw1 VSS u 4f
Cw2 t VSS 1e-15
.ends ramix_core
"""


def lines(text=CELLS):
    return mc.subckt(text, "ramix_core", "case")


def test_plate_overlap_comes_out_of_the_cw_between_the_mims_nets():
    out, table, _, _ = mc.correct(lines(), "case")
    assert "Cw0 b t 3.194e-15" in out
    assert "Cw1 VSS u 6.388e-16" in out
    assert "Cw2 t VSS 1e-15" in out
    got = {(a, b): (n, area, t * 1e15) for a, b, n, area, c, t, left in table}
    assert got[("b", "t")] == (2, pytest.approx(200), pytest.approx(16.806))
    assert got[("VSS", "u")] == (1, pytest.approx(40), pytest.approx(3.3612))
    assert len(out) == len(lines())


def test_a_cw_that_would_go_negative_is_an_error():
    with pytest.raises(mc.MimError, match="would go negative"):
        mc.correct(lines(CELLS.replace("Cw0 b t 2e-14", "Cw0 b t 1e-14")), "case")


def test_a_mim_without_a_cw_between_its_nets_is_an_error():
    with pytest.raises(mc.MimError, match="no Cw between them"):
        mc.correct(lines(CELLS.replace("Cw1 VSS u 4f\n", "")), "case")


def test_unparsed_lines_are_errors():
    with pytest.raises(mc.MimError, match="no whole .subckt ramix_core"):
        mc.subckt(CELLS.replace(".ends ramix_core", ""), "ramix_core", "case")
    with pytest.raises(mc.MimError, match="unparsed number"):
        mc.correct(lines(CELLS.replace("2e-14", "2x-14")), "case")
    with pytest.raises(mc.MimError, match="without w and l"):
        mc.correct(lines(CELLS.replace("l=5 w=4 m=2", "l=5 m=2")), "case")


CORE_DR16 = "\n".join(["* ramix_core, extracted by Magic", ".subckt ramix_core RFIN g SRC IFP IFN VDD"]
                     + [f"X{k} g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7" for k in range(9)]
                     + ["Cw0 RFIN g 6.8339e-13", "Cw1 SRC g 8.09e-14", "Cw2 IFP VDD 1.8286e-13",
                        "Cw3 IFN VDD 1.8179e-13", ".ends ramix_core"])


def test_dr16_totals_are_checked():
    text = CORE_DR16
    mims, cws = mc.parse(mc.subckt(text, "ramix_core", "case"), "case")
    said = mc.check_dr16(mims, cws)
    assert any("9 units of 69.2 fF" in s for s in said)
    mims, cws = mc.parse(mc.subckt(text.replace("8.09e-14", "9e-14"), "ramix_core", "case"), "case")
    with pytest.raises(mc.MimError, match="out of date"):
        mc.check_dr16(mims, cws)


FLAT = (Path(__file__).parent / "cases" / "mim_check" / "flat_cells.spice").read_text()


def flat():
    return mc.subckt(FLAT, "ramix", "flat case")


def test_the_flat_mixer_is_read_by_its_own_subckt():
    sub = flat()
    assert sub[0].split()[:2] == [".subckt", "ramix"] and sub[-1] == ".ends ramix"
    with pytest.raises(mc.MimError, match="no whole .subckt ramix_core"):
        mc.subckt(FLAT, "ramix_core", "flat case")
    with pytest.raises(mc.MimError, match="not signoff's extraction"):
        mc.subckt(FLAT.replace("* ramix, extracted by Magic\n", ""), "ramix", "flat case")


def test_the_flat_mixers_plate_overlap_comes_out_by_its_flat_nets():
    out, table, mims, cws = mc.correct(flat(), "flat case")
    got = {(a, b): (n, area, t * 1e15, left * 1e15) for a, b, n, area, c, t, left in table}
    assert got[("RFIN", "xcore_g")] == (9, pytest.approx(7413.21), pytest.approx(622.93, abs=0.01),
                                        pytest.approx(60.46, abs=0.01))
    assert got[("SRC", "xcore_g")][2] == pytest.approx(66.54, abs=0.01)
    assert got[("VDD", "ifp")][:3] == (4, pytest.approx(1918.44), pytest.approx(161.21, abs=0.01))
    assert got[("VSS", "xcore_irep")][2] == pytest.approx(52.52, abs=0.01)      # 12.5 x 25 x m=2
    assert "Cw0 RFIN VSS 1.252e-13" in out and "Cw6 ifp lopi 2.0317e-16" in out
    assert len(out) == len(flat())


def test_dr16_totals_of_the_flat_mixer_take_the_cores_gate_by_its_path():
    mims, cws = mc.parse(flat(), "flat case")
    said = mc.check_dr16(mims, cws, mc.FLAT.g)
    assert said[0] == "RFIN-xcore_g: 683.4 fF extracted (DR-16: 683 fF)"
    assert any("9 units of 69.2 fF" in s for s in said)
    with pytest.raises(mc.MimError, match="no capacitor between g and rfin"):
        mc.check_dr16(mims, cws, "g")
    mims, cws = mc.parse(mc.subckt(FLAT.replace("1.8506e-13", "1.88e-13"), "ramix", "flat case"), "flat case")
    with pytest.raises(mc.MimError, match="VDD-ifp 183 fF.*out of date"):
        mc.check_dr16(mims, cws, mc.FLAT.g)


def test_the_top_wiring_is_the_flat_totals_less_the_cores():
    _, core_cws = mc.parse(mc.subckt(CORE_DR16, "ramix_core", "case"), "case")
    _, flat_cws = mc.parse(flat(), "flat case")
    got = {label: round(f - c, 2) for label, c, f in mc.top_wiring(core_cws, flat_cws)}
    assert got == {"RFIN-xcore_g": 0.0, "SRC-xcore_g": 0.0, "VDD-ifp": 2.2, "VDD-ifn": 2.24}


def test_the_scratch_configuration_lists_both_cells_from_their_netlists():
    for same, suffix in ((False, ".sp"), (True, ".extracted.sp")):
        conf = tomllib.loads(mc.config_text(same, "case"))
        assert conf["include"] == "signoff/ramix.limits.toml"
        assert [(c["name"], c["netlist"]) for c in conf["cell"]] == [
            ("ramix_core", f"build/mim_check/{{corner}}/ramix_core{suffix}"),
            ("ramix", f"build/mim_check/{{corner}}/ramix{suffix}")]
        assert all(set(c) == {"name", "netlist"} for c in conf["cell"])
        assert [b["name"] for b in conf["bench"]] == ["core_s11", "downconv"]
        assert conf["bench"][1]["post"] == ".venv/bin/python -m ramix.post downconv"
