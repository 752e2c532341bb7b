"""Cases for the I/Q mode's section of the datasheet (ramix/datasheet_iq.py) on
the synthetic run of tests/cases/datasheet_iq/ (make_cases.py there): every
row at each corner, the bench figures that no row judges, the lo25 pulse
widths, and what reads "missing" or is refused. The figures are made up."""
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


@pytest.fixture
def runs(tmp_path):
    out = tmp_path / "signoff"
    shutil.copytree(CASES / "run", out / "ramix_iq")
    stamp(out / "ramix_iq")
    shutil.copytree(CASES / "lo25", out / "ramix_iq.sim.lo25")
    return out


def text(runs):
    return "\n".join(iq.section(runs, ROOT, CONFIG))


def line(md, start):
    got = [ln for ln in md.splitlines() if ln.startswith(f"| {start} |")]
    assert len(got) == 1, start
    return [c.strip() for c in got[0].strip(" |").split("|")]


def head_commit():
    return ds.git(ROOT, "rev-parse", "--short=7", "HEAD").stdout.decode().strip()


# ---- the whole section ---------------------------------------------------------

def test_every_row_at_each_corner_with_signoffs_judgement(runs):
    md = text(runs)
    assert md.startswith("## I/Q mode (ramix_iq), schematic")
    assert re.search(rf"`signoff run signoff/ramix_iq.toml` of 2026-01-02 03:04 UTC on commit "
                     rf"{head_commit()}( with local changes)? \(signoff 1.6c, verdict PASS\)", md)
    assert "verdict PASS" in md
    cols = line(md, "Quantity")
    assert cols == ["Quantity", "tt", "ss_cold", "ss_hot", "ff_cold", "Limit", "Worst", "Status", "Row"]
    assert line(md, "Image rejection, nominal (dB)") == [
        "Image rejection, nominal (dB)", "45.3", "41.7", "47.2", "44.0", "at least 30",
        "41.7 at ss_cold", "met", "image_rejection (irr.irr_db)"]
    assert line(md, "Image rejection over mismatch samples (dB)")[1:5] == [
        "38.5 to 42.7 (8 samples)", "34.9 to 39.1 (8 samples)", "not a corner of this row",
        "not a corner of this row"]
    assert line(md, "Conversion gain, I path (dB)")[1:5] == ["17.12", "16.41", "15.23", "16.85"]
    assert line(md, "Conversion gain, Q path (dB)")[1:5] == ["17.10", "16.44", "15.20", "16.83"]
    assert line(md, "IF tone, I path (MHz)")[1:3] == ["10.00", "not a corner of this row"]
    q = line(md, "Quiescent power over mismatch samples (mW)")
    assert q[1] == "1.025 to 1.053 (8 samples)" and q[6:8] == ["1.053 at tt sample 8", "met"]
    assert line(md, "S11, worst from 400 to 406 MHz (dB)")[1:5] == ["-12.40", "-10.90", "-9.80", "-9.60"]
    assert line(md, "Class-AB current ratio at -15 dBm (x)")[3] == "2.020"
    assert line(md, "Blocker gain change at -22 dBm, larger of I and Q (dB)")[3] == "0.340"
    assert line(md, "Blocker gain change over mismatch samples (dB)")[3] == "0.350 to 0.420 (8 samples)"


def test_every_figure_is_marked_schematic_and_the_wire_loads_named(runs):
    md = text(runs)
    assert md.count("**schematic**") >= 4
    assert "G-SRC 81 fF, G-VSS 36 fF, RFIN-VSS 125 fF, RFIN-G 683 fF" in md
    assert "IRR = 20 log10(|1 + j s Qd/Id| / |1 + j s Qi/Ii|)" in md
    assert "10 log[(1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2)]" in md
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


def test_lo25_widths_name_their_own_run(runs):
    md = text(runs)
    assert ("From `make iq-lo25` (`signoff sim signoff/ramix_iq.toml lo25`) of 2026-01-02 01:00 UTC "
            "on commit 89abcde.") in md
    assert line(md, "Pulse width at mid-swing, LO180 (I-)") == [
        "Pulse width at mid-swing, LO180 (I-)", "655.3", "no aim of its own", "lo25.width_180_ps"]
    assert line(md, "I pulses' mean width less Q pulses' mean width")[1:3] == ["-0.30", "within 1 ps"]


def test_lo25_of_the_whole_run_comes_first(runs):
    shutil.copytree(CASES / "lo25/spec/lo25", runs / "ramix_iq/spec/lo25")
    md = text(runs)
    assert "make iq-lo25" not in md
    assert re.search(rf"From `signoff run signoff/ramix_iq.toml` of 2026-01-02 03:04 UTC on commit "
                     rf"{head_commit()}( with local changes)?\.\n", md)
    assert line(md, "Pulse width at mid-swing, LO0 (I+)")[1] == "655.2"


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
    # the other rows stand
    assert line(md, "Image rejection, nominal (dB)")[1:5] == ["45.3", "41.7", "47.2", "44.0"]


def test_a_figure_not_printed_reads_missing_with_where(runs):
    shutil.copy(CASES / "variants/figure_missing/irr_ss_cold_post.log",
                runs / "ramix_iq/spec/irr/ss_cold/post.log")
    shutil.copy(CASES / "variants/figure_missing/lo25_post.log",
                runs / "ramix_iq.sim.lo25/spec/lo25/ss_cold/post.log")
    md = text(runs)
    tilt = line(md, "Input loop tilt, vgs/vport at 383 over 403 MHz (dB)")
    assert tilt[1:5] == ["0.31", "missing: not printed in spec/irr/ss_cold (post.log, run.log)",
                         "-1.41", "-1.36"]
    assert line(md, "Pulse width at mid-swing, LO180 (I-)")[1] == (
        "missing: not printed in ramix_iq.sim.lo25/spec/lo25/ss_cold (post.log, run.log)")
    assert line(md, "Pulse width at mid-swing, LO90 (Q+)")[1] == "655.6"


def test_a_bench_folder_missing_reads_missing(runs):
    shutil.rmtree(runs / "ramix_iq/spec/iq_blocker/ss_hot")
    md = text(runs)
    assert line(md, "Follower sink current (uA)")[3] == "missing: no run folder spec/iq_blocker/ss_hot"
    # the row's figure comes from values.csv and stands
    assert line(md, "Blocker gain change at -22 dBm, larger of I and Q (dB)")[3] == "0.340"


def test_no_lo25_run_says_how_to_make_it(runs):
    shutil.rmtree(runs / "ramix_iq.sim.lo25")
    md = text(runs)
    assert "**missing: no run of bench lo25 at ss_cold" in md and "`make iq-lo25`" in md
    assert "Pulse width" not in md


def test_an_lo25_run_without_its_record_is_not_named(runs):
    (runs / "ramix_iq.sim.lo25/made.txt").unlink()
    md = text(runs)
    assert "no made.txt, so the commit it ran on is unknown" in md
    assert "Pulse width" not in md


@pytest.mark.parametrize("config", [CONFIG, CASES / "none.toml"])
def test_no_run_says_so_and_gives_no_figure(tmp_path, config):
    md = "\n".join(iq.section(tmp_path / "signoff", ROOT, config))
    assert md.startswith("## I/Q mode (ramix_iq), schematic")
    assert "**No I/Q figure is given:" in md
    if config == CONFIG:
        assert "no whole run of signoff/ramix_iq.toml" in md and "signoff run signoff/ramix_iq.toml" in md
    else:
        assert "none.toml is not in this tree" in md
    assert "| Image rejection" not in md


# ---- what is refused, as for ramix's runs ------------------------------------

def test_a_run_of_other_sources_is_refused(runs):
    stamp(runs / "ramix_iq", {"ramix/spectrum.py": "0" * 64})
    with pytest.raises(ds.DatasheetError, match="changed since the run of signoff/ramix_iq.toml"):
        text(runs)


def test_a_partial_run_is_refused(runs):
    rp = runs / "ramix_iq/report.json"
    r = json.loads(rp.read_text())
    r["verdict"] = "PARTIAL"
    rp.write_text(json.dumps(r))
    with pytest.raises(ds.DatasheetError, match="partial run"):
        text(runs)


def test_a_run_without_values_is_refused(runs):
    (runs / "ramix_iq/spec/values.csv").unlink()
    with pytest.raises(ds.DatasheetError, match="values.csv is missing"):
        text(runs)


def test_an_extracted_netlist_is_not_marked_schematic(runs):
    p = runs / "ramix_iq/spec/irr/tt/cells.spice"
    p.write_text("* ramix_iq, extracted by Magic\n.subckt ramix_iq RFIN\n.ends\n")
    with pytest.raises(ds.DatasheetError, match="extracted by Magic"):
        text(runs)


def test_a_run_folder_without_its_netlist_is_refused(runs):
    (runs / "ramix_iq/spec/iq_power/tt_sample_3/cells.spice").unlink()
    with pytest.raises(ds.DatasheetError, match="tt_sample_3/cells.spice is missing"):
        text(runs)


def test_a_configuration_without_an_iq_row_is_refused(runs, tmp_path):
    cfg = tmp_path / "ramix_iq.toml"
    body = CONFIG.read_text()
    cut = body.index('[[spec]]\nname = "iq_s11"')
    end = body.index("[[spec]]", cut + 1)
    cfg.write_text(body[:cut] + body[end:])
    with pytest.raises(ds.DatasheetError, match="no row iq_s11"):
        iq.section(runs, ROOT, cfg)


def test_figure_lines_of_both_logs():
    assert iq.FIGURE_LINE.match("worst_db = -2.045297018e+01").groups() == ("worst_db", "-2.045297018e+01")
    assert iq.FIGURE_LINE.match("f_res_a_hz          =  3.975268e+08")
    assert not iq.FIGURE_LINE.match("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    assert not iq.FIGURE_LINE.match("x = 1.0 at= 2e-9")


# ---- in the whole datasheet ---------------------------------------------------

def test_the_datasheet_ends_with_the_iq_section(tree):  # noqa: F811
    runs = tree / "signoff"
    shutil.copytree(CASES / "run", runs / "ramix_iq")
    stamp(runs / "ramix_iq")
    shutil.copytree(CASES / "lo25", runs / "ramix_iq.sim.lo25")
    ds.generate(runs, tree / "doc", runs / "ramix.sim.blocker", views(tree), iq_config=CONFIG)
    md = (tree / "doc/datasheet.md").read_text()
    part = md.split("## I/Q mode (ramix_iq), schematic\n", 1)[1]
    assert "## Beside Fong's class-AB mixer" in md.split("## I/Q mode", 1)[0]
    assert line(part, "Image rejection, nominal (dB)")[1] == "45.3"
    assert line(part, "Pulse width at mid-swing, LO0 (I+)")[1] == "655.2"


def test_the_datasheet_without_an_iq_run_says_so(tree):  # noqa: F811
    generate(tree)
    md = (tree / "doc/datasheet.md").read_text()
    part = md.split("## I/Q mode (ramix_iq), schematic\n", 1)[1]
    assert "**No I/Q figure is given:" in part
