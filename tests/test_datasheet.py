"""Cases for ramix.datasheet on a synthetic run tree: the model benches' files
from tests/cases/datasheet/ (make_cases.py), the rest (reports, tables,
values, netlists, waveforms, the blocker sweep) written here in a temporary
folder in the formats that signoff and the benches leave. The figures are
made up; the cases check what is read, marked and refused."""
import hashlib
import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from ramix import datasheet as ds

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
WHEN = 1767323040        # 2026-01-02 03:04 UTC, the synthetic runs' date
INPUTS = ("benches/s11.sp", "benches/board.spice", "ip/ramix.spice")
BLOCKS = ("ip/ramix.spice", "ip/ramix_core.spice", "ip/ramix_mirror.spice", "ip/ramix_replica.spice",
          "ip/ramix_gm.spice", "ip/ramix_switch.spice", "ip/ramix_ifload.spice",
          "ip/ramix_lobuf.spice", "ip/ramix_ifbuf.spice")
LEF = CASES / "lef" / "ramix.lef"
PORTS = "RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS"
# the three netlists a run folder's cells.spice may hold: the whole mixer
# extracted flat (every run since the top is drawn), the core extracted
# with the other blocks as schematics (older runs), every block's schematic
SCHEMATIC = ("* The cells of bench x\n* ramix\n.subckt ramix_core RFIN SRC\n.ends\n"
             f".subckt ramix {PORTS}\n.ends\n")
EXTRACTED_CORE = (f"* The cells of bench x\n{ds.EXTRACTED_CORE}\n.subckt ramix_core RFIN SRC\n.ends\n"
                  f"* ramix\n.subckt ramix {PORTS}\n.ends\n")
CORE_ALONE = f"* The cells of bench core_s11\n{ds.EXTRACTED_CORE}\n.subckt ramix_core RFIN SRC\n.ends\n"
EXTRACTED = (f"* The cells of bench x\n{ds.EXTRACTED_MIXER}\n.subckt ramix {PORTS}\n"
             "X0 xcore_irep xcore_irep VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5\n.ends\n")
MIXER_FIGS = {"ramix.area_um2": 6000.0, "ramix.wiring_fF": 2100.0}
CORE_FIGS = {"ramix_core.area_um2": 28258.0, "ramix_core.wiring_fF": 1628.0}


def checks(*names):
    return {n: {"status": "pass", "seconds": 1.0, "items": [{"name": "ramix", "status": "pass",
                                                             "text": f"{n} made-up item"}]}
            for n in names}


def sha(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def value_of(row, where):
    """A made-up figure that meets the row's limit."""
    lo, hi = row.get("min"), row.get("max")
    if lo is not None:
        return lo + 5.0 + 0.1 * len(where)
    return hi - 0.5 - 0.01 * len(where)


def places(row):
    cs = row.get("corners", list(CORNERS))
    if row.get("samples"):
        return [f"{c} sample {k}" for c in cs for k in range(1, row["samples"] + 1)]
    return list(cs)


def write_run(runs, name, cells=EXTRACTED, figures=None, skip_rows=(), check=None, inputs=None):
    folder = runs / name
    spec = folder / "spec"
    spec.mkdir(parents=True)
    vals = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in ds.config_rows(name):
        bench = row["figure"].split(".")[0]
        if row["name"] in skip_rows:
            table.append(f"| {row['about']} | at most 1 |  | {row['unit']} |  |  |  | not measured |")
            continue
        ws = places(row)
        v = [value_of(row, w) for w in ws]
        for w, x in zip(ws, v):
            vals.append(f"{row['name']},{w},{x:.6g},{row['unit']},schematic")
            d = spec / bench / w.replace(" ", "_")
            d.mkdir(parents=True, exist_ok=True)
            (d / "cells.spice").write_text(cells)
        k = int(np.argmax(v)) if row.get("max") is not None else int(np.argmin(v))
        limit = f"at least {row['min']:g}" if row.get("min") is not None else f"at most {row['max']:g}"
        table.append(f"| {row['about']} | {limit} | {v[k]:.5g} | {row['unit']} | {ws[k]} | "
                     f"{min(v):.5g} | {max(v):.5g} | met |")
    (spec / "values.csv").write_text("\n".join(vals) + "\n")
    (spec / "table.md").write_text("\n".join(table) + "\n")
    report = {"version": "1.6c", "name": name, "verdict": "PASS", "not_run": [],
              "figures": figures or {}, "checks": check or {},
              "inputs": {f: sha(ROOT / f) for f in INPUTS} | (inputs or {})}
    rp = folder / "report.json"
    rp.write_text(json.dumps(report))
    os.utime(rp, (WHEN, WHEN))
    return folder


def write_s11(spec):
    f = np.linspace(380e6, 420e6, 161)
    for c in CORNERS:
        a = -12 - 10 * np.exp(-((f - 403e6) / 8e6) ** 2)
        body = "".join(f" {x:.10e} {y:.10e} {y + 0.01:.10e}\n" for x, y in zip(f, a))
        (spec / "s11" / c / "s11_sweep.wrdata").write_text(
            " frequency s11_sweep_a_db s11_sweep_b_db\n" + body)


def write_downconv(spec):
    dt = 0.25e-9
    t = 0.5e-6 + np.arange(4001) * dt
    rf = 3.16e-3 * np.cos(2 * np.pi * 403e6 * t)
    vif = 0.016 * np.cos(2 * np.pi * 10e6 * t + 0.3)
    lo = 0.004 * np.cos(2 * np.pi * 393e6 * t)
    cols = (rf, 1.2 + vif / 2 + lo, 1.2 - vif / 2 + lo / 2)
    lines = [" ".join(f"{t[k]:.10e} {c[k]:.10e}" for c in cols) for k in range(t.size)]
    (spec / "downconv/tt/downconv.wrdata").write_text("\n".join(lines) + "\n")


def write_blocker_sweep(folder, cells=EXTRACTED, made=True):
    for c in ("tt", "ff_cold"):
        for p in (-28, -25, -22):
            d = folder / "spec/blocker" / f"{c}_pblk_{p}"
            d.mkdir(parents=True)
            ch = 0.14 * 10 ** ((p + 22) / 10)
            (d / "post.log").write_text(f"gain_change_db = {ch:.6g}\nim2_dbc = -100\n"
                                        f"gain_alone_db = 20\ngain_change_if_db = {ch / 10:.6g}\n")
            (d / "cells.spice").write_text(cells)
    if made:
        (folder / "made.txt").write_text("commit = 0123456789abcdef\nlocal_changes = no\n"
                                         "date = 2026-01-02 02:00 UTC\n")


def mixer_inputs(gds, lef=LEF):
    """The mixer run's inputs beyond INPUTS: the block files, the GDS (a
    made-up file in the temporary folder, by its absolute path) and the LEF."""
    return ({f: sha(ROOT / f) for f in BLOCKS} | {str(gds): sha(gds)}
            | {ds.rel_to(lef, ROOT): sha(lef)})


def write_mixer(runs, gds, lef=LEF, figures=MIXER_FIGS, check=("drc", "lvs", "lef")):
    return write_run(runs, "mixer", figures=figures, check=checks(*check), inputs=mixer_inputs(gds, lef))


@pytest.fixture
def tree(tmp_path):
    runs = tmp_path / "signoff"
    ramix = write_run(runs, "ramix")
    write_run(runs, "core", cells=CORE_ALONE, figures=CORE_FIGS, check=checks("drc", "lvs"))
    gds = tmp_path / "layout/ramix.gds"
    gds.parent.mkdir()
    gds.write_bytes(b"made-up bytes standing for the GDS")
    for png in ("ramix_layout.png", "core_layout.png"):
        (tmp_path / "layout" / png).write_bytes(b"made-up bytes standing for a layout plot")
    write_mixer(runs, gds)
    spec = ramix / "spec"
    for c in CORNERS:
        shutil.copytree(CASES / "model" / c, spec / "model" / c, dirs_exist_ok=True)
    shutil.copytree(CASES / "model_p1db" / "tt", spec / "model_p1db" / "tt", dirs_exist_ok=True)
    for k in range(1, 9):
        (spec / "power" / f"tt_sample_{k}" / "post.log").write_text(
            f"quiescent_mw = 0.{680 + k}\nsupply_ua = {380 + k}\n")
    write_s11(spec)
    write_downconv(spec)
    write_blocker_sweep(runs / "ramix.sim.blocker")
    return tmp_path


def views(tmp, lef=LEF):
    """The two layout plots are made-up files in the temporary folder (the
    datasheet references them, it does not read them)."""
    return ds.Views(mixer_png=tmp / "layout/ramix_layout.png", core_png=tmp / "layout/core_layout.png",
                    lef=lef, gds=tmp / "layout/ramix.gds")


def generate(tmp, lef=LEF):
    return ds.generate(tmp / "signoff", tmp / "doc", tmp / "signoff/ramix.sim.blocker", views(tmp, lef))


# ---- the whole datasheet -----------------------------------------------------

def test_writes_the_datasheet_and_small_plots(tree):
    files = generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    pngs = [f for f in files if f.suffix == ".png"]
    assert 5 <= len(pngs) <= ds.MAX_PLOTS
    for p in pngs:
        assert p.parent == tree / "doc/datasheet"
        assert 0 < p.stat().st_size < 200_000
        assert f"]({p.relative_to(tree / 'doc').as_posix()})" in md
    assert "generated by `make datasheet`" in md.lower()
    assert "](layout/ramix_layout.png)" not in md
    assert "](../layout/ramix_layout.png)" in md and "](../layout/core_layout.png)" in md


def test_names_each_run_by_its_report_date_and_commit(tree):
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    head = ds.git(ROOT, "rev-parse", "--short=7", "HEAD").stdout.decode().strip()
    assert f"`signoff run signoff/ramix.toml` of 2026-01-02 03:04 UTC on commit {head}" in md
    assert f"`signoff run signoff/core.toml` of 2026-01-02 03:04 UTC on commit {head}" in md
    assert f"`signoff run signoff/mixer.toml` of 2026-01-02 03:04 UTC on commit {head}" in md
    assert "`make blocker-sweep` of 2026-01-02 02:00 UTC on commit 0123456" in md


def test_every_row_of_the_three_configurations_with_its_source(tree):
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    lines = md.splitlines()
    for name in ("ramix", "core", "mixer"):
        for row in ds.config_rows(name):
            got = [ln for ln in lines if ln.startswith(f"| {row['about']} |")]
            assert len(got) == 1, row["name"]
            src = got[0].rstrip(" |").rsplit("|", 1)[1].strip()
            if row["figure"] in ("model.p1db_dbm", "model.iip3_dbm"):
                assert src == "model"
            elif row["figure"].startswith("model"):
                assert src == "model against the extracted mixer"
            elif name == "core":
                assert src == "extracted core alone"
            elif name == "mixer":
                assert src == "extracted mixer alone"
            else:
                assert src == "extracted mixer"
    assert "simulates the whole mixer extracted flat" in md
    assert "**extracted mixer** (the whole mixer" in md
    assert "**extracted core** (" not in md and "**schematic** (" not in md


def test_fong_side_by_side_quotes_table_4_1_and_names_both_definitions(tree):
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    part = md.split("## Beside Fong's class-AB mixer", 1)[1]
    for quote in ("7.5 dB: power gain", "2.5 dBm (Table 4.1, measured)", "-1.5 dBm (Table 4.1, measured)",
                  "-47.5 dBm", "10.1 mA", "-0.25 dB with a -10 dBm blocker", "-0.2 dB with a -5 dBm blocker",
                  "7.5 dB: single sideband", "2.7 V to 5 V"):
        assert quote in part, quote
    gain = [ln for ln in part.splitlines() if ln.startswith("| Conversion gain |")][0]
    assert "voltage gain" in gain and "20 kohm" in gain and "1 pF" in gain and "extracted mixer" in gain
    assert "power gain" in gain and "measured" in gain
    for q in ("Input third-order intercept", "Input 1 dB compression"):
        ln = [x for x in part.splitlines() if x.startswith(f"| {q} |")][0]
        assert "(model)" in ln and "available power" in ln and "measured" in ln
    assert "section 4.1" in part and "fong-1997" not in md


@pytest.mark.parametrize("cells,mark", [(SCHEMATIC, "schematic"), (EXTRACTED_CORE, "extracted core"),
                                        (EXTRACTED, "extracted mixer")])
def test_a_sweep_is_marked_by_its_netlist(tree, cells, mark):
    shutil.rmtree(tree / "signoff/ramix.sim.blocker")
    write_blocker_sweep(tree / "signoff/ramix.sim.blocker", cells=cells)
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    assert f"`make blocker-sweep` (**{mark}**" in md
    assert f"**{mark}** ({ds.MARKS[mark]})" in md


def test_an_older_run_on_the_extracted_core_reads_as_such(tree):
    shutil.rmtree(tree / "signoff/ramix")
    write_run(tree / "signoff", "ramix", cells=EXTRACTED_CORE)
    (tree / "signoff/ramix/spec/power").mkdir(exist_ok=True)
    shutil.rmtree(tree / "signoff/ramix/spec/power")
    for k in range(1, 9):
        d = tree / "signoff/ramix/spec/power" / f"tt_sample_{k}"
        d.mkdir(parents=True)
        (d / "cells.spice").write_text(EXTRACTED_CORE)
        (d / "post.log").write_text(f"quiescent_mw = 0.{680 + k}\nsupply_ua = {380 + k}\n")
    spec = tree / "signoff/ramix/spec"
    for c in CORNERS:
        shutil.copytree(CASES / "model" / c, spec / "model" / c, dirs_exist_ok=True)
    shutil.copytree(CASES / "model_p1db" / "tt", spec / "model_p1db" / "tt", dirs_exist_ok=True)
    write_s11(spec)
    write_downconv(spec)
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    row = [ln for ln in md.splitlines() if ln.startswith("| Input reflection S11")][0]
    assert row.rstrip(" |").endswith("| extracted core")
    assert "simulates the whole mixer extracted flat" not in md
    assert "the From column says what each row's bench simulated" in md


# ---- what is refused ---------------------------------------------------------

@pytest.mark.parametrize("rel", ["model/ss_hot/model_sweep.csv", "model/tt/model_twotone.csv",
                                 "model_p1db/tt/p1db_compare.csv", "s11/ff_cold/s11_sweep.wrdata",
                                 "downconv/tt/downconv.wrdata", "power/tt_sample_3/post.log"])
def test_a_missing_run_file_is_named(tree, rel):
    (tree / "signoff/ramix/spec" / rel).unlink()
    with pytest.raises(ds.DatasheetError, match=rel.replace(".", r"\.")):
        generate(tree)
    assert not (tree / "doc/datasheet.md").exists()
    assert not (tree / "doc/datasheet").exists() and not (tree / "doc/datasheet.new").exists()


@pytest.mark.parametrize("case,msg", [("header", "header"), ("nan", "NaN"), ("order", "ascending"),
                                      ("short", "fields")])
def test_a_bad_model_sweep_is_refused(tree, case, msg):
    shutil.copy(CASES / "bad" / f"{case}.csv", tree / "signoff/ramix/spec/model/tt/model_sweep.csv")
    with pytest.raises(ds.DatasheetError, match=msg):
        generate(tree)


def test_reader_gives_the_columns():
    t = ds.read_table_csv(CASES / "model/tt/model_sweep.csv", ds.MODEL_SWEEP, "x")
    assert list(t) == list(ds.MODEL_SWEEP)
    assert t["prf_dbm"][0] == -40 and t["current_ratio"][6] == pytest.approx(2.2, abs=1e-4)
    t = ds.read_table_csv(CASES / "model_p1db/tt/p1db_compare.csv", ds.P1DB_COMPARE, "x")
    assert t["gain_tr_db"].size == t["prf_dbm"].size == 11


def test_missing_blocker_sweep_names_its_make_target(tree):
    shutil.rmtree(tree / "signoff/ramix.sim.blocker")
    with pytest.raises(ds.DatasheetError, match="make blocker-sweep"):
        generate(tree)


def test_blocker_sweep_without_its_record_is_refused(tree):
    (tree / "signoff/ramix.sim.blocker/made.txt").unlink()
    with pytest.raises(ds.DatasheetError, match="made.txt.*make blocker-sweep"):
        generate(tree)


def test_a_row_not_measured_is_an_error(tree):
    shutil.rmtree(tree / "signoff/ramix")
    write_run(tree / "signoff", "ramix", skip_rows=("iip3",))
    with pytest.raises(ds.DatasheetError, match="row iip3"):
        generate(tree)


def test_a_run_of_other_sources_is_refused(tree):
    rp = tree / "signoff/ramix/report.json"
    r = json.loads(rp.read_text())
    r["inputs"]["benches/s11.sp"] = "0" * 64
    rp.write_text(json.dumps(r))
    with pytest.raises(ds.DatasheetError, match="changed since the run.*benches/s11.sp"):
        generate(tree)


def test_a_missing_report_names_the_command(tree):
    (tree / "signoff/core/report.json").unlink()
    with pytest.raises(ds.DatasheetError, match="signoff run signoff/core.toml"):
        generate(tree)


def test_netlist_marks(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert ds.netlist_mark(tmp_path) == "extracted mixer"
    (tmp_path / "cells.spice").write_text(EXTRACTED_CORE)
    assert ds.netlist_mark(tmp_path) == "extracted core"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert ds.netlist_mark(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* nothing\n")
    with pytest.raises(ds.DatasheetError, match="holds no ramix"):
        ds.netlist_mark(tmp_path)


def test_a_flat_mark_on_a_netlist_that_is_not_flat_is_refused(tmp_path):
    """The head line alone does not make a netlist the flat extraction."""
    (tmp_path / "cells.spice").write_text(EXTRACTED + ".subckt ramix_lobuf IN OUT VDD VSS\n.ends\n")
    with pytest.raises(ds.DatasheetError, match="not the one flat subckt ramix"):
        ds.netlist_mark(tmp_path)
    (tmp_path / "cells.spice").write_text(f"{ds.EXTRACTED_MIXER}\n")
    with pytest.raises(ds.DatasheetError, match="subckts none"):
        ds.netlist_mark(tmp_path)


def test_command_fails_naming_what_is_missing(tree, capsys):
    (tree / "signoff/ramix/spec/model/tt/model_sweep.csv").unlink()
    v = views(tree)
    rc = ds.main(["--runs", str(tree / "signoff"), "--out", str(tree / "doc"), "--layout", str(v.mixer_png),
                  "--core-layout", str(v.core_png), "--lef", str(v.lef), "--gds", str(v.gds)])
    assert rc == 1
    assert "model/tt/model_sweep.csv" in capsys.readouterr().err


def test_a_failed_run_keeps_the_old_datasheet(tree):
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    (tree / "doc/datasheet/stale.png").write_bytes(b"x")
    generate(tree)
    assert not (tree / "doc/datasheet/stale.png").exists()
    (tree / "signoff/ramix/spec/s11/tt/s11_sweep.wrdata").unlink()
    with pytest.raises(ds.DatasheetError):
        generate(tree)
    assert (tree / "doc/datasheet.md").read_text() == md
    assert len(list((tree / "doc/datasheet").glob("*.png"))) == 5
    assert not (tree / "doc/datasheet.new").exists()


# ---- the drawn mixer: its run, layout, pins and views ------------------------

def section(md, title):
    return md.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


def test_the_mixer_run_with_its_checks_area_and_wiring(tree):
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    assert "Rows of signoff/mixer.toml (the drawn mixer alone)" in md
    ln = [x for x in md.splitlines() if x.startswith("| ramix (whole mixer) |")][0]
    for part in ("drc made-up item", "lvs made-up item", "lef made-up item", "6000 (ramix.area_um2)",
                 "2100 (ramix.wiring_fF)", "signoff run signoff/mixer.toml"):
        assert part in ln, part
    ln = [x for x in md.splitlines() if x.startswith("| ramix_core (core) |")][0]
    assert "28258 (ramix_core.area_um2)" in ln and "1628 (ramix_core.wiring_fF)" in ln


def test_layout_section_shows_both_plots_and_areas(tree):
    generate(tree)
    lay = section((tree / "doc/datasheet.md").read_text(), "Layout")
    assert "![ramix as drawn](../layout/ramix_layout.png)" in lay
    assert "![ramix_core as drawn](../layout/core_layout.png)" in lay
    assert "6000 um2 (ramix.area_um2)" in lay and "28258 um2 (ramix_core.area_um2)" in lay


def test_pin_table_from_the_lef(tree):
    """Every pin of tests/cases/datasheet/lef/ramix.lef with its layer,
    rectangle and edge; the other MACRO of that file is passed over."""
    generate(tree)
    lay = section((tree / "doc/datasheet.md").read_text(), "Layout")
    assert "SIZE 100 by 60 um, ORIGIN 0 10: the cell spans (0, -10) to (100, 50)" in lay
    rows = {ln.split("|")[1].strip(): [c.strip() for c in ln.strip(" |").split("|")]
            for ln in lay.splitlines() if ln.startswith("| ") and not ln.startswith("| Pin ")
            and not ln.startswith("| !") and ln.count("|") == 7}
    assert list(rows) == PORTS.split()
    assert rows["LOP"][1:] == ["input", "met2", "(20.000, -10.000) to (20.500, -5.000)", "0.50 x 5.00", "south"]
    assert rows["VSS"][2] == "met3" and rows["VSS"][5] == "east, south"
    assert rows["VDD"][2] == "met4, met3" and rows["VDD"][5] == "north"
    assert rows["VDD"][3] == "(5.000, 48.000) to (40.000, 50.000); (60.000, 48.000) to (62.000, 50.000)"
    assert rows["IFOUTP"][5] == rows["IFOUTN"][5] == "east"
    assert rows["RFIN"][5] == rows["SRC"][5] == "west"
    assert rows["IBIAS"][5] == "none (inside the cell)"


def test_lef_reader_and_edges():
    lef = ds.read_lef(LEF)
    assert lef.macro == "ramix" and lef.size == (100.0, 60.0) and lef.origin == (0.0, 10.0)
    assert lef.box == (0.0, -10.0, 100.0, 50.0)
    assert set(lef.pins) == set(PORTS.split())
    assert lef.edges("SRC") == ["west"] and lef.edges("IBIAS") == []


def lef_variant(tree, old, new):
    text = LEF.read_text()
    assert old in text
    p = tree / "layout" / "ramix.lef"
    p.write_text(text.replace(old, new))
    shutil.rmtree(tree / "signoff/mixer")
    write_mixer(tree / "signoff", tree / "layout/ramix.gds", lef=p)
    return p


def test_a_port_with_no_lef_pin_is_an_error(tree):
    text = LEF.read_text()
    a = text.index("  PIN IBIAS")
    b = text.index("  END IBIAS\n") + len("  END IBIAS\n")
    p = lef_variant(tree, text[a:b], "")
    with pytest.raises(ds.DatasheetError, match="no PIN for the port.*IBIAS.*make layout"):
        generate(tree, lef=p)


def test_a_lef_pin_that_is_no_port_is_an_error(tree):
    p = lef_variant(tree, "  PIN IBIAS", "  PIN TEST\n    PORT\n      LAYER met1 ;\n"
                    "        RECT 1 1 2 2 ;\n    END\n  END TEST\n  PIN IBIAS")
    with pytest.raises(ds.DatasheetError, match="PIN.*TEST.*no port"):
        generate(tree, lef=p)


@pytest.mark.parametrize("old,new,msg", [
    ("RECT 45.000 40.000 46.000 45.000 ;", "POLYGON 45 40 46 40 46 45 45 45 ;", "unparsed line"),
    ("  SIZE 100.000 BY 60.000 ;\n", "", "no SIZE"),
    ("MACRO ramix", "MACRO ramix_top", "no MACRO ramix"),
    ("END ramix\n", "", "unparsed line 'END LIBRARY' in MACRO ramix"),
    ("END ramix\nEND LIBRARY\n", "", "MACRO ramix does not end"),
])
def test_an_unreadable_lef_is_refused(tree, old, new, msg):
    p = lef_variant(tree, old, new)
    with pytest.raises(ds.DatasheetError, match=msg):
        generate(tree, lef=p)


def test_a_missing_lef_names_make_layout(tree):
    with pytest.raises(ds.DatasheetError, match="nothere.lef is missing.*make layout"):
        generate(tree, lef=tree / "layout/nothere.lef")


def test_a_lef_that_the_mixer_run_did_not_check_is_refused(tree):
    p = tree / "layout/ramix.lef"
    shutil.copy(LEF, p)
    with pytest.raises(ds.DatasheetError, match="not among the inputs of the run.*mixer"):
        generate(tree, lef=p)


def test_a_changed_gds_refuses_the_mixer_run(tree):
    (tree / "layout/ramix.gds").write_bytes(b"other bytes")
    with pytest.raises(ds.DatasheetError, match="changed since the run of signoff/mixer.toml.*ramix.gds"):
        generate(tree)


def test_a_missing_mixer_run_names_its_command(tree):
    shutil.rmtree(tree / "signoff/mixer")
    with pytest.raises(ds.DatasheetError, match="signoff run signoff/mixer.toml"):
        generate(tree)


@pytest.mark.parametrize("figures,check,msg", [
    ({"ramix.area_um2": 6000.0}, ("drc", "lvs", "lef"), "no figure ramix.wiring_fF"),
    (MIXER_FIGS, ("drc", "lvs"), "no lef check"),
])
def test_a_mixer_run_without_a_figure_or_check_is_refused(tree, figures, check, msg):
    shutil.rmtree(tree / "signoff/mixer")
    write_mixer(tree / "signoff", tree / "layout/ramix.gds", figures=figures, check=check)
    with pytest.raises(ds.DatasheetError, match=f"{msg}.*signoff run signoff/mixer.toml"):
        generate(tree)


@pytest.mark.parametrize("png", ["ramix_layout.png", "core_layout.png"])
def test_a_missing_or_large_layout_plot_is_refused(tree, png):
    p = tree / "layout" / png
    p.write_bytes(b"x" * (ds.MAX_PNG + 1))
    with pytest.raises(ds.DatasheetError, match=f"{png}: .* bytes, over"):
        generate(tree)
    p.unlink()
    with pytest.raises(ds.DatasheetError, match=f"{png} is missing.*make layout-plot"):
        generate(tree)


def test_views_are_listed_with_what_makes_them(tree):
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    views = section(md, "Views")
    gds = tree / "layout/ramix.gds"
    for part in (f"{gds}, top cell ramix", "`make layout`", f"sha256 {sha(gds)[:16]}",
                 "tests/cases/datasheet/lef/ramix.lef", f"sha256 {sha(LEF)[:16]}", "LEF check pass",
                 "ip/ramix.sym", f"({PORTS})", "ip/ramix_core.spice (ramix_core)", "ip/ramix_ifbuf.spice",
                 "signoff extract signoff/mixer.toml ramix", "transistor rows of signoff/ramix.toml and "
                 "signoff/mixer.toml above simulate", "model/ramix.va",
                 "model/views/ramix_model_ss_hot.sp", "model/views/ramix_model_ff_cold.spice",
                 "`make model-sweeps`"):
        assert part in views, part
