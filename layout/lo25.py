"""ramix_lo25 layout: the I/Q mode's 25 % LO generator (ip/ramix_lo25.spice).

    python layout/lo25.py [build/layout]      -> build/layout/ramix_lo25.gds

One phase, ramix_lo25_phase (a NAND2 and an inverter, Y = A.B), drawn once
as its own cell and placed four times in one row, in the same orientation,
at a pitch of PITCH um, west to east LO0 (A = LOIP, B = LOQN), LO90 (LOQP,
LOIP), LO180 (LOIN, LOQP), LO270 (LOQN, LOIN), as the architecture's "The
I/Q mixer drawn" asks: the quad's four gate pins sit at the same pitch,
centred on the row, and each output rises straight north on its phase's
axis.

The phase (its own frame: x = 0 on its axis, the output's line; y = 0 on
the nfets' centre): nfets in a row at the bottom over the VSS strap, pfets
in a row above under the VDD strap, each device in the kit's guard ring,
neighbours in a row sharing one ring side (lobuf.py's way).
- The NAND's series pair is one diffusion of two fingers, X the shared
  middle stripe (as the schematic says): B on the west finger (source on
  VSS, gate pad south), A on the east one (drain on the NAND's output NY,
  gate pad north); the inverter's nfet east of it, its drain (Y) east.
- pfets west to east: xpa, xpb, the inverter's xpi; xpb over the nfet pair,
  xpi over the inverter's nfet, so that B's line and Y's line run straight.
- A and B leave the phase south on metal2. B's line rises over the pair's
  west finger to its south pad and on to xpb's south pad; A's rises west of
  the nfets to xpa's south pad, and a metal1 track between the rows takes
  it to the pair's north pad. NY: a metal2 riser from the north end of the
  pair's east stripe to a metal2 bar over xpa's and xpb's drains, and a
  second metal1 track between the rows to a metal1 column just west of the
  inverter's gate pads. Y: a via1 at the inner end of each of the
  inverter's drain stripes, joined by short metal2 stubs between the rows;
  the pfet's drain stripe carries Y to a via1 at its north end, and the
  output line (metal2) rises from there to the north edge. Y's metal2 so
  runs along neither the inverter's fingers nor its gate pads (NY): Y and
  NY swing in opposite phase, each charged from VDD, so C between them
  costs four times its value in supply current (design-notes 39).

The row (ramix_lo25): VSS and VDD straps (metal1) across the whole row to
its west and east edges; under the VSS strap the input region: four metal3
buses (LOIP, LOQP, LOIN, LOQN, north to south), each between two VSS shield
lines (metal3), every bus the same length. Each phase's A and B lines
(metal2) go down the full height of the region with a via at their own bus
only, so the eight lines are equal, and every bus is crossed by the same
twelve metal2 lines; each bus's own line to its pin (metal2, at the south
edge) spans the region too, the four alike. So each bench phase sees the
same wire on its A input and on its B input in all four phases.

No dummy phase at the ends: a phase is closed in itself (its own rings and
nwell), neighbouring phases' pfet cells are 1.37 um apart (PITCH 8.2 um,
the nwell spacing 1.27 um: the pitch sets the gate lines' length,
design-notes 39), and the straps, shields and buses run on past both end
phases, so an end phase's devices and wires see nearly what an inner one's
see: the extracted C of the four outputs agree within 22 aF (the east
end's), of the four NAND outputs within 4 aF (doc/design-notes.md,
"Drawing the 25 % LO generator" and note 39). Units are um; x east, y
north.
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import Dev, Drawing, generate, snap, write  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"
# Sizes are the schematic's (ip/ramix_lo25.spice, where their reasons
# stand); the generator's w is per finger. The pair's two fingers keep separate gates (the kit contacts the
# west finger south and the east one north, with no bar between them). The
# west device of a shared ring side draws no contacts on it (grc 0).
CELLS = {
    "l25_nab": N + " w 2.4 l 0.15 nf 2 viagb 100 viagl 80 grc 0",  # xnb, xna 2.4/0.15
    "l25_ni": N + " w 2 l 0.15 nf 1 viagb 100 viagl 80 viagr 80",  # xni 2/0.15
    "l25_pa": P + " w 2.25 l 0.15 nf 2 viagt 100 viagl 80 grc 0",  # xpa, xpb 4.5/0.15
    "l25_pi": P + " w 2.1 l 0.15 nf 2 viagt 100 viagl 80 viagr 80",  # xpi 4.2/0.15
}
PITCH = 8.2           # phase pitch, the I/Q core's LO pins' (layout/core_iq.py):
                      # the phase's 6.83 um and the nwell spacing (1.27 um)
PHASES = [("LO0", "LOIP", "LOQN"), ("LO90", "LOQP", "LOIP"),
          ("LO180", "LOIN", "LOQP"), ("LO270", "LOQN", "LOIN")]
BUSES = ["LOIP", "LOQP", "LOIN", "LOQN"]    # north to south
W_LINE = 0.29         # metal2 lines (A, B, the pins' lines, Y as via pads)
MARGIN = 7.0          # row edges beyond the end phases' axes
# input region: metal3 lines 0.4 um wide at a 0.8 um pitch, shield, bus,
# shield, ... shield; its south edge Y_REG over the cell's, the pins' lines
# below it
W_BUS, P_BUS, Y_REG = 0.4, 0.8, 1.0
TAIL = 2.5            # a bus's own line to its pin: east of its phase's axis
STRAP = 0.8           # VDD and VSS straps (metal1)


def phase_cell(lib, cells):
    """ramix_lo25_phase; returns the cell, the x of its A and B lines, the y
    of their south ends (the VSS strap's south edge), the y of its north
    edge (the VDD strap's north edge, where Y ends), and the x extent of its
    devices (west, east)."""
    c = lib.new_cell("ramix_lo25_phase")
    d = Drawing(c)
    nab, ni = Dev(cells["l25_nab"]), Dev(cells["l25_ni"])
    pa, pb, pi = Dev(cells["l25_pa"]), Dev(cells["l25_pa"]), Dev(cells["l25_pi"])

    # --- placement (frame: pair at xs, nfets' centre y = 0) -----------------
    # the output line rises from the inverter pfet's drain stripe; x = 0 is
    # set on it below
    xs = 0.0
    xi = snap(xs + nab.ring_li[2] - 0.17 - ni.ring_li[0])
    xpa = snap(xs - (pa.ring_li[2] - 0.17 - pb.ring_li[0]))
    xpb = xs
    xpi = snap(xpb + pb.ring_li[2] - 0.17 - pi.ring_li[0])
    yn = 0.0
    ntop = yn + nab.ring_li[3]
    yg_a = snap(ntop + 0.45)          # A's metal1 track between the rows
    yg_ny = snap(yg_a + 0.55)         # NY's metal1 track, to the inverter
    yp_i = snap(yg_ny + 0.45 - pi.ring_li[1])   # xpi's ring 0.45 over it
    yp = snap(yp_i + pi.ring_li[3] - pa.ring_li[3])   # ring tops aligned
    # the frame's x origin: the output line, on the inverter pfet's drain
    # stripe
    x0 = snap(xpi + pi.sx(1))
    xs, xi, xpa, xpb, xpi = (snap(v - x0) for v in (xs, xi, xpa, xpb, xpi))

    nab.place(d, xs, yn)
    ni.place(d, xi, yn)
    pa.place(d, xpa, yp)
    pb.place(d, xpb, yp)
    pi.place(d, xpi, yp_i)
    for dev, x, y in ((pa, xpa, yp), (pb, xpb, yp), (pi, xpi, yp_i)):
        dev.gate_bar(d, x, y, -1)     # the south pad reaches both fingers

    def at(x, y, b):
        return (x + b[0], y + b[1], x + b[2], y + b[3])

    def ymid(y, b):
        return y + (b[1] + b[3]) / 2

    def fill_to_ring(dev, x, y, k, east):
        """Stripe k to the ring side west or east on metal1 (a source)."""
        s = at(x, y, dev.stripes[k])
        r = x + (dev.ring_li[2] if east else dev.ring_li[0])
        d.rect("m1", r, s[1], s[0] if east else s[2], s[3])

    # --- supplies: sources to the rings (the rings sit on the straps) ------
    fill_to_ring(nab, xs, yn, 0, False)        # xnb's source on VSS
    fill_to_ring(ni, xi, yn, 0, False)         # xni's source on VSS
    for dev, x, y in ((pa, xpa, yp), (pb, xpb, yp), (pi, xpi, yp_i)):
        fill_to_ring(dev, x, y, 0, False)
        fill_to_ring(dev, x, y, 2, True)
    rn = [b for b in nab.rails if b[2] - b[0] > 1.0 and b[3] < 0][0]
    rp = [b for b in pa.rails if b[2] - b[0] > 1.0 and b[1] > 0][0]
    vss_top = snap(yn + rn[3])                  # the straps' inner edges
    vdd_bot = snap(yp + rp[1])
    y_south = snap(vss_top - STRAP)
    y_north = snap(vdd_bot + STRAP)

    # --- B: the pair's west finger (south pad) and xpb (south pad) ----------
    pad_bs = at(xs, yn, nab.bot_pads[0])
    pad_pb = at(xpb, yp, pb.bot_pads[0])
    x_b = snap((pad_bs[0] + pad_bs[2]) / 2)
    assert abs(x_b - (pad_pb[0] + pad_pb[2]) / 2) < 0.01
    yb_n = snap(pad_bs[3] - 0.175)              # via on the grown pad
    yb_p = snap(pad_pb[3] - 0.175)
    d.via1_pad(x_b, yb_n)
    d.via1_pad(x_b, yb_p)
    d.rect("m2", x_b - W_LINE / 2, y_south, x_b + W_LINE / 2, yb_p + 0.175)

    # --- A: xpa (south pad), and the pair's east finger (north pad) over a
    # metal1 track between the rows --------------------------------------------
    pad_pa = at(xpa, yp, pa.bot_pads[0])
    pad_an = at(xs, yn, nab.top_pads[0])
    x_a = snap((pad_pa[0] + pad_pa[2]) / 2)
    ya_p = snap(pad_pa[3] - 0.175)
    d.via1_pad(x_a, ya_p)
    d.via1_pad(x_a, yg_a)
    d.rect("m2", x_a - W_LINE / 2, y_south, x_a + W_LINE / 2, ya_p + 0.175)
    d.rect("m1", x_a - 0.145, yg_a - 0.145, pad_an[2], yg_a + 0.145)
    d.rect("m1", pad_an[0], pad_an[1], pad_an[2], yg_a + 0.145)

    # --- NY: the pair's east stripe, xpa's and xpb's drains, the inverter's
    # gates -----------------------------------------------------------------------
    # the riser from a via1 at the stripe's north end, not its middle
    x_ny = xs + nab.sx(2)
    y_ny = snap(yn + nab.stripes[2][3] - 0.175)
    d.via1_pad(x_ny, y_ny)
    y_bar = snap(yp - 0.5)
    for dev, x in ((pa, xpa), (pb, xpb)):
        d.via1_pad(x + dev.sx(1), y_bar)
    d.rect("m2", xpa + pa.sx(1) - 0.145, y_bar - 0.175, x_ny + 0.145,
           y_bar + 0.175)
    d.rect("m2", x_ny - 0.145, y_ny - 0.175, x_ny + 0.145, y_bar)
    d.via1_pad(x_ny, yg_ny)
    pad_ni = at(xi, yn, ni.top_pads[0])
    pad_pi = at(xpi, yp_i, pi.bot_pads[0])
    # the inverter's gate pads joined by a metal1 column 0.225 um west of
    # them, away from Y's stubs (each pad as Dev.place grows it: the minimum
    # area, away from the diffusion)
    xc = snap(pad_ni[0] - 0.225)
    d.rect("m1", xc - 0.15, pad_ni[1], xc + 0.15, pad_pi[3])
    d.rect("m1", xc - 0.15, pad_ni[1], pad_ni[2], pad_ni[1] + 0.3)
    d.rect("m1", xc - 0.15, pad_pi[3] - 0.3, pad_pi[2], pad_pi[3])
    d.rect("m1", x_ny - 0.145, yg_ny - 0.145, xc, yg_ny + 0.145)

    # --- Y: a via1 at the inner end of each of the inverter's drain stripes,
    # a short metal2 stub from each to a jog between the rows; the pfet's
    # drain stripe (metal1) carries Y to a via1 at its north end, and the
    # output line (metal2) leaves from there straight north
    sn = at(xi, yn, ni.stripes[1])             # the nfet's drain stripe
    sp = at(xpi, yp_i, pi.stripes[1])          # the pfet's drain stripe
    yv = snap((yg_a + yg_ny) / 2)               # the jog, between the rows
    w2 = 0.07                                  # the stubs: 0.14 um
    xvs = []
    for st, yvia in ((sn, snap(sn[3] - 0.175)), (sp, snap(sp[1] + 0.175))):
        xv = snap((st[0] + st[2]) / 2)
        xvs.append(xv)
        d.via1_pad(xv, yvia)
        d.rect("m2", xv - w2, min(yvia, yv), xv + w2, max(yvia, yv))
    d.rect("m2", min(xvs) - w2, yv - w2, max(xvs) + w2, yv + w2)
    yt = snap(sp[3] - 0.175)
    d.via1_pad(0.0, yt)
    d.rect("m2", -0.145, yt, 0.145, y_north)

    # the rails lie under the row's straps, which the row draws whole
    return c, x_a, x_b, y_south, y_north, (xpa + pa.bbox[0], xpi + pi.bbox[2])


def build(cells):
    lib = gdstk.Library("ramix_lo25", unit=1e-6, precision=5e-9)
    for c in cells.values():
        lib.add(c)
    ph, x_a, x_b, y_s, y_n, (cx0, cx1) = phase_cell(lib, cells)
    top = lib.new_cell("ramix_lo25")
    d = Drawing(top)

    # --- frame: y = 0 the south edge; the region, then the phases ----------
    n_lines = 2 * len(BUSES) + 1
    y_line = [snap(Y_REG + W_BUS / 2 + P_BUS * j) for j in range(n_lines)]
    reg0, reg1 = Y_REG, snap(y_line[-1] + W_BUS / 2)
    y0 = snap(reg1 + 0.6 - y_s)                 # phases' frame origin
    axes = [snap(MARGIN + PITCH * k) for k in range(len(PHASES))]
    xw, xe = 0.0, snap(axes[-1] + MARGIN)
    ytop = snap(y0 + y_n)
    assert cx0 > -MARGIN + 0.3 and cx1 < MARGIN - 0.3, "a phase overflows the row"
    # neighbouring phases' pfet cells (nwell) at least the nwell spacing apart
    assert PITCH - (cx1 - cx0) >= 1.27, "a phase overflows its pitch"

    for x in axes:
        top.add(gdstk.Reference(ph, (x, y0)))

    # --- straps (metal1) across the row -----------------------------------
    vss = (xw, y0 + y_s, xe, y0 + y_s + STRAP)
    vdd = (xw, ytop - STRAP, xe, ytop)
    d.rect("m1", *vss)
    d.rect("m1", *vdd)
    d.label("m1", "VSS", xw + 0.4, (vss[1] + vss[3]) / 2, vss)
    d.label("m1", "VDD", xw + 0.4, (vdd[1] + vdd[3]) / 2, vdd)

    # --- input region: shields (even lines) and buses (odd lines) ----------
    lines = []      # (x, net) of every metal2 line through the region
    for x, (_, a, b) in zip(axes, PHASES):
        lines += [(x + x_a, a), (x + x_b, b)]
    tails = {bus: snap(x + TAIL) for x, (_, bus, _) in zip(axes, PHASES)}
    lines += [(tails[bus], bus) for bus in BUSES]
    xs_min = min(x for x, _ in lines)
    xs_max = max(x for x, _ in lines)
    bus_x0, bus_x1 = snap(xs_min - 0.6), snap(xs_max + 0.6)
    # shields' columns to the VSS strap, one at each end of the row
    cols = (snap(xw + 0.5), snap(xe - 0.5))
    assert cols[0] < bus_x0 - 0.6 and cols[1] > bus_x1 + 0.6
    for j, y in enumerate(y_line):
        if j % 2 == 0:
            d.rect("m3", cols[0] - 0.2, y - W_BUS / 2, cols[1] + 0.2, y + W_BUS / 2)
        else:
            d.rect("m3", bus_x0, y - W_BUS / 2, bus_x1, y + W_BUS / 2)
    for x in cols:
        d.rect("m2", x - 0.2, reg0, x + 0.2, vss[3])
        d.cuts("via1", x - 0.2, vss[1], x + 0.2, vss[3])
        for y in y_line[0::2]:
            d.cuts("via2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    bus_y = {bus: y_line[2 * k + 1] for k, bus in enumerate(BUSES)}

    # A and B lines: from the phase's south edge down the whole region, a via
    # at their own bus only; each bus's pin line: from the region's north
    # edge to the south edge, a via at its own bus
    for x, (_, a, b) in zip(axes, PHASES):
        for xl, net in ((x + x_a, a), (x + x_b, b)):
            d.rect("m2", xl - W_LINE / 2, reg0, xl + W_LINE / 2, y0 + y_s)
            d.cuts("via2", xl - 0.2, bus_y[net] - 0.2, xl + 0.2, bus_y[net] + 0.2)
    for bus, xl in tails.items():
        d.rect("m2", xl - W_LINE / 2, 0.0, xl + W_LINE / 2, reg1)
        d.cuts("via2", xl - 0.2, bus_y[bus] - 0.2, xl + 0.2, bus_y[bus] + 0.2)
        d.label("m2", bus, xl, 0.25, (xl - W_LINE / 2, 0.0, xl + W_LINE / 2, 0.5))

    # --- outputs: each phase's Y line at the north edge, on its axis --------
    for x, (out, _, _) in zip(axes, PHASES):
        d.label("m2", out, x, ytop - 0.25, (x - 0.165, ytop - 0.5, x + 0.165, ytop))
    return lib, top


def main():
    cells = generate(os.path.join(OUT, "cells_lo25"), CELLS)
    lib, top = build(cells)
    write(lib, OUT, "ramix_lo25")
    (x0, y0), (x1, y1) = top.bounding_box()
    print("layout: ramix_lo25 %.3f x %.3f um" % (x1 - x0, y1 - y0))


if __name__ == "__main__":
    main()
