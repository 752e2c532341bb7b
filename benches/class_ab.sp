* ramix class_ab: average transconductor current at -15 dBm over idle, both
* from transients with the LO running, read in the board's Ls branch (a 0 V
* probe there; device probes vanish on extraction, DR-9). Two copies of the
* whole mixer: idle (no RF) and loaded (-15 dBm at 403 MHz). The window opens
* 1.5 us after the tone starts (> 4 Rb (Cc + Ct), DR-1); the post step prints
* the drift of the gate's average over the window (DR-1), the lowest IF node
* and follower output, the lowest VDS of Mgm and of VDS - VDSsat, and the IF
* headroom line VGS,SF + VDSsat,sink of the idle copy with the IF minimum's
* margin over it (DR-6). Mgm's VDSsat comes from a copy of Mgm outside the IP
* (xmsh, the size of ramix_gm's Mgm), held at the loaded copy's own VGS, VDS
* and VBS through B sources: a device probe inside the core vanishes when the
* core is extracted (DR-9), this one does not.
.include $ROOT/ip/ramix_core.spice
.include $ROOT/ip/ramix.spice
.include $ROOT/benches/board.spice
vdd VDD 0 {vdd}
vref REF 0 {vdd}
xlo LOP LON ramix_lo vlo={vdd}
xib1 REF IBIAS1 ramix_ibias
xib2 REF IBIAS2 ramix_ibias
* idle copy: the RF source's EMF is 0 (-300 dBm), its 50 ohm stays
xrf1 P1 ramix_rfsrc pdbm=-300 f=403e6
xbd1 P1 RFIN1 SRC1 ramix_board
xd1 RFIN1 SRC1 LOP LON OP1 ON1 IBIAS1 VDD 0 ramix
xns1 OP1 ON1 ramix_nextstage
* loaded copy: -15 dBm
xrf2 P2 ramix_rfsrc pdbm=-15 f=403e6
xbd2 P2 RFIN2 SRC2 ramix_board
xd2 RFIN2 SRC2 LOP LON OP2 ON2 IBIAS2 VDD 0 ramix
xns2 OP2 ON2 ramix_nextstage
* Mgm's shadow for its VDSsat: source at 0, gate, drain and body at Mgm's
* VGS, VDS and VBS (Mgm's body is VSS, its source SRC)
bgsh GSH 0 v=v(xd2.xcore.G)-v(SRC2)
bdsh DSH 0 v=v(xd2.xcore.D)-v(SRC2)
bbsh BSH 0 v=-v(SRC2)
xmsh DSH GSH 0 BSH sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=20
+ ad=6.96 as=7.66 pd=55.8 ps=61.38 nrd=0.006 nrs=0.006
.save i(v.xbd1.vls) i(v.xbd2.vls) v(xd2.xcore.G) v(xd2.IFP) v(xd2.IFN) v(OP2) v(ON2) v(xd2.xcore.D) v(SRC2) @m.xmsh.msky130_fd_pr__nfet_01v8[vdsat] v(xd1.IFP) v(OP1) @m.xd1.xbp.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
.tran 25p 2.5u 1.5u 25p
.control
set num_threads=1
run
linearize i(v.xbd1.vls) i(v.xbd2.vls) v(xd2.xcore.G) v(xd2.IFP) v(xd2.IFN) v(OP2) v(ON2) v(xd2.xcore.D) v(SRC2) @m.xmsh.msky130_fd_pr__nfet_01v8[vdsat] v(xd1.IFP) v(OP1) @m.xd1.xbp.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
wrdata class_ab.wrdata i(v.xbd1.vls) i(v.xbd2.vls) v(xd2.xcore.G) v(xd2.IFP) v(xd2.IFN) v(OP2) v(ON2) v(xd2.xcore.D) v(SRC2) @m.xmsh.msky130_fd_pr__nfet_01v8[vdsat] v(xd1.IFP) v(OP1) @m.xd1.xbp.xmsk.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
