"""ramix layout: the whole mixer, the drawn cells placed and wired (ip/ramix.spice).

    python layout/top.py [build/layout]      -> build/layout/ramix.gds, ramix.lef

Reads the three drawn cells that `make layout` builds first (ramix_core.gds,
ramix_lobuf.gds, ramix_ifbuf.gds, from core.py, lobuf.py and ifbuf.py) and
places them as references, as the architecture's "Drawn mixer" section asks:

- the core at the origin, in its own frame (its pins: RFIN and SRC west,
  LOPI and LONI south, IFP and IFN east, VDD, VSS, IBIAS and NB north);
- the two LO buffers under the switch pair, mirrored about its axis
  (x = XS of core.py), each output led to its gate pin by an L of the same
  length: the two phases see the same wire C, so their edges and the LO
  leak stay balanced; LOP and LON enter at the south edge;
- the two IF followers east of the IF pins, mirrored about the IF pair's
  axis (y = 49), each IN a straight line from its IF pin, NB split at the
  axis into two equal branches; IFOUTP and IFOUTN leave at the east edge;
- VSS: a metal3 strap along the south edge, fed from the core's VSS trunk
  (through metal4 across the core's IF lines), the buffers' and the
  followers' VSS rails; VDD: the core's metal4 trunk led to the south edge,
  a metal3 strap over the buffers' VDD rails, a metal4 column east of the
  followers from the core's south VDD link.
The LO wires keep away from the RF nets: the nearest, SRC's plate, is over
20 um from them. Every port is labelled on metal at the cell's edge.
Magic writes the LEF from the GDS through layout/lef.py, each pin with the
DIRECTION and USE of RAMIX_PINS there (VDD POWER, VSS GROUND, the rest
ANALOG).
Straight wires at hand coordinates, no router. Units are um; x east, y north.
"""
import datetime
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import (PIN, TXT, VDD_LINK, VSS_FOOT, XS,  # noqa: E402
                  Drawing, snap)
from lef import RAMIX_PINS, write_lef  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
HALF_TURN = 3.141592653589793

# --- placement ----------------------------------------------------------------
# LO buffers: 4.69 x 8.25 um, IN west (metal1), OUT east (metal2); buffer P
# upright with OUT ending 0.3 um west of LOPI's pin (its east ring 0.45 um
# from the L), buffer N its mirror about XS. Their VDD rails sit 1.05 um
# under the core's south edge: the L's are as short as the VDD strap over
# the rails allows (the LO wires' C costs supply current, design-notes 32).
XB, YB = 54.0, -9.0
# IF followers: 17.04 x 10.52 um, IN and NB west, OUT east (metal2); the upright
# one's IN on IFP's centre line (y = 74), the other mirrored about y = 49.
XF, YF = 210.72, 64.715
AXIS_IF = 49.0
# edges of the top cell
YBOT = -13.0
XEAST = 223.24


def load(out, name):
    lib = gdstk.read_gds(os.path.join(out, name + ".gds"))
    return lib, [c for c in lib.cells if c.name == name][0]


def cell_pins(cell, need):
    """A cell's pins as its GDS draws them: {name: (metal, box, label's
    origin)}, each label matched to the pin shape under it. A top takes
    every point where it meets a cell from here, so a change in the cell's
    script moves the top's wires with it (or stops the build on a pin of
    need that is missing)."""
    metal = {v: k for k, v in TXT.items()}
    boxes = [(k, tuple(snap(v) for xy in p.bounding_box() for v in xy))
             for p in cell.polygons for k, v in PIN.items()
             if (p.layer, p.datatype) == v]
    pins = {}
    for lb in cell.labels:
        m = metal.get((lb.layer, lb.texttype))
        x, y = lb.origin
        hit = [b for k, b in boxes if k == m and b[0] <= x <= b[2]
               and b[1] <= y <= b[3]]
        if m and hit:
            pins[lb.text] = (m, hit[0], tuple(lb.origin))
    if not set(need) <= set(pins):
        raise SystemExit("layout: %s's GDS lacks the pins %s"
                         % (cell.name, sorted(set(need) - set(pins))))
    return pins


def core_pins(cell):
    """ramix_core's pins (cell_pins)."""
    return cell_pins(cell, ["RFIN", "SRC", "LOPI", "LONI", "IFP", "IFN",
                            "VDD", "VSS", "IBIAS", "NB"])


def build(out):
    lib = gdstk.Library("ramix", unit=1e-6, precision=5e-9)
    cells = {}
    for name in ("ramix_core", "ramix_lobuf", "ramix_ifbuf"):
        sub, cells[name] = load(out, name)
        for c in sub.cells:
            lib.add(c)
    top = lib.new_cell("ramix")
    d = Drawing(top)
    pins = core_pins(cells["ramix_core"])

    def mid(name, axis):
        b = pins[name][1]
        return snap((b[axis] + b[axis + 2]) / 2)

    def ref(cell, x, y, mirror_x=False, mirror_y=False, name=None):
        """mirror_x: east-west (x -> -x); mirror_y: north-south (y -> -y)."""
        r = gdstk.Reference(cells[cell], (x, y),
                            rotation=HALF_TURN if mirror_x else 0,
                            x_reflection=mirror_x or mirror_y)
        if name:   # the schematic's instance name (GDS property 61)
            r.set_gds_property(61, name)
        top.add(r)

    # --- cells ------------------------------------------------------------------
    xn = snap(2 * XS - XB)                      # buffer N, mirrored about XS
    yfn = snap(2 * AXIS_IF - YF)                # follower N, mirrored about 49
    ref("ramix_core", 0.0, 0.0, name="xcore")
    ref("ramix_lobuf", XB, YB, name="xlbp")
    ref("ramix_lobuf", xn, YB, mirror_x=True, name="xlbn")
    ref("ramix_ifbuf", XF, YF, name="xbp")
    ref("ramix_ifbuf", XF, yfn, mirror_y=True, name="xbn")

    # --- LO: buffer outputs to the gate pins, inputs to the south edge ------------
    # buffer OUT (metal2) east 0.3 um past the cell, then north to the
    # pin's middle; LOPI's pin is metal1 (one via1 there), LONI's metal2:
    # the two L's have the same length
    yo = YB + 5.235                             # OUT's centre line
    xlp, xln = mid("LOPI", 0), mid("LONI", 0)   # the core's LO pin centres
    if pins["LOPI"][0] != "m1" or pins["LONI"][0] != "m2":
        raise SystemExit("layout: the core's LO pins left metal1/metal2")
    d.rect("m2", XB + 3.135, yo - 0.175, xlp + 0.145, yo + 0.175)
    d.rect("m2", xlp - 0.145, yo - 0.175, xlp + 0.145, 0.5)
    d.via1_pad(xlp, 0.5)
    d.rect("m2", xn - 3.135, yo - 0.175, xln - 0.145, yo + 0.175)
    d.rect("m2", xln - 0.145, yo - 0.175, xln + 0.145, 0.5)
    # IN (metal1, west of P, east of N) out to a metal2 lead down to the edge
    yi = YB + 3.19
    for xin, xpin, name in ((XB - 0.555, 51.0, "LOP"), (xn + 0.555, 2 * XS - 51.0, "LON")):
        d.rect("m1", min(xin, xpin), yi - 0.145, max(xin, xpin), yi + 0.145)
        d.via1_pad(xpin, yi)
        d.rect("m2", xpin - 0.25, YBOT, xpin + 0.25, yi + 0.175)
        d.label("m2", name, xpin, YBOT + 0.5,
                (xpin - 0.25, YBOT, xpin + 0.25, YBOT + 1.0))

    # --- VSS --------------------------------------------------------------------
    vss = (XB - 3.0, YBOT, XEAST, YB - 0.05)    # metal3 strap, south edge
    d.rect("m3", *vss)
    d.label("m3", "VSS", 110.0, YBOT + 0.5, (105.0, YBOT, 115.0, YBOT + 1.0))
    for x0 in (XB - 1.055, xn + 0.055):         # buffers' VSS rails (metal1)
        d.stack("m1", "m3", x0, YB - 0.3, x0 + 1.0, YB + 0.2)
    # the core's VSS trunk (metal3, under its VSS pin, from y VSS_FOOT) down
    # to the strap on metal4, across the core's IF lines (metal3)
    vs0, vs1 = pins["VSS"][1][0], pins["VSS"][1][2]
    d.stack("m3", "m4", vs0, VSS_FOOT + 0.55, vs1, VSS_FOOT + 1.55)
    d.rect("m4", vs0, YBOT, vs1, VSS_FOOT + 1.55)
    d.stack("m3", "m4", vs0, YBOT, vs1, YBOT + 1.5)

    # --- VDD --------------------------------------------------------------------
    # the core's metal4 trunk (under its VDD pin, from its south link) to the
    # south edge; a metal3 strap over the buffers' VDD rails joins it
    vd0, vd1 = pins["VDD"][1][0], pins["VDD"][1][2]
    d.rect("m4", vd0, YBOT, vd1, VDD_LINK[0])
    d.label("m4", "VDD", mid("VDD", 0), YBOT + 0.5, (vd0, YBOT, vd1, YBOT + 1.0))
    yv = YB + 7.7                               # buffers' VDD rail centre
    d.rect("m3", XB - 1.055, yv - 0.5, vd1, yv + 0.5)
    d.stack("m3", "m4", vd0, yv - 0.5, vd1, yv + 0.5)
    for x0 in (XB - 1.055, xn + 0.055):
        d.stack("m1", "m3", x0, yv - 0.25, x0 + 1.0, yv + 0.25)

    # --- IF followers --------------------------------------------------------------
    xw, xe = XF - 8.52, XF + 8.52               # the followers' west and east edges
    for ys in (1, -1):                          # +1: P (upright), -1: N (mirrored)
        yif = y_of(ys, 9.285)                          # IN, on the IF pin's centre line
        pin = "IFP" if ys > 0 else "IFN"
        ypin = mid(pin, 1)
        if abs(yif - ypin) > 1e-6:
            raise SystemExit("layout: %s at y = %g, the follower's IN at %g"
                             % (pin, ypin, yif))
        # IN: the IF pin (metal3) east, one via2, metal2 into the follower
        b = pins[pin][1]
        d.rect("m3", b[0], b[1], 200.4, b[3])
        d.cuts("via2", 199.4, ypin - 0.5, 200.4, ypin + 0.5)
        d.rect("m2", 199.4, yif - 0.175, xw + 0.5, yif + 0.175)
        # NB: the branch from the split at the axis
        ynb = y_of(ys, 1.895)
        d.rect("m2", 200.6, ynb - 0.175, xw + 0.5, ynb + 0.175)
        # OUT to the east edge
        yout = y_of(ys, 4.95)
        name = "IFOUTP" if ys > 0 else "IFOUTN"
        d.rect("m2", xe - 0.5, yout - 0.35, XEAST, yout + 0.35)
        d.label("m2", name, XEAST - 0.25, yout,
                (XEAST - 0.5, yout - 0.35, XEAST, yout + 0.35))
        # VSS rail (metal1) east to the followers' VSS column
        yvs = y_of(ys, -0.05)
        d.rect("m1", xe, yvs - 0.25, xe + 1.5, yvs + 0.25)
        # VDD rail (metal2) east to the VDD column, up to metal4
        yvd = y_of(ys, 9.92)
        d.rect("m2", xe, yvd - 0.3, xe + 3.5, yvd + 0.3)
        d.stack("m2", "m4", xe + 2.0, yvd - 0.3, xe + 3.5, yvd + 0.3)
    # NB: the core's pin (metal2, north edge) east on metal3 inside the core's
    # empty north-east corner, down a metal4 column to the axis, split there
    nb = pins["NB"][1]
    d.stack("m2", "m3", nb[0], nb[1] - 0.2, nb[2], nb[3] - 0.2)
    d.rect("m3", nb[0], nb[1] - 0.2, 201.6, nb[3] - 0.2)
    d.stack("m3", "m4", 200.6, 140.8, 201.6, 141.8)
    d.rect("m4", 200.6, AXIS_IF - 0.5, 201.6, 141.8)
    # the column's mirror below the axis, a stub on NB alone: it passes IFN's
    # pin, line and CL array as the column above passes IFP's, so NB couples
    # to IFP and IFN alike (1.73 against 0.14 fF without it, extracted); it
    # ends 1.5 um above the south VDD link (metal4, y 0.5 to 1.5)
    d.rect("m4", 200.6, 3.0, 201.6, AXIS_IF - 0.5)
    d.stack("m2", "m4", 200.6, AXIS_IF - 0.5, 201.6, AXIS_IF + 0.5)
    d.rect("m2", 200.6, y_nb(-1), 201.0, y_nb(1))
    # the followers' VSS column: metal1 between their rails, metal3 down to
    # the south strap
    d.rect("m1", xe + 0.2, y_rail(-1), xe + 1.5, y_rail(1))
    d.stack("m1", "m3", xe + 0.2, AXIS_IF - 0.5, xe + 1.5, AXIS_IF + 0.5)
    d.rect("m3", xe + 0.2, YBOT, xe + 1.5, AXIS_IF + 0.5)
    # the followers' VDD column (metal4) down to the core's south VDD link
    # (metal4, from the trunk east), led east to it
    y0, y1, xj = VDD_LINK
    d.rect("m4", xe + 2.0, y0, xe + 3.5, y_vdd(1) + 0.3)
    d.rect("m4", xj, y0, xe + 3.5, y1)

    # --- the ports the core brings to the edge: labelled in the top cell ---------
    for name in ("RFIN", "SRC", "IBIAS"):
        m, b, (x, y) = pins[name]
        d.label(m, name, x, y, b)
    return lib


def y_of(ys, v):
    """y of a point at height v in a follower's frame: ys = +1 the upright
    follower (P), -1 its mirror (N)."""
    return snap(AXIS_IF + ys * (YF + v - AXIS_IF))


def y_nb(ys):
    return y_of(ys, 1.895) + ys * 0.175


def y_rail(ys):
    return y_of(ys, -0.05) + ys * 0.25


def y_vdd(ys):
    return y_of(ys, 9.92)


def main():
    lib = build(OUT)
    path = os.path.join(OUT, "ramix.gds")
    # a fixed timestamp, as in core.py: the same sources give the same GDS
    lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
    print("layout: wrote", path)
    write_lef(path, OUT, "ramix", RAMIX_PINS)


if __name__ == "__main__":
    main()
