* ramix s11: input match of the whole mixer, .ac with each switch state held
* (row s11, design review DR-1). Two copies of the bench circuit, one a
* switch state: state A holds LOP at vdd and LON at 0, state B the reverse,
* each through the bench LO's 100 ohm, so the LO buffers and the switching
* pair are real transistors at their DC state. Each copy has its own RF
* source, an AC EMF of 1 V through 50 ohm into its own board. With V the
* port voltage: Zin = 50 V / (1 - V), S11 = 2 V - 1.
* Prints worst_db (largest S11 over 400 to 406 MHz, both states), and at
* 403 MHz, for the worse state: s11_403_db, re_zin_ohm, im_zin_ohm,
* gate_swing (|v(G) - v(SRC)| / |v(port)|), loop_q ((w/2) dX/dw over
* 50 + Re Zin, X = Im Zin) and f_res_mhz (Im Zin = 0 in 300 to 500 MHz).
* Writes s11_sweep.wrdata, S11 of both states from 380 to 420 MHz, for the
* datasheet (ramix/datasheet.py); no figure is taken from it.
.include $ROOT/benches/harness.spice

* state A: LOP high, LON low; switch on the IFP side
vrfa EMFA 0 dc 0 ac 1
rsa EMFA PORTA 50
xha PORTA IFOUTPA IFOUTNA VDD REF ramix_held lo=1

* state B: LOP low, LON high; switch on the IFN side
vrfb EMFB 0 dc 0 ac 1
rsb EMFB PORTB 50
xhb PORTB IFOUTPB IFOUTNB VDD REF ramix_held lo=0

.control
set num_threads=1
* the .ac runs on this operating point: Mgm's drain current is the Ls branch
* current; a point far from IQ = 200 uA means a failed operating point.
* A failed let or meas keeps the old value: each check starts from a value
* that fails it, and each analysis is checked for its number of points.
let ida = 0
let idb = 0
op
let ida = i(v.xha.xbd.vls)
let idb = i(v.xhb.xbd.vls)
echo "* op state A: Mgm drain (Ls branch) $&ida A, G $&v(xha.xd.xcore_g) V, D $&v(xha.xd.xcore_d) V, IFP $&v(xha.xd.ifp) V, IFN $&v(xha.xd.ifn) V"
echo "* op state B: Mgm drain (Ls branch) $&idb A, G $&v(xhb.xd.xcore_g) V, D $&v(xhb.xd.xcore_d) V, IFP $&v(xhb.xd.ifp) V, IFN $&v(xhb.xd.ifn) V"
if (ida < 100u) | (ida > 400u) | (idb < 100u) | (idb > 400u)
  echo "s11: operating point out of range (Mgm drain current), abort"
  quit 1
end

* the band: 400 to 406 MHz, 50 kHz steps, both states
let npts = 0
ac lin 121 400meg 406meg
let npts = length(frequency)
if npts <> 121
  echo "s11: the 400 to 406 MHz sweep failed, abort"
  quit 1
end
let s11a = db(2*v(porta) - 1)
let s11b = db(2*v(portb) - 1)
let worst_db = max(vecmax(s11a), vecmax(s11b))
print worst_db

* 403 MHz and 1 MHz either side, for the slope of X
let npts = 0
ac lin 3 402meg 404meg
let npts = length(frequency)
if npts <> 3
  echo "s11: the 403 MHz run failed, abort"
  quit 1
end
let w = 2*pi*real(frequency)
let zina = 50*v(porta)/(1 - v(porta))
let zinb = 50*v(portb)/(1 - v(portb))
let s11a_db = db(2*v(porta) - 1)
let s11b_db = db(2*v(portb) - 1)
let swa = mag(v(xha.xd.xcore_g) - v(xha.src))/mag(v(porta))
let swb = mag(v(xhb.xd.xcore_g) - v(xhb.src))/mag(v(portb))
let sa = s11a_db[1]
let sb = s11b_db[1]
let ga = swa[1]
let gb = swb[1]
let ra = real(zina[1])
let rb = real(zinb[1])
let xa = imag(zina[1])
let xb = imag(zinb[1])
let qa = (w[1]/2)*(imag(zina[2]) - imag(zina[0]))/(w[2] - w[0])/(50 + ra)
let qb = (w[1]/2)*(imag(zinb[2]) - imag(zinb[0]))/(w[2] - w[0])/(50 + rb)
echo "* 403 MHz state A: S11 $&sa dB, Zin $&ra + j $&xa ohm, gate swing $&ga, loop Q $&qa"
echo "* 403 MHz state B: S11 $&sb dB, Zin $&rb + j $&xb ohm, gate swing $&gb, loop Q $&qb"
let s11_403_db = max(sa, sb)
let gate_swing = min(ga, gb)
* the worse state (larger S11 at 403 MHz) gives Zin and Q
if sb > sa
  let re_zin_ohm = rb
  let im_zin_ohm = xb
  let loop_q = qb
  set worse = 1
else
  let re_zin_ohm = ra
  let im_zin_ohm = xa
  let loop_q = qa
  set worse = 0
end
print s11_403_db re_zin_ohm im_zin_ohm gate_swing loop_q

* series resonance: Im Zin crosses zero, 300 to 500 MHz, 0.5 MHz steps.
* A failed meas keeps its old value: preset -1 and check.
let npts = 0
ac lin 401 300meg 500meg
let npts = length(frequency)
if npts <> 401
  echo "s11: the 300 to 500 MHz sweep failed, abort"
  quit 1
end
let xwa = imag(50*v(porta)/(1 - v(porta)))
let xwb = imag(50*v(portb)/(1 - v(portb)))
let f_res_a_hz = -1
let f_res_b_hz = -1
meas ac f_res_a_hz when xwa=0 cross=1
meas ac f_res_b_hz when xwb=0 cross=1
if (f_res_a_hz < 300e6) | (f_res_b_hz < 300e6)
  echo "s11: Im Zin does not cross zero in 300 to 500 MHz, abort"
  quit 1
end
if $worse = 1
  let f_res_mhz = f_res_b_hz/1e6
else
  let f_res_mhz = f_res_a_hz/1e6
end
print f_res_mhz

* the datasheet's S11 curve: 380 to 420 MHz, 0.25 MHz steps, both states,
* written to s11_sweep.wrdata in the run folder (columns: frequency in Hz,
* S11 of state A in dB, of state B in dB); it prints no figure
let npts = 0
ac lin 161 380meg 420meg
let npts = length(frequency)
if npts <> 161
  echo "s11: the 380 to 420 MHz sweep failed, abort"
  quit 1
end
let s11_sweep_a_db = db(2*v(porta) - 1)
let s11_sweep_b_db = db(2*v(portb) - 1)
set wr_singlescale
set wr_vecnames
wrdata s11_sweep.wrdata s11_sweep_a_db s11_sweep_b_db
.endc
.end
