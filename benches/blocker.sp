* ramix blocker: gain change of the desired -40 dBm tone at 403 MHz under a
* -22 dBm blocker at 413 MHz (design review DR-3). Three copies of the whole
* mixer on transistors in one run: the tone alone; with the blocker at phase 0;
* with it at phase 180 degrees. The post step averages the two with-blocker IF
* phasors, which cancels the 10 MHz second-order product of the two tones, and
* prints the magnitude of the change (gain_change_db) and that product apart
* (im2_dbc), and the same change at the core's IF nodes, ahead of the
* followers (gain_change_if_db). The window opens 1.5 us after the tones start: > 4 x the bias
* time constant Rb (Cc + Ct) ~ 0.37 us (DR-1).
* blocker level, dBm: -22 for the locked row; `make blocker-sweep` sets others
.param pblk=-22
.include $ROOT/ip/ramix_core.spice
.include $ROOT/ip/ramix.spice
.include $ROOT/benches/board.spice
vdd VDD 0 {vdd}
vref REF 0 {vdd}
xlo LOP LON ramix_lo vlo={vdd}
xib1 REF IBIAS1 ramix_ibias
xib2 REF IBIAS2 ramix_ibias
xib3 REF IBIAS3 ramix_ibias
* copy 1: desired tone alone
xrf1 P1 ramix_rfsrc pdbm=-40 f=403e6
xbd1 P1 RFIN1 SRC1 ramix_board
xd1 RFIN1 SRC1 LOP LON OP1 ON1 IBIAS1 VDD 0 ramix
xns1 OP1 ON1 ramix_nextstage
* copy 2: with the blocker at phase 0
xrf2 P2 ramix_rfsrc2 pdbm=-40 f=403e6 p2dbm={pblk} f2=413e6 ph2=0
xbd2 P2 RFIN2 SRC2 ramix_board
xd2 RFIN2 SRC2 LOP LON OP2 ON2 IBIAS2 VDD 0 ramix
xns2 OP2 ON2 ramix_nextstage
* copy 3: with the blocker at phase 180 degrees
xrf3 P3 ramix_rfsrc2 pdbm=-40 f=403e6 p2dbm={pblk} f2=413e6 ph2=180
xbd3 P3 RFIN3 SRC3 ramix_board
xd3 RFIN3 SRC3 LOP LON OP3 ON3 IBIAS3 VDD 0 ramix
xns3 OP3 ON3 ramix_nextstage
.save v(P1) v(OP1) v(ON1) v(P2) v(OP2) v(ON2) v(P3) v(OP3) v(ON3) v(xd1.IFP) v(xd1.IFN) v(xd2.IFP) v(xd2.IFN) v(xd3.IFP) v(xd3.IFN)
.tran 25p 2.5u 1.5u 25p
.control
set num_threads=1
run
linearize v(P1) v(OP1) v(ON1) v(P2) v(OP2) v(ON2) v(P3) v(OP3) v(ON3) v(xd1.IFP) v(xd1.IFN) v(xd2.IFP) v(xd2.IFN) v(xd3.IFP) v(xd3.IFN)
wrdata blocker.wrdata v(P1) v(OP1) v(ON1) v(P2) v(OP2) v(ON2) v(P3) v(OP3) v(ON3) v(xd1.IFP) v(xd1.IFN) v(xd2.IFP) v(xd2.IFN) v(xd3.IFP) v(xd3.IFN)
.endc
.end
