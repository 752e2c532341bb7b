"""Cases of the system model's code (ramix/model.py): the netlist reader and
the matching of extracted devices to the schematic, the device equation
against the compiled Verilog-A, the fit on a curve of known parameters, the
LO pulse taken from a waveform of known edges, and the two-tone reading."""
import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from ramix import model as M

CASES = pathlib.Path(__file__).parent / "cases" / "model"
OSDI = pathlib.Path(__file__).resolve().parent.parent / "build" / "model" / "ramix.osdi"
UT = M.KB_Q * 300.15
P = (2e-7, 0.6, 0.5, 0.7, 0.02, 0.8)      # k, vt0, gamma, phi, sigma, theta


def design():
    return M.Design((CASES / "cells.spice").read_text(), (CASES / "top.spice").read_text(),
                    (CASES / "schematic.spice").read_text())


def test_netlist_continuations_and_subckts():
    cells = M.subckts((CASES / "cells.spice").read_text())
    assert set(cells) == {"ramix_core", "ramix_lobuf", "ramix_ifbuf"}
    ports, body = cells["ramix_ifbuf"]
    assert ports == ["in", "out", "nb", "vdd", "vss"]
    d = M.instance(body[0])
    assert d["nodes"] == ["vdd", "in", "out", "vss"] and d["par"]["as"] == 7.25


def test_devices_matched_to_the_schematic():
    mos = {d["name"]: (d, nets) for _, d, nets, _ in design().mos()}
    # the dummy (every terminal on VSS) is left out
    assert "x2" not in mos
    # drain and source swapped in the extraction still match Mgm
    assert mos["x1"][0]["sch"] == "xmgm" and mos["x1"][0]["role"] == "gm"
    # kind and units from the schematic: Mgm's unit is 4.8 / 2 = 2.4 um
    assert mos["x0"][0]["kind"] == "n_2.4_0.5" and mos["x0"][0]["nunit"] == 1.0
    assert mos["x3"][0]["sch"] == "xmr"
    assert mos["x5"][0]["sch"] == "xmsn" and mos["x5"][0]["role"] == "switch"
    assert mos["x0"][1] == ["xd.xcore.d", "xd.xcore.g", "src", "0"]
    # followers come from their own schematic, both copies
    fol = [d for _, d, _, cell in design().mos() if cell == "ramix_ifbuf" and d["name"] == "xmsf"]
    assert len(fol) == 2 and fol[0]["nunit"] == 8 and fol[0]["role"] == "follower"


def test_unmatched_device_is_an_error():
    cells = (CASES / "cells.spice").read_text().replace("X4 IFP LOPI d VSS", "X4 IFP LONI d VSS")
    with pytest.raises(M.ModelError, match="no counterpart"):
        M.Design(cells, (CASES / "top.spice").read_text(), (CASES / "schematic.spice").read_text())


def test_orient_takes_the_lower_terminal_as_source():
    assert M.orient("n_2_0.15", [0.8, 1.8, 1.4, 0.0]) == pytest.approx((1.0, 0.6, 0.8))
    assert M.orient("n_2_0.15", [1.4, 1.8, 0.8, 0.0]) == pytest.approx((1.0, 0.6, 0.8))
    # pfet: source at the higher potential, magnitudes
    assert M.orient("p_2_1", [1.8, 0.64, 0.75, 1.8]) == pytest.approx((1.16, 1.05, 0.0))


def test_equation_is_symmetric_and_saturates():
    vg = np.array([1.2])
    fwd = M.ekv(P, vg, 1.0, 0.0, 0.0, UT)[0]
    rev = M.ekv(P, vg, 0.0, 1.0, 0.0, UT)[0]
    assert rev == pytest.approx(-fwd)
    assert M.ekv(P, vg, 0.0, 0.0, 0.0, UT)[0] == pytest.approx(0.0, abs=1e-15)
    # saturation: little change of current past the knee, only DIBL
    assert M.ekv(P, vg, 1.2, 0.0, 0.0, UT)[0] / fwd < 1.05


def test_fit_recovers_a_known_curve():
    pts = []
    for vsb in (0.0, 0.3, 0.6):
        for vds in (0.1, 0.3, 0.6, 1.0):
            for vg in np.arange(0.4, 1.5, 0.01):
                pts.append((vg, vds, vsb, M.ekv(P, np.array([vg]), vds, 0.0, -vsb, UT)[0]))
    pts = np.array(pts)
    q = (0.8, 0.6, 0.0)
    h = 1e-4
    i_q = M.ekv(P, np.array([q[0]]), q[1], 0.0, 0.0, UT)[0]
    gmid = (math.log(M.ekv(P, np.array([q[0] + h]), q[1], 0, 0, UT)[0]) -
            math.log(M.ekv(P, np.array([q[0] - h]), q[1], 0, 0, UT)[0])) / (2 * h)
    f = M.fit_kind("follower", pts, (*q, gmid, i_q), UT)
    assert f["rms_ln"] < 0.01
    assert abs(f["gmid_err_pct"]) < 0.5
    assert f["vt0"] == pytest.approx(P[1], abs=0.02)


def test_verilog_a_is_the_equation(tmp_path):
    """The compiled model and ramix.model.ekv give the same current, for an
    nfet and a pfet, with the body below the source."""
    if not OSDI.exists() or shutil.which("ngspice") is None:
        pytest.fail("needs build/model/ramix.osdi (`make model`) and ngspice")
    k, vt0, gamma, phi, sigma, theta = P
    card = f"k={k} vt0={vt0} gamma={gamma} phi={phi} sigma={sigma} theta={theta}"
    deck = tmp_path / "eq.sp"
    deck.write_text(
        "* equation check\n.temp 27\n"
        "vd d 0 0.9\nvg g 0 1.1\nvs s 0 0.2\nvb b 0 -0.3\n"
        "vdp dp 0 -0.9\nvgp gp 0 -1.1\nvsp sp 0 -0.2\nvbp bp 0 0.3\n"
        f"n1 d g s b nm nunit=2\n.model nm ramix_mos type=1 {card}\n"
        f"n2 dp gp sp bp pm nunit=2\n.model pm ramix_mos type=-1 {card}\n"
        f".control\npre_osdi {OSDI}\nop\nprint i(vd) i(vdp)\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    got = {m[0]: float(m[1]) for m in
           (l.replace(" ", "").split("=") for l in out.splitlines() if l.strip().startswith("i(vd"))}
    want = 2 * M.ekv(P, np.array([1.1 + 0.3]), 0.9 + 0.3, 0.2 + 0.3, 0.0, UT)[0]
    assert -got["i(vd)"] == pytest.approx(want, rel=1e-3)
    assert got["i(vdp)"] == pytest.approx(want, rel=1e-3)


def trapezoid(t, per, t50, rise, fall, w50, lo, hi):
    """A periodic LO phase with linear edges: half level rising at t50,
    10-90 % times rise and fall, width w50 at half level."""
    tr, tf = rise / 0.8, fall / 0.8
    x = np.mod(t - t50 + tr / 2, per)
    y = np.where(x < tr, x / tr,
                 np.where(x < tr / 2 + w50 - tf / 2, 1.0,
                          np.where(x < tr / 2 + w50 + tf / 2, 1 - (x - (tr / 2 + w50 - tf / 2)) / tf, 0.0)))
    return lo + (hi - lo) * y


def test_lo_shape_and_pulse():
    per = 1 / M.F_LO
    t = np.arange(0, 1e-6, 2e-12)
    p = trapezoid(t, per, 120e-12, 90e-12, 80e-12, per / 2 - 10e-12, 0.0, 1.8)
    n = trapezoid(t, per, 120e-12 + per / 2, 90e-12, 80e-12, per / 2 + 10e-12, 0.0, 1.8)
    s = M.lo_shape({"t": t, "lopi": p, "loni": n}, 1.8)
    assert s["lopi"]["rise"] == pytest.approx(90e-12, rel=0.02)
    assert s["lopi"]["fall"] == pytest.approx(80e-12, rel=0.02)
    assert s["lopi"]["t_rise50"] == pytest.approx(120e-12, abs=2e-12)
    assert s["lopi"]["w50"] == pytest.approx(per / 2 - 10e-12, abs=2e-12)
    assert s["loni"]["t_rise50"] == pytest.approx(120e-12 + per / 2, abs=2e-12)
    # LOPI starts low and rises first; LONI starts high
    assert M.pulse(s["lopi"], True).startswith("pulse(0 1.8 ")
    assert M.pulse(s["loni"], False).startswith("pulse(1.8 0 ")


def test_lo_without_swing_is_an_error():
    t = np.arange(0, 1e-6, 2e-12)
    flat = np.full_like(t, 0.9)
    with pytest.raises(M.ModelError, match="swings only"):
        M.lo_shape({"t": t, "lopi": flat, "loni": flat}, 1.8)


def test_twotone_reads_fundamental_and_third_order():
    t = np.arange(0, 2.5e-6, 25e-12)
    a1, a3 = 0.1, 1e-4
    vif = a1 * (np.cos(2 * np.pi * 10e6 * t) + np.cos(2 * np.pi * 11e6 * t)) + \
        a3 * np.cos(2 * np.pi * 9e6 * t) + 0.5 * a3 * np.cos(2 * np.pi * 12e6 * t)
    r = {"t": t, "ifoutp": vif / 2, "ifoutn": -vif / 2}
    fund, im3 = M.twotone(r)
    assert fund == pytest.approx(a1, rel=1e-6)
    assert im3 == pytest.approx(a3, rel=1e-6)


def test_missing_environment_is_an_error(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(M.ModelError, match="SIGNOFF_DIR"):
        M.corner_env()
