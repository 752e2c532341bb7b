"""ramix_ifbuf layout: the IF source follower and its sink (ip/ramix_ifbuf.spice).

    python layout/ifbuf.py [build/layout]     -> build/layout/ramix_ifbuf.gds

The follower (8 fingers) on top under the VDD strap (metal2), the sink
(12 fingers) under it over the VSS strap (metal1); both in p-substrate, each
in the kit's ring of p-tap on VSS, the two rings joined on metal1. IN and NB
enter west on metal2, OUT leaves east on metal2. Units are um; x east, y north.
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Dev, Drawing, generate, snap, write  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
N = "sky130_fd_pr__nfet_01v8"
RING = " viagb 100 viagt 100 viagl 80 viagr 80"
# Sizes are the schematic's (ip/ramix_ifbuf.spice); the generator's w is per
# finger.
CELLS = {
    "ib_fo": N + " w 5 l 0.3 nf 8" + RING,            # follower 40/0.3, 8 f
    "ib_sk": N + " w 1 l 1 nf 12 topc 1 botc 0" + RING,  # sink 12/1, 12 f;
    # gate contacts north only, so the sources drop straight to VSS
}
GAP = 0.4   # between the two rings' outlines: psdm apart by 0.38 or more


def build(cells):
    lib = gdstk.Library("ramix_ifbuf", unit=1e-6, precision=5e-9)
    for c in cells.values():
        lib.add(c)
    top = lib.new_cell("ramix_ifbuf")
    d = Drawing(top)
    fo, sk = Dev(cells["ib_fo"]), Dev(cells["ib_sk"])
    ys = snap(-sk.ring_li[1])
    yf = snap(ys + sk.bbox[3] + GAP - fo.bbox[1])
    sk.place(d, 0.0, ys)
    fo.place(d, 0.0, yf)
    xl, xr = min(sk.bbox[0], fo.bbox[0]), max(sk.bbox[2], fo.bbox[2])

    def rail(dev, north):
        return [b for b in dev.rails if b[2] - b[0] > 1.0 and
                ((b[1] > 0) if north else (b[3] < 0))][0]

    def stripe_cuts(dev, y0, k, yc):
        x = dev.sx(k)
        d.cuts("via1", x - 0.145, y0 + yc - 0.35, x + 0.145, y0 + yc + 0.35)
        return x

    # --- sink: sources (even stripes) down to the VSS rail, drains (odd) on
    # a metal2 bus, gates on a metal1 bar over the north pads (NB) ---------
    rs = rail(sk, False)
    vss = (xl, ys + rs[1] - 0.27, xr, ys + rs[3])
    d.rect("m1", *vss)
    d.label("m1", "VSS", 0.0, (vss[1] + vss[3]) / 2, vss)
    for k in range(0, len(sk.stripes), 2):
        b = sk.stripes[k]
        d.rect("m1", b[0], ys + rs[1], b[2], ys + b[1])
    yd = (sk.stripes[1][1] + sk.stripes[1][3]) / 2
    xs = [stripe_cuts(sk, ys, k, yd) for k in range(1, len(sk.stripes), 2)]
    d.rect("m2", xs[0] - 0.145, ys + yd - 0.35, xs[-1] + 0.145, ys + yd + 0.35)
    gate_pin(d, sk, ys, xl, "NB")

    # --- the rings joined: the follower's south rail to the sink's north ----
    rn, rf = rail(sk, True), rail(fo, False)
    d.rect("m1", rf[0], ys + rn[1], rf[2], yf + rf[3])

    # --- follower: drains (odd stripes) on a metal2 bus to VDD, sources
    # (even) on a metal2 bus to OUT, gates on a metal1 bar over the north
    # pads (IN) -----------------------------------------------------------
    xv = [stripe_cuts(fo, yf, k, 1.5) for k in range(1, len(fo.stripes), 2)]
    d.rect("m2", xv[0] - 0.145, yf + 1.15, xv[-1] + 0.145, yf + 1.85)
    xo = [stripe_cuts(fo, yf, k, -1.5) for k in range(0, len(fo.stripes), 2)]
    d.rect("m2", xo[0] - 0.145, yf - 1.85, xr, yf - 1.15)
    d.label("m2", "OUT", xr - 0.25, yf - 1.5, (xr - 0.5, yf - 1.85, xr, yf - 1.15))
    # OUT: the sink's drain bus up to the follower's source bus
    xj = xs[len(xs) // 2]
    d.rect("m2", xj - 0.145, ys + yd, xj + 0.145, yf - 1.5)
    gate_pin(d, fo, yf, xl, "IN")
    # VDD strap (metal2) over the follower's north rail, fed by two columns
    rt = rail(fo, True)
    vdd = (xl, yf + rt[1], xr, yf + rt[3] + 0.37)
    d.rect("m2", *vdd)
    d.label("m2", "VDD", 0.0, (vdd[1] + vdd[3]) / 2, vdd)
    for x in xv[-2:]:
        d.rect("m2", x - 0.145, yf + 1.5, x + 0.145, vdd[1])
    return lib


def gate_pin(d, dev, y, xl, name):
    """A device's gates on a metal1 bar over its north pads, 0.35 um tall (no
    metal1 step at the via), led west on metal2 to the pin NAME at x = xl."""
    p0, p1 = dev.top_pads[0], dev.top_pads[-1]
    d.rect("m1", p0[0], y + p0[1], p1[2], y + p0[1] + 0.35)
    xp, yp = (p0[0] + p0[2]) / 2, y + p0[1] + 0.175
    d.via1_pad(xp, yp)
    d.rect("m2", xl, yp - 0.175, xp, yp + 0.175)
    d.label("m2", name, xl + 0.25, yp, (xl, yp - 0.175, xl + 0.5, yp + 0.175))


def main():
    cells = generate(os.path.join(OUT, "cells_ifbuf"), CELLS)
    write(build(cells), OUT, "ramix_ifbuf")


if __name__ == "__main__":
    main()
