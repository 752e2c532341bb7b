"""doc/crossings.md: the blocks' short benches at the crossings of corners, and
the blocker's second-order product over mismatch.

    python -m studies.crossings                  # write doc/crossings.md from the runs below
    python -m studies.crossings corners          # the configuration's corners, with commas
    python -m studies.crossings run OUT -- CMD   # run CMD (a signoff sim into OUT) and stamp it

`make crossings` runs it all. The runs (signoff sim, crossings/crossings.toml):
- build/crossings: power, lobuf, s11, class_ab and downconv at every corner of
  the configuration (the four locked ones and the crossings that it adds);
- build/crossings_im2: the blocker bench over 8 mismatch samples at tt and
  ss_hot (signoff's fixed seeds);
- build/im2_study/summary.csv, if `make im2-study` left it: the same with one
  group's mismatch taken away at a time (studies/im2_study.py).
Every figure is read from a run's spec/values.csv (the configuration's rows),
never copied by hand; `run` keeps the command, its exit code, the commit and
the date beside each run (stamp.json, sim.log). A figure that a run did not
give is printed as missing, with the reason from the run's log, and the
command exits 1, as it does for a figure that misses a limit of the
specification; misses of a target (a stretch row) are marked, and gate
nothing.
"""
import csv
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

from ramix import gmid

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("crossings/crossings.toml")
LIMITS = Path("signoff/ramix.limits.toml")
TABLE_RUN = Path("build/crossings")
IM2_RUN = Path("build/crossings_im2")
STUDY = Path("build/im2_study/summary.csv")
RECORD = Path("doc/crossings.md")
P_BLOCKER = -22.0          # dBm, the blocker bench's level (benches/blocker.sp, pblk)
IM2_ROW = "im2_blocker"
BLOCKER_ROW = "blocker_gain_change_mismatch"

# the table's columns: figure, heading
COLUMNS = [
    ("downconv.if_mhz", "IF"),
    ("downconv.gain_db", "Gain"),
    ("class_ab.current_ratio", "Class-AB ratio"),
    ("s11.worst_db", "S11 worst"),
    ("power.quiescent_mw", "Quiescent power"),
    ("lobuf.lo_rise_ps", "LO rise"),
    ("lobuf.lo_fall_ps", "LO fall"),
]
NETLIST = {"schematic": "S", "configured": "C"}   # values.csv's netlist column -> mark


def mark_of(run, net):
    """The mark of a figure: signoff's values.csv says 'configured' for a
    run on the configuration's leaf; where that leaf is the drawn mixer
    (the run's netlists/ramix.spice, Magic's extraction), the figure is X:
    the whole mixer extracted. 'schematic' when any block has no layout."""
    if net == "configured" and (ROOT / run / "netlists" / "ramix.spice").exists():
        return "X"
    return NETLIST.get(net, net)


class CrossError(Exception):
    pass


class Notes:
    """Reasons for missing figures, each once, as lettered notes under a table."""

    def __init__(self):
        self.reasons = {}

    def cell(self, reason):
        if reason not in self.reasons:
            self.reasons[reason] = "abcdefghijklmnopqrstuvwxyz"[len(self.reasons) % 26] * (1 + len(self.reasons) // 26)
        return f"missing ({self.reasons[reason]})"

    def lines(self):
        return [f"- ({k}) missing: {r}" for r, k in self.reasons.items()]


def load_config(path):
    """{"corner": [(entry, file)], "spec": [(entry, file)]} of a signoff
    configuration and the files that it includes, in reading order."""
    try:
        return gmid.config_entries(path, ("corner", "spec"), ROOT)
    except gmid.ToolError as err:
        raise CrossError(str(err)) from err


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    return f">= {lo:g}" if lo is not None else f"<= {hi:g}" if hi is not None else "no limit"


def within(row, v):
    return (row.get("min") is None or v >= row["min"]) and (row.get("max") is None or v <= row["max"])


def read_values(run):
    """[(row, where, value, unit, netlist)] of a run's spec/values.csv."""
    path = ROOT / run / "spec" / "values.csv"
    if not path.exists():
        return None
    with open(path, newline="") as f:
        return [(r["row"], r["where"], float(r["value"]), r["unit"], r["netlist"]) for r in csv.DictReader(f)]


def stamp_of(run):
    path = ROOT / run / "stamp.json"
    return json.loads(path.read_text()) if path.exists() else None


def why_missing(run, bench, where):
    """The reason that a run gave no figure for a bench at a corner (or sample)."""
    stamp = stamp_of(run)
    if stamp is None:
        return f"{run} has no run (stamp.json missing: run `make crossings`)"
    log = ROOT / run / "sim.log"
    text = log.read_text() if log.exists() else ""
    corner = where.split(" sample ")[0]
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}") and "failed" in line:
            return line.split(": ", 1)[1][:160]
    folder = ROOT / run / "spec" / bench / where.replace(" sample ", "_sample_")
    if not folder.is_dir():
        return f"no run of {bench} at {where} (exit {stamp['exit']}: {text.strip().splitlines()[-1][:120] if text.strip() else 'no output'})"
    for name in ("post.log", "run.log"):
        p = folder / name
        if p.exists():
            bad = [x for x in p.read_text(errors="replace").splitlines() if re.search(r"error|abort", x, re.I)]
            if bad:
                return f"{name}: {bad[-1].strip()[:160]}"
    return f"{bench} printed no such figure at {where}"


def fmt(v):
    return f"{v:.4g}" if abs(v) < 1000 else f"{v:.0f}"


def stamp_line(run):
    s = stamp_of(run)
    if s is None:
        return f"`{run}`: not run."
    dirty = " with local changes" if s["dirty"] else ""
    return (f"`{run}`: `{s['command']}`, started {s['date']} on commit {s['commit']}{dirty}, "
            f"exit {s['exit']}.")


def run_lines(runs, problems):
    """A record's list of its run folders, '- ' and each one's stamp line; a
    folder not run, or whose command exited non-zero, goes into problems."""
    lines = []
    for run in runs:
        s = stamp_of(run)
        if s is None:
            problems.append(f"{run}: not run")
        elif s["exit"] != 0:
            problems.append(f"{run}: exit {s['exit']} (see its sim.log)")
        lines.append(f"- {stamp_line(run)}")
    return lines


def corner_table(conf):
    lines = ["| Corner | Kind | Process | Supply (V) | Temperature (C) | R and C |", "|---|---|---|---|---|---|"]
    for c, src in conf["corner"]:
        kind = "locked" if src == str(LIMITS) else "crossing"
        rc = c.get("res", "typ") if c.get("res", "typ") == c.get("cap", "typ") else f"{c.get('res')}/{c.get('cap')}"
        lines.append(f"| {c['name']} | {kind} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {rc} |")
    return lines


def figure_rows(conf, figure):
    """The plain rows (no samples) of a figure; the first that holds at every corner
    gives the limit."""
    rows = [(r, src) for r, src in conf["spec"] if r["figure"] == figure and not r.get("samples")]
    if not rows:
        raise CrossError(f"no row of {CONFIG} or its includes judges {figure}")
    rows.sort(key=lambda rs: bool(rs[0].get("corners")))
    return rows


def crossing_section(conf, problems):
    corners = [c["name"] for c, _ in conf["corner"]]
    values = read_values(TABLE_RUN)
    found = {}
    for row, where, v, unit, net in values or []:
        found[(row, where)] = (v, net)
    notes = Notes()
    head, limits, cells = [], [], {c: [] for c in corners}
    for figure, title in COLUMNS:
        rows = figure_rows(conf, figure)
        row, src = rows[0]
        target = row.get("stretch", False)
        head.append(f"{title} ({row.get('unit', '')})")
        limits.append(f"{limit_text(row)}" + (" (target)" if target else ""))
        names = [r["name"] for r, _ in rows]
        for c in corners:
            got = next((found[(n, c)] for n in names if (n, c) in found), None)
            if got is None:
                reason = why_missing(TABLE_RUN, figure.split(".")[0], c)
                cells[c].append(notes.cell(reason))
                problems.append(f"{figure} at {c} missing: {reason}")
                continue
            v, net = got
            mark = mark_of(TABLE_RUN, net)
            if within(row, v):
                cells[c].append(f"{fmt(v)} {mark}")
            else:
                cells[c].append(f"**{fmt(v)} {mark} MISS**")
                if not target:
                    problems.append(f"{figure} at {c} = {fmt(v)} misses {limit_text(row)}")
                else:
                    problems.append(f"(target) {figure} at {c} = {fmt(v)} misses {limit_text(row)}")
    kind = {c["name"]: ("locked" if src == str(LIMITS) else "crossing") for c, src in conf["corner"]}
    lines = ["| Corner | " + " | ".join(head) + " |", "|---" * (len(head) + 1) + "|",
             "| *limit* | " + " | ".join(limits) + " |"]
    for c in sorted(corners, key=lambda n: kind[n] != "crossing"):
        label = c if kind[c] == "crossing" else f"{c} (locked)"
        lines.append(f"| {label} | " + " | ".join(cells[c]) + " |")
    lines += [""] + notes.lines() if notes.reasons else []
    # the corner nearest to each limit
    near = []
    for (figure, title), k in zip(COLUMNS, range(len(COLUMNS))):
        row = figure_rows(conf, figure)[0][0]
        vals = {c: found.get((n, c)) for c in corners for n in [r["name"] for r, _ in figure_rows(conf, figure)]
                if (n, c) in found}
        if not vals or (row.get("min") is None) == (row.get("max") is None):
            continue
        if row.get("min") is not None:
            c = min(vals, key=lambda x: vals[x][0])
            near.append(f"- {title}: least {fmt(vals[c][0])} at {c}, {fmt(vals[c][0] - row['min'])} over {row['min']:g}")
        else:
            c = max(vals, key=lambda x: vals[x][0])
            near.append(f"- {title}: most {fmt(vals[c][0])} at {c}, {fmt(row['max'] - vals[c][0])} under {row['max']:g}")
    return lines, near, values is not None


def study_rows():
    """{(variant, corner, sample): im2_dbc or None} of the study's summary, or {}."""
    path = ROOT / STUDY
    if not path.exists():
        return {}
    with open(path, newline="") as f:
        return {(r["variant"], r["corner"], int(r["sample"])): float(r["im2_dbc"]) if r["im2_dbc"] else None
                for r in csv.DictReader(f)}


def im2_section(problems):
    """Per sample: the bench's im2_dbc, its IIP2 and the locked row's gain change."""
    values = read_values(IM2_RUN)
    im2, change = {}, {}
    for row, where, v, unit, net in values or []:
        m = re.fullmatch(r"(\w+) sample (\d+)", where)
        if m and row == IM2_ROW:
            im2[(m.group(1), int(m.group(2)))] = (v, mark_of(IM2_RUN, net))
        elif m and row == BLOCKER_ROW:
            change[(m.group(1), int(m.group(2)))] = v
    corners = ["tt", "ss_hot"]
    samples = range(1, 9)
    notes = Notes()
    head = []
    for c in corners:
        head += [f"{c}: im2 (dBc)", f"{c}: IIP2 (dBm)", f"{c}: gain change (dB)"]
    lines = ["| Sample | " + " | ".join(head) + " |", "|---" * (1 + len(head)) + "|"]
    for s in samples:
        cells = []
        for c in corners:
            if (c, s) in im2:
                v, mark = im2[(c, s)]
                cells += [f"{v:.1f} {mark}", f"{P_BLOCKER - v:+.1f} {mark}",
                          f"{change[(c, s)]:.3f} {mark}" if (c, s) in change else notes.cell("the gain change row gave no figure")]
            else:
                reason = why_missing(IM2_RUN, "blocker", f"{c} sample {s}")
                cells += [notes.cell(reason)] * 3
                problems.append(f"im2_dbc at {c} sample {s} missing: {reason}")
        lines.append(f"| {s} | " + " | ".join(cells) + " |")
    lines += [""] + notes.lines() if notes.reasons else []
    worst = []
    for c in corners:
        got = {s: im2[(c, s)][0] for s in samples if (c, s) in im2}
        if got:
            s = max(got, key=got.get)
            worst.append(f"{c}: worst sample {s}, im2 {got[s]:.1f} dBc, IIP2 {P_BLOCKER - got[s]:+.1f} dBm"
                         + (f" ({len(got)} of 8 samples)" if len(got) < 8 else ""))
        else:
            worst.append(f"{c}: missing")
    return lines, worst


def study_section(problems):
    """The take-one-away table, and the stamps of the variants' runs."""
    path = ROOT / STUDY
    if not path.exists():
        return [f"Missing: {STUDY} does not exist (`make im2-study` has not run)."], []
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    order = list(dict.fromkeys(r["variant"] for r in rows))
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    stamps = {}
    for name in order:
        s = stamp_of(STUDY.parent / name) or stamp_of(STUDY.parent)
        key = json.dumps(s, sort_keys=True) if s else "none"
        stamps.setdefault(key, (s, []))[1].append(name)
    lines = ["| Mismatch taken away | Variant | Corner | Worst im2 (dBc) | IIP2 (dBm) | Samples 1 to 8 (dBc) |",
             "|---|---|---|---|---|---|"]
    for name in order:
        for c in corners:
            sel = [r for r in rows if r["variant"] == name and r["corner"] == c]
            if not sel:
                continue
            vals = [float(r["im2_dbc"]) if r["im2_dbc"] else None for r in sel]
            got = [v for v in vals if v is not None]
            if len(got) < len(vals):
                problems.append(f"im2 study {name} at {c}: {len(vals) - len(got)} samples missing")
            w = max(got) if got else None
            lines.append(f"| {sel[0]['takes_away']} | {name} | {c} | "
                         + (f"{w:.1f} S (sample {vals.index(w) + 1}) | {P_BLOCKER - w:+.1f} S" if got else "missing | missing")
                         + " | " + ", ".join("missing" if v is None else f"{v:.1f}" for v in vals) + " |")
    runs = []
    for s, names in stamps.values():
        if s is None:
            runs.append(f"- variants {', '.join(names)}: no stamp (run `make im2-study`).")
            problems.append(f"im2 study variants {', '.join(names)} have no stamp")
            continue
        state = ", still running (a partial record)" if s["exit"] == "running" else f", exit {s['exit']}"
        runs.append(f"- variants {', '.join(names)}: `{s['command']}`, started {s['date']} on commit "
                    f"{s['commit']}{' with local changes' if s['dirty'] else ''}{state}.")
    return lines, runs


def git(*args):
    return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True).stdout.strip()


def write():
    conf = load_config(CONFIG)
    problems = []
    table, near, ran = crossing_section(conf, problems)
    im2, worst = im2_section(problems)
    study, study_stamp = study_section(problems)
    now = datetime.datetime.now(datetime.timezone.utc)
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    out = ["# ramix: crossings of corners and the blocker's second-order product (generated)", "",
           f"Generated by `make crossings` (`python -m studies.crossings`, studies/crossings.py) on "
           f"{now:%Y-%m-%d %H:%M} UTC at commit {commit}; do not edit. Each figure is read from its run's "
           "spec/values.csv; the runs:", "",
           f"- {stamp_line(TABLE_RUN)}", f"- {stamp_line(IM2_RUN)}"]
    if study_stamp:
        out.append(f"- `{STUDY.parent}` (`make im2-study`, studies/im2_study.py), one run a variant:")
        out += ["  " + x for x in study_stamp]
    out += ["",
            "Marks: X, a figure on the whole mixer extracted from its layout (wiring C only); S, a figure "
            "from transistor schematics alone; C, from the configured netlist. **MISS** marks a figure outside its limit; "
            "a figure that a run did not give says 'missing' and why. The crossings lie beyond the four "
            "locked corners, within the specification's ranges (1.62 to 1.98 V, -20 to 85 C, the kit's "
            "process and R/C corners); CI does not run them (crossings/crossings.toml).", "",
            "## Corners", ""] + corner_table(conf)
    out += ["", "## Each block's shortest bench at each corner", "",
            "power: mirror, replica, follower and LO buffer currents (quiescent power, LO running); lobuf: "
            "LO edges at the switch gate; s11: the match, worst over 400 to 406 MHz with each switch state "
            "held; class_ab: the transconductor's average current at -15 dBm over idle; downconv: the whole "
            "mixer, IF frequency and conversion gain at -40 dBm. Limits are the specification's rows "
            "(signoff/ramix.limits.toml) except the quiescent power, whose limit the specification holds "
            "at typical only, and the LO edges, the architecture's target of 120 ps (targets: "
            "crossings/crossings.toml, stretch rows).", ""]
    out += table if ran else [f"Missing: {TABLE_RUN}/spec/values.csv does not exist ({stamp_line(TABLE_RUN)})"] + table
    if near:
        out += ["", "Nearest to each limit, over all corners above:", ""] + near
    out += ["", "## The blocker's second-order product over mismatch", "",
            "The -22 dBm blocker at 413 MHz and the desired -40 dBm tone at 403 MHz make a 10 MHz product "
            "in Mgm's square law, on the IF itself; only the balance of the switch pair, the IF loads, the "
            "LO duty and the followers keeps it off the differential IF. IIP2 = P_blocker - im2 = -22 dBm "
            "- im2. Eight mismatch samples at each corner, signoff's fixed seeds (1 to 8); no row gates it: "
            "a datasheet figure.", "",
            "benches/blocker.sp's im2_dbc: half the difference of the IF phasors at blocker phases 0 and "
            "180 degrees over their mean, both phases run in turn on one copy of the mixer (alterparam and "
            "reset keep the mismatch sample). Gain change: the locked row's figure for the same samples "
            "(limit 1 dB).", ""]
    out += im2 + [""] + [f"- {w}" for w in worst]
    out += ["", "### Which mismatch sets it (study)", "",
            "`make im2-study` (studies/im2_study.py): the same seeds with the kit's mismatch taken away from "
            "one group of devices at a time (mult = 1e12 on each of its instances: in the kit's models mult "
            "only divides the mismatch sigma, and every other instance keeps its draw), on the leaf blocks' "
            "transistor schematics, with the levels above them from ip/ and no wiring C: variant none is "
            "the product on its schematics, so its figures differ from the drawn mixer's above.", ""]
    out += study
    out += ["", "## Open", ""] + ([f"- {p}" for p in problems] or ["- nothing: every figure is there and within its limit."])
    (ROOT / RECORD).write_text("\n".join(out) + "\n")
    print(f"{RECORD}: written")
    hard = [p for p in problems if not p.startswith("(target)")]
    for p in problems:
        print(p)
    return 1 if hard else 0


def stamp(run, command, code, started, commit, dirty):
    (ROOT / run).mkdir(parents=True, exist_ok=True)
    (ROOT / run / "stamp.json").write_text(json.dumps(
        {"command": command, "exit": code, "date": started, "commit": commit, "dirty": dirty}, indent=1) + "\n")


def source_state():
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = bool(git("status", "--porcelain", "--", "ip", "benches", "layout", "signoff", "crossings", "ramix", "studies", "Makefile"))
    return commit, dirty


def run_stamped(out, cmd):
    """The command, then its output in OUT/sim.log and its stamp; its exit code."""
    commit, dirty = source_state()
    started = f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"
    print("$ " + " ".join(cmd), flush=True)
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(done.stdout + done.stderr)
    stamp(out, " ".join(cmd), done.returncode, started, commit, dirty)
    return done.returncode


def run(argv):
    """run OUT -- CMD...: the command, then its output in OUT/sim.log and its stamp."""
    if len(argv) < 3 or argv[1] != "--":
        raise CrossError("usage: python -m studies.crossings run OUT -- CMD ...")
    run_stamped(Path(argv[0]), argv[2:])
    return 0


def main(argv):
    try:
        if not argv:
            return write()
        if argv[0] == "corners" and len(argv) == 1:
            print(",".join(c["name"] for c, _ in load_config(CONFIG)["corner"]))
            return 0
        if argv[0] == "run":
            return run(argv[1:])
    except CrossError as err:
        print(f"studies.crossings: {err}", file=sys.stderr)
        return 1
    print("usage: python -m studies.crossings [corners | run OUT -- CMD ...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
