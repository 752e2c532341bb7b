"""ramix_iq layout: the I/Q mixer, the drawn cells placed and wired (ip/ramix_iq.spice).

    python layout/top_iq.py [build/layout]   -> build/layout/ramix_iq.gds, ramix_iq.lef

Reads the three drawn cells that `make layout` builds first
(ramix_iq_core.gds, ramix_lo25.gds and ramix_ifbuf.gds, from core_iq.py,
lo25.py and ifbuf.py) and places them as references, as the architecture's
"The I/Q mixer drawn" section asks:

- the core at the origin, in its own frame (RFIN and SRC west; LO0, LO90,
  LO180 and LO270 under the quad at LO_PITCH, y = LO_Y; the four IF lines
  leaving east in one channel at IF_PIN_Y; VDD, VSS, IBIAS and NB north);
- ramix_lo25 under the quad, its upper part inside the core's frame in the
  strip that nothing of the core uses (between Cex and the VSS trunk, under
  the quad), so that the gate lines are short (design-notes 39); its four
  outputs on the core's LO pins' axes: each output rises straight north to
  its pin, the same short line for all four (GAP_LO); the four bench phases
  enter at the south edge, VSS and VDD reach its straps from both ends;
- the four IF followers in the core's empty north-east corner, as two
  mirrored pairs: the P followers in the upper row, the N followers in the
  lower row mirrored about the block's horizontal axis (Y_C), the I pair in
  the west column and the Q pair in the east column mirrored about its
  vertical axis (X_C), each follower's IN and NB facing the centre. The four
  IF lines leave the core's channel east, rise in the east margin, and run
  west along the block's axis between the two rows: each line's lane in
  the margin is set so that the four lines have the same length (LANE);
  NB comes down the block's vertical axis and crosses the two I lines alike;
- VSS: a metal3 strap along the south edge fed by the core's VSS trunk
  (led down on metal3, under the core's IF lines' metal4) and the LO
  generator's strap; the followers' rails from a metal3 line along the north
  edge off the core's VSS trunk. VDD: the core's metal4 trunk led to the
  south edge, a metal4 bus over the LO generator's strap, the followers'
  rails to the trunk (west column) and to the core's north VDD link (east
  column) on metal4.
Every port is labelled on metal at the cell's edge: RFIN and SRC west, the
bench phases, VDD and VSS south, IBIAS and the four IF outputs north.
Straight wires at hand coordinates, no router. Units are um; x east, y north.
"""
import datetime
import itertools
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import PIN, TXT, VS, VD, Drawing, snap  # noqa: E402
from core_iq import IF_PIN_Y, LO_X, LO_Y, VDD_LINK, VSS_FOOT, XRIGHT  # noqa: E402
from lo25 import MARGIN as LO25_MARGIN, PITCH as LO25_PITCH  # noqa: E402
from lef import RAMIX_IQ_PINS, write_lef  # noqa: E402
from top import cell_pins, load  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
HALF_TURN = 3.141592653589793
YTOP = 142.0

# --- the 25 % LO generator ---------------------------------------------------
# ramix_lo25 is LO25_W um wide, its outputs (metal2, 0.33 um) on axes at
# x = 7, 15.2, 23.4, 31.6 of its frame (MARGIN + k PITCH of lo25.py) at the
# north edge, the pitch of the core's LO pins: placed with its axes on
# LO_X, its north edge GAP_LO under the core's LO pins (y = LO_Y, inside
# the core's frame, under the quad; its height and straps are read from its
# GDS, build()). GAP_LO leaves room for a metal3 and a metal4 line between
# the two, which a rewiring of the outputs would need (LO_MAP).
LO25_AXES = tuple(LO25_MARGIN + k * LO25_PITCH for k in range(4))
LO25_W = 2 * LO25_MARGIN + 3 * LO25_PITCH
GAP_LO = 3.0
XL = snap(LO_X[0] - LO25_AXES[0])
# which core LO pin each generator output drives: the schematic's wiring,
# LO0 to LO0 and so on (ip/ramix_iq.spice, xcore's ports)
LO_MAP = {"LO0": "LO0", "LO90": "LO90", "LO180": "LO180", "LO270": "LO270"}

# --- the IF followers -----------------------------------------------------------
# ramix_ifbuf: -8.52 to 8.52 x -0.3 to 10.22 um in its frame; IN (9.285) and
# NB (1.895) west on metal2, OUT (4.95) east on metal2, VDD rail (metal2,
# 9.62 to 10.22) and VSS rail (metal1, -0.3 to 0.2) across it.
FW, FB, FT = 8.52, -0.3, 10.22
F_IN, F_NB, F_OUT = 9.285, 1.895, 4.95
X_C, Y_C = 200.0, 125.3     # the block's centre, in the core's empty corner
G_V, G_H = 4.0, 7.0         # gaps between the columns and between the rows
# the followers: (instance, its IF net, its output pin, column -1 west /
# +1 east, row +1 upper / -1 lower)
FOLLOWERS = (("xbip", "IFIP", "IFOUTIP", -1, 1), ("xbqp", "IFQP", "IFOUTQP", 1, 1),
             ("xbin", "IFIN", "IFOUTIN", -1, -1), ("xbqn", "IFQN", "IFOUTQN", 1, -1))
# each IF line's track in the block's channel (y less Y_C): P above the axis,
# N below, the Q lines outside the I lines (they turn into the east column
# first, so no line crosses another in the block)
TRACK = {"IFQP": 2.1, "IFIP": 0.7, "IFIN": -0.7, "IFQN": -2.1}
W = 0.3                     # the IF lines' width (metal2 and metal3)
X_MARGIN = snap(XRIGHT + 0.6)   # the east margin's first lane (a shield)


def follower_frame(col, row):
    """(origin, mirror_x, mirror_y) of the follower in column col and row
    row: IN and NB face the block's centre (the west column mirrored
    east-west, the upper row north-south), each row's VDD rail on the
    channel."""
    x = snap(X_C + col * (G_V / 2 + FW))
    y = snap(Y_C + row * (G_H / 2 + FT))
    return x, y, col < 0, row > 0


def at(col, row, fx, fy):
    """A point of the follower's frame in the top's frame."""
    x, y, mx, my = follower_frame(col, row)
    return snap(x - fx if mx else x + fx), snap(y - fy if my else y + fy)


def if_routes():
    """Each IF line's path from its core pin (x = XRIGHT) to its follower's
    IN, as points, and its balancing stub (um). In the east margin the
    lines take every other lane (LANE apart; the VSS shields the lanes
    between); each line's length is 2 lane + a rest that its follower and
    track set, so the lanes are dealt out for the least spread, and each
    line shorter than the longest carries the difference as a stub: its
    rise in the gap goes on past its IN, on metal3, away from the channel."""
    rest, turn = {}, {}
    for _, net, _, col, row in FOLLOWERS:
        x_in, y_in = at(col, row, -FW, F_IN)
        x_v = snap(X_C + col * 1.5)            # the line's rise in the gap
        y_t = snap(Y_C + TRACK[net])
        turn[net] = (x_v, y_t, x_in, y_in)
        rest[net] = (-XRIGHT + abs(y_t - IF_PIN_Y[net]) - x_v + abs(y_in - y_t)
                     + abs(x_in - x_v))
    best = None
    for order in itertools.permutations(sorted(rest)):
        length = {n: 2 * LINE_LANES[k] + rest[n] for k, n in enumerate(order)}
        top = max(length.values())
        key = (round(top - min(length.values()), 6), order)
        if best is None or key < best[0]:
            best = (key, order, length, top)
    _, order, length, top = best
    paths, stubs = {}, {}
    for k, net in enumerate(order):
        x_v, y_t, x_in, y_in = turn[net]
        lane = LINE_LANES[k]
        paths[net] = [(XRIGHT, IF_PIN_Y[net]), (lane, IF_PIN_Y[net]), (lane, y_t),
                      (x_v, y_t), (x_v, y_in), (x_in, y_in)]
        stubs[net] = snap(top - length[net])
    return paths, stubs


# the east margin's lanes: VSS shields and lines in turn, LANE apart from
# X_MARGIN (a shield, 0.3 um wide like the lines; a line's via at a bend,
# 0.4 um, keeps 0.3 um from the shield beside it)
LANE = 0.65
LANES = [snap(X_MARGIN + k * LANE) for k in range(9)]
SHIELD_LANES, LINE_LANES = LANES[0::2], LANES[1::2]
# the channel's shield tracks (y less Y_C) and where each ends in the gap:
# west of the Q lines' rise (x_c + 1.5) for the outer ones, of the I lines'
# rise (x_c - 1.5) for the middle ones, past it for the axis
SHIELDS = ((-2.8, 2.05), (-1.4, -1.0), (0.0, -1.8), (1.4, -1.0), (2.8, 2.05))
SHIELD_Y0 = 48.3            # the shields' tie to the core's VSS (metal2 bar)
CORE_VSS_X = 253.64         # the core's VSS metal3 along its east edge


def path_length(pts):
    return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(pts, pts[1:]))


def build(out):
    lib = gdstk.Library("ramix_iq", unit=1e-6, precision=5e-9)
    cells = {}
    for name in ("ramix_iq_core", "ramix_lo25", "ramix_ifbuf"):
        sub, cells[name] = load(out, name)
        for c in sub.cells:
            if c.name not in [k.name for k in lib.cells]:
                lib.add(c)
    top = lib.new_cell("ramix_iq")
    d = Drawing(top)
    core = cell_pins(cells["ramix_iq_core"],
                     ["RFIN", "SRC", "IBIAS", "NB", "VDD", "VSS", "LO0", "LO90", "LO180",
                      "LO270", "IFIP", "IFQP", "IFIN", "IFQN"])
    lo = cell_pins(cells["ramix_lo25"], ["LO0", "LO90", "LO180", "LO270", "LOIP", "LOQP",
                                         "LOIN", "LOQN", "VDD", "VSS"])

    def ref(cell, x, y, mirror_x=False, mirror_y=False, name=None):
        """mirror_x: east-west (x -> -x); mirror_y: north-south (y -> -y)."""
        rot = HALF_TURN if mirror_x else 0
        refl = mirror_x != mirror_y
        if mirror_x and mirror_y:        # both: a half turn, no reflection
            rot, refl = HALF_TURN, False
        r = gdstk.Reference(cells[cell], (x, y), rotation=rot, x_reflection=refl)
        if name:   # the schematic's instance name (GDS property 61)
            r.set_gds_property(61, name)
        top.add(r)

    # the generator's frame: its north edge GAP_LO under the core's LO pins,
    # the top's south edge (a VSS strap) 1 um under it; its VSS and VDD
    # straps (metal1, each across the whole row) as its GDS draws them
    YL = snap(LO_Y - GAP_LO - cells["ramix_lo25"].bounding_box()[1][1])
    YBOT = snap(YL - 1.0)
    LO25_VSS, LO25_VDD = ((lo[n][1][1], lo[n][1][3]) for n in ("VSS", "VDD"))

    # --- cells ------------------------------------------------------------------
    ref("ramix_iq_core", 0.0, 0.0, name="xcore")
    ref("ramix_lo25", XL, YL, name="xlo")
    for inst, _, _, col, row in FOLLOWERS:
        x, y, mx, my = follower_frame(col, row)
        ref("ramix_ifbuf", x, y, mirror_x=mx, mirror_y=my, name=inst)

    # --- LO: the generator's outputs to the core's pins -----------------------------
    for k, out_pin in enumerate(("LO0", "LO90", "LO180", "LO270")):
        ob = lo[out_pin][1]
        if lo[out_pin][0] != "m2" or core[out_pin][0] != "m2":
            raise SystemExit("layout: the LO outputs and pins left metal2")
        xo = snap(XL + (ob[0] + ob[2]) / 2)
        if abs(xo - LO_X[k]) > 1e-6:
            raise SystemExit("layout: %s of the generator at x = %g, the core's pin at %g"
                             % (out_pin, xo, LO_X[k]))
    lo_wires(d, core)
    # the bench phases to the south edge (metal2, straight down)
    for name in ("LOIP", "LOQP", "LOIN", "LOQN"):
        b = lo[name][1]
        x0, x1 = snap(XL + b[0]), snap(XL + b[2])
        d.rect("m2", x0, YBOT, x1, YL + b[3])
        d.label("m2", name, (x0 + x1) / 2, YBOT + 0.25, (x0, YBOT, x1, YBOT + 0.5))

    # --- VSS --------------------------------------------------------------------------
    # the south strap (metal3); the core's trunk led down to it on metal3
    # (under the core's IF lines, which run on metal4 there)
    xs0, xs1 = XL - 4.0, VD[1]
    d.rect("m3", xs0, YBOT, xs1, YBOT + 1.0)
    d.rect("m3", VS[0], YBOT, VS[1], VSS_FOOT + 0.5)
    d.label("m3", "VSS", (VS[0] + VS[1]) / 2, YBOT + 0.5, (VS[0], YBOT, VS[1], YBOT + 1.0))
    # the generator's VSS strap, from both ends: metal1 out past the cell,
    # metal3 down to the strap
    ya, yb = snap(YL + LO25_VSS[0]), snap(YL + LO25_VSS[1])
    for xa, xb in ((XL - 2.7, XL), (XL + LO25_W, XL + LO25_W + 2.7)):
        d.rect("m1", xa, ya, xb, yb)
        xv = xa if xa < XL else xb - 1.5
        d.stack("m1", "m3", xv, ya, xv + 1.5, yb)
        d.rect("m3", xv, YBOT, xv + 1.5, yb)

    # --- VDD --------------------------------------------------------------------------
    # the core's metal4 trunk (under its VDD pin, from its south link) to the
    # south edge
    d.rect("m4", VD[0], YBOT, VD[1], VDD_LINK[0] + 0.5)
    d.label("m4", "VDD", (VD[0] + VD[1]) / 2, YBOT + 0.5, (VD[0], YBOT, VD[1], YBOT + 1.0))
    # the generator's VDD strap, from both ends: metal1 out past the cell,
    # up to a metal4 bus over the strap that reaches the trunk
    ya, yb = snap(YL + LO25_VDD[0]), snap(YL + LO25_VDD[1])
    for xa, xb in ((XL - 3.7, XL), (XL + LO25_W, XL + LO25_W + 3.7)):
        d.rect("m1", xa, ya, xb, yb)
        xv = xa if xa < XL else xb - 1.5
        d.stack("m1", "m4", xv, ya, xv + 1.5, yb)
    d.rect("m4", XL - 3.7, ya, VD[1], yb)

    # --- IF lines: core pins to the followers, between VSS shields ----------------
    paths, stubs = if_routes()
    for net, pts in paths.items():
        if_line(d, pts, stubs[net])
    if_shields(d)
    # --- the followers' supplies, NB and outputs ---------------------------------------
    followers(d, core)

    # --- the ports the core brings to the edge: labelled in the top cell ---------------
    for name in ("RFIN", "SRC", "IBIAS"):
        m, b = core[name][:2]
        d.label(m, name, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2, b)
    return lib, paths, stubs


def lo_wires(d, core):
    """Each generator output to the core's LO pin that LO_MAP gives it. An
    output to the pin on its own axis is one straight metal2 line across
    GAP_LO; any other rises on metal2 to a level of its own, steps 0.8 um
    toward the pin on metal2, goes up to metal3 (the first such) or metal4
    (the second), crosses to the pin's axis and rises on metal3 to the pin
    (via2 onto it): two exchanged outputs cross on different metals, and
    neither via stack lands on the other's metal3 rise."""
    y0 = snap(LO_Y - GAP_LO)
    levels = iter(((snap(LO_Y - 2.3), "m3"), (snap(LO_Y - 1.3), "m4")))
    names = ("LO0", "LO90", "LO180", "LO270")
    for k, src in enumerate(names):
        dst = LO_MAP[src]
        xs, xd = LO_X[k], LO_X[names.index(dst)]
        pb = core[dst][1]
        if xs == xd:
            d.rect("m2", xs - 0.165, y0 - 0.3, xs + 0.165, pb[3])
            continue
        y, layer = next(levels)
        xj = snap(xs + (0.8 if xd > xs else -0.8))
        d.rect("m2", xs - 0.165, y0 - 0.3, xs + 0.165, y + 0.15)
        d.rect("m2", min(xs, xj) - 0.165, y - 0.15, max(xs, xj) + 0.165, y + 0.15)
        d.stack("m2", layer, xj - 0.25, y - 0.25, xj + 0.25, y + 0.25)
        d.rect(layer, min(xj, xd) - 0.25, y - 0.15, max(xj, xd) + 0.25, y + 0.15)
        if layer != "m3":
            d.stack("m3", layer, xd - 0.25, y - 0.25, xd + 0.25, y + 0.25)
        d.rect("m3", xd - 0.15, y, xd + 0.15, LO_Y + 0.75)
        d.cuts("via2", xd - 0.2, LO_Y + 0.35, xd + 0.2, LO_Y + 0.75)


def if_line(d, pts, stub):
    """An IF line along its points: horizontals on metal2, verticals on
    metal3, one via2 at each bend; its rise in the gap (the fourth segment)
    goes on past the follower's IN by the stub."""
    h = W / 2
    (xa, ya), (xb, yb) = pts[3], pts[4]
    if stub > 0:
        pts = pts[:4] + [(xb, snap(yb + (stub if yb > ya else -stub)))] + pts[4:]
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        layer = "m2" if ya == yb else "m3"
        d.rect(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)
    for x, y in pts[1:-1]:
        if stub > 0 and (x, y) == pts[4]:
            continue                             # the stub's dead end
        d.cuts("via2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def if_shields(d):
    """The VSS shields of the IF lines: one in every other lane of the east
    margin (metal3), each turning west along its channel track (metal2) to
    its end in the gap; tied at their foot to the core's VSS (its metal3
    along the east edge) by a metal2 bar under the lines' exits."""
    h = W / 2
    for lane, (dy, dx) in zip(SHIELD_LANES, SHIELDS):
        y = snap(Y_C + dy)
        d.rect("m3", lane - h, SHIELD_Y0 - 0.2, lane + h, y + h)
        d.rect("m2", snap(X_C + dx), y - h, lane + h, y + h)
        d.cuts("via2", lane - 0.2, y - 0.2, lane + 0.2, y + 0.2)
        d.cuts("via2", lane - 0.2, SHIELD_Y0 - 0.2, lane + 0.2, SHIELD_Y0 + 0.2)
    d.rect("m2", CORE_VSS_X - 0.2, SHIELD_Y0 - 0.2, SHIELD_LANES[-1] + 0.2, SHIELD_Y0 + 0.2)
    d.cuts("via2", CORE_VSS_X - 0.2, SHIELD_Y0 - 0.2, CORE_VSS_X + 0.2, SHIELD_Y0 + 0.2)


def followers(d, core):
    """The followers' VSS and VDD rails, NB and outputs."""
    # --- VSS: a metal3 line along the north edge off the core's trunk, over
    # the upper row's rails; a metal3 column west of the block down to the
    # lower row's rails
    x_w = snap(X_C - G_V / 2 - 2 * FW)          # the block's west edge
    x_e = snap(X_C + G_V / 2 + 2 * FW)          # its east edge
    # each row's VSS rail (the cell's -0.3 to 0.2, on the row's outer side)
    y_up0, y_lo0 = follower_frame(1, 1)[1], follower_frame(1, -1)[1]
    top_rail = (snap(y_up0 - 0.2), snap(y_up0 - FB))
    low_rail = (snap(y_lo0 + FB), snap(y_lo0 + 0.2))
    y_vss = (top_rail[0], snap(top_rail[1] + 0.78))
    d.rect("m3", VS[0], y_vss[0], x_e, y_vss[1])
    xv = snap(x_w - 3.0)
    d.rect("m3", xv, low_rail[0], xv + 1.0, y_vss[1])
    d.rect("m3", xv, low_rail[0], x_e, low_rail[1])
    for y0, y1 in (top_rail, low_rail):
        d.rect("m1", x_w, y0, x_e, y1)              # the two rails of a row joined
        for xa in (x_w, snap(X_C - 0.75), snap(x_e - 1.5)):
            d.stack("m1", "m3", xa, y0, xa + 1.5, y1)
    # --- VDD: each row's rails (metal2, on the channel) up to metal4 at the
    # block's ends; west to the core's trunk, east down to its north link
    for row in (1, -1):
        y0 = snap(Y_C + row * (G_H / 2))
        y1 = snap(Y_C + row * (G_H / 2 + 0.6))
        ya, yb = min(y0, y1), max(y0, y1)
        d.stack("m2", "m4", x_w, ya, x_w + 1.2, yb)
        d.stack("m2", "m4", x_e - 1.2, ya, x_e, yb)
    y_up, y_lo = snap(Y_C + G_H / 2 + 0.6), snap(Y_C - G_H / 2 - 0.6)
    xw4 = snap(x_w - 4.4)
    d.rect("m4", xw4, y_lo, x_w + 1.2, y_lo + 0.6)
    d.rect("m4", xw4, y_up - 0.6, x_w + 1.2, y_up)
    d.rect("m4", xw4, y_lo, xw4 + 1.0, y_up)
    d.rect("m4", VD[0], snap(Y_C - 0.5), xw4 + 1.0, snap(Y_C + 0.5))
    xe4 = snap(x_e + 2.0)
    d.rect("m4", x_e - 1.2, y_lo, xe4 + 1.0, y_lo + 0.6)
    d.rect("m4", x_e - 1.2, y_up - 0.6, xe4 + 1.0, y_up)
    d.rect("m4", xe4, VDD_LINK_N[0], xe4 + 1.0, y_up)
    # --- NB: the core's pin (metal2, north edge) up to metal4, east along the
    # north edge, down the block's vertical axis; a metal2 branch across the
    # gap at each row's NB pins
    nb = core["NB"][1]
    y_nb = (snap(YTOP - 1.4), snap(YTOP - 0.4))
    d.stack("m2", "m4", nb[0], y_nb[0], nb[2], y_nb[1])
    d.rect("m4", nb[0], y_nb[0], X_C + 0.5, y_nb[1])
    y_nbl = at(1, -1, -FW, F_NB)[1]
    d.rect("m4", X_C - 0.5, y_nbl - 0.5, X_C + 0.5, y_nb[1])
    for row in (1, -1):
        y = at(1, row, -FW, F_NB)[1]
        d.stack("m2", "m4", X_C - 0.5, y - 0.5, X_C + 0.5, y + 0.5)
        d.rect("m2", X_C - G_V / 2 - 0.5, y - 0.175, X_C + G_V / 2 + 0.5, y + 0.175)
    # --- outputs: each follower's OUT to the north edge. The upper row's
    # rise on metal2 beside the block; the lower row's go out further, the
    # west one on metal2, the east one on metal3 across the channel
    for _, _, pin, col, row in FOLLOWERS:
        xo, yo = at(col, row, FW, F_OUT)
        side = col
        if row > 0:
            xr, layer = snap(xo + side * 0.65), "m2"
        else:
            xr, layer = snap(xo + side * 1.35), "m2" if col < 0 else "m3"
        d.rect("m2", min(xo, xr) - 0.15 if col < 0 else xo - 0.3, yo - 0.35,
               xo + 0.3 if col < 0 else max(xo, xr) + 0.15, yo + 0.35)
        if layer == "m3":
            d.cuts("via2", xr - 0.2, yo - 0.35, xr + 0.2, yo + 0.35)
        d.rect(layer, xr - 0.15, yo - 0.35, xr + 0.15, YTOP)
        d.label(layer, pin, xr, YTOP - 0.25, (xr - 0.15, YTOP - 0.5, xr + 0.15, YTOP))


# the core's north VDD link (metal4): the east column's rails come down to it
VDD_LINK_N = (102.5, 103.5)


def main():
    lib, paths, stubs = build(OUT)
    path = os.path.join(OUT, "ramix_iq.gds")
    # a fixed timestamp, as in core.py: the same sources give the same GDS
    lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
    print("layout: wrote", path)
    print("layout: IF line lengths " + ", ".join(
        "%s %.2f + stub %.2f um" % (n, path_length(p), stubs[n]) for n, p in sorted(paths.items())))
    write_lef(path, OUT, "ramix_iq", RAMIX_IQ_PINS)


if __name__ == "__main__":
    main()
