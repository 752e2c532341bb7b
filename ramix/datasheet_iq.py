"""The I/Q mode's section of the generated datasheet (doc/datasheet.md).

ramix/datasheet.py calls section() after ramix's own sections. It reads, as
it reads ramix's runs and never simulating:

- build/signoff/ramix_iq/, left by `signoff run signoff/ramix_iq.toml`:
  report.json (verdict, version, the sha256 of each input: its date and
  commit as for ramix's runs), spec/table.md (each row's limit, worst,
  where and status as signoff judged them) and spec/values.csv (each row's
  figure at each corner and sample);
- each bench's run folders of that run, spec/BENCH/CORNER[_sample_N]/:
  cells.spice (what was simulated: every I/Q figure is of the leaf blocks'
  transistor schematics, marked "schematic") and the figures that no row
  judges, printed as "name = number" in post.log or in the deck's run.log
  (irr: tilt_db, port_irr_db, gain_ratio_db, phase_error_deg; iq_s11:
  f_res_mhz, gate_swing; iq_blocker: fall_rate_ua, sink_ua);
- the lo25 bench at ss_cold (it has no row): the whole run's own folder
  spec/lo25/ss_cold when the run holds one, else
  build/signoff/ramix_iq.sim.lo25/spec/lo25/ss_cold with its made.txt (the
  commit and date of `make iq-lo25`).

A whole run that is there but partial, unreadable or made from other
sources is an error, as for ramix's runs. A run that is not there at all
gives a section that says so and gives no figure. Within a run, a figure
that is not there (a row not measured, a corner with no value, a bench
figure not printed, a run folder missing) reads "missing" with the reason,
never a blank.
"""
from __future__ import annotations

import re
from pathlib import Path

from ramix import gmid
from ramix.runs import ROOT, DatasheetError, Run, load_run, md_table, need, rel_to

IQ = "ramix_iq"
CONFIG = f"signoff/{IQ}.toml"
LO25_SIM = f"{IQ}.sim.lo25"
LO25_CORNER = "ss_cold"
MARK = "schematic"
# the front end's C from signoff's extraction of ramix_core, carried by the
# I/Q top as estimated wire loads until it is drawn (design review DR-18)
WIRE_LOADS = "G-SRC 81 fF, G-VSS 36 fF, RFIN-VSS 125 fF, RFIN-G 683 fF"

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

# The lo25 bench's figures at the switch gates (no row; aims of the
# architecture's I/Q budget, recorded in the design notes).
LO25_FIGURES = (
    ("Pulse width at mid-swing, LO0 (I+)", "width_0_ps", 1, ""),
    ("Pulse width at mid-swing, LO90 (Q+)", "width_90_ps", 1, ""),
    ("Pulse width at mid-swing, LO180 (I-)", "width_180_ps", 1, ""),
    ("Pulse width at mid-swing, LO270 (Q-)", "width_270_ps", 1, ""),
    ("I pulses' mean width less Q pulses' mean width", "iq_width_diff_ps", 2, "within 1 ps"),
    ("Worst gap, one pulse's fall less the next one's rise, through mid-swing",
     "gap_ps", 1, "within 10 ps"),
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


# ---- reading -----------------------------------------------------------------

def iq_mark(folder: Path) -> str:
    """What a run folder simulated, from its cells.spice: 'schematic' when it
    holds the I/Q blocks' transistor schematics and nothing extracted. The I/Q
    mode is not drawn; an extracted netlist there is an error (this section
    would mislabel it)."""
    cells = need(folder / "cells.spice", "the bench's run folder holds no netlist")
    text = cells.read_text(errors="replace")
    if re.search(r"^\*.*extracted by Magic", text, re.M):
        raise DatasheetError(f"{cells}: holds a netlist extracted by Magic; the I/Q section "
                                "marks its figures schematic and knows no drawn ramix_iq")
    subckts = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    if not subckts & {"ramix_quad", "ramix_lo25"}:
        raise DatasheetError(f"{cells}: holds no schematic of ramix_quad or ramix_lo25")
    return MARK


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


def bench_cell(run: Run, bench: str, corner: str, figure: str, nd: int, marks: set) -> str:
    d = run.spec() / bench / corner
    if not d.is_dir():
        return f"missing: no run folder spec/{bench}/{corner}"
    marks.add(iq_mark(d))
    figs = printed_figures(d)
    if figure not in figs:
        return f"missing: not printed in spec/{bench}/{corner} (post.log, run.log)"
    return fnum(figs[figure], nd)


def lo25_source(run: Run, runs: Path) -> tuple[Path | None, str]:
    """(the lo25 run folder at ss_cold or None, the run it names or why it is missing)."""
    own = run.spec() / "lo25" / LO25_CORNER
    if own.is_dir():
        return own, run.label
    sim = runs / LO25_SIM
    folder = sim / "spec" / "lo25" / LO25_CORNER
    how = "run `make iq-lo25`"
    if not folder.is_dir():
        return None, (f"missing: no run of bench lo25 at {LO25_CORNER}, neither in the whole run "
                      f"(spec/lo25/{LO25_CORNER}) nor in {LO25_SIM}; {how}")
    made = sim / "made.txt"
    if not made.is_file():
        return None, (f"missing: {LO25_SIM} holds a run at {LO25_CORNER} but no made.txt, so the "
                      f"commit it ran on is unknown; {how}")
    rec = {}
    for ln in made.read_text().splitlines():
        k, eq, v = ln.partition("=")
        if eq:
            rec[k.strip()] = v.strip()
    if not rec.get("commit") or not rec.get("date"):
        return None, f"missing: {made} records no commit or no date; {how}"
    commit = rec["commit"][:7] + (" with local changes" if rec.get("local_changes") == "yes" else "")
    return folder, (f"`make iq-lo25` (`signoff sim {CONFIG} lo25`) of {rec['date']} on commit "
                    f"{commit}")


# ---- the section -------------------------------------------------------------

def head_lines() -> list[str]:
    return [
        "## I/Q mode (ramix_iq), schematic", "",
        "ramix_iq is the quadrature mode of the architecture (section \"I/Q mode (ramix_iq), beyond "
        "the specification\"), for a low-IF receiver that rejects the image at 383 MHz: ramix's front "
        "end as it is (bias mirror, replica, class-AB transconductor), one four-phase switching quad "
        "(ramix_quad) on its drain, driven by 25 % pulses from ramix_lo25 (a NAND2 and an inverter a "
        "phase, from the four 50 % LO phases LOIP, LOQP, LOIN, LOQN), two IF load pairs (I and Q) "
        "and four IF followers. Ports of `ramix_iq`: RFIN SRC LOIP LOQP LOIN LOQN IFOUTIP IFOUTIN "
        "IFOUTQP IFOUTQN IBIAS VDD VSS. It is not drawn: every figure of this section is "
        f"**{MARK}**: every leaf block from its transistor schematic, with the front end's C from "
        f"signoff's extraction of ramix_core as estimated wire loads ({WIRE_LOADS}). Its rows are the "
        "project's own (signoff/ramix_iq.limits.toml, not locked), at the four corners of ramix's "
        "locked limits.", ""]


def absent_lines(runs: Path, root: Path, config: Path) -> list[str] | None:
    """The section's text when there is no whole run to read, else None."""
    rpath = runs / IQ / "report.json"
    if not config.is_file():
        why = (f"{rel_to(config, root)} is not in this tree, and no run of it was read "
               f"({rel_to(rpath, root)})")
    elif not rpath.is_file():
        why = (f"there is no whole run of {CONFIG}: {rel_to(rpath, root)} is missing. Run "
               f"`signoff run {CONFIG}`, then `make datasheet`")
    else:
        return None
    return head_lines() + [f"**No I/Q figure is given: {why}.**", ""]


def section(runs: Path, root: Path = ROOT, config: Path | None = None) -> list[str]:
    """The I/Q section's markdown lines, from the whole run of signoff/ramix_iq.toml
    in RUNS (and the lo25 bench's run)."""
    config = config or root / CONFIG
    absent = absent_lines(runs, root, config)
    if absent is not None:
        return absent
    run = load_run(runs, IQ, root)
    try:
        got = gmid.config_entries(config, ("corner", "spec"), root=root)
        corners = [c["name"] for c, _ in got["corner"]]
        entries = got["spec"]
    except gmid.ToolError as err:
        raise DatasheetError(str(err)) from None
    rows = {e["name"]: e for e, _ in entries}
    unknown = [n for _, n, _ in ROWS if n not in rows]
    if unknown:
        raise DatasheetError(f"{rel_to(config, root)}: no row {', '.join(unknown)} (the I/Q "
                                "mode's rows)")
    extra = [n for n in rows if n not in {r for _, r, _ in ROWS}]

    marks: set = set()
    for _, name, _ in ROWS:
        bench = rows[name]["figure"].split(".")[0]
        d = run.spec() / bench
        if d.is_dir():
            marks |= {iq_mark(f) for f in sorted(d.iterdir()) if f.is_dir()}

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

    blines = [[what, *(bench_cell(run, bench, c, fig, nd, marks) for c in corners),
               f"{bench}.{fig}"] for what, bench, fig, nd in BENCH_FIGURES]

    lo_dir, lo_run = lo25_source(run, runs)
    if lo_dir is not None:
        marks.add(iq_mark(lo_dir))
        figs = printed_figures(lo_dir)
        lolines = [[what, fnum(figs[f], nd) if f in figs else
                    f"missing: not printed in {_rel(lo_dir, runs)} (post.log, run.log)",
                    aim or "no aim of its own", f"lo25.{f}"] for what, f, nd, aim in LO25_FIGURES]
    if marks - {MARK}:
        raise DatasheetError(f"I/Q runs marked {', '.join(sorted(marks - {MARK}))}")

    L = head_lines()
    L += [f"From {run.label} (signoff {run.version}, verdict {run.verdict}). Image rejection is "
          "that of the ideal IF combination Y = I + j s Q with the pins' sign, s = -1: with LOQP a "
          "quarter period after LOIP, IFOUTQ leads IFOUTI by 90 degrees for a tone above the LO, "
          "and Y = I - jQ selects it (ramix/post_iq.py, PIN_SIGN); the desired tone at 403 MHz and the image at 383 MHz each in its "
          "own transient, each run taken over its own I phasor (design review DR-21): "
          "IRR = 20 log10(|1 + j s Qd/Id| / |1 + j s Qi/Ii|), which with gain ratio g and phase "
          "error phi is 10 log[(1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)] "
          "(ramix/spectrum.py, image_rejection_db). It leaves out the input loop's tilt between "
          "383 and 403 MHz, printed apart below with the port-referred ratio. Gains are the "
          "differential IF voltage of each path over the RF port voltage. Over mismatch: least "
          "to greatest of the samples at each corner of the row.", ""]
    L += [f"Rows of {CONFIG}, each figure at each corner (spec/values.csv), its limit, worst and "
          "status as signoff judged them (spec/table.md), **schematic**:", ""]
    L += md_table(head, lines)
    L += ["", "Figures that no row judges, printed by the same run's benches at each corner "
              f"(post.log or the deck's log), **schematic**, {run.short}:", ""]
    L += md_table(["Figure with no row", *corners, "Bench"], blines)
    L += ["", f"The 25 % LO pulses at the switch gates at {LO25_CORNER} (bench lo25, ramix_lo25 "
              "into ramix_quad; no row, aims of the I/Q budget), **schematic**:", ""]
    if lo_dir is None:
        L += [f"**{lo_run}.**"]
    else:
        L += [f"From {lo_run}.", ""]
        L += md_table(["At the switch gates", f"{LO25_CORNER} (ps)", "Aim", "Bench"], lolines)
    L += [""]
    return L
