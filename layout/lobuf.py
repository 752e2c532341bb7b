"""ramix_lobuf layout: the LO buffer, two CMOS inverters (ip/ramix_lobuf.spice).

    python layout/lobuf.py [build/layout]     -> build/layout/ramix_lobuf.gds

Pfets in a row on top under the VDD strap (metal1), nfets in a row at the
bottom over the VSS strap (metal1); the first inverter west, the second
east. IN enters west on metal1, OUT leaves east on metal2, so that two
copies mirror under the core's switch pair. Each device has the kit's guard
ring; neighbours in a row share one ring side (contacts drawn by the east
device only), so the pfets sit in one nwell. Units are um; x east, y north.
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Dev, Drawing, generate, snap, write  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"
# Sizes are the schematic's (ip/ramix_lobuf.spice); the generator's w is per
# finger. Rings: metal1 on the strap side and the west and east sides; the
# west device of a shared side draws no contacts on it (grc 0).
CELLS = {
    "lb_n1": N + " w 0.5 l 0.15 nf 1 viagb 100 viagl 80 grc 0",   # 0.5/0.15
    "lb_p1": P + " w 1 l 0.15 nf 1 viagt 100 viagl 80 grc 0",     # 1/0.15
    "lb_n2": N + " w 1 l 0.15 nf 2 viagb 100 viagl 80 viagr 80",  # 2/0.15, 2 f
    "lb_p2": P + " w 2 l 0.15 nf 3 viagt 100 viagl 80 viagr 80",  # 6/0.15, 3 f
}
GAP = 0.9   # between the nfets' rings and the pfets' nwell: IN and MID in m1


def build(cells):
    lib = gdstk.Library("ramix_lobuf", unit=1e-6, precision=5e-9)
    for c in cells.values():
        lib.add(c)
    top = lib.new_cell("ramix_lobuf")
    d = Drawing(top)
    n1, p1 = Dev(cells["lb_n1"]), Dev(cells["lb_p1"])
    # the second nfet mirrored east-west: its north gate pad then sits under
    # the pfet's west south pad, and its drain under the pfet's drain
    n2, p2 = Dev(cells["lb_n2"], mirror=True), Dev(cells["lb_p2"])

    # --- placement: shared ring sides, bottoms and tops aligned ---------------
    x1 = 0.0
    xn2 = snap(x1 + n1.ring_li[2] - 0.17 - n2.ring_li[0])
    xp2 = snap(x1 + p1.ring_li[2] - 0.17 - p2.ring_li[0])
    yn1 = snap(-n1.ring_li[1])
    yn2 = snap(-n2.ring_li[1])
    ntop = max(yn1 + n1.ring_li[3], yn2 + n2.ring_li[3])
    pbot = ntop + GAP
    yp2 = snap(pbot - p2.bbox[1])
    yp1 = snap(yp2 + p2.ring_li[3] - p1.ring_li[3])
    yg = snap((ntop + min(yp1 + p1.bbox[1], pbot)) / 2)   # the gap's axis
    n1.place(d, x1, yn1)
    p1.place(d, x1, yp1)
    n2.place(d, xn2, yn2)
    p2.place(d, xp2, yp2)
    n2.gate_bar(d, xn2, yn2, +1)     # one row of pads reaches every finger
    p2.gate_bar(d, xp2, yp2, -1)
    xl = min(n1.bbox[0] + x1, p1.bbox[0] + x1)
    xr = max(n2.bbox[2] + xn2, p2.bbox[2] + xp2)

    def at(dev, x, y, b):
        return (x + b[0], y + b[1], x + b[2], y + b[3])

    def fill_to_ring(dev, x, y, k, east):
        """Source stripe k to the ring side west or east on metal1."""
        s = at(dev, x, y, dev.stripes[k])
        r = x + (dev.ring_li[2] if east else dev.ring_li[0])
        d.rect("m1", r, s[1], s[0] if east else s[2], s[3])

    def connector(nb, pb):
        """Gate: metal1 from the nfet's north pad to the pfet's south pad,
        over the rings' li (no metal1 on those sides)."""
        xa, xb = (nb[0] + nb[2]) / 2, (pb[0] + pb[2]) / 2
        d.rect("m1", nb[0], nb[1], nb[2], yg + 0.145)
        d.rect("m1", pb[0], yg - 0.145, pb[2], pb[3])
        d.rect("m1", min(xa, xb) - 0.145, yg - 0.145, max(xa, xb) + 0.145,
               yg + 0.145)
        return xa

    # --- straps: VDD over the pfets' north rails, VSS under the nfets' ------
    rp = [b for b in p2.rails if b[2] - b[0] > 1.0 and b[1] > 0][0]
    rn = [b for b in n2.rails if b[2] - b[0] > 1.0 and b[3] < 0][0]
    vdd = (xl, yp2 + rp[1], xr, yp2 + rp[3] + 0.27)
    vss = (xl, yn2 + rn[1] - 0.27, xr, yn2 + rn[3])
    d.rect("m1", *vdd)
    d.rect("m1", *vss)
    d.label("m1", "VDD", (xl + xr) / 2, (vdd[1] + vdd[3]) / 2, vdd)
    d.label("m1", "VSS", (xl + xr) / 2, (vss[1] + vss[3]) / 2, vss)

    # --- first inverter: IN west, MID ---------------------------------------
    fill_to_ring(n1, x1, yn1, 0, False)
    fill_to_ring(p1, x1, yp1, 0, False)
    xin = connector(at(n1, x1, yn1, n1.top_pads[0]),
                    at(p1, x1, yp1, p1.bot_pads[0]))
    d.rect("m1", xl, yg - 0.145, xin, yg + 0.145)
    d.label("m1", "IN", xl + 0.25, yg, (xl, yg - 0.145, xl + 0.5, yg + 0.145))
    xd = x1 + n1.sx(1)
    yd_n = yn1 + (n1.stripes[1][1] + n1.stripes[1][3]) / 2
    yd_p = yp1 + (p1.stripes[1][1] + p1.stripes[1][3]) / 2
    d.via1_pad(xd, yd_n)
    d.via1_pad(xd, yd_p)
    # MID's rise: a 0.18 um metal2 line 0.22 um east of the drains, over
    # MID's via (clear of IN); straight up the drains it lay along IN's
    # metal1 connector, which swings in opposite phase (design-notes 32)
    xm = snap(xin + 0.145 + 0.21 + 0.145)       # MID's via, clear of IN
    xv = xd + 0.22
    for y in (yd_n, yd_p):
        d.rect("m2", xd - 0.145, y - 0.175, xv + 0.09, y + 0.175)
    d.rect("m2", xv - 0.09, yd_n, xv + 0.09, yd_p)
    d.via1_pad(xm, yg)

    # --- second inverter: MID in, OUT east ----------------------------------
    fill_to_ring(n2, xn2, yn2, 0, False)
    fill_to_ring(n2, xn2, yn2, 2, True)
    fill_to_ring(p2, xp2, yp2, 0, False)
    xmid = connector(at(n2, xn2, yn2, n2.top_pads[0]),
                     at(p2, xp2, yp2, p2.bot_pads[0]))
    d.rect("m1", xm - 0.145, yg - 0.145, xmid, yg + 0.145)
    # p2: sources (stripes 0, 2) on a metal2 bar north, drains (1, 3) south
    ys, yo = yp2 + 0.5, yp2 - 0.5
    for k in range(4):
        d.via1_pad(xp2 + p2.sx(k), ys if k % 2 == 0 else yo)
    d.rect("m2", xp2 + p2.sx(0) - 0.145, ys - 0.175, xp2 + p2.sx(2) + 0.145,
           ys + 0.175)
    # n2's drain (the middle stripe) up to the pfet's drain bar, and east.
    # The rise is a 0.18 um metal2 line 0.44 um east of the stripe, between
    # n2's gate bar and p2's east gate pad: straight up the stripe it lay
    # along MID's metal1 connector, and OUT and MID swing in opposite phase
    # (0.26 fF between them there, design-notes 32)
    xo = xn2 + n2.sx(1)
    yo_n = yn2 + (n2.stripes[1][1] + n2.stripes[1][3]) / 2
    d.via1_pad(xo, yo_n)
    xv = xo + 0.44
    d.rect("m2", xo - 0.145, yo_n - 0.175, xv + 0.09, yo_n + 0.175)
    d.rect("m2", xv - 0.09, yo_n - 0.175, xv + 0.09, yo + 0.175)
    d.rect("m2", min(xo, xp2 + p2.sx(1)) - 0.145, yo - 0.175, xr, yo + 0.175)
    d.label("m2", "OUT", xr - 0.25, yo, (xr - 0.5, yo - 0.175, xr, yo + 0.175))
    return lib


def main():
    cells = generate(os.path.join(OUT, "cells_lobuf"), CELLS)
    write(build(cells), OUT, "ramix_lobuf")


if __name__ == "__main__":
    main()
