"""Cases for ramix.post, the benches' figures: synthetic waveforms of known
gain and current written as ngspice's wrdata would, with a clean or a failed
ngspice log beside them."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ramix import post

DT = 25e-12


def record(us=1.0, t_start=0.5e-6):
    """Uniform samples over t_start .. t_start + us, both ends, as the decks
    write them after linearize."""
    n = round(us * 1e-6 / DT)
    return t_start + np.arange(n + 1) * DT


def write(tmp_path, name, t, *vecs, log="No. of Data Rows : 1\n"):
    with open(tmp_path / name, "w") as fh:
        for k in range(t.size):
            fh.write(" ".join(f"{t[k]:.12e} {v[k]:.10e}" for v in vecs) + "\n")
    (tmp_path / "run.log").write_text(log)


def figures(capsys):
    out = capsys.readouterr().out
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def test_downconv_gain_and_if(tmp_path, monkeypatch, capsys):
    t = record()
    port = 3e-3 * np.cos(2 * np.pi * 403e6 * t + 0.2)
    vif = 10 ** (18.0 / 20) * 3e-3 * np.cos(2 * np.pi * 10e6 * t - 1.0)
    lo = 5e-3 * np.cos(2 * np.pi * 393e6 * t)
    write(tmp_path, "downconv.wrdata", t, port, 0.8 + vif / 2 + lo / 2, 0.8 - vif / 2 - lo / 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["downconv"]) == 0
    f = figures(capsys)
    assert f["if_mhz"] == pytest.approx(10.0)
    assert f["gain_db"] == pytest.approx(18.0, abs=1e-4)


CASES = Path(__file__).parent / "cases"


def class_ab_record(tmp_path):
    t = record(2.0)
    idle = 200e-6 + 1e-6 * np.cos(2 * np.pi * 786e6 * t)
    loaded = 450e-6 + 300e-6 * np.cos(2 * np.pi * 403e6 * t)
    g = np.full_like(t, 0.74)
    ifp = 1.4 + 0.1 * np.cos(2 * np.pi * 10e6 * t)
    # idle run: Ls current, IFP, IFOUTP, NB; loaded run: Ls current, G, IFP,
    # IFN, IFOUTP, IFOUTN, D, SRC
    write(tmp_path, "class_ab_idle.wrdata", t, idle, 1.5 + 0 * t, 0.8 + 0 * t, 0.8 + 0 * t)
    write(tmp_path, "class_ab_loaded.wrdata", t, loaded, g, ifp, ifp, ifp - 0.7,
          ifp - 0.7, 0.8 + 0 * t, 0 * t)


def run_class_ab(tmp_path, monkeypatch, vdsat=CASES / "class_ab_vdsat.wrdata"):
    """The class_ab post step on the synthetic record, with the deck's VDSsat
    sweep from `vdsat` (a file, or None for none); its exit code."""
    class_ab_record(tmp_path)
    if vdsat is not None:
        shutil.copy(vdsat, tmp_path / "class_ab_vdsat.wrdata")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return post.main(["class_ab"])


def test_class_ab_ratio_from_ls_current(tmp_path, monkeypatch, capsys):
    assert run_class_ab(tmp_path, monkeypatch) == 0
    f = figures(capsys)
    assert f["current_ratio"] == pytest.approx(2.25, rel=1e-4)
    assert f["idle_ua"] == pytest.approx(200, rel=1e-4)
    assert f["gate_drift_mv"] == pytest.approx(0, abs=1e-6)
    assert f["if_min_v"] == pytest.approx(1.3, abs=1e-4)
    # Mgm's VDSsat at VGS = 0.74 V from the case's sweep: 0.05 + 0.074 V
    assert f["vds_gm_min_v"] == pytest.approx(0.8, abs=1e-6)
    assert f["vds_margin_gm_min_v"] == pytest.approx(0.676, abs=1e-6)
    # 1.5 - 0.8 V of follower VGS plus the sink's 0.2 V at NB = 0.8 V
    assert f["if_line_v"] == pytest.approx(0.9, abs=1e-6)
    assert f["if_margin_v"] == pytest.approx(0.4, abs=1e-4)


def test_class_ab_without_the_decks_vdsat_sweep_is_an_error(tmp_path, monkeypatch, capsys):
    assert run_class_ab(tmp_path, monkeypatch, None) == 1
    out, err = capsys.readouterr()
    assert "=" not in out and "class_ab_vdsat.wrdata: no such file" in err


def test_vdsat_beyond_the_sweep_is_an_error():
    # a gate voltage past either end of the deck's sweep is refused, not clamped
    vgs = np.arange(0, 0.5001, 0.05)
    curve = (vgs, 0.05 + 0.1 * vgs)
    assert post.vdsat_at([0.1, 0.35], curve, "Mgm") == pytest.approx([0.06, 0.085])
    for x in ([0.2, 0.74], [-0.01]):
        with pytest.raises(post.sp.SpectrumError, match="outside the deck's sweep"):
            post.vdsat_at(x, curve, "Mgm")


def test_class_ab_device_that_does_not_conduct_is_an_error(tmp_path, monkeypatch, capsys):
    rows = [line.split() for line in (CASES / "class_ab_vdsat.wrdata").read_text().splitlines()]
    for r in rows:
        r[7] = "0"      # the sink's ID
    bad = tmp_path / "bad.wrdata"
    bad.write_text("".join(" ".join(r) + "\n" for r in rows))
    assert run_class_ab(tmp_path, monkeypatch, bad) == 1
    out, err = capsys.readouterr()
    assert "=" not in out and "sink device does not conduct" in err


def test_failed_operating_point_voids_the_run(tmp_path, monkeypatch, capsys):
    t = record()
    port = 3e-3 * np.cos(2 * np.pi * 403e6 * t)
    write(tmp_path, "downconv.wrdata", t, port, port, -port,
          log="Warning: Transient op started\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["downconv"]) == 1
    assert "=" not in capsys.readouterr().out


def test_missing_waveform_is_an_error(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("ok\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["power"]) == 1
    assert capsys.readouterr().out == ""


def test_unknown_bench_is_refused():
    assert post.main(["nobench"]) == 2


def test_blocker_three_runs_of_one_copy(tmp_path, monkeypatch, capsys):
    # the desired IF 0.3 dB up under the blocker in both phases, and a 10 MHz
    # second-order product at -30 dBc that flips with the blocker's phase:
    # the change is 0.3 dB and the product is read apart
    t = record(1.0)
    port = 3e-3 * np.cos(2 * np.pi * 403e6 * t)
    a = 10 ** (18.0 / 20) * 3e-3
    up = 10 ** (0.3 / 20)
    im2 = a * 10 ** (-30 / 20)
    runs = {"alone": a * np.cos(2 * np.pi * 10e6 * t),
            "ph0": a * up * np.cos(2 * np.pi * 10e6 * t) + im2 * np.sin(2 * np.pi * 10e6 * t),
            "ph180": a * up * np.cos(2 * np.pi * 10e6 * t) - im2 * np.sin(2 * np.pi * 10e6 * t)}
    for k, vif in runs.items():
        write(tmp_path, f"blocker_{k}.wrdata", t, port, 0.8 + vif / 2, 0.8 - vif / 2,
              1.4 + vif / 4, 1.4 - vif / 4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["blocker"]) == 0
    f = figures(capsys)
    assert f["gain_change_db"] == pytest.approx(0.3, abs=1e-3)
    assert f["gain_change_if_db"] == pytest.approx(0.3, abs=1e-3)
    assert f["gain_alone_db"] == pytest.approx(18.0, abs=1e-3)
    assert f["im2_dbc"] == pytest.approx(-30 - 0.3, abs=0.05)


def test_lo_leak_over_whole_lo_periods(tmp_path, monkeypatch, capsys):
    """The deck's step, 1/100 of the LO period, over 0.3 to 0.5545 us: a
    -85 dBm LO line into 50 ohm with its second and third harmonics beside it
    reads -85 dBm over the last 100 LO periods."""
    dt = 1 / (100 * 393e6)
    t = 0.3e-6 + np.arange(round(0.25446e-6 / dt) + 1) * dt
    a = np.sqrt(2 * 50 * 1e-3 * 10 ** (-85 / 10))
    w = 2 * np.pi * 393e6
    v = a * np.cos(w * t + 0.4) + 3 * a * np.cos(2 * w * t) + a * np.sin(3 * w * t)
    write(tmp_path, "lo_leak.wrdata", t, v)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["lo_leak"]) == 0
    assert figures(capsys)["rf_dbm"] == pytest.approx(-85.0, abs=1e-3)
