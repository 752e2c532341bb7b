* ramix lobuf: the LO buffers into the switching pair of the core (design
* review DR-7). Two copies of the whole mixer on the harness's bench, each on
* its own supply: one with the bench LO running (ramix_bench), one with the
* switch pair held (ramix_held, LOP high). Prints the 10-90 % rise and fall
* at the switch gate (LOPI, inside the IP) and the LO buffers' average supply
* current over 10 whole LO periods, taken as the running copy's supply
* current less the held copy's: the held buffers draw only leakage, and the
* rest of the mixer draws the same DC in both (Mgm's current goes through one
* switch or the other). The architecture's target is <= 120 ps at ss_cold.
.include $ROOT/ip/ramix_core.spice
.include $ROOT/ip/ramix.spice
.include $ROOT/benches/harness.spice
* each copy's own supply, at the corner's vdd; no RF (-300 dBm, 50 ohm)
vsa VSA 0 {vdd}
vsb VSB 0 {vdd}
xb P OP ON LOP LON VSA REF ramix_bench pdbm=-300
vrfh EMFH 0 0
rsh EMFH PH 50
xh PH OPH ONH VSB REF ramix_held lo=1
.save v(xb.xd.LOPI) i(vsa) i(vsb) v(VDD)
.tran 5p 140n 0 5p
.control
set num_threads=1
run
let tper = 1/393e6
let t0 = 100n
let t1 = 100n + 10*tper
let v10 = 0.1*v(VDD)[0]
let v90 = 0.9*v(VDD)[0]
meas tran lo_rise_s trig v(xb.xd.LOPI) val=$&v10 rise=30 targ v(xb.xd.LOPI) val=$&v90 rise=30
meas tran lo_fall_s trig v(xb.xd.LOPI) val=$&v90 fall=30 targ v(xb.xd.LOPI) val=$&v10 fall=30
meas tran isa avg i(vsa) from=$&t0 to=$&t1
meas tran isb avg i(vsb) from=$&t0 to=$&t1
let lo_rise_ps = lo_rise_s*1e12
let lo_fall_ps = lo_fall_s*1e12
let lobuf_ua = (isb - isa)*1e6
let rest_ua = -isb*1e6
print lo_rise_ps lo_fall_ps lobuf_ua rest_ua
.endc
.end
