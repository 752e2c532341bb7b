* ramix downconv: the whole mixer on transistors downconverts a -40 dBm 403 MHz
* tone with the 393 MHz LO; the post step prints if_mhz and gain_db
.include $ROOT/ip/ramix_core.spice
.include $ROOT/ip/ramix.spice
.include $ROOT/benches/board.spice
vdd VDD 0 {vdd}
vref REF 0 {vdd}
xrf RFPORT ramix_rfsrc pdbm=-40 f=403e6
xbd RFPORT RFIN SRC ramix_board
xlo LOP LON ramix_lo vlo={vdd}
xib REF IBIAS ramix_ibias
xdut RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD 0 ramix
xns IFOUTP IFOUTN ramix_nextstage
.save v(RFPORT) v(IFOUTP) v(IFOUTN)
.tran 25p 1.5u 0.5u 25p
.control
set num_threads=1
run
linearize v(RFPORT) v(IFOUTP) v(IFOUTN)
wrdata downconv.wrdata v(RFPORT) v(IFOUTP) v(IFOUTN)
.endc
.end
