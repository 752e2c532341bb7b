"""Cases for ramix.spectrum: synthetic tones of known level, phase and frequency,
and one ngspice wrdata file (tests/cases/two_tones.wrdata, made by two_tones.sp)."""

import math
from pathlib import Path

import numpy as np
import pytest

from ramix.spectrum import (SpectrumError, amplitude, check_uniform, dbm_into,
                            emf_from_dbm, gain_change_db, gain_db, im2_dbc,
                            read_wrdata, strongest_line, tone, window)

CASES = Path(__file__).parent / "cases"
DT = 25e-12          # bench step
T = 1e-6             # one whole period of the 1 MHz grid


def grid(n=round(T / DT), dt=DT):
    """n steps from 0 to n dt, both ends included, as ngspice writes tstart..tstop."""
    return np.arange(n + 1) * dt


def sine(t, a, f, ph):
    """Re(a exp(j(2 pi f t + ph))): phasor a at angle ph."""
    return a * np.cos(2 * np.pi * f * t + ph)


def write_wrdata(path, t, *vecs, fmt="% .8e"):
    with open(path, "w") as fh:
        for k in range(t.size):
            fh.write(" ".join(f"{fmt % t[k]} {fmt % v[k]}" for v in vecs) + " \n")
    return path


# ---- tone and amplitude ------------------------------------------------------

def test_tone_amplitude_and_phase_with_other_tone_and_dc():
    t = grid()
    x = 0.7 + sine(t, 0.123, 10e6, 0.4) + sine(t, 0.9, 393e6, -2.0)
    a = tone(t, x, 10e6)
    assert abs(a) == pytest.approx(0.123, rel=1e-6)
    assert np.angle(a) == pytest.approx(0.4, abs=1e-6)
    assert amplitude(t, x, 393e6) == pytest.approx(0.9, rel=1e-6)
    assert tone(t, x, 0).real == pytest.approx(0.7, rel=1e-9)


def test_if_tone_among_lo_and_rf_lines():
    t = grid()
    x = sine(t, 1.0, 393e6, 0.3) + sine(t, 0.5, 403e6, 1.1) + sine(t, 2e-3, 10e6, -0.8)
    a = tone(t, x, 10e6)
    assert abs(a) == pytest.approx(2e-3, rel=1e-6)
    assert np.angle(a) == pytest.approx(-0.8, abs=1e-6)


def test_phase_refers_to_absolute_time_not_window_start():
    t = grid(2 * round(T / DT))
    x = sine(t, 0.2, 10e6, 1.0)
    a = tone(t, x, 10e6, 0.35e-6, 1.35e-6)
    assert abs(a) == pytest.approx(0.2, rel=1e-6)
    assert np.angle(a) == pytest.approx(1.0, abs=1e-6)


def test_window_is_half_open():
    t = grid()
    tw, _ = window(t, t, 0.0, 0.5e-6)
    assert tw.size == 20000 and tw[-1] < 0.5e-6


# ---- strongest_line ----------------------------------------------------------

def test_strongest_line_finds_if_beside_stronger_lo():
    t = grid()
    x = sine(t, 1.0, 393e6, 0.0) + sine(t, 0.01, 10e6, 0.5) + sine(t, 0.003, 37e6, 0.0)
    assert strongest_line(t, x, 1e6, 100e6) == pytest.approx(10e6, rel=1e-9)


def test_strongest_line_interpolates_off_bin():
    t = grid()
    x = sine(t, 1.0, 10.3e6, 0.2)
    f = strongest_line(t, x, 1e6, 100e6)
    assert f != 10e6 and abs(f - 10.3e6) < 0.5e6


# ---- levels and gains --------------------------------------------------------

def test_emf_from_dbm():
    assert emf_from_dbm(-40) == pytest.approx(math.sqrt(8 * 50 * 1e-7), rel=1e-12)


def test_dbm_into():
    assert dbm_into(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    assert dbm_into(1.0, r=50.0) == pytest.approx(10 * math.log10(1 / 100 / 1e-3), abs=1e-12)
    # available power into a matched load: EMF/2 across r gives back p_dbm
    assert dbm_into(emf_from_dbm(-40) / 2) == pytest.approx(-40, abs=1e-12)


def test_gain_db():
    assert gain_db(1j * 0.1, 0.01) == pytest.approx(20.0, abs=1e-12)


# ---- DR-3: gain change under a blocker, and the IM2 product ------------------

@pytest.mark.parametrize("step_db", [0.3, -0.3])
def test_dr3_rise_and_fall_count_alike(step_db):
    alone = 0.05 * np.exp(0.7j)
    with_b = alone * 10 ** (step_db / 20)
    assert gain_change_db(alone, [with_b, with_b]) == pytest.approx(0.3, abs=1e-6)


def test_dr3_averaging_cancels_im2_that_flips_with_blocker_phase():
    # desired IF 0.2 dB compressed; IM2 product at -30 dBc follows the blocker phase
    t = grid()
    alone = 0.05 * np.exp(0.7j)
    desired = alone * 10 ** (-0.2 / 20)
    im2 = abs(desired) * 10 ** (-30 / 20) * np.exp(-1.9j)
    ifs = []
    for ph in (0.0, np.pi):
        p = desired + im2 * np.exp(1j * ph)
        x = sine(t, abs(p), 10e6, np.angle(p)) + sine(t, 0.3, 413e6, ph)
        ifs.append(tone(t, x, 10e6))
    assert gain_change_db(alone, ifs) == pytest.approx(0.2, abs=1e-6)
    assert im2_dbc(ifs) == pytest.approx(-30.0, abs=1e-6)
    # without the averaging the single-phase reading would be off by the IM2
    assert abs(gain_change_db(alone, [ifs[0], ifs[0]]) - 0.2) > 0.05


# ---- real ngspice output -----------------------------------------------------

def test_reads_ngspice_wrdata():
    t, cols = read_wrdata(CASES / "two_tones.wrdata")
    assert cols.shape == (1001, 2)
    a = tone(t, cols[:, 0], 10e6)              # window [0, 1 us): 1000 samples
    b = tone(t, cols[:, 1], 403e6)
    assert abs(a) == pytest.approx(0.3, rel=1e-3)
    assert np.degrees(np.angle(a)) == pytest.approx(-60.0, abs=0.1)
    # 403 MHz loses ~5e-4 to linear interpolation of the 25 ps steps in linearize
    assert abs(b) == pytest.approx(0.05, rel=1e-3)
    assert np.degrees(np.angle(b)) == pytest.approx(-135.0, abs=0.1)
    assert tone(t, cols[:, 0], 0).real == pytest.approx(0.1, rel=1e-3)


def test_reads_generated_wrdata_with_header(tmp_path):
    t = grid(400, 1e-9)
    p = tmp_path / "h.wrdata"
    write_wrdata(p, t, sine(t, 0.25, 10e6, 0.1), sine(t, 0.5, 20e6, 0.0))
    p.write_text(" time v(a) time v(b)\n" + p.read_text())
    t2, cols = read_wrdata(p)
    assert cols.shape == (401, 2)
    assert amplitude(t2, cols[:, 0], 10e6) == pytest.approx(0.25, rel=1e-6)


# ---- error cases: every bad input raises -------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(SpectrumError, match="no such file"):
        read_wrdata(tmp_path / "none.wrdata")


def test_empty_file(tmp_path):
    (tmp_path / "e").write_text("\n")
    with pytest.raises(SpectrumError, match="empty"):
        read_wrdata(tmp_path / "e")


def test_too_few_samples(tmp_path):
    t = grid(9, 1e-9)
    with pytest.raises(SpectrumError, match="samples"):
        read_wrdata(write_wrdata(tmp_path / "s", t, np.sin(t)))


def test_unparsable_line(tmp_path):
    t = grid(40, 1e-9)
    p = write_wrdata(tmp_path / "u", t, np.sin(t))
    p.write_text(p.read_text() + "1e-7 oops\n")
    with pytest.raises(SpectrumError, match="not numeric"):
        read_wrdata(p)


def test_nan_in_data(tmp_path):
    t = grid(40, 1e-9)
    x = np.sin(t)
    x[7] = np.nan
    with pytest.raises(SpectrumError, match="NaN"):
        read_wrdata(write_wrdata(tmp_path / "n", t, x))


def test_odd_column_count(tmp_path):
    p = tmp_path / "o"
    p.write_text("".join(f"{k}e-9 1.0 2.0\n" for k in range(40)))
    with pytest.raises(SpectrumError, match="columns"):
        read_wrdata(p)


def test_time_columns_disagree(tmp_path):
    t = grid(40, 1e-9)
    p = tmp_path / "d"
    p.write_text("".join(f"{a:e} 1.0 {a * 1.01 + 1e-9:e} 2.0\n" for a in t))
    with pytest.raises(SpectrumError, match="time columns"):
        read_wrdata(p)


def test_non_uniform_step():
    t = np.cumsum(np.r_[0.0, np.full(99, 1e-9)])
    t[50:] += 0.3e-9
    with pytest.raises(SpectrumError, match="not uniform"):
        check_uniform(t)
    with pytest.raises(SpectrumError, match="not uniform"):
        tone(t, np.sin(t), 10e6, 0, 60e-9)


def test_decreasing_time():
    with pytest.raises(SpectrumError, match="increase"):
        check_uniform(np.array([0.0, 2.0, 1.0, 3.0]))


def test_window_not_whole_periods():
    t = grid()
    with pytest.raises(SpectrumError, match="not whole periods"):
        tone(t, sine(t, 1, 10e6, 0), 10e6, 0, 0.95e-6)


def test_window_outside_data_or_too_short():
    t = grid()
    with pytest.raises(SpectrumError, match="outside"):
        window(t, t, 0.5e-6, 1.5e-6)
    with pytest.raises(SpectrumError, match="holds"):
        window(t, t, 0.0, 100e-12)


def test_no_line_in_band():
    t = grid()
    x = sine(t, 1.0, 393e6, 0) + 0.2
    with pytest.raises(SpectrumError, match="no line"):
        strongest_line(t, x, 1e6, 100e6)


def test_zero_input_gain_and_bad_levels():
    with pytest.raises(SpectrumError):
        gain_db(1.0, 0.0)
    with pytest.raises(SpectrumError):
        gain_change_db(0.0, [1.0, 1.0])
    with pytest.raises(SpectrumError):
        dbm_into(0.0)
    with pytest.raises(SpectrumError):
        emf_from_dbm(float("nan"))
    with pytest.raises(SpectrumError):
        im2_dbc([1.0, 1.0, 1.0])


# ---- the FFT lines (the datasheet's IF spectrum) -----------------------------

def test_lines_give_each_tone_its_level_on_its_bin():
    from ramix.spectrum import lines
    t = grid()
    x = 0.7 + sine(t, 0.123, 10e6, 0.4) + sine(t, 0.9, 393e6, -2.0) + sine(t, 1e-3, 403e6, 1.0)
    f, a = lines(t, x)
    assert f[1] == pytest.approx(1e6)
    assert a[0] == pytest.approx(0.7, rel=1e-9)
    assert a[np.argmin(abs(f - 10e6))] == pytest.approx(0.123, rel=1e-6)
    assert a[np.argmin(abs(f - 393e6))] == pytest.approx(0.9, rel=1e-6)
    assert a[np.argmin(abs(f - 403e6))] == pytest.approx(1e-3, rel=1e-4)
    others = np.ones(f.size, bool)
    for fk in (0, 10e6, 393e6, 403e6):
        others[np.argmin(abs(f - fk))] = False
    assert np.max(a[others]) < 1e-9


def test_lines_refuse_a_window_off_the_grid():
    from ramix.spectrum import lines
    t = grid(2 * round(T / DT))
    x = sine(t, 0.2, 10e6, 1.0)
    with pytest.raises(SpectrumError):
        lines(t, x, 0.0, 1.5e-6)
