"""Cases for the I/Q mode's section of the datasheet (ramix/datasheet_iq.py) on
the synthetic runs of tests/cases/datasheet_iq/ (make_cases.py there): every
row at each corner on the merged extraction, the bench figures that no row
judges, the drawn I/Q mixer's own run (its row on the unmerged extraction,
checks, area, wiring C), the pin table from its LEF, the lo25 figures at the
four corners, `make iq-skew`'s table, and what reads "missing" or is refused
(a run folder on the schematics). The figures are made up."""
import hashlib
import json
import os
import re
import shutil
from pathlib import Path

import pytest

from ramix import datasheet as ds
from ramix import datasheet_iq as iq
from test_datasheet import generate, tree, views  # noqa: F401  (the fixture of ramix's runs)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet_iq"
CONFIG = CASES / "ramix_iq.toml"
MIXER = CASES / "iq_mixer.toml"
LEF = CASES / "ramix_iq.lef"
WHEN = 1767323040        # 2026-01-02 03:04 UTC, the synthetic run's date
INPUTS = ("benches/board.spice", "ramix/spectrum.py")


def sha(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def stamp(run, inputs=None):
    """The run's inputs as signoff lists them (files of this tree, by sha256)
    and its date (report.json's time)."""
    rp = run / "report.json"
    r = json.loads(rp.read_text())
    r["inputs"] = inputs if inputs is not None else {f: sha(ROOT / f) for f in INPUTS}
    rp.write_text(json.dumps(r))
    os.utime(rp, (WHEN, WHEN))


def iq_views(tmp):
    """The layout plot and the GDS are made-up files in the temporary folder."""
    return iq.IqViews(png=tmp / "layout/ramix_iq_layout.png", lef=LEF, gds=tmp / "layout/ramix_iq.gds")


def mixer_inputs(tmp):
    gds = tmp / "layout/ramix_iq.gds"
    return ({f: sha(ROOT / f) for f in INPUTS} | {str(gds): sha(gds)}
            | {ds.rel_to(LEF, ROOT): sha(LEF)})


def add_runs(tmp):
    out = tmp / "signoff"
    (tmp / "layout").mkdir(exist_ok=True)
    (tmp / "layout/ramix_iq.gds").write_bytes(b"made-up bytes standing for the GDS")
    (tmp / "layout/ramix_iq_layout.png").write_bytes(b"made-up bytes standing for a layout plot")
    shutil.copytree(CASES / "run", out / "ramix_iq")
    stamp(out / "ramix_iq")
    shutil.copytree(CASES / "mixer", out / "iq_mixer")
    stamp(out / "iq_mixer", mixer_inputs(tmp))
    shutil.copytree(CASES / "lo25", out / "ramix_iq.sim.lo25")
    shutil.copytree(CASES / "budgets", tmp / "iq_budgets")
    return out


@pytest.fixture
def runs(tmp_path):
    return add_runs(tmp_path)


def text(runs, config=CONFIG):
    return "\n".join(iq.section(runs, ROOT, config, iq_views(runs.parent), MIXER,
                                out=runs.parent / "doc"))


def line(md, start):
    got = [ln for ln in md.splitlines() if ln.startswith(f"| {start} |")]
    assert len(got) == 1, start
    return [c.strip() for c in got[0].strip(" |").split("|")]


def pin_row(md, pin):
    """A pin's line of the LEF's table (six columns), not of the ports' table."""
    got = [c for c in (line_all(md, pin)) if len(c) == 6]
    assert len(got) == 1, pin
    return got[0]


def line_all(md, start):
    return [[c.strip() for c in ln.strip(" |").split("|")] for ln in md.splitlines()
            if ln.startswith(f"| {start} |")]


def head_commit():
    return ds.git(ROOT, "rev-parse", "--short=7", "HEAD").stdout.decode().strip()


# ---- the whole section ---------------------------------------------------------

def test_every_row_at_each_corner_with_signoffs_judgement(runs):
    md = text(runs)
    assert md.startswith("## I/Q mode (ramix_iq), drawn and extracted")
    assert re.search(rf"`signoff run signoff/ramix_iq.toml` of 2026-01-02 03:04 UTC on commit "
                     rf"{head_commit()}( with local changes)? \(signoff 1.6c, verdict PASS\)", md)
    cols = line(md, "Quantity")
    assert cols == ["Quantity", "tt", "ss_cold", "ss_hot", "ff_cold", "Limit", "Worst", "Status", "Row"]
    assert line(md, "Image rejection, nominal (dB)") == [
        "Image rejection, nominal (dB)", "45.3", "41.7", "47.2", "44.0", "at least 30",
        "41.7 at ss_cold", "met", "image_rejection (irr.irr_db)"]
    assert line(md, "Image rejection over mismatch samples (dB)")[1:5] == [
        "38.5 to 42.7 (8 samples)", "34.9 to 39.1 (8 samples)", "not a corner of this row",
        "not a corner of this row"]
    assert line(md, "Conversion gain, I path (dB)")[1:5] == ["17.12", "16.41", "15.23", "16.85"]
    assert line(md, "IF tone, I path (MHz)")[1:3] == ["10.00", "not a corner of this row"]
    q = line(md, "Quiescent power over mismatch samples (mW)")
    assert q[1] == "1.025 to 1.053 (8 samples)" and q[6:8] == ["1.053 at tt sample 8", "met"]
    assert line(md, "S11, worst from 400 to 406 MHz (dB)")[1:5] == ["-12.40", "-10.90", "-9.80", "-9.60"]
    assert line(md, "Blocker gain change over mismatch samples (dB)")[3] == "0.350 to 0.420 (8 samples)"


def test_every_figure_is_marked_extracted_and_names_the_merged_netlist(runs):
    md = text(runs)
    assert md.count("**extracted, merged**") >= 5 and "**extracted, unmerged**" in md
    assert "schematic**" not in md and "wire loads" not in md
    assert "tests/cases/datasheet_iq/merged.spice as its extracted netlist" in md
    assert "layout/merge_fingers.py" in md
    assert "IRR = 20 log10(|1 + j s Qd/Id| / |1 + j s Qi/Ii|)" in md
    assert "missing" not in md


def test_bench_figures_from_post_log_and_the_decks_log(runs):
    md = text(runs)
    assert line(md, "Image rejection referred to the RF port, Yd/Pd over Yi/Pi in magnitude (dB)")[1:6] == [
        "45.0", "40.3", "48.6", "45.4", "irr.port_irr_db"]
    assert line(md, "Input loop tilt, vgs/vport at 383 over 403 MHz (dB)")[1:5] == [
        "0.31", "1.38", "-1.41", "-1.36"]
    # iq_s11 prints in ngspice's log (run.log), not in a post step
    assert line(md, "Input loop resonance (MHz)")[1:5] == ["401.2", "383.5", "419.8", "421.1"]
    assert line(md, "Follower sink current (uA)")[3] == "55.3"


def test_the_drawn_mixers_row_beside_the_merged_one_with_checks_area_and_wiring(runs):
    md = text(runs)
    merged = line(md, "image_rejection (irr.irr_db) of signoff/ramix_iq.toml")
    assert merged[1:5] == ["45.3", "41.7", "47.2", "44.0"] and merged[-1] == "extracted, merged"
    row = line(md, "iq_mixer_image_rejection (irr.irr_db) of signoff/iq_mixer.toml")
    assert row[1:8] == ["72.8", "69.9", "70.1", "70.8", "at least 40", "69.9 at ss_cold", "met"]
    assert row[8].startswith("signoff run signoff/iq_mixer.toml, 2026-01-02 03:04 UTC, commit ")
    assert row[9] == "extracted, unmerged"
    c = line(md, "ramix_iq (I/Q mixer)")
    assert c[2:5] == ["pass: ramix_iq: no violation", "pass: ramix_iq: 58 devices and 13 ports match",
                      "pass: ramix_iq: cover, pins and size as the layout"]
    assert c[5:] == ["42931 (ramix_iq.area_um2, **layout**)", "2515 (ramix_iq.wiring_fF, **extracted, unmerged**)"]


def test_no_drawn_mixer_run_reads_missing_with_its_command(runs):
    shutil.rmtree(runs / "iq_mixer")
    md = text(runs)
    row = line(md, "iq_mixer_image_rejection of signoff/iq_mixer.toml")
    assert row[1:9] == ["missing: no whole run of signoff/iq_mixer.toml"] * 8
    assert "**No check, area or wiring C of the drawn I/Q mixer is given: there is no whole run of " \
           "signoff/iq_mixer.toml" in md and "`signoff run signoff/iq_mixer.toml`" in md
    assert "no whole run of signoff/iq_mixer.toml checked it" in md
    # the rest stands
    assert line(md, "Image rejection, nominal (dB)")[1] == "45.3"


def test_a_drawn_mixer_run_without_a_figure_or_check_says_missing(runs):
    rp = runs / "iq_mixer/report.json"
    r = json.loads(rp.read_text())
    del r["figures"]["ramix_iq.wiring_fF"]
    del r["checks"]["lef"]
    rp.write_text(json.dumps(r))
    c = line(text(runs), "ramix_iq (I/Q mixer)")
    assert c[4] == "missing: no lef check in report.json"
    assert c[6].startswith("missing: no figure ramix_iq.wiring_fF in report.json")


def test_pin_table_from_the_lef_in_port_order_and_the_views(runs):
    md = text(runs)
    assert "![ramix_iq as drawn](../layout/ramix_iq_layout.png)" in md
    assert "MACRO ramix_iq, SIZE 260 by 165.12 um, ORIGIN 0 23.12: the cell spans (0, -23.12) to (260, 142)" in md
    assert pin_row(md, "LOIP")[1:] == ["input", "met2", "(45.585, -23.120) to (45.875, -20.260)",
                                       "0.29 x 2.86", "south"]
    assert pin_row(md, "IFOUTQN")[1:3] == ["output", "met3"] and pin_row(md, "IFOUTQN")[5] == "north"
    assert pin_row(md, "RFIN")[5] == "west"
    assert [c[0] for c in line_all(md, "VDD")] == ["VDD", "VDD"]
    assert re.search(r"the LEF that signoff run signoff/iq_mixer.toml, 2026-01-02 03:04 UTC, commit \S+"
                     r"( with local changes)? checked \(sha256 [0-9a-f]{16}\.\.\.\)", md)
    assert line(md, "Schematic symbol")[3].endswith("(RFIN SRC LOIP LOQP LOIN LOQN IFOUTIP IFOUTIN IFOUTQP "
                                                    "IFOUTQN IBIAS VDD VSS)")


def test_a_lef_that_the_drawn_mixer_run_did_not_check_is_refused(runs, tmp_path):
    lef = tmp_path / "other.lef"
    lef.write_text(LEF.read_text())
    v = iq_views(tmp_path)
    v.lef = lef
    with pytest.raises(ds.DatasheetError, match="not among the inputs"):
        iq.section(runs, ROOT, CONFIG, v, MIXER, out=tmp_path / "doc")


def test_a_lef_without_a_port_is_refused_and_no_lef_reads_missing(runs, tmp_path):
    text_ = LEF.read_text()
    a, b = text_.index("  PIN IBIAS"), text_.index("  END IBIAS\n") + len("  END IBIAS\n")
    lef = tmp_path / "cut.lef"
    lef.write_text(text_[:a] + text_[b:])
    v = iq_views(tmp_path)
    v.lef = lef
    with pytest.raises(ds.DatasheetError, match="no PIN for the port.*IBIAS.*ramix_iq.*make layout"):
        iq.section(runs, ROOT, CONFIG, v, MIXER, out=tmp_path / "doc")
    shutil.rmtree(runs / "iq_mixer")
    v.lef = tmp_path / "none.lef"
    md = "\n".join(iq.section(runs, ROOT, CONFIG, v, MIXER, out=tmp_path / "doc"))
    assert "**Pin table missing:" in md and "`make layout`" in md


def test_lo25_at_the_four_corners_names_its_own_run_and_each_aim(runs):
    md = text(runs)
    assert ("From `make iq-lo25` (`signoff sim signoff/ramix_iq.toml lo25` at the four corners) of "
            "2026-01-02 01:00 UTC on commit 89abcde.") in md
    assert line(md, "At the switch gates (ps)")[1:5] == ["tt", "ss_cold", "ss_hot", "ff_cold"]
    assert line(md, "Pulse width at mid-swing, LO180 (I-)")[1:7] == [
        "639.7", "643.0", "632.8", "643.3", "no aim of its own", "no aim"]
    gap = [ln for ln in md.splitlines() if ln.startswith("| Worst gap over the four adjacent pairs")]
    assert len(gap) == 1
    cells = [c.strip() for c in gap[0].strip(" |").split("|")]
    assert cells[1:5] == ["3.56", "6.83", "-3.35", "7.13"]
    assert cells[5] == "within 10 ps and not negative (no time with all four switches off)"
    assert cells[6] == "missed at ss_hot (-3.35)"
    pos = [ln for ln in md.splitlines() if "ideal quarter-period position" in ln and ln.startswith("| ")]
    assert pos and "within 2 ps | met at every corner | lo25.edge_pos_ps |" in pos[0]
    assert "lo25_ua" not in md


def test_lo25_of_the_whole_run_comes_first(runs):
    shutil.copytree(CASES / "lo25/spec/lo25", runs / "ramix_iq/spec/lo25")
    md = text(runs)
    assert "make iq-lo25" not in md
    assert re.search(rf"From `signoff run signoff/ramix_iq.toml` of 2026-01-02 03:04 UTC on commit "
                     rf"{head_commit()}( with local changes)?\.\n", md)
    assert line(md, "Pulse width at mid-swing, LO0 (I+)")[1] == "639.7"


def test_skew_and_duty_with_the_runs_they_name(runs):
    md = text(runs)
    assert line(md, "Q phases 7 ps late (skew)") == ["Q phases 7 ps late (skew)", "41.6", "-0.141", "-0.04",
                                                     "skew"]
    assert line(md, "Q phases' duty 48 %")[1:3] == ["30.4", "+0.538"]
    assert ("- duty: `signoff sim signoff/ramix_iq.toml iq_skew --corner tt --samples 0 --at "
            "dutyq_pct=50,49,48 --out build/iq_budgets/duty -j 3` of 2026-01-02 02:00 UTC on commit "
            "76543ab, exit 0") in md
    assert "doc/iq_skew.md" in md


def test_no_skew_run_reads_missing_with_its_make_target(runs):
    shutil.rmtree(runs.parent / "iq_budgets/duty")
    (runs.parent / "iq_budgets/skew/spec/iq_skew/tt_tskq_ps_21.0/post.log").write_text("irr_db = 31.7\n")
    md = text(runs)
    d = line(md, "Q phases' duty 49 %")
    assert d[1].startswith("missing: no run in ") and "`make iq-skew`" in d[1]
    s = line(md, "Q phases 21 ps late (skew)")
    assert s[1] == "31.7" and s[2].startswith("missing: not printed in skew/spec/iq_skew/tt_tskq_ps_21.0")


# ---- what reads "missing" ------------------------------------------------------

def test_a_row_not_measured_and_a_corner_without_value_read_missing(runs):
    for f in ("values.csv", "table.md"):
        shutil.copy(CASES / "variants/row_missed" / f, runs / "ramix_iq/spec" / f)
    md = text(runs)
    ln = line(md, "Image rejection over mismatch samples (dB)")
    assert ln[1:3] == ["missing: row not measured"] * 2
    assert ln[3] == "not a corner of this row"
    assert ln[6:8] == ["missing: not measured", "not measured"]
    s11 = line(md, "S11, worst from 400 to 406 MHz (dB)")
    assert s11[1:5] == ["-12.40", "-10.90", "-9.80", "missing: no value at ff_cold in values.csv"]
    assert line(md, "Image rejection, nominal (dB)")[1:5] == ["45.3", "41.7", "47.2", "44.0"]


def test_a_figure_not_printed_reads_missing_with_where(runs):
    shutil.copy(CASES / "variants/figure_missing/irr_ss_cold_post.log",
                runs / "ramix_iq/spec/irr/ss_cold/post.log")
    shutil.copy(CASES / "variants/figure_missing/lo25_post.log",
                runs / "ramix_iq.sim.lo25/spec/lo25/ss_hot/post.log")
    md = text(runs)
    tilt = line(md, "Input loop tilt, vgs/vport at 383 over 403 MHz (dB)")
    assert tilt[1:5] == ["0.31", "missing: not printed in spec/irr/ss_cold (post.log, run.log)",
                         "-1.41", "-1.36"]
    assert line(md, "Pulse width at mid-swing, LO180 (I-)")[3] == (
        "missing: not printed in ramix_iq.sim.lo25/spec/lo25/ss_hot (post.log, run.log)")
    assert line(md, "Pulse width at mid-swing, LO90 (Q+)")[3] == "632.8"


def test_a_bench_folder_missing_reads_missing(runs):
    shutil.rmtree(runs / "ramix_iq/spec/iq_blocker/ss_hot")
    shutil.rmtree(runs / "ramix_iq.sim.lo25/spec/lo25/ff_cold")
    md = text(runs)
    assert line(md, "Follower sink current (uA)")[3] == "missing: no run folder spec/iq_blocker/ss_hot"
    assert line(md, "Blocker gain change at -22 dBm, larger of I and Q (dB)")[3] == "0.340"
    w = line(md, "Pulse width at mid-swing, LO0 (I+)")
    assert w[4] == "missing: no run folder ramix_iq.sim.lo25/spec/lo25/ff_cold"
    e = [ln for ln in md.splitlines() if ln.startswith("| Worst rising edge against")][0]
    assert "met where given; not judged at ff_cold (missing)" in e


def test_no_lo25_run_says_how_to_make_it(runs):
    shutil.rmtree(runs / "ramix_iq.sim.lo25")
    md = text(runs)
    assert "**missing: no run of bench lo25" in md and "`make iq-lo25`" in md
    assert "Pulse width" not in md


def test_an_lo25_run_without_its_record_is_not_named(runs):
    (runs / "ramix_iq.sim.lo25/made.txt").unlink()
    md = text(runs)
    assert "no made.txt, so the commit they ran on is unknown" in md
    assert "Pulse width" not in md


@pytest.mark.parametrize("config", [CONFIG, CASES / "none.toml"])
def test_no_run_says_so_and_gives_no_row(tmp_path, config):
    md = "\n".join(iq.section(tmp_path / "signoff", ROOT, config, iq_views(tmp_path), MIXER,
                              out=tmp_path / "doc"))
    assert md.startswith("## I/Q mode (ramix_iq), drawn and extracted")
    assert "**No figure of signoff/ramix_iq.toml is given:" in md
    if config == CONFIG:
        assert "no whole run of signoff/ramix_iq.toml" in md and "signoff run signoff/ramix_iq.toml" in md
    else:
        assert "none.toml is not in this tree" in md
    assert "| Image rejection, nominal (dB) |" not in md
    assert "**Layout plot missing:" in md and "`make layout-plot`" in md
    assert "**missing: no run of bench lo25" in md
    assert "missing: no run in " in md and "`make iq-skew`" in md


# ---- what is refused, as for ramix's runs ------------------------------------

def test_a_run_of_other_sources_is_refused(runs):
    stamp(runs / "ramix_iq", {"ramix/spectrum.py": "0" * 64})
    with pytest.raises(ds.DatasheetError, match="changed since the run of signoff/ramix_iq.toml"):
        text(runs)


@pytest.mark.parametrize("name", ["ramix_iq", "iq_mixer"])
def test_a_partial_run_is_refused(runs, name):
    """A partial run of either I/Q configuration (the I/Q rows' or the drawn
    I/Q mixer's) is refused."""
    rp = runs / name / "report.json"
    r = json.loads(rp.read_text())
    r["verdict"] = "PARTIAL"
    rp.write_text(json.dumps(r))
    with pytest.raises(ds.DatasheetError, match="partial run"):
        text(runs)


def test_a_run_without_values_is_refused(runs):
    (runs / "ramix_iq/spec/values.csv").unlink()
    with pytest.raises(ds.DatasheetError, match="values.csv is missing"):
        text(runs)


def test_a_run_folder_on_the_schematics_is_refused(runs):
    shutil.copy(CASES / "variants/schematic.spice", runs / "ramix_iq/spec/irr/tt/cells.spice")
    with pytest.raises(ds.DatasheetError, match="the I/Q blocks' schematics.*would mislabel"):
        text(runs)


def test_an_lo25_or_skew_run_on_the_schematics_is_refused(runs):
    shutil.copy(CASES / "variants/schematic.spice",
                runs.parent / "iq_budgets/duty/spec/iq_skew/tt_dutyq_pct_49.0/cells.spice")
    with pytest.raises(ds.DatasheetError, match="schematics"):
        text(runs)


@pytest.mark.parametrize("where,body,msg", [
    ("ramix_iq/spec/irr/tt", "* The cells of bench irr\n* ramix_iq, extracted by Magic\n"
     ".subckt ramix_iq RFIN\n.ends\n", "extracted, unmerged.*simulates extracted, merged"),
    ("ramix_iq/spec/irr/tt", "* The cells of bench irr\n* ramix_iq, extracted by the project\n"
     ".subckt ramix_iq RFIN\nX9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
     "its netlist is not tests/cases/datasheet_iq/merged.spice"),
    ("ramix_iq/spec/irr/tt", "* The cells of bench irr\n* ramix_iq, extracted by the project\n"
     ".subckt ramix_iq RFIN\n.ends\n.subckt ramix_lo25 A\n.ends\n", "not the one flat subckt ramix_iq"),
    ("iq_mixer/spec/irr/ss_hot", (CASES / "run/spec/irr/tt/cells.spice").read_text(),
     "extracted, merged.*simulates extracted, unmerged"),
])
def test_a_netlist_other_than_its_run_simulates_is_refused(runs, where, body, msg):
    (runs / where / "cells.spice").write_text(body)
    with pytest.raises(ds.DatasheetError, match=msg):
        text(runs)


def test_a_run_folder_without_its_netlist_is_refused(runs):
    (runs / "ramix_iq/spec/iq_power/tt_sample_3/cells.spice").unlink()
    with pytest.raises(ds.DatasheetError, match="tt_sample_3/cells.spice is missing"):
        text(runs)


def test_a_configuration_without_an_iq_row_or_its_merged_netlist_is_refused(runs, tmp_path):
    cfg = tmp_path / "ramix_iq.toml"
    body = CONFIG.read_text()
    cut = body.index('[[spec]]\nname = "iq_s11"')
    end = body.index("[[spec]]", cut + 1)
    cfg.write_text(body[:cut] + body[end:])
    with pytest.raises(ds.DatasheetError, match="no row iq_s11"):
        text(runs, cfg)
    cfg.write_text(body.replace('extracted = "tests/cases/datasheet_iq/merged.spice"\n', ""))
    with pytest.raises(ds.DatasheetError, match="no \\[\\[cell\\]\\] ramix_iq with an extracted netlist"):
        text(runs, cfg)


def test_figure_lines_of_both_logs():
    assert iq.FIGURE_LINE.match("worst_db = -2.045297018e+01").groups() == ("worst_db", "-2.045297018e+01")
    assert iq.FIGURE_LINE.match("f_res_a_hz          =  3.975268e+08")
    assert not iq.FIGURE_LINE.match("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    assert not iq.FIGURE_LINE.match("x = 1.0 at= 2e-9")


# ---- in the whole datasheet ---------------------------------------------------

def test_the_datasheet_ends_with_the_iq_section(tree):  # noqa: F811
    runs = add_runs(tree)
    ds.generate(runs, tree / "doc", runs / "ramix.sim.blocker", views(tree), iq_config=CONFIG,
                iq_views=iq_views(tree))
    md = (tree / "doc/datasheet.md").read_text()
    part = md.split("## I/Q mode (ramix_iq), drawn and extracted\n", 1)[1]
    assert "## Beside Fong's class-AB mixer" in md.split("## I/Q mode", 1)[0]
    assert line(part, "Image rejection, nominal (dB)")[1] == "45.3"
    assert line(part, "Pulse width at mid-swing, LO0 (I+)")[1] == "639.7"
    assert "![ramix_iq as drawn](../layout/ramix_iq_layout.png)" in part


def test_the_datasheet_without_an_iq_run_says_so(tree):  # noqa: F811
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    part = md.split("## I/Q mode (ramix_iq), drawn and extracted\n", 1)[1]
    assert "**No figure of signoff/ramix_iq.toml is given:" in part
