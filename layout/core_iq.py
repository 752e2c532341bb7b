"""ramix_iq_core layout: the I/Q mode's drawn core (ip/ramix_iq_core.spice).

    python layout/core_iq.py [build/layout]   -> build/layout/ramix_iq_core.gds

The front end is ramix_core's, drawn by the same function (core.front_end),
so both cores carry the same geometry there: the front end's C, the match
and the loop's resonance come out as the drawn core's. In the place of the
switching pair (x = XS, y = YS, under the replica) sits the quad, four
switches in one row on one diffusion sharing D; the two IF load pairs sit
east of the VDD trunk as a 2 x 2 block of CL arrays about one channel.

Pins: the front end's (RFIN, SRC west; IBIAS, NB, VDD, VSS north); LO0,
LO90, LO180, LO270 at y = LO_Y inside the cell's south edge, under the
quad, LO_PITCH apart and centred on XS, so that the 25 % LO cell's phases
sit under them (the I/Q top places that cell in the free strip between
Cex and the VSS trunk, under the quad); IFQP, IFIP (north of the
channel's axis, north to south) and IFIN, IFQN (south of it, mirrored) on
the east edge at IF_PIN_Y. For the I/Q top (layout/top_iq.py) besides the
pins: VSS_FOOT (core.py's) and VDD_LINK. Units are um; x east, y north.
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Dev, write  # noqa: E402
# VSS_FOOT is exported for the I/Q top as core.py's (the same VSS trunk)
from core import (CELLS, LAY, VD, VSS_FOOT, XS, Y0, YS,  # noqa: E402,F401
                  Drawing, contacts, front_end, generate, m1_boxes, mim_array,
                  snap)
from lo25 import PITCH as LO25_PITCH  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"

# the quad: 4 switches of 4 fingers (w 2, l 0.15, the schematic's w=8 nf=4)
# and a dummy finger at each end, 18 fingers in one diffusion; ring contacts
# west and east only, so that the gates leave south and the IF lines north
QCELLS = dict(CELLS, rq_quad="sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 18 "
              "viagl 100 viagr 100")
del QCELLS["rx_sw"]

PHASES = ["LO0", "LO90", "LO180", "LO270"]      # switches west to east
IFS = ["IFIP", "IFQP", "IFIN", "IFQN"]          # their IF nodes
# LO pins: ramix_lo25's phase pitch (layout/lo25.py), centred on XS
LO_PITCH = LO25_PITCH
LO_X = [snap(XS + (k - 1.5) * LO_PITCH) for k in range(4)]
# the gate lines (lo_lines): the outer phases' run sideways at LO_H0, the
# inner ones' at LO_H1 and their return at LO_H1R, the pins' south ends at
# LO_Y (the quad's gate pads at y = 13.69, its ring's south edge at 13.13)
LO_H0, LO_H1, LO_H1R, LO_Y = 12.45, 10.25, 9.65, 9.05
XRIGHT = 254.0                                  # the cell's east edge
# where the I/Q top meets the core besides its pins: the foot of the VSS
# trunk (metal3, as ramix_core's), and the south VDD link (metal4, y0 to y1,
# from the VDD trunk east to x1) that feeds the south CL arrays' top plates
VDD_LINK = (0.5, 1.5, 253.0)

# IF bundle: 4 lines and 5 VSS shields, 0.3 um wide at a pitch of 0.7 um
# (0.4 um gaps: a via's widened landing keeps the metal3/4 spacing), track
# j = 0 (south) .. 8 (north); lines on the odd tracks
W, PITCH = 0.3, 0.7
TRACK = {1: "IFQN", 3: "IFIN", 5: "IFIP", 7: "IFQP"}
YB = 16.29           # track 8 (VSS) over the Mgm row's south ring rail
XB = 139.3           # metal4 to metal3, west of the VDD trunk
X1 = 150.5           # track 0's north run; track j runs at X1 - j PITCH
YC = 49.2            # track 0 in the channel; the axis is track 4
AXIS = YC + 4 * PITCH
IF_PIN_Y = {name: snap(YC + j * PITCH) for j, name in TRACK.items()}
# CL arrays: I column (IFIP north, IFIN south), Q column east of it, its
# mirror image about the 2.7 um gap between them (a VSS shield in it); the
# south arrays where ramix_core has its IFN array (y), the north ones
# mirrored about the channel's axis
CLX_I = (163.88, 188.84)
CLX_Q = (215.3, 240.26)
CLY_S = (14.0, 37.5)
CLY_N = tuple(snap(2 * AXIS - y) for y in reversed(CLY_S))
# RL packs (dummy, RLp, RLn, dummy), I west and Q east, over the bundle
XL_I, XL_Q, YL = 118.0, 128.5, 30.5


def path(d, layer, pts, w=0.3):
    """A wire along the points (Manhattan), one flush-ended path."""
    fp = gdstk.FlexPath(pts, w, joins="natural", ends="flush",
                        layer=LAY[layer][0], datatype=LAY[layer][1])
    for poly in fp.to_polygons():
        pts_s = [(snap(x), snap(y)) for x, y in poly.points]
        d.top.add(gdstk.Polygon(pts_s, *LAY[layer]))


def quad(d, cell):
    """The switching quad in one diffusion of 18 fingers, stripes 0..18:
    VSS | D IFIP D IFIP D IFQP D ... D IFQN D | VSS, fingers 1-4 IFIP, 5-8
    IFQP, 9-12 IFIN, 13-16 IFQN, a dummy finger (gate on VSS) at each end.
    Neighbouring switches share their outer D stripe, so adjacent phases
    are adjacent devices and every switch has the same D and IF stripes.
    D from the north (the replica column, as ramix_core's pair); each gate
    joined by a poly bar over the south pads and led south; each IF node
    rises north on metal3 to the IF bundle."""
    q = Dev(cell)
    q.place(d, XS, YS)

    def cs(k):          # stripe k's centre x
        return snap(XS + q.sx(k))

    def cf(f):          # finger f's centre x
        b = q.fingers[f]
        return snap(XS + (b[0] + b[2]) / 2)

    # stripes: D (odd) on a metal2 band north, each switch's two IF stripes
    # joined on metal2 at a band south of it; the end stripes on the ring
    yd, yi = YS + 0.725, YS - 0.3
    for k in range(1, 18, 2):
        d.via1_pad(cs(k), yd)
    d.rect("m2", cs(1) - 0.145, yd - 0.175, cs(17) + 0.145, yd + 0.175)
    for k in range(4):
        a, b = cs(4 * k + 2), cs(4 * k + 4)
        d.via1_pad(a, yi)
        d.via1_pad(b, yi)
        d.rect("m2", a - 0.145, yi - 0.185, b + 0.145, yi + 0.185)
    for k, side in ((0, -1), (18, 1)):
        s = q.stripes[k]
        r = q.ring_li[0] if side < 0 else q.ring_li[2]
        d.rect("m1", XS + min(r, s[0]), YS + s[1], XS + max(r, s[2]), YS + s[3])
    # D from the row's D line, straight down the replica column; 0.5 um
    # wide (ramix_core's pair has 1.2 um), so that a VSS strip fits between
    # it and each inner switch's IF riser
    d.rect("m3", XS - 0.25, YS + 0.55, XS + 0.25, Y0 - 0.25)
    d.rect("m3", XS - 0.4, YS + 0.55, XS + 0.4, YS + 0.9)
    for x in (XS - 0.2, XS + 0.2):
        d.cuts("via2", x - 0.1, yd - 0.1, x + 0.1, yd + 0.1, margin=(0, 0))
    d.label("m3", "D", XS, YS + 5.0)

    # gates: a poly bar over the south pads of each switch's four fingers;
    # the pads joined on metal1 over the whole bar (symmetric about the
    # switch's centre), one via1 at the centre to the LO line
    ypad = (YS + q.bot_pads[0][3] - 0.3, YS + q.bot_pads[0][3])
    starts = []
    for k in range(4):
        fs = list(range(4 * k + 1, 4 * k + 5))
        q.gate_bar(d, XS, YS, -1, fs)
        d.rect("m1", cf(fs[0]) - 0.145, ypad[0], cf(fs[-1]) + 0.145, ypad[1])
        xc = snap((cf(fs[1]) + cf(fs[2])) / 2)
        yc = snap((ypad[0] + ypad[1]) / 2)
        d.via1_pad(xc, yc, w=0.35, h=0.29)
        starts.append((xc, yc))
    # dummies: f0's south pad and f17's north pad to the ring's rails (VSS)
    b = q.bot_pads[0]
    d.rect("m1", XS + q.ring_li[0], YS + b[3] - 0.3, XS + b[2], YS + b[3])
    b = q.top_pads[-1]
    d.rect("m1", XS + b[0], YS + b[1], XS + q.ring_li[2], YS + b[1] + 0.3)
    # ring (VSS) up to the Mgm row's bottom ring on metal3, west of the quad
    xr0, xr1 = XS + q.ring_li[0] - 0.03, XS + q.ring_li[0] + 0.47
    d.rect("m1", xr0, YS - 0.3, xr1, YS + 0.3)
    d.stack("m1", "m3", xr0, YS - 0.3, xr1, YS + 0.3)
    d.rect("m3", xr0, YS - 0.3, xr1, Y0 - 1.87)
    d.stack("m1", "m3", xr0 - 0.1, Y0 - 2.35, xr1 + 0.1, Y0 - 1.87)
    # IF risers: metal3 0.3 um wide from each switch's IF band over the D
    # band to the bundle's top line (1.6 um under the Mgm row's D line),
    # each the same length, on the switch's outer IF stripe (stripes 2, 6,
    # 12, 16: mirror images about the quad's axis, each beside one north
    # pad of its own gate); via3 to its own track only
    risers = {}
    for k, name in enumerate(IFS):
        x = cs(4 * k + (2 if k < 2 else 4))
        d.cuts("via2", x - 0.185, yi - 0.185, x + 0.185, yi + 0.185)
        d.rect("m3", x - 0.15, yi - 0.185, x + 0.15, YB + 7 * PITCH + 0.19)
        risers[name] = x
        # a VSS strip 0.39 um away on its side towards the quad's axis,
        # from over the D band to the riser's top: the inner risers'
        # strips screen them from D's column, the outer ones' give them
        # the same neighbour; tied to the bundle's shield track 2
        xs = snap(x + (0.69 if k < 2 else -0.69))
        d.rect("m3", xs - 0.15, YS + 1.25, xs + 0.15, YB + 7 * PITCH + 0.19)
        d.cuts("via3", xs - 0.2, YB + 2 * PITCH - 0.19, xs + 0.2,
               YB + 2 * PITCH + 0.19)
    return q, starts, risers, (xr0, xr1)


def lo_lines(d, starts):
    """Each gate's line south to its pin at y = LO_Y, metal2, 0.3 um wide,
    with no shield: on the same route, VSS shields 0.3 um away either side
    took each line from 4.0 to 6.7 fF, and every fF switched on a gate line
    costs 1.27 uW at tt (C V^2 f), more between lines whose edges cross
    (design-notes 39). Pins at LO_X, under the quad;
    the outer phases run sideways at LO_H0, 1.5 LO_PITCH less 2.88 um, the
    inner ones at LO_H1 under them, past their pin and back at LO_H1R (a U),
    so that the four have the same length, layer and kinds of corner and no
    line crosses another. Neighbours (adjacent phases, whose edges cross)
    run 1.92 um apart where they leave the quad and 2.2 um apart where an
    outer line passes over an inner one's U."""
    y_p = starts[0][1]
    for k, (xs, _) in enumerate(starts):
        sgn = -1 if k < 2 else 1
        xp = LO_X[k]
        if k in (0, 3):
            pts = [(xs, y_p), (xs, LO_H0), (xp, LO_H0), (xp, LO_Y)]
        else:
            xu = snap(xp + sgn * (abs(starts[0][0] - LO_X[0]) - abs(xs - xp)) / 2)
            pts = [(xs, y_p), (xs, LO_H1), (xu, LO_H1), (xu, LO_H1R),
                   (xp, LO_H1R), (xp, LO_Y)]
        path(d, "m2", pts)
        name = PHASES[k]
        d.label("m2", name, xp, LO_Y + 0.25,
                (xp - 0.15, LO_Y, xp + 0.15, LO_Y + 0.5))


def bundle_track(j, x_w):
    """Track j's centre line, from the quad west end x_w to the east edge:
    east over the quad (metal4 to XB, metal3 on), north at X1 - j PITCH,
    east along the channel at YC + j PITCH (metal2). Each track turns left
    then right by the same offset, so all nine have the same length."""
    o = j * PITCH
    return [(x_w, YB + o), (X1 - o, YB + o), (X1 - o, YC + o),
            (XRIGHT - W / 2, YC + o)]


def seg_rect(d, layer, a, b, w=W):
    (x0, y0), (x1, y1) = a, b
    h = w / 2
    d.rect(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h,
           max(y0, y1) + h)


def if_bundle(d, risers, ring_x):
    """The four IF lines and five VSS shields from the quad to the east
    edge, one track each (bundle_track): metal4 over the quad and east to
    XB (the quad's D column and IF risers on metal3 under it), metal3
    under the VDD trunk and north, metal2 along the channel; one via row
    at each change of layer, the same on every track. Each riser meets its
    own track only."""
    x_w = snap(ring_x[1] + 0.4 + W / 2)
    ys = {}
    for j in range(9):
        p = bundle_track(j, x_w if j % 2 else ring_x[0])
        o = j * PITCH
        yj = YB + o
        # over the quad and east: metal4; at XB down to metal3
        seg_rect(d, "m4", p[0], (XB, yj))
        d.cuts("via3", XB - 0.4, yj - 0.19, XB, yj + 0.19)
        seg_rect(d, "m3", (XB - 0.4, yj), p[1])
        seg_rect(d, "m3", p[1], p[2])
        # channel corner: metal3 to metal2
        xc, yc = p[2]
        d.cuts("via2", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
        seg_rect(d, "m2", p[2], p[3])
        ys[j] = yc
    # shields' west ends on a metal4 bar over the ring's metal3 strap (VSS)
    d.rect("m4", ring_x[0], YB - 0.15, ring_x[1], YB + 8 * PITCH + 0.15)
    d.stack("m3", "m4", ring_x[0], YB - 0.15, ring_x[1], Y0 - 1.87)
    # risers to their tracks
    for j, name in TRACK.items():
        x = risers[name]
        d.cuts("via3", x - 0.2, YB + j * PITCH - 0.19, x + 0.2,
               YB + j * PITCH + 0.19)
    # pins on the east edge, on the lines' metal2
    for j, name in TRACK.items():
        y = ys[j]
        d.label("m2", name, XRIGHT - 0.5, y,
                (XRIGHT - 1.0, y - W / 2, XRIGHT, y + W / 2))
    return ys


def cl_array(d, cell, centres, fill, mirror):
    """core.mim_array's units, bottom-plate fill and top-plate links; with
    mirror, each unit and link mirrored east-west (the kit's unit has its
    top plate 0.73 um west of its centre), so that the Q column is the I
    column's mirror image about the gap between them."""
    if not mirror:
        return mim_array(d, cell, 21.9, centres, fill)
    for x, y in centres:
        d.top.add(gdstk.Reference(cell, (x, y), rotation=3.141592653589793,
                                  x_reflection=True))
    d.rect("m3", *fill)
    top = 21.9 / 2 - 0.195
    for x in sorted(set(x for x, _ in centres)):
        ys = sorted(y for xx, y in centres if xx == x)
        for ya, yb in zip(ys, ys[1:]):
            d.rect("m4", x - 6.0, ya + top - 0.5, x + 8.0, yb - top + 0.5)
    return top


def if_loads_iq(d, C, cx, ys):
    """The two load pairs: CL arrays as a 2 x 2 block east of the VDD
    trunk (I column: IFIP north, IFIN south; Q column east of it: IFQP
    north, IFQN south), each pair mirrored about the channel's axis; each
    line taps its array's bottom plate (metal3) with the same strap, which
    spans the two lines of its side; the RL packs over the bundle."""
    fills = {}
    for col, clx, mirror in (("I", CLX_I, False), ("Q", CLX_Q, True)):
        xf0, xf1 = clx[0] - 11.88, clx[1] + 11.88
        ea, eb = (6.0, 8.0) if mirror else (8.0, 6.0)   # links' extent
        for side, cy in (("S", CLY_S), ("N", CLY_N)):
            fill = (xf0, cy[0] - 11.15, xf1, cy[1] + 11.15)
            top = cl_array(d, C["rx_cl"], [(x, y) for x in clx for y in cy],
                           fill, mirror)
            fills[col + side] = fill
            for x in clx:
                if side == "S":
                    d.rect("m4", x - ea, VDD_LINK[1], x + eb,
                           cy[0] - top + 0.5)
                else:
                    d.rect("m4", x - ea, cy[1] + top - 0.5, x + eb,
                           snap(2 * AXIS - VDD_LINK[1]))
    # a VSS shield (metal3) between the columns, 1.2 um from either plate,
    # the whole block's height, tied to the channel's axis shield
    xm = snap((CLX_I[1] + CLX_Q[0]) / 2)
    d.rect("m3", xm - 0.15, CLY_S[0] - 11.15, xm + 0.15, CLY_N[1] + 11.15)
    d.cuts("via2", xm - 0.2, ys[4] - 0.2, xm + 0.2, ys[4] + 0.2)
    # the bundle's south shield runs north 1.35 um west of the I-south
    # plate (track 0 at X1); the same VSS strip beside the other three
    # arrays' outer sides (mirror images), each tied to the channel's
    # outer shield, so the four arrays see the same neighbours
    xq = snap(2 * xm - X1)
    ya, yb = YB - W / 2, YC + W / 2
    for x, (y0, y1), yt in ((X1, (2 * AXIS - yb, 2 * AXIS - ya), ys[8]),
                            (xq, (ya, yb), ys[0]),
                            (xq, (2 * AXIS - yb, 2 * AXIS - ya), ys[8])):
        d.rect("m3", x - W / 2, y0, x + W / 2, y1)
        d.cuts("via2", x - 0.2, yt - 0.2, x + 0.2, yt + 0.2)
    # VDD links (metal4) south and north from the VDD trunk
    d.rect("m4", VD[0], VDD_LINK[0], VDD_LINK[2], VDD_LINK[1])
    d.rect("m4", VD[0], snap(2 * AXIS - VDD_LINK[1]), VDD_LINK[2],
           snap(2 * AXIS - VDD_LINK[0]))
    # taps: a metal3 strap 0.5 um wide at each column's middle, from the
    # plate's edge over both lines of its side, a via2 on its own line
    for name, col, side in (("IFIP", "I", "N"), ("IFIN", "I", "S"),
                            ("IFQP", "Q", "N"), ("IFQN", "Q", "S")):
        f = fills[col + side]
        xt = snap((f[0] + f[2]) / 2)
        if side == "N":
            ya, yb = ys[5] - W / 2 - 0.1, f[1] + 0.5
        else:
            ya, yb = f[3] - 0.5, ys[3] + W / 2 + 0.1
        d.rect("m3", xt - 0.25, ya, xt + 0.25, yb)
        j = [k for k, n in TRACK.items() if n == name][0]
        d.cuts("via2", xt - 0.25, ys[j] - W / 2, xt + 0.25, ys[j] + W / 2)

    # RL packs: as ramix_core's (dummy, RLp, RLn, dummy over one nwell), I
    # west and Q east side by side; their rings (VDD) joined on metal1, the
    # Q pack's to the VDD trunk as ramix_core's. RLp and RLn's bottoms go
    # down on metal2 across the whole bundle (the same stub for the four),
    # each with a via stack to its own line
    _, ring = m1_boxes(C["rx_rl"])
    ends = contacts(C["rx_rl"])
    stubs = {}
    for xl, (np_, nn) in ((XL_I, ("IFIP", "IFIN")), (XL_Q, ("IFQP", "IFQN"))):
        d.place(C["rx_rl"], xl, YL)
        for k, xo in ((0, ring[0]), (3, ring[2])):   # dummies on VDD
            for c in (ends[k], ends[4 + k]):
                d.rect("m1", xl + xo, YL + c[1], xl + c[0 if xo > 0 else 2],
                       YL + c[3])
        d.rect("m1", xl + ends[5][0], YL + ends[5][3] - 0.1,
               xl + ends[6][2], YL + ring[3])
        for c, name in ((ends[1], np_), (ends[2], nn)):
            stubs[name] = (xl + c[0], YL + c[1], xl + c[2], YL + c[3])
    d.rect("m1", XL_I + ring[2] - 0.23, YL - 0.6, XL_Q + ring[0] + 0.23,
           YL + 0.6)
    d.rect("m1", XL_Q + 4.035, YL - 0.6, XL_Q + 5.0, YL + 0.6)
    d.cuts("via1", XL_Q + 4.4, YL - 0.6, XL_Q + 5.0, YL + 0.6)
    d.rect("m2", XL_Q + 4.4, YL - 0.6, VD[1], YL + 0.6)
    d.stack("m2", "m4", VD[0], YL - 0.6, VD[1], YL + 0.6)
    for name, (x0, y0, x1, y1) in stubs.items():
        d.cuts("via1", x0, y0, x1, y1)
        d.rect("m2", x0, YB - W / 2, x1, y1)
        j = [k for k, n in TRACK.items() if n == name][0]
        yj = YB + j * PITCH
        d.stack("m2", "m4", x0, yj - 0.19, x1, yj + 0.19)


def build(cells):
    lib = gdstk.Library("ramix", unit=1e-6, precision=5e-9)
    for c in cells.values():
        lib.add(c)
    top = lib.new_cell("ramix_iq_core")
    d = Drawing(top)
    C = cells
    held = {}

    def switches(d):
        q, starts, risers, ring_x = quad(d, C["rq_quad"])
        lo_lines(d, starts)
        held["ys"] = if_bundle(d, risers, ring_x)

    front_end(d, C, switches, lambda d, cx: if_loads_iq(d, C, cx, held["ys"]))
    return lib


def main():
    cells = generate(os.path.join(OUT, "cells_iq"), QCELLS)
    write(build(cells), OUT, "ramix_iq_core")


if __name__ == "__main__":
    main()
