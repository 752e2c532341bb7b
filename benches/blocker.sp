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
.include $ROOT/benches/harness.spice
* copy 1: desired tone alone
xb1 P1 OP1 ON1 LOP LON VDD REF ramix_bench pdbm=-40
* copy 2: with the blocker at phase 0
xb2 P2 OP2 ON2 LOP LON VDD REF ramix_bench pdbm=-40 p2dbm={pblk} f2=413e6 ph2=0
* copy 3: with the blocker at phase 180 degrees
xb3 P3 OP3 ON3 LOP LON VDD REF ramix_bench pdbm=-40 p2dbm={pblk} f2=413e6 ph2=180
.save v(P1) v(OP1) v(ON1) v(P2) v(OP2) v(ON2) v(P3) v(OP3) v(ON3) v(xb1.xd.IFP) v(xb1.xd.IFN) v(xb2.xd.IFP) v(xb2.xd.IFN) v(xb3.xd.IFP) v(xb3.xd.IFN)
.tran 25p 2.5u 1.5u 25p
.control
set num_threads=1
run
linearize v(P1) v(OP1) v(ON1) v(P2) v(OP2) v(ON2) v(P3) v(OP3) v(ON3) v(xb1.xd.IFP) v(xb1.xd.IFN) v(xb2.xd.IFP) v(xb2.xd.IFN) v(xb3.xd.IFP) v(xb3.xd.IFN)
wrdata blocker.wrdata v(P1) v(OP1) v(ON1) v(P2) v(OP2) v(ON2) v(P3) v(OP3) v(ON3) v(xb1.xd.IFP) v(xb1.xd.IFN) v(xb2.xd.IFP) v(xb2.xd.IFN) v(xb3.xd.IFP) v(xb3.xd.IFN)
.endc
.end
