"""ramix_core layout: places the kit's device cells and wires them (gdstk).

The device cells come from the kit's Magic generators (sky130A.tcl), run in
batch at build time; this script places them, draws the taps' metal, the
wires, the MIM arrays' links and the pins, and writes one GDS.

    python layout/core.py [build/layout]      -> build/layout/ramix_core.gds

Floorplan (architecture.md, Layout), pins on four sides as in Fong's 900 MHz
mixer (section 4.1): RFIN and SRC west, LOPI and LONI south, IFP and IFN east,
VDD, VSS, IBIAS and NB north. Units are um; x east, y north.
"""
import datetime
import os
import subprocess
import sys

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"

# GDS layers of sky130 (drawing, text label, pin)
LAY = {"nwell": (64, 20), "poly": (66, 20), "m1": (68, 20), "m2": (69, 20),
       "m3": (70, 20), "m4": (71, 20), "via1": (68, 44), "via2": (69, 44),
       "via3": (70, 44)}
TXT = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}
# via cut, cut spacing, metal margin around the cuts (the larger of the two
# enclosures, the one-side rule included), and the metals it joins
VIA = {"via1": (0.15, 0.17, 0.085, "m1", "m2"),
       "via2": (0.20, 0.20, 0.085, "m2", "m3"),
       "via3": (0.20, 0.20, 0.09, "m3", "m4")}
STACK = ["m1", "m2", "m3", "m4"]

# --- device cells from the kit's generators --------------------------------
# Rings: guard rings of tap with metal1 (contacts on the top and bottom sides,
# 80 % of the left and right ones, which keeps the corners' contacts apart;
# Drawing.place() closes the metal1 at the corners).
RING = "viagb 100 viagt 100 viagl 80 viagr 80"
CELLS = {
    # one unit of Mgm and of the replica (Mgm is 20 of them, the replica one)
    "rx_unit": "sky130_fd_pr__nfet_01v8 w 2.4 l 0.5 nf 1 " + RING,
    # the switch pair: 8 fingers of 2 um in one diffusion, gates split below
    "rx_sw": "sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 8 viagl 100 viagr 100",
    "rx_mn": "sky130_fd_pr__nfet_01v8 w 1 l 1 nf 2 " + RING,
    "rx_mp": "sky130_fd_pr__pfet_01v8 w 2 l 1 nf 4 " + RING,
    "rx_rb": "sky130_fd_pr__res_high_po_0p69 w 0.69 l 46 " + RING,
    "rx_rf": "sky130_fd_pr__res_high_po_0p69 w 0.69 l 44 " + RING,
    # IF loads: dummy, RLp, RLn, dummy over one nwell (n-tap ring on VDD)
    "rx_rl": "sky130_fd_pr__res_high_po_1p41 w 1.41 l 8 nx 4 n_guard 1 " + RING,
    "rx_cc": "sky130_fd_pr__cap_mim_m3_1 w 28.7 l 28.7",
    # Cex: 28.14 um centres the loop between the two extractions (DR-16; the
    # schematic ip/ramix_gm.spice gives the reason, design-notes 22)
    "rx_cex": "sky130_fd_pr__cap_mim_m3_1 w 28.14 l 28.14",
    "rx_cl": "sky130_fd_pr__cap_mim_m3_1 w 21.9 l 21.9",
    "rx_cdec": "sky130_fd_pr__cap_mim_m3_1 w 25 l 25",
    "rx_cf": "sky130_fd_pr__cap_mim_m3_1 w 15.7 l 15.7",
}

GEN_TCL = """
proc mk {name dev args} {
  set before [cellname list allcells]
  magic::gencell sky130::$dev $name {*}$args
  foreach c [cellname list allcells] {
    if {[lsearch $before $c] < 0 && [string match "${dev}_*" $c]} { set new $c }
  }
  load $new
  cellname rename $new $name
  gds write %s/$name.gds
}
"""


def generate(cdir, cells=CELLS):
    """Run the kit's Magic generators in batch; one GDS per device cell of
    cells ({name: "device param value ..."}, the core's by default)."""
    os.makedirs(cdir, exist_ok=True)
    tcl = GEN_TCL % os.path.abspath(cdir)
    for name, spec in cells.items():
        dev, args = spec.split(" ", 1)
        tcl += "mk %s %s %s\n" % (name, dev, args)
    tcl += "quit -noprompt\n"
    path = os.path.join(cdir, "gen.tcl")
    with open(path, "w") as f:
        f.write(tcl)
    rc = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc,
                    os.path.abspath(path)],
                   cwd=cdir, check=True, stdout=subprocess.DEVNULL,
                   stderr=subprocess.DEVNULL, timeout=600)
    out = {}
    for name in cells:
        lib = gdstk.read_gds(os.path.join(cdir, name + ".gds"))
        out[name] = [c for c in lib.cells if c.name == name][0]
    return out


# --- drawing helpers ---------------------------------------------------------
def snap(v):
    """The kit's 5 nm grid."""
    return round(round(v / 0.005) * 0.005, 3)


def m1_boxes(cell):
    """Bounding boxes of the cell's metal1 shapes, and the outer box."""
    boxes = [tuple(snap(v) for xy in p.bounding_box() for v in xy)
             for p in cell.polygons if (p.layer, p.datatype) == LAY["m1"]]
    outer = (min(b[0] for b in boxes), min(b[1] for b in boxes),
             max(b[2] for b in boxes), max(b[3] for b in boxes))
    return boxes, outer


def contacts(cell):
    """Metal1 shapes inside the ring (a resistor's end contacts), by y then x."""
    boxes, (x0, y0, x1, y1) = m1_boxes(cell)
    inner = [b for b in boxes if b[0] > x0 and b[2] < x1 and b[1] > y0
             and b[3] < y1 and b[2] - b[0] < 0.9 * (x1 - x0)]
    return sorted(inner, key=lambda b: (b[1], b[0]))


def mim_plates(cell):
    """A MIM unit's bottom plate (metal3) and top plate (largest metal4)."""
    def box(layer):
        ps = [p for p in cell.polygons if (p.layer, p.datatype) == LAY[layer]]
        p = max(ps, key=lambda p: p.area())
        return tuple(snap(v) for xy in p.bounding_box() for v in xy)
    return box("m3"), box("m4")


class Drawing:
    def __init__(self, top):
        self.top = top

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAY[layer]))

    def cuts(self, via, x0, y0, x1, y1, margin=None):
        """Metal on both sides over the box and as many cuts as fit."""
        c, s, m, lo, hi = VIA[via]
        if margin is None:
            margin = (m, m)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.rect(lo, x0, y0, x1, y1)
        self.rect(hi, x0, y0, x1, y1)
        nx = max(1, int((x1 - x0 - 2 * margin[0] - c) / (c + s) + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - 2 * margin[1] - c) / (c + s) + 1e-6) + 1)
        ox = snap((x0 + x1 - (nx * c + (nx - 1) * s)) / 2)
        oy = snap((y0 + y1 - (ny * c + (ny - 1) * s)) / 2)
        for i in range(nx):
            for j in range(ny):
                xa = snap(ox + i * (c + s))
                ya = snap(oy + j * (c + s))
                self.top.add(gdstk.rectangle((xa, ya), (snap(xa + c), snap(ya + c)),
                                             *LAY[via]))

    def stack(self, lo, hi, x0, y0, x1, y1):
        """Vias from metal lo up to metal hi over one box (>= 0.5 um a side
        keeps metal3 and metal4 above their minimum area)."""
        a, b = STACK.index(lo), STACK.index(hi)
        for k in range(a, b):
            self.cuts("via%d" % (k + 1), x0, y0, x1, y1)

    def via1_pad(self, cx, cy, w=0.29, h=0.35):
        """One via1 on a small pad (stripe or gate contact), metal on both."""
        self.rect("m1", cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)
        self.rect("m2", cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)
        self.top.add(gdstk.rectangle((snap(cx - 0.075), snap(cy - 0.075)),
                                     (snap(cx + 0.075), snap(cy + 0.075)),
                                     *LAY["via1"]))

    def label(self, layer, text, x, y, pin_box=None):
        self.top.add(gdstk.Label(text, (x, y), layer=TXT[layer][0],
                                 texttype=TXT[layer][1]))
        if pin_box:
            self.top.add(gdstk.rectangle(pin_box[:2], pin_box[2:], *PIN[layer]))

    def place(self, cell, x, y, rotation=0):
        """Place a device cell; where it has a ring with metal1, close the
        ring's metal1 at the corners (sides drawn full height)."""
        self.top.add(gdstk.Reference(cell, (x, y), rotation=rotation))
        if "viagl 80" not in CELLS.get(cell.name, ""):
            return
        _, (x0, y0, x1, y1) = m1_boxes(cell)
        for a, b in ((x0, x0 + 0.23), (x1 - 0.23, x1)):
            if rotation:   # a quarter turn anticlockwise: (x, y) -> (-y, x)
                self.rect("m1", x - y1, y + a, x - y0, y + b)
            else:
                self.rect("m1", x + a, y + y0, x + b, y + y1)


# --- the core ----------------------------------------------------------------
UP = 1.93            # pitch of the unit row: neighbouring guard rings coincide
X0, Y0 = 40.0, 24.0  # centre of the row's first unit
XS, YS = X0 + 11 * UP, 15.0   # the switch pair, under the replica
YTOP, XRIGHT = 142.0, 199.0
# where the mixer's top (layout/top.py) meets the core besides its pins: the
# foot of the VSS trunk (metal3), and the south VDD link (metal4, y0 to y1,
# from the VDD trunk east to x1) that feeds the IF arrays' top plates
VSS_FOOT = Y0 - 2.35
VDD_LINK = (0.5, 1.5, 196.0)
# the IF loads' axis: the two CL arrays (if_loads) are mirror images about
# it, and so are the IF lines where they enter them
AXIS_CL = 49.75
# the IF lines' risers, either side of the RL pack's axis: 6 um puts them
# 1.4 um outside its ring and IFN's 6.7 um west of the VDD trunk
RISER = 6.0
ROLE = ["dummy"] + ["mgm"] * 10 + ["replica"] + ["mgm"] * 10 + ["dummy"]


def mgm_row(d, cell):
    """Mgm and the replica from one unit device, in one row and one
    orientation: 10 Mgm units, the replica, 10 Mgm units, a dummy at each end.
    Mgm's centroid lies on the replica, so a gradient along the row moves both
    alike; every unit has the same ring and neighbours (matching of the
    class-AB bias, architecture.md, Layout). Source left, drain right."""
    cx = [X0 + UP * i for i in range(len(ROLE))]
    for x in cx:
        d.place(cell, x, Y0)
    # ring metal1 of the row, top and bottom, in one piece (VSS)
    for s in (1, -1):
        d.rect("m1", cx[0] - 1.08, Y0 + s * 1.87, cx[-1] + 1.08, Y0 + s * 2.35)
    vx = []  # via2 sites between Mgm units
    for i, (x, role) in enumerate(zip(cx, ROLE)):
        if role == "dummy":  # gate, source and drain on the ring (VSS)
            d.rect("m1", x - 1.08, Y0 - 1.2, x - 0.28, Y0 + 1.2)
            d.rect("m1", x + 0.28, Y0 - 1.2, x + 1.08, Y0 + 1.2)
            d.rect("m1", x - 0.23, Y0 + 1.36, x + 0.23, Y0 + 1.87)
            d.rect("m1", x - 0.23, Y0 - 1.87, x + 0.23, Y0 - 1.36)
            continue
        d.rect("m1", x - 0.23, Y0 + 1.36, x + 0.23, Y0 + 1.65)
        d.via1_pad(x, Y0 + 1.505, w=0.46, h=0.29)
        if role == "replica":  # source on the ring (VSS); gate and drain IREP
            d.rect("m1", x - 1.08, Y0 - 1.2, x - 0.28, Y0 + 1.2)
            d.via1_pad(x + 0.395, Y0)
            d.rect("m2", x - 0.23, Y0 + 1.33, x + 0.54, Y0 + 1.68)
            d.rect("m2", x + 0.25, Y0 - 0.175, x + 0.54, Y0 + 1.68)
            continue
        d.rect("m1", x - 0.57, Y0 + 0.25, x - 0.28, Y0 + 1.0)    # source
        d.rect("m1", x + 0.28, Y0 - 1.0, x + 0.57, Y0 - 0.25)    # drain
        for y in (0.475, 0.795):
            d.via1_pad(x - 0.425, Y0 + y, h=0.15 + 0.17)
            d.via1_pad(x + 0.425, Y0 - y, h=0.15 + 0.17)
        if ROLE[i + 1] == "mgm":
            vx.append(x + UP / 2)
    # metal2 buses in two halves (the replica between them): G, SRC, D
    for a, b in ((1, 10), (12, 21)):
        d.rect("m2", cx[a] - 0.3, Y0 + 1.33, cx[b] + 0.3, Y0 + 1.68)
        d.rect("m2", cx[a] - 0.7, Y0 + 0.25, cx[b] + 0.6, Y0 + 1.0)
        d.rect("m2", cx[a] - 0.6, Y0 - 1.0, cx[b] + 0.7, Y0 - 0.25)
    # metal3 over the whole row joins the halves
    for y0, y1 in ((1.33, 1.68), (0.25, 1.0), (-1.0, -0.25)):
        d.rect("m3", cx[1] - 0.7, Y0 + y0, cx[21] + 0.7, Y0 + y1)
        for x in vx:
            yc = Y0 + (y0 + y1) / 2
            d.cuts("via2", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1, margin=(0, 0))
    return cx


def switch_pair(d, cell):
    """The switching pair in one diffusion of 8 fingers, interdigitated about
    the shared D: D IFP D IFN D IFN D IFP D, so the fingers run P P N N N N P P,
    mirrored about the centre D stripe (the RF axis): both switches see the
    same gradient and the same D. LO gates leave south, D arrives from the
    north, the IF nodes leave east, as mirror images about y = YS: the
    blocker's second-order product rests on IFP and IFN seeing the same
    wiring C, to D and to each LO line alike (design-notes 16)."""
    d.place(cell, XS, YS)
    role = ["D", "P", "D", "N", "D", "N", "D", "P", "D"]  # stripes
    # metal2 bars: D in the middle, IFP 0.7 um north and IFN 0.7 um south,
    # both IF bars over the same three D stripes (XS +- 1.6), so each
    # faces D alike
    band = {"D": 0.0, "P": 0.7, "N": -0.7}
    for k, r in enumerate(role):
        d.via1_pad(XS - 1.92 + 0.48 * k, YS + band[r])
    d.rect("m2", XS - 2.1, YS - 0.175, XS + 2.1, YS + 0.175)   # D
    d.rect("m2", XS - 1.6, YS + 0.525, XS + 1.6, YS + 0.875)   # IFP
    d.rect("m2", XS - 1.6, YS - 0.875, XS + 1.6, YS - 0.525)   # IFN
    # gates: the kit contacts the odd fingers north (pads f1 f3 f5 f7) and
    # the even ones south (f0 f2 f4 f6). A poly bar over a pad row joins
    # neighbouring fingers of one phase, so each phase is wired from one side
    # only: P (f0 f1, f6 f7) from the south pads of f0 and f6, N (f2 to f5)
    # from the north pads of f3 and f5. The two LO lines then neither cross
    # nor run side by side (they swing in opposite phase, so C between them
    # costs twice), and LOPI stops at the south row (design-notes 32).
    # Bars 0.24 um from the other phase's pads and fingers (poly 0.21).
    for xa, xb, ya, yb in ((-1.845, -1.125, -1.44, -1.11),    # P: f0 f1
                           (1.035, 1.755, -1.44, -1.11),      # P: f6 f7
                           (-0.795, 0.885, 1.11, 1.44)):      # N: f2 to f5
        d.rect("poly", XS + xa, YS + ya, XS + xb, YS + yb)
    for f, s in ((1, 1), (7, 1), (2, -1), (4, -1)):   # the unused pads:
        x = XS - 1.68 + 0.48 * f     # metal1 grown to its minimum area
        d.rect("m1", x - 0.145, YS + s * 1.16, x + 0.145, YS + s * 1.46)
    for f in (0, 6):    # P: stub from the south pad to the LOPI line
        x = XS - 1.68 + 0.48 * f
        d.rect("m1", x - 0.145, YS - 2.6, x + 0.145, YS - 1.16)
    # N: f3's and f5's pads joined on metal1 along the pad row, one stub
    # through the ring's top (li only) to metal2, east of D's metal3 column
    # (XS +- 0.6), so that LONI's line runs under no D
    d.rect("m1", XS - 0.385, YS + 1.16, XS + 0.865, YS + 1.39)
    xn = XS + 0.795
    d.rect("m1", xn - 0.145, YS + 1.16, xn + 0.145, YS + 2.6)
    d.via1_pad(xn, YS + 2.425)
    # LONI's line crosses both IF lines on its way south (metal2 under
    # their metal3); LOPI's stub (metal2, the same width, dead-ended 0.3 um
    # past IFP's line) crosses both alike, so each IF node couples to LOPI
    # as the other couples to LONI. LONI runs down at XS + 4.3, 1.2 um east
    # of the stub (their C costs LO power twice) and 1.4 um west of the IF
    # risers, and jogs west to its pin at the south edge.
    d.rect("m2", xn - 0.145, YS + 2.25, XS + 4.6, YS + 2.6)    # LONI, north
    d.rect("m2", XS + 4.3, 1.0, XS + 4.6, YS + 2.6)            # LONI down,
    d.rect("m2", XS + 3.0, 1.0, XS + 4.6, 1.3)                 # west to
    d.rect("m2", XS + 3.0, 0.0, XS + 3.3, 1.3)                 # its pin
    d.rect("m1", XS - 3.3, YS - 2.6, XS + 1.345, YS - 2.3)     # LOPI, south
    d.via1_pad(XS + 1.2, YS - 2.45)                            # LOPI's stub
    d.rect("m2", XS + 1.055, YS - 2.625, XS + 3.145, YS - 2.275)
    d.rect("m2", XS + 2.855, YS - 2.625, XS + 3.145, YS + 1.2)
    d.rect("m1", XS - 3.3, 0.0, XS - 3.0, YS - 2.3)            # LOPI to pin
    d.label("m1", "LOPI", XS - 3.15, 0.5, (XS - 3.3, 0.0, XS - 3.0, 1.0))
    d.label("m2", "LONI", XS + 3.15, 0.5, (XS + 3.0, 0.0, XS + 3.3, 1.0))
    # D from the row's D line, straight down the replica column over
    # IFP's bar to the middle one; a stub on as far past IFN's bar
    d.rect("m3", XS - 0.6, YS - 1.1, XS + 0.6, Y0 - 0.25)
    for x in (XS - 0.3, XS + 0.3):
        d.cuts("via2", x - 0.1, YS - 0.1, x + 0.1, YS + 0.1, margin=(0, 0))
    d.label("m3", "D", XS, YS + 5.0)
    # IF nodes out east on metal3 (via2 east of D's column), mirror images
    # about y = YS, up and down to the IF lines at XS + 6 (if_loads)
    for s in (1, -1):
        yb = YS + s * 0.7
        d.rect("m3", XS + 0.95, yb - 0.175, XS + 6.6, yb + 0.175)
        d.cuts("via2", XS + 1.1, yb - 0.1, XS + 1.3, yb + 0.1, margin=(0, 0))
        d.rect("m3", XS + 6.0, yb, XS + 6.6, YS + s * 3.0)
    # ring (VSS) up to the row's bottom ring on metal3
    d.rect("m1", XS - 2.75, YS - 0.3, XS - 2.315, YS + 0.3)
    d.stack("m1", "m3", XS - 2.75, YS - 0.3, XS - 2.315, YS + 0.3)
    d.rect("m3", XS - 2.75, YS - 0.3, XS - 2.315, Y0 - 1.87)
    d.stack("m1", "m3", XS - 2.85, Y0 - 2.35, XS - 2.25, Y0 - 1.87)


def mim_array(d, cell, s, centres, fill):
    """Equal MIM units; bottom plates (metal3) joined by filling the gaps,
    top plates (metal4) joined along each column by links."""
    for x, y in centres:
        d.place(cell, x, y)
    d.rect("m3", *fill)
    top = s / 2 - 0.195     # top plate's half height
    cols = sorted(set(x for x, _ in centres))
    for x in cols:
        ys = sorted(y for xx, y in centres if xx == x)
        for ya, yb in zip(ys, ys[1:]):
            d.rect("m4", x - 8.0, ya + top - 0.5, x + 6.0, yb - top + 0.5)
    return top


# the front end's fixed geometry, shared by ramix_core and ramix_iq_core
GB = (2.0, 38.0, 103.0, 40.0)   # G bus (metal4)
VS = (97.5, 98.7)               # VSS trunk (metal3)
VD = (141.0, 144.0)             # VDD trunk (metal4)
IR = (104.5, 105.1)             # IREP trunk (metal2)


def front_end(d, C, switches, loads):
    """The front end that ramix_core and ramix_iq_core share, one geometry
    for both (layout/core_iq.py calls it too): the Mgm row with the replica,
    Cex, Cc and the G bus, Rb, Cdec, the mirror, Rf and Cf, the VSS trunk
    (metal3) and the VDD trunk (metal4), and the pins RFIN, SRC, IBIAS, NB,
    VDD and VSS. switches(d) draws the switching devices under the replica
    (the pair, or the quad) and loads(d, cx) the IF loads east of the VDD
    trunk, each where ramix_core always drew them, so that ramix_core's
    cells and shapes keep their order in its GDS (design-notes 34).
    Each MIM's bottom plate (metal3, with the larger shunt capacitance to
    the substrate) sits on the node that tolerates it: Cc's on RFIN (the
    source side of the match), Cex's on SRC (held by Ls), Cdec's and Cf's
    on VSS; top plates on metal4. Returns the row's unit centres."""
    # --- transconductor: Mgm row, Cex, Cc array; SRC and G ---------------------
    cx = mgm_row(d, C["rx_unit"])
    # Cex (G top, SRC bottom) next to the row and the SRC pin; its corner
    # stays at (32.73, 32.5) whatever its size
    bot, tp = mim_plates(C["rx_cex"])
    xe, ye = 32.73 - bot[2], 32.5 - bot[3]
    d.place(C["rx_cex"], xe, ye)
    d.rect("m3", 0.0, 12.0, xe + bot[0] + 0.5, 22.0)
    d.label("m3", "SRC", 0.75, 17.0, (0.0, 12.0, 1.5, 22.0))
    # SRC: short and wide from Cex's plate to the row's source line
    d.rect("m3", 32.0, 18.0, 36.8, Y0 + 1.0)
    d.rect("m3", 32.0, Y0 + 0.25, cx[1] - 0.6, Y0 + 1.0)
    # G: the row's gate line up to the G bus at both ends of the row
    d.rect("m4", *GB)
    d.label("m4", "G", 50.0, 39.0)
    for xa in (cx[0] - 2.7, cx[-1] + 1.3):
        d.rect("m3", xa, Y0 + 1.33, xa + 1.4, Y0 + 2.73)
        d.stack("m3", "m4", xa, Y0 + 1.33, xa + 1.4, Y0 + 2.73)
        d.rect("m4", xa, Y0 + 1.33, xa + 1.4, GB[3])
    d.rect("m3", cx[0] - 2.7, Y0 + 1.33, cx[1], Y0 + 1.68)
    d.rect("m3", cx[21], Y0 + 1.33, cx[-1] + 2.7, Y0 + 1.68)
    # Cex top plate up to the G bus
    d.rect("m4", xe - 7.0, ye + tp[3] - 0.5, xe + 7.0, GB[1])
    # Cc: 3 x 3 units; bottom plates (RFIN) one metal3 plate, top plates (G)
    # down to the G bus
    ccx, ccy = (17.5, 49.26, 81.02), (57.0, 87.3, 117.6)
    top = mim_array(d, C["rx_cc"], 28.7, [(x, y) for x in ccx for y in ccy],
                    (2.22, 42.45, 96.3, 132.15))
    for x in ccx:
        d.rect("m4", x - 8.0, GB[3], x + 6.0, ccy[0] - top + 0.5)
    d.rect("m3", 0.0, 82.0, 2.5, 92.0)
    d.label("m3", "RFIN", 1.0, 87.0, (0.0, 82.0, 2.5, 92.0))

    # --- switching devices under the replica -----------------------------------
    switches(d)

    # --- VSS trunk (metal3) ----------------------------------------------------
    d.rect("m3", VS[0], VSS_FOOT, VS[1], YTOP)
    d.label("m3", "VSS", 98.1, YTOP - 0.5, (VS[0], YTOP - 1.0, VS[1], YTOP))
    for y in (-2.35, 1.87):   # the row's ring rails
        d.rect("m1", cx[-1] + 1.0, Y0 + y, VS[1], Y0 + y + 0.48)
        d.stack("m1", "m3", VS[0], Y0 + y, VS[1], Y0 + y + 0.48)

    # --- replica bias: IREP, Rb, Cdec --------------------------------------------
    xr = cx[11] + 0.25
    d.rect("m2", xr, Y0 + 1.33, xr + 0.29, 30.1)
    d.rect("m2", xr, 29.5, IR[1], 30.1)
    d.rect("m2", IR[0], 29.5, IR[1], 108.675)
    d.label("m2", "IREP", 104.8, 50.0)
    # Rb: G at the bottom contact, IREP at the top
    xb, yb = 101.0, 69.0
    d.place(C["rx_rb"], xb, yb)
    lo, hi = [(xb + b[0], yb + b[1], xb + b[2], yb + b[3])
              for b in contacts(C["rx_rb"])]
    d.cuts("via1", *lo)
    d.rect("m2", lo[0], GB[1] + 0.2, lo[2], lo[3])
    d.stack("m2", "m4", lo[0] - 0.1, GB[1] + 0.2, lo[2] + 0.1, GB[3] - 0.2)
    d.cuts("via1", *hi)
    d.rect("m2", hi[0], hi[1] + 1.0, IR[1], hi[3])
    d.rect("m1", VS[1] - 0.5, 60.0, 100.205, 61.0)     # Rb ring on VSS
    d.stack("m1", "m3", VS[0], 60.0, VS[1], 61.0)
    # Cdec: top plate IREP, bottom plate VSS
    d.place(C["rx_cdec"], 120.0, 75.0)
    d.rect("m4", IR[0], 74.0, 107.5, 76.0)
    d.stack("m2", "m4", IR[0], 74.0, IR[1], 76.0)
    d.rect("m3", VS[1] - 0.5, 63.0, 107.0, 64.0)

    # --- VDD trunk (metal4); the IF loads east of it -----------------------------
    d.rect("m4", VD[0], VDD_LINK[0], VD[1], YTOP)
    d.label("m4", "VDD", 142.5, YTOP - 0.5, (VD[0], YTOP - 1.0, VD[1], YTOP))
    loads(d, cx)

    # --- mirror, NB filter, pins north -------------------------------------------
    # nfet pair (xmd diode, xmn copy) adjacent in one orientation; the same for
    # the pfet pair (xmpo copy, xmpd diode): each pair sees the same gradient
    xd, xn, yq = 110.0, 113.72, 100.0
    for x in (xd, xn):
        d.place(C["rx_mn"], x, yq)
        d.rect("m1", x - 1.975, yq - 0.5, x - 1.175, yq + 0.5)   # sources
        d.rect("m1", x + 1.175, yq - 0.5, x + 1.975, yq + 0.5)
        d.rect("m1", x - 1.125, yq + 0.66, x + 1.125, yq + 0.95)  # gates
        d.via1_pad(x - 0.6, yq + 0.805, w=0.35, h=0.29)
    d.rect("m1", xd - 0.115, yq + 0.5, xd + 0.115, yq + 0.66)     # diode
    d.rect("m1", VS[0], yq - 1.7, xn + 1.975, yq - 1.17)           # VSS rail
    d.stack("m1", "m3", VS[0], yq - 1.7, VS[1], yq - 1.17)
    d.rect("m1", xd - 1.975, yq + 1.17, xn + 1.975, yq + 1.5)
    d.rect("m2", xd - 1.0, yq + 0.63, xn - 0.3, yq + 0.98)         # IBIAS
    d.stack("m2", "m3", 108.6, yq + 0.5, 109.2, yq + 1.1)
    d.rect("m3", 100.2, yq + 0.63, 109.2, yq + 0.98)
    d.rect("m3", 100.2, yq + 0.63, 100.8, 138.295)
    d.stack("m1", "m3", xn - 0.25, yq - 0.25, xn + 0.25, yq + 0.25)  # PD
    xo, xp, yp2 = 110.9, 117.2, 108.0
    for x in (xo, xp):
        d.place(C["rx_mp"], x, yp2)
        d.rect("m1", x - 3.035, yp2 - 1.0, x - 2.465, yp2 + 1.0)   # sources
        d.rect("m1", x + 2.465, yp2 - 1.0, x + 3.035, yp2 + 1.0)
        d.via1_pad(x, yp2 - 0.5)                                   # s2
        d.rect("m2", x - 0.145, yp2 - 2.15, x + 0.145, yp2 - 0.325)
        d.via1_pad(x, yp2 - 2.0)
        for s in (-1, 1):
            d.via1_pad(x + s * 1.29, yp2 + 0.5)                    # drains
        d.rect("m2", x - 1.435, yp2 + 0.325, x + 1.435, yp2 + 0.675)
        d.rect("m1", x - 2.415, yp2 + 1.205, x + 2.415, yp2 + 1.5)  # gates
        d.via1_pad(x - 0.645, yp2 + 1.3525)
    d.rect("m2", xp - 0.8, yp2 + 0.325, xp - 0.49, yp2 + 1.5)      # diode
    d.rect("m2", xo - 0.8, yp2 + 1.2, xp - 0.49, yp2 + 1.5)        # PD gates
    d.rect("m3", xn - 0.25, yq - 0.25, xn + 0.25, yp2 + 0.75)
    d.rect("m3", xn - 0.25, yp2 + 0.25, xp - 0.4, yp2 + 0.75)
    d.stack("m2", "m3", xp - 0.9, yp2 + 0.25, xp - 0.4, yp2 + 0.75)
    d.rect("m2", IR[0], yp2 + 0.325, xo - 1.4, yp2 + 0.675)        # IREP
    d.rect("m1", xo - 3.265, yp2 - 2.3, VD[1], yp2 - 1.715)        # VDD rail
    d.stack("m1", "m4", VD[0], yp2 - 2.3, VD[1], yp2 - 1.715)
    d.rect("m1", xo - 3.265, yp2 + 1.715, xp + 3.265, yp2 + 2.1)
    # Rf (IBIAS to NB), along the north edge; its ring on VSS. A quarter
    # turn takes its bottom end east (NB) and its top end west (IBIAS).
    xf, yf = 124.0, 138.0
    d.place(C["rx_rf"], xf, yf, rotation=1.5707963267948966)
    east, west = [(xf - b[3], yf + b[0], xf - b[1], yf + b[2])
                  for b in contacts(C["rx_rf"])]
    _, ring = m1_boxes(C["rx_rf"])
    d.cuts("via1", *west)
    d.stack("m2", "m3", west[0] + 0.25, west[1], west[2] - 0.25, west[3])
    d.rect("m2", west[0] + 0.5, yf, west[0] + 1.5, YTOP)
    d.label("m2", "IBIAS", west[0] + 1.0, YTOP - 0.5,
            (west[0] + 0.5, YTOP - 1.0, west[0] + 1.5, YTOP))
    d.rect("m1", VS[0], yf - 0.5, xf - ring[3] + 0.23, yf + 0.5)
    d.stack("m1", "m3", VS[0], yf - 0.5, VS[1], yf + 0.5)
    d.cuts("via1", *east)
    d.rect("m2", 127.5, east[1], east[2], east[3])
    d.rect("m2", east[0] + 0.5, yf, east[0] + 1.5, YTOP)
    d.label("m2", "NB", east[0] + 1.0, YTOP - 0.5,
            (east[0] + 0.5, YTOP - 1.0, east[0] + 1.5, YTOP))
    # Cf: top plate NB, bottom plate VSS (to Rf's ring)
    d.place(C["rx_cf"], 128.0, 121.0)
    d.rect("m4", 127.5, 128.0, 128.5, 131.5)
    d.stack("m2", "m4", 127.5, 130.5, 128.5, 131.5)
    d.rect("m2", 127.5, 130.5, 128.5, yf)
    d.rect("m3", 119.22, 128.0, 121.0, 137.1)
    d.rect("m1", 119.5, 136.4, 121.0, 137.1)
    d.stack("m1", "m3", 119.5, 136.4, 121.0, 137.1)
    return cx


def if_loads(d, C, cx):
    """ramix_core's IF loads: the RL pack (dummy, RLp, RLn, dummy) and the
    two CL arrays, IFP north and IFN south, east of the VDD trunk; the IF
    pins on the east edge. The IF shunts' bottom plates sit on IFP and IFN,
    their top plates on VDD."""
    # RLp and RLn side by side over one nwell, one orientation, between two
    # dummies: both see the same neighbours, etch and well, so the IF loads
    # match (the IF balance, and with it the LO and even-order products left
    # at the IF, rests on them)
    xl, yl = 128.0, 30.0
    d.place(C["rx_rl"], xl, yl)
    ends = contacts(C["rx_rl"])          # four bottom ends, then four top ends
    _, ring = m1_boxes(C["rx_rl"])
    for k, xo in ((0, ring[0]), (3, ring[2])):   # dummies: both ends on VDD
        for c in (ends[k], ends[4 + k]):
            d.rect("m1", xl + xo, yl + c[1], xl + c[0 if xo > 0 else 2], yl + c[3])
    d.rect("m1", xl + ends[5][0], yl + ends[5][3] - 0.1,      # RLp, RLn tops
           xl + ends[6][2], yl + ring[3])
    # VDD to the pack's ring on metal2 at its middle, east to the VDD trunk
    # and as far west past IFP's riser: each riser crosses one such bar
    for s in (1, -1):
        d.rect("m1", xl + s * 4.035, yl - 0.6, xl + s * 5.0, yl + 0.6)
        d.cuts("via1", xl + s * 4.4, yl - 0.6, xl + s * 5.0, yl + 0.6)
    d.rect("m2", xl - 2 * RISER - 1.0, yl - 0.6, VD[1], yl + 0.6)
    d.stack("m2", "m4", VD[0], yl - 0.6, VD[1], yl + 0.6)
    # The IF lines, drawn so that the two IF nodes have the same
    # neighbours and the same length of metal3 within 0.6 um (about
    # 0.03 fF; design-notes 16): from the switch pair east (IFP at y 17.4
    # to 18, IFN its mirror about YS), north in two risers mirrored about
    # the RL pack's axis (x = xl, RISER either side), east again into the
    # CL arrays as mirror images about their axis (AXIS_CL). IFP turns
    # north first and ends 3 um north of that axis, IFN 3 um south: they
    # rise 35.65 and 35.05 um, and what one line runs east in the north
    # the other runs in the south. Both cross the VDD trunk alike; neither
    # passes the other's array. Each resistor's bottom end reaches its
    # riser on metal2 (the two links mirrored about x = xl, each over a
    # dummy's end).
    yp, yn = (YS + 2.4, YS + 3.0), (YS - 3.0, YS - 2.4)
    ap = (AXIS_CL + 2.7, AXIS_CL + 3.3)
    an = (2 * AXIS_CL - ap[1], 2 * AXIS_CL - ap[0])
    for (y0, y1), xr, (ya, yb), c in ((yp, xl - RISER - 0.3, ap, ends[1]),
                                      (yn, xl + RISER - 0.3, an, ends[2])):
        d.rect("m3", XS + 6.0, y0, xr + 0.6, y1)      # east from the pair
        d.rect("m3", xr, min(y0, ya), xr + 0.6, max(y1, yb))   # the riser
        d.rect("m3", xr, ya, 148.5, yb)               # east into the array
        d.cuts("via1", xl + c[0], yl + c[1], xl + c[2], yl + c[3])
        yc = yl + (c[1] + c[3]) / 2
        d.rect("m2", min(xr, xl + c[0]), yc - 0.5, max(xr + 0.6, xl + c[2]), yc + 0.5)
        d.stack("m2", "m3", xr, yc - 0.5, xr + 0.6, yc + 0.5)
    clx = (160.0, 184.96)
    for cy, fill, side in (((14.0, 37.5), (148.12, 2.85, 196.84, 48.65), -1),
                           ((62.0, 85.5), (148.12, 50.85, 196.84, 96.65), 1)):
        top = mim_array(d, C["rx_cl"], 21.9,
                        [(x, y) for x in clx for y in cy], fill)
        yj = VDD_LINK[:2] if side < 0 else (98.0, 99.5)
        d.rect("m4", VD[0], yj[0], VDD_LINK[2], yj[1])
        for x in clx:
            if side < 0:
                d.rect("m4", x - 8.0, yj[1], x + 6.0, cy[0] - top + 0.5)
            else:
                d.rect("m4", x - 8.0, cy[1] + top - 0.5, x + 6.0, yj[0])
    d.rect("m3", 196.0, 70.0, XRIGHT, 78.0)
    d.label("m3", "IFP", 198.0, 74.0, (196.84, 70.0, XRIGHT, 78.0))
    d.rect("m3", 196.0, 20.0, XRIGHT, 28.0)
    d.label("m3", "IFN", 198.0, 24.0, (196.84, 20.0, XRIGHT, 28.0))


def build(cells):
    """ramix_core: the front end, the switching pair and the IF loads."""
    lib = gdstk.Library("ramix", unit=1e-6, precision=5e-9)
    for c in cells.values():
        lib.add(c)
    top = lib.new_cell("ramix_core")
    d = Drawing(top)
    C = cells
    front_end(d, C, lambda d: switch_pair(d, C["rx_sw"]),
              lambda d, cx: if_loads(d, C, cx))
    return lib


def main():
    cells = generate(os.path.join(OUT, "cells"))
    lib = build(cells)
    path = os.path.join(OUT, "ramix_core.gds")
    # a fixed timestamp: the same sources give the same GDS, byte for byte,
    # so a run's record of its inputs still holds after a rebuild
    lib.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
    print("layout: wrote", path)


if __name__ == "__main__":
    main()
