* ramix lo_leak: LO power at the RF port, 393 MHz into the 50 ohm source with
* its EMF at 0, whole mixer on transistors, LO running (stretch row).
.include $ROOT/benches/harness.spice
* no RF: the source's EMF is 0 (-300 dBm), its 50 ohm stays
xb P OP ON LOP LON VDD REF ramix_bench pdbm=-300
.save v(P)
.tran 25p 1.3u 0.3u 25p
.control
set num_threads=1
run
linearize v(P)
wrdata lo_leak.wrdata v(P)
.endc
.end
