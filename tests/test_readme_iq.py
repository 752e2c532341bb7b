"""Cases for the I/Q mode's blocks of README.md's results (ramix/readme.py,
iq_block and iq_mixer_block) on the synthetic runs of tests/cases/datasheet_iq/,
in a temporary project tree: the rows marked extracted (merged, or signoff's
own extraction for the drawn I/Q mixer alone), a row not measured, the block
that says there is no run, and a run on the schematics refused."""
import hashlib
import json
import shutil
from pathlib import Path

import pytest

from ramix import readme

CASES = Path(__file__).parent / "cases" / "datasheet_iq"


@pytest.fixture
def root(tmp_path):
    (tmp_path / "signoff").mkdir()
    text = (CASES / "ramix_iq.toml").read_text()
    (tmp_path / "signoff/ramix_iq.toml").write_text(text)
    (tmp_path / "signoff/ramix_iq.limits.toml").write_text(text)
    text = (CASES / "iq_mixer.toml").read_text()
    (tmp_path / "signoff/iq_mixer.toml").write_text(text)
    (tmp_path / "signoff/iq_mixer.limits.toml").write_text(text)
    return tmp_path


def add_run(root, table=None):
    run = root / "build/signoff/ramix_iq"
    shutil.copytree(CASES / "run", run)
    if table:
        shutil.copy(table, run / "spec/table.md")
    r = json.loads((run / "report.json").read_text())
    f = root / "signoff/ramix_iq.toml"
    r["inputs"] = {"signoff/ramix_iq.toml": hashlib.sha256(f.read_bytes()).hexdigest()}
    (run / "report.json").write_text(json.dumps(r))
    return run


def add_mixer_run(root):
    run = root / "build/signoff/iq_mixer"
    shutil.copytree(CASES / "mixer", run)
    r = json.loads((run / "report.json").read_text())
    f = root / "signoff/iq_mixer.toml"
    r["inputs"] = {"signoff/iq_mixer.toml": hashlib.sha256(f.read_bytes()).hexdigest()}
    (run / "report.json").write_text(json.dumps(r))
    return run


def rows(block):
    return [ln for ln in block.splitlines() if ln.startswith("| ") and not ln.startswith("| Row |")]


def test_every_iq_row_marked_extracted(root):
    add_run(root)
    block = readme.iq_block(root, "0123abc")
    head = block.splitlines()[0]
    assert head.startswith("`signoff run signoff/ramix_iq.toml` (kind models, signoff 1.6c) of ")
    assert "on commit 0123abc: verdict **PASS**" in head and "extracted flat from its layout" in head
    assert "parallel fingers merged (build/layout/ramix_iq.merged.spice" in head
    assert block.splitlines()[2].endswith("| Status | From |")
    got = rows(block)
    assert len(got) == 11
    assert all(ln.endswith("| I/Q mixer extracted from its layout, fingers merged |") for ln in got)
    assert any(ln.startswith("| Image rejection, 403 MHz desired against 383 MHz image") for ln in got)


def test_a_row_not_measured_says_so(root):
    add_run(root, CASES / "variants/row_missed/table.md")
    got = [ln for ln in rows(readme.iq_block(root)) if "with mismatch" in ln and "Image rejection" in ln]
    assert len(got) == 1 and got[0].endswith("| not measured | not measured |")


def test_no_run_says_so_with_its_command(root):
    block = readme.iq_block(root)
    assert "**no rows given**" in block and "no whole run of signoff/ramix_iq.toml" in block
    assert "`signoff run signoff/ramix_iq.toml`" in block and not rows(block)


def test_no_configuration_says_so(tmp_path):
    block = readme.iq_block(tmp_path)
    assert "**no rows given**" in block and "signoff/ramix_iq.toml is not in this tree" in block


def test_a_run_of_other_sources_fails_as_ramixs_runs_do(root):
    add_run(root)
    (root / "signoff/ramix_iq.toml").write_text("# changed\n")
    with pytest.raises(SystemExit, match="files changed since the run of ramix_iq"):
        readme.iq_block(root)


def test_the_drawn_mixers_block_with_area_wiring_and_its_row(root):
    add_mixer_run(root)
    block = readme.iq_mixer_block(root, "0123abc")
    head = block.splitlines()[0]
    assert head.startswith("`signoff run signoff/iq_mixer.toml` (kind analog, signoff 1.6c) of ")
    assert "42931 um2 (ramix_iq.area_um2), extracted wiring 2515 fF (ramix_iq.wiring_fF)" in head
    assert "signoff's own extraction (every finger a device)" in head
    got = rows(block)
    assert len(got) == 1 and got[0].endswith("| met | I/Q mixer extracted from its layout, alone |")


def test_a_run_on_the_schematics_fails(root):
    run = add_run(root)
    shutil.copy(CASES / "variants/schematic.spice", run / "spec/irr/tt/cells.spice")
    with pytest.raises(SystemExit, match="spec/irr/tt/cells.spice is not headed"):
        readme.iq_block(root)
    mixer = add_mixer_run(root)
    shutil.copy(CASES / "run/spec/irr/tt/cells.spice", mixer / "spec/irr/ss_hot/cells.spice")
    with pytest.raises(SystemExit, match="extracted by Magic"):
        readme.iq_mixer_block(root)
