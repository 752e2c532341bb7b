"""The generated datasheet of ramix: doc/datasheet.md and its plots in doc/datasheet/.

`python -m ramix.datasheet` (`make datasheet`) reads the last whole sign-off
runs and writes the datasheet from them alone; it simulates nothing. Inputs,
each required (a missing file, section or figure is an error that names it
and the command that makes it; nothing is left out silently):

- build/signoff/ramix/, build/signoff/core/ and build/signoff/mixer/, left
  by `signoff run signoff/NAME.toml` for each of the three configurations:
  report.json (the run's verdict, version, figures, checks and the sha256
  of each input file; the run's date is when signoff wrote it, and its
  commit the one whose files have those hashes, since the report records
  neither), spec/table.md (each row's limit, worst, where, least, greatest
  and status as signoff judged them) and spec/values.csv (each row's
  figure at each corner and sample); of the two drawn runs, the DRC, LVS
  and (mixer) LEF checks and the figures CELL.area_um2 and CELL.wiring_fF;
- run folders of the ramix run (spec/BENCH/CORNER[_sample_N]/):
  model/CORNER/model_sweep.csv (prf_dbm,gain_db,current_ratio,if_cm_v) and
  model/CORNER/model_twotone.csv (prf_dbm,fund_dbv,im3_dbv) at every corner,
  model_p1db/tt/p1db_compare.csv
  (prf_dbm,gain_model_db,gain_tr_db,ratio_model,ratio_tr),
  s11/CORNER/s11_sweep.wrdata (frequency, S11 of each switch state in dB),
  downconv/tt/downconv.wrdata (v(RFPORT), v(IFOUTP), v(IFOUTN)),
  power/tt_sample_N/post.log (supply_ua), and each bench's cells.spice,
  which says what was simulated: the whole mixer extracted flat from its
  layout (headed "* ramix, extracted by Magic"), or, in runs made before
  the top was drawn, the core extracted (headed "* ramix_core, extracted
  by Magic") or every block's schematic;
- build/signoff/ramix.sim.blocker/, left by `make blocker-sweep` (read with
  ramix/sweep.py), with made.txt (the commit it ran on);
- build/layout/ramix.lef (`make layout`, Magic's `lef write`), the LEF that
  the mixer run checked (listed with its sha256 among the run's inputs):
  the pin table (layer, rectangle and the cell edge each pin sits on); a
  port of `.subckt ramix` with no pin, or a pin that is no port, is an
  error;
- doc/ramix_layout.png and doc/core_layout.png (`make layout-plot`),
  referenced, not copied, each under 200 kB;
- the views an integrator takes, listed and checked to exist: ip/ramix.sym
  (its pins in the port order), ip/ramix.spice and the block files of the
  mixer run's schematic, model/ramix.va and model/views at every corner.
- for the I/Q mode's section (ramix/datasheet_iq.py, which says what it
  reads): the whole runs of signoff/ramix_iq.toml and signoff/iq_mixer.toml
  in build/signoff/, the lo25 bench's runs at the four corners (`make
  iq-lo25`), `make iq-skew`'s runs in build/iq_budgets/, and the drawn I/Q
  mixer's LEF, GDS, layout plot and symbol; a run that is not there reads
  "missing" with the command that makes it, and so does a figure missing
  within a run.

Every figure, table line and curve is marked model, extracted mixer (or,
for older runs, extracted core or schematic), and names the run that made
it (configuration, commit, date), taken from the run's report.json, never
the time of this generator. A run whose inputs changed since it ran is
refused, as `make readme` refuses it.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)

from ramix import gmid  # noqa: E402
from ramix import model  # noqa: E402
from ramix import spectrum as sp  # noqa: E402
from ramix import sweep  # noqa: E402
from ramix import datasheet_iq  # noqa: E402
# a run's readers, shared with the I/Q section (ramix/runs.py); the names
# stay this module's too
from ramix.runs import (ROOT, SOURCES, DatasheetError, Run, git, load_run,  # noqa: E402,F401
                        md_table, need, read_table_md, read_values, rel_to,
                        run_commit, run_date)
# a drawn cell's LEF, subcircuit ports and symbol pins (ramix/pins.py),
# shared with the I/Q section; the names stay this module's too
from ramix.pins import (LEF_HOW, Lef, check_lef_pins, read_lef, subckt_ports,  # noqa: E402,F401
                        symbol_pins)
from ramix import pins as _pins  # noqa: E402

CONFIGS = ("ramix", "core", "mixer")
MODEL_SWEEP, MODEL_TWOTONE, P1DB_COMPARE = model.MODEL_SWEEP, model.MODEL_TWOTONE, model.P1DB_COMPARE
# the head line of a cells.spice that signoff extracted from a layout: the
# whole mixer flat (every run since the top is drawn), or the core alone
# (runs made while only the core was drawn)
EXTRACTED_MIXER = "* ramix, extracted by Magic"
EXTRACTED_CORE = "* ramix_core, extracted by Magic"
# what each mark means, for the datasheet's legend
MARKS = {
    "model": "the Verilog-A model, model/ramix.va, fitted at each corner within the run",
    "extracted mixer": "the whole mixer, with the core, LO buffers, IF followers and the wires "
                       "between them, extracted flat from its drawn layout, C only",
    "extracted mixer alone": "the same extraction in the mixer run, signoff/mixer.toml, the mixer "
                             "on its own",
    "extracted core alone": "ramix_core extracted from its layout, C only, in the core run "
                            "(signoff/core.toml)",
    "extracted core": "ramix_core extracted from its layout while the LO buffers and IF followers "
                      "were transistor schematics (a run made before the top was drawn)",
    "schematic": "every block from its transistor schematic",
}
MAX_PNG = 200_000          # bytes, each plot
MAX_PLOTS = 8
DPI = 100
F_IF, F_LO, F_RF = 10e6, 393e6, 403e6

# The pins of the whole mixer (ip/ramix.spice), in its port order: direction
# and meaning. The generator checks the order against the subcircuit line.
PINS = (
    ("RFIN", "input", "RF input: the gate side of the matching loop, from the RF port through the board's Lg"),
    ("SRC", "inout", "source of the transconductor Mgm: the board's degeneration inductor Ls to ground"),
    ("LOP", "input", "LO, positive phase: CMOS level, 393 MHz, into the LO buffer of the IFP switch"),
    ("LON", "input", "LO, negative phase: the complement of LOP, into the LO buffer of the IFN switch"),
    ("IFOUTP", "output", "IF output, positive side: source follower, 10 MHz, into the next stage"),
    ("IFOUTN", "output", "IF output, negative side: source follower, 10 MHz, into the next stage"),
    ("IBIAS", "input", "bias reference: 10 uA into the pin (the mirror's nfet diode)"),
    ("VDD", "supply", "supply, 1.62 to 1.98 V"),
    ("VSS", "ground", "ground"),
)

# Fong, Design and Optimization Techniques for Monolithic RF Downconversion
# Mixers (UC Berkeley, 1997), section 4.1 (the 900 MHz class AB mixer): the
# "Measurements" column of its Table 4.1, Performance Summary, and the
# conditions that the text of section 4.1 gives beside it. Quoted as found.
FONG = "Fong (1997), Design and Optimization Techniques for Monolithic RF Downconversion Mixers"
FONG_T41 = f"{FONG}, section 4.1, Table 4.1 (Performance Summary), measured"
FONG_S41 = f"{FONG}, section 4.1"


# ---- readers -----------------------------------------------------------------

def read_table_csv(path: Path, header: tuple, how: str) -> dict:
    """A model bench's CSV (ramix.model.read_csv), three lines or more:
    {column: array}. A missing file names how to make it."""
    need(path, how)
    try:
        return model.read_csv(path, header, min_rows=3)
    except model.ModelError as err:
        raise DatasheetError(str(err)) from None


def read_post_log(path: Path) -> dict:
    """A post step's "name = number" lines; any other line is an error."""
    need(path, "the bench's run failed or did not run")
    figs = {}
    for ln in path.read_text().splitlines():
        if not ln.strip():
            continue
        k, eq, v = ln.partition("=")
        try:
            figs[k.strip()] = float(v)
        except ValueError:
            raise DatasheetError(f"{path}: unparsed line {ln!r}") from None
        if not eq:
            raise DatasheetError(f"{path}: unparsed line {ln!r}")
    return figs


def netlist_mark(folder: Path) -> str:
    """What a bench's run simulated, from its cells.spice: 'extracted mixer'
    when it holds the subckt ramix as Magic extracted it, flat (every block
    inside it); for runs made before the top was drawn, 'extracted core'
    when it holds ramix_core extracted (the LO buffers and IF followers then
    schematics) and 'schematic' when it holds the core's schematic."""
    cells = need(folder / "cells.spice", "the bench's run folder holds no netlist")
    text = cells.read_text(errors="replace")
    heads = {ln.strip() for ln in text.splitlines() if ln.startswith("*")}
    if EXTRACTED_MIXER in heads:
        subckts = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
        if subckts != ["ramix"]:
            raise DatasheetError(f"{cells}: headed {EXTRACTED_MIXER!r} but holds the subckts "
                                 f"{' '.join(subckts) or 'none'}, not the one flat subckt ramix")
        return "extracted mixer"
    if EXTRACTED_CORE in heads:
        return "extracted core"
    if re.search(r"^\.subckt\s+ramix_core\s", text, re.M | re.I):
        return "schematic"
    raise DatasheetError(f"{cells}: holds no ramix extracted flat, no ramix_core extracted and "
                         "no schematic of ramix_core")


# ---- runs --------------------------------------------------------------------

@dataclass
class SweepRun:
    """The blocker sweep of `make blocker-sweep`: {corner: [(dBm, figures)]}."""
    folder: Path
    runs: dict
    commit: str
    date: str
    mark: str

    @property
    def short(self) -> str:
        return (f"make blocker-sweep (signoff sim signoff/ramix.toml blocker), {self.date}, "
                f"commit {self.commit}")


def load_blocker_sweep(folder: Path) -> SweepRun:
    how = "run `make blocker-sweep`"
    need(folder, how)
    made = need(folder / "made.txt", how)
    rec = {}
    for ln in made.read_text().splitlines():
        k, eq, v = ln.partition("=")
        if ln.strip() and not eq:
            raise DatasheetError(f"{made}: unparsed line {ln!r}")
        if eq:
            rec[k.strip()] = v.strip()
    for key in ("commit", "date"):
        if not rec.get(key):
            raise DatasheetError(f"{made}: no {key}; {how}")
    try:
        runs = sweep.read_runs(folder / "spec/blocker", "pblk")
    except sweep.SweepError as err:
        raise DatasheetError(f"{err}; {how}") from None
    if not runs:
        raise DatasheetError(f"{folder}: no runs; {how}")
    marks = {netlist_mark(d) for d in (folder / "spec/blocker").iterdir()}
    if len(marks) != 1:
        raise DatasheetError(f"{folder}: runs on different netlists ({', '.join(sorted(marks))})")
    commit = rec["commit"][:7] + (" with local changes" if rec.get("local_changes") == "yes" else "")
    return SweepRun(folder=folder, runs=runs, commit=commit, date=rec["date"], mark=marks.pop())


# ---- the rows ----------------------------------------------------------------

def config_rows(name: str, root: Path = ROOT) -> list[dict]:
    """Every [[spec]] row of signoff/NAME.toml and its includes, in order."""
    try:
        entries = gmid.config_entries(f"signoff/{name}.toml", ("spec",), root=root)["spec"]
    except gmid.ToolError as err:
        raise DatasheetError(str(err)) from None
    if not entries:
        raise DatasheetError(f"signoff/{name}.toml: no [[spec]] row")
    return [e for e, _ in entries]


def bench_folders(run: Run, bench: str) -> list[Path]:
    d = run.spec() / bench
    if not d.is_dir():
        raise DatasheetError(f"{d} is missing: the run has no folder of bench {bench}")
    return sorted(p for p in d.iterdir() if p.is_dir())


def row_source(run: Run, row: dict) -> str:
    """Where a row's figure comes from: the model, or the netlist that its
    bench's runs simulated (every run folder of the bench must agree)."""
    bench = row["figure"].split(".")[0]
    if bench == "model" and row["figure"] in ("model.p1db_dbm", "model.iip3_dbm"):
        return "model"
    marks = {netlist_mark(d) for d in bench_folders(run, bench)}
    if len(marks) != 1:
        raise DatasheetError(f"bench {bench}: runs on different netlists ({', '.join(sorted(marks))})")
    mark = marks.pop()
    if run.name in ("core", "mixer"):
        mark += " alone"
    if bench in ("model", "model_p1db"):
        return f"model against the {mark}"
    return mark


def row_lines(run: Run, root: Path = ROOT) -> list[dict]:
    """Each row of the configuration with signoff's judgement (spec/table.md)
    and the figure's source. A row that signoff did not measure, or that has
    no value in values.csv, is an error."""
    out = []
    for row in config_rows(run.name, root):
        about = row.get("about", row["name"])
        t = run.table.get(about)
        if t is None:
            raise DatasheetError(f"{run.spec() / 'table.md'}: no line for row {row['name']} ({about!r})")
        if t["Status"].startswith("not measured") or not run.values_of(row["name"]):
            raise DatasheetError(f"row {row['name']} ({row['figure']}) has no figure in the run "
                                 f"{run.short} ({run.spec() / 'values.csv'})")
        out.append({**t, "name": row["name"], "figure": row["figure"],
                    "from": row_source(run, row), "stretch": bool(row.get("stretch"))})
    return out


def worst(run: Run, rows: list[dict], name: str) -> dict:
    got = [r for r in rows if r["name"] == name]
    if len(got) != 1:
        raise DatasheetError(f"no row {name} in the run {run.short}")
    return got[0]


# ---- the bench board and the corners ------------------------------------------

def board(root: Path = ROOT) -> dict:
    """The bench board's values that the datasheet quotes, from
    benches/board.spice; one not found is an error."""
    p = need(root / "benches/board.spice", "the bench board is part of the project")
    text = p.read_text()
    pats = {
        "lg_nh": r"^\.param\s+.*\blg_nh=([\d.]+)", "ls_nh": r"^\.param\s+.*\bls_nh=([\d.]+)",
        "flo": r"^\.param\s+.*\bflo=([\d.eE+-]+)", "tedge": r"\btedge=(\d+)p\b",
        "rlo": r"^rlop\s+EP\s+LOP\s+(\d+)\s*$", "ibias": r"^ib\s+REF\s+IBIAS\s+(\d+)u\s*$",
        "rbias": r"^rb\s+REF\s+IBIAS\s+(\d+)meg\s*$", "cload": r"^cp\s+IFOUTP\s+0\s+(\d+)p\s*$",
        "rload": r"^rd\s+IFOUTP\s+IFOUTN\s+(\d+)k\s*$",
    }
    out = {}
    for k, pat in pats.items():
        m = re.search(pat, text, re.M)
        if not m:
            raise DatasheetError(f"{p}: no {k} found (pattern {pat})")
        out[k] = float(m.group(1))
    return out


def check_pins(root: Path = ROOT) -> list[str]:
    ports = subckt_ports(root)
    if ports != [n for n, _, _ in PINS]:
        raise DatasheetError(f"{root / 'ip/ramix.spice'}: ports {' '.join(ports)} differ from the "
                             "datasheet's pin table")
    return ports


def corner_list(root: Path = ROOT) -> list[dict]:
    p = need(root / "signoff/ramix.limits.toml", "the locked limits")
    try:
        return gmid.config_corners(p)
    except gmid.ToolError as err:
        raise DatasheetError(str(err)) from None


# ---- plots -------------------------------------------------------------------

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}


def footer(fig, text: str) -> None:
    fig.text(0.01, 0.005, text, fontsize=6.5, ha="left", va="bottom", color="0.25", wrap=True)


def save(fig, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_PNG:
        raise DatasheetError(f"{path}: {size} bytes, over the {MAX_PNG} of a datasheet plot")
    return path


def model_files(run: Run, corners: list[str]) -> tuple[dict, dict, dict]:
    how = "the model bench's run (signoff/ramix.toml bench model) left no such file"
    sweeps, tones = {}, {}
    for c in corners:
        d = run.spec() / "model" / c
        sweeps[c] = read_table_csv(d / "model_sweep.csv", MODEL_SWEEP, how)
        tones[c] = read_table_csv(d / "model_twotone.csv", MODEL_TWOTONE, how)
    cmp_ = read_table_csv(run.spec() / "model_p1db/tt/p1db_compare.csv", P1DB_COMPARE,
                          "the model_p1db bench's run (signoff/ramix.toml bench model_p1db, tt) left no such file")
    return sweeps, tones, cmp_


def plot_gain_current(run: Run, corners, sweeps, cmp_, out: Path) -> Path:
    tr_mark = netlist_mark(run.spec() / "model_p1db/tt")
    ab_mark = {netlist_mark(d) for d in bench_folders(run, "class_ab")}
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 6.4), sharex=True)
    for c in corners:
        s = sweeps[c]
        ax1.plot(s["prf_dbm"], s["gain_db"], color=COLOURS.get(c), lw=1.4, label=f"model, {c}")
        ax2.plot(s["prf_dbm"], s["current_ratio"], color=COLOURS.get(c), lw=1.4, label=f"model, {c}")
        p1 = run.value("input_p1db", c)
        g1 = float(np.interp(p1, s["prf_dbm"], s["gain_db"]))
        ax1.plot([p1], [g1], marker="v", color=COLOURS.get(c), ms=7, ls="none")
    ax1.plot(cmp_["prf_dbm"], cmp_["gain_tr_db"], "ko", ms=5, mfc="none",
             label=f"transistors, tt ({tr_mark})")
    ax2.plot(cmp_["prf_dbm"], cmp_["ratio_tr"], "ko", ms=5, mfc="none",
             label=f"transistors, tt ({tr_mark})")
    for c in corners:
        ax2.plot([-15.0], [run.value("class_ab_current", c)], marker="s", ls="none", ms=6,
                 color=COLOURS.get(c), mfc="none")
    ax2.plot([], [], "ks", mfc="none", label=f"class_ab row at -15 dBm ({'; '.join(sorted(ab_mark))})")
    ax2.axhline(1.5, color="0.5", ls=":", lw=1)
    ax2.text(0.01, 1.5, "limit 1.5 x at -15 dBm", va="bottom", fontsize=7, color="0.4",
             transform=ax2.get_yaxis_transform())
    ax1.set_ylabel("conversion gain (dB)\nRF port to differential IF out")
    ax2.set_ylabel("Ls-branch average current\nover idle (x)")
    ax2.set_xlabel("available input power (dBm)")
    ax1.set_title("Gain and class-AB current against input power (v: model P1dB)", fontsize=10)
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="best")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    footer(fig, f"Lines: model (bench model, every corner). Points: transistor circuit with the {tr_mark} "
                f"(bench model_p1db at tt; class_ab row). Run: {run.short}.")
    return save(fig, out / "gain_current.png")


def intercept(p, fund, im3):
    """IIP3 (input power) of the slope-1 and slope-3 lines through the lowest level."""
    return p[0] + (fund[0] - im3[0]) / 2.0


def plot_twotone(run: Run, corners, tones, out: Path) -> Path:
    fig, axes = plt.subplots(2, 2, figsize=(7.6, 6.2), sharex=True, sharey=True)
    for ax, c in zip(axes.flat, corners):
        s = tones[c]
        p = s["prf_dbm"]
        iip3 = run.value("iip3", c)
        ax.plot(p, s["fund_dbv"], "o-", color="tab:blue", ms=3, lw=1, label="fundamentals (mean of 10 and 11 MHz)")
        ax.plot(p, s["im3_dbv"], "s-", color="tab:red", ms=3, lw=1, label="third-order product (larger of 9 and 12 MHz)")
        px = np.array([p[0], max(p[-1], iip3, intercept(p, s["fund_dbv"], s["im3_dbv"])) + 3])
        ax.plot(px, s["fund_dbv"][0] + (px - p[0]), ":", color="tab:blue", lw=0.9)
        ax.plot(px, s["im3_dbv"][0] + 3 * (px - p[0]), ":", color="tab:red", lw=0.9)
        ax.axvline(iip3, color="k", lw=0.9, ls="--")
        ax.set_title(f"{c}: model.iip3_dbm = {iip3:.1f} dBm", fontsize=9)
        ax.grid(alpha=0.3)
    for ax in axes[:, 0]:
        ax.set_ylabel("differential IF out (dBV)")
    for ax in axes[-1, :]:
        ax.set_xlabel("available power of each tone (dBm)")
    axes.flat[0].legend(fontsize=7, loc="lower right")
    lo = min(float(np.min(tones[c]["im3_dbv"])) for c in corners)
    hi = max(float(np.max(tones[c]["fund_dbv"])) for c in corners)
    axes.flat[0].set_ylim(lo - 10, hi + 15)
    fig.suptitle("Two tones at 403 and 404 MHz, model", fontsize=10)
    fig.tight_layout(rect=(0, 0.04, 1, 0.97))
    footer(fig, "Model (bench model, model_twotone.csv). Dotted: slopes 1 and 3 through the lowest level; "
                f"dashed: the bench's IIP3 (row iip3). Run: {run.short}.")
    return save(fig, out / "twotone.png")


def s11_sweeps(run: Run, corners) -> dict:
    out = {}
    for c in corners:
        d = run.spec() / "s11" / c
        path = need(d / "s11_sweep.wrdata", "the s11 bench's run left no sweep (benches/s11.sp writes it)")
        f, cols = read_ac_wrdata(path, 2)
        if f[0] > 380e6 + 1 or f[-1] < 420e6 - 1:
            raise DatasheetError(f"{path}: spans {f[0] / 1e6:g} to {f[-1] / 1e6:g} MHz, not 380 to 420 MHz")
        out[c] = (f, cols, netlist_mark(d))
    return out


def read_ac_wrdata(path: Path, nvec: int):
    """wrdata of an .ac plot with one scale column (wr_singlescale) and a
    header line of names: (frequency, columns)."""
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: too few lines")
    body = lines[1:] if not re.match(r"^\s*[-+\d.]", lines[0]) else lines
    try:
        a = np.array([[float(w) for w in ln.split()] for ln in body])
    except ValueError:
        raise DatasheetError(f"{path}: a line is not numeric") from None
    if a.ndim != 2 or a.shape[1] != nvec + 1:
        raise DatasheetError(f"{path}: expected {nvec + 1} columns")
    if not np.all(np.isfinite(a)) or np.any(np.diff(a[:, 0]) <= 0):
        raise DatasheetError(f"{path}: NaN, inf or frequency not ascending")
    return a[:, 0], a[:, 1:]


def plot_s11(run: Run, corners, sweeps_, out: Path) -> Path:
    marks = {m for _, _, m in sweeps_.values()}
    fig, ax = plt.subplots(figsize=(7, 4.2))
    ax.axvspan(400, 406, color="0.9", zorder=0)
    for c in corners:
        f, cols, _ = sweeps_[c]
        ax.plot(f / 1e6, cols[:, 0], color=COLOURS.get(c), lw=1.4, label=f"{c}, LOP high")
        ax.plot(f / 1e6, cols[:, 1], color=COLOURS.get(c), lw=1.0, ls="--", label=f"{c}, LON high")
    ax.axhline(-8, color="0.4", ls=":", lw=1)
    ax.text(400.3, -8, "limit -8 dB,\n400 to 406 MHz", va="top", fontsize=7, color="0.3")
    ax.set_xlim(380, 420)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("S11 at the RF port (dB)")
    ax.set_title(f"Input reflection, each switch state held ({'; '.join(sorted(marks))})", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    footer(fig, f"{'; '.join(sorted(marks))}: bench s11 (.ac, 50 ohm port, board Lg and Ls). "
                f"Shaded: the band of row s11. Run: {run.short}.")
    return save(fig, out / "s11.png")


def plot_blocker(run: Run, corners, bl: SweepRun, out: Path) -> Path:
    row_mark = {netlist_mark(d) for d in bench_folders(run, "blocker")}
    fig, ax = plt.subplots(figsize=(7, 4.2))
    for c, pts in bl.runs.items():
        lv = np.array([p for p, _ in pts])
        for k in ("gain_change_db", "gain_change_if_db"):
            if any(k not in f for _, f in pts):
                raise DatasheetError(f"{bl.folder}: a run at {c} prints no {k}")
        ax.plot(lv, [f["gain_change_db"] for _, f in pts], "o-", color=COLOURS.get(c), ms=4,
                label=f"sweep {c}, at the IF output")
        ax.plot(lv, [f["gain_change_if_db"] for _, f in pts], "^:", color=COLOURS.get(c), ms=4,
                label=f"sweep {c}, at the core's IF nodes")
    for c in corners:
        ax.plot([-22], [run.value("blocker_gain_change", c)], marker="s", ls="none", ms=6,
                color=COLOURS.get(c), mfc="none")
    ax.plot([], [], "ks", mfc="none", label=f"row blocker_gain_change, each corner ({'; '.join(sorted(row_mark))})")
    x = np.array([-28.0, -22.0])
    ax.plot(x, 0.1 * 10 ** ((x + 22) / 10), color="0.5", lw=0.8, ls="--", label="2 x per 3 dB (third order)")
    ax.axhline(1.0, color="0.4", ls=":", lw=1)
    ax.text(0.01, 1.0, "limit 1 dB at -22 dBm", va="bottom", fontsize=7, color="0.3",
            transform=ax.get_yaxis_transform())
    ax.set_yscale("log")
    ax.set_xlabel("blocker at 413 MHz, available power (dBm)")
    ax.set_ylabel("|change| of the desired -40 dBm tone's gain (dB)")
    ax.set_title(f"Blocker sweep ({bl.mark}); rows ({'; '.join(sorted(row_mark))})", fontsize=10)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    footer(fig, f"Sweep: {bl.mark}, {bl.short}. Squares: {'; '.join(sorted(row_mark))}, {run.short}.")
    return save(fig, out / "blocker.png")


def plot_spectrum(run: Run, out: Path):
    d = run.spec() / "downconv/tt"
    path = need(d / "downconv.wrdata", "the downconv bench's run at tt left no waveform")
    mark = netlist_mark(d)
    try:
        t, c = sp.read_wrdata(path)
        if c.shape[1] != 3:
            raise DatasheetError(f"{path}: {c.shape[1]} vectors, expected v(RFPORT), v(IFOUTP), v(IFOUTN)")
        step = t[1] - t[0]
        t1 = t[-1] + 0.5 * step
        f, a = sp.lines(t, c[:, 1] - c[:, 2], t1 - 1e-6, t1)
    except sp.SpectrumError as err:
        raise DatasheetError(str(err)) from None
    keep = (f > 0) & (f <= 1.2e9)
    db = 20 * np.log10(np.maximum(a[keep], 1e-12))
    fk = f[keep] / 1e6
    fig, ax = plt.subplots(figsize=(7, 4.2))
    ax.vlines(fk, -200, db, color="tab:blue", lw=0.7)
    floor = max(float(np.min(db)), -160.0)
    ax.set_ylim(floor - 5, float(np.max(db)) + 10)
    lvl = {}
    for name, fx in (("IF", F_IF), ("LO", F_LO), ("RF", F_RF), ("2 LO", 2 * F_LO)):
        k = int(np.argmin(np.abs(f - fx)))
        lvl[name] = 20 * math.log10(max(a[k], 1e-12))
        ax.annotate(f"{name} {fx / 1e6:g} MHz\n{lvl[name]:.1f} dBV", (fx / 1e6, lvl[name]),
                    textcoords="offset points", xytext=(6, 4), fontsize=7)
    ax.set_xlabel("frequency (MHz), 1 MHz lines")
    ax.set_ylabel("differential IF output, peak (dBV)")
    ax.set_title(f"IF spectrum at tt, -40 dBm at 403 MHz ({mark})", fontsize=10)
    ax.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    footer(fig, f"{mark}: bench downconv at tt, v(IFOUTP) - v(IFOUTN), last 1 us, rectangular window "
                f"(ramix/spectrum.py lines). Run: {run.short}.")
    return save(fig, out / "if_spectrum.png"), lvl, mark


# ---- the text ----------------------------------------------------------------

def fmt(v, nd=2):
    return f"{v:.{nd}f}"


def tt_and_worst(run, rows, name, unit, nd=1):
    r = worst(run, rows, name)
    return (f"{fmt(run.value(name, 'tt'), nd)} {unit} at tt; worst {r['Worst']} {unit} at {r['Where']}")


def supply_current(run: Run) -> tuple[float, float, int]:
    folders = [d for d in bench_folders(run, "power") if re.fullmatch(r"tt_sample_\d+", d.name)]
    if not folders:
        raise DatasheetError(f"{run.spec() / 'power'}: no tt_sample_N run folders")
    cur = []
    for d in folders:
        figs = read_post_log(d / "post.log")
        if "supply_ua" not in figs:
            raise DatasheetError(f"{d / 'post.log'}: no supply_ua")
        cur.append(figs["supply_ua"])
    return min(cur), max(cur), len(cur)


def fong_lines(run, rows, bl, marks) -> list[tuple[str, str, str]]:
    """(quantity, ramix with its definition and mark, Fong with his)."""
    ilo, ihi, n = supply_current(run)
    q = worst(run, rows, "quiescent_power")
    return [
        ("Frequencies",
         "RF 403 MHz, LO 393 MHz (low side), IF 10 MHz (the benches' tones; design)",
         "RF 900 MHz, LO 1150 MHz (high side), IF 250 MHz (section 4.1, text under Table 4.1)"),
        ("Transconductor",
         "SKY130 nfet_01v8, common source, inductive degeneration (Ls on the board), gate DC held "
         "by a replica through res_high_po",
         "npn, peak fT 25 GHz, common emitter, degenerated by bond wires (Le ~ 2.4 nH) (section 4.1)"),
        ("Supply",
         "1.62 to 1.98 V, -20 to 85 C (the four corners)",
         "2.7 V to 5 V (Table 4.1, measured); measured at 25 C with a 3 V supply (section 4.1)"),
        ("Supply current",
         f"{ilo:.0f} to {ihi:.0f} uA over {n} mismatch samples at tt, 1.8 V, including the LO buffers "
         f"and IF followers; quiescent power {q['Least']} to {q['Greatest']} mW "
         f"({marks['power']}, bench power)",
         "10.1 mA, \"Current Consumption\" (Table 4.1, measured), of the whole mixer including its "
         "LO buffer (section 4.1)"),
        ("LO drive",
         "complementary CMOS-level pulses, 0 to vdd, 100 ps edges, 100 ohm, into the on-chip inverter "
         "chains (bench board)",
         "-10 dBm LO input power into the on-chip LO buffer (Table 4.1, measured)"),
        ("Conversion gain",
         f"{tt_and_worst(run, rows, 'conversion_gain', 'dB')}: voltage gain, RF port voltage to the "
         f"differential IF output into 20 kohm across and 1 pF each side ({marks['downconv']})",
         "7.5 dB: power gain, \"Conversion Gain (Power)\" (Table 4.1, measured), into a differential "
         "IF filter of 1 kohm input resistance (section 4.1)"),
        ("Gain under a blocker",
         f"{tt_and_worst(run, rows, 'blocker_gain_change', 'dB', 2)}: magnitude of the change of the "
         f"desired -40 dBm tone's voltage gain with a -22 dBm blocker 10 MHz above it, 413 MHz "
         f"({marks['blocker']})",
         "-0.25 dB with a -10 dBm blocker, -0.2 dB with a -5 dBm blocker: gain variation, signed "
         "(Table 4.1, measured); blockers at 890 MHz, 10 MHz below the RF (section 4.1)"),
        ("Input third-order intercept",
         f"{tt_and_worst(run, rows, 'iip3', 'dBm')}: available power of each tone, tones at 403 and "
         f"404 MHz (model)",
         "2.5 dBm (Table 4.1, measured)"),
        ("Input 1 dB compression",
         f"{tt_and_worst(run, rows, 'input_p1db', 'dBm')}: available power where the voltage gain is "
         f"1 dB under its small-signal value (model)",
         "-1.5 dBm (Table 4.1, measured)"),
        ("Noise figure",
         f"{tt_and_worst(run, rows, 'noise_figure_dsb', 'dB')}: double sideband, an estimate from .noise "
         f"with the switches held in each state ({marks['noise']}; not a periodic-noise figure)",
         "7.5 dB: single sideband (Table 4.1, measured)"),
        ("LO at the RF port",
         f"worst {worst(run, rows, 'lo_rf_leakage')['Worst']} dBm at "
         f"{worst(run, rows, 'lo_rf_leakage')['Where']}: 393 MHz power into the 50 ohm source, "
         f"8 mismatch samples at each corner ({marks['lo_leak']})",
         "-47.5 dBm: LO-to-RF feedthrough (Table 4.1, measured)"),
        ("Input match",
         f"S11 worst {worst(run, rows, 's11')['Worst']} dB at {worst(run, rows, 's11')['Where']}, "
         f"400 to 406 MHz, each switch state held ({marks['s11']})",
         "input return loss less than -14 dB from 600 MHz to 1.5 GHz (section 4.1, text under "
         "Table 4.1: a figure of the text, not of the table's Measurements column)"),
    ]


@dataclass
class Views:
    """The drawn views the datasheet reads or lists: the two layout plots
    (`make layout-plot`), the whole mixer's LEF and GDS (`make layout`)."""
    mixer_png: Path = ROOT / "doc/ramix_layout.png"
    core_png: Path = ROOT / "doc/core_layout.png"
    lef: Path = ROOT / "build/layout/ramix.lef"
    gds: Path = ROOT / "build/layout/ramix.gds"


def generate(runs: Path, out: Path, blocker: Path, views: Views | None = None,
             root: Path = ROOT, iq_config: Path | None = None,
             iq_views: datasheet_iq.IqViews | None = None) -> list[Path]:
    """Write OUT/datasheet.md and its plots in OUT/datasheet/; return the files.
    iq_config: the I/Q mode's configuration (default ROOT/signoff/ramix_iq.toml);
    iq_views: the drawn I/Q mixer's plot, LEF and GDS (default the project's).
    Everything is made in OUT/datasheet.new/ first: on any error the old
    datasheet stays as it was; on success OUT/datasheet/ holds only the new
    plots."""
    views = views or Views()
    out.mkdir(parents=True, exist_ok=True)
    tmp = out / "datasheet.new"
    shutil.rmtree(tmp, ignore_errors=True)
    try:
        text, names = compose(runs, out, tmp, blocker, views, root, iq_config, iq_views)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    plots = out / "datasheet"
    shutil.rmtree(plots, ignore_errors=True)
    tmp.rename(plots)
    md = out / "datasheet.md"
    md.write_text(text)
    return [md, *(plots / n for n in names)]


def layout_plot(path: Path) -> Path:
    """A layout plot that the datasheet references: there, and under MAX_PNG."""
    need(path, "run `make layout-plot`")
    size = path.stat().st_size
    if size > MAX_PNG:
        raise DatasheetError(f"{path}: {size} bytes, over the {MAX_PNG} of a datasheet plot")
    return path


def subckts_of(path: Path) -> list[str]:
    return re.findall(r"^\.subckt\s+(\S+)", path.read_text(errors="replace"), re.M | re.I)


def block_files(mixer: Run, root: Path) -> list[str]:
    """The schematic files of the cell ramix in signoff/mixer.toml (the top
    and its blocks), each among the mixer run's inputs."""
    try:
        cells = gmid.config_entries("signoff/mixer.toml", ("cell",), root=root)["cell"]
    except gmid.ToolError as err:
        raise DatasheetError(str(err)) from None
    got = [c for c, _ in cells if c.get("name") == "ramix"]
    if len(got) != 1:
        raise DatasheetError("signoff/mixer.toml: no [[cell]] ramix")
    files = got[0].get("schematic") or []
    files = [files] if isinstance(files, str) else list(files)
    if not files or files[0] != "ip/ramix.spice":
        raise DatasheetError("signoff/mixer.toml: the cell ramix's schematic does not start with "
                             "ip/ramix.spice")
    for f in files:
        need(root / f, "a block file of the IP")
        mixer.input_hash(root / f, root)
    return files


def view_lines(mixer: Run, views: Views, lef: Lef, ports: list[str], corners: list[str],
               root: Path, whole: bool) -> list[tuple]:
    """(view, files, made by, what it is) for each view an integrator takes;
    each file is checked: built ones against the mixer run's inputs,
    committed ones for being there."""
    def rel(p: Path) -> str:
        return rel_to(p, root)

    need(views.gds, "run `make layout`")
    gds_hash = mixer.input_hash(views.gds, root)
    lef_hash = mixer.input_hash(views.lef, root)
    drc, _ = mixer.check("drc")
    lvs, _ = mixer.check("lvs")
    lefc, _ = mixer.check("lef")
    sym = symbol_pins(root)
    if sym != ports:
        raise DatasheetError(f"{root / 'ip/ramix.sym'}: pins {' '.join(sym) or 'none'} differ from the "
                             f"ports of .subckt ramix ({' '.join(ports)})")
    blocks = block_files(mixer, root)
    model_va = need(root / "model/ramix.va", "the system model is part of the project")
    model_views = []
    for c in corners:
        for ext in ("sp", "spice"):
            model_views.append(need(root / f"model/views/ramix_model_{c}.{ext}",
                                    "run `make model-sweeps` (ramix/model_views.py writes model/views)"))
    block_list = ", ".join(f"{f} ({', '.join(subckts_of(root / f)) or 'no subckt'})" for f in blocks)
    return [
        ("Layout (GDS)", f"{rel(views.gds)}, top cell ramix",
         "`make layout` (layout/top.py places ramix_core, two ramix_lobuf and two ramix_ifbuf and "
         "wires them; not committed)",
         f"the whole mixer drawn; the GDS of the mixer run (sha256 {gds_hash[:16]}...): DRC {drc}, "
         f"LVS {lvs}"),
        ("Abstract (LEF)", rel(views.lef),
         "`make layout` (Magic's `lef write -hide` from the GDS; not committed)",
         f"MACRO {lef.macro}, CLASS BLOCK, SIZE {lef.size[0]:g} by {lef.size[1]:g} um, "
         f"{len(lef.pins)} pins on metal (table above), the rest as obstruction; the LEF of the "
         f"mixer run (sha256 {lef_hash[:16]}...): LEF check {lefc}"),
        ("Schematic symbol", "ip/ramix.sym",
         "committed (xschem)",
         f"pins in the order of .subckt ramix ({' '.join(sym)}); its spice_sym_def includes the "
         "block files found beside it"),
        ("Transistor netlist", block_list,
         "committed",
         "the subckt ramix and its blocks, the LVS reference of the mixer run; SKY130 devices, "
         "the kit's models (sky130.lib.spice) to be included by the deck"),
        ("Extracted netlist", "build/extracted/ramix.spice",
         "`signoff extract signoff/mixer.toml ramix` (not committed)",
         "the whole mixer extracted flat from the GDS, C only, in the port order of .subckt ramix"
         + (": the netlist that the transistor rows of signoff/ramix.toml and signoff/mixer.toml "
            "above simulate (each run folder's cells.spice)" if whole else "")),
        ("System model", f"{rel(model_va)}; "
         + ", ".join(rel(p) for p in model_views),
         "committed; `make model` compiles the Verilog-A (OpenVAF), `make model-sweeps` writes "
         "model/views",
         "the behavioural model (subckt ramix_model, same ports) with its fitted parameters at each "
         "corner, standalone decks that run in ngspice without the kit"),
    ]


def compose(runs: Path, out: Path, plots: Path, blocker: Path, views: Views, root: Path,
            iq_config: Path | None = None, iq_views: datasheet_iq.IqViews | None = None):
    """(the datasheet's text, the plots' file names), the plots written in PLOTS."""
    ports = check_pins(root)
    brd = board(root)
    corners = corner_list(root)
    names = [c["name"] for c in corners]
    ramix = load_run(runs, "ramix", root)
    core = load_run(runs, "core", root)
    mixer = load_run(runs, "mixer", root)
    rows_r = row_lines(ramix, root)
    rows_c = row_lines(core, root)
    rows_m = row_lines(mixer, root)
    mixer_png = layout_plot(views.mixer_png)
    core_png = layout_plot(views.core_png)
    area_m, wiring_m = mixer.figure("ramix.area_um2"), mixer.figure("ramix.wiring_fF")
    area_c, wiring_c = core.figure("ramix_core.area_um2"), core.figure("ramix_core.wiring_fF")
    lef = read_lef(views.lef)
    check_lef_pins(lef, ports)
    checks = {(run.name, c): run.check(c) for run, cs in ((core, ("drc", "lvs")), (mixer, ("drc", "lvs", "lef")))
              for c in cs}
    bl = load_blocker_sweep(blocker)
    sweeps, tones, cmp_ = model_files(ramix, names)
    s11 = s11_sweeps(ramix, names)

    files = [plot_gain_current(ramix, names, sweeps, cmp_, plots),
             plot_twotone(ramix, names, tones, plots),
             plot_s11(ramix, names, s11, plots),
             plot_blocker(ramix, names, bl, plots)]
    png, lvl, spec_mark = plot_spectrum(ramix, plots)
    files.append(png)
    if len(files) > MAX_PLOTS:
        raise DatasheetError(f"{len(files)} plots, over {MAX_PLOTS}")
    marks = {b: ", ".join(sorted({netlist_mark(d) for d in bench_folders(ramix, b)}))
             for b in ("power", "downconv", "blocker", "noise", "lo_leak", "s11", "class_ab")}
    tr_mark = netlist_mark(ramix.spec() / "model_p1db/tt")
    used = {"model"} | {r["from"].replace("model against the ", "") for r in rows_r + rows_c + rows_m}
    used |= {m for v in marks.values() for m in v.split(", ")} | {bl.mark, spec_mark, tr_mark}
    used |= {m for _, _, m in s11.values()}
    unknown = sorted(used - set(MARKS))
    if unknown:
        raise DatasheetError(f"marks with no meaning in the legend: {', '.join(unknown)}")
    legend = "; ".join(f"**{m}** ({MARKS[m]})" for m in MARKS if m in used)
    whole = {r["from"].replace("model against the ", "") for r in rows_r if r["from"] != "model"} \
        == {"extracted mixer"}
    view_list = view_lines(mixer, views, lef, ports, names, root, whole)

    rel = lambda p: f"datasheet/{p.name}"  # noqa: E731
    up = lambda p: Path(os.path.relpath(p, out)).as_posix()  # noqa: E731
    L = ["# ramix datasheet (generated)", "",
         "<!-- generated by `make datasheet` (ramix/datasheet.py) from the sign-off runs named below;"
         " do not edit -->", "",
         f"Generated by `make datasheet` (ramix/datasheet.py) from {ramix.label} (signoff "
         f"{ramix.version}, verdict {ramix.verdict}), {core.label} (signoff {core.version}, verdict "
         f"{core.verdict}), {mixer.label} (signoff {mixer.version}, verdict {mixer.verdict}) and "
         f"`make blocker-sweep` of {bl.date} on commit {bl.commit}. signoff's "
         "report.json records no date or commit: a run's date is when signoff wrote its report.json, "
         "its commit the one whose files have the sha256 that the report lists for the run's inputs; "
         "`make blocker-sweep` records both beside its runs (made.txt). Every figure "
         f"below says where it comes from: {legend}. The matching and degeneration inductors are "
         "board parts in every case (benches/board.spice); Magic extracts no inductance. The I/Q "
         "mode's section, at the end, names its own runs.", "",
         "## What it is", "",
         "ramix is a single-balanced active downconversion mixer for SKY130 (sky130A). It converts a "
         "403 MHz carrier (MedRadio, 400 to 406 MHz) from a 50 ohm antenna match to a 10 MHz "
         "differential IF with a 393 MHz low-side LO. Its transconductor is a common-source class-AB "
         "stage with inductive degeneration whose gate DC is held by a replica through a large "
         "res_high_po resistor: a large input raises the average current instead of compressing the "
         "stage. A switching nfet pair, res_high_po IF loads, two CMOS inverter LO buffers and two "
         "source-follower IF buffers complete it. The matching and degeneration inductors are board "
         "parts. Devices: nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po.", "",
         f"The whole mixer is drawn: {area_m:.0f} um2 ({lef.size[0]:g} by {lef.size[1]:g} um), "
         f"delivered as GDS, LEF, xschem symbol, SPICE netlist and system model (see Views).", "",
         "## Pins", "", "Ports of the subcircuit `ramix` (ip/ramix.spice), in order; where each sits "
         "on the drawn cell is in the pin table under Layout.", ""]
    L += md_table(["Pin", "Direction", "Meaning"], PINS)
    L += ["", "## Operating conditions", "",
          "Supply 1.62 to 1.98 V, temperature -20 to 85 C. Every row is judged at these corners of "
          "signoff/ramix.limits.toml:", ""]
    L += md_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"],
                  [(c["name"], c["process"], c["vdd"], c["temp"], c.get("res", "typical"),
                    c.get("cap", "typical")) for c in corners])
    L += ["", "The bench board (benches/board.spice), outside the IP:", ""]
    L += md_table(["Part", "Value"], [
        ("RF source", "50 ohm, available power P sets the EMF, sqrt(8 x 50 ohm x P)"),
        ("Lg (RF port to RFIN)", f"{brd['lg_nh']:g} nH, series loss for Q = 10 at 403 MHz"),
        ("Ls (SRC to ground)", f"{brd['ls_nh']:g} nH, series loss for Q = 10 at 403 MHz"),
        ("LO", f"complementary pulses 0 to vdd, {brd['flo'] / 1e6:g} MHz, {brd['tedge']:g} ps edges, "
               f"{brd['rlo']:g} ohm each, 50 % at mid-swing"),
        ("Bias reference", f"{brd['ibias']:g} uA into IBIAS, {brd['rbias']:g} Mohm in parallel"),
        ("Next stage (load)", f"{brd['cload']:g} pF from each IF output to ground, "
                              f"{brd['rload']:g} kohm between them"),
    ])

    if whole:
        about_rows = ("Every transistor row of signoff/ramix.toml simulates the whole mixer extracted "
                      "flat from its layout (its one leaf, ramix).")
    else:
        about_rows = ("signoff calls a row 'on the schematic' when any block of its bench has no "
                      "layout; the From column says what each row's bench simulated.")
    head = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status", "From"]
    L += ["", "## Results: every row", "",
          f"Each row's limit, worst, where, least, greatest and status as signoff judged them "
          f"(spec/table.md of the run), with where the figure comes from. {about_rows} Rows of "
          f"signoff/ramix.toml, {ramix.label}:", ""]
    L += md_table(head, [[r[k] for k in head[:-1]] + [r["from"]] for r in rows_r])
    L += ["", f"Rows of signoff/mixer.toml (the drawn mixer alone), {mixer.label}, verdict "
              f"{mixer.verdict}:", ""]
    L += md_table(head, [[r[k] for k in head[:-1]] + [r["from"]] for r in rows_m])
    L += ["", f"Rows of signoff/core.toml (the drawn core alone), {core.label}, verdict "
              f"{core.verdict}:", ""]
    L += md_table(head, [[r[k] for k in head[:-1]] + [r["from"]] for r in rows_c])
    L += ["", "The drawn cells' own checks, as those runs judged them (report.json):", ""]
    L += md_table(["Cell", "Run", "DRC", "LVS", "LEF", "Area (um2)", "Extracted wiring (fF)"], [
        ("ramix (whole mixer)", mixer.short, *(f"{checks['mixer', c][0]}: {checks['mixer', c][1]}"
                                               for c in ("drc", "lvs", "lef")),
         f"{area_m:.0f} (ramix.area_um2)", f"{wiring_m:.0f} (ramix.wiring_fF)"),
        ("ramix_core (core)", core.short, *(f"{checks['core', c][0]}: {checks['core', c][1]}"
                                            for c in ("drc", "lvs")),
         "no LEF of the core alone (not a view)",
         f"{area_c:.0f} (ramix_core.area_um2)", f"{wiring_c:.0f} (ramix_core.wiring_fF)"),
    ])

    L += ["", "## Curves", ""]
    captions = [
        ("Gain and class-AB current against input power",
         f"Lines: **model** at each corner (bench model, model_sweep.csv; triangles: row input_p1db). "
         f"Circles: the transistor circuit, **{tr_mark}**, at tt (bench model_p1db, "
         f"p1db_compare.csv). Squares: row class_ab_current at -15 dBm, **{marks['class_ab']}**. "
         f"{ramix.label}."),
        ("Two-tone products and IIP3",
         f"**Model** (bench model, model_twotone.csv), tones at 403 and 404 MHz; the larger third-order product, 9 or 12 MHz. "
         f"Dashed: row iip3 at each corner. {ramix.label}."),
        ("S11 from 380 to 420 MHz",
         f"**{s11[names[0]][2]}** at each corner (bench s11, s11_sweep.wrdata), each switch state held. "
         f"{ramix.label}."),
        ("Blocker sweep",
         f"Change of the desired tone's gain against the blocker's level: the sweep of "
         f"`make blocker-sweep` (**{bl.mark}**, {bl.date}, commit {bl.commit}) at "
         f"{' and '.join(bl.runs)}, and row blocker_gain_change at -22 dBm (**{marks['blocker']}**, "
         f"{ramix.label})."),
        ("IF spectrum at tt",
         f"**{spec_mark}**: bench downconv at tt, -40 dBm at 403 MHz, differential IF output over "
         f"the last 1 us (downconv.wrdata). IF {lvl['IF']:.1f} dBV, LO {lvl['LO']:.1f} dBV, RF "
         f"{lvl['RF']:.1f} dBV (peak). {ramix.label}."),
    ]
    for k, (p, (title, cap)) in enumerate(zip(files, captions), 1):
        L += [f"### {k}. {title}", "", f"![{title}]({rel(p)})", "", cap, ""]

    x0, y0, x1, y1 = lef.box
    L += ["## Layout", "",
          f"The whole mixer as drawn (layout/top.py: ramix_core, the two LO buffers mirrored under "
          f"the switch pair and the two IF followers mirrored about the IF axis, wired) beside the "
          f"core alone (layout/core.py). Plots from the built GDS by `make layout-plot` "
          f"({up(mixer_png)}, {up(core_png)}); areas as signoff measured them in the runs named.", ""]
    L += md_table(["Whole mixer, ramix", "Core alone, ramix_core"], [
        (f"![ramix as drawn]({up(mixer_png)})", f"![ramix_core as drawn]({up(core_png)})"),
        (f"{area_m:.0f} um2 (ramix.area_um2), {mixer.short}",
         f"{area_c:.0f} um2 (ramix_core.area_um2), {core.short}"),
    ])
    L += ["", f"Pins of the LEF ({rel_to(lef.path, root)}, "
              f"MACRO {lef.macro}, SIZE {lef.size[0]:g} by {lef.size[1]:g} um, ORIGIN "
              f"{lef.origin[0]:g} {lef.origin[1]:g}: the cell spans ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) "
              f"in the coordinates of the LEF and the GDS, those of the plot above), as checked "
              f"by the mixer run ({mixer.short}). Each pin's edge is the side of the cell that its rectangle "
              "reaches.", ""]
    L += md_table(["Pin", "Direction", "Layer", "Rectangle (um)", "Width x height (um)", "Edge"],
                  _pins.pin_lines(lef, ports, PINS))

    L += ["", "## Views", "", "What an integrator takes, and what makes each:", ""]
    L += md_table(["View", "Files", "Made by", "What it is"], view_list)

    L += ["", "## Beside Fong's class-AB mixer", "",
          f"ramix follows the class-AB driver stage of {FONG_S41} (a 900 MHz single-balanced bipolar "
          "mixer). Each line names both definitions; ramix's figures say model or what was extracted "
          "and name the run above, Fong's are the Measurements column of his Table 4.1 (Performance "
          "Summary) unless the line says otherwise. The two differ in process, frequency, load and the "
          f"kind of gain, so the lines compare approaches, not parts. ramix's figures: {ramix.label}.", ""]
    L += md_table(["Quantity", "ramix", "Fong, 900 MHz class AB mixer"], fong_lines(ramix, rows_r, bl, marks))
    L += ["", f"Fong's figures: {FONG_T41}, unless the line names the text of section 4.1.", ""]

    L += datasheet_iq.section(runs, root, iq_config, iq_views, out=out)

    return "\n".join(L) + "\n", [p.name for p in files]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ramix.datasheet", description=__doc__.split("\n")[0])
    ap.add_argument("--runs", type=Path, default=ROOT / "build/signoff",
                    help="folder of the whole runs (default build/signoff)")
    ap.add_argument("--blocker", type=Path, default=None,
                    help="folder of make blocker-sweep (default RUNS/ramix.sim.blocker)")
    ap.add_argument("--out", type=Path, default=ROOT / "doc", help="writes OUT/datasheet.md, OUT/datasheet/")
    d = Views()
    ap.add_argument("--layout", type=Path, default=d.mixer_png, help="the whole mixer's layout plot")
    ap.add_argument("--core-layout", type=Path, default=d.core_png, help="the core's layout plot")
    ap.add_argument("--lef", type=Path, default=d.lef, help="the whole mixer's LEF")
    ap.add_argument("--gds", type=Path, default=d.gds, help="the whole mixer's GDS")
    a = ap.parse_args(argv)
    try:
        files = generate(a.runs, a.out, a.blocker or a.runs / "ramix.sim.blocker",
                         Views(a.layout, a.core_layout, a.lef, a.gds))
    except (DatasheetError, sweep.SweepError) as err:
        print(f"datasheet: error: {err}", file=sys.stderr)
        return 1
    for f in files:
        print(f"datasheet: wrote {f} ({f.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
