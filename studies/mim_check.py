"""The MIM plates counted twice by the extraction: an own check (design review DR-16).

    python -m studies.mim_check          # the runs, the corrected netlists, the runs on them, the record
    python -m studies.mim_check record   # doc/mim_check.md from the runs already in build/mim_check

`make mim-check` runs the first; CI does not. It checks both netlists that
the sign-off simulates from a drawn layout: the core alone (signoff/core.toml,
its one leaf ramix_core) and the whole mixer (signoff/ramix.toml, its one
leaf ramix, extracted flat). What it does:

1. signoff's extraction. `signoff sim signoff/core.toml core_s11` and
   `signoff sim signoff/ramix.toml downconv` at the four locked corners
   (build/mim_check/extracted_core, build/mim_check/extracted_downconv). Each
   run folder holds the netlist that signoff extracted and simulated
   (cells.spice): core_s11's has the subckt ramix_core, downconv's the flat
   subckt ramix ("* ramix, extracted by Magic"), in which a net inside the
   core keeps its instance path (xcore_g) and the core's ports are the top's
   nets (RFIN, SRC, ifp, ifn, VDD, VSS). Each subckt must follow its
   "extracted by Magic" line and be the same in every run folder of its bench.
2. The correction, on each of the two subckts. Magic's extraction with the
   kit's rules puts metal4 over metal3 area capacitance, 84.03 aF/um2
   (libs.tech/magic/sky130A.tech, extract section: `defaultoverlap allm4
   metal4 allm3 metal3 84.03`), under every MIM top plate, where the capm
   plate lies between them and the MIM model already holds the plates'
   capacitance. For each sky130_fd_pr__cap_mim_m3_1 instance, 84.03 aF/um2
   x w x l (x m) is taken out of the Cw element between its two nets; the
   copies are written as build/mim_check/CORNER/ramix_core.sp and ramix.sp
   (generated, not committed), what was taken out per net pair is printed,
   and a Cw that would go negative, or a MIM with no Cw between its nets, is
   an error. Before that, the extracted totals of each subckt are checked
   against those that DR-16 names (RFIN-G ~ 683 fF of which 9 units of
   ~ 69 fF are plate overlap; SRC-G 81 fF with Cex at 28.14 um; IFP-VDD and
   IFN-VDD 183 fF each, within 2 %; G is g in the core, xcore_g in the flat
   mixer): a layout that no longer gives them fails, since the finding would
   be out of date. What the top's wiring adds to those totals (flat less
   core) is printed and recorded.
3. The runs on the corrected netlists. A scratch configuration,
   build/mim_check/mim_check.toml (generated, not committed), includes the
   locked limits (signoff/ramix.limits.toml: kind models, the corners) and
   lists two cells, each from a netlist file, which signoff includes as it
   is: ramix_core, `netlist = "build/mim_check/{corner}/ramix_core.sp"`, for
   core_s11, and ramix, `netlist = "build/mim_check/{corner}/ramix.sp"`, for
   downconv; its benches are core_s11 and downconv, with the decks and post
   steps of signoff/core.toml and signoff/ramix.toml, read from them.
   `signoff sim` of that configuration, one call a corner
   (build/mim_check/corrected/CORNER): with the netlist key and no
   schematic, signoff 1.6c refuses several corners in one call ("the
   schematic of ramix_core has no .subckt ramix_mirror, which ramix_core
   uses") and runs one corner a call. The same configuration with the
   uncorrected copies (ramix_core.extracted.sp, ramix.extracted.sp) runs
   both benches at tt (build/mim_check/same/tt): its figures must equal
   those of step 1, which shows that the route through the netlist key
   changes nothing but the netlist.
4. The record, doc/mim_check.md (generated): what was taken out of each
   netlist, and S11 worst, f_res and gain at each corner, "extracted"
   (step 1) and "corrected extraction" (step 3), with each run's command,
   date and commit. S11 must hold (<= -8 dB) on both; the command exits 1
   when it does not, or when a figure is missing, after writing the record.

The sign-off is not touched: its rows stay on signoff's extraction. Each run
is one signoff sim with at most J = 2 simulations at once (MIM_J).
"""
import datetime
import os
import re
import sys
import tomllib
from pathlib import Path

from ramix import gmid
from studies import crossings

ROOT = Path(__file__).resolve().parents[1]
OUT = Path("build/mim_check")
RECORD = Path("doc/mim_check.md")
EXT_CORE = OUT / "extracted_core"
EXT_DC = OUT / "extracted_downconv"
CORRECTED = OUT / "corrected"
SAME = OUT / "same"
CONFIG = OUT / "mim_check.toml"
SAME_CONFIG = OUT / "mim_check_same.toml"

MIM = "sky130_fd_pr__cap_mim_m3_1"
M4_M3_AF_UM2 = 84.03          # aF/um2, sky130A.tech: defaultoverlap allm4 metal4 allm3 metal3
S11_MAX_DB = -8.0              # the locked rows s11 and core_s11


class Netlist:
    """One extracted subckt that a bench of the check simulates: its cell, the
    step-1 run and bench that extract it, its source configuration, the name
    of the core's gate net in it, and what it is."""

    def __init__(self, cell, run, bench, config, g, what):
        self.cell, self.run, self.bench, self.config, self.g, self.what = cell, run, bench, config, g, what

    def file(self, same=False):
        return f"{self.cell}.extracted.sp" if same else f"{self.cell}.sp"


CORE = Netlist("ramix_core", EXT_CORE, "core_s11", "signoff/core.toml", "g",
               "the core alone (core_s11)")
FLAT = Netlist("ramix", EXT_DC, "downconv", "signoff/ramix.toml", "xcore_g",
               "the whole mixer, flat (downconv)")
NETLISTS = (CORE, FLAT)

# DR-16's extracted totals, fF, by net pair (G: the core's gate net, g in the
# core, xcore_g in the flat mixer); and Cc's plate overlap
DR16_TOTALS = ((("rfin", "G"), 683.0), (("src", "G"), 81.0), (("ifp", "vdd"), 183.0), (("ifn", "vdd"), 183.0))
DR16_CC_UNITS, DR16_CC_UNIT_FF = 9, 69.0
DR16_TOL = 0.02
SAME_TOL = {"worst_db": 1e-3, "f_res_mhz": 1e-3, "gain_db": 1e-3}


class MimError(Exception):
    """A check that could not be made, or failed: the command exits 1."""


def corner_names():
    return [c["name"] for c in gmid.corners()]


def jobs():
    return os.environ.get("MIM_J", "2")


# ---- netlist -----------------------------------------------------------------

def value(word, where):
    """A SPICE number with an optional scale suffix (f p n u m k meg g t)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", word)
    if not m:
        raise MimError(f"{where}: unparsed number {word!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12, None: 1.0}[m.group(2) and m.group(2).lower()]
    return float(m.group(1)) * scale


def subckt(text, cell, where):
    """The extracted subckt CELL of a cells file as its lines (continuations
    joined), from its '* CELL, extracted by Magic' line to its .ends."""
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw.rstrip())
    lines, inside = [], False
    for k, line in enumerate(joined):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            if k == 0 or joined[k - 1].strip().lower() != f"* {cell.lower()}, extracted by magic":
                raise MimError(f"{where}: .subckt {cell} does not follow '* {cell}, extracted by Magic': "
                               "not signoff's extraction")
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise MimError(f"{where}: no whole .subckt {cell}")


def pair(a, b):
    return tuple(sorted((a.lower(), b.lower())))


def parse(lines, where):
    """MIM units and Cw elements of an extracted subckt. Returns (mims, cws):
    mims [(name, top, bottom, area_um2)], cws {pair: [line index, name, a, b, farad]}."""
    mims, cws = [], {}
    for k, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if MIM in (w.lower() for w in words):
            at = [w.lower() for w in words].index(MIM)
            if at != 3:
                raise MimError(f"{where}: a MIM line that is not 'X top bottom {MIM} ...': {line}")
            params = dict(w.lower().split("=", 1) for w in words[4:] if "=" in w)
            if not {"w", "l"} <= params.keys() or len(params) != len(words[4:]):
                raise MimError(f"{where}: a MIM without w and l, or an unparsed word: {line}")
            area = value(params["w"], where) * value(params["l"], where) * value(params.get("m", "1"), where)
            mims.append((words[0], words[1], words[2], area))
        elif words[0][0] in "Cc":
            if len(words) != 4:
                raise MimError(f"{where}: unparsed capacitor line: {line}")
            key = pair(words[1], words[2])
            if key in cws:
                raise MimError(f"{where}: two capacitors between {words[1]} and {words[2]}")
            cws[key] = [k, words[0], words[1], words[2], value(words[3], where)]
    if not mims:
        raise MimError(f"{where}: no {MIM} in {lines[0].split()[1]}")
    return mims, cws


def overlap(mims):
    """{pair: (units, area um2, farad)} to take out, from the MIM units."""
    out = {}
    for _, top, bottom, area in mims:
        n, a, _ = out.get(pair(top, bottom), (0, 0.0, 0.0))
        out[pair(top, bottom)] = (n + 1, a + area, (a + area) * M4_M3_AF_UM2 * 1e-18)
    return out


def dr16_totals(cws, g):
    """[(label, extracted fF, DR-16's fF)] of the net pairs that DR-16 names,
    with the core's gate net named g; a pair with no Cw is an error."""
    out = []
    for (a, b), total in DR16_TOTALS:
        key = pair(a, g if b == "G" else b)
        if key not in cws:
            raise MimError(f"DR-16: no capacitor between {key[0]} and {key[1]} in the extraction")
        out.append((f"{cws[key][2]}-{cws[key][3]}", cws[key][4] * 1e15, total))
    return out


def check_dr16(mims, cws, g="g"):
    """The extracted totals that DR-16 names, within DR16_TOL; lines of text."""
    said = []
    for label, got, total in dr16_totals(cws, g):
        if abs(got / total - 1) > DR16_TOL:
            raise MimError(f"DR-16 says {label} {total:g} fF; the extraction has {got:.1f} fF: "
                           "the finding is out of date")
        said.append(f"{label}: {got:.1f} fF extracted (DR-16: {total:g} fF)")
    cc = [area for _, t, b, area in mims if pair(t, b) == pair(g, "rfin")]
    unit = [a * M4_M3_AF_UM2 * 1e-3 for a in cc]
    if len(cc) != DR16_CC_UNITS or any(abs(u / DR16_CC_UNIT_FF - 1) > DR16_TOL for u in unit):
        raise MimError(f"DR-16 says Cc is {DR16_CC_UNITS} units of ~{DR16_CC_UNIT_FF:g} fF of plate overlap; "
                       f"the extraction has {len(cc)} units of {', '.join(f'{u:.1f}' for u in unit)} fF")
    said.append(f"Cc ({g}-RFIN): {len(cc)} units of {unit[0]:.1f} fF plate overlap, {sum(unit):.1f} fF "
                f"(DR-16: {DR16_CC_UNITS} x ~{DR16_CC_UNIT_FF:g} fF)")
    return said


def top_wiring(core_cws, flat_cws):
    """What the top's wiring adds to DR-16's totals: [(flat label, core fF, flat fF)]."""
    return [(lf, c, f) for (_, c, _), (lf, f, _) in zip(dr16_totals(core_cws, CORE.g), dr16_totals(flat_cws, FLAT.g))]


def correct(lines, where):
    """The corrected subckt lines and the table of what was taken out:
    [(a, b, units, area, extracted F, taken F, left F)]."""
    mims, cws = parse(lines, where)
    out, table = list(lines), []
    for key, (units, area, take) in sorted(overlap(mims).items()):
        if key not in cws:
            raise MimError(f"{where}: MIM units between {key[0]} and {key[1]} but no Cw between them")
        k, name, a, b, c = cws[key]
        left = c - take
        if left < 0:
            raise MimError(f"{where}: {name} {a}-{b} would go negative: {c * 1e15:.2f} fF less "
                           f"{take * 1e15:.2f} fF of plate overlap")
        out[k] = f"{name} {a} {b} {left:.6g}"
        table.append((a, b, units, area, c, take, left))
    return out, table, mims, cws


def extracted(net):
    """The subckt of a netlist, the same in every run folder of step 1, and
    the first file it was read from."""
    first, source = None, None
    for c in corner_names():
        f = ROOT / net.run / "spec" / net.bench / c / "cells.spice"
        if not f.exists():
            raise MimError(f"{f}: missing (step 1 did not run at {c})")
        sub = subckt(f.read_text(), net.cell, f)
        if first is None:
            first, source = sub, f
        elif sub != first:
            raise MimError(f"{f}: its {net.cell} differs from {source}")
    return first, source


def netlists():
    """Step 2: read the extractions of step 1, check them, write the corrected
    and the uncorrected copies per corner and the two configurations.
    Returns {cell: (table, said)} and the top wiring's lines."""
    done, cws_of = {}, {}
    for net in NETLISTS:
        lines, source = extracted(net)
        out_lines, table, mims, cws = correct(lines, source)
        try:
            said = check_dr16(mims, cws, net.g)
        except MimError as err:
            raise MimError(f"{net.cell} ({source.relative_to(ROOT)}): {err}") from None
        done[net.cell], cws_of[net.cell] = (table, said), cws
        head = ["* generated by `python -m studies.mim_check` (studies/mim_check.py); do not edit",
                f"* from signoff's extraction of {net.what}: {source.relative_to(ROOT)},",
                "* the same in every run of step 1"]
        for c in corner_names():
            d = ROOT / OUT / c
            d.mkdir(parents=True, exist_ok=True)
            (d / net.file()).write_text("\n".join(head + [
                f"* corrected: {M4_M3_AF_UM2} aF/um2 x each {MIM} unit's top-plate area taken out of the Cw",
                "* between its two nets (design review DR-16)"] + out_lines) + "\n")
            (d / net.file(same=True)).write_text("\n".join(head + ["* uncorrected copy"] + lines) + "\n")
    wiring = top_wiring(cws_of[CORE.cell], cws_of[FLAT.cell])
    (ROOT / CONFIG).write_text(config_text(False, "the corrected extractions"))
    (ROOT / SAME_CONFIG).write_text(config_text(True, "uncorrected copies of signoff's extractions"))
    return done, wiring


def config_text(same, what):
    """A scratch configuration: the locked limits, the two extracted cells from
    their netlist files, the two benches of the check."""
    benches = {}
    for net in NETLISTS:
        conf = tomllib.loads((ROOT / net.config).read_text())
        bench = [b for b in conf["bench"] if b["name"] == net.bench]
        if len(bench) != 1:
            raise MimError(f"{net.config}: no one bench {net.bench}")
        benches[net.bench] = bench[0]
    lines = ["# generated by `python -m studies.mim_check` (studies/mim_check.py); not committed.",
             f"# ramix_core and ramix from {what}, included as they are; the",
             "# benches' decks as in signoff/core.toml and signoff/ramix.toml.",
             'include = "signoff/ramix.limits.toml"']
    for net in NETLISTS:
        lines += ["", f"# {net.what}", "[[cell]]", f"name = {repr_str(net.cell)}",
                  f"netlist = {repr_str(str(OUT / '{corner}' / net.file(same)))}"]
    for net in NETLISTS:
        lines += ["", "[[bench]]"] + [f"{k} = {repr_str(v)}" for k, v in benches[net.bench].items()]
    return "\n".join(lines) + "\n"


def repr_str(s):
    if not isinstance(s, str):
        raise MimError(f"unexpected configuration value {s!r}")
    return '"' + s.replace("\\", "\\\\").replace('"', '\\"') + '"'


# ---- runs --------------------------------------------------------------------

def run(out, cmd):
    """One signoff sim into out, with its log and stamp (studies.crossings)."""
    return crossings.run_stamped(out, cmd)


def figures(out, bench, corner):
    """{name: value} that a run printed: the deck's log and the post step's."""
    d = ROOT / out / "spec" / bench / corner
    figs = {}
    for log in ("run.log", "post.log"):
        if not (d / log).exists():
            continue
        for line in (d / log).read_text(errors="replace").splitlines():
            m = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
            if m:
                if m.group(1) in figs and figs[m.group(1)] != float(m.group(2)):
                    raise MimError(f"{d}: {m.group(1)} printed twice, differently")
                figs[m.group(1)] = float(m.group(2))
    return figs


# ---- record ------------------------------------------------------------------

WANT = (("core_s11", "worst_db", "S11 worst, 400 to 406 MHz (dB)"),
        ("core_s11", "f_res_mhz", "f_res (MHz)"),
        ("downconv", "gain_db", "Gain (dB)"))


def results():
    """{(set, corner, figure): value or None} for the extracted and the corrected
    sets, and the check of the 'same' runs."""
    got = {}
    for c in corner_names():
        for bench, fig, _ in WANT:
            ext = figures(EXT_CORE if bench == "core_s11" else EXT_DC, bench, c)
            got[("extracted", c, fig)] = ext.get(fig)
            got[("corrected", c, fig)] = figures(CORRECTED / c, bench, c).get(fig)
    same = []
    for bench, fig, _ in WANT:
        a = got[("extracted", "tt", fig)]
        b = figures(SAME / "tt", bench, "tt").get(fig)
        ok = a is not None and b is not None and abs(a - b) <= SAME_TOL[fig]
        same.append((fig, a, b, ok))
    return got, same


def fmt(v, digits=2):
    return "missing" if v is None else f"{v:.{digits}f}"


def write_record(done, wiring):
    got, same = results()
    problems = []
    lines = ["# ramix: MIM plate overlap taken out of the extracted core and mixer (DR-16) (generated)", "",
             f"Generated by `make mim-check` (`python -m studies.mim_check`, studies/mim_check.py) on "
             f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC at commit "
             f"{crossings.git('rev-parse', '--short', 'HEAD')}; do not edit. Design review DR-16: the kit's "
             f"Magic rules add metal4-over-metal3 area capacitance ({M4_M3_AF_UM2} aF/um2) under every MIM "
             "top plate, which the MIM model likely holds already. This own check takes it out of both "
             "extracted netlists that the sign-off simulates, the core alone and the whole mixer, and runs "
             "the match and the gain on them. The sign-off's rows stay on signoff's extraction.", "",
             "Marks: **extracted**, signoff's extraction (C only) as the sign-off simulates it; "
             "**corrected extraction**, the same netlist with the plate overlap taken out of its Cw "
             "elements. core_s11 (signoff/core.toml) has the core alone extracted, with the IF followers' "
             "schematic as its load; downconv (signoff/ramix.toml) has the whole mixer drawn and extracted "
             "flat (core, LO buffers, IF followers and the top's wiring).", "",
             "## Runs", ""]
    lines += crossings.run_lines((EXT_CORE, EXT_DC, *(CORRECTED / c for c in corner_names()), SAME / "tt"), problems)
    lines += ["", "## What was taken out", "",
              f"{M4_M3_AF_UM2} aF/um2 x w x l of each {MIM} unit, out of the Cw element between its two "
              "nets, in each netlist as signoff extracted it (the same subckt in the four corners' run "
              "folders of its bench)."]
    for net in NETLISTS:
        table, said = done[net.cell]
        lines += ["", f"### {net.cell}: {net.what}", "",
                  f"From {net.run}/spec/{net.bench}/CORNER/cells.spice.", "",
                  "| Nets | MIM units | Top-plate area (um2) | Cw extracted (fF) | Taken out (fF) | Cw left (fF) |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {a}-{b} | {n} | {area:.1f} | {c * 1e15:.2f} | {t * 1e15:.2f} | {left * 1e15:.2f} |"
                  for a, b, n, area, c, t, left in table]
        lines += ["", "Checked against DR-16's figures (within 2 %): " + "; ".join(said) + "."]
    lines += ["", "What the top's wiring adds to DR-16's totals (the flat mixer's Cw less the core's): "
              + "; ".join(f"{label} {c:.2f} to {f:.2f} fF ({f - c:+.2f} fF, {100 * (f / c - 1):+.1f} %)"
                          for label, c, f in wiring) + "."]
    lines += ["", "## Match and gain on both netlists", "",
              "core_s11 (signoff/core.toml's bench: the core alone on the bench board, each switch state "
              "held) for S11 and f_res (Im Zin = 0, the worse state at 403 MHz); downconv "
              "(signoff/ramix.toml's bench, -40 dBm, the whole mixer) for the gain. Limit: S11 <= -8 dB.", "",
              "| Corner | " + " | ".join(f"{h}, extracted | {h}, corrected extraction" for _, _, h in WANT)
              + " | Gain shift (dB) | f_res shift (MHz) |",
              "|---|" + "---|---|" * len(WANT) + "---|---|"]
    for c in corner_names():
        row = [c]
        for bench, fig, _ in WANT:
            for which in ("extracted", "corrected"):
                v = got[(which, c, fig)]
                if v is None:
                    problems.append(f"{bench}.{fig} missing at {c} ({which})")
                mark = " **MISS**" if fig == "worst_db" and v is not None and v > S11_MAX_DB else ""
                if mark:
                    problems.append(f"S11 {v:.2f} dB at {c} ({which}) misses {S11_MAX_DB:g} dB")
                row.append(fmt(v, 2 if fig != "f_res_mhz" else 1) + mark)
        shift = lambda fig: (None if None in (got[("corrected", c, fig)], got[("extracted", c, fig)])
                             else got[("corrected", c, fig)] - got[("extracted", c, fig)])
        row += [fmt(shift("gain_db"), 3), fmt(shift("f_res_mhz"), 1)]
        lines.append("| " + " | ".join(row) + " |")
    lines += ["", "The route through the netlist key, with the uncorrected copies, at tt (must equal the "
              "extracted runs): " + "; ".join(
                  f"{fig} {fmt(a, 4)} against {fmt(b, 4)}{'' if ok else ' **DIFFERS**'}" for fig, a, b, ok in same)
              + "."]
    problems += [f"the uncorrected copy gives {fig} {fmt(b, 4)} against {fmt(a, 4)}" for fig, a, b, ok in same if not ok]
    lines += ["", "## Open", ""] + ([f"- {p}" for p in problems] or ["- nothing: S11 holds on both netlists "
                                                                     "at every corner, every figure is there."])
    (ROOT / RECORD).write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD}")
    for p in problems:
        print(f"mim_check: {p}", file=sys.stderr)
    return 1 if problems else 0


def print_table(done, wiring):
    for net in NETLISTS:
        table, said = done[net.cell]
        for line in said:
            print(f"DR-16, {net.cell}: {line}")
        for a, b, n, area, c, t, left in table:
            print(f"{net.cell} {a}-{b}: {n} MIM unit{'s' if n != 1 else ''}, {area:.1f} um2: "
                  f"Cw {c * 1e15:.2f} fF less {t * 1e15:.2f} fF = {left * 1e15:.2f} fF")
    for label, c, f in wiring:
        print(f"top wiring: {label} {c:.2f} fF in the core, {f:.2f} fF in the flat mixer ({f - c:+.2f} fF)")


def everything():
    cs = ",".join(corner_names())
    status = 0
    status |= run(EXT_CORE, ["signoff", "sim", CORE.config, CORE.bench, "--corner", cs,
                             "--out", str(EXT_CORE), "-j", jobs()])
    status |= run(EXT_DC, ["signoff", "sim", FLAT.config, FLAT.bench, "--corner", cs,
                           "--samples", "0", "--out", str(EXT_DC), "-j", jobs()])
    done, wiring = netlists()
    print_table(done, wiring)
    for c in corner_names():
        status |= run(CORRECTED / c, ["signoff", "sim", str(CONFIG), CORE.bench, FLAT.bench, "--corner", c,
                                      "--samples", "0", "--out", str(CORRECTED / c), "-j", jobs()])
    status |= run(SAME / "tt", ["signoff", "sim", str(SAME_CONFIG), CORE.bench, FLAT.bench, "--corner", "tt",
                                "--samples", "0", "--out", str(SAME / "tt"), "-j", jobs()])
    return write_record(done, wiring) or (1 if status else 0)


def main(argv):
    try:
        if argv == []:
            return everything()
        if argv == ["record"]:
            done, wiring = netlists()
            print_table(done, wiring)
            return write_record(done, wiring)
        print("usage: python -m studies.mim_check [record]", file=sys.stderr)
        return 2
    except (MimError, gmid.ToolError, OSError) as err:
        print(f"mim_check: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
