"""Post-processing of the ramix transient benches.

`python -m ramix.post BENCH` runs after ngspice in the project's root, reads
the waveforms that the deck wrote with `wrdata` into $SIGNOFF_DIR, and prints
the bench's figures as "name = number" for the sign-off. Every tone lies on a
1 MHz grid (RF 403, LO 393, blocker 413, IF 10 MHz), so the windows below, a
whole number of microseconds, are coherent. Any missing file, bad sample or
failed operating point is an error (exit 1), never a figure.
"""
import os
import sys

import numpy as np

from ramix import spectrum as sp

F_RF, F_LO, F_BLK, F_IF = 403e6, 393e6, 413e6, 10e6


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise sp.SpectrumError("SIGNOFF_DIR is not set: run through signoff")
    return d


def check_log(d):
    """A failed operating point silently becomes a transient one (tool notes)."""
    log = os.path.join(d, "run.log")
    if not os.path.exists(log):
        raise sp.SpectrumError(f"no ngspice log at {log}")
    text = open(log, errors="replace").read()
    for bad in ("Transient op", "source stepping failed", "timestep too small"):
        if bad.lower() in text.lower():
            raise sp.SpectrumError(f"ngspice log says '{bad}': the run is void")


def load(name):
    d = run_dir()
    check_log(d)
    t, cols = sp.read_wrdata(os.path.join(d, name))
    sp.check_uniform(t)
    return t, cols


def last_window(t, us):
    """The last `us` microseconds of the record as a half-open (t0, t1) that
    holds exactly us / step samples, the last sample included."""
    t1 = t[-1] + 0.5 * (t[1] - t[0])
    return t1 - us * 1e-6, t1


def emit(name, value):
    if not np.isfinite(value):
        raise sp.SpectrumError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def downconv():
    """Columns: v(RFPORT), v(IFOUTP), v(IFOUTN)."""
    t, c = load("downconv.wrdata")
    t0, t1 = last_window(t, 1)
    vif = c[:, 1] - c[:, 2]
    emit("if_mhz", sp.strongest_line(t, vif, 1e6, 100e6, t0, t1) / 1e6)
    emit("gain_db", sp.gain_db(sp.tone(t, vif, F_IF, t0, t1),
                               sp.tone(t, c[:, 0], F_RF, t0, t1)))
    emit("lo_out_dbc", sp.gain_db(sp.tone(t, vif, F_LO, t0, t1),
                                  sp.tone(t, vif, F_IF, t0, t1)))


def band_edges():
    """The gain at each band edge, 400 and 406 MHz (IF 7 and 13 MHz): each
    run's strongest IF line must be its own IF. Columns: v(RFPORT),
    v(IFOUTP), v(IFOUTN)."""
    for f_mhz in (400, 406):
        t, c = load(f"band_{f_mhz}.wrdata")
        t0, t1 = last_window(t, 1)
        vif = c[:, 1] - c[:, 2]
        f_if = f_mhz * 1e6 - F_LO
        line = sp.strongest_line(t, vif, 1e6, 100e6, t0, t1)
        if abs(line - f_if) > 0.1e6:
            raise sp.SpectrumError(f"band edge {f_mhz} MHz: strongest IF line at {line / 1e6:.2f} MHz, not {f_if / 1e6:.0f}")
        emit(f"gain_{f_mhz}_db", sp.gain_db(sp.tone(t, vif, f_if, t0, t1),
                                           sp.tone(t, c[:, 0], f_mhz * 1e6, t0, t1)))


def p1db():
    """One point of the power sweep. Columns: v(RFPORT), v(IFOUTP), v(IFOUTN),
    v(IFP), v(IFN)."""
    t, c = load("p1db.wrdata")
    t0, t1 = last_window(t, 1)
    vif = c[:, 1] - c[:, 2]
    emit("gain_db", sp.gain_db(sp.tone(t, vif, F_IF, t0, t1),
                               sp.tone(t, c[:, 0], F_RF, t0, t1)))
    _, ifp = sp.window(t, c[:, 3], t0, t1)
    _, ifn = sp.window(t, c[:, 4], t0, t1)
    emit("if_cm_v", 0.5 * (ifp.mean() + ifn.mean()))
    _, outp = sp.window(t, c[:, 1], t0, t1)
    _, outn = sp.window(t, c[:, 2], t0, t1)
    emit("ifout_min_v", min(outp.min(), outn.min()))


def blocker():
    """One copy of the mixer, three runs: the desired tone alone; with the
    blocker at phase 0; at phase 180. Columns of each: v(RFPORT), v(IFOUTP),
    v(IFOUTN), v(IFP), v(IFN)."""
    runs = [load(f"blocker_{k}.wrdata") for k in ("alone", "ph0", "ph180")]
    ph, port, ifn = [], [], []
    for t, c in runs:
        t0, t1 = last_window(t, 1)
        ph.append(sp.tone(t, c[:, 1] - c[:, 2], F_IF, t0, t1))
        port.append(sp.tone(t, c[:, 0], F_RF, t0, t1))
        ifn.append(sp.tone(t, c[:, 3] - c[:, 4], F_IF, t0, t1))
    # gain of each run against its own port voltage at 403 MHz; the blocker's
    # line at 413 MHz lies on another bin of the coherent window
    g_alone = ph[0] / port[0]
    g_with = [ph[k] / port[k] for k in (1, 2)]
    emit("gain_change_db", sp.gain_change_db(g_alone, g_with))
    emit("im2_dbc", sp.im2_dbc(g_with))
    emit("gain_alone_db", sp.gain_db(ph[0], port[0]))
    # the same at the core's IF nodes, ahead of the followers
    gi = [ifn[k] / port[k] for k in range(3)]
    emit("gain_change_if_db", sp.gain_change_db(gi[0], gi[1:]))


def bench_vdsat():
    """The class_ab deck's own DC sweep of two nominal kit devices (VDS =
    vdd/2, VSB = 0): Mgm's unit and the follower sink. Columns: v(QG), then
    ID and the kit's vdsat of each. Returns {"gm": (vgs, vdsat), "sink":
    (vgs, vdsat)}. A sweep that is not whole, or a device that does not
    conduct, is an error."""
    vgs, c = load("class_ab_vdsat.wrdata")
    if c.shape[1] != 5 or np.max(np.abs(c[:, 0] - vgs)) > 1e-9:
        raise sp.SpectrumError("class_ab_vdsat.wrdata: not the columns v(QG), id, vdsat, id, vdsat")
    if vgs[0] != 0:
        raise sp.SpectrumError(f"class_ab_vdsat.wrdata: the sweep starts at {vgs[0]:.4g} V, not 0")
    out = {}
    for k, name in enumerate(("gm", "sink")):
        i_d, vdsat = c[:, 1 + 2 * k], c[:, 2 + 2 * k]
        if not (i_d[-1] > 0 and np.all(vdsat > 0)):
            raise sp.SpectrumError(f"class_ab_vdsat.wrdata: the {name} device does not conduct, or a vdsat <= 0")
        out[name] = (vgs, vdsat)
    return out


def vdsat_at(x, curve, what):
    """VDSsat at gate voltages x from one of bench_vdsat's curves; a voltage
    outside the sweep is an error, never a clamped value."""
    vgs, vdsat = curve
    x = np.asarray(x, dtype=float)
    if x.min() < vgs[0] or x.max() > vgs[-1]:
        raise sp.SpectrumError(f"{what}: VGS {x.min():.4g} to {x.max():.4g} V lies outside the "
                               f"deck's sweep {vgs[0]:.4g} to {vgs[-1]:.4g} V")
    return np.interp(x, vgs, vdsat)


def class_ab():
    """One copy of the mixer, two runs. Idle: Ls branch current, IFP, IFOUTP,
    NB. At -15 dBm: Ls branch current, v(G), IF nodes, IF outputs, D, SRC.
    VDSsat of Mgm and of the follower sink from the deck's own DC sweep of
    nominal kit devices at the run's corner (bench_vdsat; the mixer is probed
    at nets only, so the deck runs on the extracted core)."""
    ti, ci = load("class_ab_idle.wrdata")
    t, c = load("class_ab_loaded.wrdata")
    curves = bench_vdsat()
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
    _, ifp = sp.window(t, c[:, 2], t0, t1)
    _, ifn = sp.window(t, c[:, 3], t0, t1)
    _, outp = sp.window(t, c[:, 4], t0, t1)
    _, outn = sp.window(t, c[:, 5], t0, t1)
    emit("if_min_v", min(ifp.min(), ifn.min()))
    emit("ifout_min_v", min(outp.min(), outn.min()))
    _, vd = sp.window(t, c[:, 6], t0, t1)
    _, vs = sp.window(t, c[:, 7], t0, t1)
    vdsat = vdsat_at(g - vs, curves["gm"], "Mgm")
    emit("vds_gm_min_v", (vd - vs).min())
    emit("vds_margin_gm_min_v", (vd - vs - vdsat).min())
    # headroom line of DR-6 from the idle run: the follower's VGS plus its
    # sink's VDSsat at the sink's gate voltage NB; the IF minimum at -15 dBm
    # against it
    _, ifp_idle = sp.window(ti, ci[:, 1], i0, i1)
    _, outp_idle = sp.window(ti, ci[:, 2], i0, i1)
    _, nb = sp.window(ti, ci[:, 3], i0, i1)
    line = (ifp_idle - outp_idle).mean() + float(vdsat_at(nb.mean(), curves["sink"], "follower sink"))
    emit("if_line_v", line)
    emit("if_margin_v", min(ifp.min(), ifn.min()) - line)


def power():
    """Columns: current of the IP's supply, its voltage."""
    t, c = load("power.wrdata")
    t0, t1 = last_window(t, 1)
    _, i = sp.window(t, c[:, 0], t0, t1)
    _, v = sp.window(t, c[:, 1], t0, t1)
    emit("quiescent_mw", -1e3 * (i * v).mean())
    emit("supply_ua", -1e6 * i.mean())


# LO periods in lo_leak's window: benches/lo_leak.sp steps 1/100 of an LO
# period, so the window holds exactly LEAK_PERIODS x 100 samples
LEAK_PERIODS = 100


def last_periods(t, f, n):
    """The last n periods of f in the record as a half-open (t0, t1), the
    last sample included (the deck's step divides the period)."""
    t1 = t[-1] + 0.5 * (t[1] - t[0])
    return t1 - n / f, t1


def lo_leak():
    """Column: v(RFPORT) with the RF source's EMF at 0; the LO line over the
    last LEAK_PERIODS LO periods (no other tone is present: every line in
    the record is a harmonic of the LO, whole periods keep them apart)."""
    t, c = load("lo_leak.wrdata")
    t0, t1 = last_periods(t, F_LO, LEAK_PERIODS)
    emit("rf_dbm", sp.dbm_into(sp.amplitude(t, c[:, 0], F_LO, t0, t1), 50.0))


def noise():
    """The DSB noise figure estimate from the raw files that benches/noise.sp
    wrote, sorted by the run's netlist (ramix/noise.py)."""
    from ramix import noise as nz
    d = run_dir()
    check_log(d)
    try:
        figs = nz.estimate(d, [os.path.join(d, "run.sp"), os.path.join(d, "cells.spice")])
    except nz.NoiseError as err:
        raise sp.SpectrumError(str(err)) from err
    for name, value in figs.items():
        emit(name, value)


def lobuf():
    """The lobuf deck prints its own figures; this only reads its log for a
    failed operating point."""
    check_log(run_dir())


BENCHES = {f.__name__: f for f in (downconv, band_edges, p1db, blocker, class_ab, power, lo_leak, lobuf, noise)}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m ramix.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (sp.SpectrumError, OSError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
