* ramix blocker: gain change of the desired -40 dBm tone at 403 MHz under a
* -22 dBm blocker at 413 MHz (design review DR-3). One copy of the whole
* mixer on transistors, three transients in one run, so that all three see
* the same devices (one mismatch draw: the sign-off keeps a run's mismatch
* across alterparam and reset): the tone alone; with the blocker at phase 0;
* with it at phase 180 degrees. The post step averages the two with-blocker
* IF phasors, which cancels the 10 MHz second-order product of the two tones,
* and prints the magnitude of the change (gain_change_db) and that product
* apart (im2_dbc), and the same change at the core's IF nodes, ahead of the
* followers (gain_change_if_db). With the blocker the window opens 1.5 us
* after the tones start: > 4 x the bias time constant Rb (Cc + Ct) ~ 0.37 us
* (DR-1). The -40 dBm tone alone is no large signal and moves no bias: its
* window opens after 0.2 us (the IF nodes settle in ~ 8 ns, NB in ~ 10 ns):
* against 1.5 us, gain_change_db moved by 0.0003 dB at ss_hot and less at
* ff_cold (signoff sim, --samples 0, whole mixer extracted).
* blocker level, dBm: -22 for the locked row; `make blocker-sweep` sets others
.param pblk=-22
* set by the control section: the blocker off (-300 dB on its level) or on,
* and its phase in degrees
.param pbon=-300 phblk=0
.include $ROOT/benches/harness.spice
xb P OP ON LOP LON VDD REF ramix_bench pdbm=-40 p2dbm={pblk+pbon} f2=413e6 ph2={phblk}
.save v(P) v(OP) v(ON) v(xb.xd.IFP) v(xb.xd.IFN)
.control
set num_threads=1
* the desired tone alone
tran 25p 1.2u 0.2u 25p
linearize v(P) v(OP) v(ON) v(xb.xd.IFP) v(xb.xd.IFN)
wrdata blocker_alone.wrdata v(P) v(OP) v(ON) v(xb.xd.IFP) v(xb.xd.IFN)
* with the blocker at phase 0
alterparam pbon=0
reset
tran 25p 2.5u 1.5u 25p
linearize v(P) v(OP) v(ON) v(xb.xd.IFP) v(xb.xd.IFN)
wrdata blocker_ph0.wrdata v(P) v(OP) v(ON) v(xb.xd.IFP) v(xb.xd.IFN)
* with the blocker at phase 180 degrees
alterparam phblk=180
reset
tran 25p 2.5u 1.5u 25p
linearize v(P) v(OP) v(ON) v(xb.xd.IFP) v(xb.xd.IFN)
wrdata blocker_ph180.wrdata v(P) v(OP) v(ON) v(xb.xd.IFP) v(xb.xd.IFN)
.endc
.end
