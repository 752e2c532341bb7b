* ramix_iq iq_skew: image rejection of the drawn I/Q mixer against the
* integrator's LO, which the bench's ideal four phases do not show. As
* benches/irr.sp (one copy of the mixer, the desired tone at 403 MHz, then
* the image at 383 MHz, each -40 dBm; the same post step, python -m
* ramix.post_iq irr), but the mixer's LO comes from this deck's own
* four-phase source (ramix_lo4 of benches/board.spice) with the Q phases
* delayed by tskq (a quadrature skew: 7 ps is about 1 degree at 393 MHz)
* and their duty set by dutyq (LOQP high for dutyq of the period, LOQN its
* complement). Each 25 % pulse is the overlap of two 50 % phases, so a skew
* or a Q duty error moves the pulses' widths and positions (architecture,
* "The I/Q mixer drawn"). `make iq-skew` sets them with --at: tskq_ps in
* ps, dutyq_pct in percent.
.param tskq_ps=0 dutyq_pct=50
* RF frequency, set by the control section
.param frf=403e6
.include $ROOT/benches/harness_iq.spice
* the deck's own LO (the harness's ideal one, xlo, drives nets left unused)
xlos SLOIP SLOQP SLOIN SLOQN ramix_lo4 vlo={vdd} tskq={tskq_ps*1e-12} dutyq={dutyq_pct/100}
xb P OIP OIN OQP OQN SLOIP SLOQP SLOIN SLOQN VDD REF ramix_iq_bench pdbm=-40 f={frf}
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
