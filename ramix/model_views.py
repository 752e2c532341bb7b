"""The integrator's view of the ramix system model and its sweeps.

`python -m ramix.model_views` is the last step of `make model-sweeps`, which
first runs, with `signoff sim ... --out`:
- the model bench of signoff/ramix.toml at the four locked corners into
  build/model_sweeps/model (spec/model/CORNER/: the corner's parameter file
  ramix_model_CORNER.spice, model_sweep.csv, model_twotone.csv, and the
  bench's printed figures in command.log);
- the model_p1db bench at ss_cold into build/model_sweeps/model_p1db (the
  model's power sweep beside the transistor circuit's, the whole mixer
  extracted, p1db_compare.csv; design review DR-10).

This module then, from those runs alone:
a. copies each corner's parameter file to model/views/ramix_model_CORNER.spice
   and writes model/views/ramix_model_CORNER.sp, a standalone deck that runs
   with ngspice and the compiled model (build/model/ramix.osdi) only, no kit:
   the mixer (subckt ramix_model) on the bench board of benches/board.spice,
   a -40 dBm tone at 403 MHz, the transient of the model bench's gain run,
   and wrdata of the RF port and the IF outputs (both files generated);
b. runs each standalone deck (build/model_sweeps/standalone/CORNER/) and
   checks that its gain at -40 dBm is the model bench's gain_db of that
   corner within 0.05 dB (same model, same transient);
c. runs a two-tone sweep with the standalone view at every corner: tones at
   403 and 404 MHz, per-tone available power -40 to -15 dBm in 5 dB steps,
   1.5 us settling and a 1 us coherent window at a 25 ps step
   (build/model_sweeps/twotone/CORNER/; one ngspice thread a run, at most
   two runs at once);
d. writes the record doc/model_sweeps.md (generated): per corner the power
   sweep and P1dB, the two-tone sweep (fundamental, third-order product, IM3
   slope, IIP3 at each level) and the bench's iip3_dbm; at ss_cold the model
   P1dB beside the transistor P1dB (extracted mixer); the standalone check.

Every figure is of the model except the transistor sweep of model_p1db. A
missing run or file, a failed simulation, an unparsed line or a check that
misses is written into the record as such, and the exit status is then 1.
"""
from __future__ import annotations

import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ramix import gmid
from ramix import model as rm
from ramix import spectrum as sp
from ramix import sweep as sw

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
P1DB_CORNER = "ss_cold"
SWEEPS = Path("build/model_sweeps")
VIEWS = Path("model/views")
RECORD = Path("doc/model_sweeps.md")
OSDI = Path("build/model/ramix.osdi")
BOARD = Path("benches/board.spice")
TWOTONE_DBM = (-40, -35, -30, -25, -20, -15)
GAIN_TOL_DB = 0.05
MAX_JOBS = 2
F_RF, F_RF2, F_IF = 403e6, 404e6, 10e6
# the model bench's transients (ramix/model.py): the gain run (1 us window
# after 0.5 us) and the sweeps' (1 us window after 1.5 us settling), 25 ps step
TRAN_GAIN = rm.TRAN_GAIN
TRAN_SWEEP = rm.TRAN
MAKE_CMD = "make model-sweeps"
SIM_CMDS = (
    "RAMIX_JOBS=2 signoff sim signoff/ramix.toml model --corner tt,ss_cold,ss_hot,ff_cold"
    " --out build/model_sweeps/model -j 1",
    "RAMIX_JOBS=2 signoff sim signoff/ramix.toml model_p1db --corner ss_cold"
    " --out build/model_sweeps/model_p1db -j 1",
)
MODEL_SWEEP, MODEL_TWOTONE, P1DB_COMPARE = rm.MODEL_SWEEP, rm.MODEL_TWOTONE, rm.P1DB_COMPARE
EXTRACTED_MARK = "* ramix_core, extracted by Magic"
MIXER_MARK = "* ramix, extracted by Magic"       # the whole mixer, one flat subckt
# words that would tie a standalone view to the kit
KIT_WORDS = ("pdk", "sky130", ".lib ")
NGSPICE_BAD = ("error", "transient op", "timestep too small", "source stepping failed", "singular matrix")


class ViewError(RuntimeError):
    pass


# ---------------------------------------------------------------- readers

def run_folder(bench: str, corner: str, sweeps: Path = SWEEPS) -> Path:
    return sweeps / bench / "spec" / bench / corner


def bench_figures(path: Path) -> dict:
    """The "name = number" lines that a command bench printed (command.log).
    A line of that form whose value is not a number is an error; other
    lines (signoff's own) are not figures."""
    if not path.is_file():
        raise ViewError(f"{path}: missing (the bench did not run)")
    out = {}
    for ln in path.read_text(errors="replace").splitlines():
        m = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", ln.strip())
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise ViewError(f"{path}: unparsed figure {ln.strip()!r}") from None
        if not math.isfinite(v):
            raise ViewError(f"{path}: {m.group(1)} is not finite")
        out[m.group(1)] = v
    return out


def need_figures(figs: dict, names, where: str) -> None:
    miss = [n for n in names if n not in figs]
    if miss:
        raise ViewError(f"{where}: no figure {', '.join(miss)}")


def read_csv(path: Path, header: tuple) -> dict:
    """A model bench's CSV (ramix.model.read_csv), two lines or more."""
    try:
        return rm.read_csv(path, header, min_rows=2)
    except rm.ModelError as err:
        raise ViewError(str(err)) from None


def netlist_mark(folder: Path) -> str:
    """'extracted mixer' when the run's cells.spice holds the whole mixer
    (ramix) as Magic extracted it, 'extracted core' when it holds
    ramix_core so, 'schematic' when it holds the core's schematic."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise ViewError(f"{cells}: missing (the run folder holds no netlist)")
    text = cells.read_text(errors="replace")
    if MIXER_MARK in text:
        return "extracted mixer"
    if EXTRACTED_MARK in text:
        return "extracted core"
    if ".subckt ramix_core" in text.lower():
        return "schematic"
    raise ViewError(f"{cells}: holds no ramix_core, extracted or schematic")


def param_corner(text: str) -> tuple[str, float, float]:
    """Corner, supply (V) and temperature (C) from a parameter file's first
    line, as ramix/model.py writes it."""
    first = text.splitlines()[0] if text else ""
    m = re.fullmatch(r"\* ramix system model, corner (\w+) \((\S+) V, (\S+) C\): parameter file", first.strip())
    if not m:
        raise ViewError(f"not a parameter file of the model: first line {first[:80]!r}")
    return m.group(1), float(m.group(2)), float(m.group(3))


def locked_corners(root: Path = ROOT) -> dict:
    """{name: {vdd, temp, ...}} of the locked limits' corners."""
    try:
        return {c["name"]: c for c in gmid.config_corners(root / "signoff/ramix.limits.toml")}
    except gmid.ToolError as e:
        raise ViewError(str(e)) from None


# ------------------------------------------------------------ the view

def standalone_deck(corner: str, vdd: float, temp: float, gain_db: float | None = None) -> str:
    """The standalone deck of one corner (model/views/ramix_model_CORNER.sp):
    the model on the bench board at -40 dBm, with the gain run's transient.
    Paths are relative to the deck's folder, as ngspice resolves them."""
    params = f"ramix_model_{corner}.spice"
    board = os.path.relpath(ROOT / BOARD, ROOT / VIEWS)
    osdi = os.path.relpath(ROOT / OSDI, ROOT / VIEWS)
    wr = f"ramix_model_{corner}.wrdata"
    ref = ("" if gain_db is None else
           f"* The model bench at this corner gave gain_db = {gain_db:.4f} dB for this run.\n")
    return (
        f"* ramix system model, corner {corner} ({vdd:g} V, {temp:g} C): standalone deck\n"
        "* Generated by `python -m ramix.model_views` (ramix/model_views.py, make\n"
        "* model-sweeps) from the model bench's run at this corner; do not edit.\n"
        "*\n"
        "* The view an integrator takes: the mixer's system model (subckt ramix_model\n"
        f"* of {params}, the fitted parameter file of this corner, beside this\n"
        "* deck) on the bench board of benches/board.spice: 50 ohm RF source with\n"
        "* EMF sqrt(8 x 50 ohm x P), board Lg and Ls (Q = 10), 10 uA into IBIAS with\n"
        "* 10 Mohm in parallel, the bench LO (393 MHz, 100 ps edges, 100 ohm) on LOP\n"
        "* and LON, the next stage (1 pF each side, 20 kohm across). Ports of\n"
        "* ramix_model: RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS, as ip/ramix.spice.\n"
        "* Runs with ngspice and the compiled model alone, without the kit:\n"
        "* model/ramix.va compiled by OpenVAF into build/model/ramix.osdi (make model).\n"
        "*\n"
        f"* Run: ngspice -b model/views/ramix_model_{corner}.sp\n"
        f"* The control section loads the model with `pre_osdi {osdi}` (relative to\n"
        "* this deck). With the model elsewhere, change that line, or delete it and put\n"
        "* the line `osdi /path/to/ramix.osdi` in a .spiceinit of the folder that\n"
        "* ngspice runs in.\n"
        "*\n"
        f"* It writes {wr} in the folder that ngspice runs in: time and v(rfport),\n"
        "* v(ifoutp), v(ifoutn), at a uniform 25 ps step over the last 1 us of a\n"
        "* 1.5 us transient (a whole number of periods of every tone on the 1 MHz\n"
        "* grid). Gain: the 10 MHz phasor of v(ifoutp) - v(ifoutn) over the 403 MHz\n"
        "* phasor of v(rfport), single-bin DFT over that window.\n"
        "* pdbm sets the tone's available power (dBm); p2dbm a second tone at f2\n"
        "* (off at -300 dBm).\n"
        + ref +
        f".temp {temp:g}\n"
        f".param vdd={vdd:g}\n"
        ".param pdbm=-40 p2dbm=-300 f2=404e6\n"
        f".include {params}\n"
        f".include {board}\n"
        "vdd VDD 0 {vdd}\n"
        "vref REF 0 {vdd}\n"
        "xlo LOP LON ramix_lo vlo={vdd}\n"
        "xrf RFPORT ramix_rfsrc2 pdbm={pdbm} f=403e6 ph=0 p2dbm={p2dbm} f2={f2} ph2=0\n"
        "xbd RFPORT RFIN SRC ramix_board\n"
        "xib REF IBIAS ramix_ibias\n"
        "xd RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD 0 ramix_model\n"
        "xns IFOUTP IFOUTN ramix_nextstage\n"
        ".save v(rfport) v(ifoutp) v(ifoutn)\n"
        f"{TRAN_GAIN}\n"
        ".control\n"
        "set num_threads=1\n"
        f"pre_osdi {osdi}\n"
        "run\n"
        "linearize v(rfport) v(ifoutp) v(ifoutn)\n"
        f"wrdata {wr} v(rfport) v(ifoutp) v(ifoutn)\n"
        ".endc\n"
        ".end\n")


def params_view(text: str, corner: str) -> str:
    """The committed copy of a run's parameter file: its own lines, after a
    first line that says it is generated and by what."""
    got, _, _ = param_corner(text)
    if got != corner:
        raise ViewError(f"parameter file of corner {got}, expected {corner}")
    return (f"* Generated file: copied by `python -m ramix.model_views` (make model-sweeps) from\n"
            f"* the model bench's run at {corner} (ramix/model.py writes it); do not edit.\n" + text)


def check_no_kit(text: str, what: str) -> None:
    low = text.lower()
    for w in KIT_WORDS:
        if w in low:
            raise ViewError(f"{what} names the kit ({w.strip()!r}): not a standalone view")


def replace_one(text: str, pattern: str, new: str) -> str:
    """Replace the one line matching pattern (a regex over a whole line)."""
    rx = re.compile(pattern, re.M)
    n = len(rx.findall(text))
    if n != 1:
        raise ViewError(f"the view has {n} lines matching {pattern!r}, expected one")
    return rx.sub(lambda _m: new, text)


def variant(deck: str, deck_dir: Path, pdbm: float, p2dbm: float, tran: str, wrfile: str) -> str:
    """The standalone deck with its power, transient and output lines
    changed and its paths made absolute (from deck_dir), to run elsewhere."""
    def absolute(m):
        return f"{m.group(1)} {(deck_dir / m.group(2)).resolve()}"
    out = re.sub(r"^(\.include|pre_osdi) (\S+)$", absolute, deck, flags=re.M)
    out = replace_one(out, r"^\.param pdbm=.*$", f".param pdbm={pdbm:g} p2dbm={p2dbm:g} f2={F_RF2:g}")
    out = replace_one(out, r"^\.tran .*$", tran)
    out = replace_one(out, r"^wrdata \S+ (.*)$", f"wrdata {wrfile} v(rfport) v(ifoutp) v(ifoutn)")
    return out


# ------------------------------------------------------------ runs

def ngspice(deck: Path, cwd: Path) -> str:
    """ngspice -b DECK in cwd (one thread, set by the deck), no kit in the
    environment; its log is cwd/NAME.log. A non-zero exit or an error line
    is an error."""
    cwd.mkdir(parents=True, exist_ok=True)
    env = {k: v for k, v in os.environ.items() if not (k.startswith("SIGNOFF") or k == "PDK_ROOT")}
    log = cwd / (deck.stem + ".log")
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=cwd, stdout=fh,
                           stderr=subprocess.STDOUT, env=env)
    out = log.read_text(errors="replace")
    if r.returncode != 0:
        raise ViewError(f"ngspice failed on {deck} (exit {r.returncode}); see {log}")
    for line in out.splitlines():
        low = line.lower()
        for bad in NGSPICE_BAD:
            if bad in low and "no error" not in low:
                raise ViewError(f"{deck}: ngspice says '{line.strip()}' (see {log})")
    return out


def last_window(t):
    t1 = t[-1] + 0.5 * (t[1] - t[0])
    return t1 - 1e-6, t1


def read_run(path: Path):
    t, cols = sp.read_wrdata(path)
    sp.check_uniform(t)
    if cols.shape[1] != 3:
        raise ViewError(f"{path}: {cols.shape[1]} vectors, expected v(rfport) v(ifoutp) v(ifoutn)")
    return t, cols[:, 0], cols[:, 1] - cols[:, 2]


def gain_of(path: Path) -> float:
    t, port, vif = read_run(path)
    t0, t1 = last_window(t)
    return sp.gain_db(sp.tone(t, vif, F_IF, t0, t1), sp.tone(t, port, F_RF, t0, t1))


def twotone_of(path: Path) -> tuple[float, float]:
    """Fundamental (mean of the 10 and 11 MHz lines) and third-order product
    (the larger of 9 and 12 MHz) at the IF output, dBV peak, as the bench."""
    t, _port, vif = read_run(path)
    t0, t1 = last_window(t)
    fund = 0.5 * (sp.amplitude(t, vif, 10e6, t0, t1) + sp.amplitude(t, vif, 11e6, t0, t1))
    im3 = max(sp.amplitude(t, vif, 9e6, t0, t1), sp.amplitude(t, vif, 12e6, t0, t1))
    if not (fund > 0 and im3 > 0):
        raise ViewError(f"{path}: no fundamental or no third-order product")
    return 20 * math.log10(fund), 20 * math.log10(im3)


def im3_rows(points):
    """[(p, fund_dbv, im3_dbv)] ascending -> rows with the IIP3 at each level
    (p + (fund - im3) / 2) and the fundamental's and IM3's slopes from the
    level below (None at the first)."""
    rows = []
    for k, (p, f, i) in enumerate(points):
        if k:
            p0, f0, i0 = points[k - 1]
            fs, s = (f - f0) / (p - p0), (i - i0) / (p - p0)
        else:
            fs = s = None
        rows.append({"prf": p, "fund": f, "im3": i, "fund_slope": fs, "im3_slope": s,
                     "iip3": p + (f - i) / 2})
    return rows


def record_run(sweeps: Path, root: Path = ROOT) -> dict:
    """Commit, local changes and date of the sweep's runs (the newest
    command.log), from the tree that ran them."""
    logs = sorted(sweeps.glob("*/spec/*/*/command.log"))
    if not logs:
        raise ViewError(f"no runs in {sweeps}: run `{MAKE_CMD}`")
    git = ["git", "-C", str(root)]
    sha = subprocess.run(git + ["rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    if sha.returncode != 0 or not sha.stdout.strip():
        raise ViewError(f"git rev-parse HEAD failed: {sha.stderr.strip()}")
    dirty = subprocess.run(git + ["status", "--porcelain", "--", "ip", "benches", "signoff", "ramix",
                                  "layout", "model/ramix.va", "Makefile"], capture_output=True, text=True)
    if dirty.returncode != 0:
        raise ViewError(f"git status failed: {dirty.stderr.strip()}")
    when = datetime.datetime.fromtimestamp(max(p.stat().st_mtime for p in logs), datetime.timezone.utc)
    return {"commit": sha.stdout.strip() + (" with local changes" if dirty.stdout.strip() else ""),
            "date": f"{when:%Y-%m-%d %H:%M} UTC"}


# ------------------------------------------------------------ the steps

def corner_inputs(corner: str, locked: dict, sweeps: Path) -> dict:
    """The model bench's run at a corner: figures, sweeps, parameter file."""
    d = run_folder("model", corner, sweeps)
    if not d.is_dir():
        raise ViewError(f"{d}: missing (the model bench did not run at {corner})")
    figs = bench_figures(d / "command.log")
    need_figures(figs, ("gain_db", "p1db_dbm", "iip3_dbm", "im3_slope", "current_ratio"), d / "command.log")
    pfile = d / f"ramix_model_{corner}.spice"
    if not pfile.is_file():
        raise ViewError(f"{pfile}: missing")
    ptext = pfile.read_text()
    got, vdd, temp = param_corner(ptext)
    if got != corner:
        raise ViewError(f"{pfile}: parameter file of corner {got}")
    lc = locked.get(corner)
    if lc is None:
        raise ViewError(f"{corner} is not a corner of signoff/ramix.limits.toml")
    if abs(float(lc["vdd"]) - vdd) > 1e-9 or abs(float(lc["temp"]) - temp) > 1e-9:
        raise ViewError(f"{pfile}: {vdd:g} V, {temp:g} C, the lock says {lc['vdd']} V, {lc['temp']} C")
    sweep = read_csv(d / "model_sweep.csv", MODEL_SWEEP)
    bench_tt = read_csv(d / "model_twotone.csv", MODEL_TWOTONE)
    return {"dir": d, "figs": figs, "params": ptext, "vdd": vdd, "temp": temp, "sweep": sweep,
            "bench_twotone": bench_tt}


def p1db_compare(sweeps: Path) -> dict:
    d = run_folder("model_p1db", P1DB_CORNER, sweeps)
    if not d.is_dir():
        raise ViewError(f"{d}: missing (the model_p1db bench did not run at {P1DB_CORNER})")
    figs = bench_figures(d / "command.log")
    need_figures(figs, ("p1db_model_dbm", "p1db_tr_dbm", "error_db"), d / "command.log")
    rows = read_csv(d / "p1db_compare.csv", P1DB_COMPARE)
    return {"figs": figs, "rows": rows, "mark": netlist_mark(d),
            "p1db_model": sw.p1db(rows["prf_dbm"], rows["gain_model_db"]),
            "p1db_tr": sw.p1db(rows["prf_dbm"], rows["gain_tr_db"])}


def write_views(corner: str, inp: dict, views: Path) -> Path:
    views.mkdir(parents=True, exist_ok=True)
    ptext = params_view(inp["params"], corner)
    deck = standalone_deck(corner, inp["vdd"], inp["temp"], inp["figs"]["gain_db"])
    check_no_kit(ptext, f"the parameter file of {corner}")
    check_no_kit(deck, f"the standalone deck of {corner}")
    (views / f"ramix_model_{corner}.spice").write_text(ptext)
    path = views / f"ramix_model_{corner}.sp"
    path.write_text(deck)
    return path


def standalone_check(corner: str, deck: Path, bench_gain: float, sweeps: Path) -> dict:
    d = sweeps / "standalone" / corner
    if d.exists():
        shutil.rmtree(d)
    ngspice(deck, d)
    g = gain_of(d / f"ramix_model_{corner}.wrdata")
    return {"gain": g, "bench_gain": bench_gain, "diff": g - bench_gain,
            "ok": abs(g - bench_gain) <= GAIN_TOL_DB}


def twotone_run(corner: str, deck: Path, k: int, p: float, sweeps: Path):
    d = sweeps / "twotone" / corner
    name = f"tt_{k}"
    text = variant(deck.read_text(), deck.parent, p, p, TRAN_SWEEP, f"{name}.wrdata")
    (d / f"{name}.sp").write_text(text)
    ngspice(d / f"{name}.sp", d)
    return twotone_of(d / f"{name}.wrdata")


# ------------------------------------------------------------ the record

def fmt(v, nd=2, unit=""):
    if v is None:
        return "-"
    return f"{v:.{nd}f}{unit}"


def power_section(c: dict) -> list[str]:
    out = []
    if "sweep_error" in c:
        return [f"Power sweep: **missing**: {c['sweep_error']}", ""]
    s, figs = c["sweep"], c["figs"]
    if "p1db_error" in c:
        out.append(f"Input 1 dB compression point: **missing**: {c['p1db_error']}")
    else:
        out.append(f"Input 1 dB compression point (ramix/sweep.py p1db of the sweep below): "
                   f"**{c['p1db']:.2f} dBm**; the bench printed p1db_dbm = {figs['p1db_dbm']:.2f} dBm.")
    out += ["", f"Power sweep (model_sweep.csv): conversion gain from the RF port to the differential "
            f"IF output, the Ls-branch average current over idle (class-AB ratio), the core's IF "
            f"common mode.", "",
            "| P (dBm) | gain (dB) | current ratio (x) | IF common mode (V) |", "|---|---|---|---|"]
    for p, g, r, v in zip(s["prf_dbm"], s["gain_db"], s["current_ratio"], s["if_cm_v"]):
        out.append(f"| {p:g} | {g:.3f} | {r:.3f} | {v:.3f} |")
    out.append("")
    return out


def twotone_section(c: dict) -> list[str]:
    out = []
    figs = c.get("figs", {})
    if "iip3_dbm" in figs:
        levels = ", ".join(f"{d} dB" for d in rm.TWOTONE_UNDER_DB)
        out.append(f"The model bench's own two tones (model_twotone.csv, at {levels} under its P1dB): "
                   f"iip3_dbm = **{figs['iip3_dbm']:.2f} dBm** (the lowest intercept), "
                   f"im3_slope = {figs['im3_slope']:.2f} (a straight line through the products).")
        out.append("")
    if "twotone_error" in c:
        return out + [f"Two-tone sweep with the standalone view: **missing**: {c['twotone_error']}", ""]
    out += ["Two-tone sweep with the standalone view (tones at 403 and 404 MHz, P per tone): "
            "fundamental (mean of the 10 and 11 MHz lines) and third-order product (the larger "
            "of 9 and 12 MHz) at the differential IF output, dBV peak; slopes from the level "
            "below; IIP3 = P + (fundamental - IM3) / 2.", "",
            "| P (dBm) | fundamental (dBV) | IM3 (dBV) | fundamental slope | IM3 slope | IIP3 (dBm) |",
            "|---|---|---|---|---|---|"]
    for r in c["twotone"]:
        out.append(f"| {r['prf']:g} | {r['fund']:.2f} | {r['im3']:.2f} | {fmt(r['fund_slope'])} | "
                   f"{fmt(r['im3_slope'])} | {r['iip3']:.2f} |")
    out.append("")
    return out


def record_text(data: dict) -> str:
    """doc/model_sweeps.md from the gathered figures (pure: no files read)."""
    run = data["run"]
    corners = data["corners"]
    lines = ["# ramix: system model sweeps and the standalone view (generated)", "",
             "Generated by `python -m ramix.model_views` (ramix/model_views.py), the last step "
             f"of `{MAKE_CMD}`; do not edit. Runs: "
             + "; ".join(f"`{s}`" for s in SIM_CMDS)
             + ", then the standalone decks model/views/ramix_model_CORNER.sp with ngspice and "
             "build/model/ramix.osdi alone (no kit).",
             f"Commit {run['commit']}, runs of {run['date']}.", "",
             "Every figure here is of the **model** (model/ramix.va with each corner's fitted "
             "parameter file), except the transistor sweep of the model_p1db run at "
             f"{P1DB_CORNER}, marked with its netlist. Records failures too: a missing run is "
             "written as missing.", ""]
    # summary
    lines += ["## Summary", "",
              "| corner | gain at -40 dBm (dB) | P1dB (dBm) | bench iip3_dbm (dBm) | "
              "IIP3, standalone sweep, at -40 / -25 / -15 dBm (dBm) | standalone gain check |",
              "|---|---|---|---|---|---|"]
    for name in CORNERS:
        c = corners.get(name, {"error": "not run"})
        if "error" in c:
            lines.append(f"| {name} | missing | missing | missing | missing | missing: {c['error']} |")
            continue
        figs = c["figs"]
        p1 = fmt(c.get("p1db")) if "p1db" in c else "missing"
        ii = (" / ".join(fmt(r["iip3"]) for r in c["twotone"] if r["prf"] in (-40, -25, -15))
              if "twotone" in c else "missing")
        st = c.get("standalone")
        if st is None:
            chk = f"missing: {c.get('standalone_error', 'not run')}"
        else:
            chk = (f"{'met' if st['ok'] else 'MISSED'}: {st['gain']:.4f} against {st['bench_gain']:.4f} "
                   f"(difference {st['diff']:+.4f} dB, limit {GAIN_TOL_DB} dB)")
        lines.append(f"| {name} | {figs['gain_db']:.3f} | {p1} | {figs['iip3_dbm']:.2f} | {ii} | {chk} |")
    lines.append("")
    # the comparison at ss_cold
    cmp_ = data.get("p1db_compare")
    lines += [f"## Model P1dB against the transistors at {P1DB_CORNER} (design review DR-10)", ""]
    if cmp_ is None or "error" in cmp_:
        lines += [f"**missing**: {cmp_['error'] if cmp_ else 'not run'}", ""]
    else:
        f, mark = cmp_["figs"], cmp_["mark"]
        lines += [f"`{SIM_CMDS[1]}`: the model and the transistor circuit ({mark}) on the same "
                  f"power levels. Model P1dB **{f['p1db_model_dbm']:.2f} dBm**, transistor P1dB "
                  f"({mark}) **{f['p1db_tr_dbm']:.2f} dBm**, error_db = **{f['error_db']:.2f} dB** "
                  f"(the specification's agreement limit is 1.5 dB, judged at tt by the sign-off; "
                  f"this run is a record). From p1db_compare.csv with ramix/sweep.py: "
                  f"{cmp_['p1db_model']:.2f} and {cmp_['p1db_tr']:.2f} dBm.", "",
                  f"| P (dBm) | gain, model (dB) | gain, transistors, {mark} (dB) | current ratio, model | "
                  f"current ratio, transistors, {mark} |", "|---|---|---|---|---|"]
        r = cmp_["rows"]
        for k in range(len(r["prf_dbm"])):
            lines.append(f"| {r['prf_dbm'][k]:g} | {r['gain_model_db'][k]:.3f} | {r['gain_tr_db'][k]:.3f} | "
                         f"{r['ratio_model'][k]:.3f} | {r['ratio_tr'][k]:.3f} |")
        lines.append("")
    # per corner
    for name in CORNERS:
        c = corners.get(name, {"error": "not run"})
        lines += [f"## {name}", ""]
        if "error" in c:
            lines += [f"**missing**: {c['error']}", ""]
            continue
        lines.append(f"{c['vdd']:g} V, {c['temp']:g} C. Model bench: gain_db = {c['figs']['gain_db']:.3f} dB "
                     f"at -40 dBm; current_ratio = {c['figs']['current_ratio']:.3f} at -15 dBm.")
        lines.append("")
        lines += power_section(c)
        lines += twotone_section(c)
        st = c.get("standalone")
        if st is None:
            lines += [f"Standalone check: **missing**: {c.get('standalone_error', 'not run')}", ""]
        else:
            lines += [f"Standalone check (model/views/ramix_model_{name}.sp, ngspice without the kit): gain "
                      f"at -40 dBm {st['gain']:.4f} dB against the bench's {st['bench_gain']:.4f} dB, "
                      f"difference {st['diff']:+.4f} dB: **{'met' if st['ok'] else 'MISSED'}** "
                      f"(within {GAIN_TOL_DB} dB).", ""]
    return "\n".join(lines)


def failures(data: dict) -> list[str]:
    out = []
    for name in CORNERS:
        c = data["corners"].get(name, {"error": "not run"})
        for k in ("error", "sweep_error", "p1db_error", "twotone_error", "standalone_error"):
            if k in c:
                out.append(f"{name}: {c[k]}")
        st = c.get("standalone")
        if st is not None and not st["ok"]:
            out.append(f"{name}: standalone gain {st['gain']:.4f} dB against {st['bench_gain']:.4f} dB")
    cmp_ = data.get("p1db_compare")
    if cmp_ is None or "error" in cmp_:
        out.append(f"{P1DB_CORNER} model_p1db: {cmp_['error'] if cmp_ else 'not run'}")
    return out


# ------------------------------------------------------------ main

ERRORS = (ViewError, sp.SpectrumError, sw.SweepError, OSError, KeyError, ValueError)


def gather(sweeps: Path = SWEEPS, views: Path = VIEWS, root: Path = ROOT) -> dict:
    locked = locked_corners(root)
    data = {"corners": {}}
    try:
        data["run"] = record_run(sweeps, root)
    except ViewError as e:
        data["run"] = {"commit": f"unknown ({e})", "date": "unknown"}
    decks = {}
    for name in CORNERS:
        try:
            inp = corner_inputs(name, locked, sweeps)
        except ERRORS as e:
            data["corners"][name] = {"error": str(e)}
            continue
        c = dict(inp)
        c["p1db_bench"] = inp["figs"]["p1db_dbm"]
        try:
            c["p1db"] = sw.p1db(inp["sweep"]["prf_dbm"], inp["sweep"]["gain_db"])
        except ERRORS as e:
            c["p1db_error"] = str(e)
        try:
            decks[name] = write_views(name, inp, views)
        except ERRORS as e:
            c["standalone_error"] = c["twotone_error"] = f"no standalone view: {e}"
        data["corners"][name] = c
    try:
        data["p1db_compare"] = p1db_compare(sweeps)
    except ERRORS as e:
        data["p1db_compare"] = {"error": str(e)}
    # simulations: the standalone checks and the two-tone sweeps, two at once
    tasks = {}
    with ThreadPoolExecutor(max_workers=MAX_JOBS) as ex:
        for name, deck in decks.items():
            tasks[(name, "check")] = ex.submit(standalone_check, name, deck,
                                               data["corners"][name]["figs"]["gain_db"], sweeps)
        for name, deck in decks.items():
            d = sweeps / "twotone" / name
            if d.exists():
                shutil.rmtree(d)
            d.mkdir(parents=True)
            for k, p in enumerate(TWOTONE_DBM):
                tasks[(name, k)] = ex.submit(twotone_run, name, deck, k, p, sweeps)
        results = {}
        for key, fut in tasks.items():
            try:
                results[key] = fut.result()
            except ERRORS as e:
                results[key] = e
    for name in decks:
        c = data["corners"][name]
        r = results[(name, "check")]
        if isinstance(r, Exception):
            c["standalone_error"] = str(r)
        else:
            c["standalone"] = r
        pts = [results[(name, k)] for k in range(len(TWOTONE_DBM))]
        bad = [str(x) for x in pts if isinstance(x, Exception)]
        if bad:
            c["twotone_error"] = "; ".join(bad)
        else:
            c["twotone"] = im3_rows([(p, f, i) for p, (f, i) in zip(TWOTONE_DBM, pts)])
    return data


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python -m ramix.model_views", file=sys.stderr)
        return 2
    try:
        data = gather()
    except ERRORS as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    RECORD.write_text(record_text(data))
    for name in CORNERS:
        c = data["corners"].get(name, {})
        if "error" in c:
            print(f"{name}: missing: {c['error']}")
            continue
        st = c.get("standalone")
        chk = "missing" if st is None else f"{st['diff']:+.4f} dB"
        print(f"{name}: P1dB {fmt(c.get('p1db'))} dBm, bench iip3_dbm {c['figs']['iip3_dbm']:.2f} dBm, "
              f"standalone gain difference {chk}")
    cmp_ = data.get("p1db_compare", {})
    if "figs" in cmp_:
        f = cmp_["figs"]
        print(f"{P1DB_CORNER}: model P1dB {f['p1db_model_dbm']:.2f} dBm, transistors ({cmp_['mark']}) "
              f"{f['p1db_tr_dbm']:.2f} dBm, error_db {f['error_db']:.2f} dB")
    bad = failures(data)
    for b in bad:
        print(f"failed: {b}", file=sys.stderr)
    print(f"wrote {RECORD}" + (f" ({len(bad)} failures)" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
