"""Cases for ramix.noise, the sorting and reading behind the noise estimate:
a small netlist in the noise bench's shape and a small ASCII raw file, both
written for the test (tests/cases/noise_sort.*)."""
import os

import numpy as np
import pytest

from ramix import noise as nz

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture
def net():
    return nz.read_netlist(os.path.join(CASES, "noise_sort.sp"))


@pytest.mark.parametrize("path, part", [
    ("xha.xd.xcore.xgm.xmgm.msky130_fd_pr__nfet_01v8", "mgm"),      # touches SRC
    ("xha.xd.xcore.xmd.msky130_fd_pr__nfet_01v8", "ahead"),          # mirror: no IF net
    ("xha.xd.xcore.xsw.msky130_fd_pr__nfet_01v8", "if"),             # gate on LOPI, drain on IFP
    ("xha.xd.xcore.xrl.rbody", "if"),                                # the load on IFP
    ("xha.xd.xbp.msky130_fd_pr__nfet_01v8", "if"),                   # follower, outside the core
    ("xha.xbd.rlg", "ind"),                                          # the board's loss
    ("xha.xib.rb", "ahead"),                                         # the bias reference
    ("xha.xns.rd", "next"),                                          # the next stage
    ("xha.rlp", "if"),                                               # the bench LO's resistor
])
def test_devices_sort_by_their_nets(net, path, part):
    assert nz.part_of(path, *net) == part


@pytest.mark.parametrize("path, part", [
    ("xha.xd.x0.msky130_fd_pr__nfet_01v8", "mgm"),      # Mgm: touches SRC
    ("xha.xd.x1.msky130_fd_pr__nfet_01v8", "ahead"),    # mirror diode
    ("xha.xd.x2.msky130_fd_pr__nfet_01v8", "if"),       # switch: lopi, ifp
    ("xha.xd.x3.rbody", "if"),                          # the load on ifp
    ("xha.xd.x4.msky130_fd_pr__nfet_01v8", "if"),       # follower's sink: IFOUTP
    ("xha.xd.x5.msky130_fd_pr__nfet_01v8", "if"),       # LO buffer: LOP, xlbp_mid
    ("xha.xbd.rlg", "ind"),
    ("xha.xns.rd", "next"),
])
def test_devices_of_the_flat_extracted_mixer_sort_by_their_nets(path, part):
    flat = nz.read_netlist(os.path.join(CASES, "noise_sort_flat.sp"))
    assert nz.part_of(path, *flat) == part


def test_a_path_that_is_not_in_the_netlist_is_an_error(net):
    with pytest.raises(nz.NoiseError):
        nz.part_of("xha.xd.xcore.xnone.msky130_fd_pr__nfet_01v8", *net)


def test_raw_file_and_part_sums(net):
    v = nz.read_raw(os.path.join(CASES, "noise_sort.raw"))
    assert v["frequency"] == pytest.approx([9e6, 10e6])
    s = nz.sums(v, *net, "xha.")
    # Mgm's total (not its 1/f part again) and the board's loss; the top
    # level's rchk is not under xha.
    assert s["mgm"] == pytest.approx([9e-18, 4e-18])
    assert s["ind"] == pytest.approx([4e-18, 1e-18])
    assert s["ahead"] == pytest.approx([13e-18, 5e-18])
    assert np.all(s["if"] == 0)


def test_a_truncated_raw_file_is_an_error(tmp_path):
    text = open(os.path.join(CASES, "noise_sort.raw")).read()
    (tmp_path / "cut.raw").write_text(text[: text.rindex("1.0e-09")])
    with pytest.raises(nz.NoiseError):
        nz.read_raw(str(tmp_path / "cut.raw"))


def test_harmonic_weights_add_to_the_square_wave():
    # (2/pi)^2 (1 + 1/9 + 1/25 + ...) = (2/pi)^2 pi^2/8 = 1/2: the power of a
    # +-1 square wave's odd harmonics, each counted once
    assert sum(nz.weight(n) for n in nz.HARMONICS) == pytest.approx(0.5)
    assert np.isclose(nz.weight(3), (2 / (3 * np.pi)) ** 2)
