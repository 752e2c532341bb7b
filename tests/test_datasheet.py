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
SCHEMATIC = "* The cells of bench x\n* ramix_core\n.subckt ramix_core RFIN SRC\n.ends\n"
EXTRACTED = f"* The cells of bench x\n{ds.EXTRACTED_MARK}\n.subckt ramix_core RFIN SRC\n.ends\n"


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


def write_run(runs, name, extracted=True, figures=None, skip_rows=()):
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
            (d / "cells.spice").write_text(EXTRACTED if extracted else SCHEMATIC)
        k = int(np.argmax(v)) if row.get("max") is not None else int(np.argmin(v))
        limit = f"at least {row['min']:g}" if row.get("min") is not None else f"at most {row['max']:g}"
        table.append(f"| {row['about']} | {limit} | {v[k]:.5g} | {row['unit']} | {ws[k]} | "
                     f"{min(v):.5g} | {max(v):.5g} | met |")
    (spec / "values.csv").write_text("\n".join(vals) + "\n")
    (spec / "table.md").write_text("\n".join(table) + "\n")
    report = {"version": "1.6c", "name": name, "verdict": "PASS", "not_run": [],
              "figures": figures or {},
              "inputs": {f: hashlib.sha256((ROOT / f).read_bytes()).hexdigest() for f in INPUTS}}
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


def write_blocker_sweep(folder, extracted=False, made=True):
    for c in ("tt", "ff_cold"):
        for p in (-28, -25, -22):
            d = folder / "spec/blocker" / f"{c}_pblk_{p}"
            d.mkdir(parents=True)
            ch = 0.14 * 10 ** ((p + 22) / 10)
            (d / "post.log").write_text(f"gain_change_db = {ch:.6g}\nim2_dbc = -100\n"
                                        f"gain_alone_db = 20\ngain_change_if_db = {ch / 10:.6g}\n")
            (d / "cells.spice").write_text(EXTRACTED if extracted else SCHEMATIC)
    if made:
        (folder / "made.txt").write_text("commit = 0123456789abcdef\nlocal_changes = no\n"
                                         "date = 2026-01-02 02:00 UTC\n")


@pytest.fixture
def tree(tmp_path):
    runs = tmp_path / "signoff"
    ramix = write_run(runs, "ramix")
    write_run(runs, "core", figures={"ramix_core.area_um2": 28258.0, "ramix_core.wiring_fF": 1628.0})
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


def generate(tmp):
    return ds.generate(tmp / "signoff", tmp / "doc", tmp / "signoff/ramix.sim.blocker",
                       ROOT / "doc/core_layout.png")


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
    assert "](../../" not in md or "core_layout.png" in md


def test_names_each_run_by_its_report_date_and_commit(tree):
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    head = ds.git(ROOT, "rev-parse", "--short=7", "HEAD").stdout.decode().strip()
    assert f"`signoff run signoff/ramix.toml` of 2026-01-02 03:04 UTC on commit {head}" in md
    assert f"`signoff run signoff/core.toml` of 2026-01-02 03:04 UTC on commit {head}" in md
    assert "`make blocker-sweep` of 2026-01-02 02:00 UTC on commit 0123456" in md


def test_every_row_of_both_configurations_with_its_source(tree):
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    lines = md.splitlines()
    for name in ("ramix", "core"):
        for row in ds.config_rows(name):
            got = [ln for ln in lines if ln.startswith(f"| {row['about']} |")]
            assert len(got) == 1, row["name"]
            src = got[0].rstrip(" |").rsplit("|", 1)[1].strip()
            if row["figure"] in ("model.p1db_dbm", "model.iip3_dbm"):
                assert src == "model"
            elif row["figure"].startswith("model"):
                assert src == "model against the extracted core"
            elif name == "core":
                assert src == "extracted core alone"
            else:
                assert src == "extracted core"


def test_fong_side_by_side_quotes_table_4_1_and_names_both_definitions(tree):
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    part = md.split("## Beside Fong's class-AB mixer", 1)[1]
    for quote in ("7.5 dB: power gain", "2.5 dBm (Table 4.1, measured)", "-1.5 dBm (Table 4.1, measured)",
                  "-47.5 dBm", "10.1 mA", "-0.25 dB with a -10 dBm blocker", "-0.2 dB with a -5 dBm blocker",
                  "7.5 dB: single sideband", "2.7 V to 5 V"):
        assert quote in part, quote
    gain = [ln for ln in part.splitlines() if ln.startswith("| Conversion gain |")][0]
    assert "voltage gain" in gain and "20 kohm" in gain and "1 pF" in gain and "extracted core" in gain
    assert "power gain" in gain and "measured" in gain
    for q in ("Input third-order intercept", "Input 1 dB compression"):
        ln = [x for x in part.splitlines() if x.startswith(f"| {q} |")][0]
        assert "(model)" in ln and "available power" in ln and "measured" in ln
    assert "section 4.1" in part and "fong-1997" not in md


def test_a_schematic_sweep_is_marked_schematic(tree):
    shutil.rmtree(tree / "signoff/ramix.sim.blocker")
    write_blocker_sweep(tree / "signoff/ramix.sim.blocker", extracted=False)
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    assert "`make blocker-sweep` (**schematic**" in md
    shutil.rmtree(tree / "signoff/ramix.sim.blocker")
    write_blocker_sweep(tree / "signoff/ramix.sim.blocker", extracted=True)
    generate(tree)
    assert "`make blocker-sweep` (**extracted core**" in (tree / "doc/datasheet.md").read_text()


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
    assert ds.netlist_mark(tmp_path) == "extracted core"
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert ds.netlist_mark(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* nothing\n")
    with pytest.raises(ds.DatasheetError):
        ds.netlist_mark(tmp_path)


def test_command_fails_naming_what_is_missing(tree, capsys):
    (tree / "signoff/ramix/spec/model/tt/model_sweep.csv").unlink()
    rc = ds.main(["--runs", str(tree / "signoff"), "--out", str(tree / "doc")])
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
