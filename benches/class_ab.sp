* ramix class_ab: average transconductor current at -15 dBm over idle, both
* from transients with the LO running, read in the board's Ls branch (a 0 V
* probe there; device probes vanish on extraction, DR-9). One copy of the
* whole mixer, two transients in one run, so that both see the same devices
* (one mismatch draw: the sign-off keeps a run's mismatch across alterparam
* and reset, and the ratio rests on the replica matching Mgm): idle (no RF)
* and loaded (-15 dBm at 403 MHz). The window opens 1.5 us after the tone
* starts (> 4 Rb (Cc + Ct), DR-1); the post step prints
* the drift of the gate's average over the window (DR-1), the lowest IF node
* and follower output, the lowest VDS of Mgm and of VDS - VDSsat, and the IF
* headroom line VGS,SF + VDSsat,sink of the idle run with the IF minimum's
* margin over it (DR-6). Only nets are probed, so the deck runs unchanged on
* the extracted core: VDSsat of Mgm and of the follower sink come from the
* gm/ID tables of the run's corner (build/gmid/CORNER, `make tables`), Mgm's
* at each instant's v(G) - v(SRC) (L = 0.5 um table, VSB = 0: SRC sits within
* a few mV of ground, so the body effect is left out), the sink's at v(NB)
* (L = 1 um table). The tables are of nominal devices: under mismatch these
* two headroom figures are estimates, the current ratio is not.
.include $ROOT/ip/ramix_core.spice
.include $ROOT/ip/ramix.spice
.include $ROOT/benches/harness.spice
* available power at 403 MHz, dBm; the control section sets it: idle, then
* -15 dBm
.param prf=-300
xb P OP ON LOP LON VDD REF ramix_bench pdbm={prf}
.save i(v.xb.xbd.vls) v(xb.xd.xcore.G) v(xb.xd.IFP) v(xb.xd.IFN) v(OP) v(ON) v(xb.xd.xcore.D) v(xb.SRC) v(xb.xd.NB)
.control
set num_threads=1
* idle: the RF source's EMF is 0 (-300 dBm), its 50 ohm stays
tran 25p 2.5u 1.5u 25p
linearize i(v.xb.xbd.vls) v(xb.xd.IFP) v(OP) v(xb.xd.NB)
wrdata class_ab_idle.wrdata i(v.xb.xbd.vls) v(xb.xd.IFP) v(OP) v(xb.xd.NB)
* loaded: -15 dBm
alterparam prf=-15
reset
tran 25p 2.5u 1.5u 25p
linearize i(v.xb.xbd.vls) v(xb.xd.xcore.G) v(xb.xd.IFP) v(xb.xd.IFN) v(OP) v(ON) v(xb.xd.xcore.D) v(xb.SRC)
wrdata class_ab_loaded.wrdata i(v.xb.xbd.vls) v(xb.xd.xcore.G) v(xb.xd.IFP) v(xb.xd.IFN) v(OP) v(ON) v(xb.xd.xcore.D) v(xb.SRC)
.endc
.end
