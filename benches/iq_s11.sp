* ramix_iq iq_s11: input match of the I/Q mixer extracted from its layout,
* .ac with the LO held (design review DR-18; benches/s11.sp for ramix). Four
* copies of the bench circuit, one for each switch of the quad: the two
* bench phases of that switch's 25 % pulse at vdd and the other two at 0,
* each through the bench LO's 100 ohm, so the 25 % LO gates and the quad are
* real transistors at their DC state: state 0 (LOIP, LOQN high: IFIP's
* switch on), 90 (LOQP, LOIP: IFQP), 180 (LOIN, LOQP: IFIN), 270 (LOQN,
* LOIN: IFQN). Each copy has its own RF source, an AC EMF of 1 V through
* 50 ohm into its own board. With V the port voltage: Zin = 50 V / (1 - V),
* S11 = 2 V - 1.
* Prints worst_db (largest S11 over 400 to 406 MHz, all four states), and at
* 403 MHz s11_403_db (the worst state) and gate_swing (the least |v(G) -
* v(SRC)| / |v(port)| of the four), and f_res_mhz (Im Zin = 0 in 300 to
* 500 MHz) of the state worst at 403 MHz. DR-18's test: f_res within 382 to
* 422 MHz, worst S11 within 0.5 dB of core_s11 on the extracted core.
.include $ROOT/benches/harness_iq.spice

vrf0 EMF0 0 dc 0 ac 1
rs0 EMF0 PORT0 50
xh0 PORT0 OIP0 OIN0 OQP0 OQN0 VDD REF ramix_iq_held lip=1 lqp=0 lin=0 lqn=1

vrf1 EMF1 0 dc 0 ac 1
rs1 EMF1 PORT1 50
xh1 PORT1 OIP1 OIN1 OQP1 OQN1 VDD REF ramix_iq_held lip=1 lqp=1 lin=0 lqn=0

vrf2 EMF2 0 dc 0 ac 1
rs2 EMF2 PORT2 50
xh2 PORT2 OIP2 OIN2 OQP2 OQN2 VDD REF ramix_iq_held lip=0 lqp=1 lin=1 lqn=0

vrf3 EMF3 0 dc 0 ac 1
rs3 EMF3 PORT3 50
xh3 PORT3 OIP3 OIN3 OQP3 OQN3 VDD REF ramix_iq_held lip=0 lqp=0 lin=1 lqn=1

.control
set num_threads=1
* the .ac runs on this operating point: Mgm's drain current is the Ls branch
* current; a point far from IQ = 200 uA means a failed operating point.
* A failed let or meas keeps the old value: each check starts from a value
* that fails it, and each analysis is checked for its number of points.
let id0 = 0
let id1 = 0
let id2 = 0
let id3 = 0
op
let id0 = i(v.xh0.xbd.vls)
let id1 = i(v.xh1.xbd.vls)
let id2 = i(v.xh2.xbd.vls)
let id3 = i(v.xh3.xbd.vls)
echo "* op state 0: Mgm drain (Ls branch) $&id0 A, G $&v(xh0.xd.xcore_g) V, D $&v(xh0.xd.xcore_d) V, IFIP $&v(xh0.xd.ifip) V, IFQP $&v(xh0.xd.ifqp) V"
echo "* op state 90: Mgm drain (Ls branch) $&id1 A, G $&v(xh1.xd.xcore_g) V, D $&v(xh1.xd.xcore_d) V, IFQP $&v(xh1.xd.ifqp) V"
echo "* op state 180: Mgm drain (Ls branch) $&id2 A, G $&v(xh2.xd.xcore_g) V, D $&v(xh2.xd.xcore_d) V, IFIN $&v(xh2.xd.ifin) V"
echo "* op state 270: Mgm drain (Ls branch) $&id3 A, G $&v(xh3.xd.xcore_g) V, D $&v(xh3.xd.xcore_d) V, IFQN $&v(xh3.xd.ifqn) V"
if (id0 < 100u) | (id0 > 400u) | (id1 < 100u) | (id1 > 400u) | (id2 < 100u) | (id2 > 400u) | (id3 < 100u) | (id3 > 400u)
  echo "iq_s11: operating point out of range (Mgm drain current), abort"
  quit 1
end

* the band: 400 to 406 MHz, 50 kHz steps, all four states
let npts = 0
ac lin 121 400meg 406meg
let npts = length(frequency)
if npts <> 121
  echo "iq_s11: the 400 to 406 MHz sweep failed, abort"
  quit 1
end
let w0 = vecmax(db(2*v(port0) - 1))
let w1 = vecmax(db(2*v(port1) - 1))
let w2 = vecmax(db(2*v(port2) - 1))
let w3 = vecmax(db(2*v(port3) - 1))
let worst_db = max(max(w0, w1), max(w2, w3))
print worst_db

* 403 MHz
let npts = 0
ac lin 3 402meg 404meg
let npts = length(frequency)
if npts <> 3
  echo "iq_s11: the 403 MHz run failed, abort"
  quit 1
end
let s0 = db(2*v(port0) - 1)
let s1 = db(2*v(port1) - 1)
let s2 = db(2*v(port2) - 1)
let s3 = db(2*v(port3) - 1)
let g0 = mag(v(xh0.xd.xcore_g) - v(xh0.src))/mag(v(port0))
let g1 = mag(v(xh1.xd.xcore_g) - v(xh1.src))/mag(v(port1))
let g2 = mag(v(xh2.xd.xcore_g) - v(xh2.src))/mag(v(port2))
let g3 = mag(v(xh3.xd.xcore_g) - v(xh3.src))/mag(v(port3))
let sa0 = s0[1]
let sa1 = s1[1]
let sa2 = s2[1]
let sa3 = s3[1]
let ga0 = g0[1]
let ga1 = g1[1]
let ga2 = g2[1]
let ga3 = g3[1]
echo "* 403 MHz: S11 $&sa0 $&sa1 $&sa2 $&sa3 dB, gate swing $&ga0 $&ga1 $&ga2 $&ga3 (states 0, 90, 180, 270)"
let s11_403_db = max(max(sa0, sa1), max(sa2, sa3))
let gate_swing = min(min(ga0, ga1), min(ga2, ga3))
print s11_403_db gate_swing
* the state worst at 403 MHz gives the resonance (a vector of this plot is
* gone in the next one: keep the choice in a variable)
set worse = 0
if sa1 = s11_403_db
  set worse = 1
end
if sa2 = s11_403_db
  set worse = 2
end
if sa3 = s11_403_db
  set worse = 3
end

* series resonance: Im Zin crosses zero, 300 to 500 MHz, 0.5 MHz steps.
* A failed meas keeps its old value: preset -1 and check.
let npts = 0
ac lin 401 300meg 500meg
let npts = length(frequency)
if npts <> 401
  echo "iq_s11: the 300 to 500 MHz sweep failed, abort"
  quit 1
end
let xw = imag(50*v(port$worse)/(1 - v(port$worse)))
let f_res_hz = -1
meas ac f_res_hz when xw=0 cross=1
if f_res_hz < 300e6
  echo "iq_s11: Im Zin does not cross zero in 300 to 500 MHz, abort"
  quit 1
end
let f_res_mhz = f_res_hz/1e6
print f_res_mhz
.endc
.end
