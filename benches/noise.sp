* ramix noise: DSB noise figure of the whole mixer, an ESTIMATE (stretch row
* noise_figure_dsb). ngspice has no periodic noise analysis and its devices
* are silent in transient, so the clocked mixer is estimated from .noise with
* the switching pair held in each state (the harness's ramix_held: A, LOP at
* vdd and LON at 0; B, the reverse; each through the bench LO's 100 ohm).
* The deck runs the analyses and writes them as ASCII raw files; the post
* step (ramix/noise.py) makes the estimate. It sorts each device's noise by
* where the device sits, from the run's netlist: a device of the core that
* touches none of IFP, IFN, LOPI, LONI is ahead of the pair, as are the
* board and the bias reference; so the estimate runs alike on the schematic
* and on the whole mixer extracted flat (ramix/noise.py says how).
*
* Method. The commutator multiplies the transconductor's drain current by a
* +-1 square wave: noise and signal at n x 393 MHz +- 10 MHz (n odd) reach
* the IF with 2/(n pi) of the held state's transfer, so 403 MHz and its image
* 383 MHz with 2/pi.
* - RF part: .noise with output v(D) (Mgm's drain, the pair's sources) at
*   the sidebands of n = 1, 3 and 5; n = 5 stands for 7 and up as well
*   (white drain noise at weight 1/n^2). The parts ahead of the pair (Mgm,
*   Rb, replica, mirror, bias source, the inductors' loss) reach D as a drain
*   current, like the signal; each is referred to Mgm's gate by vgs / v(D)
*   of an .ac at 383 and 403 MHz (403 MHz's for the harmonics). The pair,
*   the LO buffers and the IF side are left out here: the conducting switch
*   is a cascode, and their noise at D is not a current into the IF.
* - IF part: .noise at 10 MHz with output v(IFOUTP, IFOUTN): IF loads,
*   switches, followers and sinks, LO buffers. The parts ahead of the pair
*   are taken out of this sum (commutation moves their noise near DC to the
*   LO harmonics), and so is the next stage's 20 kohm (its noise is the next
*   stage's). The held pair makes no transition noise; with the LO buffers'
*   edges (both switches on for a few ps each half period) that noise, and
*   the switches' flicker through the crossing time, stay under 1 % of the
*   IF loads' and are left out.
* - Gain: G_c(f) = (2/pi) |vgs(f) / EMF| kif, kif = |v(IFOUTP, IFOUTN) / vgs|
*   of the held state at 10 MHz (Mgm's gm into the conducting switch, the IF
*   load, the follower). It takes ideal commutation; checked once against a
*   transient of the downconv deck at tt (2026-12-23): from the port
*   voltage, 20.82 dB here against 20.84 dB.
* - DSB: F = 1 + (kif^2 U + N_if) / (4 k T0 50 (G_c(383)^2 + G_c(403)^2)),
*   T0 = 290 K, U the RF part referred to the gate and weighted. The 50 ohm
*   source resistor is noiseless in the deck and counted at T0; its noise at
*   the harmonics' sidebands is added noise.
* The two states give the same figures by symmetry; the worse one is
* printed. Prints nf_dsb_db, nf_rf_db (the RF part alone), if_noise_nv (the
* IF part at the output, nV/rtHz), g_c_db (EMF at 403 MHz to the IF output),
* each state's figure, the shares of Mgm, the inductor loss and the IF side
* in state A, and poly_noise_ratio (a res_high_po's noise over 4 k T R, from
* the kit).
* KLU breaks .noise: the default solver stays.
.include $ROOT/benches/harness.spice

* state A: LOP high, LON low. The source resistor is noiseless: the source's
* noise is counted at T0 = 290 K in the control section
vrfa EMFA 0 dc 0 ac 1
rsa EMFA PORTA 50 noisy=0
xha PORTA IFOUTPA IFOUTNA VDD REF ramix_held lo=1

* state B: LOP low, LON high
vrfb EMFB 0 dc 0 ac 1
rsb EMFB PORTB 50 noisy=0
xhb PORTB IFOUTPB IFOUTNB VDD REF ramix_held lo=0

* check that poly resistors make noise: an IF load's res_high_po in a divider
* with an ideal 2 kohm; the two noise densities at the middle must stand in
* the ratio of the resistances if both make 4 k T R
vchk CHK 0 dc 1 ac 1
xrchk CHK NCHK 0 sky130_fd_pr__res_high_po w=1.41 l=8
rchk NCHK 0 2k

.control
set num_threads=1
set filetype=ascii
* A failed let, meas or analysis keeps the old values: every check starts
* from a value that fails it, and each analysis is checked for its first
* frequency and its number of points before it is written. The post step
* (ramix/noise.py) reads the raw files and makes the estimate.
let c_id = vector(2)*0
let c_rpoly = 0
let c_ok = 0
* the lower sideband of harmonics 1, 3, 5; made before the first analysis,
* in the constants' plot, so that every plot sees it
let c_fstart = vector(3)*0
let c_fstart[0] = 383e6
let c_fstart[1] = 1169e6
let c_fstart[2] = 1955e6

op
let c_id[0] = i(v.xha.xbd.vls)
let c_id[1] = i(v.xhb.xbd.vls)
let c_rpoly = 2k*(v(chk) - v(nchk))/v(nchk)
let ida = c_id[0]
let idb = c_id[1]
echo "* op state A: Mgm drain (Ls branch) $&ida A, G $&v(xha.xd.xcore_g) V, D $&v(xha.xd.xcore_d) V, IFP $&v(xha.xd.ifp) V, IFN $&v(xha.xd.ifn) V"
echo "* op state B: Mgm drain (Ls branch) $&idb A, G $&v(xhb.xd.xcore_g) V, D $&v(xhb.xd.xcore_d) V, IFP $&v(xhb.xd.ifp) V, IFN $&v(xhb.xd.ifn) V"
if (c_id[0] < 100u) | (c_id[0] > 400u) | (c_id[1] < 100u) | (c_id[1] > 400u)
  echo "noise: operating point out of range (Mgm drain current), abort"
  quit 1
end

* Each .noise has three points, so that it makes its integrated plot after
* the spectrum and 'setplot previous' goes back to the spectrum.
* The poly resistor check, 9 to 11 MHz
let c_ok = 0
noise v(nchk) vchk lin 3 9meg 11meg 1
setplot previous
if length(frequency) = 3
  if abs(frequency[1] - 10e6) < 1
    let c_ok = 1
  end
end
if c_ok = 0
  echo "noise: the poly resistor check did not run, abort"
  quit 1
end
let spoly = onoise_r.xrchk.rhead[1]^2 + onoise_r.xrchk.rbody[1]^2
let sref = onoise_rchk[1]^2
let poly_noise_ratio = (spoly/sref)*(c_rpoly/2k)
echo "* res_high_po 1.41 x 8 um: $&c_rpoly ohm, noise density $&spoly V^2/Hz at the divider against $&sref of the ideal 2 kohm"
print poly_noise_ratio
if (poly_noise_ratio < 0.9) | (poly_noise_ratio > 1.1)
  echo "noise: res_high_po noise is not 4 k T R, abort"
  quit 1
end

foreach st a b
  * IF part: 10 MHz at the IF output, 9 to 11 MHz, every device's share
  let c_ok = 0
  noise v(ifoutp{$st}, ifoutn{$st}) vrf{$st} lin 3 9meg 11meg 1
  setplot previous
  if length(frequency) = 3
    if abs(frequency[1] - 10e6) < 1
      let c_ok = 1
    end
  end
  if c_ok = 0
    echo "noise: the IF .noise of state $st failed, abort"
    quit 1
  end
  write noise_if_{$st}.raw

  * IF path gain at 10 MHz: IF output over Mgm's vgs, held state
  let c_ok = 0
  ac lin 3 9meg 11meg
  if length(frequency) = 3
    if abs(real(frequency[1]) - 10e6) < 1
      let c_ok = 1
    end
  end
  if c_ok = 0
    echo "noise: the 10 MHz .ac of state $st failed, abort"
    quit 1
  end
  write ac_if_{$st}.raw v(ifoutp{$st}) v(ifoutn{$st}) v(xh{$st}.xd.xcore_g) v(xh{$st}.src)

  * RF part: three bands, harmonic n = 1, 3, 5, lower and upper sideband at
  * points 0 and 2 (point 1, n 393 MHz, is not used)
  set m = 0
  foreach n 1 3 5
    let fl = {$n}*393e6 - 10e6
    let fu = {$n}*393e6 + 10e6
    set fl = "$&fl"
    set fu = "$&fu"
    let c_ok = 0
    noise v(xh{$st}.xd.xcore_d) vrf{$st} lin 3 $fl $fu 1
    setplot previous
    if length(frequency) = 3
      if abs(frequency[0] - c_fstart[$m]) < 1
        let c_ok = 1
      end
    end
    if c_ok = 0
      echo "noise: the RF .noise of state $st at harmonic $n failed, abort"
      quit 1
    end
    write noise_rf_{$st}_{$n}.raw
    if $n = 1
      * the signal at the sidebands: vgs, v(D) and the port over the EMF
      let c_ok = 0
      ac lin 3 $fl $fu
      if length(frequency) = 3
        if abs(real(frequency[0]) - 383e6) < 1
          let c_ok = 1
        end
      end
      if c_ok = 0
        echo "noise: the RF .ac of state $st failed, abort"
        quit 1
      end
      write ac_rf_{$st}.raw v(xh{$st}.xd.xcore_g) v(xh{$st}.src) v(xh{$st}.xd.xcore_d) v(port{$st})
    end
    if $m = 0
      set m = 1
    else
      set m = 2
    end
  end
end
.endc
.end
