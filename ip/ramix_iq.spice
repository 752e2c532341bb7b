* ramix_iq: the I/Q mode of the mixer (architecture, "I/Q mode (ramix_iq),
* beyond the specification"). One class-AB transconductor (ramix_mirror,
* ramix_replica, ramix_gm as ramix has them) feeds a four-phase switching
* quad driven by 25 % pulses at 0, 90, 180 and 270 degrees (ramix_lo25 from
* the four bench phases), so one switch conducts at a time; two IF load
* pairs as ramix has them, I (IFIP, IFIN) and Q (IFQP, IFQN), and four IF
* followers. Not drawn yet: a schematic of transistor blocks.
.subckt ramix_iq RFIN SRC LOIP LOQP LOIN LOQN IFOUTIP IFOUTIN IFOUTQP IFOUTQN IBIAS VDD VSS
* front end, unchanged: bias mirror (NB for the followers' sinks, IREP for
* the replica), replica bias of Mgm on G, the transconductor into D
xmir IBIAS NB IREP VDD VSS ramix_mirror
xrep IREP G VSS ramix_replica
xgm RFIN G SRC D VSS ramix_gm
* 25 % LO: one NAND2 and inverter a phase, the opening phase on the same
* input of every gate (DR-20): LO0 (LOIP, LOQN), LO90 (LOQP, LOIP),
* LO180 (LOIN, LOQP), LO270 (LOQN, LOIN)
xlo LOIP LOQP LOIN LOQN LO0 LO90 LO180 LO270 VDD VSS ramix_lo25
* switching quad: D to IFIP (LO0), IFQP (LO90), IFIN (LO180), IFQN (LO270)
xq D LO0 LO90 LO180 LO270 IFIP IFQP IFIN IFQN VSS ramix_quad
* IF loads as ramix's, 2.1 kohm and 3.9 pF a node: a node takes the whole IQ
* for a quarter period and falls at (3/4) IQ / CL ~ 38 mV/ns, which the
* followers' 60 uA sink follows into the next stage's 1 pF (DR-19)
xldi IFIP IFIN VDD ramix_ifload
xldq IFQP IFQN VDD ramix_ifload
* four IF followers as ramix's, 60 uA each, sinks on NB
xbip IFIP IFOUTIP NB VDD VSS ramix_ifbuf
xbin IFIN IFOUTIN NB VDD VSS ramix_ifbuf
xbqp IFQP IFOUTQP NB VDD VSS ramix_ifbuf
xbqn IFQN IFOUTQN NB VDD VSS ramix_ifbuf
* Estimated wire loads of the front end until ramix_iq is drawn (design
* review DR-18): the C that signoff's extraction of the drawn ramix_core
* (`signoff extract signoff/core.toml ramix_core` on layout/core.py's GDS,
* build/extracted/ramix_core.spice) holds between the front end's nets,
* summed by net pair, rounded to 1 fF. Cex and Cc were sized with them in
* place (ramix_gm); without them this schematic's input loop resonates near 423 MHz at tt
* and S11 misses -8 dB at the low-C corners. They leave when the front end
* is drawn as one cell (ideal C fails LVS).
* G to SRC: extraction of ramix_core, 80.9 fF (DR-18 quotes 79 fF; 67 fF of
* it is metal4 over metal3 under Cex's top plate, DR-16)
cwgs G SRC 81f
* G to VSS: extraction of ramix_core, 36.3 fF
cwgv G VSS 36f
* RFIN to VSS: extraction of ramix_core, 125.2 fF
cwrv RFIN VSS 125f
* RFIN to G: extraction of ramix_core, 683.4 fF (most of it metal4 over
* metal3 under Cc's nine top plates, ~ 72 fF a unit, DR-16)
cwrg RFIN G 683f
* Estimated LO wires from each 25 % gate to its switch gate, ~ 50 um, 10 fF
* each: the estimate ramix's top carried for its LO buffer wires before it
* was drawn, and the load benches/lo25.sp sizes the gap between adjacent
* pulses with (design notes 26: without it a pulse pair overlaps 2 to 5 ps
* more)
cwl0 LO0 VSS 10f
cwl90 LO90 VSS 10f
cwl180 LO180 VSS 10f
cwl270 LO270 VSS 10f
.ends ramix_iq
