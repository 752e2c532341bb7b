* ramix_iq iq_downconv: the I/Q mixer extracted from its layout downconverts a
* -40 dBm 403 MHz tone with the four-phase 393 MHz LO; the post step
* (python -m ramix.post_iq iq_downconv) prints each path's IF tone (if_i_mhz,
* if_q_mhz) and gain (gain_i_db, gain_q_db: the differential IF output over
* the RF port voltage). Window: the last 1 us of 1.2 us. The small tone
* moves no bias; what settles is the IF nodes from the operating point (the
* bench LO at its t = 0 levels: LO270's switch carries all of IQ) to their
* running level, RL CL ~ 8 ns, and the NB filter, ~ 10 ns: 0.2 us is 20
* time constants (irr, the same settling: 0.2 against 0.5 us moved neither
* the nominal IRR nor two mismatch samples' by more than 0.02 dB at tt).
.include $ROOT/benches/harness_iq.spice
xb P OIP OIN OQP OQN LOIP LOQP LOIN LOQN VDD REF ramix_iq_bench pdbm=-40
.save v(P) v(OIP) v(OIN) v(OQP) v(OQN)
.tran 25p 1.2u 0.2u 25p
.control
set num_threads=1
run
linearize v(P) v(OIP) v(OIN) v(OQP) v(OQN)
wrdata iq_downconv.wrdata v(P) v(OIP) v(OIN) v(OQP) v(OQN)
.endc
.end
