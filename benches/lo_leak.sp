* ramix lo_leak: LO power at the RF port, 393 MHz into the 50 ohm source with
* its EMF at 0, whole mixer on transistors, LO running (stretch row).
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
.save v(P)
.tran 25p 1.3u 0.3u 25p
.control
set num_threads=1
run
linearize v(P)
wrdata lo_leak.wrdata v(P)
.endc
.end
