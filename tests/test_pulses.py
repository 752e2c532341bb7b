"""Cases for ramix.pulses, the lo25 bench's figures: synthetic trapezoid
pulse trains of known width, edge and gap, written as ngspice's wrdata would
after linearize, with a clean or a failed ngspice log beside them."""

import numpy as np
import pytest

from ramix import pulses

PER = 1 / 393e6
DT = 1e-12
VDD = 1.62


def record(periods=14):
    n = round(periods * PER / DT)
    return np.arange(n + 1) * DT


def trapezoid(t, start, width, rise, fall, vdd=VDD, period=PER):
    """A periodic pulse from 0 to vdd: linear edges of 0-100 % times rise and
    fall, width at mid-swing `width`, its rising edge centred on `start`."""
    x = np.mod(t - start + period / 2, period) - period / 2     # time from the rise's centre
    up = np.clip(x / rise + 0.5, 0, 1)
    down = np.clip((width - x) / fall + 0.5, 0, 1)
    return vdd * np.minimum(up, down)


def quad(t, widths=(640e-12,) * 4, starts=None, rise=100e-12, fall=60e-12):
    starts = starts or [k * PER / 4 for k in range(4)]
    return [trapezoid(t, s, w, rise, fall) for s, w in zip(starts, widths)]


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert pulses.crossings(t, v, 0.25, True) == pytest.approx([0.25])
    assert pulses.crossings(t, v, 0.25, False) == pytest.approx([2.75])


def test_widths_and_iq_difference():
    t = record()
    # I pulses 2 ps wider than Q pulses
    g = quad(t, widths=(641e-12, 639e-12, 641e-12, 639e-12))
    f = pulses.figures(t, g, np.full_like(t, VDD))
    assert f["width_0_ps"] == pytest.approx(641, abs=1e-3)
    assert f["width_90_ps"] == pytest.approx(639, abs=1e-3)
    assert f["iq_width_diff_ps"] == pytest.approx(2.0, abs=1e-3)


def test_edges_10_90():
    t = record()
    # linear edges: 10-90 % is 0.8 of the 0-100 % time
    f = pulses.figures(t, quad(t, rise=100e-12, fall=60e-12), np.full_like(t, VDD))
    assert f["rise_ps"] == pytest.approx(80, abs=1e-3)
    assert f["fall_ps"] == pytest.approx(48, abs=1e-3)


def test_edges_report_the_slowest_gate():
    t = record()
    g = quad(t)
    g[2] = trapezoid(t, PER / 2, 640e-12, 150e-12, 60e-12)
    f = pulses.figures(t, g, np.full_like(t, VDD))
    assert f["rise_ps"] == pytest.approx(120, abs=1e-3)


def test_gap_overlap_and_dead_time():
    t = record()
    # every pulse 645 ps wide at a quarter-period pitch: each falls 645 - PER/4
    # after the next one rises (overlap, positive)
    w = 645e-12
    f = pulses.figures(t, quad(t, widths=(w,) * 4), np.full_like(t, VDD))
    assert f["gap_ps"] == pytest.approx((w - PER / 4) * 1e12, abs=1e-3)
    # LO90 late by 12 ps: LO0 -> LO90 has 12 ps less overlap, LO90 -> LO180
    # 12 ps more; the worst keeps its sign
    starts = [0, PER / 4 + 12e-12, PER / 2, 3 * PER / 4]
    w = PER / 4 - 2e-12
    f = pulses.figures(t, quad(t, widths=(w,) * 4, starts=starts), np.full_like(t, VDD))
    assert f["gap_min_ps"] == pytest.approx(-14, abs=1e-3)
    assert f["gap_max_ps"] == pytest.approx(10, abs=1e-3)
    assert f["gap_ps"] == pytest.approx(-14, abs=1e-3)


def test_edge_positions_against_quarter_periods():
    t = record()
    # ideal quadrature: every rise on its quarter period
    f = pulses.figures(t, quad(t), np.full_like(t, VDD))
    assert f["edge_pos_ps"] == pytest.approx(0, abs=1e-3)
    # LO180 3 ps early, LO270 1.5 ps late: the worst keeps its sign
    starts = [0, PER / 4, PER / 2 - 3e-12, 3 * PER / 4 + 1.5e-12]
    f = pulses.figures(t, quad(t, starts=starts), np.full_like(t, VDD))
    assert f["edge_pos_ps"] == pytest.approx(-3, abs=1e-3)
    # all four late by the same delay: no error (only the spacing counts)
    starts = [k * PER / 4 + 40e-12 for k in range(4)]
    f = pulses.figures(t, quad(t, starts=starts), np.full_like(t, VDD))
    assert f["edge_pos_ps"] == pytest.approx(0, abs=1e-3)


def test_glitch_is_an_error():
    t = record()
    g = quad(t)
    # a 50 ps spike on LO90 at 20 ns (0.86 of a period: LO270's quarter,
    # LO90 low), inside the window of the last 10 periods
    assert g[1][np.searchsorted(t, 20e-9)] == 0
    g[1] = np.where((t > 20e-9) & (t < 20.05e-9), VDD, g[1])
    with pytest.raises(pulses.PulseError, match="glitch|missing"):
        pulses.figures(t, g, np.full_like(t, VDD))


def test_gate_that_does_not_swing_is_an_error():
    t = record()
    g = quad(t)
    g[3] = 0.5 * g[3] + 0.4
    with pytest.raises(pulses.PulseError, match="swings"):
        pulses.figures(t, g, np.full_like(t, VDD))


def test_short_record_is_an_error():
    t = record(periods=8)
    with pytest.raises(pulses.PulseError, match="shorter"):
        pulses.figures(t, quad(t), np.full_like(t, VDD))


def write(tmp_path, t, vecs, log="No. of Data Rows : 1\n"):
    with open(tmp_path / "lo25.wrdata", "w") as fh:
        for k in range(t.size):
            fh.write(" ".join(f"{t[k]:.12e} {v[k]:.10e}" for v in vecs) + "\n")
    (tmp_path / "run.log").write_text(log)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    t = record(11)
    g = quad(t, widths=(642e-12,) * 4)
    write(tmp_path, t, [*g, np.full_like(t, VDD)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulses.main(["lo25"]) == 0
    out = capsys.readouterr().out
    f = {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}
    assert set(f) >= {"width_0_ps", "width_90_ps", "width_180_ps", "width_270_ps", "iq_width_diff_ps",
                      "gap_ps", "rise_ps", "fall_ps", "edge_pos_ps"}
    assert f["width_270_ps"] == pytest.approx(642, abs=1e-3)
    assert f["edge_pos_ps"] == pytest.approx(0, abs=1e-3)


def test_main_refuses_a_failed_operating_point(tmp_path, monkeypatch, capsys):
    t = record(11)
    write(tmp_path, t, [*quad(t), np.full_like(t, VDD)],
          log="Warning: Transient op started\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulses.main(["lo25"]) == 1
    assert "Transient op" in capsys.readouterr().err


def test_main_refuses_a_missing_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pulses.main(["lo25"]) == 1
