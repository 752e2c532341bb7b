"""The drawn I/Q mixer against the architecture's budgets (`make iq-budgets`,
`make iq-skew`).

architecture.md, "The I/Q mixer drawn", gives the budgets of ramix_iq drawn.
`python -m studies.iq_budgets run` runs, through `signoff sim
signoff/ramix_iq.toml`, each bench below on the I/Q mixer extracted flat
and, where a budget compares with the schematic, once on the transistor
schematics alone (`--schematic`), all nominal (`--samples 0`), each in its
own folder under build/iq_budgets with the command's output and its stamp
(studies.crossings.run_stamped):

- lo25 at the four corners: each 25 % pulse's rising edge at its switch
  gate against its ideal quarter-period position (edge_pos_ps), the I
  against Q widths, the gaps between adjacent pulses;
- iq_power at tt: quiescent power, extracted and on the schematics;
- iq_s11 at the four corners: S11 over the band and the input loop's
  resonance (DR-18's window, 382 to 422 MHz).

`python -m studies.iq_budgets` then writes doc/iq_budgets.md from those runs,
from build/layout/extracted/ramix_iq.spice (signoff's extraction, unmerged,
that `make iq-netlist` writes: the C of the four gate lines LO0 to
LO270 and of the four IF lines, each the sum of the extracted C elements on
its net), from build/layout/ramix_iq.lef (the area, as Magic's `lef
write` gives the cell's size) and from the last whole run of
signoff/ramix_iq.toml (build/signoff/ramix_iq/spec/values.csv: the image
rejection rows, nominal at every corner and over mismatch), naming each.

`python -m studies.iq_budgets run-skew` runs the iq_skew bench at tt,
nominal, with the bench's Q phases skewed by 0, 7 and 21 ps and, apart,
with their duty at 49 and 48 %; `python -m studies.iq_budgets skew` writes
doc/iq_skew.md from those runs. A missing run, figure or file is an error,
never a blank.
"""
import csv
import datetime
import re
import sys
from pathlib import Path

from studies.budgets import BudgetError, figures as _figures, lef_size, need
from studies.crossings import ROOT, run_lines, run_stamped
from studies.net_caps import net_total, wiring_caps

OUT = Path("build/iq_budgets")
RECORD = Path("doc/iq_budgets.md")
SKEW_RECORD = Path("doc/iq_skew.md")
LEF = Path("build/layout/ramix_iq.lef")
EXTRACTED = Path("build/layout/extracted/ramix_iq.spice")   # make iq-netlist
WHOLE = Path("build/signoff/ramix_iq")
CONFIG = "signoff/ramix_iq.toml"
CORNERS = "tt,ss_cold,ss_hot,ff_cold"
# (folder, bench, corners, schematic?)
RUNS = [("lo25", "lo25", CORNERS, False),
        ("iq_power", "iq_power", "tt", False),
        ("iq_power_schematic", "iq_power", "tt", True),
        ("iq_s11", "iq_s11", CORNERS, False)]
# (folder, parameter, values): the skew runs, each at tt
SKEW_RUNS = [("skew", "tskq_ps", "0,7,21"),
             ("duty", "dutyq_pct", "50,49,48")]
GATES = ("LO0", "LO90", "LO180", "LO270")
IFS = ("IFIP", "IFQP", "IFIN", "IFQN")


def command(bench, corners, schematic, out):
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", "0"]
    return cmd + (["--schematic"] if schematic else []) + ["--out", str(out)]


def run():
    """Every run of RUNS, one after another (each runs its corners at once);
    the exit code is the first failure's."""
    worst = 0
    for folder, bench, corners, schematic in RUNS:
        out = OUT / folder
        worst = worst or run_stamped(out, command(bench, corners, schematic, out))
    return worst


def run_skew():
    worst = 0
    for folder, param, values in SKEW_RUNS:
        out = OUT / folder
        cmd = ["signoff", "sim", CONFIG, "iq_skew", "--corner", "tt", "--samples", "0",
               "--at", f"{param}={values}", "--out", str(out), "-j", "3"]
        worst = worst or run_stamped(out, cmd)
    return worst


def verdict(ok):
    return "within" if ok else "**missed**"


def figures(folder, bench):
    return _figures(folder, bench, OUT)


def net_caps(path, nets):
    """{net: its wiring C (F), the sum of the C elements on it} from a flat
    extracted netlist (studies.net_caps reads it); a missing file or a net
    with no C is an error."""
    if not path.exists():
        raise BudgetError(f"{path}: no extraction (run `make iq-budgets`)")
    try:
        caps = wiring_caps(path)
    except ValueError as err:
        raise BudgetError(str(err)) from None
    out = {n: net_total(caps, n) for n in nets}
    for n, v in out.items():
        if v == 0:
            raise BudgetError(f"{path}: no C on net {n}")
    return out


def whole_rows():
    """{row: {where: value}} of the last whole run of ramix_iq.toml, which
    must have simulated the I/Q mixer's extracted netlist that the
    configuration gives (signoff marks it "extracted by the project")."""
    path = ROOT / WHOLE / "spec/values.csv"
    if not path.exists():
        raise BudgetError(f"{path}: no whole run of {CONFIG} (run `make test`)")
    ext = ROOT / WHOLE / "netlists" / "ramix_iq.spice"
    head = ext.read_text().splitlines()[:1] if ext.exists() else []
    if head != ["* ramix_iq, extracted by the project"]:
        raise BudgetError(f"{ext}: not the I/Q mixer's extracted netlist ({head or 'missing'})")
    out = {}
    with open(path) as f:
        for row in csv.DictReader(f):
            out.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    return out


def whole_date():
    p = ROOT / WHOLE / "report.json"
    if not p.exists():
        raise BudgetError(f"{p}: no whole run of {CONFIG}")
    t = datetime.datetime.fromtimestamp(p.stat().st_mtime, datetime.timezone.utc)
    return f"{t:%Y-%m-%d %H:%M} UTC"


def spread(values):
    return max(values) - min(values)


def write():
    lo, s11 = figures("lo25", "lo25"), figures("iq_s11", "iq_s11")
    pw, pws = figures("iq_power", "iq_power"), figures("iq_power_schematic", "iq_power")
    w, h = lef_size(LEF)
    rows_whole = whole_rows()
    gates = net_caps(ROOT / EXTRACTED, GATES)
    ifs = net_caps(ROOT / EXTRACTED, IFS)
    corners = CORNERS.split(",")
    rows = []
    area = w * h
    rows.append(("Area of the drawn I/Q mixer", "<= 45,000 um2",
                 f"{w:.2f} x {h:.2f} um = {area:,.0f} um2", verdict(area <= 45000),
                 f"`{LEF}` (SIZE, Magic's `lef write`)"))
    pos = {c: need(lo, c, "edge_pos_ps", "lo25") for c in corners}
    rows.append(("25 % pulses at the switch gates, each rising edge against its ideal quarter-period "
                 "position after LO0's, nominal", "within 2 ps at every corner",
                 "; ".join(f"{c} {v:+.2f}" for c, v in pos.items()) + " ps (worst with its sign)",
                 verdict(max(abs(v) for v in pos.values()) <= 2), "lo25"))
    wd = {c: need(lo, c, "iq_width_diff_ps", "lo25") for c in corners}
    rows.append(("Pulse widths at mid-swing, I pulses' mean less Q pulses'", "within 1 ps, every corner",
                 "; ".join(f"{c} {v:+.2f}" for c, v in wd.items()) + " ps",
                 verdict(max(abs(v) for v in wd.values()) <= 1), "lo25"))
    gp = {c: need(lo, c, "gap_ps", "lo25") for c in corners}
    rows.append(("Adjacent pulses: one's fall less the next one's rise, through mid-swing (+: overlap)",
                 "0 to 10 ps, every corner (no time with all four switches off, little overlap)",
                 "; ".join(f"{c} {v:+.1f}" for c, v in gp.items()) + " ps (worst with its sign)",
                 verdict(all(0 <= v <= 10 for v in gp.values())), "lo25"))
    rows.append(("Wiring C of the four gate lines (all C on each net, extracted)",
                 "each within 0.5 fF of the others",
                 ", ".join(f"{n} {1e15 * gates[n]:.2f}" for n in GATES) + f" fF (spread "
                 f"{1e15 * spread(gates.values()):.2f} fF)",
                 verdict(spread(gates.values()) <= 0.5e-15), f"`{EXTRACTED}`"))
    rows.append(("Wiring C of the four IF lines (all C on each net, extracted, MIM plates' parasitics "
                 "included)", "each within 0.5 fF of the others",
                 ", ".join(f"{n} {1e15 * ifs[n]:.2f}" for n in IFS) + f" fF (spread "
                 f"{1e15 * spread(ifs.values()):.2f} fF)",
                 verdict(spread(ifs.values()) <= 0.5e-15), f"`{EXTRACTED}`"))
    irr = rows_whole.get("image_rejection")
    irm = rows_whole.get("image_rejection_mismatch")
    if not irr or not irm:
        raise BudgetError(f"{WHOLE}/spec/values.csv: no image_rejection rows")
    rows.append(("Image rejection, extracted, nominal", ">= 40 dB at every corner",
                 "; ".join(f"{k} {v:.1f}" for k, v in sorted(irr.items())) + " dB",
                 verdict(min(irr.values()) >= 40), "the whole run (image_rejection)"))
    worst_m = min(irm, key=irm.get)
    rows.append(("Image rejection, extracted, 8 mismatch samples", ">= 30 dB at tt and ff_cold",
                 f"worst {irm[worst_m]:.1f} dB ({worst_m}); least per corner: " + "; ".join(
                     f"{c} {min(v for k, v in irm.items() if k.split(' sample ')[0] == c):.1f}"
                     for c in sorted({k.split(' sample ')[0] for k in irm})) + " dB",
                 verdict(min(irm.values()) >= 30), "the whole run (image_rejection_mismatch)"))
    q, qs = need(pw, "tt", "quiescent_mw", "iq_power"), need(pws, "tt", "quiescent_mw", "iq_power_schematic")
    rows.append(("Quiescent power, tt, nominal", "<= schematic figure + 5 % and <= 1.2 mW",
                 f"{q:.4f} mW extracted, {qs:.4f} mW schematic ({100 * (q / qs - 1):+.1f} %)",
                 verdict(q <= 1.05 * qs and q <= 1.2), "iq_power, iq_power_schematic"))
    sw = {c: need(s11, c, "worst_db", "iq_s11") for c in corners}
    rows.append(("Input reflection S11, worst from 400 to 406 MHz over the four held states",
                 "<= -8 dB (ramix's row), every corner",
                 "; ".join(f"{c} {v:.2f}" for c, v in sw.items()) + " dB",
                 verdict(max(sw.values()) <= -8), "iq_s11"))
    fr = {c: need(s11, c, "f_res_mhz", "iq_s11") for c in corners}
    rows.append(("Input loop resonance (Im Zin = 0), the state worst at 403 MHz",
                 "382 to 422 MHz (DR-18)",
                 "; ".join(f"{c} {v:.1f}" for c, v in fr.items()) + " MHz",
                 verdict(all(382 <= v <= 422 for v in fr.values())), "iq_s11"))
    problems = []
    runs = run_lines([OUT / r[0] for r in RUNS], problems)
    if problems:
        raise BudgetError("; ".join(problems))
    lines = ["# ramix_iq: the drawn I/Q mixer against its budgets (generated)", "",
             "Generated by `make iq-budgets` (studies/iq_budgets.py). The budgets are those of",
             "architecture.md, section \"The I/Q mixer drawn\". \"Extracted\" is the I/Q mixer",
             "extracted flat from its drawn layout (build/layout/ramix_iq.gds; signoff's",
             "extraction, C only, parallel fingers merged by layout/merge_fingers.py) as",
             "signoff/ramix_iq.toml simulates it; \"schematic\" is the same bench on the",
             "transistor schematics alone (`--schematic`), with no wire at all. Every figure",
             "is nominal but the image rejection over mismatch, which is the whole run's",
             "mismatch row.", "",
             "| Quantity | Budget | Figure | | Run |", "|---|---|---|---|---|"]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    lines += ["", "Runs:", ""] + runs
    lines.append(f"- the whole run: `signoff run {CONFIG}`, the report {WHOLE}/report.json "
                 f"written {whole_date()}.")
    (ROOT / RECORD).write_text("\n".join(lines) + "\n")
    print(f"studies.iq_budgets: wrote {RECORD}")
    return 0


def param_runs(folder, param):
    """[(value, {name: value})] of the iq_skew runs of one parameter, from
    each run folder's post.log (folders CORNER_PARAM_VALUE)."""
    root = ROOT / OUT / folder / "spec" / "iq_skew"
    if not root.is_dir():
        raise BudgetError(f"{root}: no runs (run `make iq-skew`)")
    out = []
    for d in sorted(root.iterdir()):
        m = re.fullmatch(rf"tt_{param}_(-?[\d.]+)", d.name)
        if not m:
            raise BudgetError(f"unexpected run folder {d}")
        log = d / "post.log"
        if not log.exists():
            raise BudgetError(f"{d}: no post.log (the run failed)")
        figs = {}
        for line in log.read_text().splitlines():
            k, sep, v = line.partition("=")
            if not sep:
                raise BudgetError(f"{log}: unparsed line {line!r}")
            figs[k.strip()] = float(v)
        out.append((float(m.group(1)), figs))
    if not out:
        raise BudgetError(f"{root}: no run folders")
    return sorted(out)


def skew():
    problems = []
    runs = run_lines([OUT / f for f, _, _ in SKEW_RUNS], problems)
    if problems:
        raise BudgetError("; ".join(problems))
    lines = ["# ramix_iq: image rejection against the integrator's LO (generated)", "",
             "Generated by `make iq-skew` (studies/iq_budgets.py skew): the iq_skew bench",
             "(benches/iq_skew.sp, the irr bench's two runs with the deck's own four-phase LO)",
             "on the I/Q mixer extracted flat from its drawn layout (signoff's extraction, C",
             "only, parallel fingers merged, as signoff/ramix_iq.toml simulates it), at tt,",
             "nominal. The bench LO of the sign-off is ideal in quadrature; here its Q phases",
             "(LOQP and LOQN) are delayed by a skew, or their duty moved, the I phases left",
             "ideal. Each 25 % pulse is the overlap of two 50 % phases, so either error moves",
             "the I and Q pulses' widths and positions (architecture, \"The I/Q mixer drawn\").",
             "",
             "| LO error | Image rejection (dB) | Q/I gain ratio (dB) | Phase error (degrees) |",
             "|---|---|---|---|"]
    for folder, param, _ in SKEW_RUNS:
        for v, f in param_runs(folder, param):
            what = (f"Q phases {v:g} ps late (skew)" if param == "tskq_ps"
                    else f"Q phases' duty {v:g} %")
            try:
                lines.append(f"| {what} | {f['irr_db']:.1f} | {f['gain_ratio_db']:+.3f} | "
                             f"{f['phase_error_deg']:+.2f} |")
            except KeyError as err:
                raise BudgetError(f"{folder} {param}={v:g}: no figure {err}") from None
    lines += ["", "Runs:", ""] + runs
    (ROOT / SKEW_RECORD).write_text("\n".join(lines) + "\n")
    print(f"studies.iq_budgets: wrote {SKEW_RECORD}")
    return 0


def main(argv):
    try:
        if argv == ["run"]:
            return run()
        if argv == ["run-skew"]:
            return run_skew()
        if argv == ["skew"]:
            return skew()
        if not argv:
            return write()
    except BudgetError as err:
        print(f"studies.iq_budgets: {err}", file=sys.stderr)
        return 1
    print("usage: python -m studies.iq_budgets [run | run-skew | skew]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
