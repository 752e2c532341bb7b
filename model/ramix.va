// ramix system model: one bulk-referenced long-channel MOS equation in EKV
// form, used for every MOS device of the mixer (architecture.md, Model;
// design review DR-12, DR-14). ramix/model.py fits k, vt0, n, sigma and
// theta per device kind at each corner from runs of the kit's devices, and
// takes each instance's capacitances from its operating point; the network
// around the devices is the extracted core's, as ideal R and C.
//
//   F(x)  = ln^2(1 + exp(x/2))
//   vG'   = vGB - VT0 + sigma vDB                 sigma: DIBL, on the drain side
//   vP    = vG' - gamma [sqrt(vG' + (sqrt(phi) + gamma/2)^2) - (sqrt(phi) + gamma/2)]
//   iD    = k [F((vP - vSB)/Ut) - F((vP - vDB)/Ut)] / (1 + theta vov)
//   vov   = 2 Ut ln(1 + exp((vP - vSB)/(2 Ut)))    (vP - vSB, smoothed)
//
// vP is EKV's pinch-off voltage with the body factor gamma: its slope
// 1/n = dvP/dvG falls as the channel moves away from the body, so one fit
// holds the follower and the switch over VSB 0 to 0.9 V, where a constant
// slope factor n left errors of up to 90 % (doc/design-notes.md).
// The forward-minus-reverse form puts the saturation voltage where the
// overdrive sets it (no tanh, no lambda). Drain and source swap roles when
// vDB < vSB, so the equation is symmetric. Ut = $vt: the simulation's
// temperature, the corner's. A p-channel device is the same equation with
// every terminal voltage and the current negated (type = -1).
// Continuous time only (OpenVAF): no cross, timer, transition, idtmod or
// absdelay.

`include "disciplines.vams"
`include "constants.vams"

module ramix_mos(d, g, s, b);
  inout d, g, s, b;
  electrical d, g, s, b;

  parameter integer type = 1 from [-1:1] exclude 0; // 1 nfet, -1 pfet
  parameter real k = 1e-6 from (0:inf);       // specific current of one unit, A
  parameter real vt0 = 0.5;                   // threshold at vSB = 0, V
  parameter real gamma = 0.5 from [0:inf);    // body factor, sqrt(V)
  parameter real phi = 0.8 from (0:inf);      // surface potential, V
  parameter real sigma = 0 from [0:0.5);      // DIBL coefficient
  parameter real theta = 0 from [0:inf);      // mobility reduction, 1/V
  (*type="instance"*) parameter real nunit = 1 from (0:inf);      // units in parallel
  // small-signal capacitances of the whole instance at its operating
  // point, F (gate to source, drain, bulk; junctions drain and source)
  (*type="instance"*) parameter real cgs = 0 from [0:inf);
  (*type="instance"*) parameter real cgd = 0 from [0:inf);
  (*type="instance"*) parameter real cgb = 0 from [0:inf);
  (*type="instance"*) parameter real cdb = 0 from [0:inf);
  (*type="instance"*) parameter real csb = 0 from [0:inf);

  real ut, vgb, vdb, vsb, vhi, vlo, dir, vg1, g0, vp, xf, xr, lf, lr, vov, id;

  analog function real lnexp;    // ln(1 + exp(y)), without overflow
    input y;
    real y;
    begin
      if (y > 40)
        lnexp = y;
      else
        lnexp = ln(1 + exp(y));
    end
  endfunction

  analog begin
    ut  = $vt;
    vgb = type * V(g, b);
    vdb = type * V(d, b);
    vsb = type * V(s, b);
    // the terminal at the higher potential acts as the drain
    if (vdb >= vsb) begin
      vhi = vdb; vlo = vsb; dir = 1;
    end else begin
      vhi = vsb; vlo = vdb; dir = -1;
    end
    vg1 = vgb - vt0 + sigma * vhi;
    g0  = sqrt(phi) + gamma / 2;
    // below vG' = -g0^2 the root has no value: the device is far off there
    vp  = vg1 - gamma * (sqrt(max(vg1 + g0 * g0, 1e-9)) - g0);
    xf  = (vp - vlo) / ut;
    xr  = (vp - vhi) / ut;
    lf  = lnexp(xf / 2);
    lr  = lnexp(xr / 2);
    vov = 2 * ut * lf;
    id  = nunit * k * (lf * lf - lr * lr) / (1 + theta * vov);
    I(d, s) <+ type * dir * id;
    I(g, s) <+ ddt(cgs * V(g, s));
    I(g, d) <+ ddt(cgd * V(g, d));
    I(g, b) <+ ddt(cgb * V(g, b));
    I(d, b) <+ ddt(cdb * V(d, b));
    I(s, b) <+ ddt(csb * V(s, b));
  end
endmodule
