* ramix power: quiescent power of the whole mixer with the LO running and no
* RF input, from a transient (a failed operating point would silently become
* a transient one: the post step reads the log). The IP's supply VDD feeds
* everything of the IP, LO buffers included; the bias reference and the LO
* come from the bench's own sources. The locked row draws 8 mismatch samples.
.include $ROOT/ip/ramix_core.spice
.include $ROOT/ip/ramix.spice
.include $ROOT/benches/board.spice
vdd VDD 0 {vdd}
vref REF 0 {vdd}
xlo LOP LON ramix_lo vlo={vdd}
xib REF IBIAS ramix_ibias
xrf P ramix_rfsrc pdbm=-300 f=403e6
xbd P RFIN SRC ramix_board
xdut RFIN SRC LOP LON OP ON IBIAS VDD 0 ramix
xns OP ON ramix_nextstage
.save i(vdd) v(VDD)
.tran 25p 1.3u 0.3u 25p
.control
set num_threads=1
run
linearize i(vdd) v(VDD)
wrdata power.wrdata i(vdd) v(VDD)
.endc
.end
