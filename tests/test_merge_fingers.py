"""Cases for layout/merge_fingers.py on a hand-written flat netlist
(tests/cases/merge_fingers/flat.spice): three parallel fingers, one of them
written with drain and source the other way round, merge into one device
with their widths and junctions summed on its own drain and source; a
device of another length, the MIM and the wiring C stay as they are."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "merge_fingers" / "flat.spice"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)


def params(line):
    return dict(mf.PARAM.findall(line))


def test_parallel_fingers_merge():
    text, count = mf.merge(CASE.read_text().splitlines(keepends=True)[1:])
    devs = [ln for ln in text if ln.startswith("X")]
    assert count == {"sky130_fd_pr__nfet_01v8": (4, 2)}
    merged = [ln for ln in devs if "l=0.15" in ln]
    assert len(merged) == 1
    words = merged[0].split()
    assert words[1:5] == ["a", "g", "VSS", "VSS"]
    p = params(merged[0])
    assert float(p["w"]) == pytest.approx(6) and p["nf"] == "3"
    # drain a: 0.58 (X0's drain) + 0.58 (X1's source) + 0.29 (X2's drain)
    assert float(p["ad"]) == pytest.approx(1.45)
    assert float(p["as"]) == pytest.approx(0.87)
    assert float(p["pd"]) == pytest.approx(11.45)
    assert float(p["ps"]) == pytest.approx(6.87)


def test_other_devices_and_c_unchanged():
    text, _ = mf.merge(CASE.read_text().splitlines(keepends=True)[1:])
    joined = "".join(text)
    assert "X3 a g VSS VSS sky130_fd_pr__nfet_01v8" in joined and "l=0.5 nf=1" in joined
    assert "X4 B a VSS sky130_fd_pr__cap_mim_m3_1 l=21.9 w=21.9" in joined
    assert "Cw0 a g 1.5e-16" in joined
    assert joined.rstrip().endswith(".ends cell")


def test_unknown_parameter_is_an_error():
    with pytest.raises(ValueError, match="does not know"):
        mf.merge(["X9 a g VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1 as=1 pd=1 ps=1 m=2\n"])


def test_refuses_a_netlist_not_from_magic(tmp_path):
    bad = tmp_path / "x.spice"
    bad.write_text("* hand-written\n.subckt x a\n.ends\n")
    assert mf.main([str(bad), str(tmp_path / "out.spice")]) == 1
