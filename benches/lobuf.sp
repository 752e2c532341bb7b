* ramix lobuf: the LO buffers into the switching pair of the core, with their
* own supply so that their current is read apart (design review DR-7). The
* core and the followers are instantiated as in ip/ramix.spice, with the same
* estimated wire loads on the LO lines; only the LO buffers' supply differs.
* Prints the 10-90 % rise and fall at the switch gate (LOPI) and the buffers'
* average supply current over 10 whole LO periods. The architecture's target
* is <= 120 ps at ss_cold.
.include $ROOT/ip/ramix_core.spice
.include $ROOT/benches/board.spice
vdd VDD 0 {vdd}
vlb VLB 0 {vdd}
vref REF 0 {vdd}
xlo LOP LON ramix_lo vlo={vdd}
xib REF IBIAS ramix_ibias
xrf P ramix_rfsrc pdbm=-300 f=403e6
xbd P RFIN SRC ramix_board
xcore RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD 0 ramix_core
xlbp LOP LOPI VLB 0 ramix_lobuf
xlbn LON LONI VLB 0 ramix_lobuf
xbp IFP OP NB VDD 0 ramix_ifbuf
xbn IFN ON NB VDD 0 ramix_ifbuf
xns OP ON ramix_nextstage
* wire loads of ip/ramix.spice
cwlp LOPI 0 10f
cwln LONI 0 10f
cwip IFP 0 8f
cwin IFN 0 8f
.tran 5p 140n 0 5p
.control
set num_threads=1
run
let tper = 1/393e6
let t0 = 100n
let t1 = 100n + 10*tper
let v10 = 0.1*v(VDD)[0]
let v90 = 0.9*v(VDD)[0]
meas tran lo_rise_s trig v(LOPI) val=$&v10 rise=30 targ v(LOPI) val=$&v90 rise=30
meas tran lo_fall_s trig v(LOPI) val=$&v90 fall=30 targ v(LOPI) val=$&v10 fall=30
meas tran ilb avg i(vlb) from=$&t0 to=$&t1
meas tran ivdd avg i(vdd) from=$&t0 to=$&t1
let lo_rise_ps = lo_rise_s*1e12
let lo_fall_ps = lo_fall_s*1e12
let lobuf_ua = -ilb*1e6
let core_ua = -ivdd*1e6
print lo_rise_ps lo_fall_ps lobuf_ua core_ua
.endc
.end
