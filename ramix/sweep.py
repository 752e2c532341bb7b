"""The transistor power sweep and its 1 dB compression point.

`python -m ramix.sweep p1db` reads the runs that `make p1db` left (one run of
benches/p1db.sp per corner and power, `signoff sim ... --at prf=...`, each
with a post.log of "name = number" lines), finds each corner's input 1 dB
compression point and writes doc/p1db.md (generated; the record of the
sweep, failures too). `python -m ramix.sweep blocker` does the same for
`make blocker-sweep` (doc/blocker_sweep.md), and records in the sweep's
folder (build/signoff/ramix.sim.blocker/made.txt) the commit and date of its
runs, which the datasheet (ramix/datasheet.py) names beside its curve. A
missing run, an unparsed line or a sweep that never falls 1 dB is reported
as such, never as a figure.

Each record says what its runs simulated, read from the cells file that
signoff wrote into every run folder (cells.spice: a cell extracted from its
layout is headed "NAME, extracted by Magic"), and names the runs: the
command, the time the last run finished and the commit the record was
written on. Runs that simulated different netlists, or a run folder without
its cells file, are an error.
"""
import datetime
import pathlib
import re
import subprocess
import sys

import numpy as np

RUNS = pathlib.Path("build/signoff/ramix.sim.p1db/spec/p1db")
RECORD = pathlib.Path("doc/p1db.md")
BLOCKER_RUNS = pathlib.Path("build/signoff/ramix.sim.blocker/spec/blocker")
BLOCKER_RECORD = pathlib.Path("doc/blocker_sweep.md")


class SweepError(ValueError):
    pass


def p1db(p_dbm, gain_db, ref=None):
    """Input power where the gain first falls 1 dB below the small-signal gain.

    p_dbm ascending; ref is the small-signal gain (default: the gain at the
    lowest power). The gain may expand first (the class-AB stage does): the
    point is the first fall through ref - 1 dB, by linear interpolation in dB
    between the two points that bracket it."""
    p = np.asarray(p_dbm, float)
    g = np.asarray(gain_db, float)
    if p.size < 3 or p.size != g.size or not np.all(np.isfinite(p)) or not np.all(np.isfinite(g)):
        raise SweepError("a sweep needs three or more finite points of power and gain")
    if np.any(np.diff(p) <= 0):
        raise SweepError("powers must be strictly ascending")
    target = (g[0] if ref is None else ref) - 1.0
    below = np.nonzero(g < target)[0]
    if below.size == 0:
        raise SweepError(f"the gain never falls 1 dB below {target + 1:.3f} dB up to {p[-1]:g} dBm")
    k = below[0]
    if k == 0:
        raise SweepError("the gain at the lowest power is already 1 dB down")
    return p[k - 1] + (target - g[k - 1]) * (p[k] - p[k - 1]) / (g[k] - g[k - 1])


def read_runs(root=RUNS, param="prf"):
    """{corner: [(level, {name: value})]} from each run folder's post.log."""
    if not root.is_dir():
        raise SweepError(f"no runs in {root}: run the make target first")
    out = {}
    for d in sorted(root.iterdir()):
        m = re.fullmatch(rf"(\w+?)_{param}_(-?[\d.]+)", d.name)
        if not m:
            raise SweepError(f"unexpected run folder {d}")
        log = d / "post.log"
        if not log.exists():
            raise SweepError(f"{d}: no post.log (the run failed)")
        figs = {}
        for line in log.read_text().splitlines():
            k, sep, v = line.partition("=")
            if not sep:
                raise SweepError(f"{log}: unparsed line {line!r}")
            figs[k.strip()] = float(v)
        out.setdefault(m.group(1), []).append((float(m.group(2)), figs))
    return {c: sorted(v, key=lambda r: r[0]) for c, v in out.items()}


def cell_kinds(text):
    """((cell, how), ...) from a signoff cells file, in its order: how is
    "extracted, C only", "extracted, R and C" or "schematic". Each cell is a
    comment line "* NAME" or "* NAME, extracted by Magic" over its .subckt."""
    out, name, how, lines = [], None, None, text.splitlines()
    for prev, line in zip([""] + lines, lines):
        words = line.split()
        if words[:1] == [".subckt"]:
            m = re.fullmatch(r"\*\s*(\S+?)(, extracted by Magic)?\s*", prev)
            if not m or m.group(1) != words[1]:
                raise SweepError(f"cells file: .subckt {words[1]} has no heading that says what it is")
            name, how = words[1], "extracted" if m.group(2) else "schematic"
            wiring_r = False
        elif words[:1] == [".ends"] and name:
            if how == "extracted":
                how += ", R and C" if wiring_r else ", C only"
            out.append((name, how))
            name = None
        elif name and words and words[0][0] in "Rr":
            wiring_r = True
    if not out or name:
        raise SweepError("cells file: no whole .subckt in it")
    return tuple(out)


def simulated(root):
    """What the runs under root simulated, as words for a record."""
    kinds = set()
    for d in sorted(root.iterdir()):
        cells = d / "cells.spice"
        if not cells.exists():
            raise SweepError(f"{d}: no cells.spice: what the run simulated is unknown")
        kinds.add(cell_kinds(cells.read_text()))
    if len(kinds) != 1:
        raise SweepError(f"the runs in {root} simulated different netlists: {sorted(kinds)}")
    cells = kinds.pop()
    drawn = [c for c, how in cells if how.startswith("extracted")]
    rest = [c for c, how in cells if how == "schematic"]
    if not drawn:
        return f"on transistor schematics alone ({', '.join(rest)})"
    parasitics = {"extracted, C only": "wiring capacitance only", "extracted, R and C": "wiring R and C"}
    words = "; ".join(f"{c} extracted from its layout by Magic ({parasitics[how]})"
                      for c, how in cells if how.startswith("extracted"))
    return words + (f"; {', '.join(rest)} transistor schematics" if rest else "")


def stamp(root, command):
    """The line that names the runs: command, when the last finished, commit."""
    logs = list(root.glob("*/post.log"))
    if not logs:
        raise SweepError(f"no post.log under {root}")
    done = datetime.datetime.fromtimestamp(max(p.stat().st_mtime for p in logs), datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise SweepError(f"cannot read the commit: {err}") from err
    state = "with uncommitted changes" if dirty else "clean"
    return (f"Runs: {command}, {len(logs)} runs, the last finished "
            f"{done:%Y-%m-%d %H:%M} UTC; record written on commit {commit} (worktree {state}).")


def levels(runs):
    """The levels of a sweep, with commas."""
    return ", ".join(f"{x:g}" for x in sorted({lvl for rows in runs.values() for lvl, _ in rows}))


def blocker_sweep():
    """doc/blocker_sweep.md from `make blocker-sweep` (design review DR-2): the
    change of the desired gain against the blocker's level; a third-order
    cause grows 2 x (6 dB) for each 3 dB of blocker."""
    runs = read_runs(BLOCKER_RUNS, "pblk")
    what = simulated(BLOCKER_RUNS)
    command = (f"`make blocker-sweep` (`signoff sim signoff/ramix.toml blocker`, corners "
               f"{', '.join(sorted(runs))}, pblk = {levels(runs)} dBm)")
    lines = ["# ramix: blocker sweep (generated)", "",
             "Generated by `make blocker-sweep` (ramix/sweep.py) from runs of",
             f"benches/blocker.sp through `signoff sim`: {what}.",
             "The desired -40 dBm tone at 403 MHz, the blocker at 413 MHz at each",
             "level, the change of the desired gain (magnitude, averaged over",
             "blocker phases 0 and 180 degrees) at the IF output and at the",
             "core's IF nodes. Design review DR-2 aims at <= 0.5 dB at -22 dBm.", "",
             stamp(BLOCKER_RUNS, command), ""]
    for corner, rows in runs.items():
        lines += [f"## {corner}", "",
                  "| blocker (dBm) | change at IF output (dB) | at IF nodes (dB) | IM2 (dBc) |",
                  "|---|---|---|---|"]
        for lvl, f in rows:
            if "gain_change_db" not in f:
                raise SweepError(f"{corner} at {lvl:g} dBm: no gain_change_db")
            lines.append(f"| {lvl:g} | {f['gain_change_db']:.3f} | "
                         f"{f.get('gain_change_if_db', float('nan')):.3f} | "
                         f"{f.get('im2_dbc', float('nan')):.1f} |")
            print(f"{corner} blocker {lvl:g} dBm: change {f['gain_change_db']:.3f} dB")
        lines.append("")
    BLOCKER_RECORD.write_text("\n".join(lines))
    return 0


def record_run(folder, root=pathlib.Path(".")):
    """FOLDER/made.txt: the commit that a `signoff sim` sweep ran on (signoff
    sim records none) and the date of its runs (the newest post.log), so a
    figure made from it can name its run. Written by the sweep's make target
    right after the sweep, from the same tree."""
    folder = pathlib.Path(folder)
    logs = sorted(folder.glob("spec/*/*/post.log"))
    if not logs:
        raise SweepError(f"no runs in {folder}: run the make target first")
    git = ["git", "-C", str(root)]
    sha = subprocess.run(git + ["rev-parse", "HEAD"], capture_output=True, text=True)
    if sha.returncode != 0 or not sha.stdout.strip():
        raise SweepError(f"git rev-parse HEAD failed: {sha.stderr.strip()}")
    dirty = subprocess.run(git + ["status", "--porcelain", "--", "ip", "benches", "signoff", "ramix",
                                  "layout", "Makefile"], capture_output=True, text=True)
    if dirty.returncode != 0:
        raise SweepError(f"git status failed: {dirty.stderr.strip()}")
    when = datetime.datetime.fromtimestamp(max(p.stat().st_mtime for p in logs), datetime.timezone.utc)
    (folder / "made.txt").write_text(
        f"commit = {sha.stdout.strip()}\n"
        f"local_changes = {'yes' if dirty.stdout.strip() else 'no'}\n"
        f"date = {when:%Y-%m-%d %H:%M} UTC\n")


def main(argv):
    if argv == ["blocker"]:
        try:
            record_run(BLOCKER_RUNS.parent.parent)
            return blocker_sweep()
        except (SweepError, ValueError) as e:
            print(f"error: {e}", file=sys.stderr)
            return 1
    if argv != ["p1db"]:
        print("usage: python -m ramix.sweep {p1db,blocker}", file=sys.stderr)
        return 2
    try:
        runs = read_runs()
        what = simulated(RUNS)
        command = (f"`make p1db` (`signoff sim signoff/ramix.toml p1db`, corners "
                   f"{', '.join(sorted(runs))}, prf = {levels(runs)} dBm)")
        ran = stamp(RUNS, command)
    except (SweepError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    lines = ["# ramix: transistor power sweep (generated)", "",
             "Generated by `make p1db` (ramix/sweep.py) from runs of benches/p1db.sp",
             f"through `signoff sim`: {what}. Gain from the RF port",
             "voltage to the differential IF output; IF common mode at the core's IF",
             "nodes; lowest follower output. Records failures too.", "", ran, ""]
    status = 0
    for corner, rows in runs.items():
        p = [r[0] for r in rows]
        g = [r[1].get("gain_db", float("nan")) for r in rows]
        try:
            res = f"input 1 dB compression point: **{p1db(p, g):.1f} dBm**"
        except SweepError as e:
            res, status = f"no compression point: {e}", 1
        lines += [f"## {corner}", "", res, "",
                  "| P (dBm) | gain (dB) | IF common mode (V) | lowest IF output (V) |",
                  "|---|---|---|---|"]
        lines += [f"| {pp:g} | {f.get('gain_db', float('nan')):.3f} | "
                  f"{f.get('if_cm_v', float('nan')):.3f} | {f.get('ifout_min_v', float('nan')):.3f} |"
                  for pp, f in rows]
        lines.append("")
        print(f"{corner}: {res}")
    RECORD.write_text("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
