* ramix_iq lo25: the 25 % LO pulses at the switch gates of the I/Q mixer
* (extracted from its layout in the sign-off): ramix_lo25 from the
* four-phase bench LO (ramix_lo4, ideal in quadrature), each output's wire
* to its quad gate as drawn, the quad on Mgm's drain D with the front end
* biased and the IF loads and followers in place, so the gate load, the
* switches' Miller C and the wires' C are the drawn circuit's. No RF.
* Writes the four switch-gate waveforms (LO0, LO90, LO180, LO270, nets of
* the top) over the last LO periods; the post step (python -m ramix.pulses
* lo25) prints each pulse's width at mid-swing, the I against Q width
* difference, the worst gap between adjacent pulses, the 10-90 % edges at
* the gates and each rising edge against its ideal quarter-period position
* after LO0's (design review DR-7, DR-20; architecture, "The I/Q mixer
* drawn").
.include $ROOT/benches/harness_iq.spice
xb P OIP OIN OQP OQN LOIP LOQP LOIN LOQN VDD REF ramix_iq_bench pdbm=-300
.save v(xb.xd.LO0) v(xb.xd.LO90) v(xb.xd.LO180) v(xb.xd.LO270) v(VDD)
* 24 LO periods (61.07 ns): the IF loads settle (8 ns time constant) in the
* first 14; the post step reads the last 10. 1 ps steps for the edges
.tran 1p 61.07n 25n 1p
.control
set num_threads=1
run
linearize v(xb.xd.LO0) v(xb.xd.LO90) v(xb.xd.LO180) v(xb.xd.LO270) v(VDD)
wrdata lo25.wrdata v(xb.xd.LO0) v(xb.xd.LO90) v(xb.xd.LO180) v(xb.xd.LO270) v(VDD)
.endc
.end
