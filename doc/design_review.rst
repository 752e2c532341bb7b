ramix: second review of the plan
================================

Cases from the second review of the plan (issue 4), each checked with the
shortest run that shows it, and kept here where it held for the plan. The
first review's findings and their tests are in doc/review.md.

Case 1: the switch pair, not the IF node, sets Mgm's drain
----------------------------------------------------------

The conducting switch runs in saturation, so the transconductor's drain D
sits at the LO high level less the switch's VGS at its current, whatever the
IF node does. At low supply and large input this, not the IF node, takes
Mgm towards triode; a model whose commutator puts D at the IF node less a
switch drop misses that compression, and only the model judges P1dB at
ss_cold.

Held. ``python -m ramix.gmid size`` (the switch as drawn, W = 8 um, body at
ground, gate at vdd, 200 uA): D = 0.84 V at tt, 0.62 V at ss_cold and
0.66 V at ss_hot, with the IF node near 1.6 V. The class_ab bench at
-15 dBm (whole run, schematic) shows Mgm's VDS falling to 0.21 V at ss_cold.

State: not built yet. The model is not written; the rule is in its pending
row (signoff/pending: ``model``): the commutator takes D as the lower of the
LO high level less VGS(iD) and the IF node less the triode drop, fitted from
a switch-pair run against current, IF voltage and LO high level. The
transistor P1dB sweep at ss_cold is built (``make p1db``, recorded in
doc/p1db.md): -13.7 dBm at ss_cold, -12.0 dBm at tt; the model's own figure
at ss_cold is to be compared with it once the model exists.
