"""Shared helpers for the small drawn cells (layout/lobuf.py, layout/ifbuf.py).

The drawing primitives, layers, via rules and the kit's generators' run
(generate(), on a cell's own device list) are layout/core.py's, imported as
they are; this module adds what the small cells need besides: a device
cell's parts read back from its geometry, and a poly bar that joins a
multi-finger gate.

The kit's generator takes `w` per finger: a schematic device w=W nf=N is
drawn as `w W/N nf N` (in core.py, Mgm's w=48 nf=20 is 20 units of w 2.4).
"""
import datetime
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core  # noqa: E402  (core.py builds nothing on import)
from core import Drawing, LAY, generate, snap  # noqa: E402,F401

DIFF, POLY, LI = (65, 20), (66, 20), (67, 20)


def boxes(cell, layer):
    return [tuple(snap(v) for xy in p.bounding_box() for v in xy)
            for p in cell.polygons if (p.layer, p.datatype) == layer]


class Dev:
    """A generated MOS cell read back: diffusion, source/drain stripes (metal1,
    west to east), gate pads (metal1) above and below the diffusion, the
    finger polys, the guard ring's li and its metal1 rails; all in the
    cell's own frame. mirror=True reads it flipped east-west (placed with
    x_reflection and a half turn)."""

    def __init__(self, cell, mirror=False):
        self.cell, self.mirror = cell, mirror
        f = (lambda b: (-b[2], b[1], -b[0], b[3])) if mirror else (lambda b: b)
        m1 = [f(b) for b in boxes(cell, LAY["m1"])]
        li = [f(b) for b in boxes(cell, LI)]
        self.diff = f(boxes(cell, DIFF)[0])
        dx0, dy0, dx1, dy1 = self.diff
        self.stripes = sorted([b for b in m1 if b[1] >= dy0 - 0.01 and
                               b[3] <= dy1 + 0.01 and b[3] - b[1] > 0.3 and
                               b[2] - b[0] < 0.3], key=lambda b: b[0])
        self.ring_li = (min(b[0] for b in li), min(b[1] for b in li),
                        max(b[2] for b in li), max(b[3] for b in li))
        rx0, ry0, rx1, ry1 = self.ring_li
        inner = [b for b in m1 if b not in self.stripes and b[0] > rx0 + 0.2
                 and b[2] < rx1 - 0.2 and b[1] > ry0 + 0.2 and b[3] < ry1 - 0.2]
        self.top_pads = sorted([b for b in inner if b[1] > dy1],
                               key=lambda b: b[0])
        self.bot_pads = sorted([b for b in inner if b[3] < dy0],
                               key=lambda b: b[0])
        self.rails = [b for b in m1 if b not in inner and b not in self.stripes]
        polys = [f(b) for b in boxes(cell, POLY)]
        self.fingers = sorted([b for b in polys if b[1] < dy0 and b[3] > dy1],
                              key=lambda b: b[0])
        self.pad_polys = [b for b in polys if b not in self.fingers]
        bb = cell.bounding_box()
        self.bbox = f(tuple(snap(v) for xy in bb for v in xy))

    def sx(self, k):
        """Centre x of stripe k."""
        b = self.stripes[k]
        return snap((b[0] + b[2]) / 2)

    def place(self, d, x, y):
        """Place the cell; close its ring's metal1 sides over the full height
        (the kit draws 80 % of a side, which leaves notches at the corners),
        and give each gate pad the minimum metal1 area (0.083 um2), grown
        away from the diffusion."""
        rx0, ry0, rx1, ry1 = self.ring_li
        for b in self.rails:
            if b[3] - b[1] > b[2] - b[0]:
                d.rect("m1", x + b[0], y + ry0, x + b[2], y + ry1)
        for b in self.top_pads:
            d.rect("m1", x + b[0], y + b[1], x + b[2], y + b[1] + 0.3)
        for b in self.bot_pads:
            d.rect("m1", x + b[0], y + b[3] - 0.3, x + b[2], y + b[3])
        if self.mirror:
            d.top.add(gdstk.Reference(self.cell, (x, y), rotation=3.141592653589793,
                                      x_reflection=True))
        else:
            d.top.add(gdstk.Reference(self.cell, (x, y)))

    def gate_bar(self, d, x, y, side, fingers=None):
        """Join every finger's poly on one side (+1 north, -1 south) with a
        poly bar over the pad row: the kit staggers the gate contacts of
        short fingers north and south, and the bar makes each row of pads
        reach every finger, so the gate is wired from one side only.
        fingers (indices, west to east) limits the bar to those fingers
        and their pads: one device's fingers in a shared diffusion."""
        dy0, dy1 = self.diff[1], self.diff[3]
        pads = [b for b in self.pad_polys if (b[1] > dy1 if side > 0 else b[3] < dy0)]
        fing = self.fingers
        if fingers is not None:
            fing = [self.fingers[k] for k in fingers]
            pads = [b for b in pads if any(b[0] < f[2] and b[2] > f[0] for f in fing)]
        xa = min(b[0] for b in pads + fing)
        xb = max(b[2] for b in pads + fing)
        if side > 0:
            ya = min([b[1] for b in pads] + [min(b[3] for b in self.fingers)])
            yb = max(b[3] for b in pads)
        else:
            ya = min(b[1] for b in pads)
            yb = max([b[3] for b in pads] + [max(b[1] for b in self.fingers)])
        d.top.add(gdstk.rectangle((snap(x + xa), snap(y + ya)),
                                  (snap(x + xb), snap(y + yb)), *POLY))


def write(lib, out, name):
    os.makedirs(out, exist_ok=True)
    path = os.path.join(out, name + ".gds")
    # a fixed timestamp, as in core.py: the same sources give the same GDS
    lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
    print("layout: wrote", path)
    return path
