* ramix lo25: the I/Q mode's 25 % LO generator (ramix_lo25) from the
* four-phase bench LO (ramix_lo4), into the switching quad (ramix_quad) as
* ramix_iq wires them. D is held by 200 uA (Mgm's IQ) and the IF nodes by
* two ramix_ifload pairs, so the switches' gate load and their Miller C are
* the circuit's. The LO generator has its own supply VLO, at the corner's
* vdd as the IF loads' VDD. Writes the four switch-gate waveforms and VLO's
* current over the last LO periods; the post step (python -m ramix.pulses
* lo25) prints each pulse's width at mid-swing, the I against Q width
* difference, the worst gap between adjacent pulses, the 10-90 % edges at
* the gates and the generator's supply current (design review DR-7, DR-20).
.include $ROOT/benches/board.spice
vlo VLO 0 {vdd}
vdd VDD 0 {vdd}
xlo4 LOIP LOQP LOIN LOQN ramix_lo4 vlo={vdd}
xlo LOIP LOQP LOIN LOQN LO0 LO90 LO180 LO270 VLO 0 ramix_lo25
* estimated wire from the generator to each switch gate, as ramix's LO
* buffer wires before its top was drawn (~ 50 um, 10 fF each)
cw0 LO0 0 10f
cw90 LO90 0 10f
cw180 LO180 0 10f
cw270 LO270 0 10f
xq D LO0 LO90 LO180 LO270 IFIP IFQP IFIN IFQN 0 ramix_quad
* D: Mgm's quiescent current as an ideal sink, beside an estimate of Mgm's
* drain C (junction 6.96 um2 and 55.8 um of ramix_gm's xmgm, and its
* gate-drain overlap, ~ 30 fF)
id D 0 200u
cd D 0 30f
* IF nodes at ~ vdd - (IQ / 4) 2.1 kohm through the I and Q load pairs
xldi IFIP IFIN VDD ramix_ifload
xldq IFQP IFQN VDD ramix_ifload
.save v(LO0) v(LO90) v(LO180) v(LO270) i(vlo) v(VLO)
* 24 LO periods (61.07 ns): the IF loads settle (8 ns time constant) in the
* first 14; the post step reads the last 10. 1 ps steps for the edges
.tran 1p 61.07n 25n 1p
.control
set num_threads=1
run
linearize v(LO0) v(LO90) v(LO180) v(LO270) i(vlo) v(VLO)
wrdata lo25.wrdata v(LO0) v(LO90) v(LO180) v(LO270) i(vlo) v(VLO)
.endc
.end
