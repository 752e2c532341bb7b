* ramix_iq: the I/Q mode of the mixer (architecture, "I/Q mode (ramix_iq),
* beyond the specification"), drawn (layout/top_iq.py). One class-AB
* transconductor (ramix_mirror, ramix_replica, ramix_gm as ramix has them)
* feeds a four-phase switching quad driven by 25 % pulses at 0, 90, 180 and
* 270 degrees (ramix_lo25 from the four bench phases), so one switch
* conducts at a time; two IF load pairs as ramix has them, I (IFIP, IFIN)
* and Q (IFQP, IFQN), inside ramix_iq_core; four IF followers. No wire-load
* C elements: LVS refuses ideal elements, and the extraction of the drawn
* top gives the wires.
.subckt ramix_iq RFIN SRC LOIP LOQP LOIN LOQN IFOUTIP IFOUTIN IFOUTQP IFOUTQN IBIAS VDD VSS
* the core: front end, quad (D to IFIP on LO0, IFQP on LO90, IFIN on LO180,
* IFQN on LO270) and the two load pairs
xcore RFIN SRC LO0 LO90 LO180 LO270 IFIP IFQP IFIN IFQN IBIAS NB VDD VSS ramix_iq_core
* 25 % LO: one NAND2 and inverter a phase, the opening phase on the same
* input of every gate (DR-20): LO0 (LOIP, LOQN), LO90 (LOQP, LOIP),
* LO180 (LOIN, LOQP), LO270 (LOQN, LOIN)
xlo LOIP LOQP LOIN LOQN LO0 LO90 LO180 LO270 VDD VSS ramix_lo25
* four IF followers as ramix's, 60 uA each, sinks on NB
xbip IFIP IFOUTIP NB VDD VSS ramix_ifbuf
xbin IFIN IFOUTIN NB VDD VSS ramix_ifbuf
xbqp IFQP IFOUTQP NB VDD VSS ramix_ifbuf
xbqn IFQN IFOUTQN NB VDD VSS ramix_ifbuf
.ends ramix_iq
