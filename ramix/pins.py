"""A drawn cell's pins as the generated datasheet reads them: one MACRO of
the LEF that Magic writes (`make layout`), the ports of its subcircuit in
ip/CELL.spice and the pins of its xschem symbol ip/CELL.sym. The datasheet
(ramix/datasheet.py) reads ramix's, its I/Q section (ramix/datasheet_iq.py)
ramix_iq's; both import this module.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ramix.runs import ROOT, DatasheetError, need


def subckt_ports(root: Path = ROOT, cell: str = "ramix", what: str = "the whole mixer's netlist") -> list[str]:
    """The ports of `.subckt CELL` in ip/CELL.spice, in order."""
    p = need(root / f"ip/{cell}.spice", what)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", p.read_text(), re.M | re.I)
    if not m:
        raise DatasheetError(f"{p}: no .subckt {cell} line")
    return m.group(1).split()


@dataclass
class Lef:
    """One MACRO of a LEF: its size, origin and each pin's shapes
    [(layer, (x1, y1, x2, y2))] in the LEF's coordinates (those of the GDS)."""
    path: Path
    macro: str
    size: tuple
    origin: tuple
    pins: dict

    @property
    def box(self) -> tuple:
        """The cell's outline in the LEF's coordinates: ORIGIN moves the
        lower-left corner to (0, 0), so the outline starts at -ORIGIN."""
        x0, y0 = 0.0 - self.origin[0], 0.0 - self.origin[1]
        return (x0, y0, x0 + self.size[0], y0 + self.size[1])

    def edges(self, pin: str) -> list[str]:
        """The cell edges that the pin's shapes reach (west, east, south, north)."""
        x0, y0, x1, y1 = self.box
        tol = 5e-4
        out = []
        for name, hit in (("west", lambda r: abs(r[0] - x0) < tol), ("east", lambda r: abs(r[2] - x1) < tol),
                          ("south", lambda r: abs(r[1] - y0) < tol), ("north", lambda r: abs(r[3] - y1) < tol)):
            if any(hit(r) for _, r in self.pins[pin]):
                out.append(name)
        return out


LEF_HOW = "run `make layout` (layout/top.py has Magic write it)"
IQ_LEF_HOW = "run `make layout` (layout/top_iq.py has Magic write it)"


def read_lef(path: Path, macro: str = "ramix", how: str = LEF_HOW) -> Lef:
    """The MACRO of that name in a LEF: SIZE, ORIGIN and every PIN's
    LAYER and RECT lines. Statements outside a PORT (CLASS, FOREIGN,
    ANTENNA*, DIRECTION, USE, OBS ...) are passed over; inside a PORT a
    line other than LAYER, RECT, CLASS or END is an error, as is a pin
    without a rectangle or a MACRO without SIZE."""
    need(path, how)
    num = r"(-?[\d.]+(?:[eE][-+]?\d+)?)"
    size = origin = None
    pins: dict = {}
    state = "out"            # out, macro, pin, port, obs
    pin = layer = None
    found = False
    for n, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        ln = raw.split("#", 1)[0].strip()
        if not ln:
            continue
        words = ln.split()
        where = f"{path}: line {n}"
        if state == "out":
            if words[0] == "MACRO" and len(words) == 2 and words[1] == macro:
                if found:
                    raise DatasheetError(f"{where}: a second MACRO {macro}")
                state, found = "macro", True
            elif words[0] == "MACRO":
                state = "other"
            continue
        if state == "other":
            if words[0] == "END" and len(words) == 2 and words[1] != "LIBRARY":
                state = "out"
            continue
        if state == "macro":
            if words[0] == "END":
                if words[1:] != [macro]:
                    raise DatasheetError(f"{where}: unparsed line {ln!r} in MACRO {macro}")
                state = "done"
            elif words[0] == "SIZE":
                m = re.fullmatch(rf"SIZE\s+{num}\s+BY\s+{num}\s*;", ln)
                if not m:
                    raise DatasheetError(f"{where}: unparsed line {ln!r}")
                size = (float(m.group(1)), float(m.group(2)))
            elif words[0] == "ORIGIN":
                m = re.fullmatch(rf"ORIGIN\s+{num}\s+{num}\s*;", ln)
                if not m:
                    raise DatasheetError(f"{where}: unparsed line {ln!r}")
                origin = (float(m.group(1)), float(m.group(2)))
            elif words[0] == "PIN" and len(words) == 2:
                pin, state = words[1], "pin"
                if pin in pins:
                    raise DatasheetError(f"{where}: PIN {pin} a second time")
                pins[pin] = []
            elif words[0] == "OBS":
                state = "obs"
            elif not ln.endswith(";"):
                raise DatasheetError(f"{where}: unparsed line {ln!r} in MACRO {macro}")
            continue
        if state == "obs":
            if ln == "END":
                state = "macro"
            continue
        if state == "pin":
            if words[0] == "PORT" and len(words) == 1:
                state, layer = "port", None
            elif words[0] == "END":
                if words[1:] != [pin]:
                    raise DatasheetError(f"{where}: unparsed line {ln!r} in PIN {pin}")
                state = "macro"
            elif not ln.endswith(";"):
                raise DatasheetError(f"{where}: unparsed line {ln!r} in PIN {pin}")
            continue
        if state == "port":
            if ln == "END":
                state = "pin"
            elif words[0] == "LAYER":
                m = re.fullmatch(r"LAYER\s+(\S+)\s*;", ln)
                if not m:
                    raise DatasheetError(f"{where}: unparsed line {ln!r}")
                layer = m.group(1)
            elif words[0] == "RECT":
                m = re.fullmatch(rf"RECT\s+{num}\s+{num}\s+{num}\s+{num}\s*;", ln)
                if not m or layer is None:
                    raise DatasheetError(f"{where}: unparsed line {ln!r} in PIN {pin}")
                x1, y1, x2, y2 = (float(g) for g in m.groups())
                pins[pin].append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
            elif words[0] == "CLASS" and ln.endswith(";"):
                pass
            else:
                raise DatasheetError(f"{where}: unparsed line {ln!r} in PIN {pin}'s PORT "
                                     "(the datasheet reads LAYER and RECT)")
            continue
    if not found:
        raise DatasheetError(f"{path}: no MACRO {macro}; {how}")
    if state != "done":
        raise DatasheetError(f"{path}: MACRO {macro} does not end (END {macro})")
    if size is None:
        raise DatasheetError(f"{path}: MACRO {macro} has no SIZE")
    for p, shapes in pins.items():
        if not shapes:
            raise DatasheetError(f"{path}: PIN {p} has no RECT")
    return Lef(path=path, macro=macro, size=size, origin=origin or (0.0, 0.0), pins=pins)


def check_lef_pins(lef: Lef, ports: list[str], cell: str = "ramix", how: str = LEF_HOW) -> None:
    """Every port of `.subckt CELL` is a pin of the LEF, and every pin a port."""
    missing = [p for p in ports if p not in lef.pins]
    extra = [p for p in lef.pins if p not in ports]
    if missing:
        raise DatasheetError(f"{lef.path}: no PIN for the port(s) {' '.join(missing)} of .subckt {cell} "
                             f"(ip/{cell}.spice); {how}")
    if extra:
        raise DatasheetError(f"{lef.path}: PIN(s) {' '.join(extra)} are no port of .subckt {cell} "
                             f"(ip/{cell}.spice)")


def pin_lines(lef: Lef, ports: list[str], table) -> list[tuple]:
    """(pin, direction, layer, rectangle, size, edge) for each port, in port
    order; the direction from TABLE, (pin, direction, meaning) lines."""
    direction = {n: d for n, d, _ in table}
    out = []
    for p in ports:
        shapes = lef.pins[p]
        layers = ", ".join(dict.fromkeys(layer for layer, _ in shapes))
        rects = "; ".join(f"({r[0]:.3f}, {r[1]:.3f}) to ({r[2]:.3f}, {r[3]:.3f})" for _, r in shapes)
        sizes = "; ".join(f"{r[2] - r[0]:.2f} x {r[3] - r[1]:.2f}" for _, r in shapes)
        edge = ", ".join(lef.edges(p)) or "none (inside the cell)"
        out.append((p, direction.get(p, ""), layers, rects, sizes, edge))
    return out


def symbol_pins(root: Path = ROOT, cell: str = "ramix") -> list[str]:
    """The pin names of ip/CELL.sym in the order of its pin boxes (xschem's @pinlist)."""
    p = need(root / f"ip/{cell}.sym", "the xschem symbol is part of the project")
    return re.findall(r"^B\s+5\s.*\{[^}]*\bname=([^\s}]+)", p.read_text(), re.M)
