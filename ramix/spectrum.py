"""Tone levels and spectra of ngspice transient waveforms.

All tones of the mixer benches lie on a 1 MHz grid (RF 403 MHz, LO 393 MHz,
blocker 413 MHz, IF 10 MHz), so any window of a whole number of microseconds
holds a whole number of periods of every tone. On such a coherent window a
single-bin DFT gives the exact phasor of a tone, free of leakage from the
others, and no spectral window is needed.

Waveforms come from ngspice ``linearize`` (uniform step) and ``wrdata``:
for N vectors a line holds 2N columns ``t v1 t v2 ...``.

Phasor convention: x(t) ~ Re(A exp(j 2 pi f t)), |A| the peak amplitude,
arg A the phase in radians at absolute time t = 0.
"""

from __future__ import annotations

import cmath
import math
from pathlib import Path
from typing import Sequence

import numpy as np

MIN_SAMPLES = 16      # fewer samples than this cannot resolve a tone
PERIOD_TOL = 1e-3     # allowed fraction of a period beyond a whole number
NOISE_REL = 1e-9      # line below this fraction of max|x| is numerical noise


class SpectrumError(ValueError):
    """Bad waveform or bad request: raised instead of returning a number."""


def read_wrdata(path) -> tuple[np.ndarray, np.ndarray]:
    """Read an ngspice ``wrdata`` file; return (t, cols), cols (nsamples, nvectors).

    A first line of vector names (``set wr_vecnames``) is skipped; every
    other line must hold the same even number of finite numbers, and the
    repeated time columns must agree.
    """
    p = Path(path)
    if not p.is_file():
        raise SpectrumError(f"{p}: no such file")
    lines = [ln for ln in p.read_text().splitlines() if ln.strip()]
    if not lines:
        raise SpectrumError(f"{p}: empty file")
    if _is_header(lines[0]):
        lines = lines[1:]
    rows = []
    for n, ln in enumerate(lines, 1):
        try:
            rows.append([float(w) for w in ln.split()])
        except ValueError:
            raise SpectrumError(f"{p}: data line {n} is not numeric: {ln[:60]!r}") from None
    ncol = len(rows[0]) if rows else 0
    if any(len(r) != ncol for r in rows):
        raise SpectrumError(f"{p}: lines have different column counts")
    if ncol == 0 or ncol % 2:
        raise SpectrumError(f"{p}: {ncol} columns, expected pairs 't v'")
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise SpectrumError(f"{p}: NaN or inf in data")
    if a.shape[0] < MIN_SAMPLES:
        raise SpectrumError(f"{p}: {a.shape[0]} samples, need >= {MIN_SAMPLES}")
    t = a[:, 0]
    ts = a[:, 0::2]
    tol = 1e-9 * max(float(np.max(np.abs(t))), 1e-300)
    if np.max(np.abs(ts - t[:, None])) > tol:
        raise SpectrumError(f"{p}: time columns disagree (not one linearized plot?)")
    return t, a[:, 1::2]


def _is_header(line: str) -> bool:
    for w in line.split():
        try:
            float(w)
            return False
        except ValueError:
            pass
    return True


def check_uniform(t, rtol: float = 1e-6) -> float:
    """Raise unless t increases with a uniform step (within rtol); return the step."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise SpectrumError("time must be a 1-D array of at least 2 points")
    if not np.all(np.isfinite(t)):
        raise SpectrumError("time holds NaN or inf")
    d = np.diff(t)
    if np.any(d <= 0):
        raise SpectrumError("time does not increase")
    dt = (t[-1] - t[0]) / (t.size - 1)
    if np.max(np.abs(d - dt)) > rtol * dt:
        raise SpectrumError(f"time step not uniform (spread {np.ptp(d):.3g} s on {dt:.3g} s);"
                            " run 'linearize' before 'wrdata'")
    return float(dt)


def window(t, x, t0, t1) -> tuple[np.ndarray, np.ndarray]:
    """Samples with t0 <= t < t1 (half-open: whole periods give exactly N samples).

    Bounds are compared with a tolerance of 1e-3 step, for printed times.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x)
    if x.shape[:1] != t.shape or t.ndim != 1:
        raise SpectrumError(f"time has {t.shape} samples, signal {x.shape}")
    if t.size < 2:
        raise SpectrumError("fewer than 2 samples")
    eps = 1e-3 * (t[-1] - t[0]) / (t.size - 1)
    if not t1 > t0:
        raise SpectrumError(f"empty window [{t0:g}, {t1:g})")
    if t0 < t[0] - eps or t1 > t[-1] + 2 * eps + (t[-1] - t[0]) / (t.size - 1):
        raise SpectrumError(f"window [{t0:g}, {t1:g}) outside data [{t[0]:g}, {t[-1]:g}]")
    m = (t >= t0 - eps) & (t < t1 - eps)
    if np.count_nonzero(m) < MIN_SAMPLES:
        raise SpectrumError(f"window [{t0:g}, {t1:g}) holds {np.count_nonzero(m)} samples,"
                            f" need >= {MIN_SAMPLES}")
    return t[m], x[m]


def _span(t, x, t0, t1):
    """Window with defaults [t[0], t[-1]): ngspice writes tstart..tstop inclusive."""
    t = np.asarray(t, dtype=float)
    if t.size < 2:
        raise SpectrumError("fewer than 2 samples")
    tw, xw = window(t, x, t[0] if t0 is None else t0, t[-1] if t1 is None else t1)
    if np.iscomplexobj(xw) or not np.all(np.isfinite(xw)):
        raise SpectrumError("signal must be real and finite")
    dt = check_uniform(tw)
    return tw, np.asarray(xw, dtype=float), dt


def tone(t, x, f, t0=None, t1=None) -> complex:
    """Phasor A of the component at f over [t0, t1): x ~ Re(A exp(j 2 pi f t)).

    Single-bin DFT, A = (2/N) sum x_k exp(-j 2 pi f t_k), exact for every
    tone with a whole number of periods in the window. t_k is the uniform
    grid fitted to the samples, so the phase refers to absolute t = 0.
    f = 0 gives the mean (a real "phasor").
    """
    tw, xw, dt = _span(t, x, t0, t1)
    n = tw.size
    if not math.isfinite(f) or f < 0:
        raise SpectrumError(f"frequency {f!r} must be finite and >= 0")
    if f == 0:
        return complex(np.mean(xw))
    if f >= 0.5 / dt:
        raise SpectrumError(f"{f:g} Hz at or above Nyquist {0.5 / dt:g} Hz")
    cycles = f * n * dt
    if cycles < 1 - PERIOD_TOL or abs(cycles - round(cycles)) > PERIOD_TOL:
        raise SpectrumError(f"window of {n * dt:g} s is not whole periods of {f:g} Hz"
                            f" ({cycles:.6f} periods)")
    tk = np.mean(tw) + (np.arange(n) - (n - 1) / 2) * dt
    return complex(2.0 / n * np.sum(xw * np.exp(-2j * np.pi * f * tk)))


def amplitude(t, x, f, t0=None, t1=None) -> float:
    """Peak amplitude of the component at f over [t0, t1)."""
    return abs(tone(t, x, f, t0, t1))


def strongest_line(t, x, fmin, fmax, t0=None, t1=None) -> float:
    """Frequency (Hz) of the strongest FFT line of x - mean(x) in [fmin, fmax].

    Rectangular window over [t0, t1), bins k / (N dt). On a coherent window
    the line falls on a bin and its frequency is returned as is; only when
    the neighbours of the peak bin carry leakage (>= 1e-3 of the peak, the
    line lies between bins) is it refined by a parabola through the
    magnitudes of the three bins (coarse: with the rectangular window it can
    stay up to ~0.3 bin off). Raises if no bin in the band rises above
    numerical noise (NOISE_REL of max|x|).
    """
    tw, xw, dt = _span(t, x, t0, t1)
    if not fmax >= fmin:
        raise SpectrumError(f"band [{fmin:g}, {fmax:g}] is empty")
    n = xw.size
    mag = np.abs(np.fft.rfft(xw - np.mean(xw))) * 2.0 / n
    fk = np.fft.rfftfreq(n, dt)
    band = np.flatnonzero((fk >= fmin) & (fk <= fmax) & (fk > 0))
    if band.size == 0:
        raise SpectrumError(f"no FFT bin in [{fmin:g}, {fmax:g}] Hz (bin {1 / (n * dt):g} Hz)")
    k = int(band[np.argmax(mag[band])])
    if not mag[k] > NOISE_REL * np.max(np.abs(xw)):
        raise SpectrumError(f"no line above numerical noise in [{fmin:g}, {fmax:g}] Hz")
    if 0 < k < mag.size - 1:
        a, b, c = mag[k - 1], mag[k], mag[k + 1]
        if max(a, c) >= 1e-3 * b:
            den = a - 2 * b + c
            if den < 0:
                return float(fk[k] + 0.5 * (a - c) / den / (n * dt))
    return float(fk[k])


def lines(t, x, t0=None, t1=None) -> tuple[np.ndarray, np.ndarray]:
    """The FFT lines of x over [t0, t1): (frequency in Hz, peak amplitude).

    Rectangular window, bins k / (N dt), from DC to Nyquist; the DC line is
    the mean, every other line the peak amplitude of its component (2 |X_k| /
    N). On a coherent window (a whole number of periods of every tone, as on
    the 1 MHz grid of the benches) each tone falls on its bin with its exact
    amplitude and no leakage; a window that is not whole periods of its own
    length's grid is refused, so the bins stay on the grid."""
    tw, xw, dt = _span(t, x, t0, t1)
    n = xw.size
    span = n * dt
    if abs(span * 1e6 - round(span * 1e6)) > PERIOD_TOL or round(span * 1e6) < 1:
        raise SpectrumError(f"window of {span:g} s is not a whole number of microseconds:"
                            " its lines would fall off the 1 MHz grid")
    mag = np.abs(np.fft.rfft(xw)) * 2.0 / n
    mag[0] /= 2.0
    if n % 2 == 0:
        mag[-1] /= 2.0
    return np.fft.rfftfreq(n, dt), mag


def emf_from_dbm(p_dbm: float, r: float = 50.0) -> float:
    """Peak EMF of a source of resistance r with available power p_dbm: sqrt(8 r P)."""
    _positive(r, "resistance")
    if not math.isfinite(p_dbm):
        raise SpectrumError(f"power {p_dbm!r} dBm is not finite")
    return math.sqrt(8.0 * r * 1e-3 * 10.0 ** (p_dbm / 10.0))


def dbm_into(v_peak, r: float = 50.0) -> float:
    """Power in dBm of a sinusoid of peak amplitude v_peak across r: v^2 / 2r.

    A complex phasor counts by its magnitude; zero has no dBm level.
    """
    _positive(r, "resistance")
    v = abs(v_peak) if isinstance(v_peak, complex) else v_peak
    _positive(v, "peak amplitude")
    return 10.0 * math.log10(v * v / (2.0 * r) / 1e-3)


def gain_db(out_phasor, in_phasor) -> float:
    """20 log10(|out| / |in|); zero output gives -inf, zero input raises."""
    o, i = _mag(out_phasor, "output"), _mag(in_phasor, "input")
    if i == 0:
        raise SpectrumError("zero input phasor: gain undefined")
    return 20.0 * math.log10(o / i) if o > 0 else -math.inf


def gain_change_db(if_alone, if_with_blocker_phases: Sequence[complex]) -> float:
    """DR-3: |change| in dB of the IF line when a blocker is applied.

    The with-blocker IF phasors (blocker at 0 and 180 degrees, or more equally
    spaced phases) are averaged as complex numbers: the 10 MHz second-order
    product of desired x blocker follows the blocker phase and cancels in the
    mean, leaving the desired tone's gain change (compression or rise), which
    counts by its magnitude.
    """
    alone = _mag(if_alone, "IF without blocker")
    if alone == 0:
        raise SpectrumError("IF without blocker is zero")
    m = abs(_mean(if_with_blocker_phases))
    if m == 0:
        raise SpectrumError("mean IF with blocker is zero")
    return abs(20.0 * math.log10(m / alone))


def im2_dbc(if_with_blocker_phases: Sequence[complex]) -> float:
    """Second-order product relative to the IF tone, dBc: 20 log10(|P0 - P180| / 2 / |mean|).

    Takes exactly the two phasors at blocker phases 0 and 180 degrees; a
    product that cancels exactly gives -inf.
    """
    p = _phasors(if_with_blocker_phases)
    if p.size != 2:
        raise SpectrumError(f"im2_dbc takes the two phasors at 0 and 180 degrees, got {p.size}")
    m, d = abs(p.mean()), abs(p[0] - p[1]) / 2.0
    if m == 0:
        raise SpectrumError("mean IF with blocker is zero")
    return 20.0 * math.log10(d / m) if d > 0 else -math.inf


# ---- I/Q mode: image rejection (DR-21) ---------------------------------------
#
# The desired tone (403 MHz, IF +10 MHz) and the image (383 MHz, IF -10 MHz)
# run in separate transients. From each run come the 10 MHz phasors of the
# differential I and Q outputs. The ideal complex combination Y = I + j s Q,
# with s = +1 or -1 the pins' convention (the receiver's fixed combiner; or,
# given no convention, chosen from the desired run so that its tone adds),
# passes the desired tone and cancels the image; with a gain ratio g = |Q/I|
# and a phase error phi (the angle between I and Q less 90 degrees) the
# rejection is
#
#     IRR = 10 log10[(1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)].
#
# Each run is taken over its own I phasor, so the level of the tone that
# reached the gate in each run drops out: the input loop's tilt between 383
# and 403 MHz (vgs/vport differs by up to 1.4 dB at the corners) does not
# enter the figure. The tilt and the port-referred ratio are separate figures.

def iq_sign(i_d, q_d) -> int:
    """s = +1 or -1: the sign in Y = I + j s Q under which the desired tone adds.

    s = +1 when |1 + j q_d/i_d| > |1 - j q_d/i_d| (Q lags I by about 90
    degrees), else -1. Raises on a zero or non-finite phasor, and when Q is
    in phase or in antiphase with I (neither sign adds: no quadrature).
    """
    r = _ratio(q_d, i_d, "desired Q", "desired I")
    _nonzero(q_d, "desired Q")
    plus, minus = abs(1 + 1j * r), abs(1 - 1j * r)
    if plus == minus:
        raise SpectrumError("desired Q is in phase or antiphase with I: no quadrature,"
                            " no sign under which the tone adds")
    return 1 if plus > minus else -1


def image_rejection_db(i_d, q_d, i_i, q_i, s=None) -> float:
    """Image rejection in dB of the ideal I/Q combination (DR-21).

    i_d, q_d: 10 MHz phasors of the differential I and Q outputs in the
    desired-tone run; i_i, q_i: the same in the image run. s (+1 or -1) is
    the sign in Y = I + j s Q; given, it is the combination that a receiver
    builds from the pins' convention, fixed beforehand; None takes it from
    iq_sign(i_d, q_d), the combination under which this desired tone adds.

        IRR = 20 log10(|1 + j s q_d/i_d| / |1 + j s q_i/i_i|),

    each run over its own I phasor, which for gain ratio g and phase error
    phi is 10 log10[(1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)],
    whatever the level of each run's tone at the gate. With a fixed s, an
    output whose quadrature sense is reversed (Q inverted) gives the same
    figure negated: the combination selects the image. An image that
    cancels exactly gives +inf, a desired tone that cancels exactly -inf.
    Raises on a zero or non-finite phasor, on an s other than +-1, and, with
    s None, when the desired run has no quadrature (see iq_sign).
    """
    if s is None:
        s = iq_sign(i_d, q_d)
    elif s not in (1, -1):
        raise SpectrumError(f"sign s must be +1 or -1, not {s!r}")
    r_d = _ratio(q_d, i_d, "desired Q", "desired I")
    r_i = _ratio(q_i, i_i, "image Q", "image I")
    _nonzero(q_d, "desired Q")
    _nonzero(q_i, "image Q")
    yd, yi = abs(1 + 1j * s * r_d), abs(1 + 1j * s * r_i)
    if yd == 0 and yi == 0:
        raise SpectrumError("both the desired tone and the image cancel: no figure")
    if yi == 0:
        return math.inf
    if yd == 0:
        return -math.inf
    return 20.0 * math.log10(yd / yi)


def iq_error(i, q) -> tuple[float, float]:
    """(gain_ratio_db, phase_error_deg) of one run's I and Q phasors.

    gain_ratio_db = 20 log10 |q/i|; phase_error_deg = |arg(q/i)| - 90, the
    departure of arg(q/i) (in -180 to 180 degrees) from +-90 degrees,
    positive when I and Q lie more than 90 degrees apart.

    With (g_d, phi_d) from the desired run and (g_i, phi_i) from the image
    run (whose Q lies on the other side of I),

        IRR = 10 log10[(1 + 2 g_d cos phi_d + g_d^2) / (1 - 2 g_i cos phi_i + g_i^2)],

    the g, phi formula when both runs give the same g and |phi|. A phase
    error of the LO reads the same in both runs (the image's q/i is the
    conjugate of the desired one's); one of the IF paths (the same 10 MHz
    in both runs) reverses its sign (q/i negated); cos phi takes either.
    Raises on a zero or non-finite phasor.
    """
    r = _ratio(q, i, "Q", "I")
    _nonzero(q, "Q")
    return 20.0 * math.log10(abs(r)), abs(math.degrees(cmath.phase(r))) - 90.0


def loop_tilt_db(g_d, p_d, g_i, p_i) -> float:
    """Tilt of the input loop between the image and the desired tone, dB.

    g_d, p_d: phasors of the gate (vgs) and of the RF port in the desired
    run at its RF frequency (403 MHz); g_i, p_i: the same in the image run
    at 383 MHz. tilt = 20 log10(|g_i/p_i| / |g_d/p_d|): positive when the
    image reaches the gate stronger than the desired tone for the same
    port voltage. Raises on a zero or non-finite phasor.
    """
    _nonzero(g_d, "desired gate")
    _nonzero(g_i, "image gate")
    return 20.0 * math.log10(abs(_ratio(g_i, p_i, "image gate", "image port"))
                             / abs(_ratio(g_d, p_d, "desired gate", "desired port")))


def port_referred_irr_db(y_d, p_d, y_i, p_i) -> float:
    """Image rejection referred to the RF port, dB (a datasheet line, DR-21).

    y_d, y_i: Y = I + j s Q of the desired and of the image run at 10 MHz (s
    from iq_sign on the desired run); p_d, p_i: the RF port's phasor of each
    run at its RF frequency. port IRR = 20 log10(|y_d/p_d| / |y_i/p_i|),
    which is image_rejection_db less loop_tilt_db when the outputs follow
    the gate. An image that cancels exactly gives +inf. Raises on a zero
    desired output, a zero port phasor or a non-finite one.
    """
    a = abs(_ratio(y_d, p_d, "desired Y", "desired port"))
    _nonzero(y_d, "desired Y")
    b = abs(_ratio(y_i, p_i, "image Y", "image port"))
    return 20.0 * math.log10(a / b) if b > 0 else math.inf


def _ratio(num, den, what_num: str, what_den: str) -> complex:
    """num / den as complex; raises on a non-finite phasor or a zero den."""
    _mag(num, what_num)
    _nonzero(den, what_den)
    return complex(num) / complex(den)


def _nonzero(z, what: str) -> None:
    if _mag(z, what) == 0:
        raise SpectrumError(f"{what} phasor is zero")


def _phasors(seq) -> np.ndarray:
    try:
        p = np.asarray(list(seq), dtype=complex)
    except (TypeError, ValueError):
        raise SpectrumError("phasors must be a sequence of numbers") from None
    if p.ndim != 1 or p.size < 2:
        raise SpectrumError("need the IF phasors of at least 2 blocker phases")
    if not np.all(np.isfinite(p)):
        raise SpectrumError("phasor is NaN or inf")
    return p


def _mean(seq) -> complex:
    return complex(_phasors(seq).mean())


def _mag(z, what: str) -> float:
    try:
        m = abs(complex(z))
    except (TypeError, ValueError):
        raise SpectrumError(f"{what} is not a number: {z!r}") from None
    if not math.isfinite(m):
        raise SpectrumError(f"{what} is NaN or inf")
    return m


def _positive(v, what: str) -> None:
    if isinstance(v, complex) or not (isinstance(v, (int, float, np.floating, np.integer))
                                      and math.isfinite(v) and v > 0):
        raise SpectrumError(f"{what} must be a finite number > 0, got {v!r}")
