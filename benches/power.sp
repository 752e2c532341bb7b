* ramix power: quiescent power of the whole mixer with the LO running and no
* RF input, from a transient (a failed operating point would silently become
* a transient one: the post step reads the log). The IP's supply VDD feeds
* everything of the IP, LO buffers included; the bias reference and the LO
* come from the bench's own sources. The locked row draws 8 mismatch samples.
.include $ROOT/benches/harness.spice
* no RF: the source's EMF is 0 (-300 dBm), its 50 ohm stays
xb P OP ON LOP LON VDD REF ramix_bench pdbm=-300
.save i(vdd) v(VDD)
.tran 25p 1.3u 0.3u 25p
.control
set num_threads=1
run
linearize i(vdd) v(VDD)
wrdata power.wrdata i(vdd) v(VDD)
.endc
.end
