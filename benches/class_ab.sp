* ramix class_ab: average transconductor current at -15 dBm over idle, both
* from transients with the LO running, read in the board's Ls branch (a 0 V
* probe there; device probes vanish on extraction, DR-9). Two copies of the
* whole mixer: idle (no RF) and loaded (-15 dBm at 403 MHz). The window opens
* 1.5 us after the tone starts (> 4 Rb (Cc + Ct), DR-1); the post step prints
* the drift of the gate's average over the window (DR-1), the lowest IF node
* and follower output, the lowest VDS of Mgm and of VDS - VDSsat, and the IF
* headroom line VGS,SF + VDSsat,sink of the idle copy with the IF minimum's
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
* idle copy: the RF source's EMF is 0 (-300 dBm), its 50 ohm stays
xb1 P1 OP1 ON1 LOP LON VDD REF ramix_bench pdbm=-300
* loaded copy: -15 dBm
xb2 P2 OP2 ON2 LOP LON VDD REF ramix_bench pdbm=-15
.save i(v.xb1.xbd.vls) i(v.xb2.xbd.vls) v(xb2.xd.xcore.G) v(xb2.xd.IFP) v(xb2.xd.IFN) v(OP2) v(ON2) v(xb2.xd.xcore.D) v(xb2.SRC) v(xb1.xd.IFP) v(OP1) v(xb1.xd.NB)
.tran 25p 2.5u 1.5u 25p
.control
set num_threads=1
run
linearize i(v.xb1.xbd.vls) i(v.xb2.xbd.vls) v(xb2.xd.xcore.G) v(xb2.xd.IFP) v(xb2.xd.IFN) v(OP2) v(ON2) v(xb2.xd.xcore.D) v(xb2.SRC) v(xb1.xd.IFP) v(OP1) v(xb1.xd.NB)
wrdata class_ab.wrdata i(v.xb1.xbd.vls) i(v.xb2.xbd.vls) v(xb2.xd.xcore.G) v(xb2.xd.IFP) v(xb2.xd.IFN) v(OP2) v(ON2) v(xb2.xd.xcore.D) v(xb2.SRC) v(xb1.xd.IFP) v(OP1) v(xb1.xd.NB)
.endc
.end
