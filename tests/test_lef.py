"""The built LEFs of the drawn tops: each pin with its DIRECTION and USE.

Magic's `lef write` gives a pin DIRECTION and USE only from the port's class
and use, which layout/lef.py's write_lef sets from each top's table
{port: (direction, use)} (the architecture's "Drawn mixer (ramix)"
section): a placer's power grid finds VDD (USE POWER) and VSS (USE GROUND)
by them. Each built LEF, build/layout/CELL.lef from `make layout`, must
have every pin with the table's DIRECTION and USE and a pin for every port
of its subcircuit (ip/CELL.spice); a missing LEF fails. The I/Q top's LEF
(build/layout/ramix_iq.lef) comes from layout/top_iq.py, with the same
writer and RAMIX_IQ_PINS.

tests/cases/lef/no_use.lef, a made-up LEF of ramix whose VDD has no USE,
shows that the check fails on it, and on that alone.
"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "lef"

_spec = importlib.util.spec_from_file_location("ramix_layout_lef", ROOT / "layout" / "lef.py")
lef = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lef)

TOPS = {"ramix": lef.RAMIX_PINS, "ramix_iq": lef.RAMIX_IQ_PINS}


def subckt_ports(cell):
    """The ports of `.subckt CELL` in ip/CELL.spice ('+' continuations joined)."""
    text = (ROOT / "ip" / f"{cell}.spice").read_text()
    lines = []
    for raw in text.splitlines():
        s = raw.split(";", 1)[0].strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    for ln in lines:
        w = ln.split()
        if w[0].lower() == ".subckt" and w[1] == cell:
            return [p for p in w[2:] if "=" not in p]
    raise AssertionError(f"ip/{cell}.spice has no .subckt {cell}")


@pytest.mark.parametrize("cell", sorted(TOPS))
def test_table_is_the_subckts_ports(cell):
    assert sorted(TOPS[cell]) == sorted(subckt_ports(cell))


@pytest.mark.parametrize("cell", sorted(TOPS))
def test_built_lef_pins_have_the_tables_direction_and_use(cell):
    path = ROOT / "build" / "layout" / f"{cell}.lef"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing: run `make layout`"
    wrong = lef.problems(path.read_text(), cell, TOPS[cell], subckt_ports(cell))
    assert not wrong, "\n".join(wrong)


def test_fails_on_a_pin_without_use():
    text = (CASES / "no_use.lef").read_text()
    got = lef.problems(text, "ramix", lef.RAMIX_PINS, subckt_ports("ramix"))
    assert got == ["PIN VDD has no USE (the table: POWER)"]


def test_fails_on_another_direction_a_missing_pin_and_a_missing_lef():
    text = (CASES / "no_use.lef").read_text()
    text = text.replace("USE GROUND", "USE SIGNAL").replace("DIRECTION OUTPUT", "DIRECTION INPUT", 1)
    cut = text.index("  PIN IBIAS")
    text = text[:cut] + text[text.index("  END IBIAS\n") + len("  END IBIAS\n"):]
    got = lef.problems(text, "ramix", lef.RAMIX_PINS, subckt_ports("ramix"))
    assert "PIN VSS has USE SIGNAL, the table GROUND" in got
    assert "PIN IFOUTP has DIRECTION INPUT, the table OUTPUT" in got
    assert "the port IBIAS has no PIN" in got
    assert lef.problems("", "ramix", lef.RAMIX_PINS) == ["no MACRO ramix with pins"]
