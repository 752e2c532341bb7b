* ramix noise: DSB noise figure of the whole mixer, an ESTIMATE (stretch row
* noise_figure_dsb). ngspice has no periodic noise analysis and its devices
* are silent in transient, so the clocked mixer is estimated from .noise with
* the switching pair held in each state (A: LOP at vdd, LON at 0; B: the
* reverse; each through the bench LO's 100 ohm, no ramix_lo).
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
* IF part at the output, nV/rtHz), g_c_db (EMF at 403 MHz to the IF output)
* and poly_noise_ratio (a res_high_po's noise over 4 k T R, from the kit).
* KLU breaks .noise: the default solver stays.
.include $ROOT/ip/ramix_core.spice
.include $ROOT/ip/ramix.spice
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
* A failed let, meas or analysis keeps the old values: every check starts
* from a value that fails it, and each analysis is checked for its first
* frequency and its number of points before its vectors are read.
let c_id = vector(2)*0
let c_hv383 = vector(2)*0
let c_hv403 = vector(2)*0
let c_vp403 = vector(2)*0
let c_u = vector(2)*0
let c_umgm = vector(2)*0
let c_uind = vector(2)*0
let c_kif = vector(2)*0
let c_nif = vector(2)*0
let c_nifup = vector(2)*0
let c_s = vector(6)*0
let c_r = vector(2)*0
let c_ksrc = 4*1.380649e-23*290*50
let c_rpoly = 0
let c_fstart = vector(3)*0
let c_fstart[0] = 383e6
let c_fstart[1] = 1169e6
let c_fstart[2] = 1955e6
let c_ok = 0

op
let c_id[0] = i(v.xha.xbd.vls)
let c_id[1] = i(v.xhb.xbd.vls)
let c_rpoly = 2k*(v(chk) - v(nchk))/v(nchk)
let ida = c_id[0]
let idb = c_id[1]
echo "* op state A: Mgm drain (Ls branch) $&ida A, G $&v(xha.xd.xcore.g) V, D $&v(xha.xd.xcore.d) V, IFP $&v(xha.xd.ifp) V, IFN $&v(xha.xd.ifn) V"
echo "* op state B: Mgm drain (Ls branch) $&idb A, G $&v(xhb.xd.xcore.g) V, D $&v(xhb.xd.xcore.d) V, IFP $&v(xhb.xd.ifp) V, IFN $&v(xhb.xd.ifn) V"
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

set k = 0
foreach st a b
  * IF part: 10 MHz at the IF output. Output noise less the parts ahead of the
  * pair and the next stage's resistor; 9 to 11 MHz, point 1 is used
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
  let nmgm = onoise.m.xh{$st}.xd.xcore.xgm.xmgm.msky130_fd_pr__nfet_01v8^2
  let nind = onoise_r.xh{$st}.xbd.rlg^2 + onoise_r.xh{$st}.xbd.rls^2
  let nbias = onoise.m.xh{$st}.xd.xcore.xrep.xmr.msky130_fd_pr__nfet_01v8^2 + onoise_r.xh{$st}.xd.xcore.xrep.xrb.rhead^2 + onoise_r.xh{$st}.xd.xcore.xrep.xrb.rbody^2 + onoise.m.xh{$st}.xd.xcore.xmir.xmd.msky130_fd_pr__nfet_01v8^2 + onoise.m.xh{$st}.xd.xcore.xmir.xmn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xh{$st}.xd.xcore.xmir.xmpd.msky130_fd_pr__pfet_01v8^2 + onoise.m.xh{$st}.xd.xcore.xmir.xmpo.msky130_fd_pr__pfet_01v8^2 + onoise_r.xh{$st}.xd.xcore.xmir.xrf.rhead^2 + onoise_r.xh{$st}.xd.xcore.xmir.xrf.rbody^2 + onoise_r.xh{$st}.xib.rb^2
  let nnext = onoise_r.xh{$st}.xns.rd^2
  let c_nifup[$k] = -1
  let c_nif[$k] = -1
  let c_nifup[$k] = nmgm[1] + nind[1] + nbias[1]
  let c_nif[$k] = onoise_spectrum[1]^2 - c_nifup[$k] - nnext[1]
  if (c_nifup[$k] <= 0) | (c_nif[$k] <= 0)
    echo "noise: IF noise of state $st not read or not positive after the subtraction, abort"
    quit 1
  end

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
  let c_kif[$k] = mag(v(ifoutp{$st})[1] - v(ifoutn{$st})[1])/mag(v(xh{$st}.xd.xcore.g)[1] - v(xh{$st}.src)[1])

  * RF part: three bands, harmonic n = 1, 3, 5, lower and upper sideband at
  * points 0 and 2 (point 1, n 393 MHz, is not used). The drain current per
  * v(D) is gm vgs / v(D) from the .ac at 383 and 403 MHz; the pair's input
  * admittance changes little with frequency (its IF nodes are shorted by CL
  * at RF), so 403 MHz's ratio serves the harmonics, where vgs / v(D) of the
  * signal is no measure of it (Ls lifts SRC and the body effect takes over).
  * Above the fundamental the source's own noise is added noise. Harmonic 5
  * also stands for 7 and up: white drain noise at weight 1/n^2.
  let c_u[$k] = 0
  let c_umgm[$k] = 0
  let c_uind[$k] = 0
  set m = 0
  foreach n 1 3 5
    let fl = {$n}*393e6 - 10e6
    let fu = {$n}*393e6 + 10e6
    set fl = "$&fl"
    set fu = "$&fu"
    let c_s[0] = -1
    let c_s[1] = -1
    let c_s[2] = -1
    let c_s[3] = -1
    let c_s[4] = -1
    let c_s[5] = -1
    let c_ok = 0
    noise v(xh{$st}.xd.xcore.d) vrf{$st} lin 3 $fl $fu 1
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
    let nmgm = onoise.m.xh{$st}.xd.xcore.xgm.xmgm.msky130_fd_pr__nfet_01v8^2
    let nind = onoise_r.xh{$st}.xbd.rlg^2 + onoise_r.xh{$st}.xbd.rls^2
    let nbias = onoise.m.xh{$st}.xd.xcore.xrep.xmr.msky130_fd_pr__nfet_01v8^2 + onoise_r.xh{$st}.xd.xcore.xrep.xrb.rhead^2 + onoise_r.xh{$st}.xd.xcore.xrep.xrb.rbody^2 + onoise.m.xh{$st}.xd.xcore.xmir.xmd.msky130_fd_pr__nfet_01v8^2 + onoise.m.xh{$st}.xd.xcore.xmir.xmn.msky130_fd_pr__nfet_01v8^2 + onoise.m.xh{$st}.xd.xcore.xmir.xmpd.msky130_fd_pr__pfet_01v8^2 + onoise.m.xh{$st}.xd.xcore.xmir.xmpo.msky130_fd_pr__pfet_01v8^2 + onoise_r.xh{$st}.xd.xcore.xmir.xrf.rhead^2 + onoise_r.xh{$st}.xd.xcore.xmir.xrf.rbody^2 + onoise_r.xh{$st}.xib.rb^2
    * the source at T0 through |v(D) / EMF|^2 = (onoise / inoise)^2
    let nsrc = c_ksrc*(onoise_spectrum/inoise_spectrum)^2
    if $n = 1
      let nsrc = 0*nsrc
    end
    let c_s[0] = nmgm[0] + nind[0] + nbias[0] + nsrc[0]
    let c_s[1] = nmgm[2] + nind[2] + nbias[2] + nsrc[2]
    let c_s[2] = nmgm[0]
    let c_s[3] = nmgm[2]
    let c_s[4] = nind[0]
    let c_s[5] = nind[2]
    if (c_s[0] <= 0) | (c_s[1] <= 0) | (c_s[2] <= 0) | (c_s[3] <= 0) | (c_s[4] <= 0) | (c_s[5] <= 0)
      echo "noise: RF noise sums of state $st at harmonic $n not read, abort"
      quit 1
    end
    if $n = 1
      * the signal at the sidebands: vgs and v(D) over the EMF
      let c_ok = 0
      ac lin 3 $fl $fu
      if length(frequency) = 3
        if abs(real(frequency[0]) - c_fstart[0]) < 1
          let c_ok = 1
        end
      end
      if c_ok = 0
        echo "noise: the RF .ac of state $st failed, abort"
        quit 1
      end
      let rvd = mag(v(xh{$st}.xd.xcore.g) - v(xh{$st}.src))/mag(v(xh{$st}.xd.xcore.d))
      let c_r[0] = rvd[0]
      let c_r[1] = rvd[2]
      let c_hv383[$k] = mag(v(xh{$st}.xd.xcore.g)[0] - v(xh{$st}.src)[0])
      let c_hv403[$k] = mag(v(xh{$st}.xd.xcore.g)[2] - v(xh{$st}.src)[2])
      let c_vp403[$k] = mag(v(port{$st})[2])
      let wn = (2/pi)^2
    else
      let c_r[0] = c_r[1]
      let wn = (2/({$n}*pi))^2
      if $n = 5
        let wn = (2/pi)^2*(pi^2/8 - 1 - 1/9)
      end
    end
    let c_u[$k] = c_u[$k] + wn*(c_r[0]^2*c_s[0] + c_r[1]^2*c_s[1])
    let c_umgm[$k] = c_umgm[$k] + wn*(c_r[0]^2*c_s[2] + c_r[1]^2*c_s[3])
    let c_uind[$k] = c_uind[$k] + wn*(c_r[0]^2*c_s[4] + c_r[1]^2*c_s[5])
    if $m = 0
      set m = 1
    else
      set m = 2
    end
  end
  set k = 1
end

* combine, each state, then the worse
if (c_u[0] <= 0) | (c_u[1] <= 0) | (c_kif[0] <= 0) | (c_kif[1] <= 0) | (c_hv403[0] <= 0) | (c_hv403[1] <= 0) | (c_hv383[0] <= 0) | (c_hv383[1] <= 0)
  echo "noise: a part of the estimate was not computed, abort"
  quit 1
end
let gc2 = (2/pi)^2*(c_hv383^2 + c_hv403^2)*c_kif^2
let ssrc = c_ksrc*gc2
let frf = 1 + c_kif^2*c_u/ssrc
let fdsb = 1 + (c_kif^2*c_u + c_nif)/ssrc
let gc403 = (2/pi)*c_hv403*c_kif
let s = 0
if fdsb[1] > fdsb[0]
  let s = 1
end
let nfa = 10*log10(fdsb[0])
let nfb = 10*log10(fdsb[1])
let pmgm = 100*c_kif^2*c_umgm/(ssrc*fdsb)
let pind = 100*c_kif^2*c_uind/(ssrc*fdsb)
let pif = 100*c_nif/(ssrc*fdsb)
let gport = 20*log10(gc403/c_vp403)
let pm = pmgm[0]
let pl = pind[0]
let pi0 = pif[0]
let gp = gport[0]
let nup = 1e9*sqrt(c_nifup[0])
echo "* DSB NF estimate: state A $&nfa dB, state B $&nfb dB"
echo "* shares of the output noise, state A: Mgm $&pm %, inductor loss $&pl %, IF side $&pi0 %"
echo "* conversion gain from the port voltage at 403 MHz (compare downconv.gain_db): $&gp dB"
echo "* IF output noise of the parts ahead of the pair in the held state, left out: $&nup nV/rtHz"
let nf_dsb_db = 10*log10(fdsb[s])
let nf_rf_db = 10*log10(frf[s])
let if_noise_nv = 1e9*sqrt(c_nif[s])
let g_c_db = 20*log10(gc403[s])
print nf_dsb_db nf_rf_db if_noise_nv g_c_db
.endc
.end
