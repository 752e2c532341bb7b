* ramix lobuf: the LO buffers into the switching pair of the core (design
* review DR-7). Two copies of the whole mixer on the harness's bench, each on
* its own supply: one with the bench LO running (ramix_bench), one with the
* switch pair held (ramix_held, LOP high). Prints the 10-90 % rise and fall
* at the switch gate (LOPI, inside the IP) and the LO buffers' average supply
* current over 10 whole LO periods, taken as the running copy's supply
* current less the held copy's: the held buffers draw only leakage, and the
* rest of the mixer draws the same DC in both (Mgm's current goes through one
* switch or the other). The architecture's target is <= 120 ps at ss_cold.
* The skew of the two phases at the switch gates (the architecture's budget:
* 2 ps, extracted, nominal): each buffer's delay from its input's mid-swing
* crossing (LOP, LON) to its gate's (LOPI, LONI), rising and falling, and
* the N path's delay less the P path's for the same edge: what the two
* buffers and their wires differ by. Apart from it, the crossing of the two
* gates (LONI's fall less LOPI's rise on the same bench LO edge, and LONI's
* rise less LOPI's fall), which each buffer's own rise-fall delay
* difference sets.
.include $ROOT/benches/harness.spice
* each copy's own supply, at the corner's vdd; no RF (-300 dBm, 50 ohm)
vsa VSA 0 {vdd}
vsb VSB 0 {vdd}
xb P OP ON LOP LON VSA REF ramix_bench pdbm=-300
vrfh EMFH 0 0
rsh EMFH PH 50
xh PH OPH ONH VSB REF ramix_held lo=1
.save v(LOP) v(LON) v(xb.xd.LOPI) v(xb.xd.LONI) i(vsa) i(vsb) v(VDD)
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
meas tran lon_rise_s trig v(xb.xd.LONI) val=$&v10 rise=30 targ v(xb.xd.LONI) val=$&v90 rise=30
meas tran lon_fall_s trig v(xb.xd.LONI) val=$&v90 fall=30 targ v(xb.xd.LONI) val=$&v10 fall=30
let v50 = 0.5*v(VDD)[0]
meas tran tpi_r when v(LOP)=$&v50 rise=30
meas tran tpi_f when v(LOP)=$&v50 fall=30
meas tran tni_r when v(LON)=$&v50 rise=30
meas tran tni_f when v(LON)=$&v50 fall=30
meas tran tpo_r when v(xb.xd.LOPI)=$&v50 rise=1 td=$&tpi_r
meas tran tpo_f when v(xb.xd.LOPI)=$&v50 fall=1 td=$&tpi_f
meas tran tno_r when v(xb.xd.LONI)=$&v50 rise=1 td=$&tni_r
meas tran tno_f when v(xb.xd.LONI)=$&v50 fall=1 td=$&tni_f
let dp_rise_ps = (tpo_r - tpi_r)*1e12
let dp_fall_ps = (tpo_f - tpi_f)*1e12
let dn_rise_ps = (tno_r - tni_r)*1e12
let dn_fall_ps = (tno_f - tni_f)*1e12
let skew_rise_ps = dn_rise_ps - dp_rise_ps
let skew_fall_ps = dn_fall_ps - dp_fall_ps
* the gates' crossing: LON falls on LOP's rise (complementary bench LO)
meas tran tno_f2 when v(xb.xd.LONI)=$&v50 fall=1 td=$&tpi_r
meas tran tno_r2 when v(xb.xd.LONI)=$&v50 rise=1 td=$&tpi_f
let cross_rise_ps = (tno_f2 - tpo_r)*1e12
let cross_fall_ps = (tno_r2 - tpo_f)*1e12
meas tran isa avg i(vsa) from=$&t0 to=$&t1
meas tran isb avg i(vsb) from=$&t0 to=$&t1
let lo_rise_ps = lo_rise_s*1e12
let lo_fall_ps = lo_fall_s*1e12
let lon_rise_ps = lon_rise_s*1e12
let lon_fall_ps = lon_fall_s*1e12
let lobuf_ua = (isb - isa)*1e6
let rest_ua = -isb*1e6
print lo_rise_ps lo_fall_ps lon_rise_ps lon_fall_ps dp_rise_ps dp_fall_ps dn_rise_ps dn_fall_ps skew_rise_ps skew_fall_ps cross_rise_ps cross_fall_ps lobuf_ua rest_ua
.endc
.end
