"""Cases for ramix.post_iq, the I/Q benches' figures: synthetic waveforms of
known gain, I/Q error and IF slope written as ngspice's wrdata would, with a
clean ngspice log beside them (the helpers of tests/test_post.py)."""

import math

import numpy as np
import pytest

from ramix import post_iq
from test_post import figures, record, write

W_IF = 2 * np.pi * 10e6


def test_iq_downconv_each_path(tmp_path, monkeypatch, capsys):
    t = record()
    port = 3e-3 * np.cos(2 * np.pi * 403e6 * t)
    vi = 10 ** (17.0 / 20) * 3e-3 * np.cos(W_IF * t)
    vq = 10 ** (16.0 / 20) * 3e-3 * np.sin(W_IF * t)
    write(tmp_path, "iq_downconv.wrdata", t, port, 0.8 + vi / 2, 0.8 - vi / 2, 0.8 + vq / 2, 0.8 - vq / 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_iq.main(["iq_downconv"]) == 0
    f = figures(capsys)
    assert f["if_i_mhz"] == pytest.approx(10.0)
    assert f["if_q_mhz"] == pytest.approx(10.0)
    assert f["gain_i_db"] == pytest.approx(17.0, abs=1e-4)
    assert f["gain_q_db"] == pytest.approx(16.0, abs=1e-4)


def irr_records(tmp_path, g, phi_deg, q_sign=1):
    """Desired run: Q leads I by 90 + phi degrees with gain ratio g (the pins'
    convention, post_iq.PIN_SIGN); image run: the IF path's sense reversed
    (Q lags). q_sign = -1 inverts Q in both."""
    phi = math.radians(phi_deg)
    for key, f_rf, sense, level in (("desired", 403e6, 1, 1.0), ("image", 383e6, -1, 1.2)):
        t = record()
        port = 3e-3 * np.cos(2 * np.pi * f_rf * t)
        gate = level * 4 * 3e-3 * np.cos(2 * np.pi * f_rf * t)
        vi = 0.02 * level * np.cos(W_IF * t)
        vq = q_sign * 0.02 * level * g * np.cos(W_IF * t + sense * (np.pi / 2 + phi))
        write(tmp_path, f"irr_{key}.wrdata", t, port, 0.8 + vi / 2, 0.8 - vi / 2,
              0.8 + vq / 2, 0.8 - vq / 2, 0.74 + gate, 0 * t)


def test_irr_known_error(tmp_path, monkeypatch, capsys):
    g, phi = 10 ** (0.3 / 20), 3.0
    irr_records(tmp_path, g, phi)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_iq.main(["irr"]) == 0
    f = figures(capsys)
    c = math.cos(math.radians(phi))
    want = 10 * math.log10((1 + 2 * g * c + g * g) / (1 - 2 * g * c + g * g))
    assert f["irr_db"] == pytest.approx(want, abs=1e-3)
    assert f["gain_ratio_db"] == pytest.approx(0.3, abs=1e-4)
    assert f["phase_error_deg"] == pytest.approx(3.0, abs=1e-3)
    # the image reaches the gate 1.2 times stronger: tilt, not IRR
    assert f["tilt_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-4)
    assert f["port_irr_db"] == pytest.approx(want - 20 * math.log10(1.2), abs=1e-3)
    assert f["q_phase_deg"] == pytest.approx(93.0, abs=1e-3)


def test_irr_q_inverted_selects_the_image(tmp_path, monkeypatch, capsys):
    """Q inverted in both runs (its phases exchanged): the pins' fixed sign
    of I + jsQ now selects the image, and irr_db reads the figure negated."""
    irr_records(tmp_path, 1.0, 1.0, q_sign=-1)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_iq.main(["irr"]) == 0
    f = figures(capsys)
    c = math.cos(math.radians(1.0))
    assert f["irr_db"] == pytest.approx(-10 * math.log10((2 + 2 * c) / (2 - 2 * c)), abs=1e-3)
    assert f["q_phase_deg"] == pytest.approx(-89.0, abs=1e-3)


def test_fall_rate_of_a_ramp():
    """A sawtooth falling 30 mV in each quarter of a 2.5 ns period: 48 mV/ns
    over the 25-sample span where it falls throughout."""
    t = record()
    per = 2.5e-9
    x = 1.5 - 0.03 * np.clip((t % per) / (per / 4), 0, 1) + 0.03 * np.clip(((t % per) - per / 4) / (3 * per / 4), 0, 1)
    t0, t1 = t[0], t[-1]
    rate = post_iq.fall_rate(t, x, t0, t1)
    assert rate == pytest.approx(0.03 / (per / 4), rel=0.02)
