"""The drawn mixer against the architecture's budgets (`make budgets`).

architecture.md, "Drawn mixer (ramix), beyond the specification", gives the
budgets of the whole mixer drawn. `python -m studies.budgets run` runs,
through `signoff sim signoff/ramix.toml`, each bench below once on the whole
mixer extracted flat and, where a budget compares with the schematic, once
on the transistor schematics alone (`--schematic`), all nominal
(`--samples 0`), each in its own folder under build/budgets with the
command's output and its stamp (studies.crossings.run_stamped):

- lobuf at ss_cold and tt: the 10-90 % edges at the switch gates (LOPI,
  LONI), the skew of the two LO paths (benches/lobuf.sp says how);
- power at tt: quiescent power, LO buffers included;
- band_edges at tt: the conversion gain at 400 and 406 MHz.

`python -m studies.budgets` then writes doc/budgets.md from those runs,
from build/layout/ramix.lef (the area, as Magic's `lef write` gives the
cell's size; `make layout` builds it) and from the last whole run of
signoff/ramix.toml (build/signoff/ramix/spec/values.csv: the lo_rf_leakage
row, LO power at the RF port over 8 mismatch samples at each corner),
naming each. A missing run, figure or file is an error, never a blank.
"""
import csv
import datetime
import re
import sys
from pathlib import Path

from studies.crossings import ROOT, run_stamped, stamp_line, stamp_of

OUT = Path("build/budgets")
RECORD = Path("doc/budgets.md")
LEF = Path("build/layout/ramix.lef")
WHOLE = Path("build/signoff/ramix")
CONFIG = "signoff/ramix.toml"
# (folder, bench, corners, schematic?)
RUNS = [("lobuf", "lobuf", "ss_cold,tt", False),
        ("lobuf_schematic", "lobuf", "ss_cold,tt", True),
        ("power", "power", "tt", False),
        ("power_schematic", "power", "tt", True),
        ("band_edges", "band_edges", "tt", False)]


class BudgetError(RuntimeError):
    pass


def command(bench, corners, schematic):
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", "0"]
    return cmd + (["--schematic"] if schematic else [])


def run():
    """Every run of RUNS, one after another (each runs its corners at once);
    the exit code is the first failure's."""
    worst = 0
    for folder, bench, corners, schematic in RUNS:
        out = OUT / folder
        code = run_stamped(out, command(bench, corners, schematic) + ["--out", str(out)])
        worst = worst or code
    return worst


def figures(folder, bench, out=OUT):
    """{corner: {name: value}} from a run's output (OUT/FOLDER/sim.log):
    signoff sim prints a line 'BENCH CORNER: name=value, ...' for each
    corner."""
    log = ROOT / out / folder / "sim.log"
    if not log.exists():
        raise BudgetError(f"{out / folder}: no run (run its make target)")
    found = {}
    for line in log.read_text().splitlines():
        m = re.fullmatch(rf"{bench} (\S+): (.*)", line.strip())
        if not m:
            continue
        figs = {}
        for item in m.group(2).split(", "):
            k, _, v = item.partition("=")
            try:
                figs[k] = float(v)
            except ValueError as err:
                raise BudgetError(f"{log}: unparsed figure '{item}'") from err
        found[m.group(1)] = figs
    if not found:
        raise BudgetError(f"{log}: no figures of bench {bench}")
    return found


def need(figs, corner, name, where):
    try:
        return figs[corner][name]
    except KeyError:
        raise BudgetError(f"{where}: no figure {name} at {corner}") from None


def lef_size(lef=LEF):
    text = (ROOT / lef).read_text() if (ROOT / lef).exists() else ""
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not m:
        raise BudgetError(f"{lef}: no SIZE (run `make layout`)")
    return float(m.group(1)), float(m.group(2))


def lo_leak():
    """{corner: worst LO power at the RF port (dBm) over its samples} from the
    whole run's lo_rf_leakage row."""
    path = ROOT / WHOLE / "spec/values.csv"
    if not path.exists():
        raise BudgetError(f"{path}: no whole run of {CONFIG}")
    out = {}
    with open(path) as f:
        for row in csv.DictReader(f):
            if row["row"] != "lo_rf_leakage":
                continue
            corner = row["where"].split(" sample ")[0]
            v = float(row["value"])
            out[corner] = max(out.get(corner, v), v)
            if row["netlist"] != "configured":   # 'schematic': a block had no layout
                raise BudgetError(f"{path}: lo_rf_leakage at {row['where']} ran on '{row['netlist']}'")
    if not out:
        raise BudgetError(f"{path}: no lo_rf_leakage row")
    # 'configured' is the leaf as the configuration lists it: the budget is
    # on the drawn mixer only where the run's netlist is Magic's extraction
    ext = ROOT / WHOLE / "netlists" / "ramix.spice"
    head = ext.read_text().splitlines()[:1] if ext.exists() else []
    if head != ["* ramix, extracted by Magic"]:
        raise BudgetError(f"{ext}: not the whole mixer extracted by Magic ({head or 'missing'})")
    return out


def verdict(ok):
    return "within" if ok else "**over**"


def write():
    ext, sch = figures("lobuf", "lobuf"), figures("lobuf_schematic", "lobuf")
    pw, pws = figures("power", "power"), figures("power_schematic", "power")
    band = figures("band_edges", "band_edges")
    w, h = lef_size()
    leak = lo_leak()
    edges = ("lo_rise_ps", "lo_fall_ps", "lon_rise_ps", "lon_fall_ps")
    rows = []
    area = w * h
    rows.append(("Area of the whole mixer", "<= 36,000 um2",
                 f"{w:.2f} x {h:.2f} um = {area:,.0f} um2 (core 28,258 um2)", verdict(area <= 36000),
                 f"`{LEF}` (SIZE, Magic's `lef write`)"))
    for corner in ("ss_cold", "tt"):
        e = max(need(ext, corner, k, "lobuf") for k in edges)
        s = max(need(sch, corner, k, "lobuf_schematic") for k in edges)
        budget = "<= 120 ps at ss_cold (DR-7)" if corner == "ss_cold" else "(tt, for reference)"
        rows.append((f"LO edge at the switch gates, 10-90 %, slowest of the four, {corner}", budget,
                     f"{e:.1f} ps extracted ({s:.1f} ps schematic)",
                     verdict(e <= 120) if corner == "ss_cold" else "-", "lobuf, lobuf_schematic"))
    q, qs = need(pw, "tt", "quiescent_mw", "power"), need(pws, "tt", "quiescent_mw", "power_schematic")
    rows.append(("Quiescent power, tt, nominal", "<= schematic figure + 5 %",
                 f"{q:.4f} mW extracted, {qs:.4f} mW schematic ({100 * (q / qs - 1):+.1f} %)",
                 verdict(q <= 1.05 * qs), "power, power_schematic"))
    lbe, lbs = need(ext, "tt", "lobuf_ua", "lobuf"), need(sch, "tt", "lobuf_ua", "lobuf_schematic")
    rows.append(("LO buffers' supply current, tt (the power's part that the LO wires move)", "-",
                 f"{lbe:.1f} uA extracted, {lbs:.1f} uA schematic", "-", "lobuf, lobuf_schematic"))
    worst = max(leak.values())
    rows.append(("LO power at the RF port, extracted, 8 mismatch samples at each corner",
                 "<= -65 dBm, every corner",
                 "; ".join(f"{c} {v:.1f}" for c, v in sorted(leak.items())) + " dBm (worst of the samples)",
                 verdict(worst <= -65), f"the whole run, `{WHOLE}/spec/values.csv` (lo_rf_leakage)"))
    for corner in ("tt", "ss_cold"):
        sk = max(abs(need(ext, corner, k, "lobuf")) for k in ("skew_rise_ps", "skew_fall_ps"))
        rows.append((f"Edge skew between LOPI and LONI (N path's delay less P's, same edge), {corner}",
                     "<= 2 ps, extracted, nominal" if corner == "tt" else "(ss_cold, for reference)",
                     f"{sk:.2f} ps (rise {need(ext, corner, 'skew_rise_ps', 'lobuf'):+.2f}, "
                     f"fall {need(ext, corner, 'skew_fall_ps', 'lobuf'):+.2f})",
                     verdict(sk <= 2) if corner == "tt" else "-", "lobuf"))
    cr = [need(ext, "tt", k, "lobuf") for k in ("cross_rise_ps", "cross_fall_ps")]
    rows.append(("The gates' crossing, tt: LONI's fall less LOPI's rise, LONI's rise less LOPI's fall",
                 "- (set by each buffer's rise and fall delays)",
                 f"{cr[0]:+.1f} ps, {cr[1]:+.1f} ps (P path delays: rise "
                 f"{need(ext, 'tt', 'dp_rise_ps', 'lobuf'):.1f}, fall {need(ext, 'tt', 'dp_fall_ps', 'lobuf'):.1f} ps)",
                 "-", "lobuf"))
    g400, g406 = need(band, "tt", "gain_400_db", "band_edges"), need(band, "tt", "gain_406_db", "band_edges")
    rows.append(("Conversion gain at the band's edges, tt, -40 dBm", ">= 10 dB (the specification's limit)",
                 f"{g400:.2f} dB at 400 MHz, {g406:.2f} dB at 406 MHz", verdict(min(g400, g406) >= 10),
                 "band_edges"))
    lines = ["# ramix: the drawn mixer against its budgets (generated)", "",
             "Generated by `make budgets` (studies/budgets.py). The budgets are those of",
             "architecture.md, section \"Drawn mixer (ramix), beyond the specification\".",
             "\"Extracted\" is the whole mixer extracted flat from its drawn layout",
             "(build/layout/ramix.gds, C only) as signoff/ramix.toml simulates it;",
             "\"schematic\" is the same bench on the transistor schematics alone",
             "(`--schematic`), with no wire at all. Every figure is nominal but the LO",
             "power at the RF port, which is the whole run's mismatch row.", "",
             "| Quantity | Budget | Figure | | Run |", "|---|---|---|---|---|"]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    lines += ["", "Runs:", ""]
    for folder, *_ in RUNS:
        if stamp_of(OUT / folder) is None:
            raise BudgetError(f"{OUT / folder}: no stamp (run `make budgets`)")
        lines.append(f"- {folder}: {stamp_line(OUT / folder)}")
    lines.append(f"- the whole run: `signoff run {CONFIG}`, the report {WHOLE}/report.json "
                 f"written {whole_date()}.")
    (ROOT / RECORD).write_text("\n".join(lines) + "\n")
    print(f"studies.budgets: wrote {RECORD}")
    return 0


def whole_date():
    p = ROOT / WHOLE / "report.json"
    if not p.exists():
        raise BudgetError(f"{p}: no whole run of {CONFIG}")
    t = datetime.datetime.fromtimestamp(p.stat().st_mtime, datetime.timezone.utc)
    return f"{t:%Y-%m-%d %H:%M} UTC"


def main(argv):
    try:
        if argv == ["run"]:
            return run()
        if not argv:
            return write()
    except BudgetError as err:
        print(f"studies.budgets: {err}", file=sys.stderr)
        return 1
    print("usage: python -m studies.budgets [run]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
