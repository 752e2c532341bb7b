* Generates tests/cases/two_tones.wrdata (run: cd tests/cases && ngspice -b two_tones.sp)
* Reference waveform for tests/test_spectrum.py: two sine sources on the 1 MHz grid.
* v(a) = 0.1 + 0.3 sin(2 pi 10M t + 30 deg)   -> IF-like line, phasor 0.3 at -60 deg
* v(b) = 0.05 sin(2 pi 403M t - 45 deg)        -> RF-like line, phasor 0.05 at -135 deg
va a 0 sin(0.1 0.3 10e6 0 0 30)
vb b 0 sin(0 0.05 403e6 0 0 -45)
* load resistors only give each node a DC path
ra a 0 1k
rb b 0 1k
* 25 ps max step as in the mixer benches; 1 ns output step keeps the file
* near 65 kB (fs = 1 GHz, 403 MHz stays below Nyquist); 1 us = whole periods
.tran 1n 1u 0 25p
.control
run
linearize v(a) v(b)
wrdata two_tones.wrdata v(a) v(b)
.endc
.end
