* ramix_iq irr: image rejection of the I/Q mixer extracted from its layout
* (design review DR-21). One copy of the mixer, two transients in one run,
* so that both see the same devices (one mismatch draw: the sign-off keeps a
* run's mismatch across alterparam and reset): the desired tone at 403 MHz
* (IF +10 MHz), then the image at 383 MHz (IF -10 MHz), both -40 dBm with the
* 393 MHz LO. The post step (python -m ramix.post_iq irr) takes the 10 MHz
* phasors of the differential I and Q outputs of each run and prints irr_db
* (each run over its own I phasor, the ideal combination I + j s Q with the
* pins' fixed sign s, ramix/post_iq.py PIN_SIGN), tilt_db (vgs over the port voltage, image over
* desired), port_irr_db (the port-referred ratio), gain_ratio_db and
* phase_error_deg (of the desired run). Each window is the last 1 us of
* 1.2 us: at -40 dBm no bias moves, the IF nodes settle from the operating
* point in ~ 8 ns (RL CL), as in iq_downconv; 0.2 against 0.5 us of settling
* gave 110.41 against 110.43 dB nominal and 45.103, 54.738 against 45.103,
* 54.738 dB on two mismatch samples at tt (signoff sim).
* RF frequency, set by the control section
.param frf=403e6
.include $ROOT/benches/harness_iq.spice
xb P OIP OIN OQP OQN LOIP LOQP LOIN LOQN VDD REF ramix_iq_bench pdbm=-40 f={frf}
.save v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.xcore_G) v(xb.SRC)
.control
set num_threads=1
* the desired tone, 403 MHz
tran 25p 1.2u 0.2u 25p
linearize v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.xcore_G) v(xb.SRC)
wrdata irr_desired.wrdata v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.xcore_G) v(xb.SRC)
* the image, 383 MHz
alterparam frf=383e6
reset
tran 25p 1.2u 0.2u 25p
linearize v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.xcore_G) v(xb.SRC)
wrdata irr_image.wrdata v(P) v(OIP) v(OIN) v(OQP) v(OQN) v(xb.xd.xcore_G) v(xb.SRC)
.endc
.end
