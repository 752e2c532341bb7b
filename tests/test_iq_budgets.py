"""Cases for studies/iq_budgets.py: the wiring C of a net read from a flat
extracted netlist (tests/cases/iq_budgets/flat.spice, written by hand)."""
from pathlib import Path

import pytest

from studies import iq_budgets as ib
from studies.budgets import BudgetError

CASE = Path(__file__).resolve().parent / "cases" / "iq_budgets" / "flat.spice"


def test_net_caps_sum_every_c_on_the_net():
    c = ib.net_caps(CASE, ("LO0", "LO90"))
    # LO0: 1.5 fF to VSS and 0.2 fF to LO90 (the net's name case-folded)
    assert c["LO0"] == pytest.approx(1.7e-15)
    # LO90: 1.7 fF to VSS, 0.2 fF to LO0, 0.1 fF to D
    assert c["LO90"] == pytest.approx(2.0e-15)


def test_a_net_without_c_is_an_error():
    with pytest.raises(BudgetError, match="no C on net LO180"):
        ib.net_caps(CASE, ("LO0", "LO180"))


def test_missing_extraction_is_an_error(tmp_path):
    with pytest.raises(BudgetError, match="no extraction"):
        ib.net_caps(tmp_path / "none.spice", ("LO0",))
