* ramix_iq iq_power: quiescent power of the I/Q mixer extracted from
* its layout with the four-phase LO running and no RF input, from a
* transient (a failed operating point would silently become a transient
* one: the post step reads the log). The IP's supply VDD feeds everything of
* the IP, the 25 % LO gates included; the bias reference and the LO come from
* the bench's own sources. The row draws 8 mismatch samples at tt. Window:
* the last 1 us of 1.3 us; with no RF only the IF nodes (~ 8 ns) and the NB
* filter (~ 10 ns) settle from the operating point, as in benches/power.sp.
.include $ROOT/benches/harness_iq.spice
* no RF: the source's EMF is 0 (-300 dBm), its 50 ohm stays
xb P OIP OIN OQP OQN LOIP LOQP LOIN LOQN VDD REF ramix_iq_bench pdbm=-300
.save i(vdd) v(VDD)
.tran 25p 1.3u 0.3u 25p
.control
set num_threads=1
run
linearize i(vdd) v(VDD)
* the columns of benches/power.sp, so that ramix's own post step reads them
wrdata power.wrdata i(vdd) v(VDD)
.endc
.end
