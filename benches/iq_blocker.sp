* ramix_iq iq_blocker: gain change of the desired -40 dBm tone at 403 MHz
* under a -22 dBm blocker at 413 MHz (design review DR-3), each path, on the
* I/Q mixer extracted from its layout. One copy of the mixer, three transients
* in one run, so that all three see the same devices (one mismatch draw):
* the tone alone; with the blocker at phase 0; at phase 180 degrees. The
* post step (python -m ramix.post_iq iq_blocker) averages the two
* with-blocker IF phasors of each path (which cancels the 10 MHz
* second-order product) and prints the larger change of the two paths
* (gain_change_db), and, for DR-19, the steepest fall of any IF node over a
* quarter LO period times the next stage's 1 pF, the worst of the three runs
* (fall_rate_ua; fall_rate_alone_ua with the tone alone), against the least mean
* drain current of the four follower sinks (sink_ua). Device probes vanish
* on extraction (the extracted mixer's devices carry Magic's names), so each
* sink's current is read from a nominal copy of the sink beside the mixer
* (ip/ramix_ifbuf.spice's xmsk, mult=1e12: no mismatch draw of its own),
* its gate at the run's v(NB) and its drain at the run's output voltage,
* each through a VCVS: an estimate of the drawn sink's current, exact on
* the nominal circuit but for the extracted sink's junctions. Each window is the last 1 us of its run (the
* shortest coherent window on the 1 MHz grid). With the blocker the window
* opens 1.5 us after the tones start, 4 x the bias time constant
* Rb (Cc + Ct) ~ 0.37 us, as design review DR-1 asks of every large-signal
* bench (at 1 us, 2.7 x, gain_change_db moved by 0.0002 dB at most at ss_hot
* and ff_cold, signoff sim --samples 0). The -40 dBm tone alone moves no bias: its
* window opens after 0.2 us, as in iq_downconv (the IF nodes settle from the
* operating point in ~ 8 ns).
.param pblk=-22
* set by the control section: the blocker off (-300 dB on its level) or on,
* and its phase in degrees
.param pbon=-300 phblk=0
.include $ROOT/benches/harness_iq.spice
xb P OIP OIN OQP OQN LOIP LOQP LOIN LOQN VDD REF ramix_iq_bench pdbm=-40 p2dbm={pblk+pbon} f2=413e6 ph2={phblk}
.save v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.IFIP) v(xb.xd.IFIN) v(xb.xd.IFQP) v(xb.xd.IFQN)
* the four nominal sink copies (gate NB, drain at each output)
esg SG 0 xb.xd.NB 0 1
esip SIP 0 OIP 0 1
esin SIN 0 OIN 0 1
esqp SQP 0 OQP 0 1
esqn SQN 0 OQN 0 1
xskip SIP SG 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=12 mult=1e12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06 nrd=0.024 nrs=0.024
xskin SIN SG 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=12 mult=1e12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06 nrd=0.024 nrs=0.024
xskqp SQP SG 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=12 mult=1e12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06 nrd=0.024 nrs=0.024
xskqn SQN SG 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=12 mult=1e12
+ ad=1.74 as=2.03 pd=15.48 ps=18.06 nrd=0.024 nrs=0.024
.save @m.xskip.msky130_fd_pr__nfet_01v8[id] @m.xskin.msky130_fd_pr__nfet_01v8[id]
.save @m.xskqp.msky130_fd_pr__nfet_01v8[id] @m.xskqn.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
* the desired tone alone
tran 25p 1.2u 0.2u 25p
linearize v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.IFIP) v(xb.xd.IFIN) v(xb.xd.IFQP) v(xb.xd.IFQN) @m.xskip.msky130_fd_pr__nfet_01v8[id] @m.xskin.msky130_fd_pr__nfet_01v8[id] @m.xskqp.msky130_fd_pr__nfet_01v8[id] @m.xskqn.msky130_fd_pr__nfet_01v8[id]
wrdata iq_blocker_alone.wrdata v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.IFIP) v(xb.xd.IFIN) v(xb.xd.IFQP) v(xb.xd.IFQN) @m.xskip.msky130_fd_pr__nfet_01v8[id] @m.xskin.msky130_fd_pr__nfet_01v8[id] @m.xskqp.msky130_fd_pr__nfet_01v8[id] @m.xskqn.msky130_fd_pr__nfet_01v8[id]
* with the blocker at phase 0
alterparam pbon=0
reset
tran 25p 2.5u 1.5u 25p
linearize v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.IFIP) v(xb.xd.IFIN) v(xb.xd.IFQP) v(xb.xd.IFQN) @m.xskip.msky130_fd_pr__nfet_01v8[id] @m.xskin.msky130_fd_pr__nfet_01v8[id] @m.xskqp.msky130_fd_pr__nfet_01v8[id] @m.xskqn.msky130_fd_pr__nfet_01v8[id]
wrdata iq_blocker_ph0.wrdata v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.IFIP) v(xb.xd.IFIN) v(xb.xd.IFQP) v(xb.xd.IFQN) @m.xskip.msky130_fd_pr__nfet_01v8[id] @m.xskin.msky130_fd_pr__nfet_01v8[id] @m.xskqp.msky130_fd_pr__nfet_01v8[id] @m.xskqn.msky130_fd_pr__nfet_01v8[id]
* with the blocker at phase 180 degrees
alterparam phblk=180
reset
tran 25p 2.5u 1.5u 25p
linearize v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.IFIP) v(xb.xd.IFIN) v(xb.xd.IFQP) v(xb.xd.IFQN) @m.xskip.msky130_fd_pr__nfet_01v8[id] @m.xskin.msky130_fd_pr__nfet_01v8[id] @m.xskqp.msky130_fd_pr__nfet_01v8[id] @m.xskqn.msky130_fd_pr__nfet_01v8[id]
wrdata iq_blocker_ph180.wrdata v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.IFIP) v(xb.xd.IFIN) v(xb.xd.IFQP) v(xb.xd.IFQN) @m.xskip.msky130_fd_pr__nfet_01v8[id] @m.xskin.msky130_fd_pr__nfet_01v8[id] @m.xskqp.msky130_fd_pr__nfet_01v8[id] @m.xskqn.msky130_fd_pr__nfet_01v8[id]
.endc
.end
