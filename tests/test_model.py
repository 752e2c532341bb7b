"""Cases of the system model's code (ramix/model.py): the reader of the
whole mixer's flat extraction, the flattening of its schematic and the
matching of extracted devices to it, the model's flat netlist, the device
equation against the compiled Verilog-A, the fit on a curve of known
parameters, the LO pulse taken from a waveform of known edges, and the
two-tone reading."""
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


def flat_text():
    return (CASES / "flat.spice").read_text()


def schematic():
    return (CASES / "schematic.spice").read_text()


def design(flat=None, schem=None):
    return M.Design(flat if flat is not None else flat_text(), schem if schem is not None else schematic())


def test_netlist_continuations_and_subckts():
    cells = M.subckts(schematic())
    assert {"ramix", "ramix_core", "ramix_lobuf", "ramix_ifbuf"} <= set(cells)
    ports, body = cells["ramix_ifbuf"]
    assert ports == ["in", "out", "nb", "vdd", "vss"]
    d = M.instance(body[0])
    assert d["nodes"] == ["vdd", "in", "out", "vss"] and d["par"]["as"] == 7.25


def test_schematic_flattened_with_the_extraction_names():
    ports, devs = M.flatten(schematic())
    assert ports == ["rfin", "src", "lop", "lon", "ifoutp", "ifoutn", "ibias", "vdd", "vss"]
    by = {d["path"]: d for d in devs}
    # a block's inner net is INSTANCE_NET, a port its parent's net
    assert by["xcore/xgm/xmgm"]["nets"] == ["xcore_d", "xcore_g", "src", "vss"]
    assert by["xcore/xrep/xmr"]["nets"] == ["xcore_irep"] * 2 + ["vss"] * 2
    assert by["xlbn/xn1"]["nets"] == ["xlbn_mid", "lon", "vss", "vss"]
    assert by["xbn/xmsf"]["nets"] == ["vdd", "ifn", "ifoutn", "vss"]
    assert by["xbp/xmsf"]["top"] == "xbp" and by["xbp/xmsf"]["cell"] == "ramix_ifbuf"
    # the top's bare C (an estimated wire load) is not a drawn device
    assert not [d for d in devs if d["name"].startswith("c")]
    assert len(devs) == 2 + 2 + 2 + 3 * 2 + 2 * 2


def test_devices_matched_to_the_schematic():
    dz = design()
    mos = {d["name"]: (d, nets) for _, d, nets, _ in dz.mos()}
    # the dummy (every terminal on VSS) is counted apart, not carried
    assert "x2" not in mos and [d["name"] for d in dz.dummies] == ["x2"]
    # drain and source swapped in the extraction still match Mgm
    assert mos["x1"][0]["sch"] == "xmgm" and mos["x1"][0]["role"] == "gm"
    # the model's instance takes the schematic's drain and source
    assert mos["x1"][0]["swapped"] and mos["x1"][0]["model_nodes"] == ["xcore_d", "xcore_g", "src", "vss"]
    assert not mos["x0"][0]["swapped"] and mos["x0"][0]["model_nodes"] == mos["x0"][0]["nodes"]
    # kind and units from the schematic: Mgm's unit is 4.8 / 2 = 2.4 um
    assert mos["x0"][0]["kind"] == "n_2.4_0.5" and mos["x0"][0]["nunit"] == 1.0
    assert mos["x0"][1] == ["xd.xcore_d", "xd.xcore_g", "src", "0"]
    assert mos["x3"][0]["sch_path"] == "xcore/xrep/xmr"
    assert mos["x5"][0]["sch"] == "xmsn" and mos["x5"][0]["role"] == "switch"
    # the followers: fingers of 5 um against the schematic's unit, each
    # copy its own block; a 10 um device is two units
    fol = {d["name"]: d for _, d, _, cell in dz.mos() if cell == "ramix_ifbuf"}
    assert fol["x15"]["block"] == "xbp" and fol["x15"]["role"] == "follower" and fol["x15"]["nunit"] == 1
    assert fol["x18"]["block"] == "xbn" and fol["x18"]["nunit"] == 2
    assert fol["x19"]["sch"] == "xmsk" and fol["x19"]["nunit"] == 2
    # passives matched too, by plates and by ends and body
    pas = {d["name"]: d for _, d, _, _ in dz.devices if d["class"] in ("mim", "res")}
    assert pas["x6"]["sch_path"] == "xcore/xgm/xcc" and pas["x7"]["sch_path"] == "xcore/xrep/xrb"


def test_lo_buffers_matched_and_replaced():
    dz = design()
    assert sorted(d["sch_path"] for d in dz.lo_devices) == sorted(
        ["xlbp/xn1", "xlbp/xp1", "xlbp/xn2", "xlbp/xn2", "xlbn/xn1", "xlbn/xp1", "xlbn/xn2"])
    assert not [d for _, d, _, _ in dz.devices if d["block"] in ("xlbp", "xlbn")]
    assert dz.lo_nets() == {"lopi": ("lopi", "vss"), "loni": ("loni", "vss")}
    # the nets the model carries: no buffer-only net (LOP, xlbp_mid)
    assert "xd.xlbp_mid" not in dz.nodes() and "lop" not in dz.nodes()
    assert {"xd.lopi", "xd.loni", "xd.xcore_g", "xd.nb"} <= set(dz.nodes())


def test_wiring_capacitors_by_net_pair():
    keep, left = design().wiring()
    assert [w[0] for w in keep] == ["cw0", "cw1", "cw2"]
    assert keep[0] == ("cw0", "rfin", "xcore_g", 6.8e-13)
    # onto the buffers' own nets: their input, inner net, output, the rails
    assert [w[0] for w in left] == ["cw3", "cw4", "cw5", "cw6"]


def test_buffer_net_coupled_into_the_mixer_is_an_error():
    flat = flat_text().replace("Cw6 LON VDD 5.9e-16", "Cw6 xlbn_mid ifn 5.9e-16")
    with pytest.raises(M.ModelError, match="cw6"):
        design(flat=flat).wiring()


def test_unmatched_device_is_an_error():
    flat = flat_text().replace("X4 ifp lopi xcore_d VSS", "X4 ifp loni xcore_d VSS")
    with pytest.raises(M.ModelError, match="x4 .*no counterpart"):
        design(flat=flat)
    # a buffer device on a net the schematic does not give it
    flat = flat_text().replace("X10 lopi xlbp_mid VSS VSS", "X10 lopi xlbn_mid VSS VSS")
    with pytest.raises(M.ModelError, match="x10 .*no counterpart"):
        design(flat=flat)


def test_unknown_element_is_an_error():
    flat = flat_text().replace("Cw6 LON VDD 5.9e-16", "R9 LON VDD 50")
    with pytest.raises(M.ModelError, match="no part for"):
        design(flat=flat)


def test_netlist_of_blocks_is_an_error():
    blocks = ".subckt ramix_core RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD VSS\n.ends ramix_core\n"
    with pytest.raises(M.ModelError, match="no subckt ramix"):
        design(flat=blocks)
    swapped = flat_text().replace("IBIAS VDD VSS\n", "VDD IBIAS VSS\n", 1)
    with pytest.raises(M.ModelError, match="ports"):
        design(flat=swapped)


def test_model_netlist_is_flat_with_pulses(tmp_path):
    dz = design()
    kinds = {d["kind"] for _, d, _, _ in dz.mos()}
    fit = {"k": 1e-6, "vt0": 0.5, "gamma": 0.5, "phi": 0.8, "sigma": 0.02, "theta": 0.3,
           "rms_ln": 0.01, "gmid_err_pct": 0.0, "pts": 10}
    caps = {p: {"cgs": 4e-15, "cgd": 1e-15, "cgb": 0.0, "cdb": 2e-15, "csb": 3e-15} for p, *_r in dz.mos()}
    passives = {"xd.x6": ("c", 1.6e-12), "xd.x7": ("r", 40e3, 2e-15)}
    edge = {"hi": 1.8, "lo": 0.0, "rise": 80e-12, "fall": 80e-12, "t_rise50": 120e-12, "w50": 1.2e-9}
    c = {"name": "tt", "vdd": 1.8, "temp": 27.0}
    out = tmp_path / "p.spice"
    M.write_params(c, dz, {k: fit for k in kinds}, caps, passives, {"lopi": edge, "loni": edge}, out)
    cells = M.subckts(out.read_text())
    assert set(cells) == {"ramix_model", "ramix_model_held"}
    ports, body = cells["ramix_model"]
    assert ports == dz.top_ports
    assert cells["ramix_model_held"][0] == [p for p in ports if p not in ("lop", "lon")]
    nets = {n for line in body for n in line.split()[1:3]}
    assert not {"xlbp_mid", "xlbn_mid", "lop", "lon"} & nets
    assert "vlopi lopi vss pulse(0 1.8 " in out.read_text()
    assert "vloni loni vss {(1-lo)*vdd}" in out.read_text()
    assert "cw2 lopi xcore_d 3.3e-16" in body
    # Mgm's two fingers (one swapped) and the follower's fingers are the
    # model's instances, none of the buffers'
    n_lines = [line for line in body if line.startswith("n")]
    assert sum(float(line.split("nunit=")[1].split()[0]) for line in n_lines) == pytest.approx(
        sum(d["nunit"] for _, d, _, _ in dz.mos()))
    assert "the whole mixer extracted" in out.read_text()
    # Mgm's fingers, one of them extracted with drain and source swapped,
    # are one instance in the schematic's order, the swapped finger's
    # capacitances swapped with it
    mgm = [line for line in n_lines if line.split()[1:5] == ["xcore_d", "xcore_g", "src", "vss"]]
    assert len(mgm) == 1 and "nunit=2 " in mgm[0]
    assert "cgs=5e-15 cgd=5e-15" in mgm[0] and "cdb=5e-15 csb=5e-15" in mgm[0]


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
