"""Cases for ramix.post, the benches' figures: synthetic waveforms of known
gain and current written as ngspice's wrdata would, with a clean or a failed
ngspice log beside them."""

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


def test_class_ab_ratio_from_ls_current(tmp_path, monkeypatch, capsys):
    t = record(2.0)
    idle = 200e-6 + 1e-6 * np.cos(2 * np.pi * 786e6 * t)
    loaded = 450e-6 + 300e-6 * np.cos(2 * np.pi * 403e6 * t)
    g = np.full_like(t, 0.74)
    ifp = 1.4 + 0.1 * np.cos(2 * np.pi * 10e6 * t)
    write(tmp_path, "class_ab.wrdata", t, idle, loaded, g, ifp, ifp, ifp - 0.7,
          ifp - 0.7, 0.8 + 0 * t, 0 * t, 0.1 + 0 * t, 1.5 + 0 * t, 0.8 + 0 * t,
          0.2 + 0 * t)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["class_ab"]) == 0
    f = figures(capsys)
    assert f["current_ratio"] == pytest.approx(2.25, rel=1e-4)
    assert f["idle_ua"] == pytest.approx(200, rel=1e-4)
    assert f["gate_drift_mv"] == pytest.approx(0, abs=1e-6)
    assert f["if_min_v"] == pytest.approx(1.3, abs=1e-4)
    assert f["vds_margin_gm_min_v"] == pytest.approx(0.7, abs=1e-6)
    assert f["if_line_v"] == pytest.approx(0.9, abs=1e-6)
    assert f["if_margin_v"] == pytest.approx(0.4, abs=1e-4)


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
