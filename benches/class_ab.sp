* ramix class_ab: average transconductor current at -15 dBm over idle, both
* from transients with the LO running, read in the board's Ls branch (a 0 V
* probe there; device probes vanish on extraction, DR-9). One copy of the
* whole mixer, two transients in one run, so that both see the same devices
* (one mismatch draw: the sign-off keeps a run's mismatch across alterparam
* and reset, and the ratio rests on the replica matching Mgm): idle (no RF)
* and loaded (-15 dBm at 403 MHz). The loaded window opens 1.5 us after the
* tone starts (> 4 Rb (Cc + Ct), DR-1); the idle one after 0.3 us, as the
* power bench's (no RF, no bias moves: against 1.5 us the ratio moved by
* 0.0001 at ss_hot and tt, signoff sim --samples 0, whole mixer extracted); the post step prints
* the drift of the gate's average over the window (DR-1), the lowest IF node
* and follower output, the lowest VDS of Mgm and of VDS - VDSsat, and the IF
* headroom line VGS,SF + VDSsat,sink of the idle run with the IF minimum's
* margin over it (DR-6). Only nets of the mixer are probed (the core's by
* their flat names, xcore_G), so the deck runs on the extracted mixer: VDSsat of Mgm and of the follower sink
* come from this run's own DC sweep of two nominal kit devices beside the
* mixer, after the two transients: Mgm's unit (one finger of 2.4 / 0.5 um)
* and the sink as drawn in ip/ramix_ifbuf.spice (12 / 1 um, 12 fingers),
* VDS = vdd/2, VSB = 0, VGS 0 to 2 V, written with their ID and the kit's
* BSIM4 vdsat (a device probe: these two are the deck's own instances, not
* extracted). The post step reads Mgm's at each instant's v(G) - v(SRC)
* (SRC sits within a few mV of ground, so the body effect is left out), the
* sink's at v(NB).
.include $ROOT/benches/harness.spice
* available power at 403 MHz, dBm; the control section sets it: idle, then
* -15 dBm
.param prf=-300
xb P OP ON LOP LON VDD REF ramix_bench pdbm={prf}
* The two nominal devices for VDSsat, on their own nets. mult=1e12 on the
* kit's instance divides only its mismatch sigma (the kit's subckt uses mult
* in the sigma and in nothing else): under a mismatch run they stay nominal
* devices and draw no sample of their own. Under mismatch the two headroom
* figures are therefore estimates from nominal devices; the current ratio is
* not. Junctions as drawn: Mgm's unit as the extraction gives each of its 20
* units (0.29 um diffusions, the kit's default nrd, nrs), the sink as in
* ip/ramix_ifbuf.spice
vqg QG 0 0
vqd QD 0 {vdd/2}
xqgm QD QG 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 mult=1e12
+ ad=0.696 as=0.696 pd=5.38 ps=5.38
xqsk QD QG 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=12 mult=1e12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06 nrd=0.024 nrs=0.024
.save i(v.xb.xbd.vls) v(xb.xd.xcore_G) v(xb.xd.IFP) v(xb.xd.IFN) v(OP) v(ON) v(xb.xd.xcore_D) v(xb.SRC) v(xb.xd.NB)
.save v(QG) @m.xqgm.msky130_fd_pr__nfet_01v8[id] @m.xqgm.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xqsk.msky130_fd_pr__nfet_01v8[id] @m.xqsk.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
* idle: the RF source's EMF is 0 (-300 dBm), its 50 ohm stays
tran 25p 1.3u 0.3u 25p
linearize i(v.xb.xbd.vls) v(xb.xd.IFP) v(OP) v(xb.xd.NB)
wrdata class_ab_idle.wrdata i(v.xb.xbd.vls) v(xb.xd.IFP) v(OP) v(xb.xd.NB)
* loaded: -15 dBm
alterparam prf=-15
reset
tran 25p 2.5u 1.5u 25p
linearize i(v.xb.xbd.vls) v(xb.xd.xcore_G) v(xb.xd.IFP) v(xb.xd.IFN) v(OP) v(ON) v(xb.xd.xcore_D) v(xb.SRC)
wrdata class_ab_loaded.wrdata i(v.xb.xbd.vls) v(xb.xd.xcore_G) v(xb.xd.IFP) v(xb.xd.IFN) v(OP) v(ON) v(xb.xd.xcore_D) v(xb.SRC)
* VDSsat: VGS of the two nominal devices 0 to 2 V (past the highest vdd), 5 mV
dc vqg 0 2 5m
wrdata class_ab_vdsat.wrdata v(QG) @m.xqgm.msky130_fd_pr__nfet_01v8[id] @m.xqgm.msky130_fd_pr__nfet_01v8[vdsat] @m.xqsk.msky130_fd_pr__nfet_01v8[id] @m.xqsk.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
