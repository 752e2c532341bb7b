"""Cases for ramix.sweep.p1db on synthetic gain curves (DR-4: the class-AB
stage expands before it compresses)."""
import numpy as np
import pytest

from ramix.sweep import SweepError, cell_kinds, p1db, simulated


def test_plain_compression():
    p = np.arange(-40, -4, 1.0)
    g = 20 - 10 * np.log10(1 + 10 ** ((p + 12) / 10))  # 3 dB down at -12 dBm
    exact = -12 + 10 * np.log10(10 ** 0.1 - 1)
    assert p1db(p, g) == pytest.approx(exact, abs=0.05)


def test_expands_then_compresses():
    p = np.array([-40, -30, -20, -16, -14, -12, -10, -8.0])
    g = np.array([20, 20, 20.8, 21.0, 20.5, 19.5, 18.5, 17.0])
    # crossing of 19 dB between -12 (19.5) and -10 (18.5): -11
    assert p1db(p, g) == pytest.approx(-11.0)


def test_no_compression_is_an_error():
    with pytest.raises(SweepError):
        p1db([-40, -30, -20], [20, 20.2, 20.4])


def test_unsorted_or_short_is_an_error():
    with pytest.raises(SweepError):
        p1db([-30, -40, -20], [20, 20, 18])
    with pytest.raises(SweepError):
        p1db([-40, -20], [20, 18])


def test_blocker_sweep_records_commit_and_date_of_its_runs(tmp_path):
    import os
    import subprocess
    from pathlib import Path
    from ramix.sweep import record_run
    root = Path(__file__).resolve().parent.parent
    d = tmp_path / "spec/blocker/tt_pblk_-22"
    d.mkdir(parents=True)
    (d / "post.log").write_text("gain_change_db = 0.1\n")
    os.utime(d / "post.log", (1767323040, 1767323040))
    record_run(tmp_path, root)
    rec = dict(ln.split(" = ") for ln in (tmp_path / "made.txt").read_text().splitlines())
    head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True,
                          text=True).stdout.strip()
    assert rec["commit"] == head
    assert rec["date"] == "2026-01-02 03:04 UTC"
    assert rec["local_changes"] in ("yes", "no")


def test_blocker_sweep_record_needs_runs(tmp_path):
    from ramix.sweep import record_run
    with pytest.raises(SweepError):
        record_run(tmp_path)
CELLS = """* The cells of bench p1db
* ramix_core, extracted by Magic
.subckt ramix_core A B
X0 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 A B 1e-15
.ends ramix_core

* ramix_ifbuf
.subckt ramix_ifbuf A B
X0 A B B B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends ramix_ifbuf
"""


def test_cells_file_says_what_was_simulated(tmp_path):
    assert cell_kinds(CELLS) == (("ramix_core", "extracted, C only"), ("ramix_ifbuf", "schematic"))
    assert cell_kinds(CELLS.replace("Cw0 A B 1e-15", "Rw0 A B 10")) == (
        ("ramix_core", "extracted, R and C"), ("ramix_ifbuf", "schematic"))
    for run in ("tt_prf_-40", "tt_prf_-30"):
        (tmp_path / run).mkdir()
        (tmp_path / run / "cells.spice").write_text(CELLS)
    assert simulated(tmp_path) == ("ramix_core extracted from its layout by Magic (wiring capacitance "
                                   "only); ramix_ifbuf transistor schematics")


def test_runs_on_different_netlists_or_none_are_an_error(tmp_path):
    (tmp_path / "tt_prf_-40").mkdir()
    (tmp_path / "tt_prf_-40" / "cells.spice").write_text(CELLS)
    (tmp_path / "tt_prf_-30").mkdir()
    with pytest.raises(SweepError, match="no cells.spice"):
        simulated(tmp_path)
    (tmp_path / "tt_prf_-30" / "cells.spice").write_text(CELLS.replace(", extracted by Magic", ""))
    with pytest.raises(SweepError, match="different netlists"):
        simulated(tmp_path)
    with pytest.raises(SweepError, match="no heading"):
        cell_kinds(CELLS.replace("* ramix_ifbuf", "* something else"))
