* ramix_iq_core: the drawn core of the I/Q mode (layout/core_iq.py). The
* front end as ramix_core draws it (mirror, replica, transconductor, the
* same geometry from the same drawing function), the switching quad under
* the replica and the two IF load pairs, I (IFIP, IFIN) and Q (IFQP, IFQN).
* No wire-load C elements: LVS refuses ideal elements, and the extraction
* of the drawn I/Q mixer gives the wires' capacitance.
.subckt ramix_iq_core RFIN SRC LO0 LO90 LO180 LO270 IFIP IFQP IFIN IFQN IBIAS NB VDD VSS
xmir IBIAS NB IREP VDD VSS ramix_mirror
xrep IREP G VSS ramix_replica
xgm RFIN G SRC D VSS ramix_gm
* switching quad: D to IFIP (LO0), IFQP (LO90), IFIN (LO180), IFQN (LO270)
xq D LO0 LO90 LO180 LO270 IFIP IFQP IFIN IFQN VSS ramix_quad
* IF loads as ramix's, 2.1 kohm and 3.9 pF a node: a node takes the whole IQ
* for a quarter period and falls at (3/4) IQ / CL ~ 38 mV/ns, which the
* followers' 60 uA sink follows into the next stage's 1 pF (DR-19)
xldi IFIP IFIN VDD ramix_ifload
xldq IFQP IFQN VDD ramix_ifload
.ends ramix_iq_core
