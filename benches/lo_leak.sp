* ramix lo_leak: LO power at the RF port, 393 MHz into the 50 ohm source with
* its EMF at 0, whole mixer on transistors, LO running (stretch row).
.include $ROOT/benches/harness.spice
* no RF: the source's EMF is 0 (-300 dBm), its 50 ohm stays
xb P OP ON LOP LON VDD REF ramix_bench pdbm=-300
.save v(P)
* step: 1/100 of the LO period (1 / (100 x 393 MHz)), so that the post
* step's window of the last 100 LO periods (0.254 us) holds whole periods on
* the sample grid; the LO starts at t = 0 and the window opens after 0.3 us
* (the IF nodes settle in ~ 8 ns; no RF, no bias moves). Against the 1 us
* window on a 25 ps step the worst of 8 samples at tt moved by 0.004 dB and
* every sample by 0.24 dB at most (signoff sim --corner tt, whole mixer
* extracted)
.tran 25.44529262p 0.55446u 0.3u 25.44529262p
.control
set num_threads=1
run
linearize v(P)
wrdata lo_leak.wrdata v(P)
.endc
.end
