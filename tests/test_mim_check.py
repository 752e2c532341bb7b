"""Cases for studies.mim_check, DR-16's own check: the MIM top plates' metal4
over metal3 overlap taken out of the Cw elements of a synthetic extraction."""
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
    return mc.core_subckt(text, "case")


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
        mc.core_subckt(CELLS.replace(".ends ramix_core", ""), "case")
    with pytest.raises(mc.MimError, match="unparsed number"):
        mc.correct(lines(CELLS.replace("2e-14", "2x-14")), "case")
    with pytest.raises(mc.MimError, match="without w and l"):
        mc.correct(lines(CELLS.replace("l=5 w=4 m=2", "l=5 m=2")), "case")


def test_dr16_totals_are_checked():
    text = "\n".join(["* ramix_core, extracted by Magic", ".subckt ramix_core RFIN g SRC IFP IFN VDD"]
                     + [f"X{k} g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7" for k in range(9)]
                     + ["Cw0 RFIN g 6.8339e-13", "Cw1 SRC g 8.09e-14", "Cw2 IFP VDD 1.8286e-13",
                        "Cw3 IFN VDD 1.8179e-13", ".ends ramix_core"])
    mims, cws = mc.parse(mc.core_subckt(text, "case"), "case")
    said = mc.check_dr16(mims, cws)
    assert any("9 units of 69.2 fF" in s for s in said)
    mims, cws = mc.parse(mc.core_subckt(text.replace("8.09e-14", "9e-14"), "case"), "case")
    with pytest.raises(mc.MimError, match="out of date"):
        mc.check_dr16(mims, cws)
