"""Study, not product: the I/Q IF nodes' fall rate against the followers'
sinks (design review DR-19; doc/design-notes.md, 29).

    python -m studies.iq_fall_rate          # every run below, then the record (make iq-fall-rate)
    python -m studies.iq_fall_rate record   # doc/iq_fall_rate.md from the runs already in build/iq_fall_rate
    python -m studies.iq_fall_rate run NAME[,NAME]   # some runs again (product, level, sink100, ...), then the record

A 25 % IF node takes the whole IQ for a quarter LO period and falls at
(3/4) IQ / CL; the follower's sink must pull the next stage's 1 pF at that
rate. iq_blocker (benches/iq_blocker.sp, ramix/post_iq.py) prints the
steepest fall of any IF node over a quarter period times 1 pF, the worst of
its three runs (fall_rate_ua) and with the tone alone (fall_rate_alone_ua),
against the least mean sink current (sink_ua), and the blocker's gain change
(gain_change_db). ramix_ifload and ramix_ifbuf are the interfaces the design
review fixed, so every change here is made on scratch copies under
build/iq_fall_rate/ (never in ip/ or signoff/), each attempt with its own
scratch configuration: signoff/ramix_iq.toml's cells and benches as they
are (its include, signoff/ramix_iq.limits.toml, brings the kind, the corners
and the rows), the changed cells' schematic keys pointed at the copies, the
planted fault left out (it patches the product's top, and `signoff sim` runs
no fault). Attempts, each at tt and ff_cold, nominal (--samples 0):

1. Sinks (build/iq_fall_rate/sink100, sink155): the four followers' sinks
   at 20 and 31 fingers of the mirror's 1 um unit (5 uA a finger from the
   10 uA 2/1 reference: 100 and 155 uA) in place of 12 (60 uA), the
   follower itself as it is; iq_blocker, iq_downconv, iq_power.
2. CL (build/iq_fall_rate/cl150, cl250): the IF loads' MIM at 6 and 10 of
   ramix_ifload's 21.9 um units (5.85 and 9.75 pF, 1.5 and 2.5 x 3.9 pF),
   RL as it is; iq_blocker, iq_downconv, at ss_hot too (the corner of least
   gain, for the IF pole against 10 MHz).
3. The blocker's level (build/iq_fall_rate/level): the product as it is,
   signoff/ramix_iq.toml itself, iq_blocker at pblk = -30, -26, -22 dBm
   and, since the worst fall is over the sink current already at -30 dBm
   (at -38 dBm too at ff_cold), at -46, -42, -38 and -34 dBm to bracket
   the crossing (--at); where the fall rate crosses the sink current, and
   the gain change there.

Beside the bench's figures, the study reads the waveforms that iq_blocker
wrote in each run folder (the four IF nodes, the four IF outputs, the last
1 us of each of its three runs, as ramix/post_iq.py takes them) for what the
followers did: the steepest fall of any IF output over the same quarter
period times 1 pF (the rate at which the output, with its sink, actually
pulled the next stage's 1 pF), and the followers' deepest VGS dip (the
median of IF node less IF output over the window, less its minimum: how
near the follower came to cut-off, where the sink alone pulls the output).

The product's own iq_blocker, iq_downconv and iq_power at tt, ff_cold and
ss_hot (build/iq_fall_rate/product, signoff/ramix_iq.toml) are the
reference of each table; attempt 3's -22 dBm runs must repeat its blocker
figures. Each run is one `signoff
sim` with at most IQ_FALL_J (3) simulations at once, each one thread (the
decks set num_threads=1), stamped with its command, commit and date
(studies.crossings.run_stamped). The record, doc/iq_fall_rate.md
(generated), reads every figure from the runs' post.log files; a run that
failed or a missing figure is printed as missing, and the command exits 1
after writing the record.
"""
import datetime
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from ramix import post, post_iq
from ramix import spectrum as sp
from studies import crossings
from studies.crossings import ROOT, stamp_of

OUT = Path("build/iq_fall_rate")
RECORD = Path("doc/iq_fall_rate.md")
CONFIG = Path("signoff/ramix_iq.toml")
CORNERS = ("tt", "ff_cold")
# attempt 2 adds the corner of least gain (the whole run's ss_hot, 15.6 dB)
# for the IF pole against 10 MHz
CL_CORNERS = ("tt", "ff_cold", "ss_hot")
LEVELS = (-46, -42, -38, -34, -30, -26, -22)   # dBm, the blocker (benches/iq_blocker.sp's pblk)
P_BLOCKER = -22                   # dBm, the bench's own level

# ramix_ifbuf's sink: 12 fingers of 1 um at L = 1 um, 6 x the mirror's 2/1
# reference diode at 10 uA, so 5 uA a finger
SINK_UA_PER_FINGER = 5.0
SINK_FINGERS = 12
# ramix_ifload's MIM: 4 units of 21.9 x 21.9 um, 3.90 pF at tt
MIM_UNITS = 4
CL_PF = 3.9
RL_OHM = 2.1e3
POWER_LIMIT_MW, POWER_AIM_MW = 1.2, 1.1     # ramix_iq.limits.toml's row; the architecture's aim
# DR-19's budget: 40 uA of fall x 1 pF against the 60 uA sinks
BUDGET_UA, BUDGET_SINK_UA = 40.0, 60.0
# diffusion of the kit's 1 um fingers as ip/ drew them: 0.29 um strips
STRIP_UM = 0.29


class StudyError(Exception):
    """A copy that can't be written, or a run or figure that is missing."""


# ---- scratch copies ----------------------------------------------------------

def finger_geometry(nf, wf=1.0, strip=STRIP_UM):
    """ad, as, pd, ps, nrd, nrs of an nf-finger device of wf um fingers, as
    ip/ writes them: nf + 1 diffusion strips of `strip` um, the drain on the
    inner ones (nf / 2 of them for even nf, the source on the nf / 2 + 1
    others; (nf + 1) / 2 each for odd nf)."""
    if nf < 1:
        raise StudyError(f"{nf} fingers")
    nd = nf // 2 if nf % 2 == 0 else (nf + 1) // 2
    ns = nf + 1 - nd
    per_a, per_p = strip * wf, 2 * (wf + strip)
    nr = strip / (nf * wf)
    return dict(ad=nd * per_a, as_=ns * per_a, pd=nd * per_p, ps=ns * per_p, nrd=nr, nrs=nr)


def _num(x):
    return f"{x:.4g}"


SINK_LINE = re.compile(r"^(xmsk OUT NB VSS VSS sky130_fd_pr__nfet_01v8) w=12 l=1 nf=12\s*$")


def sink_copy(text, fingers):
    """ramix_ifbuf's text with its sink at `fingers` fingers of 1 um (the
    follower as it is), headed as a generated study copy. The sink's two
    lines must be ip/ramix_ifbuf.spice's, else the writer is out of date."""
    lines = text.split("\n")
    at = [k for k, line in enumerate(lines) if SINK_LINE.match(line)]
    if len(at) != 1 or at[0] + 1 >= len(lines) or not lines[at[0] + 1].startswith("+ ad="):
        raise StudyError("ramix_ifbuf: no one sink line 'xmsk OUT NB VSS VSS ... w=12 l=1 nf=12' "
                         "with its '+ ad=' line: the study's writer is out of date")
    k = at[0]
    g = finger_geometry(fingers)
    lines[k] = SINK_LINE.sub(rf"\1 w={fingers} l=1 nf={fingers}", lines[k])
    lines[k + 1] = (f"+ ad={_num(g['ad'])} as={_num(g['as_'])} pd={_num(g['pd'])} ps={_num(g['ps'])} "
                    f"nrd={_num(g['nrd'])} nrs={_num(g['nrs'])}")
    head = (f"* generated by studies/iq_fall_rate.py (study only, not product): ip/ramix_ifbuf.spice "
            f"with the sink at {fingers} fingers of 1 um ({fingers * SINK_UA_PER_FINGER:g} uA) "
            f"in place of {SINK_FINGERS} ({SINK_FINGERS * SINK_UA_PER_FINGER:g} uA)")
    return head + "\n" + "\n".join(lines)


MIM_LINE = re.compile(r"^(xcl[pn] VDD IF[PN] sky130_fd_pr__cap_mim_m3_1 w=21\.9 l=21\.9) m=4\s*$")


def mim_copy(text, units):
    """ramix_ifload's text with each node's MIM at `units` units of 21.9 um
    (RL as it is), headed as a generated study copy. Both MIM lines must be
    ip/ramix_ifload.spice's, else the writer is out of date."""
    lines = text.split("\n")
    at = [k for k, line in enumerate(lines) if MIM_LINE.match(line)]
    if len(at) != 2:
        raise StudyError("ramix_ifload: not two MIM lines 'xclp/xcln VDD IFP/IFN ... w=21.9 l=21.9 m=4': "
                         "the study's writer is out of date")
    for k in at:
        lines[k] = MIM_LINE.sub(rf"\1 m={units}", lines[k])
    head = (f"* generated by studies/iq_fall_rate.py (study only, not product): ip/ramix_ifload.spice "
            f"with CL at {units} MIM units ({units * CL_PF / MIM_UNITS:.2f} pF) in place of "
            f"{MIM_UNITS} ({CL_PF:g} pF)")
    return head + "\n" + "\n".join(lines)


class Variant:
    """One scratch configuration: its folder name, the attempt, the cell it
    changes and how, the benches it runs, and its words."""

    def __init__(self, name, attempt, cell, change, n, benches, what):
        self.name, self.attempt, self.cell, self.change, self.n = name, attempt, cell, change, n
        self.benches, self.what = benches, what
        self.corners = CL_CORNERS if attempt == 2 else CORNERS

    def copy(self, text):
        return self.change(text, self.n)


VARIANTS = (
    Variant("sink100", 1, "ramix_ifbuf", sink_copy, 20, ("iq_blocker", "iq_downconv", "iq_power"),
            "sinks at 20 fingers, 100 uA"),
    Variant("sink155", 1, "ramix_ifbuf", sink_copy, 31, ("iq_blocker", "iq_downconv", "iq_power"),
            "sinks at 31 fingers, 155 uA"),
    Variant("cl150", 2, "ramix_ifload", mim_copy, 6, ("iq_blocker", "iq_downconv"),
            "CL at 6 MIM units, 5.85 pF (1.5 x)"),
    Variant("cl250", 2, "ramix_ifload", mim_copy, 10, ("iq_blocker", "iq_downconv"),
            "CL at 10 MIM units, 9.75 pF (2.5 x)"),
)


def q(s):
    if not isinstance(s, str):
        raise StudyError(f"unexpected configuration value {s!r}")
    return '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'


def config_text(conf, variant, copy_path):
    """The scratch configuration of a variant: signoff/ramix_iq.toml's include,
    cells and benches, the changed cell's schematic at its copy, no fault."""
    if set(conf) - {"include", "cell", "bench", "fault"}:
        raise StudyError(f"{CONFIG} has keys the study does not copy: {sorted(set(conf) - {'include', 'cell', 'bench', 'fault'})}")
    names = [c["name"] for c in conf["cell"]]
    if variant.cell not in names:
        raise StudyError(f"{CONFIG} lists no cell {variant.cell}")
    lines = [f"# generated by studies/iq_fall_rate.py (study only, not product; not committed): {variant.name},",
             f"# {variant.what}. signoff/ramix_iq.toml's include, cells and benches, with",
             f"# {variant.cell}'s schematic at the scratch copy; its planted fault left out.",
             f"include = {q(conf['include'])}"]
    for c in conf["cell"]:
        if set(c) != {"name", "schematic"}:
            raise StudyError(f"{CONFIG}: cell {c['name']} has keys the study does not copy: {sorted(c)}")
        sch = [str(copy_path)] if c["name"] == variant.cell else c["schematic"]
        lines += ["", "[[cell]]", f"name = {q(c['name'])}", "schematic = [" + ", ".join(q(s) for s in sch) + "]"]
    for b in conf["bench"]:
        lines += ["", "[[bench]]"] + [f"{k} = {q(v)}" for k, v in b.items()]
    return "\n".join(lines) + "\n"


def write_variant(variant):
    """build/iq_fall_rate/<name>/: the scratch copy and configuration; the latter's path."""
    conf = tomllib.loads((ROOT / CONFIG).read_text())
    folder = OUT / variant.name
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    copy = folder / f"{variant.cell}.spice"
    (ROOT / copy).write_text(variant.copy((ROOT / "ip" / f"{variant.cell}.spice").read_text()))
    path = folder / f"{variant.name}.toml"
    (ROOT / path).write_text(config_text(conf, variant, copy))
    return path


# ---- runs --------------------------------------------------------------------

def jobs():
    j = int(os.environ.get("IQ_FALL_J", "3"))
    if not 1 <= j <= 3:
        raise StudyError(f"IQ_FALL_J={j}: at most 3 simulations at once")
    return str(j)


def commands():
    """[(run folder, command)] of every run of the study, in order."""
    tail = lambda corners: ["--corner", ",".join(corners), "--samples", "0"]
    out = [(OUT / "product" / "run",
            ["signoff", "sim", str(CONFIG), "iq_blocker", "iq_downconv", "iq_power", *tail(CL_CORNERS)]),
           (OUT / "level" / "run",
            ["signoff", "sim", str(CONFIG), "iq_blocker", *tail(CORNERS), "--at", "pblk=" + ",".join(map(str, LEVELS))])]
    for v in VARIANTS:
        out.append((OUT / v.name / "run",
                    ["signoff", "sim", str(OUT / v.name / f"{v.name}.toml"), *v.benches, *tail(v.corners)]))
    return [(run, cmd + ["--out", str(run), "-j", jobs()]) for run, cmd in out]


def everything(names=None):
    """Every run (or those named), then the record."""
    known = [run.parent.name for run, _ in commands()]
    if names and any(n not in known for n in names):
        raise StudyError(f"unknown run {[n for n in names if n not in known]}; the runs: {', '.join(known)}")
    for v in VARIANTS:
        print(f"wrote {write_variant(v)}", flush=True)
    status = 0
    for run, cmd in commands():
        if names is None or run.parent.name in names:
            status |= crossings.run_stamped(run.parent, cmd)
    return record() or (1 if status else 0)


# ---- figures -----------------------------------------------------------------

def figures(run, bench, where):
    """{name: value} that a run's post step printed for a bench at a corner
    (tt, or tt_pblk_-30.0 under --at); {} when it left none."""
    log = ROOT / run / "spec" / bench / where / "post.log"
    figs = {}
    if not log.exists():
        return figs
    for line in log.read_text(errors="replace").splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def follower(run, where):
    """What the followers did in an iq_blocker run folder, over its three
    runs and four followers: out_fall_ua, the steepest fall of any IF output
    over a quarter LO period x 1 pF; vgs_dip_mv, the deepest dip of IF node
    less IF output under its median. None when the run left no waveforms."""
    d = ROOT / run / "spec" / "iq_blocker" / where
    if not (d / "iq_blocker_ph180.wrdata").exists():
        return None
    post.check_log(str(d))
    fall, dip = 0.0, 0.0
    for k in ("alone", "ph0", "ph180"):
        t, c = sp.read_wrdata(d / f"iq_blocker_{k}.wrdata")
        t0, t1 = post.last_window(t, 1)
        for j in range(4):
            fall = max(fall, post_iq.fall_rate(t, c[:, 1 + j], t0, t1))
            _, vgs = sp.window(t, c[:, 5 + j] - c[:, 1 + j], t0, t1)
            dip = max(dip, float(np.median(vgs) - vgs.min()))
    return dict(out_fall=1e6 * fall * post_iq.C_NEXT, dip=1e3 * dip)


def level_where(corner, level):
    """signoff's run folder of a corner and level under --at: tt_pblk_-30.0"""
    return f"{corner}_pblk_{float(level):.1f}"


def crossing(levels, rates, sinks):
    """The level (dBm) where the fall rate first reaches the sink current,
    linear between the two levels that bracket it; None when it stays under
    it, the lowest level when it is already over there."""
    for k, (lv, r, s) in enumerate(zip(levels, rates, sinks)):
        if r >= s:
            if k == 0:
                return lv
            l0, d0, d1 = levels[k - 1], rates[k - 1] - sinks[k - 1], r - s
            return l0 + (lv - l0) * (-d0) / (d1 - d0)
    return None


def sink_for_power(sinks, powers, target):
    """The sink current (uA) at which the quiescent power reaches target
    (mW), on the least-squares line through (sink, power); and its slope
    (mW per uA of each of the four sinks)."""
    slope, icpt = np.polyfit(np.asarray(sinks, float), np.asarray(powers, float), 1)
    return (target - icpt) / slope, slope


def cl_where_held(cls, falls, sinks, gains):
    """The CL (pF) where the worst fall reaches the sink current, linear in
    1 / CL between the two cases that bracket it (the quiescent slope goes
    as 1 / CL), and the gain there on the same line; None when no two
    cases bracket it."""
    for k in range(1, len(cls)):
        d0, d1 = falls[k - 1] - sinks[k - 1], falls[k] - sinks[k]
        if d0 > 0 >= d1:
            x0, x1 = 1 / cls[k - 1], 1 / cls[k]
            x = x0 + (x1 - x0) * d0 / (d0 - d1)
            f = (x - x0) / (x1 - x0)
            return 1 / x, gains[k - 1] + f * (gains[k] - gains[k - 1])
    return None


def interp(levels, values, at):
    """values linear in the level, at `at` (inside the levels)."""
    for k in range(1, len(levels)):
        if levels[k - 1] <= at <= levels[k]:
            f = (at - levels[k - 1]) / (levels[k] - levels[k - 1])
            return values[k - 1] + f * (values[k] - values[k - 1])
    raise StudyError(f"{at} outside {levels}")


# ---- record ------------------------------------------------------------------

def fmt(v, digits=1):
    return "missing" if v is None else f"{v:.{digits}f}"


class Got:
    """Figures read from the runs, with what is missing."""

    def __init__(self):
        self.missing = []

    def follower(self, run, where):
        f = follower(run, where)
        if f is None:
            self.missing.append(f"{run}: iq_blocker's waveforms at {where}")
            return dict(out_fall=None, dip=None)
        return f

    def __call__(self, run, bench, where, name):
        v = figures(run, bench, where).get(name)
        if v is None:
            self.missing.append(f"{run}: {bench}.{name} at {where}")
        return v


def ratio(a, b):
    return None if a is None or b is None else a / b


BLOCKER_FIGS = ("gain_change_db", "fall_rate_ua", "fall_rate_alone_ua", "sink_ua")


def same_as_level(corner):
    """The product run's iq_blocker figures at a corner against the level
    run's at -22 dBm (the same deck and level): [(figure, product, level)]
    that differ beyond the printed digits."""
    a = figures(OUT / "product" / "run", "iq_blocker", corner)
    b = figures(OUT / "level" / "run", "iq_blocker", level_where(corner, P_BLOCKER))
    return [(k, a.get(k), b.get(k)) for k in BLOCKER_FIGS
            if a.get(k) is None or b.get(k) is None or abs(a[k] - b[k]) > 1e-4 * max(1.0, abs(a[k]))]


def blocker_rows(got, run, where):
    """iq_blocker's figures in a run folder (a corner, or a corner and
    level)."""
    return dict(fall=got(run, "iq_blocker", where, "fall_rate_ua"), alone=got(run, "iq_blocker", where, "fall_rate_alone_ua"),
                sink=got(run, "iq_blocker", where, "sink_ua"), change=got(run, "iq_blocker", where, "gain_change_db"))


def variant_rows(got, v, corner):
    """A case's figures at a corner: a variant's run, or the product's (v
    None, the bench's own -22 dBm blocker)."""
    run = OUT / (v.name if v else "product") / "run"
    r = blocker_rows(got, run, corner)
    r.update(gain_i=got(run, "iq_downconv", corner, "gain_i_db"), gain_q=got(run, "iq_downconv", corner, "gain_q_db"),
             power=None, **got.follower(run, corner))
    if v is None or "iq_power" in v.benches:
        r["power"] = got(run, "iq_power", corner, "quiescent_mw")
    return r


def attempt_rows(got, attempt, product_case, corners):
    """[(case, corner, figures)] of an attempt: at each corner the product
    first, then the attempt's variants."""
    rows = []
    for corner in corners:
        rows.append((product_case, corner, variant_rows(got, None, corner)))
        rows += [(v.what, corner, variant_rows(got, v, corner)) for v in VARIANTS if v.attempt == attempt]
    return rows


def power_mark(p):
    if p is None:
        return "missing"
    if p > POWER_LIMIT_MW:
        return f"{p:.3f} **over the limit**"
    if p > POWER_AIM_MW:
        return f"{p:.3f} (over the aim)"
    return f"{p:.3f}"


def held(fall, sink):
    if fall is None or sink is None:
        return "missing"
    return f"{fall / sink:.2f} ({'held' if fall <= sink else 'over'})"


def attempt_table(rows, power):
    head = ["Case", "Corner", "Sink (uA)", "Fall x 1 pF, tone alone (uA)", "Fall x 1 pF, worst (uA)",
            "Worst fall over sink", "Output fall x 1 pF, worst (uA)", "Follower VGS dip (mV)",
            "Blocker gain change (dB)", "Gain I / Q (dB)"]
    if power:
        head.append("Quiescent power (mW)")
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for case, corner, r in rows:
        cells = [case, corner, fmt(r["sink"]), fmt(r["alone"]), fmt(r["fall"]), held(r["fall"], r["sink"]),
                 fmt(r["out_fall"]), fmt(r["dip"], 0), fmt(r["change"], 3), f"{fmt(r['gain_i'], 2)} / {fmt(r['gain_q'], 2)}"]
        if power:
            cells.append(power_mark(r["power"]))
        out.append("| " + " | ".join(cells) + " |")
    return out


def record():
    got = Got()
    commit = crossings.git("rev-parse", "--short", "HEAD")
    now = f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"
    lines = ["# ramix_iq: the IF nodes' fall rate against the followers' sinks, three attempts (DR-19) (generated)", "",
             f"Generated by `make iq-fall-rate` (`python -m studies.iq_fall_rate`, studies/iq_fall_rate.py) on {now} "
             f"at commit {commit}; do not edit. A study, not the product: ip/ and signoff/ are unchanged; each "
             "attempt's changed cell is a scratch copy under build/iq_fall_rate/ with its own scratch "
             "configuration (signoff/ramix_iq.toml's cells and benches, the copy in place of the cell). "
             "Every figure is from `signoff sim` on ramix_iq's leaf blocks' transistor schematics (the front "
             "end's extracted C as wire loads, as in the product), nominal (`--samples 0`), read from the runs' "
             "post.log files.", "",
             "Figures (ramix/post_iq.py, iq_blocker): the steepest fall of any IF node over a quarter LO period "
             "times the next stage's 1 pF, with the -40 dBm tone alone and the worst of the bench's three runs "
             "(under the blocker, -22 dBm at 413 MHz unless stated), against the least mean current of the four "
             f"follower sinks; DR-19's budget is {BUDGET_UA:g} uA against {BUDGET_SINK_UA:g} uA "
             f"(fall over sink {BUDGET_UA / BUDGET_SINK_UA:.2f}). \"held\": the worst fall x 1 pF is within the "
             "sink current, so the sink could pull the next stage's 1 pF at the node's rate; \"over\": it is "
             "not, and a follower whose output tracked the node would slew. What the followers did, read by the "
             "study from the waveforms that iq_blocker wrote (the same windows): \"output fall\", the steepest "
             "fall of any IF output over the same quarter period x 1 pF, the rate at which the output did pull "
             "the next stage; \"VGS dip\", the deepest dip of a follower's IF node less its output under the "
             "median over the window (the follower's current falls about e-fold for every 1 / (gm/ID) of dip, "
             "~ 40 mV at its 25 /V; at cut-off the sink alone pulls the output). The blocker gain change is the larger of I and Q (row limit 1 dB); gains are iq_downconv's "
             f"(row limit 10 dB); quiescent power is iq_power's (limit {POWER_LIMIT_MW:g} mW, aim "
             f"{POWER_AIM_MW:g} mW at tt).", "", "## Runs", ""]
    problems = []
    lines += crossings.run_lines([run.parent for run, _ in commands()], problems)

    # attempt 1
    lines += ["", "## Attempt 1: the followers' sinks", "",
              "The four sinks of ramix_ifbuf at 20 and 31 fingers of the mirror's 1 um unit (5 uA a finger) in "
              "place of 12; the follower (40 / 0.3 um) as it is. Runs: build/iq_fall_rate/product (the product), "
              "build/iq_fall_rate/sink100 and sink155.", ""]
    rows = attempt_rows(got, 1, "product, 60 uA", CORNERS)
    lines += attempt_table(rows, power=True)
    lines += [""]
    for corner in CORNERS:
        pts = [r for _, c, r in rows if c == corner]
        if any(r[k] is None for r in pts for k in ("sink", "power", "fall")):
            lines.append(f"- {corner}: figures missing, no line through the power.")
            continue
        worst = max(r["fall"] for r in pts)
        at = lambda target: sink_for_power([r["sink"] for r in pts], [r["power"] for r in pts], target)
        (s_lim, slope), (s_aim, _) = at(POWER_LIMIT_MW), at(POWER_AIM_MW)
        p_hold = pts[0]["power"] + slope * (worst - pts[0]["sink"])
        lines.append(f"- {corner}: quiescent power {slope * 1e3:.2f} mW per mA of each sink (least squares through "
                     f"the three cases); the {POWER_LIMIT_MW:g} mW limit is reached at {s_lim:.0f} uA a sink, the "
                     f"{POWER_AIM_MW:g} mW aim at {s_aim:.0f} uA; a sink equal to the worst fall x 1 pF of these "
                     f"runs, {worst:.0f} uA, would draw {p_hold:.2f} mW.")

    # attempt 2
    lines += ["", "## Attempt 2: the IF loads' CL", "",
              f"Each IF node's MIM at 6 and 10 of ramix_ifload's 21.9 um units in place of 4; RL as it is "
              f"(2.1 kohm). The IF pole 1 / (2 pi RL CL) at the nominal values: "
              + ", ".join(f"{c:.2f} pF {1 / (2 * np.pi * RL_OHM * c * 1e-12) / 1e6:.1f} MHz"
                          for c in [CL_PF] + [v.n * CL_PF / MIM_UNITS for v in VARIANTS if v.attempt == 2])
              + f", against the 10 MHz IF; at {CL_CORNERS[-1]} too, the corner of least gain. Runs: "
              "build/iq_fall_rate/product (the product), cl150, cl250.", ""]
    rows = attempt_rows(got, 2, "product, 3.9 pF", CL_CORNERS)
    lines += attempt_table(rows, power=False)
    lines += [""]
    for corner in CL_CORNERS:
        pts = [(CL_PF, r) if case.startswith("product") else (next(v for v in VARIANTS if v.what == case).n
                                                                * CL_PF / MIM_UNITS, r)
               for case, c, r in rows if c == corner]
        if any(r[k] is None for _, r in pts for k in ("sink", "fall", "gain_i")):
            lines.append(f"- {corner}: figures missing, no CL found.")
            continue
        got_cl = cl_where_held([c for c, _ in pts], [r["fall"] for _, r in pts], [r["sink"] for _, r in pts],
                               [r["gain_i"] for _, r in pts])
        if got_cl is None:
            lines.append(f"- {corner}: no two cases bracket the CL at which the worst fall meets the sink current.")
        else:
            cl, g = got_cl
            lines.append(f"- {corner}: the worst fall x 1 pF meets the sink current near CL = {cl:.1f} pF (linear in "
                         f"1 / CL between the cases that bracket it), an IF pole near "
                         f"{1 / (2 * np.pi * RL_OHM * cl * 1e-12) / 1e6:.1f} MHz, gain I near {g:.2f} dB there "
                         f"(same line; {pts[0][1]['gain_i']:.2f} dB with 3.9 pF).")

    # attempt 3
    lines += ["", "## Attempt 3: the blocker's level", "",
              f"The product as it is (signoff/ramix_iq.toml), iq_blocker at {len(LEVELS)} blocker levels "
              "(`--at pblk=...`); the tone alone is each run's first transient. Run: build/iq_fall_rate/level; at "
              f"{P_BLOCKER} dBm it must repeat the product run's figures.", "",
              "| Corner | Blocker (dBm) | Sink (uA) | Fall x 1 pF, tone alone (uA) | Fall x 1 pF, worst (uA) | "
              "Worst fall over sink | Output fall x 1 pF, worst (uA) | Follower VGS dip (mV) | "
              "Blocker gain change (dB) |", "|---|---|---|---|---|---|---|---|---|"]
    lv = OUT / "level" / "run"
    cross_lines = []
    for corner in CORNERS:
        series = []
        for level in LEVELS:
            w = level_where(corner, level)
            r = dict(blocker_rows(got, lv, w), **got.follower(lv, w))
            series.append(r)
            lines.append(f"| {corner} | {level} | {fmt(r['sink'])} | {fmt(r['alone'])} | {fmt(r['fall'])} | "
                         f"{held(r['fall'], r['sink'])} | {fmt(r['out_fall'])} | {fmt(r['dip'], 0)} | "
                         f"{fmt(r['change'], 3)} |")
        if any(r[k] is None for r in series for k in ("fall", "sink", "change")):
            cross_lines.append(f"- {corner}: missing figures, no crossing found.")
            continue
        falls, sinks, changes = ([r[k] for r in series] for k in ("fall", "sink", "change"))
        x = crossing(LEVELS, falls, sinks)
        if x is None:
            cross_lines.append(f"- {corner}: the worst fall stays under the sink current up to {LEVELS[-1]} dBm.")
        elif x == LEVELS[0]:
            cross_lines.append(f"- {corner}: the worst fall is over the sink current already at {LEVELS[0]} dBm "
                               f"(gain change {changes[0]:.3f} dB there).")
        else:
            cross_lines.append(f"- {corner}: the worst fall reaches the sink current at {x:.1f} dBm "
                               f"(linear between the levels that bracket it); the gain change there "
                               f"{interp(LEVELS, changes, x):.3f} dB (same interpolation), "
                               f"{changes[-1]:.3f} dB at {LEVELS[-1]} dBm.")
    lines += ["", "Where the worst fall x 1 pF crosses the sink current:", ""] + cross_lines
    for corner in CORNERS:
        for k, a, b in same_as_level(corner):
            problems.append(f"iq_blocker.{k} at {corner}: product run {a}, level run at {P_BLOCKER} dBm {b}")

    problems += got.missing
    lines += ["", "## Open", ""] + ([f"- {p}" for p in problems] or
                                     ["- nothing: every run exited 0 and every figure is there."])
    (ROOT / RECORD).write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD}")
    for p in problems:
        print(f"iq_fall_rate: {p}", file=sys.stderr)
    return 1 if problems else 0


def main(argv):
    try:
        if argv == []:
            return everything()
        if argv == ["record"]:
            return record()
        if len(argv) == 2 and argv[0] == "run":
            return everything(argv[1].split(","))
        print("usage: python -m studies.iq_fall_rate [record | run NAME[,NAME]]", file=sys.stderr)
        return 2
    except (StudyError, sp.SpectrumError, OSError, tomllib.TOMLDecodeError) as err:
        print(f"iq_fall_rate: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
