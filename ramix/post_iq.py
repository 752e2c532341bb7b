"""Post-processing of the ramix_iq transient benches (the I/Q mode).

`python -m ramix.post_iq BENCH` runs after ngspice in the project's root,
reads the waveforms that the deck wrote with `wrdata` into $SIGNOFF_DIR and
prints the bench's figures as "name = number" for the sign-off. It reuses
ramix/post.py's helpers (the run folder, the log check, the coherent
windows, the printing); every tone lies on the 1 MHz grid (RF 403 MHz, image
383 MHz, LO 393 MHz, blocker 413 MHz, IF 10 MHz), so a window of a whole
number of microseconds is coherent. Any missing file, bad sample or failed
operating point is an error (exit 1), never a figure.

The differential IF of a path is its P output less its N output: I =
v(IFOUTIP) - v(IFOUTIN), Q = v(IFOUTQP) - v(IFOUTQN).
"""
import cmath
import math
import sys

import numpy as np

from ramix import post
from ramix import spectrum as sp
from ramix.post import F_IF, F_RF, emit, last_window, load

F_IMAGE = 383e6
# the LO's quarter period, in samples of the decks' 25 ps step (25 x 25 ps
# = 625 ps, against tlo / 4 = 636 ps): the span over which an IF node's
# fall rate is taken, one switch's conduction (DR-19)
FALL_SPAN = 25
C_NEXT = 1e-12          # the next stage's load on each IF output
# The pins' quadrature convention: with LOQP a quarter period after LOIP (the
# bench LO's order, ramix_lo4), IFOUTQ leads IFOUTI by 90 degrees for an RF
# tone above the LO (the low-side LO's wanted band), so a receiver selects
# that band with Y = I + j s Q, s = -1, and the image with s = +1. The
# image-rejection row combines with this fixed sign (the datasheet's
# convention), not one chosen from the run: an output whose quadrature sense
# is reversed then reads as the image selected.
PIN_SIGN = -1


def _pair(c, k):
    """The differential signal of the column pair (k, k + 1)."""
    return c[:, k] - c[:, k + 1]


def iq_downconv():
    """Columns: v(P), v(OIP), v(OIN), v(OQP), v(OQN)."""
    t, c = load("iq_downconv.wrdata")
    t0, t1 = last_window(t, 1)
    port = sp.tone(t, c[:, 0], F_RF, t0, t1)
    for name, k in (("i", 1), ("q", 3)):
        vif = _pair(c, k)
        emit(f"if_{name}_mhz", sp.strongest_line(t, vif, 1e6, 100e6, t0, t1) / 1e6)
        emit(f"gain_{name}_db", sp.gain_db(sp.tone(t, vif, F_IF, t0, t1), port))


def irr():
    """One copy of the mixer, two runs: the desired tone at 403 MHz and the
    image at 383 MHz, both -40 dBm, IF 10 MHz. Columns of each: v(P),
    v(OIP), v(OIN), v(OQP), v(OQN), v(G), v(SRC)."""
    runs = {}
    for key, f_rf in (("desired", F_RF), ("image", F_IMAGE)):
        t, c = load(f"irr_{key}.wrdata")
        t0, t1 = last_window(t, 1)
        runs[key] = dict(
            i=sp.tone(t, _pair(c, 1), F_IF, t0, t1),
            q=sp.tone(t, _pair(c, 3), F_IF, t0, t1),
            p=sp.tone(t, c[:, 0], f_rf, t0, t1),
            g=sp.tone(t, c[:, 5] - c[:, 6], f_rf, t0, t1))
        # the IF tone must be the strongest line of each path in each run
        for name, k in (("I", 1), ("Q", 3)):
            line = sp.strongest_line(t, _pair(c, k), 1e6, 100e6, t0, t1)
            if abs(line - F_IF) > 0.1e6:
                raise sp.SpectrumError(f"irr {key} run: strongest {name} line at {line / 1e6:.2f} MHz, not 10")
    d, m = runs["desired"], runs["image"]
    s = PIN_SIGN
    emit("irr_db", sp.image_rejection_db(d["i"], d["q"], m["i"], m["q"], s=s))
    emit("tilt_db", sp.loop_tilt_db(d["g"], d["p"], m["g"], m["p"]))
    y_d, y_i = d["i"] + 1j * s * d["q"], m["i"] + 1j * s * m["q"]
    emit("port_irr_db", sp.port_referred_irr_db(y_d, d["p"], y_i, m["p"]))
    gain_ratio_db, phase_error_deg = sp.iq_error(d["i"], d["q"])
    emit("gain_ratio_db", gain_ratio_db)
    emit("phase_error_deg", phase_error_deg)
    # not a row: the quadrature sense, arg(Q/I) of the desired tone (+90
    # degrees under the pins' convention, PIN_SIGN)
    emit("q_phase_deg", math.degrees(cmath.phase(d["q"] / d["i"])))
    emit("gain_i_db", sp.gain_db(d["i"], d["p"]))


def iq_class_ab():
    """One copy of the mixer, two runs. Idle: Ls branch current. At -15 dBm:
    Ls branch current, v(G), the four IF nodes, the four IF outputs."""
    ti, ci = load("iq_class_ab_idle.wrdata")
    t, c = load("iq_class_ab_loaded.wrdata")
    i0, i1 = last_window(ti, 1)
    t0, t1 = last_window(t, 1)
    _, xi = sp.window(ti, ci[:, 0], i0, i1)
    _, xl = sp.window(t, c[:, 0], t0, t1)
    emit("idle_ua", 1e6 * xi.mean())
    emit("loaded_ua", 1e6 * xl.mean())
    emit("current_ratio", xl.mean() / xi.mean())
    _, g = sp.window(t, c[:, 1], t0, t1)
    half = len(g) // 2
    emit("gate_drift_mv", 1e3 * abs(g[half:].mean() - g[:half].mean()))
    _, ifn = sp.window(t, c[:, 2:6], t0, t1)
    _, out = sp.window(t, c[:, 6:10], t0, t1)
    emit("if_min_v", ifn.min())
    emit("ifout_min_v", out.min())


def fall_rate(t, x, t0, t1):
    """The steepest fall of x over FALL_SPAN samples (one switch's quarter
    period) in [t0, t1), in V/s, as a positive number."""
    tw, xw = sp.window(t, x, t0, t1)
    dt = sp.check_uniform(tw)
    if xw.shape[0] <= FALL_SPAN:
        raise sp.SpectrumError("window shorter than the fall span")
    drop = xw[:-FALL_SPAN] - xw[FALL_SPAN:]
    return float(np.max(drop)) / (FALL_SPAN * dt)


def iq_blocker():
    """One copy of the mixer, three runs: the desired tone alone; with the
    blocker at phase 0; at phase 180. Columns of each: v(P), v(OIP), v(OIN),
    v(OQP), v(OQN), the four IF nodes (IFIP, IFIN, IFQP, IFQN), the four
    follower sinks' drain currents (the kit's id, schematic device probes).

    DR-19's slope: the steepest fall of any IF node over one switch's
    quarter period, times the next stage's 1 pF: fall_rate_ua, the worst of
    the three runs (under the blocker, whose class-AB peaks raise the
    current), and apart fall_rate_alone_ua, in the run of the desired tone
    alone (the current near its quiescent level, the case of the
    architecture's (3/4) IQ / CL budget); sink_ua, the least mean sink
    current of the four followers over the three runs."""
    runs = [load(f"iq_blocker_{k}.wrdata") for k in ("alone", "ph0", "ph180")]
    changes, rates, sink = {}, [], math.inf
    ph = {"i": [], "q": []}
    port = []
    for t, c in runs:
        t0, t1 = last_window(t, 1)
        port.append(sp.tone(t, c[:, 0], F_RF, t0, t1))
        ph["i"].append(sp.tone(t, _pair(c, 1), F_IF, t0, t1))
        ph["q"].append(sp.tone(t, _pair(c, 3), F_IF, t0, t1))
        rates.append(max(fall_rate(t, c[:, k], t0, t1) for k in range(5, 9)))
        for k in range(9, 13):
            _, i_sink = sp.window(t, c[:, k], t0, t1)
            sink = min(sink, float(i_sink.mean()))
    for name in ("i", "q"):
        g = [ph[name][k] / port[k] for k in range(3)]
        changes[name] = sp.gain_change_db(g[0], g[1:])
        emit(f"gain_change_{name}_db", changes[name])
        emit(f"im2_{name}_dbc", sp.im2_dbc(g[1:]))
    emit("gain_change_db", max(changes.values()))
    emit("gain_alone_i_db", sp.gain_db(ph["i"][0], port[0]))
    emit("fall_rate_ua", 1e6 * max(rates) * C_NEXT)
    emit("fall_rate_alone_ua", 1e6 * rates[0] * C_NEXT)
    emit("sink_ua", 1e6 * sink)


def iq_power():
    """The iq_power deck writes power.wrdata as benches/power.sp does
    (columns: the IP's supply current, its voltage): ramix's own step."""
    post.power()


def iq_s11():
    """The iq_s11 deck prints its own figures; this only reads its log for a
    failed operating point."""
    post.check_log(post.run_dir())


BENCHES = {f.__name__: f for f in (iq_downconv, irr, iq_class_ab, iq_blocker, iq_power, iq_s11)}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m ramix.post_iq {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (sp.SpectrumError, OSError, ZeroDivisionError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
