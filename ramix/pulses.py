"""Pulse timing of the I/Q mode's 25 % LO at the switch gates.

`python -m ramix.pulses lo25` runs after ngspice in the project's root, reads
the waveforms that benches/lo25.sp wrote with `wrdata` into $SIGNOFF_DIR,
checks the ngspice log, and prints the bench's figures as "name = number":

- width_0_ps .. width_270_ps: each switch-gate pulse's width at mid-swing
  (vdd / 2), the mean over the whole pulses of the window;
- iq_width_diff_ps: the I pulses' mean width (LO0, LO180) less the Q pulses'
  (LO90, LO270);
- gap_ps: over the four adjacent pairs (LO0 then LO90, LO90 then LO180,
  LO180 then LO270, LO270 then LO0), the time of one pulse's fall through
  mid-swing less the next one's rise through it, the one of largest
  magnitude with its sign (positive: both switches on at once; negative: all
  four off); gap_min_ps and gap_max_ps beside it;
- rise_ps, fall_ps: the slowest 10-90 % edge (of vdd) at the four gates;
- edge_pos_ps: each rising edge of LO90, LO180 and LO270 through mid-swing
  against its ideal position, a quarter, a half and three quarters of the
  LO period after the LO0 rise that precedes it; the one of largest
  magnitude with its sign (positive: late). The bench LO is ideal in
  quadrature, so this is the drawn circuit's own error (architecture, "The
  I/Q mixer drawn": within 2 ps).

The window is the last WINDOW_PERIODS LO periods of the record. A missing
file, a failed operating point, a gate that does not swing rail to rail, a
pulse train that is not one pulse a period (a glitch, a missing pulse) or an
edge without its neighbour is an error (exit 1), never a figure.
"""
import os
import sys

import numpy as np

from ramix import spectrum as sp

F_LO = 393e6
WINDOW_PERIODS = 10
PHASES = ("0", "90", "180", "270")
PERIOD_TOL = 0.01     # allowed departure of a pulse train's period from the LO's


class PulseError(ValueError):
    """A waveform that cannot give the figure: raised instead of a number."""


def crossings(t, v, level, rising):
    """Times at which v crosses level upwards (rising) or downwards, by
    linear interpolation between samples; a sample exactly on the level
    counts as having crossed it."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v >= level
    if rising:
        k = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        k = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[k], v[k + 1]
    return t[k] + (level - v0) / (v1 - v0) * (t[k + 1] - t[k])


def pulses(t, v, mid, t0, t1):
    """(rise, fall) mid-swing times of the whole pulses that start and end
    within [t0, t1]."""
    r = crossings(t, v, mid, True)
    f = crossings(t, v, mid, False)
    out = []
    for tr in r[(r >= t0) & (r <= t1)]:
        after = f[f > tr]
        if after.size and after[0] <= t1:
            out.append((tr, after[0]))
    return np.array(out).reshape(-1, 2)


def check_train(p, period, name):
    """One pulse a period: consecutive rises one LO period apart."""
    if len(p) < 2:
        raise PulseError(f"{name}: {len(p)} whole pulses in the window, need at least 2")
    d = np.diff(p[:, 0])
    if np.max(np.abs(d - period)) > PERIOD_TOL * period:
        raise PulseError(f"{name}: rises {d.min() * 1e12:.1f} to {d.max() * 1e12:.1f} ps apart, "
                         f"not one pulse a period ({period * 1e12:.1f} ps): a glitch or a missing pulse")


def width(t, v, mid, t0, t1, period, name="pulse"):
    """Mean width at mid-swing of the whole pulses in [t0, t1]."""
    p = pulses(t, v, mid, t0, t1)
    check_train(p, period, name)
    return float(np.mean(p[:, 1] - p[:, 0]))


def check_swing(v, lo, hi, name):
    if not (np.min(v) < lo and np.max(v) > hi):
        raise PulseError(f"{name}: swings {np.min(v):.3f} to {np.max(v):.3f} V, not past "
                         f"{lo:.3f} and {hi:.3f} V")


def edges(t, v, lo, hi, t0, t1, rising, name="pulse"):
    """10-90 % (lo to hi) times of the rising or falling edges whose end lies
    in [t0, t1]: for each crossing of the end level, from the last crossing
    of the start level in the same direction before it."""
    start, end = (lo, hi) if rising else (hi, lo)
    ts = crossings(t, v, start, rising)
    te = crossings(t, v, end, rising)
    te = te[(te >= t0) & (te <= t1)]
    if not te.size:
        raise PulseError(f"{name}: no {'rising' if rising else 'falling'} edge ends in the window")
    out = []
    for x in te:
        before = ts[ts < x]
        if not before.size:
            raise PulseError(f"{name}: an edge at {x * 1e9:.3f} ns has no start before it")
        out.append(x - before[-1])
    return np.array(out)


def gaps(t, va, vb, mid, t0, t1, period, name="pair"):
    """For each fall of pulse a through mid-swing in [t0, t1 - period / 4]
    (so that the next pulse's rise lies in the record), its time less that
    of the nearest rise of the next pulse b; that rise must lie within a
    quarter period of the fall."""
    fa = crossings(t, va, mid, False)
    fa = fa[(fa >= t0) & (fa <= t1 - period / 4)]
    rb = crossings(t, vb, mid, True)
    if not fa.size or not rb.size:
        raise PulseError(f"{name}: no fall of the first pulse in the window, or no rise of the next")
    out = []
    for x in fa:
        near = rb[np.argmin(np.abs(rb - x))]
        if abs(near - x) > period / 4:
            raise PulseError(f"{name}: the fall at {x * 1e9:.3f} ns has no rise of the next pulse "
                             f"within a quarter period")
        out.append(x - near)
    return np.array(out)


def worst(x):
    """The value of largest magnitude, with its sign."""
    x = np.asarray(x, float)
    return float(x[np.argmax(np.abs(x))])


def edge_positions(t, gates, mid, t0, t1, period):
    """For each LO0 rise through mid-swing in [t0, t1 - period], the rises of
    LO90, LO180 and LO270 that follow it within a period, each less LO0's
    rise and less k quarter periods (k = 1, 2, 3); every such rise must
    exist."""
    r0 = crossings(t, gates[0], mid, True)
    r0 = r0[(r0 >= t0) & (r0 <= t1 - period)]
    if not r0.size:
        raise PulseError("LO0: no rise in the window a period before its end")
    out = []
    for k in (1, 2, 3):
        rk = crossings(t, gates[k], mid, True)
        for x in r0:
            after = rk[(rk > x) & (rk < x + period)]
            if after.size != 1:
                raise PulseError(f"LO{PHASES[k]}: {after.size} rises within a period after "
                                 f"LO0's at {x * 1e9:.3f} ns, expected one")
            out.append(after[0] - x - k * period / 4)
    return np.array(out)


def figures(t, gates, v_supply, period=1 / F_LO, n_periods=WINDOW_PERIODS):
    """The bench's figures from the four gate waveforms (LO0, LO90, LO180,
    LO270) and the supply voltage. Returns a dict of name -> value (ps)."""
    t = np.asarray(t, float)
    t1 = t[-1]
    t0 = t1 - n_periods * period
    if t0 - period / 2 < t[0]:
        raise PulseError(f"the record ({(t1 - t[0]) * 1e9:.2f} ns) is shorter than {n_periods} LO periods "
                         f"and a half")
    keep = t >= t0
    vdd = float(np.mean(np.asarray(v_supply, float)[keep]))
    mid, lo, hi = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd
    out = {}
    w = {}
    rise, fall = [], []
    for ph, v in zip(PHASES, gates):
        name = f"LO{ph}"
        check_swing(np.asarray(v, float)[keep], lo, hi, name)
        w[ph] = width(t, v, mid, t0, t1, period, name)
        out[f"width_{ph}_ps"] = 1e12 * w[ph]
        rise.extend(edges(t, v, lo, hi, t0, t1, True, name))
        fall.extend(edges(t, v, lo, hi, t0, t1, False, name))
    out["iq_width_diff_ps"] = 1e12 * (0.5 * (w["0"] + w["180"]) - 0.5 * (w["90"] + w["270"]))
    g = []
    for k in range(4):
        a, b = PHASES[k], PHASES[(k + 1) % 4]
        g.extend(gaps(t, gates[k], gates[(k + 1) % 4], mid, t0, t1, period, f"LO{a} then LO{b}"))
    out["gap_ps"] = 1e12 * worst(g)
    out["gap_min_ps"] = 1e12 * min(g)
    out["gap_max_ps"] = 1e12 * max(g)
    out["rise_ps"] = 1e12 * max(rise)
    out["fall_ps"] = 1e12 * max(fall)
    out["edge_pos_ps"] = 1e12 * worst(edge_positions(t, gates, mid, t0, t1, period))
    return out


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise PulseError("SIGNOFF_DIR is not set: run through signoff")
    return d


def check_log(d):
    """A failed operating point silently becomes a transient one (tool notes)."""
    log = os.path.join(d, "run.log")
    if not os.path.exists(log):
        raise PulseError(f"no ngspice log at {log}")
    text = open(log, errors="replace").read().lower()
    for bad in ("Transient op", "source stepping failed", "timestep too small"):
        if bad.lower() in text:
            raise PulseError(f"ngspice log says '{bad}': the run is void")


def emit(name, value):
    if not np.isfinite(value):
        raise PulseError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def lo25():
    """Columns: v(LO0), v(LO90), v(LO180), v(LO270), v(VDD)."""
    d = run_dir()
    check_log(d)
    t, c = sp.read_wrdata(os.path.join(d, "lo25.wrdata"))
    sp.check_uniform(t)
    if c.shape[1] != 5:
        raise PulseError(f"lo25.wrdata: {c.shape[1]} vectors, expected 5")
    for name, value in figures(t, [c[:, k] for k in range(4)], c[:, 4]).items():
        emit(name, value)


BENCHES = {"lo25": lo25}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m ramix.pulses {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (PulseError, sp.SpectrumError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
