"""Cases for ramix.spectrum: synthetic tones of known level, phase and frequency,
and one ngspice wrdata file (tests/cases/two_tones.wrdata, made by two_tones.sp)."""

import math
from pathlib import Path

import numpy as np
import pytest

from ramix.spectrum import (SpectrumError, amplitude, check_uniform, dbm_into,
                            emf_from_dbm, gain_change_db, gain_db, im2_dbc,
                            image_rejection_db, iq_error, iq_sign, loop_tilt_db,
                            port_referred_irr_db, read_wrdata, strongest_line,
                            tone, window)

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


# ---- I/Q mode: image rejection (DR-21) ---------------------------------------

F_IF, F_LO, F_RF, F_IM = 10e6, 393e6, 403e6, 383e6


def irr_formula_db(g, phi_deg):
    """10 log[(1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)]."""
    c = 2 * g * math.cos(math.radians(phi_deg))
    return 10 * math.log10((1 + c + g * g) / (1 - c + g * g))


def iq_run(t, a_i, th_i, g, phi_deg, s, image):
    """Sampled differential I and Q outputs of one run, with the LO line on both.

    Q's 10 MHz tone is g times I's and lies (90 + phi) degrees from it, lagging
    for s = +1 and leading for s = -1 (then Y = I + j s Q adds); the image run
    (IF at -10 MHz) is the same with Q's sign flipped.
    """
    th_q = th_i - s * math.radians(90 + phi_deg) + (math.pi if image else 0.0)
    i = sine(t, a_i, F_IF, th_i) + sine(t, 0.05, F_LO, 0.2)
    q = sine(t, g * a_i, F_IF, th_q) + sine(t, 0.05, F_LO, 0.2 - math.pi / 2)
    return tone(t, i, F_IF), tone(t, q, F_IF)


def combine(i, q, s):
    return i + 1j * s * q


@pytest.mark.parametrize("s", [1, -1])
@pytest.mark.parametrize("g_db, phi_deg", [(0.3, 0.0), (0.0, 3.0), (0.3, 3.0), (-0.5, -2.0),
                                           (1.0, 10.0), (-2.0, 25.0), (0.05, 0.5)])
def test_irr_on_synthetic_iq_tones_follows_the_g_phi_formula(s, g_db, phi_deg):
    t = grid()
    g = 10 ** (g_db / 20)
    # each run at its own level and phase: the figure takes each over its own I
    i_d, q_d = iq_run(t, 0.21, 0.7, g, phi_deg, s, image=False)
    i_i, q_i = iq_run(t, 0.013, -2.2, g, phi_deg, s, image=True)
    assert iq_sign(i_d, q_d) == s
    assert image_rejection_db(i_d, q_d, i_i, q_i) == pytest.approx(irr_formula_db(g, phi_deg),
                                                                   abs=1e-6)
    # Q negated in the image run (an IF-path error): the angle between I and
    # Q there is 90 - phi, so the image run reads -phi; cos phi takes either
    for (i, q), sign in (((i_d, q_d), 1), ((i_i, q_i), -1)):
        gr, pe = iq_error(i, q)
        assert gr == pytest.approx(g_db, abs=1e-6)
        assert pe == pytest.approx(sign * phi_deg, abs=1e-5)


def test_irr_with_an_lo_phase_error():
    # a quadrature LO with Q's phase off by phi: the image run's Q/I is the
    # conjugate of the desired run's, the same g and phi, the same figure
    t = grid()
    g, phi = 10 ** (0.2 / 20), math.radians(2.5)
    i_d = tone(t, sine(t, 0.1, F_IF, 0.0), F_IF)
    q_d = tone(t, sine(t, 0.1 * g, F_IF, math.pi / 2 - phi), F_IF)
    i_i = tone(t, sine(t, 0.1, F_IF, 0.0), F_IF)
    q_i = tone(t, sine(t, 0.1 * g, F_IF, -math.pi / 2 + phi), F_IF)
    assert iq_sign(i_d, q_d) == -1
    assert image_rejection_db(i_d, q_d, i_i, q_i) == pytest.approx(irr_formula_db(g, 2.5),
                                                                   abs=1e-6)
    assert iq_error(i_d, q_d) == pytest.approx(iq_error(i_i, q_i), abs=1e-6)


def test_irr_budget_point_of_the_architecture():
    # 0.3 dB and 3 degrees give 30 dB (architecture, I/Q mode budget)
    assert irr_formula_db(10 ** (0.3 / 20), 3.0) == pytest.approx(30.07, abs=0.01)
    g = 10 ** (0.3 / 20) * np.exp(-1j * np.radians(93.0))
    assert image_rejection_db(1.0, g, 1.0, -g) == pytest.approx(30.07, abs=0.01)


@pytest.mark.parametrize("tilt_db", [1.4, -1.4])
def test_loop_tilt_moves_the_port_figure_not_the_irr(tilt_db):
    # same port voltage in both runs; the loop passes the image tilt_db
    # stronger (or weaker) to the gate, and the I/Q outputs follow the gate
    t = grid()
    g, phi, s = 10 ** (0.25 / 20), 2.0, 1
    vgs_per_port = 4.0
    p_d = tone(t, sine(t, 0.01, F_RF, 0.3), F_RF)
    p_i = tone(t, sine(t, 0.01, F_IM, -0.5), F_IM)
    g_d = tone(t, sine(t, 0.01 * vgs_per_port, F_RF, 1.1), F_RF)
    outs = {}
    for tilt in (0.0, tilt_db):
        a_gate = 0.01 * vgs_per_port * 10 ** (tilt / 20)
        g_i = tone(t, sine(t, a_gate, F_IM, 0.4), F_IM)
        i_d, q_d = iq_run(t, 0.2, 0.9, g, phi, s, image=False)
        i_i, q_i = iq_run(t, 0.2 * 10 ** (tilt / 20), -1.3, g, phi, s, image=True)
        outs[tilt] = (loop_tilt_db(g_d, p_d, g_i, p_i),
                      image_rejection_db(i_d, q_d, i_i, q_i),
                      port_referred_irr_db(combine(i_d, q_d, s), p_d, combine(i_i, q_i, s), p_i))
    tilt0, irr0, port0 = outs[0.0]
    tilt1, irr1, port1 = outs[tilt_db]
    assert tilt0 == pytest.approx(0.0, abs=1e-6)
    assert tilt1 == pytest.approx(tilt_db, abs=1e-6)
    assert irr0 == pytest.approx(irr_formula_db(g, phi), abs=1e-6)
    assert irr1 == pytest.approx(irr0, abs=1e-6)              # the row does not move
    assert port0 == pytest.approx(irr0, abs=1e-6)
    assert port1 == pytest.approx(irr0 - tilt_db, abs=1e-6)   # the port figure does


def test_irr_exact_cancellation_is_infinite():
    assert image_rejection_db(1.0, -1j, 1.0, 1j) == math.inf
    assert port_referred_irr_db(2.0, 1.0, 0.0, 1.0) == math.inf


ZERO_CASES = [
    (image_rejection_db, (0.0, 1j, 1.0, 1j)),
    (image_rejection_db, (1.0, 0.0, 1.0, 1j)),
    (image_rejection_db, (1.0, -1j, 0.0, 1j)),
    (image_rejection_db, (1.0, -1j, 1.0, 0.0)),
    (iq_error, (0.0, 1j)),
    (iq_error, (1.0, 0.0)),
    (iq_sign, (0.0, 1j)),
    (loop_tilt_db, (0.0, 1.0, 1.0, 1.0)),
    (loop_tilt_db, (1.0, 0.0, 1.0, 1.0)),
    (loop_tilt_db, (1.0, 1.0, 0.0, 1.0)),
    (loop_tilt_db, (1.0, 1.0, 1.0, 0.0)),
    (port_referred_irr_db, (0.0, 1.0, 1.0, 1.0)),
    (port_referred_irr_db, (1.0, 0.0, 1.0, 1.0)),
    (port_referred_irr_db, (1.0, 1.0, 1.0, 0.0)),
]


@pytest.mark.parametrize("fn, args", ZERO_CASES)
def test_iq_figures_raise_on_a_zero_phasor(fn, args):
    with pytest.raises(SpectrumError, match="zero"):
        fn(*args)


@pytest.mark.parametrize("bad", [float("nan"), complex("inf"), complex(1, float("nan")), "x"])
@pytest.mark.parametrize("fn, n", [(image_rejection_db, 4), (iq_error, 2),
                                   (loop_tilt_db, 4), (port_referred_irr_db, 4)])
def test_iq_figures_raise_on_a_non_finite_phasor(fn, n, bad):
    good = [1.0, -1j, 1.0, 1j][:n]
    for k in range(n):
        args = list(good)
        args[k] = bad
        with pytest.raises(SpectrumError):
            fn(*args)


def test_irr_raises_without_quadrature():
    with pytest.raises(SpectrumError, match="no quadrature"):
        image_rejection_db(1.0, 0.5, 1.0, -0.5j)


def test_irr_from_each_runs_own_pair_when_lo_and_if_errors_mix():
    # LO phase error 2 degrees (same in both runs) and an IF-path phase error
    # of 1 degree (reversed in the image run): phi 3 in one run, 1 in the other
    g = 10 ** (0.1 / 20)
    r_d = g * np.exp(-1j * np.radians(90 + 2 + 1))
    r_i = g * np.exp(+1j * np.radians(90 + 2 - 1))
    (gd, pd), (gi, pi) = iq_error(1.0, r_d), iq_error(1.0, r_i)
    assert (pd, pi) == (pytest.approx(3.0), pytest.approx(1.0))
    a, b = 10 ** (gd / 20), 10 ** (gi / 20)
    want = 10 * math.log10((1 + 2 * a * math.cos(math.radians(pd)) + a * a)
                           / (1 - 2 * b * math.cos(math.radians(pi)) + b * b))
    assert image_rejection_db(1.0, r_d, 1.0, r_i) == pytest.approx(want, abs=1e-9)
