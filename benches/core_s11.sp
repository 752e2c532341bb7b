* ramix core_s11: input match of the drawn core alone (row core_s11 of
* signoff/core.toml), .ac with each switch state held. As benches/s11.sp, but
* on ramix_core without the LO buffers: the switch gates LOPI and LONI are held
* at vdd and 0 through 100 ohm (the bench LO's source resistance), one state a
* copy. Each copy has the board (Lg, Ls), the bias reference on IBIAS, two IF
* followers (ramix_ifbuf, their sinks on NB) and the next stage as the IF load,
* and an AC EMF of 1 V through 50 ohm. With V the port voltage: S11 = 2 V - 1.
* Prints worst_db (largest S11 over 400 to 406 MHz, both states), and at
* 403 MHz for the worse state s11_403_db and gate_swing (|v(G) - v(SRC)| over
* |v(port)|), and f_res_mhz (Im Zin = 0 in 300 to 500 MHz).
.include $ROOT/ip/ramix_core.spice
.include $ROOT/ip/ramix_ifbuf.spice
.include $ROOT/benches/board.spice
vdd VDD 0 {vdd}
vref REF 0 {vdd}

* state A: LOPI high, LONI low; switch on the IFP side
vrfa EMFA 0 dc 0 ac 1
rsa EMFA PORTA 50
xbda PORTA RFINA SRCA ramix_board
vlpa ELPA 0 {vdd}
rlpa ELPA LOPA 100
vlna ELNA 0 0
rlna ELNA LONA 100
xiba REF IBIASA ramix_ibias
xcorea RFINA SRCA LOPA LONA IFPA IFNA IBIASA NBA VDD 0 ramix_core
xbpa IFPA IFOUTPA NBA VDD 0 ramix_ifbuf
xbna IFNA IFOUTNA NBA VDD 0 ramix_ifbuf
xnsa IFOUTPA IFOUTNA ramix_nextstage

* state B: LOPI low, LONI high; switch on the IFN side
vrfb EMFB 0 dc 0 ac 1
rsb EMFB PORTB 50
xbdb PORTB RFINB SRCB ramix_board
vlpb ELPB 0 0
rlpb ELPB LOPB 100
vlnb ELNB 0 {vdd}
rlnb ELNB LONB 100
xibb REF IBIASB ramix_ibias
xcoreb RFINB SRCB LOPB LONB IFPB IFNB IBIASB NBB VDD 0 ramix_core
xbpb IFPB IFOUTPB NBB VDD 0 ramix_ifbuf
xbnb IFNB IFOUTNB NBB VDD 0 ramix_ifbuf
xnsb IFOUTPB IFOUTNB ramix_nextstage

.control
set num_threads=1
* the .ac runs on this operating point: Mgm's drain current is the Ls branch
* current; a point far from IQ = 200 uA means a failed operating point.
* A failed let or meas keeps the old value: each check starts from a value
* that fails it, and each analysis is checked for its number of points.
let ida = 0
let idb = 0
op
let ida = i(v.xbda.vls)
let idb = i(v.xbdb.vls)
echo "* op state A: Mgm drain (Ls branch) $&ida A, G $&v(xcorea.g) V, D $&v(xcorea.d) V, IFP $&v(ifpa) V, IFN $&v(ifna) V"
echo "* op state B: Mgm drain (Ls branch) $&idb A, G $&v(xcoreb.g) V, D $&v(xcoreb.d) V, IFP $&v(ifpb) V, IFN $&v(ifnb) V"
if (ida < 100u) | (ida > 400u) | (idb < 100u) | (idb > 400u)
  echo "core_s11: operating point out of range (Mgm drain current), abort"
  quit 1
end

* the band: 400 to 406 MHz, 50 kHz steps, both states
let npts = 0
ac lin 121 400meg 406meg
let npts = length(frequency)
if npts <> 121
  echo "core_s11: the 400 to 406 MHz sweep failed, abort"
  quit 1
end
let s11a = db(2*v(porta) - 1)
let s11b = db(2*v(portb) - 1)
let worst_db = max(vecmax(s11a), vecmax(s11b))
print worst_db

* 403 MHz
let npts = 0
ac lin 3 402meg 404meg
let npts = length(frequency)
if npts <> 3
  echo "core_s11: the 403 MHz run failed, abort"
  quit 1
end
let s11a_db = db(2*v(porta) - 1)
let s11b_db = db(2*v(portb) - 1)
let swa = mag(v(xcorea.g) - v(srca))/mag(v(porta))
let swb = mag(v(xcoreb.g) - v(srcb))/mag(v(portb))
let sa = s11a_db[1]
let sb = s11b_db[1]
let s11_403_db = max(sa, sb)
let gate_swing = min(swa[1], swb[1])
print s11_403_db gate_swing
* the worse state at 403 MHz gives the resonance (a vector of this plot is
* gone in the next one: keep the choice in a variable)
if sb > sa
  set worse = 1
else
  set worse = 0
end

* series resonance: Im Zin crosses zero, 300 to 500 MHz, 0.5 MHz steps.
* A failed meas keeps its old value: preset -1 and check.
let npts = 0
ac lin 401 300meg 500meg
let npts = length(frequency)
if npts <> 401
  echo "core_s11: the 300 to 500 MHz sweep failed, abort"
  quit 1
end
let xwa = imag(50*v(porta)/(1 - v(porta)))
let xwb = imag(50*v(portb)/(1 - v(portb)))
let f_res_a_hz = -1
let f_res_b_hz = -1
meas ac f_res_a_hz when xwa=0 cross=1
meas ac f_res_b_hz when xwb=0 cross=1
if (f_res_a_hz < 300e6) | (f_res_b_hz < 300e6)
  echo "core_s11: Im Zin does not cross zero in 300 to 500 MHz, abort"
  quit 1
end
if $worse = 1
  let f_res_mhz = f_res_b_hz/1e6
else
  let f_res_mhz = f_res_a_hz/1e6
end
print f_res_mhz
.endc
.end
