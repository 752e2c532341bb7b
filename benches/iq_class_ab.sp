* ramix_iq iq_class_ab: average transconductor current at -15 dBm over idle,
* both from transients with the four-phase LO running, read in the board's
* Ls branch (a 0 V probe there, DR-9). One copy of the I/Q mixer
* extracted from its layout, two transients in one run, so that both see the
* same devices (one mismatch draw: the sign-off keeps a run's mismatch
* across alterparam and reset, and the ratio rests on the replica matching
* Mgm): idle (no RF) and loaded (-15 dBm at 403 MHz). Each window is the
* last 1 us of its run. The loaded window opens 1.5 us after the tone
* starts (> 4 Rb (Cc + Ct) ~ 0.37 us, DR-1), as in benches/class_ab.sp; the
* idle one after 0.3 us, as in iq_power (no RF: only the IF nodes, ~ 8 ns,
* and the NB filter, ~ 10 ns, settle from the operating point); the post step (python -m ramix.post_iq iq_class_ab)
* prints current_ratio, the gate's drift over the window, the lowest IF node
* and the lowest IF output.
* available power at 403 MHz, dBm; the control section sets it: idle, then
* -15 dBm
.param prf=-300
.include $ROOT/benches/harness_iq.spice
xb P OIP OIN OQP OQN LOIP LOQP LOIN LOQN VDD REF ramix_iq_bench pdbm={prf}
.save i(v.xb.xbd.vls) v(xb.xd.xcore_G) v(xb.xd.IFIP) v(xb.xd.IFIN) v(xb.xd.IFQP) v(xb.xd.IFQN) v(OIP) v(OIN) v(OQP) v(OQN)
.control
set num_threads=1
* idle: the RF source's EMF is 0 (-300 dBm), its 50 ohm stays
tran 25p 1.3u 0.3u 25p
linearize i(v.xb.xbd.vls)
wrdata iq_class_ab_idle.wrdata i(v.xb.xbd.vls)
* loaded: -15 dBm
alterparam prf=-15
reset
tran 25p 2.5u 1.5u 25p
linearize i(v.xb.xbd.vls) v(xb.xd.xcore_G) v(xb.xd.IFIP) v(xb.xd.IFIN) v(xb.xd.IFQP) v(xb.xd.IFQN) v(OIP) v(OIN) v(OQP) v(OQN)
wrdata iq_class_ab_loaded.wrdata i(v.xb.xbd.vls) v(xb.xd.xcore_G) v(xb.xd.IFIP) v(xb.xd.IFIN) v(xb.xd.IFQP) v(xb.xd.IFQN) v(OIP) v(OIN) v(OQP) v(OQN)
.endc
.end
