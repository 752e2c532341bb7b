"""The I/Q mode's section of the generated datasheet (doc/datasheet.md).

ramix/datasheet.py calls section() after ramix's own sections. The I/Q
mixer is drawn (layout/top_iq.py; `make layout`). The section reads, as it
reads ramix's runs and never simulating:

- build/signoff/ramix_iq/, left by `signoff run signoff/ramix_iq.toml`:
  report.json (verdict, version, the sha256 of each input: its date and
  commit as for ramix's runs), spec/table.md (each row's limit, worst,
  where and status as signoff judged them) and spec/values.csv (each row's
  figure at each corner and sample). Its one leaf, ramix_iq, is given as
  the configuration's `extracted` netlist, build/layout/ramix_iq.merged.spice:
  signoff's own extraction of the drawn I/Q mixer (Magic, flat, C only) with
  its parallel fingers merged by layout/merge_fingers.py (design-notes 37).
  Each run folder's cells.spice is then headed "* ramix_iq, extracted by the
  project" and holds that netlist, which the section checks line for line
  (marked "extracted, merged");
- each bench's run folders of that run, spec/BENCH/CORNER[_sample_N]/:
  cells.spice and the figures that no row judges, printed as "name =
  number" in post.log or in the deck's run.log (irr: tilt_db, port_irr_db,
  gain_ratio_db, phase_error_deg; iq_s11: f_res_mhz, gate_swing;
  iq_blocker: fall_rate_ua, sink_ua);
- build/signoff/iq_mixer/, left by `signoff run signoff/iq_mixer.toml`
  (kind analog): its DRC, LVS and LEF checks, the figures
  ramix_iq.area_um2 and ramix_iq.wiring_fF and its one row,
  iq_mixer_image_rejection, on signoff's own, unmerged extraction (each run
  folder's cells.spice headed "* ramix_iq, extracted by Magic", marked
  "extracted, unmerged");
- the lo25 bench at the four corners (it has no row): the whole run's own
  folders spec/lo25/CORNER when the run holds them, else
  build/signoff/ramix_iq.sim.lo25/spec/lo25/CORNER with its made.txt (the
  commit and date of `make iq-lo25`);
- build/iq_budgets/skew and build/iq_budgets/duty, left by `make iq-skew`
  (the iq_skew bench at tt with the Q phases skewed or their duty moved),
  each with its stamp.json (command, commit, date, exit);
- the drawn I/Q mixer's views: build/layout/ramix_iq.lef (its pin table,
  against the ports of `.subckt ramix_iq` in ip/ramix_iq.spice),
  build/layout/ramix_iq.gds, doc/ramix_iq_layout.png (`make layout-plot`)
  and ip/ramix_iq.sym (its pins in the port order).

A whole run that is there but partial, unreadable or made from other
sources is an error, as for ramix's runs; so is a run folder whose netlist
is not the one its run simulates (a run on the schematics, or an
extraction other than the one named above): the section would mislabel
it. A run that is not there at all reads "missing" with the command that
makes it. Within a run, a figure that is not there (a row not measured, a
corner with no value, a bench figure not printed, a run folder missing)
reads "missing" with the reason, never a blank.
"""
from __future__ import annotations

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ramix import gmid
from ramix import pins
from ramix.runs import ROOT, DatasheetError, Run, load_run, md_table, need, rel_to

IQ = "ramix_iq"
IQ_MIXER = "iq_mixer"
CONFIG = f"signoff/{IQ}.toml"
MIXER_CONFIG = f"signoff/{IQ_MIXER}.toml"
LO25_SIM = f"{IQ}.sim.lo25"
MERGED_NETLIST = "build/layout/ramix_iq.merged.spice"
# the head lines of a run folder's cells.spice: the project's netlist given
# as the cell's `extracted` (ramix_iq.toml), signoff's own extraction
# (iq_mixer.toml)
HEAD_PROJECT = "* ramix_iq, extracted by the project"
HEAD_MAGIC = "* ramix_iq, extracted by Magic"
MERGED = "extracted, merged"
UNMERGED = "extracted, unmerged"
LAYOUT = "layout"
MARKS = {
    MERGED: "the I/Q mixer extracted flat from its drawn layout: signoff's extraction (Magic, C only) "
            f"with its parallel fingers merged by layout/merge_fingers.py, {MERGED_NETLIST} (`make "
            "iq-netlist`), the netlist that signoff/ramix_iq.toml simulates",
    UNMERGED: "signoff's own extraction of the same layout (Magic, flat, C only), every finger a "
              "device, in the run of signoff/iq_mixer.toml",
    LAYOUT: "the drawn layout itself (build/layout/ramix_iq.gds and Magic's LEF of it)",
}
MAX_PNG = 200_000          # bytes, as the datasheet's plots

# The rows of signoff/ramix_iq.limits.toml, in the datasheet's order:
# (what the line says, row, decimals). Their names are the I/Q mode's fixed
# interface.
ROWS = (
    ("Image rejection, nominal (dB)", "image_rejection", 1),
    ("Image rejection over mismatch samples (dB)", "image_rejection_mismatch", 1),
    ("Conversion gain, I path (dB)", "iq_conversion_gain_i", 2),
    ("Conversion gain, Q path (dB)", "iq_conversion_gain_q", 2),
    ("IF tone, I path (MHz)", "iq_downconversion_i", 2),
    ("IF tone, Q path (MHz)", "iq_downconversion_q", 2),
    ("Quiescent power over mismatch samples (mW)", "iq_quiescent_power", 3),
    ("S11, worst from 400 to 406 MHz (dB)", "iq_s11", 2),
    ("Class-AB current ratio at -15 dBm (x)", "iq_class_ab_current", 3),
    ("Blocker gain change at -22 dBm, larger of I and Q (dB)", "iq_blocker_gain_change", 3),
    ("Blocker gain change over mismatch samples (dB)", "iq_blocker_gain_change_mismatch", 3),
)
# signoff/iq_mixer.limits.toml's one row
MIXER_ROW = "iq_mixer_image_rejection"

# Figures that no row judges, each at every corner: (what, bench, figure,
# decimals).
BENCH_FIGURES = (
    ("Image rejection referred to the RF port, Yd/Pd over Yi/Pi in magnitude (dB)", "irr", "port_irr_db", 1),
    ("Input loop tilt, vgs/vport at 383 over 403 MHz (dB)", "irr", "tilt_db", 2),
    ("I/Q gain ratio, Q over I of the desired tone (dB)", "irr", "gain_ratio_db", 3),
    ("I/Q phase error, the angle between I and Q less 90, desired tone (degrees)", "irr", "phase_error_deg", 2),
    ("Input loop resonance (MHz)", "iq_s11", "f_res_mhz", 1),
    ("Gate swing, vgs/vport at 403 MHz (x)", "iq_s11", "gate_swing", 2),
    ("Worst IF fall rate x 1 pF under the blocker (uA)", "iq_blocker", "fall_rate_ua", 1),
    ("Follower sink current (uA)", "iq_blocker", "sink_ua", 1),
)

# The lo25 bench's figures at the switch gates (no row; the aims of the
# architecture's I/Q budgets, section "The I/Q mixer drawn", and DR-7):
# (what, figure, decimals, aim, test of one value or None).
LO25_FIGURES = (
    ("Pulse width at mid-swing, LO0 (I+)", "width_0_ps", 1, "no aim of its own", None),
    ("Pulse width at mid-swing, LO90 (Q+)", "width_90_ps", 1, "no aim of its own", None),
    ("Pulse width at mid-swing, LO180 (I-)", "width_180_ps", 1, "no aim of its own", None),
    ("Pulse width at mid-swing, LO270 (Q-)", "width_270_ps", 1, "no aim of its own", None),
    ("I pulses' mean width less Q pulses' mean width", "iq_width_diff_ps", 3, "within 1 ps",
     lambda v: abs(v) <= 1),
    ("Worst gap over the four adjacent pairs, one pulse's fall less the next one's rise through "
     "mid-swing (+: both on, -: all four off)", "gap_ps", 2,
     "within 10 ps and not negative (no time with all four switches off)", lambda v: 0 <= v <= 10),
    ("Least gap of the four pairs", "gap_min_ps", 2, "not negative", lambda v: v >= 0),
    ("Greatest gap of the four pairs", "gap_max_ps", 2, "at most 10 ps", lambda v: v <= 10),
    ("Slowest rising edge at the four gates, 10-90 %", "rise_ps", 1, "at most 120 ps (DR-7)",
     lambda v: v <= 120),
    ("Slowest falling edge at the four gates, 10-90 %", "fall_ps", 1, "at most 120 ps (DR-7)",
     lambda v: v <= 120),
    ("Worst rising edge against its ideal quarter-period position after LO0's (+: late)",
     "edge_pos_ps", 2, "within 2 ps", lambda v: abs(v) <= 2),
)

# `make iq-skew`'s two runs (studies/iq_budgets.py): (folder, parameter,
# values, what a line says)
SKEW_RUNS = (("skew", "tskq_ps", (0, 7, 21), "Q phases {v:g} ps late (skew)"),
             ("duty", "dutyq_pct", (50, 49, 48), "Q phases' duty {v:g} %"))

# The pins of the I/Q mixer (ip/ramix_iq.spice), in its port order:
# direction and meaning. The section checks the order against the
# subcircuit line.
PINS = (
    ("RFIN", "input", "RF input: the gate side of the matching loop, from the RF port through the board's Lg"),
    ("SRC", "inout", "source of the transconductor Mgm: the board's degeneration inductor Ls to ground"),
    ("LOIP", "input", "LO, I positive phase, 0 degrees: CMOS level, 393 MHz, 50 %"),
    ("LOQP", "input", "LO, Q positive phase, 90 degrees (a quarter period after LOIP)"),
    ("LOIN", "input", "LO, I negative phase, 180 degrees"),
    ("LOQN", "input", "LO, Q negative phase, 270 degrees"),
    ("IFOUTIP", "output", "I path IF output, positive side: source follower, 10 MHz"),
    ("IFOUTIN", "output", "I path IF output, negative side"),
    ("IFOUTQP", "output", "Q path IF output, positive side"),
    ("IFOUTQN", "output", "Q path IF output, negative side"),
    ("IBIAS", "input", "bias reference: 10 uA into the pin (the mirror's nfet diode)"),
    ("VDD", "supply", "supply, 1.62 to 1.98 V"),
    ("VSS", "ground", "ground"),
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


@dataclass
class IqViews:
    """The drawn I/Q mixer's views that the section reads or references:
    its layout plot (`make layout-plot`), LEF and GDS (`make layout`); None
    takes the project's path under the section's root."""
    png: Path | None = None
    lef: Path | None = None
    gds: Path | None = None

    def at(self, root: Path) -> "IqViews":
        return IqViews(png=self.png or root / "doc/ramix_iq_layout.png",
                       lef=self.lef or root / "build/layout/ramix_iq.lef",
                       gds=self.gds or root / "build/layout/ramix_iq.gds")


# ---- reading -----------------------------------------------------------------

def netlist_body(text: str) -> list[str]:
    """A netlist's lines without its comments and blank lines."""
    return [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("*")]


class Netlists:
    """What the run folders may hold: the project's merged extraction, read
    once from the configuration's `extracted` file."""

    def __init__(self, merged: Path, root: Path):
        self.merged, self.root = merged, root
        self._body: list[str] | None = None

    def merged_body(self) -> list[str]:
        if self._body is None:
            p = need(self.merged, "run `make iq-netlist` (layout/merge_fingers.py writes it)")
            self._body = netlist_body(p.read_text(errors="replace"))
        return self._body


def iq_mark(folder: Path, nets: Netlists, want: str) -> str:
    """What a run folder simulated, from its cells.spice: MERGED when it is
    headed HEAD_PROJECT and holds the one flat subckt ramix_iq of the
    merged extraction, line for line; UNMERGED when headed HEAD_MAGIC with
    the one flat subckt ramix_iq. Anything else, or a mark other than WANT
    (what the run folder's configuration simulates), is an error: the I/Q
    blocks' schematics (a run made before the I/Q mixer was drawn, or with
    --schematic) would be mislabelled."""
    cells = need(folder / "cells.spice", "the bench's run folder holds no netlist")
    text = cells.read_text(errors="replace")
    heads = {ln.strip() for ln in text.splitlines() if ln.startswith("*")}
    subckts = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    mark = None
    for head, m in ((HEAD_PROJECT, MERGED), (HEAD_MAGIC, UNMERGED)):
        if head in heads:
            if subckts != [IQ]:
                raise DatasheetError(f"{cells}: headed {head!r} but holds the subckts "
                                     f"{' '.join(subckts) or 'none'}, not the one flat subckt {IQ}")
            mark = m
    if mark is None:
        what = ("the I/Q blocks' schematics (a run on the schematics)"
                if set(subckts) & {"ramix_quad", "ramix_lo25", "ramix_iq_core"}
                else f"the subckts {' '.join(subckts) or 'none'}")
        raise DatasheetError(f"{cells}: holds {what}, no extraction of the drawn I/Q mixer (headed "
                             f"{HEAD_PROJECT!r} or {HEAD_MAGIC!r}); the I/Q section marks its figures "
                             "extracted and would mislabel it")
    if mark == MERGED and netlist_body(text) != nets.merged_body():
        raise DatasheetError(f"{cells}: headed {HEAD_PROJECT!r} but its netlist is not "
                             f"{rel_to(nets.merged, nets.root)} as it stands (the layout rebuilt since "
                             "the run?); run it again")
    if mark != want:
        raise DatasheetError(f"{cells}: the netlist is {mark} ({MARKS[mark]}), where this run "
                             f"simulates {want}")
    return mark


def printed_figures(folder: Path) -> dict:
    """The "name = number" lines of a run folder's post.log and run.log (the
    post step's and the deck's own prints); post.log first. The last value
    printed under a name counts, as the sign-off reads it."""
    out: dict = {}
    for log in ("run.log", "post.log"):
        p = folder / log
        if not p.is_file():
            continue
        for ln in p.read_text(errors="replace").splitlines():
            m = FIGURE_LINE.match(ln)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def _rel(p: Path, base: Path) -> str:
    try:
        return p.relative_to(base).as_posix()
    except ValueError:
        return str(p)


def fnum(v: float, nd: int) -> str:
    return f"{v:.{nd}f}"


def row_cell(run: Run, row: dict, corner: str, nd: int) -> str:
    """A row's figure at one corner: the value, least to greatest over the
    samples, "not a corner of this row", or "missing" with its reason."""
    corners = row.get("corners") or (["tt"] if row.get("samples") else None)
    if corners is not None and corner not in corners:
        return "not a corner of this row"
    vals = run.values_of(row["name"])
    if not vals:
        return "missing: row not measured"
    if row.get("samples"):
        got = [v["value"] for v in vals if v["where"].startswith(f"{corner} sample ")]
        if not got:
            return f"missing: no sample at {corner} in values.csv"
        n = int(row["samples"])
        tail = f"{len(got)} samples" if len(got) == n else f"{len(got)} of {n} samples"
        if len(got) == 1:
            return f"{fnum(got[0], nd)} ({tail})"
        return f"{fnum(min(got), nd)} to {fnum(max(got), nd)} ({tail})"
    got = [v["value"] for v in vals if v["where"] == corner]
    if len(got) != 1:
        return (f"missing: no value at {corner} in values.csv" if not got
                else f"missing: {len(got)} values at {corner} in values.csv")
    return fnum(got[0], nd)


def row_judgement(run: Run, row: dict) -> tuple[str, str, str]:
    """(limit, worst at where, status) as signoff judged the row (table.md)."""
    about = row.get("about", row["name"])
    t = run.table.get(about)
    if t is None:
        miss = "missing: no line in spec/table.md"
        return miss, miss, miss
    limit = t["Limit"] or "missing: no limit in spec/table.md"
    if t["Worst"]:
        worst = f"{t['Worst']} at {t['Where']}"
    else:
        worst = f"missing: {t['Status'] or 'no worst in spec/table.md'}"
    return limit, worst, t["Status"] or "missing: no status in spec/table.md"


def bench_cell(run: Run, bench: str, corner: str, figure: str, nd: int, nets: Netlists) -> str:
    d = run.spec() / bench / corner
    if not d.is_dir():
        return f"missing: no run folder spec/{bench}/{corner}"
    iq_mark(d, nets, MERGED)
    figs = printed_figures(d)
    if figure not in figs:
        return f"missing: not printed in spec/{bench}/{corner} (post.log, run.log)"
    return fnum(figs[figure], nd)


def read_made(made: Path) -> dict:
    rec = {}
    for ln in made.read_text().splitlines():
        k, eq, v = ln.partition("=")
        if eq:
            rec[k.strip()] = v.strip()
    return rec


def lo25_source(run: Run | None, runs: Path) -> tuple[Path | None, str]:
    """(the folder that holds the lo25 bench's run folders spec/lo25/CORNER or
    None, the run it names or why it is missing): the whole run's own when
    it has them, else `make iq-lo25`'s."""
    if run is not None and (run.spec() / "lo25").is_dir():
        return run.folder, run.label
    sim = runs / LO25_SIM
    how = "run `make iq-lo25`"
    if not (sim / "spec" / "lo25").is_dir():
        return None, (f"missing: no run of bench lo25, neither in the whole run (spec/lo25) nor in "
                      f"{LO25_SIM}; {how}")
    made = sim / "made.txt"
    if not made.is_file():
        return None, (f"missing: {LO25_SIM} holds runs of bench lo25 but no made.txt, so the commit "
                      f"they ran on is unknown; {how}")
    rec = read_made(made)
    if not rec.get("commit") or not rec.get("date"):
        return None, f"missing: {made} records no commit or no date; {how}"
    commit = rec["commit"][:7] + (" with local changes" if rec.get("local_changes") == "yes" else "")
    return sim, (f"`make iq-lo25` (`signoff sim {CONFIG} lo25` at the four corners) of {rec['date']} "
                 f"on commit {commit}")


def stamp_of(folder: Path) -> dict | None:
    """A make target's stamp.json (studies/crossings.py run_stamped):
    command, exit, date, commit, dirty; None when there is none."""
    p = folder / "stamp.json"
    if not p.is_file():
        return None
    try:
        s = json.loads(p.read_text())
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{p}: not JSON: {err}") from None
    for k in ("command", "exit", "date", "commit"):
        if k not in s:
            raise DatasheetError(f"{p}: no {k}")
    return s


def stamp_label(s: dict) -> str:
    dirty = " with local changes" if s.get("dirty") else ""
    return f"`{s['command']}` of {s['date']} on commit {str(s['commit'])[:7]}{dirty}, exit {s['exit']}"


def run_figure(run: Run, key: str, nd: int) -> str:
    v = run.figures.get(key)
    if isinstance(v, dict):
        v = v.get("value")
    if not isinstance(v, (int, float)) or isinstance(v, bool):
        return f"missing: no figure {key} in report.json"
    return f"{v:.{nd}f}"


def run_check(run: Run, name: str) -> str:
    c = run.checks.get(name)
    if not isinstance(c, dict) or "status" not in c:
        return f"missing: no {name} check in report.json"
    items = c.get("items") or []
    text = "; ".join(f"{i.get('name', '')}: {i.get('text', '')}" for i in items if isinstance(i, dict))
    return f"{c['status']}: {text}" if text else str(c["status"])


# ---- the runs ------------------------------------------------------------------

def whole_run(runs: Path, root: Path, name: str, config: Path) -> tuple[Run | None, str]:
    """(the whole run of CONFIG in RUNS, or None with why it is missing)."""
    cfg = f"signoff/{name}.toml"
    rpath = runs / name / "report.json"
    if not config.is_file():
        return None, (f"{rel_to(config, root)} is not in this tree, and no run of it was read "
                      f"({rel_to(rpath, root)})")
    if not rpath.is_file():
        return None, (f"there is no whole run of {cfg}: {rel_to(rpath, root)} is missing; run "
                      f"`signoff run {cfg}`, then `make datasheet`")
    return load_run(runs, name, root), ""


def config_parts(config: Path, root: Path) -> tuple[list[str], dict, list[dict]]:
    """(corners, {row name: row}, [[cell]] entries) of a configuration."""
    try:
        got = gmid.config_entries(config, ("corner", "spec", "cell"), root=root)
    except gmid.ToolError as err:
        raise DatasheetError(str(err)) from None
    return ([c["name"] for c, _ in got["corner"]], {e["name"]: e for e, _ in got["spec"]},
            [c for c, _ in got["cell"]])


def merged_path(cells: list[dict], config: Path, root: Path) -> Path:
    """The `extracted` netlist of the cell ramix_iq in ramix_iq.toml: the
    section reads that run as of the merged extraction and nothing else."""
    got = [c for c in cells if c.get("name") == IQ]
    if len(got) != 1 or not got[0].get("extracted"):
        raise DatasheetError(f"{rel_to(config, root)}: no [[cell]] {IQ} with an extracted netlist "
                             f"({MERGED_NETLIST}); the I/Q section reads its runs as of that netlist")
    return root / got[0]["extracted"]


# ---- the section -------------------------------------------------------------

def head_lines() -> list[str]:
    legend = "; ".join(f"**{m}** ({MARKS[m]})" for m in MARKS)
    return [
        "## I/Q mode (ramix_iq), drawn and extracted", "",
        "ramix_iq is the quadrature mode of the architecture (section \"I/Q mode (ramix_iq), beyond "
        "the specification\"), for a low-IF receiver that rejects the image at 383 MHz: ramix's front "
        "end as it is (bias mirror, replica, class-AB transconductor), one four-phase switching quad "
        "(ramix_quad) on its drain, driven by 25 % pulses from ramix_lo25 (a NAND2 and an inverter a "
        "phase, from the four 50 % LO phases LOIP, LOQP, LOIN, LOQN), two IF load pairs (I and Q) "
        "and four IF followers. It is drawn (architecture, \"The I/Q mixer drawn\"; layout/top_iq.py "
        "places ramix_iq_core, ramix_lo25 under the quad and the four followers, and wires them), "
        "and no figure of this section is of its schematics. Each says where it comes from: "
        f"{legend}. Its rows are the project's own (signoff/ramix_iq.limits.toml and "
        "signoff/iq_mixer.limits.toml, not locked), at the four corners of ramix's locked limits. "
        "Each part names its run: a whole sign-off run by its report's date and the commit whose "
        "files it judged, a make target's run by its own record.", ""]


def rows_part(run: Run | None, why: str, config: Path, root: Path, nets: Netlists,
              corners: list[str], rows: dict) -> list[str]:
    """The rows of ramix_iq.toml and the figures that no row judges."""
    L = ["### Rows on the extracted I/Q mixer", ""]
    if run is None:
        return L + [f"**No figure of {CONFIG} is given: {why}.**", ""]
    unknown = [n for _, n, _ in ROWS if n not in rows]
    if unknown:
        raise DatasheetError(f"{rel_to(config, root)}: no row {', '.join(unknown)} (the I/Q "
                             "mode's rows)")
    extra = [n for n in rows if n not in {r for _, r, _ in ROWS}]
    for _, name, _ in ROWS:
        d = run.spec() / rows[name]["figure"].split(".")[0]
        if d.is_dir():
            for f in sorted(d.iterdir()):
                if f.is_dir():
                    iq_mark(f, nets, MERGED)

    head = ["Quantity", *corners, "Limit", "Worst", "Status", "Row"]
    lines = []
    for what, name, nd in ROWS:
        row = rows[name]
        limit, worst_, status = row_judgement(run, row)
        lines.append([what, *(row_cell(run, row, c, nd) for c in corners), limit, worst_, status,
                      f"{name} ({row['figure']})"])
    for name in extra:
        row = rows[name]
        limit, worst_, status = row_judgement(run, row)
        lines.append([row.get("about", name), *(row_cell(run, row, c, 3) for c in corners), limit,
                      worst_, status, f"{name} ({row['figure']})"])
    blines = [[what, *(bench_cell(run, bench, c, fig, nd, nets) for c in corners),
               f"{bench}.{fig}"] for what, bench, fig, nd in BENCH_FIGURES]

    L += [f"From {run.label} (signoff {run.version}, verdict {run.verdict}), every row and figure "
          f"**{MERGED}**: the run's one leaf is ramix_iq with {rel_to(nets.merged, root)} as its "
          "extracted netlist, which each run folder's cells.spice holds (headed "
          f"\"{HEAD_PROJECT[2:]}\"). Image rejection is "
          "that of the ideal IF combination Y = I + j s Q with the pins' sign, s = -1: with LOQP a "
          "quarter period after LOIP, IFOUTQ leads IFOUTI by 90 degrees for a tone above the LO, "
          "and Y = I - jQ selects it (ramix/post_iq.py, PIN_SIGN); the desired tone at 403 MHz and "
          "the image at 383 MHz each in its "
          "own transient, each run taken over its own I phasor (design review DR-21): "
          "IRR = 20 log10(|1 + j s Qd/Id| / |1 + j s Qi/Ii|), which with gain ratio g and phase "
          "error phi is 10 log[(1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)] "
          "(ramix/spectrum.py, image_rejection_db). It leaves out the input loop's tilt between "
          "383 and 403 MHz, printed apart below with the port-referred ratio. Gains are the "
          "differential IF voltage of each path over the RF port voltage. Over mismatch: least "
          "to greatest of the samples at each corner of the row.", ""]
    L += [f"Rows of {CONFIG}, each figure at each corner (spec/values.csv), its limit, worst and "
          f"status as signoff judged them (spec/table.md), **{MERGED}**:", ""]
    L += md_table(head, lines)
    L += ["", "Figures that no row judges, printed by the same run's benches at each corner "
              f"(post.log or the deck's log), **{MERGED}**, {run.short}:", ""]
    L += md_table(["Figure with no row", *corners, "Bench"], blines)
    return L + [""]


def mixer_part(run: Run | None, mixer: Run | None, why: str, mrows: dict, mconfig: Path,
               root: Path, corners: list[str], rows: dict, nets: Netlists) -> list[str]:
    """The drawn I/Q mixer's own run: its row beside ramix_iq.toml's
    image_rejection, its checks, area and wiring C."""
    L = ["### The drawn I/Q mixer's own run", ""]
    if mixer is not None:
        if MIXER_ROW not in mrows:
            raise DatasheetError(f"{rel_to(mconfig, root)}: no row {MIXER_ROW}")
        d = mixer.spec() / mrows[MIXER_ROW]["figure"].split(".")[0]
        if d.is_dir():
            for f in sorted(d.iterdir()):
                if f.is_dir():
                    iq_mark(f, nets, UNMERGED)
    short = (f"missing: no whole run of {MIXER_CONFIG}" if mconfig.is_file() else
             f"missing: {rel_to(mconfig, root)} is not in this tree")
    head = ["Image rejection, nominal, each netlist (dB)", *corners, "Limit", "Worst", "Status", "Run",
            "Netlist"]
    lines = []
    if run is not None and "image_rejection" in rows:
        row = rows["image_rejection"]
        lines.append([f"image_rejection ({row['figure']}) of {CONFIG}",
                      *(row_cell(run, row, c, 1) for c in corners), *row_judgement(run, row),
                      run.short, MERGED])
    else:
        m = f"missing: no whole run of {CONFIG}"
        lines.append([f"image_rejection of {CONFIG}", *([m] * (len(corners) + 4)), MERGED])
    if mixer is not None:
        row = mrows[MIXER_ROW]
        lines.append([f"{MIXER_ROW} ({row['figure']}) of {MIXER_CONFIG}",
                      *(row_cell(mixer, row, c, 1) for c in corners), *row_judgement(mixer, row),
                      mixer.short, UNMERGED])
    else:
        lines.append([f"{MIXER_ROW} of {MIXER_CONFIG}", *([short] * (len(corners) + 4)), UNMERGED])
    L += ["The one row of the drawn I/Q mixer alone (irr bench, nominal, at least 40 dB at every "
          f"corner: architecture, \"The I/Q mixer drawn\") runs on signoff's own extraction, "
          f"**{UNMERGED}**; the same figure of {CONFIG}'s rows runs on the merged one, "
          f"**{MERGED}** (design-notes 37: 169 MOS instances to 44, the same devices and every "
          "wiring C):", ""]
    L += md_table(head, lines)
    L += [""]
    if mixer is None:
        return L + [f"**No check, area or wiring C of the drawn I/Q mixer is given: {why}.**", ""]
    L += ["Its checks and measures, as that run judged them (report.json):", ""]
    L += md_table(["Cell", "Run", "DRC", "LVS", "LEF", "Area (um2)", "Extracted wiring (fF)"], [[
        "ramix_iq (I/Q mixer)", mixer.short, run_check(mixer, "drc"), run_check(mixer, "lvs"),
        run_check(mixer, "lef"),
        f"{run_figure(mixer, 'ramix_iq.area_um2', 0)} (ramix_iq.area_um2, **{LAYOUT}**)",
        f"{run_figure(mixer, 'ramix_iq.wiring_fF', 0)} (ramix_iq.wiring_fF, **{UNMERGED}**)"]])
    return L + [""]


def layout_part(views: IqViews, mixer: Run | None, root: Path, out: Path) -> list[str]:
    """The layout plot, the LEF's pin table against the subcircuit's ports,
    and the views an integrator takes."""
    L = ["### Layout, pins and views", ""]
    ports = pins.subckt_ports(root, IQ, "the I/Q mixer's netlist")
    if ports != [n for n, _, _ in PINS]:
        raise DatasheetError(f"{root / 'ip/ramix_iq.spice'}: ports {' '.join(ports)} differ from the "
                             "I/Q section's pin table")
    if views.png.is_file():
        size = views.png.stat().st_size
        if size > MAX_PNG:
            raise DatasheetError(f"{views.png}: {size} bytes, over the {MAX_PNG} of a datasheet plot")
        up = Path(os.path.relpath(views.png, out)).as_posix()
        L += [f"![ramix_iq as drawn]({up})", "",
              f"The I/Q mixer as drawn (**{LAYOUT}**; {up}, `make layout-plot` from "
              f"{rel_to(views.gds, root)}): ramix_iq_core at the origin, ramix_lo25 under the quad, "
              "the four followers in the core's north-east corner, the IF lines up the east margin "
              "between VSS shields.", ""]
    else:
        L += [f"**Layout plot missing: {rel_to(views.png, root)} is not there; run `make "
              "layout-plot`.**", ""]
    L += ["Ports of the subcircuit `ramix_iq` (ip/ramix_iq.spice), in order:", ""]
    L += md_table(["Pin", "Direction", "Meaning"], PINS)
    L += [""]
    lef_note = ""
    if not views.lef.is_file():
        L += [f"**Pin table missing: {rel_to(views.lef, root)} is not there; "
              f"{pins.IQ_LEF_HOW}.**", ""]
        lef = None
    else:
        lef = pins.read_lef(views.lef, IQ, pins.IQ_LEF_HOW)
        pins.check_lef_pins(lef, ports, IQ, pins.IQ_LEF_HOW)
        if mixer is not None:
            h = mixer.input_hash(views.lef, root)
            lef_note = f"the LEF that {mixer.short} checked (sha256 {h[:16]}...)"
        else:
            lef_note = (f"the LEF as `make layout` built it; no whole run of {MIXER_CONFIG} checked "
                        "it")
        x0, y0, x1, y1 = lef.box
        L += [f"Pins of the LEF ({rel_to(lef.path, root)}, MACRO {lef.macro}, SIZE {lef.size[0]:g} by "
              f"{lef.size[1]:g} um, ORIGIN {lef.origin[0]:g} {lef.origin[1]:g}: the cell spans "
              f"({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) in the coordinates of the LEF and the GDS), "
              f"**{LAYOUT}**, {lef_note}. Each pin's edge is the side of the cell that its "
              "rectangle reaches.", ""]
        L += md_table(["Pin", "Direction", "Layer", "Rectangle (um)", "Width x height (um)", "Edge"],
                      pins.pin_lines(lef, ports, PINS))
        L += [""]
    sym = pins.symbol_pins(root, IQ)
    if sym != ports:
        raise DatasheetError(f"{root / 'ip/ramix_iq.sym'}: pins {' '.join(sym) or 'none'} differ from "
                             f"the ports of .subckt ramix_iq ({' '.join(ports)})")
    gds = (f"checked by {mixer.short} (sha256 {mixer.input_hash(views.gds, root)[:16]}...)"
           if mixer is not None and views.gds.is_file() else
           "missing: not built; run `make layout`" if not views.gds.is_file() else
           f"not checked by a whole run of {MIXER_CONFIG}")
    L += ["What an integrator takes for the I/Q mixer:", ""]
    L += md_table(["View", "Files", "Made by", "What it is"], [
        ("Layout (GDS)", f"{rel_to(views.gds, root)}, top cell ramix_iq",
         "`make layout` (layout/top_iq.py; not committed)", f"the I/Q mixer drawn; {gds}"),
        ("Abstract (LEF)", rel_to(views.lef, root),
         "`make layout` (Magic's `lef write -hide` from the GDS, layout/lef.py; not committed)",
         (f"MACRO {lef.macro}, SIZE {lef.size[0]:g} by {lef.size[1]:g} um, {len(lef.pins)} pins "
          f"(table above); {lef_note}") if lef else "missing: not built; run `make layout`"),
        ("Schematic symbol", "ip/ramix_iq.sym", "committed (xschem)",
         f"pins in the order of .subckt ramix_iq ({' '.join(sym)})"),
        ("Transistor netlist", "ip/ramix_iq.spice and its block files (signoff/iq_mixer.toml's "
         "cell ramix_iq)", "committed", "the LVS reference of the I/Q mixer; SKY130 devices"),
        ("Extracted netlists", f"build/layout/extracted/ramix_iq.spice; {MERGED_NETLIST}",
         "`make iq-netlist` (`signoff extract signoff/iq_mixer.toml ramix_iq`, then "
         "layout/merge_fingers.py; not committed)",
         "signoff's extraction, flat, C only, in the port order of .subckt ramix_iq, and the same "
         "with its parallel fingers merged (the netlist of signoff/ramix_iq.toml's rows)"),
    ])
    return L + [""]


def lo25_part(run: Run | None, runs: Path, corners: list[str], nets: Netlists,
              root: Path) -> list[str]:
    L = ["### The 25 % LO pulses at the switch gates", "",
         f"Bench lo25 (benches/lo25.sp, ramix/pulses.py) on the whole I/Q mixer, **{MERGED}**, RF "
         "off, the bench LO ideal in quadrature; no row, the aims of the architecture's I/Q budgets "
         "(section \"The I/Q mixer drawn\") and DR-7:", ""]
    base, label = lo25_source(run, runs)
    if base is None:
        return L + [f"**{label}.**", ""]
    figs, cells = {}, {}
    for c in corners:
        d = base / "spec" / "lo25" / c
        if not d.is_dir():
            cells[c] = f"missing: no run folder {_rel(d, runs)}"
            continue
        iq_mark(d, nets, MERGED)
        figs[c] = printed_figures(d)
    lines = []
    for what, f, nd, aim, test in LO25_FIGURES:
        vals = []
        for c in corners:
            if c in cells:
                vals.append(cells[c])
            elif f not in figs[c]:
                vals.append(f"missing: not printed in {_rel(base / 'spec/lo25' / c, runs)} "
                            "(post.log, run.log)")
            else:
                vals.append(fnum(figs[c][f], nd))
        if test is None:
            judged = "no aim"
        else:
            got = {c: figs[c][f] for c in corners if c in figs and f in figs[c]}
            missed = [f"{c} ({fnum(v, nd)})" for c, v in got.items() if not test(v)]
            lack = [c for c in corners if c not in got]
            judged = (f"missed at {', '.join(missed)}" if missed else
                      "met at every corner" if not lack else
                      f"met where given; not judged at {', '.join(lack)} (missing)")
        lines.append([what, *vals, aim, judged, f"lo25.{f}"])
    L += [f"From {label}.", ""]
    L += md_table(["At the switch gates (ps)", *corners, "Aim", "Against the aim", "Bench"], lines)
    return L + [""]


def skew_part(budgets: Path, nets: Netlists, root: Path) -> list[str]:
    """`make iq-skew`'s table: image rejection against the integrator's LO."""
    L = ["### The LO the integrator must supply", "",
         "The bench LO of the sign-off is ideal in quadrature. Image rejection at tt, nominal, with "
         "the bench's Q phases (LOQP, LOQN) late by a skew, or with their duty moved, the I phases "
         f"left ideal (bench iq_skew, the irr bench's two runs; **{MERGED}**). Each 25 % pulse is "
         "the overlap of two 50 % phases, so either error becomes a difference between the I and "
         "Q pulses (architecture, \"The I/Q mixer drawn\"); the record is doc/iq_skew.md "
         "(studies/iq_budgets.py skew).", ""]
    lines, named = [], []
    for folder, param, values, what in SKEW_RUNS:
        d = budgets / folder
        s = stamp_of(d)
        if s is None:
            why = f"missing: no run in {rel_to(d, root)} (no stamp.json); run `make iq-skew`"
            lines += [[what.format(v=v), why, why, why, folder] for v in values]
            continue
        named.append(f"- {folder}: {stamp_label(s)} ({rel_to(d, root)}).")
        if s["exit"] != 0:
            why = f"missing: the run in {rel_to(d, root)} exited {s['exit']} (see its sim.log)"
            lines += [[what.format(v=v), why, why, why, folder] for v in values]
            continue
        for v in values:
            rd = d / "spec" / "iq_skew" / f"tt_{param}_{float(v)}"
            if not rd.is_dir():
                why = f"missing: no run folder {_rel(rd, budgets)}"
                lines.append([what.format(v=v), why, why, why, folder])
                continue
            iq_mark(rd, nets, MERGED)
            figs = printed_figures(rd)
            cells = []
            for f, fmt in (("irr_db", "{:.1f}"), ("gain_ratio_db", "{:+.3f}"),
                           ("phase_error_deg", "{:+.2f}")):
                cells.append(fmt.format(figs[f]) if f in figs else
                             f"missing: not printed in {_rel(rd, budgets)}/post.log")
            lines.append([what.format(v=v), *cells, folder])
    L += md_table(["LO error", "Image rejection (dB)", "Q/I gain ratio (dB)", "Phase error (degrees)",
                   "Run"], lines)
    if named:
        L += ["", "Runs (their stamp.json):", ""] + named
    return L + [""]


def section(runs: Path, root: Path = ROOT, config: Path | None = None,
            views: IqViews | None = None, mixer_config: Path | None = None,
            out: Path | None = None, budgets: Path | None = None) -> list[str]:
    """The I/Q section's markdown lines, from the whole runs of
    signoff/ramix_iq.toml and signoff/iq_mixer.toml in RUNS, `make
    iq-lo25`'s run there, `make iq-skew`'s runs in BUDGETS (default
    RUNS/../iq_budgets) and the drawn I/Q mixer's views. OUT is the folder of
    the datasheet (default ROOT/doc), from which the layout plot is linked."""
    config = config or root / CONFIG
    mixer_config = mixer_config or root / MIXER_CONFIG
    views = (views or IqViews()).at(root)
    out = out or root / "doc"
    budgets = budgets or runs.parent / "iq_budgets"

    run, why = whole_run(runs, root, IQ, config)
    corners, rows = ["tt", "ss_cold", "ss_hot", "ff_cold"], {}
    nets = Netlists(root / MERGED_NETLIST, root)
    if config.is_file():
        corners, rows, cells = config_parts(config, root)
        nets = Netlists(merged_path(cells, config, root), root)
    mixer, mwhy = whole_run(runs, root, IQ_MIXER, mixer_config)
    mrows = config_parts(mixer_config, root)[1] if mixer_config.is_file() else {}

    L = head_lines()
    L += rows_part(run, why, config, root, nets, corners, rows)
    L += mixer_part(run, mixer, mwhy, mrows, mixer_config, root, corners, rows, nets)
    L += layout_part(views, mixer, root, out)
    L += lo25_part(run, runs, corners, nets, root)
    L += skew_part(budgets, nets, root)
    return L
