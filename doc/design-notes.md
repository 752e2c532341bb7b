# ramix design notes

Each design failure met while building ramix, with its cause and fix. Figures
name the run that made them. Notes 1 to 13 are from transistor schematics,
made before the core was drawn; notes 14 and 15 say which figures come from
the extracted core; note 19 is the system model's (model/ramix.va,
ramix/model.py), whose figures are of the model beside the transistor circuit
with the core extracted.

## 1. The IF followers moved the desired gain under the blocker

Seen: `signoff sim signoff/ramix.toml blocker` on the first cut (follower
10 um at 30 uA, CL 1.3 pF): gain change 1.03 dB at ff_cold (limit 1 dB),
0.88 dB at tt. A run that saved the core's IF nodes as well showed +0.09 dB
there at tt: the change came from the followers, not the transconductor.

First attempt: follower 20 um at 60 uA: 0.79 dB at ff_cold, 0.52 dB at tt,
still over DR-2's 0.5 dB aim; a 120 uA follower gave 0.69 dB at ff_cold;
RL 1.6 kohm instead of 2.1 kohm made it worse (0.96 dB).

Cause, from runs at ff_cold on copies of the blocker deck: removing the next
stage's 20 kohm (0.69 dB) or the follower's body effect (0.78 dB) changed
little, while doubling CL took the change to 0.28 dB and tripling it to
0.11 dB. With CL = 1.3 pF (pole near 50 MHz) each IF node kept ~ 40 mV of
LO and blocker ripple near 400 MHz; driving that into the next stage's 1 pF
takes ~ 100 uA peak, more than the follower's bias, so the follower slews
every RF cycle and its gain for the IF depends on how hard the blocker
drives it.

Fix: CL 3.9 pF (pole near 19 MHz, ~ 1 dB down at 10 MHz) with the 60 uA
follower; the gain at 10 MHz rose rather than fell (19.4 against 19.2 dB at
ff_cold), since the follower no longer slews. Blocker bench after the fix:
0.09 to 0.22 dB at the four corners; `make blocker-sweep` grows ~ 1.8 x per
3 dB (third order). Quiescent power with the 60 uA followers: see the whole
run (README; limit 1.2 mW, target 0.65 mW).

## 2. Mgm at 58 um missed the gate-referred IIP3 at the cold corners (DR-2)

Seen: `python -m ramix.gmid mgm` at W = 58 um: gate-referred IIP3 amplitude
0.586 V at ss_cold and 0.529 V at ff_cold against DR-2's 0.6 V; the cubic
term is expansive (g3 > 0) at every corner, and Vov at tt is 0.098 V, not the
0.12 V the first cut assumed.

Cause: at 200 uA, 58 um sits in moderate inversion at the cold corners,
where the curve is still partly exponential.

Fix: W = 48 um (20 fingers of 2.4 um; replica one finger). The same command
then gives 0.733 V at ff_cold (lowest), class-AB ratio from the kit's curve
2.14 at tt and 1.93 at ss_hot (lowest) with each corner's own gate swing
from benches/s11.sp (3.22 to 3.90 after the match of note 9), DR-8's 2.0 and
1.7 held.

## 2a. The gm/ID commands still assumed the first cut

Seen: reading ramix/gmid.py after the resizing: `size` printed the first
cut's devices (follower 10 x 0.15 um at 30 uA, mirror at L = 2 um) that the
blocks no longer have, its tables lacked the follower's and the pfet
mirror's lengths, and `mgm` took the gate swing as 4.16 at every corner
(the plan's figure), not the 3.22 to 3.90 of the present match.

Fix: tables at the present lengths and finger widths; `size` reads each
device's W and L from its block file; `mgm` takes each corner's swing from
the s11 bench's figures (a design input in the file, to be taken again when
the match changes). The kit-curve class-AB ratio went from 2.29 to 2.14 at
tt with it.

## 3. The pfet mirror left its nfet copy in triode at ss_cold

Seen: `python -m ramix.gmid size`: the pfet diode at W/L = 4/2 needs
VSG = 1.44 V at ss_cold, leaving 0.18 V on the nfet copy against its
VDSsat of 0.23 V; the block's comment claimed VSG ~ 0.85 V.

Cause: at L = 2 um and 10 uA the pfet is in moderate inversion with a high
threshold at -20 C; the comment was not from the tables.

Fix: L = 1 um for the mirror (the architecture's floor), pfet W = 8 um. A
direct run of the mirror gives VSG = 1.23 V at ss_cold, 0.39 V on the nfet
copy, and IREP = 9.4 uA there (9.8 uA at tt); the 6 % shortfall at ss_cold
comes from the 0.4 V of VSD between the pfet diode and its copy.

## 4. The LO buffer's rise at the switch gate was 140 ps at ss_cold (DR-7)

Seen: `signoff sim signoff/ramix.toml lobuf --corner ss_cold`: rise 140 ps,
fall 88 ps against the architecture's 120 ps.

Cause: second inverter's pfet (4 um) only twice the nfet, with the slow pfet
at 1.62 V and -20 C.

Fix: pfet 6 um. Rise 107 ps, fall 96 ps at ss_cold; the LO buffers draw
58 uA at tt.

## 5. The switch is a cascode, not a resistor (DR-10)

Seen: `python -m ramix.gmid size`: with its gate at vdd and 200 uA, the
conducting switch holds D at 0.84 V at tt and 0.62 V at ss_cold, with the
IF node at ~ 1.6 V. The class_ab bench at -15 dBm shows Mgm's VDS falling to
0.11 V at ss_cold and 0.21 V at tt at the current peaks.

Cause: the switch runs in saturation: D = LO high - VGS(iD), whatever the IF
node does. The first comment in ip/ramix_switch.spice (~ 60 ohm on) was
wrong, and a model that sets D from the IF node less a switch drop would miss
this compression.

Fix: comment corrected; the model's commutator must take D as the lower of
the LO high level less VGS(iD) and the IF node less the triode drop, fitted
from a switch-pair run (signoff/pending: model, model_p1db_ss_cold).

## 6. The first bench LO started with both phases low

Seen: reading the first cut of benches/board.spice: both pulses started at 0
at t = 0, so the operating point had both switches off and Mgm's drain
current nowhere to go.

Fix: LON starts high and falls while LOP rises; one switch conducts in the
operating point.

## 7. Hand runs of the kit need ngspice's hsa mode

Seen: a deck copied out of a signoff run folder and run by hand stopped with
"Pclm = -1.07 is not positive" on the follower sink (nshort_model.12).

Cause: signoff runs ngspice with `ngbehavior=hsa`; without it the kit's bins
for 1 um fingers at L = 2 um fail the BSIM4 parameter check.

Fix: hand runs and ramix/gmid.py put `set ngbehavior=hsa` in a .spiceinit
beside the deck.

## 8. The LO-to-RF leakage figure on the schematic is not a design figure

Seen: whole run: lo_leak.rf_dbm from -207 to -137 dBm over the corners.

Cause: with a perfectly symmetric pair and LO, the LO's fundamental cancels
at D; only asymmetry leaks, and the schematic has none but the pulse edges.

Fix: none yet; the stretch row is printed as it is. The figure that means
something comes from the extracted core (wiring asymmetry) and mismatch.

## 9. S11 near its limit at the low-C corners; the gate swing at the high-C ones (DR-1)

Seen: benches/s11.sp with Cc 9.5 pF, Lg 80 nH, Ls 18 nH: S11 -24.6 dB at tt
but -9.5 dB at ss_hot and -9.8 dB at ff_cold (limit -8 dB), resonance at
384 MHz (ss_cold) and 429 MHz (low-C corners); gate swing 3.38 at ss_cold.

Cause: nearly all the loop's capacitance is MIM (Cc, Cex), and the kit's MIM
spreads +-11.5 % between its C corners, so the resonance moves by ~ 5.5 %,
some +-30 ohm of reactance at loop Q ~ 2.4. The gate swing is
1/(omega Ct |Zin|): a Q low enough for S11 at every corner caps the swing
at the high-C corners near 3.4 to 3.5, however large Cc.

Fix: Cc 15 pF, Lg 74 nH, Ls 20 nH (loop Q 2.2 to 2.4). Whole run: S11
-11.15 dB worst (ss_cold), -24.5 dB at tt; gate swing 3.88 at tt, 3.22 at
ss_cold, 3.49 at ff_cold: DR-1's 3.6 is missed at the high-C corners and
stays listed (signoff/pending: dr1_gate_swing); the class-AB ratio is still
2.06 or more at every corner. Rb (Cc + Ct) grew to ~ 0.37 us; the
large-signal windows open at 1.5 us.

## 10. The IF followers clip at -15 dBm at the slow corners (DR-6)

Seen: class_ab at -15 dBm (signoff sim, four corners): the IF minimum
against the line VGS,SF + VDSsat,sink (~ 1.0 V, from the idle copy) falls
short by 0.09 V at tt, 0.27 V at ss_cold and 0.14 V at ss_hot (0.07 V over
at ff_cold); follower outputs down to 0.11 V at ss_cold; Mgm's VDS - VDSsat
down to -0.015 V at ss_cold and -0.105 V at ss_hot at the current peaks.

Cause: the conversion gain is ~ 20 dB at tt, 6 dB over the architecture's
14 dB budget, so the IF swing at -15 dBm (~ 0.45 V per node) is twice what
the headroom budget assumed, on top of the class-AB drop (2.15 x IQ RL / 2).

Tried on copies of the class_ab deck at ss_cold and ss_hot: the follower's
body tied to its source (an isolated p-well; diagnostic only, since its
junction is no device of the specification's list) lowers the line by
0.12 V, still 0.16 V short at ss_cold; a 12 um switch pair lifts Mgm's
VDS - VDSsat by only 0.03 V.

Not fixed: what meets the line is RL down to ~ 1.5 kohm, 3 dB of gain. ramix
is the receiver's first stage (no LNA ahead of it), so that gain is noise
figure, and the noise estimate at ss_hot (10.3 dB) would approach its 12 dB
stretch limit. The compression that the line stands for is measured
directly: `make p1db` gives -13.5 dBm at ss_cold and -12.0 dBm at tt on
the whole mixer extracted (doc/p1db.md; -13.8 and -12.2 dBm with the core
alone extracted, -13.7 and -12.0 dBm on the transistor schematics before
the core was drawn), inside DR-6's -16 dBm and the specification's -18 dBm. Listed in
signoff/pending (dr6_if_headroom).

Third attempt, a lower RL on the whole mixer extracted (2026-12-25):
scratch copies of the flat extraction of 6e7c95f's layout (the netlist
of `make blocker-sweep`'s run) with the two IF loads' res_high_po at l =
5.7 um instead of 8 (about 1.5 kohm against 2.1 kohm), run beside the
unchanged copy through scratch configurations with the netlist key (not
committed; `signoff sim build/scratch/dr6/NAME.toml class_ab downconv
noise --corner tt,ss_cold,ss_hot --samples 0`):

| IF loads | IF margin tt / ss_cold / ss_hot (V) | Gain tt / ss_cold / ss_hot (dB) | Class-AB ratio ss_hot |
|---|---|---|---|
| l = 8 um (as drawn) | -0.095 / -0.267 / -0.136 | 20.04 / 19.02 / 18.42 | 2.129 |
| l = 5.7 um | +0.086 / -0.091 / +0.017 | 18.04 / 17.21 / 16.24 | 2.134 |

2.0 to 2.2 dB of gain buys 0.18 V of IF margin, and ss_cold still
misses the line by 0.09 V: extrapolated linearly, ss_cold would take RL
near 1.2 kohm, about 5 dB of gain. The noise bench's post step failed on
both scratch copies alike (a TypeError in ramix/noise.py's state(), the
unchanged copy as well, so from the scratch route; not pursued), so the
noise cost is the estimate above, not a run. Not kept; three attempts recorded (the body
tie, the wider pair, the lower RL).

## 11. The followers' flicker noise dominated the IF side

Seen: benches/noise.sp at tt: the followers were ~ 57 % of the IF-side
output noise, their flicker alone ~ 44 %; noise figure estimate 9.45 dB at
tt and 11.1 dB at ss_hot (stretch 12 dB, target 9 dB).

Cause: 20 x 0.15 um followers: small gate area, and sky130's nfet flicker
is high even at 10 MHz.

Fix: followers 40 x 0.3 um (4 x the area) at the same current: 8.8 dB at tt
and 10.3 dB at ss_hot (whole run: 7.9 to 10.3 dB), for 0.2 dB of gain.

## 12. Benches with several copies compared different devices under mismatch

Seen: the im2 study of doc/crossings.md found the blocker bench's im2_dbc
over 8 mismatch samples at tt (-50 to -32.6 dBc) unchanged when one group's
mismatch was taken away at a time (IF loads, pair, LO buffers), and the
blocker change over the same samples spread from 0.02 to 0.38 dB against
0.135 dB nominal.

Cause: benches/blocker.sp ran three copies of the mixer (tone alone, blocker
at 0 and at 180 degrees) and benches/class_ab.sp two (idle, -15 dBm) side by
side. Under mismatch each copy draws its own devices, so the figures
compared different circuits: the gain difference between the copies read as
a gain change and, between the two blocker copies, as a second-order
product; the class-AB ratio took one copy's loaded current over another's
idle current, with two replicas.

Fix: one copy in each bench, its stimuli in sequence in one run (alterparam
and reset; the sign-off keeps a run's mismatch across them: a check on a
mismatch sample gave the same idle current, 193.1879 uA, before and after a
reset). `signoff sim signoff/ramix.toml blocker class_ab --corner ss_hot`
(schematic, 8 samples): blocker change 0.138 to 0.227 dB (was 0.052 to
0.310), im2_dbc -60.0 to -40.1 dBc (IIP2 +18 to +38 dBm); class-AB ratio
2.04 to 2.24 (was 2.07 to 2.34). Nominal figures unchanged (0.221 dB,
2.058).

## 13. Idle power: four attempts at a 0.60 mW mean, none kept

Aim: the mean of the quiescent_power row's 8 samples at tt at 0.60 mW or
less (0.695 mW, 0.647 to 0.728 mW, with 60 uA followers), with the blocker
change within 0.5 dB at every corner and no other row, stretch rows
included, losing more than a tenth of its margin. The followers (2 x 60 uA)
are a third of the supply; the LO buffers take ~58 uA at tt. All figures
from transistor schematics, `signoff sim signoff/ramix.toml` runs of the
benches named, 8 mismatch samples at tt for power.

1. Follower sinks 60 to 30 uA (W/L 12/1 to 6/1): 0.587 mW (0.543 to
   0.616). Missed: P1dB at ss_cold -13.7 to -14.6 dBm (`make p1db` grid;
   a tenth of its margin is 0.23 dB), blocker change 0.40 dB at ss_hot;
   noise estimate 11.61 dB at ss_hot (10.31). Cause: near compression the
   falling output must pull ~40 uA per side out of the next stage's
   118 uS, and only the sink gives it.
2. 30 uA sinks plus a class-AB sink in each follower (a pfet sensor
   AC-coupled to the IF node through 1 pF and 100 kohm, biased from NB by a
   matched pfet diode, a 1:1 nfet mirror onto the output): P1dB -13.69 dBm
   at ss_cold, -12.37 dBm at tt, but 0.603 mW: the sensor ran at 2.6 x its
   diode's current (4.1 uA a follower).
3. Bias 0.35 uA, 4 um diode, 2 um sensor, 1:2 mirror: 0.595 mW, blocker
   change 0.063 to 0.282 dB; missed P1dB at tt, -12.66 dBm (a tenth of its
   margin is 0.4 dB).
4. Diode 32 um and sensor 16 um at the same idle current: 0.596 mW (0.552
   to 0.625), P1dB -13.66 dBm at ss_cold and -12.14 dBm at tt, blocker
   change 0.005 / 0.065 / 0.255 / 0.470 dB (tt, ss_cold, ss_hot, ff_cold;
   the wide sensor follows the blocker's 20 MHz beat), gain -0.45 dB at
   ss_hot, class-AB ratio and S11 unchanged. Missed: noise estimate 11.52
   dB at ss_hot against 10.31 dB (a tenth of the 1.7 dB margin to the
   12 dB stretch limit is 0.17 dB); the 10 MHz second-order product rose
   from -94 to -116 dBc to -63 to -79 dBc nominal.

Noise against the fixed sink alone, at ss_hot (hand runs of the noise
bench with only the follower block changed): 60 uA 10.31 dB, 50 uA 10.53,
40 uA 10.90, 30 uA 11.61: the followers' and sinks' thermal noise. The LO
buffers gave nothing (six size sets at tt draw 56.9 to 59.7 uA, almost all
of it the switch gates' and wires' charge; a 1.5 um second-stage nfet saved
1.4 uA and slowed the fall to 113 ps at ss_cold). The mirror's own
branches give at most ~10 uA (0.018 mW): the nfet copy at half size into a
4/1 pfet diode (5 uA), or the replica at 1/40 of Mgm (5 uA, a looser
match).

Not fixed: 0.60 mW costs ~1.2 dB of noise estimate at ss_hot with these
blocks; the rest of the gap lies in Mgm's own bias. The 60 uA followers
stay (0.695 mW mean, within the specification's 1.2 mW); listed in
signoff/pending (idle_power_target) with the best figure.

## 14. Drawing the core: what failed on the way to DRC and LVS clean

All from `signoff run signoff/core.toml` on the drawn core (layout/core.py,
`make layout`); the last run is clean (KLayout and Magic DRC zero, LVS
unique, 18 devices and 14 nets).

- Ring contacts at the corners: the kit's generator with contacts on all
  four sides of a device's guard ring gave 240 mcon-spacing and metal1-width
  errors where the sides meet. Fix: 80 % contact coverage on the left and
  right sides, and the script closes the metal1 at the corners.
- Off-grid via arrays: centred via arrays landed off the 5 nm grid (via1
  spacing errors in Magic). Fix: every coordinate snapped to 5 nm.
- A resistor's contacts from another resistor's numbers: Rf's contact
  positions were taken from Rb's (l = 46 um, not 44), so a via landed on
  Rf's guard ring and shorted IBIAS and NB to VSS; LVS found it. Fix: the
  script reads each resistor's contacts from its generated cell.
- Metal3 too near a MIM: the NB via stack sat 0.55 um from Cf's plate
  (capm.11, capm.2b). Fix: moved to 1.45 um.
- The match went off centre once extracted: resonance from 402 to 382 MHz
  and S11 -7.37 dB at ss_cold (row s11 failed). Cause: the drawn G and
  RFIN nets add ~0.2 pF to Ct (G to SRC 88 fF, G to VSS 36 fF, RFIN to VSS
  125 fF). Fix: Cex from 29.6 to 27.8 um (1.77 to 1.57 pF), from runs at
  27.7, 27.8, 27.9 and 28.1 um that balance ss_cold against the low-C
  corners: core_s11 -25.5 dB at tt and -11.8 dB at ss_cold (core run).
- Not fixed, open question: Magic's extraction adds metal4-over-metal3
  capacitance under each MIM top plate, 72 fF for a 28.7 um unit (4.5 % of
  the unit; checked on one generated unit). The top plate (capm) lies
  between the two metals, so this may be counted twice. The match is
  centred on the sign-off's extraction as it is; if the count is wrong the
  real resonance sits ~1.7 % high. Not verified against another extractor.

## 15. The drawn core against its schematic, at tt

`signoff sim signoff/ramix.toml downconv class_ab s11 lo_leak --corner tt
--samples 0`, with the core extracted (ext1) and with `--schematic` (sch1),
the same sources (Cex 27.8 um; the schematic core has no wire loads since it
is drawn). LO leakage over mismatch from the whole run (extracted) and the
first whole run of this change (schematic, Cex 29.6 um).

| Figure | Schematic | Extracted | Shift, and its cause where over 0.5 dB |
|---|---|---|---|
| Conversion gain (dB) | 19.62 | 20.18 | +0.56: the match is centred on the extracted core, so the gate swing at 403 MHz is 4.06 against 3.76 (+0.67 dB); the drawn IF nodes' extra capacitance takes ~0.1 dB back at 10 MHz |
| S11 worst, 400 to 406 MHz (dB) | -11.82 | -25.49 | -13.7: Cex was cut for the drawn G and RFIN capacitance (note 14), so the bare schematic resonates at 423 MHz, the extracted core at 401 MHz |
| Class-AB ratio | 2.293 | 2.247 | -2 % |
| LO leakage, nominal (dBm) | -196.7 | -108.0 | the drawn core is not perfectly symmetric (IFP and IFN wires 45 and 43 fF to VSS); both are far under the -55 dBm stretch limit |
| LO leakage, worst of 8 samples per corner (dBm) | -83.3 | -83.5 | mismatch sets it, drawn or not |

## 16. The LO duty and the IF loads set the blocker's second-order product

Seen: `make crossings` (benches/blocker.sp on one copy, core extracted, 8
mismatch samples): im2_dbc -66 to -44 dBc at tt and -64 to -44 dBc at
ss_hot, an IIP2 of +22.3 and +21.7 dBm in the worst samples (nominal -72
dBc at tt, the drawn core's own asymmetry). doc/crossings.md has each
sample.

Which mismatch: `make im2-study` at tt, the leaf blocks' transistor
schematics, the same seeds, one group's mismatch taken away at a time
(worst of 8, dBc; all mismatch -40.5, sample 2):

| Taken away | Worst | What moved |
|---|---|---|
| the LO buffer chains (LO duty) | -43.6 | sample 2 from -40.5 to -54.1; samples 3, 4, 5 and 8 down 10 to 17 dB, 1, 6 and 7 by 2 to 6 dB |
| the IF loads (RL, CL) | -42.1 | samples 1 and 6 down ~10 dB (-40.8 to -50.4, -41.4 to -51.9) |
| the switch pair | -40.6 | nothing |
| the IF followers and sinks | -40.5 | nothing |
| all four | -103.9 | Mgm's, the replica's and the mirror's mismatch alone leave it at the nominal level |

Rerun with the whole mixer drawn (`make crossings` and `make im2-study`,
2026-12-24, doc/crossings.md): on the mixer extracted, -72 to -43 dBc at tt
and -75 to -39 dBc at ss_hot (IIP2 +21.1 and +16.9 dBm in the worst
samples); the study on the schematics (the leaves' levels from ip/, no
wiring C) gives -41.7 dBc with all mismatch, -43.8 with the LO chains'
taken away, -45.1 with the IF loads', -41.7 with the switches' or the
followers', and -106 dBc with all four: the same two groups set it.

Rerun after the LO path's wire C was cut (note 32; `make crossings`,
`make im2-study` and `make blocker-sweep` on b568aab, 2026-12-25,
doc/crossings.md and doc/blocker_sweep.md): over mismatch -58.6 to -42.5
dBc at tt and -64.9 to -40.4 dBc at ss_hot (IIP2 +20.5 and +18.4 dBm in
the worst samples); the extraction's device order changed, so a sample
number names other draws than before. The study on the schematics is
unchanged (-41.7 dBc with all mismatch, -106.1 with all four groups'
taken away). The nominal product on the mixer extracted rose: -66.9 dBc
at tt and -64.8 dBc at ff_cold at -22 dBm (-74.0 and -74.0 before), an
IIP2 near +43 dBm, still over 20 dB under the worst mismatch sample.

Which step: `signoff sim signoff/ramix.toml blocker --corner tt,ff_cold
--samples 0` on a checkout of each layout commit between the two records
(`make layout` there): -74.0 and -74.0 dBc (tt, ff_cold) on 29e5a67,
-65.9 and -63.6 on 8ca13f1 (each LO phase wired from one side of the
switch pair), -67.3 and -65.1 on b20d0e2, -66.9 and -64.9 on bca7ead and
on the product. Which wiring C: scratch copies of the product's flat
extraction (tt, `signoff sim` through a scratch configuration with the
netlist key, not committed), each with some Cw elements averaged with
their P/N mirror image (LOPI with LONI, IFP with IFN, IFOUTP with IFOUTN,
LOP with LON, the buffers' MID nets): unchanged -66.9 dBc; every Cw
mirrored -104.7 (the wiring C's asymmetry sets the whole nominal
product); the LO nets' Cw -71.4; the IF nodes' -78.0, of which their Cw
to NB alone -72.8 (IFP-NB 1.73 fF against IFN-NB 0.14 fF), to VSS and VDD
alone -68.0, to the LO nets alone -68.4, to D alone -66.3. So the IF
nodes' asymmetry, NB's coupling above all, was there before; on 29e5a67
the LO side's asymmetry (LOPI 1.1 fF more to VSS than LONI, 0.72 fF
LOPI-LONI) partly cancelled it, and 8ca13f1 took that away (LOPI-VSS
4.57 to 3.45 fF, LOPI-LONI 0.72 to 0.26 fF).

Fixed in part, NB's term (791f9e5): the top's NB column (metal4, x 200.6
to 201.6, from the core's north edge down to the IF axis) passed IFP's pin,
line and CL array and nothing of IFN's. A stub on NB alone mirrors it below
the axis (y 3.0 to 48.5, 1.5 um above the south VDD link), so it passes
IFN's alike: IFP-NB 1.728 fF and IFN-NB 1.732 fF on the whole mixer
extracted (`signoff extract signoff/mixer.toml ramix`; 1.728 and 0.139
before). The nominal product, `signoff sim signoff/ramix.toml blocker
--corner tt,ff_cold --samples 0` on that layout, at -22 dBm: -71.9 dBc at
tt and -70.5 dBc at ff_cold (-66.9 and -64.8 before), short of the -74.0
of 29e5a67 by 2.1 dB at tt; over mismatch at tt (`signoff sim
signoff/ramix.toml blocker --corner tt`, 8 samples) -59.3 to -42.4 dBc,
and on `make crossings` (be6c6bd, doc/crossings.md) -59.3 to -42.4 dBc at
tt and -64.6 to -40.5 dBc at ss_hot (IIP2 +20.4 and +18.5 dBm in the worst
samples; -58.6 to -42.5 and -64.9 to -40.4 before): the mismatch still sets
the worst case, and the crossings' corner table moved by at most one in
the last digit. What stays is inside the drawn
core: its own extraction (`signoff extract signoff/core.toml ramix_core`)
has IFP-VSS 45.20 against IFN-VSS 42.94 fF, IFP-VDD 182.86 against 181.79
fF and IFP-D 2.23 against 1.42 fF, and the whole mixer's IF-node
differences are the core's (2.26, 1.04 and 0.81 fF): the top adds none.
The IF lines in core.py differ in length and route (IFP's jogs north at x
145 to reach its CL array): drawing them as mirror images would take the
rest of the IF nodes' term away (the scratch copies above gave -78.0 dBc
with every IF-node Cw mirrored). Not done: no limit applies, and
mismatch sets the worst case. `make im2-study` rerun (started on 791f9e5
with the LEF writer's layout/ changes not yet committed; the study reads
only ip/'s schematics, no wiring C, so the top does not reach it): the
same figures, sample for sample, as on b568aab (-41.7 dBc with all
mismatch, -45.1 with the IF loads' taken away, -43.8 with the LO chains',
-106.1 with all four groups'; doc/crossings.md).

Which IF-node asymmetry, on e580eb1's layout (the NB stub in place): the
scratch method again. The whole mixer's flat extraction (`signoff extract
signoff/mixer.toml ramix` after `make layout`) has IFP 2.26 fF more than
IFN to VSS (47.31 against 45.04), 1.04 fF more to VDD, 0.81 fF more to D,
and to the LO lines IFP-LOPI 0.198 against IFN-LONI 0.287 fF and IFP-LONI
0.159 against IFN-LOPI 0.046 fF. Copies of it with chosen Cw elements
averaged with their P/N mirror image, each through a scratch configuration
(the locked limits, ramix from the copy by the netlist key, the blocker
bench; not committed), `signoff sim SCRATCH blocker --corner tt --samples
0`, whole mixer extracted, -22 dBm (dBc):

| Mirrored | im2_dbc |
|---|---|
| nothing (the copy as extracted) | -71.9, as the sign-off's own run |
| IF nodes to VSS | -74.1 |
| IF nodes to VDD | -72.9 |
| IF nodes to VSS and VDD | -75.2 |
| IF nodes to VSS, VDD and D | -73.3 |
| IF nodes to D | -71.0 |
| IF nodes to LOPI and LONI | -74.4 |
| IF nodes to NB, SRC, G and the followers' outputs | -72.1 |
| every IF-node Cw | -78.1 |
| every Cw | -104.6 |

So two terms of about the same weight set the -71.9: IFP's extra C to
VSS (and to VDD), which is IFP's line being 46 um longer (the jog north
at x 145 beside the VDD trunk), and the IF nodes' C to the LO lines; D's
asymmetry partly cancels the rest (mirrored alone it costs 0.9 dB).

Fixed, the drawn fix (1b8ed44, layout/core.py; front_end() untouched:
build/layout/ramix_iq_core.gds and ramix_iq.gds equal to e580eb1's byte
for byte, and `$PYTHON_EXE studies/gds_xor.py` on ramix_iq_core empty on
every layer). What was drawn, in the order tried:

- The IF lines (if_loads): from the switch pair east at y 17.4 to 18 (IFP)
  and its mirror about the pair's axis y = YS (IFN), north in two risers
  mirrored about the RL pack's axis (x = 128 -+ 6), east into the CL arrays
  at 3 um either side of their axis (y = 49.75): the two lines carry the
  same metal3 within 0.6 um, both cross the VDD trunk alike, neither runs
  beside the other's array. RLp and RLn reach their risers by mirrored
  metal2 links, and the pack's VDD bar (metal2, y 30) runs on west past
  IFP's riser as it runs east past IFN's. In the switch pair the D bar lies
  between the IF bars (IFP 0.7 um north, IFN 0.7 um south, both over the
  same three D stripes) and D's metal3 column gets a stub as far past IFN's
  bar as it passes IFP's; the IF exits are mirror images about y = YS.
  Whole mixer extracted, IFP less IFN: VSS -0.30, VDD -0.04, D +0.31 fF;
  `signoff sim signoff/ramix.toml blocker --samples 0` at tt and at
  ff_cold: -74.7 and -71.6 dBc. Scratch copies of it (as above, tt): every
  IF-node Cw mirrored -80.9, their C to the LO lines alone -82.7, to VSS
  alone -74.5: now the LO coupling led (IFP-LOPI 0.188 against IFN-LONI
  0.324, IFP-LONI 0.197 against IFN-LOPI 0.069 fF). Its cause: LONI's
  metal2 runs south to its pin under both IF exits, LOPI's under neither.
- Failed: LONI's crossing moved to metal1 (0.17 um) with a VSS metal2
  shield over it, and the IF risers of the pair 1 um further east. The IF
  nodes' C to the LO lines matched within 0.05 fF, but LONI's C to VSS
  rose by 0.47 fF (3.22 to 3.70: metal1 lies nearer the substrate, and
  the shield), and the product rose to -70.6 dBc at tt (scratch copy as
  extracted; every IF-node Cw mirrored -71.3): the LO lines' own
  imbalance moves the LO edges. Fix: both dropped; LOPI crosses too,
  below.
- Kept: a LOPI stub (metal2, as wide as LONI's line, from LOPI's south
  line via f6's pad) up across both IF exits, dead-ended 0.3 um past IFP's;
  LONI's line moved east to XS + 4.3 (1.2 um from the stub, jogging west
  to its pin at the south edge) and the IF risers of the pair to XS + 6.
  A first cut (the stub fed along LOPI's metal1 line, LONI at XS + 3.9,
  the risers at XS + 5) gave -79.2 and -76.9 dBc at tt and ff_cold
  (scratch copies as extracted); fed on metal2, as kept:

`signoff sim signoff/ramix.toml blocker --corner tt,ff_cold --samples 0 -j
2` on 1b8ed44's layout (`make layout`, 2026-12-25), whole mixer extracted,
at -22 dBm: -81.2 dBc at tt and -78.9 dBc at ff_cold (-71.9 and -70.5
before); gain_change_db 0.115 and 0.148 dB. The aim of -74 dBc at tt is
met. Its extraction, IFP against IFN: VSS 47.59 against 47.85, VDD 185.06 against
185.10, D 2.19 against 1.91 fF; IFP-LOPI 0.254 against IFN-LONI 0.291,
IFP-LONI 0.171 against IFN-LOPI 0.162 fF; on the core's own extraction
IFP's total wiring C 234.24 and IFN's 234.21 fF (235.75 and 231.54
before). Scratch copies of it (tt): every IF-node Cw mirrored -81.0, every
Cw but the IF nodes' -101.2, LOPI's and LONI's own Cw (to VSS, VDD, D,
their buffers) alone -95.0: what is left is the LO lines' own imbalance,
LOPI 3.68 against LONI 3.25 fF to VSS (the stub) and LONI 0.36 against
LOPI 0.26 fF to D; the LO buffers' inputs and the followers' outputs
(LON 0.20 fF more to VSS than LOP, IFOUTN 0.29 more than IFOUTP, both in
the top) move it by 1 dB or less (-80.3, -81.4 mirrored).

The rest of the design on that layout: `signoff run signoff/core.toml`
SIGNOFF PASS (DRC, LVS, pex, lock, core_s11 -10.643 dB worst at ss_cold as
before, the fault replica_gate_on_g caught); ramix_core.wiring_fF 1633.0
fF (1628.5 before): by net, IFN +2.67 fF (it now runs as far as IFP),
IFP -1.51, LOPI +0.70 (the stub), LONI +0.17, D +0.50, VDD +2.0 (the
pack's VDD bar west past IFP's riser), VSS +4.5. `signoff run
signoff/mixer.toml` SIGNOFF PASS (DRC, LVS, LEF, mixer_gain 18.42 dB worst
at ss_hot, nb_branch_open caught); ramix.wiring_fF 1755.2 fF (1750.7 by
the same sum on e580eb1's extraction). `signoff sim signoff/ramix.toml
downconv --corner tt --samples 0`: 20.044 dB, as before. Through the
scratch route, nominal: lo_leak at tt -115.2 dBm at the RF port (-116.9
before; the row's limit -55 dBm over mismatch), lobuf at ss_cold LOPI's
edges 79.6 / 77.2 ps and LONI's 78.8 / 76.6 ps (rise / fall; 77.3 / 75.9
and 78.2 / 76.6 before), the phases' skew -0.53 / -0.60 ps (+0.57 / +0.62
before). The planted faults' patches apply with `patch -p1` (offsets
only); source_resistor's patched core and top build, and the patched
mixer passes DRC and LVS and extracts (scratch configuration). Over
mismatch at tt (`signoff sim signoff/ramix.toml blocker --corner tt -j 3`,
8 samples, same layout): -59.9 to -42.3 dBc (-59.3 to -42.4 before): the
mismatch still sets the worst case, 39 dB over the nominal figure;
doc/crossings.md was not rerun.

Cause: Mgm's square law puts desired x blocker at 10 MHz on D; a
balanced commutator with balanced loads keeps it common mode. A duty error
of the LO (the two buffer chains' threshold mismatch moves their edges, and
the first inverter, 0.5 / 1 um at L = 0.15 um, is small) passes part of it
as a differential IF, and an RL or CL imbalance turns the common mode into
a differential signal; the two add as vectors, so each sample has its own
leader. Not fixed: no limit applies (a datasheet figure); larger first
inverters and larger RL would lower it, at LO power and area.

## 17. The class_ab headroom figures read tables from outside the bench (DR-6)

Seen: ramix/post.py took the VDSsat of Mgm and of the follower sink for
vds_margin_gm_min_v and if_line_v from the gm/ID tables that `make tables`
had written into build/gmid before the run. That is a result from outside
the bench: without the tables the class_ab figures went unmeasured, and a
stale table would have been read as this run's.

Fix: benches/class_ab.sp sweeps two nominal kit devices of its own after
its two transients, Mgm's unit (2.4 / 0.5 um, one finger, as the extraction
gives each of the 20) and the sink as drawn (12 / 1 um, 12 fingers), at
VDS = vdd/2, VSB = 0, VGS 0 to 2 V, and writes their ID and the kit's
vdsat (class_ab_vdsat.wrdata in its run folder); the post step reads that
and refuses a gate voltage outside the sweep. `mult=1e12` on the two kit
instances divides only their mismatch sigma (the kit's subckt uses mult
nowhere else), so under mismatch they stay nominal: a hand run at tt with
the mismatch switch on gave the same vdsat to 1e-7 with mult=1e12 and 3.6 %
higher at VGS = 0.745 V with mult=1.

Check: `signoff sim signoff/ramix.toml class_ab --corner tt -j 2` (core
extracted, LO buffers and followers schematic), once before the change
with the tables and once after it with no build/gmid:

| Figure (V) | Tables | The deck's own sweep |
|---|---|---|
| vds_gm_min_v | 0.34188 | 0.34188 |
| vds_margin_gm_min_v | 0.082517 | 0.082517 |
| if_line_v | 1.00189 | 1.00154 |
| if_margin_v | -0.10787 | -0.10752 |

Mgm's figures agree exactly (the table was drawn with the same 2.4 um
finger); the sink's line moves 0.35 mV, the table's sink being 10 / 1 um
in 10 fingers. The 8 mismatch samples of the same command gave the same
current ratio in every sample (2.1525 to 2.5468) before and after: the two
extra devices do not move the mixer's own draws.

## 18. The MIM plates' overlap on the extraction: the match holds both ways (DR-16)

Seen: signoff's extraction of the drawn core (Magic, the kit's rules) holds
metal4-over-metal3 area capacitance, 84.03 aF/um2, under every MIM top
plate: 622.9 of the 683.4 fF between RFIN and G (nine Cc units of 69.2 fF),
64.9 of the 79.3 fF between G and SRC (Cex), 161.2 of the 182.9 and
181.8 fF between each IF node and VDD. The capm plate lies between the two
metals and the MIM model already holds the plates' capacitance, so this is
likely counted twice (design review DR-16). Cex was re-centred on this
extraction (note 14), so on silicon the loop would sit higher.

Check: `make mim-check` (studies/mim_check.py; doc/mim_check.md has the runs,
commit 4071234, 2026-12-24) takes the overlap out of the Cw elements and
runs core_s11 and downconv at the four corners on both netlists, the
corrected one through a scratch configuration whose ramix_core is the
corrected netlist file (the same route with the uncorrected copy repeats
the sign-off's figures at tt exactly). Core extracted, LO buffers and IF
followers schematic:

| Corner | S11 worst (dB), extracted / corrected | f_res (MHz) | Gain (dB) |
|---|---|---|---|
| tt | -25.49 / -20.48 | 401.3 / 408.4 | 20.18 / 20.34 |
| ss_cold | -11.78 / -14.26 | 382.2 / 388.3 | 19.41 / 20.06 |
| ss_hot | -12.11 / -9.56 | 421.9 / 430.3 | 18.25 / 17.76 |
| ff_cold | -12.29 / -9.84 | 422.5 / 430.9 | 19.57 / 19.20 |

Result: the loop resonates 6 to 8.4 MHz higher without the overlap, as
DR-16 estimated (~ 8 MHz). S11 holds its -8 dB on both netlists at every
corner, but on the corrected one the low-C corners keep only 1.6 dB
(ss_hot) and 1.8 dB (ff_cold) of margin, against 3.7 dB on the extraction;
ss_cold, which sat lowest, moves towards the band and gains. The gain moves
-0.49 to +0.65 dB, far from its 10 dB limit. Not re-sized: the sign-off
stays on signoff's extraction, and which of the two holds on silicon is
open until the kit's MIM model and extraction rules are settled; a re-size
of Cex for the corrected netlist would cost the extracted netlist's margin
at ss_cold. (Since re-centred between the two netlists: note 22.)

## 19. The system model: what failed on the way to its four rows

Built: model/ramix.va, one bulk-referenced EKV device for every MOS of the
mixer, and ramix/model.py, which fits it per device kind at each corner from
the kit (one unit of each schematic block's device, VSB stepped for the
switch and the follower) and carries the extracted core's network as ideal
R and C (architecture.md, Model). Runs: `signoff sim signoff/ramix.toml
model --corner tt` and `model_p1db --corner tt` while building, then the
whole run (README, results).

- **A constant slope factor could not hold the follower and the switch.**
  Seen in the first fit (vP = (vGB - VT0 + sigma vDB)/n, ln iD over the
  whole sweep, tt): rms errors of 32 % on currents above 100 nA for the
  switch and the follower, up to +166 % for the switch near threshold at
  VDS = 1 V and -90 % for the follower at VSB = 0.9 V. Cause: with one n
  the threshold moves linearly with VSB, the kit's as a square root, and
  the subthreshold tail of short devices pulled the fit. Fix: EKV's
  pinch-off voltage with a body factor gamma (model/ramix.va's header),
  and for every kind but Mgm's the fit takes only currents above 5 % of the
  kind's operating current (ramix/model.py, FIT_FLOOR); Mgm's kind keeps
  VGS,Q +- 0.45 V as DR-15 asks. The follower then fits within about
  +-10 % over VSB 0 to 0.9 V where it carries current, and the model's
  follower gain is within 0.05 dB of ramix_ifbuf's at each corner.
- **The extraction names either side the drain.** The first operating
  points of the pfet mirror came out with VGS = 0.10 V: Magic wrote the
  device as VDD xmir_pd irep, drain on VDD. Fix: ramix.model.orient takes
  the lower terminal (nfet) or the higher (pfet) as the source; the
  equation itself is symmetric.
- **A fit of the extracted sizes could not see a schematic slip.** The
  first model took its device kinds from the extracted netlist, so a slip
  in a block's schematic moved nothing. Now each extracted device is
  matched by its nets to its schematic device, whose sizes give the kind
  that the fit sweeps: the devices are the schematic blocks', the network
  the layout's. The planted fault replica_length (the replica written at
  0.15 um) moved the model's gain error at tt from 0.09 to 1.44 dB (1.29 dB
  at ss_hot), with Mgm's model current at 125 uA against 197 uA.
- **The first planted model fault was too weak to keep.** A thermal
  voltage written as 25.852 mV instead of $vt moved the gain error to
  1.05 dB at ss_cold and 0.95 dB at ss_hot (`signoff sim` on a patched
  copy): past the limit at one corner by 0.05 dB. It was not kept; the
  kept model fault refers the device to its source instead of its bulk
  (DR-12's slip): gain error 1.66 dB at ss_cold and 1.69 dB at ff_cold,
  0.09 dB at tt, where the followers' +1.1 dB is offset by the switch
  pair's D, 161 mV higher.
- **The pfet mirror's output conductance set IQ.** With ln iD and gm/ID
  alone, the fitted pfet had almost no DIBL, so the model's mirror gave the
  replica its full 10 uA where the kit's gives 9.4 uA at ss_cold (its
  output's VSD is 0.4 V under the diode's): Mgm's model IQ 186 uA against
  182 uA, the gate swing 0.19 dB over the transistors'. Fix: gds/ID at each
  kind's operating point as a second, lighter constraint (a 50 mV VDS
  sweep of the kit's unit there): IQ 184 uA, swing error 0.10 dB, gain
  error 0.04 dB at ss_cold.
- **The intercept depends on the level.** The model's third-order
  products do not rise at a slope of 3 throughout: `make model-sweeps`
  (doc/model_sweeps.md, commit d48363c) finds IM3 slopes of 2.5 to 4.0
  between 5 dB steps from -40 to -20 dBm a tone (3.2 to 3.6 at tt and
  ss_cold) and 4.1 to 5.0 in the step to -15 dBm, where the
  class-AB rise and the headroom compression both act, so the intercept
  computed at each level falls as the level rises (tt: +1.9 dBm at -40,
  -1.2 at -25, -7.0 at -15 dBm). The bench therefore takes two tones at four
  levels, 25 to 10 dB under its own P1dB, and reports the lowest intercept
  (iip3_dbm, -3.5 dBm at ss_hot, the worst corner) with the slope of a
  straight line through the products (im3_slope, 3.19 to 3.41).
- **Knee of Mgm (DR-14).** The fitted equation overestimates iD at
  VGS,Q + 0.3 V for VDS 0.1 to 0.3 V by 19 to 27 % (knee_error_pct): the
  kit's device has series resistance and velocity saturation that the
  long-channel form lacks. Left: the P1dB that this knee could misplace
  agrees with the transistors within 0.30 dB at tt (whole run of commit
  565cbc4: -11.61 dBm model, -11.91 dBm transistors with the core
  extracted). The model's Mgm reaches a VDS 56 to 64 mV lower than
  class_ab's at -15 dBm at every corner; it is printed beside class_ab's.

## 20. Drawing the LO buffer and the IF follower: what failed on the way to DRC and LVS clean

layout/lobuf.py and layout/ifbuf.py place the kit's Magic-generated devices
(helpers shared in layout/cells.py, which reuses layout/core.py's drawing
code). Sizes are the schematics' (ip/ramix_lobuf.spice, ip/ramix_ifbuf.spice);
the generator's `w` is per finger, so the 6 um pfet of the LO buffer is
`w 2 nf 3` and the follower `w 5 nf 8`. Checked by `signoff run
signoff/mixer.toml`: KLayout and Magic DRC zero and LVS match for both cells
(ramix_lobuf 4 devices and 4 ports, 38.7 um2; ramix_ifbuf 2 devices and 5
ports, 179.3 um2). Failures met on the way, each with its fix:

- Metal1 minimum area: the gate contact pads the generator draws are too
  small alone once no wire lands on them. Fix: each used pad is grown.
- Metal1 notches at the ring corners: the 80 % contact coverage on a
  ring's side (design-notes 14) left steps where the sides meet. Fix: the
  sides' metal1 closed to full height.
- psdm spacing between the follower's and the sink's rings. Fix: 0.4 um
  between the rings, the two joined in metal1.
- Metal1 step at the IN and NB vias on the gate bars. Fix: gate bars
  0.35 um tall.
- The kit staggers the gate contacts of 0.15 um fingers north and south; a
  poly bar joins the n2 and p2 fingers, so each gate is wired from the side
  between the rows only.

Not yet done: the top script that places these cells with ramix_core (the
LO buffers mirrored under the switch pair, the followers beside the IF
nodes), its LEF, and the rows on the whole mixer extracted; until then the
rows of signoff/ramix.toml still simulate the LO buffers and the IF
followers as schematics (signoff/pending: mixer_top, mixer:spec:mixer_gain).

## 21. The mixer's xschem symbol netlisted as an empty subcircuit

ip/ramix.sym, the symbol an integrator places, first netlisted (xschem 3.4.7,
batch) as an empty `.subckt ramix ... .ends` that shadows the real one: a
subcircuit symbol with no schematic beside it is netlisted so. Fix: the
symbol's spice_sym_def includes the nine block files by absolute paths found
beside the symbol (ip/ramix.spice alone has no .include of its children).
tests/test_symbol.py netlists a schematic that places the symbol
(tests/cases/symbol/place_ramix.sch) and checks the instance's pin order
against `.subckt ramix`, that no symbol is missing, that no empty
`.subckt ramix` is written and that every block used is defined; with
`spice_sym_def` removed, or two pin boxes swapped, the test fails (tried).

## 22. Re-centring the input loop between the two extractions (DR-16)

Seen: doc/mim_check.md of commit 4071234 (Cex 27.8 um, Cc nine units of
28.7 um): worst S11 from 400 to 406 MHz -11.78 dB at ss_cold on signoff's
extraction, but -9.56 dB at ss_hot and -9.84 dB at ff_cold once the MIM
plates' metal4-over-metal3 overlap is taken out (the corrected extraction,
note 18); the resonance ran from 382.2 to 422.5 MHz on the one and from 388.3
to 430.9 MHz on the other. The aim: S11 at most -11 dB on both netlists at
the four locked corners.

Analysis: Zin = jw(Lg + Ls) + 1/(jw Cc') + 1/(jw Ct) + gm Ls / Ct + the
inductors' loss, so the loop resonates on Ceff = Cc' Ct / (Cc' + Ct), with
Cc' ~ 15.7 pF (Cc and its wiring) and Ct ~ 1.95 pF (the gate swing 4.06 at
tt is 1/(w Ct 50 ohm)). A relative change of Ct moves Ceff by
Cc'/(Cc' + Ct) = 0.89 of it, one of Cc' by 0.11; Cex is ~ 0.8 of Ct, so a
change of Cc moves the resonance about a sixth as much as the same fraction
of Cex. Two things spread the resonance, and both scale with the MIM area:
the kit's MIM corners (cap high at ss_cold, low at ss_hot and ff_cold), +-5 %
on either netlist; and the plate overlap, 84 aF/um2 against the MIM's
2 fF/um2, 4.2 % of each plate, which puts the corrected netlist 1.7 to 2 %
higher (65 fF of Ct, 3.0 % of Ceff; 623 fF of Cc', 0.4 %). No split between
Cex and Cc narrows them: the ratio of the highest-risk pair, ss_hot
corrected over ss_cold extracted, stays 1.126 at every Cex tried. S11
against the resonance, from the record: 0.41 dB/MHz at ss_cold (extracted)
and 0.30 dB/MHz at ss_hot (corrected). Scaling every resonance by s, the two
meet at s = 0.992 (-0.8 % in f, +1.6 % in Ceff, +34 fF of Ct); Cex's
capacitance grows by 4.17 w + 0.76 fF/um (area, perimeter and plate
overlap), 117 fF/um at 27.8 um, so Cex ~ 28.1 um, with both worst cases near
-10.6 dB: -11 dB on both is out of reach by ~ 0.4 dB with Cex and Cc alone.

Runs: for each size, layout/core.py and ip/ramix_gm.spice set alike, the
core rebuilt, `signoff sim signoff/core.toml core_s11` at the four corners
(extracted), and the same bench on that run's netlist with the overlap taken
out as studies/mim_check.py does (corrected), through a configuration like
the check's scratch one. Worst S11 from 400 to 406 MHz over the four corners,
the resonance's span over the corners, and the gate swing at ss_cold:

| Cex (um) | Cc units (um) | Worst, extracted (dB) | Worst, corrected (dB) | f_res extracted (MHz) | f_res corrected (MHz) | Worst of both (dB) | Gate swing ss_cold, extracted / corrected |
|---|---|---|---|---|---|---|---|
| 27.8 | 28.7 | -11.78 (ss_cold) | -9.56 (ss_hot) | 382.2 to 422.5 | 388.3 to 430.9 | -9.56 | 3.45 / 3.68 |
| 28.0 | 28.7 | -11.09 (ss_cold) | -10.17 (ss_hot) | 380.1 to 420.2 | 386.2 to 428.6 | -10.17 | 3.36 / 3.60 |
| 28.1 | 28.7 | -10.77 (ss_cold) | -10.50 (ss_hot) | 379.0 to 419.1 | 385.1 to 427.4 | -10.50 | 3.31 / 3.56 |
| **28.14** | 28.7 | -10.64 (ss_cold) | -10.63 (ss_hot) | 378.6 to 418.6 | 384.7 to 427.0 | **-10.63** | 3.29 / 3.54 |
| 28.15 | 28.7 | -10.61 (ss_cold) | -10.67 (ss_hot) | 378.5 to 418.5 | 384.6 to 426.8 | -10.61 | 3.29 / 3.54 |
| 28.2 | 28.7 | -10.46 (ss_cold) | -10.84 (ss_hot) | 378.0 to 418.0 | 384.1 to 426.3 | -10.46 | 3.27 / 3.52 |
| 28.3 | 28.7 | -10.17 (ss_cold) | -11.19 (ss_hot) | 376.9 to 416.8 | 383.0 to 425.1 | -10.17 | 3.22 / 3.47 |
| 28.1 | 29.0 | -10.64 (ss_cold) | -10.67 (ss_hot) | 378.5 to 418.6 | 384.7 to 426.9 | -10.64 | 3.30 / 3.55 |
| 28.2 | 28.4 | -10.58 (ss_cold) | -10.69 (ss_hot) | 378.4 to 418.4 | 384.5 to 426.7 | -10.58 | 3.28 / 3.53 |

From these, ss_cold (extracted) reaches -11 dB at a resonance of 379.8 MHz
or more, ss_hot (corrected) at 425.1 MHz or less: a ratio of 1.119 against
the 1.126 that the two keep, 0.6 % short. The larger and smaller Cc units
(re-centred with Cex) land on the same worst case within 0.05 dB, as the
analysis says; their layouts were not drawn.

Result: Cex 28.14 um (1.61 pF at tt), Cc unchanged, layout and schematic
together; the core's outline (199 x 142 um) and its pins stay where they
were (Cex grows away from its fixed corner). `signoff run
signoff/core.toml` (commit 4912b2f): DRC, LVS and the planted fault pass,
core_s11 -10.64 dB at ss_cold (limit -8 dB). doc/mim_check.md (`make
mim-check`, commit 4912b2f): worst -10.64 dB (ss_cold) on signoff's
extraction and -10.63 dB (ss_hot) on the corrected one, -20.45 and
-25.63 dB at tt; conversion gain 18.43 dB or more extracted, 18.02 dB or
more corrected (ss_hot). -11 dB on both is not met; the best centring holds
-8 dB with 2.6 dB to spare on both, against 1.6 dB on the corrected netlist
before.

Rerun on the whole mixer drawn. With ramix the one leaf of
signoff/ramix.toml, downconv's run folders hold one flat extracted subckt
ramix, and the check, which still looked for ramix_core there and listed
the buffers' schematics in its scratch configuration, stopped. Fix: it
takes the overlap out of each netlist it simulates, the core alone
(core_s11) and the flat ramix (downconv, the core's gate as xcore_g), with
DR-16's totals checked on both, and its scratch configuration lists both
cells by their netlist files. doc/mim_check.md (`make mim-check`, commit
a342291): S11 and f_res as above (the core is unchanged); the top's wiring
adds 2.2 fF to each IF node's C to VDD (185.1 and 184.0 fF in the flat
mixer, within 2 % of DR-16's 183 fF) and nothing to RFIN-G or SRC-G;
conversion gain on the whole mixer extracted flat 18.41 dB or more
(ss_hot), 18.00 dB or more corrected; the uncorrected copy through the
netlist key repeats step 1 at tt exactly (S11 -20.4532 dB, gain
20.0430 dB).

What else moved, extracted core, LO buffers and IF followers schematic,
`signoff sim signoff/ramix.toml BENCH --corner C --samples 0` on 27.8 um (the
layout of commit 1dd74f1) and on the sizes of commit 4912b2f:

| Figure | 27.8 um | 28.14 um |
|---|---|---|
| Gate swing tt / ss_cold / ss_hot / ff_cold (s11; 27.8 um: the whole run's, DR-1) | 4.06 / 3.45 / 4.17 / 3.66 | 3.99 / 3.29 / 4.26 / 3.72 |
| Conversion gain, ss_hot (downconv, dB) | 18.25 | 18.43 |
| Blocker gain change at -22 dBm, ss_hot (blocker, dB) | 0.199 | 0.193 |
| Class-AB ratio at -15 dBm, worst (class_ab) | 2.136 (ss_hot) | 2.128 (ss_hot) |
| Class-AB ratio at -15 dBm, ss_cold (class_ab) | 2.279 | 2.234 |
| IF margin under the follower line, ss_cold / ss_hot / tt / ff_cold (class_ab, V) | -0.288 / -0.140 / -0.108 / +0.044 | -0.268 / -0.136 / -0.094 / +0.048 |
| DSB noise figure, ss_hot / ss_cold (noise, dB) | 10.21 / 8.21 | 10.21 / 8.37 |

The cost is DR-1's gate swing at ss_cold, 3.29 against 3.6 (3.45 before;
signoff/pending: dr1_gate_swing): the loop now sits lower on signoff's
extraction, so at 403 MHz the high-C corner is further above its resonance.
On the corrected netlist it is 3.54.

Not tried: the spread itself. Reaching -11 dB on both takes ~ 0.6 % off the
resonance's spread, e.g. part of Ct from a capacitance outside the MIM
corners, or settling which of the two extractions silicon follows (DR-16),
after which the centring serves one netlist: on either alone the corners'
spread leaves -11.8 dB or better.

## 23. The whole mixer drawn: the top, its wires and what the extraction moved

layout/top.py places ramix_core at the origin, the two LO buffers 2.55 um
under its south edge, mirrored about the switch pair's axis (x = 61.23 um),
and the two IF followers east of the IF pins, mirrored about the IF pair's
axis (y = 49 um), and draws the wires between them at hand coordinates
(architecture.md, "Drawn mixer"):

- each buffer's output runs 1.5 um along and 4.5 um up to its gate pin: the
  two L's have the same length; LOPI's pin is on metal1, so that path has one
  via1 more than LONI's. The nearest RF net, SRC's plate, is over 20 um from
  every LO wire.
- each follower's IN is a straight line from its IF pin (one via2); NB
  leaves the core's north edge on metal3 through the core's empty north-east
  corner, comes down a metal4 column east of the core to the IF axis and
  splits there into two equal metal2 branches.
- VSS: a metal3 strap along the south edge joins the buffers' rails, the
  followers' column and the core's metal3 trunk, which is led down on
  metal4 because the core's IF lines cross under it on metal3 (y 11.4 and
  17.4 um); VDD: the core's metal4 trunk led to the south edge, a metal3
  strap over the buffers' rails, a metal4 column east of the followers fed
  from the core's south VDD link.

The first draw passed DRC (KLayout, Magic), LVS (39 devices, 20 nets) and
the LEF check; `signoff run signoff/mixer.toml` then gave mixer_gain 18.23
to 20.19 dB on the whole mixer extracted, the area 34,602 um2 (budget
36,000). The planted layout fault nb_branch_open (the NB branch to IFN's
follower left hanging) is caught by LVS; lo_phase_copy, now planted in
ip/ramix.spice and layout/top.py alike, gives -39.8 dB at tt on the
extraction (`signoff sim` on a patched copy).

Failure met on the way: the first skew measure of benches/lobuf.sp took
LONI's falling crossing less LOPI's rising one on the same bench LO edge and
read +37 and -39 ps at tt, 20 times the 2 ps budget. Cause: that difference
is each buffer's own rise-to-fall delay difference (137 and 175 ps through
the two inverters), which both paths share, not a difference between the
paths; the bench LO's two phases are exact complements. Fix: the skew is
now each path's delay from its input's mid-swing crossing to its gate's,
the N path's less the P path's for the same edge: -0.95 ps rising and
-1.15 ps falling at tt; the crossing offset is printed apart (cross_rise_ps,
cross_fall_ps), since it is what the switch pair sees (both on for ~ 38 ps
around each crossing, which keeps D from being left open).

The whole run's figures on the drawn mixer, and the budgets (`make
budgets`, doc/budgets.md), are in the README and in doc/budgets.md.

## 24. The system model on the whole mixer drawn (DR-17)

Built: ramix/model.py reads the run's netlist as one flat extracted ramix
(signoff/ramix.toml lists ramix as its one leaf, with build/layout/ramix.gds)
and matches each extracted device by its nets to the whole mixer's
schematic, flattened with the extraction's names (xcore_g, xcore_xmir_pd,
xlbp_mid). Runs: `signoff extract signoff/ramix.toml ramix` for the names,
`signoff sim signoff/ramix.toml model --corner tt` and `model_p1db --corner
tt` while building, one whole `signoff run signoff/ramix.toml` (commit
86837f1), then `signoff sim` of the model bench on a patched copy for the
faults.

- **Fingers and dummies.** The flat extraction writes each finger as a
  device (Mgm's 20, each follower's 8 and its sink's 12), and four dummies
  (two res_high_po and two nfets with every terminal on one rail). Each
  finger is matched by gate, bulk and channel nets and counts W over its
  schematic unit; the dummies are counted apart. 81 MOS devices are
  fitted, 14 of the LO buffers are replaced by pulses.
- **The LO buffers' nets.** 14 of the 71 wiring capacitors (11.5 fF) touch
  only the buffers' own nets (LOP, LON, xlbp_mid, xlbn_mid) and the rails
  or the buffer outputs: they load the buffers, whose edges the pulses
  take from the extracted buffers in the same run, and are left with them.
  A capacitor from a buffer-only net to any other net of the mixer stops
  the run (tests/test_model.py), since it would couple the LO into the
  mixer outside the pulses.
- **The planted model fault errored instead of failing.** In the whole run
  the model fault model_source_referred gave gain errors of 2.73 dB (tt),
  3.26 dB (ss_hot) and 2.67 dB (ff_cold), and at ss_cold the model's gain
  fell to 0.1 dB, its power sweep found no compression point up to -7 dBm
  and the bench exited 1, so the row had no value there and the fault was
  not counted. Cause: the model's instances took the drain and source as
  Magic names them, either way round (half of each follower's fingers with
  the drain on IFOUT and the source on VDD), and a source-referred equation
  then refers those fingers to VDD. Fix: each model instance takes the
  schematic's drain and source (the matched schematic device says which
  extracted terminal is its drain), with its capacitances swapped alike.
  The bulk-referenced equation is symmetric, so the unpatched model's
  figures do not move (tt: gain error 0.1083 dB before and after).
- **The source-referred slip, oriented as drawn, stays inside the row.**
  With every instance in the schematic's order, model_source_referred
  moves the follower gain by +1.04 to +1.23 dB and the switch pair's D by
  +89 to +99 mV, which partly cancel: gain error 0.73 dB (tt), 0.66 dB
  (ss_cold), 0.86 dB (ff_cold), 0.92 dB (ss_hot), against the 1 dB limit,
  and the model's P1dB at tt -10.98 dBm against the transistors' -11.92 dBm
  (0.94 dB, limit 1.5 dB) (`signoff sim` on a patched copy, commit
  bdfe6e3). The earlier catches (1.66 dB at ss_cold, design note 19) were
  on instances in the extraction's order, where fingers such as the switch
  X8 (drain written on xcore_d) turn round under a source-referred
  equation. The fault is not caught by any model row on the whole mixer;
  the rows' limits are locked.

## 25. The planted source resistors did not reach the extracted core

The fault source_resistor (tests/faults/source_resistor.patch) changed only
ip/ramix_gm.spice and ip/ramix_replica.spice. Once ramix_core had its layout
key, the class_ab row simulated the core extracted from
build/layout/ramix_core.gds, which the patch left as it was: the class-AB
ratio did not move, and the fault check missed the slip (it stood in
signoff/pending). Fix: the patch draws the same devices in layout/core.py,
and the fault's entry in signoff/ramix.toml rebuilds the layout (`build =
"make layout"`):

- Rs, res_high_po 1.41 x 4 um (1.20 kohm at tt from the kit's model; the
  patch's first comment said ~1.1 kohm), west of the switch pair: the
  row's source line (SRCR) leaves Cex's plate and reaches SRC through it;
- Cs, six 28.7 um MIM units (10.0 pF), the same six units in the
  schematic, 2 x 3 under the core: top plates on SRCR, bottom plates on
  SRC through the line from Rs, so the patch holds whatever Cex's size (the
  patched core is 199 x 204 um, the product's 199 x 142 um);
- the replica's source off its ring to a resistor of Rb's size (22.2 kohm)
  along the south edge.

The patch's context leaves out the lines of Cex and Cc; it still applies
(`patch -F0`) and stays DRC and LVS clean with Cex re-sized to 25.5 um in
both files. On a patched copy after `make layout`: `signoff run
signoff/core.toml --only drc,lvs` passes (LVS: 21 devices and 10 ports
match) and the extracted netlist carries both resistors. `signoff run
signoff/ramix.toml --only faults` (the fault's rerun of class_ab_current,
extracted core, LO buffers and IF followers schematic): 1.357 at tt, 1.363
at ss_hot, 1.304 at ss_cold, 1.456 at ff_cold against the limit of 1.5
(2.14 to 2.49 without the patch), so the fault is caught. That run, with
-j 2 on a shared machine, ended in a time-out of the faults check: its
clean copy's whole spec run had not finished after 60 minutes, so no
fault got a verdict; each patched copy failed its own row (lo_phase_copy,
replica_length and model_source_referred too). A whole run on all cores is
to confirm the check. Without the patch the GDS is byte-identical (sha256
of build/layout/ramix_core.gds).

Then, on the whole mixer: in the whole run of `make test` on the drawn top
(ramix the one leaf), the fault's patched mixer could not be extracted:
signoff reported the ports SRC and VDD, and SRC and VSS, shorted through
the substrate's net, and class_ab_current gave no value at any corner.
Cause: the patch grows the core south by its Cs array, into the space
under the core where layout/top.py places the LO buffers and the south VSS
strap. Fix: the Cs array moves 12 um further south, its top plate row now
14.45 um under the core, below the strip (y -13 to 0) where the top draws
the LO buffers and its VSS strap; the SRC line reaches it west of the strap
(x 32 to 36.8; the strap starts at x 50.4) and the top plates' metal4 links
cross the strip over the buffers' metal1 and metal2. On a patched copy
after `make layout`, `signoff sim signoff/ramix.toml class_ab --corner tt`:
the patched mixer extracts, and the class-AB ratio is 1.35 (1.32 to 1.36
over 8 mismatch samples) against the limit of 1.5, so class_ab_current
catches it; its pending row is gone.

## 26. The I/Q mode's 25 % pulses overlapped by 43 to 75 ps (first cut)

Seen: `signoff sim build/lo25.toml lo25 --corner tt,ss_cold,ss_hot,ff_cold
--samples 0` (a scratch configuration: ramix_lo25, ramix_quad and
ramix_ifload on their schematics, benches/lo25.sp) on the first cut of
ramix_lo25 (NAND2 nfets and pfets 2 um, inverter 2 / 6 um as ramix_lobuf's
output stage): every pulse 679 to 711 ps wide at mid-swing against the
quarter period of 636 ps, each one falling 50.6, 74.6, 63.3 and 43.3 ps
(tt, ss_cold, ss_hot, ff_cold) after the next one rose. I and Q widths
equal (DR-20's input order holds them within 0.002 ps).

Cause: the closing edge (the closing phase falls: one NAND pfet pulls the
NAND's output up, the inverter's nfet pulls the gate down) was the slow
path: a 2 um pfet (0.18 mA at ss_cold, `python -m ramix.gmid lo25`)
against a 2 um stack (0.34 mA), and the inverter's 6 / 2 ratio put its
threshold high, so the rising NAND output reached it late and the falling
one early.

Fix: NAND pfets 4 um and inverter pfet 5 um: gap +5.1, +7.0, +1.3 and
+7.3 ps (a little overlap, never all four switches off), rise 62.6, 84.6,
81.4, 51.5 ps and fall 43.3, 51.3, 59.8, 33.8 ps at the gates, the
generator's supply 112.5, 100.4, 103.4, 122.3 uA. Tried on the way (same
bench): inverter pfet 6 um, 10.5 and 14.8 ps of overlap at tt and ss_cold;
4 um, -2.1, -3.7, -7.9, +1.2 ps (dead time) with a 101 ps rise at ss_cold;
inverter nfet 4 um, -8 ps at 130 uA; the opening phase on the outer nfet
(4 um inverter pfet), dead time of 6 to 24 ps: the opening edge then
discharges the stack's inner node too.

The gap depends on the gate's wire load: the bench carries 10 fF from
each phase's output to its switch gate (ramix's estimate for its LO wires
before the top was drawn). Without it the gap grows to +6.8, +12.2, +3.1 and
+9.0 ps and the supply falls to 82.8 uA at tt: a ramix_iq schematic
without LO wire loads reads 2 to 5 ps more overlap than the drawn one
will.

A measurement slip met on the way, in the tests of ramix/pulses.py: the
gap of the last fall of the record was paired with no rise (the next
pulse lay past the record's end) and failed the run; the post step takes
the falls of the window that lie a quarter period or more before its end,
and requires half a period of record before the window.

## 27. I against Q pulse widths under mismatch: 4.4 ps against the 1 ps aim

Seen: `signoff sim build/lo25.toml lo25 --corner ss_cold --samples 8` on
the sized ramix_lo25 (note 26): iq_width_diff_ps -2.37 to +4.38 (sigma
2.13), each width 638.6 to 648.3 ps, gap +7.0 to +12.1 ps; at tt -1.54 to
+2.77 (sigma 1.35), gap +5.2 to +8.1 ps; at ss_hot -2.60 to +4.39 (sigma
2.19), gap -1.8 to +6.0 ps (one sample with 1.8 ps of dead time). Nominal:
within 0.002 ps at every corner. The gap's 10 ps aim is missed by 2.1 ps
in one ss_cold sample.

Cause: each width is the quarter period plus the closing delay less the
opening one, four stage delays of 40 to 90 ps through 2 to 5 um devices at
L = 0.15 um; the devices' own threshold and drive mismatch moves each edge
by ~ 1 ps.

Not fixed: a 1 ps I-Q spread over 8 samples would take ~ 20 to 40 times the
device area, and the generator's current with it. A width difference dw
changes the 25 % pulse train's fundamental by pi dw / T: 4.4 ps is 0.047
dB of I/Q gain ratio, against the 0.3 dB of the image rejection budget
(architecture, I/Q mode); the image rejection row with mismatch judges
the whole. The 1 ps aim stands for the nominal widths, which DR-20's input
order gives at every corner.

## 28. The I/Q top's input match on the schematics: DR-18's resonance window at ss_cold

Seen: the whole run `signoff run signoff/ramix_iq.toml -j 4` (11 min 11 s
wall; ramix_iq on its leaf
blocks' transistor schematics, the front end's extracted C as estimated
wire loads in ip/ramix_iq.spice): iq_s11 worst S11 -20.76, -10.78, -13.51,
-13.67 dB and f_res 397.9, 379.0, 418.5, 418.9 MHz (tt, ss_cold, ss_hot,
ff_cold), gate swing 4.02, 3.30, 4.24, 3.78. The core alone extracted
(core_s11, doc/mim_check.md) gives -20.45, -10.64, -13.69, -13.78 dB and
397.5, 378.6, 418.0, 418.6 MHz: the four wire loads reproduce the drawn
front end within 0.34 dB and 0.5 MHz, as DR-18 asks (within 0.5 dB of
core_s11). DR-18's resonance window, 382 to 422 MHz, is missed at ss_cold
by 3 MHz, as the extracted core itself misses it (378.6 MHz,
doc/mim_check.md). Not fixed here: the
front end's blocks are ramix's, unchanged, and S11 holds -8 dB with 2.8 dB
to spare there (signoff/pending, dr18_iq_f_res).

The wire loads are the extraction's by net pair at this commit (`signoff
extract signoff/core.toml ramix_core`): G-SRC 80.9 fF where DR-18 quotes
79 fF; 81 fF is used.

Attempts on the window: the front end's resonance is the core's, so the
window is a question of the core's centring (note 22), whose nine recorded
centrings (Cex 27.8 to 28.3 um, two Cc units; `signoff sim
signoff/core.toml core_s11` at the four corners on each, extracted) put the
extracted resonance at 382.2 to 422.5, 380.1 to 420.2, 379.0 to 419.1,
378.6 to 418.6, 378.5 to 418.5, 378.0 to 418.0, 376.9 to 416.8, 378.5 to
418.6 and 378.4 to 418.4 MHz: none inside 382 to 422 MHz. The reason is the
spread, not the centre: the four corners span a ratio of 1.1054 to 1.1059
(ff_cold over ss_cold) on every centring, the window 422 / 382 = 1.1047, so
no Cex or Cc puts both ends inside it (short by 0.07 %, 0.3 MHz). The
nearest, Cex 27.8 um (382.2 to 422.5 MHz), misses at ff_cold by 0.5 MHz and
costs the corrected extraction's match (S11 -9.56 dB at ss_hot, note 22);
the kept centring misses at ss_cold by 3.4 MHz and holds S11 -10.64 dB on
both extractions. What DR-18 guards, the I/Q top's wire loads standing in
for the drawn front end, holds: f_res within 0.5 MHz and worst S11 within
0.34 dB of core_s11 at every corner. The window stays a listed miss
(signoff/pending, dr18_iq_f_res) until the resonance's spread narrows
(note 22, "Not tried").

## 29. The I/Q IF nodes fall faster than DR-19's 40 uA budget

Seen: iq_blocker in the same whole run prints the steepest fall of any IF
node over one switch's quarter period (25 samples, 625 ps) times the next
stage's 1 pF: with the desired tone alone 45.3, 38.5, 50.2, 52.3 uA (tt,
ss_cold, ss_hot, ff_cold), 44.3 to 51.0 uA over the 8 samples at ss_hot;
the worst of the three runs (under the -22 dBm blocker) 120.4, 101.0,
130.4, 154.0 uA, 122.1 to 131.2 uA over the samples; the followers' sinks
carry 57.9 to 62.0 uA. DR-19's budget is 40 uA against 60 uA at every
corner. The gain rows hold: blocker gain change 0.065, 0.032, 0.186,
0.072 dB, at most 0.195 dB over the samples (limit 1 dB).

Cause: the budget is the quiescent slope (3/4) IQ / CL; the bench's tone
rides on it. Per LO cycle the tone-alone fall rate has a median of 38.6 uA
at tt (32.8 at ss_cold, 43.8 at ff_cold, where CL is at its low corner),
the budget's figure, and the -40 dBm tone's own current moves it by about
+-17 % over the IF period. Under the blocker the class-AB current's
peaks at the blocker's beat take the slope to 1.7 to 2.6 times the sink
current, so the followers slew for part of some
quarters; the 10 MHz gain moves by 0.2 dB at most.

Not fixed: ramix_ifload and ramix_ifbuf are ramix's, unchanged by the I/Q
mode's interfaces; holding 60 uA under the blocker would take CL near
10 pF (3.9 pF x 154 / 60; the IF pole near 7.6 MHz) or sinks of ~ 155 uA
(four of them, ~ 0.7 mW more at 1.8 V). The aim stays in signoff/pending (dr19_iq_fall_rate); the
rows judge the gain change.

Attempts: three, as a study on scratch copies, since ramix_ifload and
ramix_ifbuf are the interfaces the design review fixed (`make
iq-fall-rate`, studies/iq_fall_rate.py: each attempt's changed cell copied
into build/iq_fall_rate/ with a scratch configuration of
signoff/ramix_iq.toml's cells and benches; `signoff sim ... --samples 0`
on the leaf blocks' transistor schematics, all runs on commit e45bcca;
doc/iq_fall_rate.md, generated, has every command and figure). Product at
-22 dBm, same runs: worst fall x 1 pF 120.4, 154.0, 130.4 uA (tt, ff_cold,
ss_hot) against sinks of 60.6 to 61.0 uA; gain 17.23, 16.76, 15.62 dB;
quiescent power 1.033 mW at tt.

1. Sinks at 100 and 155 uA (20 and 31 fingers of the 1 um unit in place
   of 12, the follower as it is; `signoff sim
   build/iq_fall_rate/sink100/sink100.toml iq_blocker iq_downconv iq_power
   --corner tt,ff_cold --samples 0`, and sink155): the node's fall does not
   move (120.5 and 120.6 uA at tt, 154.2 and 154.4 uA at ff_cold), so the
   155 uA sinks hold it (fall over sink 0.77 at tt, 0.99 at ff_cold) and
   100 uA do not (1.19, 1.53). Blocker gain change 0.032 and 0.014 dB at
   tt, 0.017 and 0.018 dB at ff_cold (0.065, 0.072 dB with 60 uA); gain
   +0.2 to +0.3 dB. Quiescent power 1.325 and 1.724 mW at tt, over the
   1.2 mW limit: 7.2 mW per mA of each sink, so the limit allows 84 uA a
   sink at tt (the 1.1 mW aim 70 uA), and a sink equal to the worst fall,
   121 uA, would draw 1.46 mW.
2. CL at 5.85 and 9.75 pF (6 and 10 MIM units in place of 4, RL as it
   is; `signoff sim build/iq_fall_rate/cl150/cl150.toml iq_blocker
   iq_downconv --corner tt,ff_cold,ss_hot --samples 0`, and cl250; ss_hot
   added as the corner of least gain): worst fall 83.2 and 51.5 uA at tt,
   106.8 and 66.7 uA at ff_cold, 90.4 and 56.3 uA at ss_hot, so 9.75 pF
   holds the sink at tt and ss_hot (0.85, 0.92) but not at ff_cold (1.10;
   ~ 10.7 pF would, going as 1 / CL); the tone alone falls 30.6 to 35.4 uA
   at 5.85 pF, under the 40 uA budget at the three corners. The IF pole
   moves from 19.4 to 13.0 and 7.8 MHz (nominal RL CL) and the gain with
   it: 16.24 and 14.04 dB at tt, 14.97 and 13.32 dB at ss_hot, under the
   architecture's 14 dB a path at 9.75 pF (limit 10 dB); blocker gain
   change 0.023 and 0.005 dB at tt, 0.002 and 0.049 dB at ff_cold, 0.139
   and 0.109 dB at ss_hot. Holding 40 uA under the blocker at every corner
   would take ~ 16 pF (66.7 uA x 9.75 pF / 40 uA), an IF pole near 5 MHz.
3. The blocker's level, the product as it is (`signoff sim
   signoff/ramix_iq.toml iq_blocker --corner tt,ff_cold --samples 0 --at
   pblk=-46,-42,-38,-34,-30,-26,-22`): the worst fall reaches the sinks'
   60.7 to 61.0 uA at a -34.0 dBm blocker at tt and -41.4 dBm at ff_cold
   (linear between the levels), about the level of the -40 dBm tone; the
   gain change there is 0.007 and 0.001 dB. From -38 dBm up it grows 1.8
   to 2.5 times a 4 dB step (the blocker's power steps 2.5 times), to
   0.065 and 0.072 dB at -22 dBm, with no step where the fall passes the
   sink; under -38 dBm it is a few thousandths of a dB.

What the followers did (the study reads iq_blocker's waveforms): the IF
outputs' own steepest fall x 1 pF is 31.8 and 38.7 uA at -22 dBm (tt,
ff_cold), under the 60 uA sinks; the follower (gm ~ 1.5 mS into 1 pF,
~ 0.7 ns) smooths the node's quarter-period steps, and its VGS dips by 65
and 82 mV under its median at the worst instant (its current falls about
e-fold every 40 mV), near cut-off. The 155 uA sinks take the dip to 52
and 66 mV and the gain change to 0.014 and 0.018 dB: the followers' near
cut-off makes most of the 0.065 and 0.072 dB at tt and ff_cold, and the
whole stays under a tenth of the 1 dB limit there.

Conclusion: out of reach within the design review's interfaces and the
specification's power. The fall-rate budget under the -22 dBm blocker
needs sinks of 121 to 154 uA (1.46 mW and more at tt, against 1.2 mW) or
CL near 10.7 pF at ff_cold, 16 pF for the 40 uA figure (IF pole 7 to
5 MHz, under 10 MHz; gain under the 14 dB a path at ss_hot already at
9.75 pF), and ramix_ifload is ramix's own load. What the budget guards, the
desired gain under the blocker, holds: 0.032 to 0.186 dB at the four
corners and at most 0.195 dB over 8 samples at ss_hot in the whole run,
against 1 dB. The row stays in signoff/pending (dr19_iq_fall_rate) with
three recorded attempts; the nearest to the budget's quiescent case, CL 5.85 pF (tone alone 30.6 to
35.4 uA, gain 14.97 dB at ss_hot), would change ramix's IF load too.

## 30. The planted Q swap was invisible to the image rejection figure

The fault iq_q_swapped (tests/faults/iq_q_swapped.patch) exchanges LO90 and
LO270 where ramix_iq wires ramix_lo25 to the quad, so the differential Q
output changes sign. On a patched copy, `signoff sim
signoff/ramix_iq.toml irr iq_downconv --corner tt --samples 0`: irr_db
110.43 dB, as unpatched, gains 17.234 dB on both paths as unpatched;
q_phase_deg -90 against +90. The fault check of the whole run (`signoff
run signoff/ramix_iq.toml -j 4`, 0.2 us irr settling) gave irr_db 110.413,
102.001, 94.079, 93.383 dB (tt, ss_cold, ss_hot, ff_cold) patched, the
unpatched figures to the last digit. Cause: the DR-21 figure chooses the sign s of
I + j s Q from the desired run so that the tone adds, so a sign flip of Q
is absorbed in s; the swap does change which sideband a combiner with the
fixed sign of the pin convention selects.

Fix: a receiver combines the outputs with one sign, fixed by the pins'
convention, not one found from its own signal. The convention is now
written down (ramix/post_iq.py, PIN_SIGN; the datasheet): with LOQP a
quarter period after LOIP, IFOUTQ leads IFOUTI by 90 degrees for a tone
above the LO, so Y = I - jQ selects the wanted band. The image-rejection
row combines with that sign (ramix/spectrum.py's image_rejection_db takes
it as s); DR-21's equation, each run over its own I phasor, is unchanged.
Unpatched, the figure is the same (`signoff sim signoff/ramix_iq.toml irr
--corner tt --samples 0`: 110.41 dB); on the patched copy it reads the
image selected, -135.44 dB, and image_rejection catches the fault; its
pending row is gone.

## 31. The I/Q mode's aims beside its rows

The architecture's I/Q budget holds three aims that are not rows. From
CI's whole run of signoff/ramix_iq.toml on commit c7ea6a5 (2026-12-25,
transistor schematics with the front end's extracted C as wire loads) and
`make iq-lo25` on the same commit:

| Aim | Figure | State |
|---|---|---|
| Image rejection >= 40 dB nominal | 110.4, 102.0, 94.1, 93.4 dB (tt, ss_cold, ss_hot, ff_cold); 44.0 dB worst over 8 samples at ff_cold, 45.1 dB at tt | met; the nominal figure is the symmetric schematic's numerical floor, mismatch sets the real one |
| Quiescent power <= 1.1 mW at tt | 0.953 to 1.053 mW over 8 samples (limit 1.2 mW) | met |
| I pulses against Q pulses within 1 ps, every corner | 0.001 ps at most at the four corners; up to 4.4 ps over 8 mismatch samples (design-notes 27) | met at every corner, as the budget and DR-20's test state it |
| Adjacent pulses' gap within 10 ps, every corner | 5.1, 7.0, 1.3, 7.3 ps (tt, ss_cold, ss_hot, ff_cold); up to 12.1 ps in one ss_cold sample (design-notes 27) | met at every corner |

All hold, so none is in signoff/pending. The spread over mismatch is the
four minimum-length gate chains' own, worth ~ 0.05 dB of I/Q gain ratio
against the 0.3 dB of the 30 dB budget; the image-rejection row over
mismatch judges the whole (44.0 dB worst).


## 32. The drawn mixer's quiescent power: the LO path's wire C

The architecture's budget (section "Drawn mixer", quiescent power extracted
at tt within the schematic figure + 5 %) was missed: `signoff sim
signoff/ramix.toml power --corner tt --samples 0` gave 0.70149 mW on the
whole mixer extracted (main at 29e5a67, the layout of CI's whole run of
643a2b3) against 0.66634 mW with `--schematic`, +5.28 % (budget 0.69966 mW).
The difference is the LO path's switched C: the buffers draw 51.7 uA
extracted against 32.3 uA on the schematic (lobuf at tt).

What C costs: at 1.8 V and 393 MHz, 1 fF switched at a buffer's node takes
0.71 uA from VDD. C between two nodes that swing in opposite phase (LOPI
and LONI; a buffer's MID and OUT) costs twice at each of them, four times
its value in all; C between MID and IN twice (IN is charged by the LO
source, not by VDD). C figures below are from `signoff extract
signoff/ramix.toml ramix` (Magic's flat extraction as the benches simulate
it, C only), the buffers' cell alone from Magic's extraction of
build/layout/ramix_lobuf.gds; power from the bench above (the schematic
figure does not move: no device changed, ip/ is untouched).

| Step | LOPI, LONI (fF) | LOPI-LONI | LONI-D | MID | MID-OUT | MID-IN | Power (mW) | Over schematic |
|---|---|---|---|---|---|---|---|---|
| before (29e5a67) | 8.19, 7.55 | 0.717 | 0.50 | 3.50 | 0.479 | 0.393 | 0.70149 | +5.28 % |
| 1. one side per phase (core) | 6.48, 6.92 | 0.264 | 0.51 | 3.50 | 0.479 | 0.393 | 0.69734 | +4.65 % |
| 2. LONI's stub east of D (core) | 6.48, 6.79 | 0.264 | 0.42 | 3.50 | 0.479 | 0.393 | 0.69718 | +4.63 % |
| 3. OUT's rise off MID (buffer) | 6.44, 6.75 | 0.264 | 0.42 | 3.40 | 0.378 | 0.393 | 0.69651 | +4.53 % |
| 4. MID's rise off IN (buffer) | 6.45, 6.76 | 0.264 | 0.42 | 3.37 | 0.387 | 0.297 | 0.69631 | +4.50 % |
| 5. shorter L's (top) | 6.32, 6.62 | 0.265 | 0.42 | 3.37 | 0.390 | 0.290 | 0.69597 | +4.45 % |

1. layout/core.py, switch_pair(): the kit contacts the odd fingers' gates
   north and the even ones' south, so both LO lines ran on both sides of
   the pair, LOPI on metal1 3.0 um north and south of its centre and LONI
   on metal2 at 2.25 um, LOPI's stubs crossing LONI's lines and the two
   lines side by side for 2.2 um on each side; LOPI also rose from the
   core's edge to y = 18.3 um. Poly
   bars over the pad rows now join neighbouring fingers of one phase (f0
   f1 and f6 f7 south, f2 to f5 north, 0.24 um from the other phase's
   poly), so P is wired from the south pads of f0 and f6 only and N from
   the north pads of f3 and f5 only: the lines neither cross nor run side
   by side, and LOPI stops at y = 12.7 um. LOPI-LONI fell from 0.717 to
   0.264 fF (0.23 fF of it in the core's own extraction, where the two
   phases' fingers, pads and bars neighbour each other).
   Failure on the way: the four unused gate pads (f1, f7 north; f2, f4
   south) broke metal1's minimum area (KLayout m1.6, Magic met1.6: 4 and
   12 markers in `signoff run signoff/core.toml`); fix: each grown to
   0.29 x 0.3 um away from the diffusion.
2. The N pads (f3, f5) joined on metal1 along their row, one stub to
   metal2 from f5 east of D's metal3 column, so LONI's line runs under no
   D: LONI-D 0.51 to 0.42 fF.
3. layout/lobuf.py: the rise from n2's drain to p2's drain bar lay along
   MID's metal1 connector (0.05 um over it for 2.5 um) and across both gate
   bars: 0.26 fF of the cell's 0.47 fF MID-OUT. It is now a 0.18 um metal2
   line 0.44 um east of the stripe, between n2's gate bar and p2's east
   pad: MID-OUT 0.47 to 0.37 fF in the cell, OUT-VSS +0.06 fF. Tried and
   not kept: the rise 1.1 um east, over n2's VSS ring side (0.31 fF
   MID-OUT but +0.17 fF to VSS, on the rail).
4. The same for the first inverter: MID's metal2 rise lay along IN's
   metal1 connector; it is now 0.22 um east of the drains, over MID's via:
   MID-IN 0.34 to 0.25 fF in the cell.
5. layout/top.py: the buffers 1.5 um higher (their VDD rails 1.05 um under
   the core's edge, the VDD strap over them kept) and 0.555 um nearer the
   pair's axis (OUT's end 0.3 um from LOPI's pin, the buffer's ring 0.45 um
   from the L); each L rises straight to its pin's middle, LOPI's with its
   via1 there (no metal1 run in the top). The L's stay equal and mirrored,
   cross no RF wire and keep over 13 um from the nearest (D, in the
   pair).

The budget is met, with 3.7 uW to spare. On 39a26db: `signoff run
signoff/core.toml` and `signoff run signoff/mixer.toml` SIGNOFF PASS
(DRC KLayout and Magic, LVS, LEF, faults; area unchanged, 34,602 um2;
mixer_gain 20.04, 19.02, 18.42, 19.74 dB at tt, ss_cold, ss_hot,
ff_cold); `signoff sim signoff/core.toml core_s11 --corner ss_cold
--samples 0` -10.643 dB, as before; `signoff sim signoff/ramix.toml
downconv --corner tt --samples 0` 20.044 dB (20.043 before); `signoff sim
signoff/ramix.toml lobuf --corner ss_cold,tt --samples 0`: slowest edge
78.2 ps at ss_cold (84.1 before; DR-7's 120 ps), skew +0.45 and +0.48 ps at
tt (-0.95, -1.15 before; 2 ps), the buffers' current 48.6 uA at tt. `make
budgets` (doc/budgets.md) gives 0.6960 mW against 0.6663 mW, +4.4 %; its
LO-leak row is CI's whole run of 643a2b3, which precedes these changes (a
tt run of lo_leak over its 8 mismatch samples on step 1's layout gave
-84.42 dBm at worst against that run's -84.41 dBm). The planted faults'
patches still apply, and the patched scripts of source_resistor and
lo_phase_copy build.

CI on a clean clone of b568aab, the merge of these changes (17.9 min;
ramix OPEN with only the listed model_source_referred, core, mixer and
ramix_iq PASS): quiescent power 0.635 to 0.728 mW over the 8 mismatch
samples at tt, mean 0.692 mW (0.643 to 0.712, mean 0.676, on 643a2b3: the
extraction's device order changed with the layout, so the fixed seeds
draw other samples); LO power at the RF port -84.47 dBm at worst
(ff_cold sample 4). `make budgets` on b568aab, with that run's LO-leak
row: 0.6960 against 0.6663 mW, as above.

Left as it is: the buffer cell's own OUT-VDD (1.6 fF, mostly p2's drain
stripes between its source stripes) and MID (3.4 fF, the gates' bars and
pads) are the devices' geometry; the top's metal3 VDD strap still crosses
both L's (~ 0.15 fF each), and narrowing the LO lines to the minimum width
would take ~ 0.06 fF from each (area C only; the edges' fringe C stays).

## 33. Drawing the 25 % LO generator (ramix_lo25): dead time at ss_hot once extracted

layout/lo25.py draws ramix_lo25_phase once (the NAND's series pair as one
diffusion of two fingers with X the shared middle stripe, B on the west
finger, A on the east one next to NY; xpa, xpb, xpi in a row above) and
places it four times in one orientation at a 12 um pitch, the four outputs
on metal2 at x = 7, 19, 31, 43 um of a 50.0 x 19.12 um cell. The inputs
come in on four metal3 buses (each between two VSS shields, all the same
length), the eight A and B lines and the four pins' lines on metal2 each
spanning the whole bus region with a via at its own bus only. `signoff run
build/cfg/lo25_drawn.toml --only drc,lvs` (a scratch kind analog
configuration: ramix_lo25 with its layout and ip/ramix_lo25.spice, the
corners of signoff/core.limits.toml): KLayout and Magic DRC clean, LVS 24
devices and 10 ports matched, 956 um2, on the first build. `signoff
extract` of the same gives each phase's nodes alike within 15 aF: outputs
2.832, 2.832, 2.832, 2.847 fF (LO270's east neighbour is the VSS shield's
column, not a phase's A line), NY 5.247 to 5.248 fF, X 0.842 fF, inputs
16.73 to 16.79 fF each (12.40 to 12.54 fF to VSS, mostly the shields),
so no dummy phase.

Seen: the lo25 bench (benches/lo25.sp, unchanged, 10 fF of wire estimate
on each output) through a scratch kind models configuration that lists
ramix_lo25 with its layout and ramix_quad and ramix_ifload with their
schematics, against the same with ramix_lo25's schematic (`signoff sim
... lo25 --corner tt,ss_cold` and `--corner ss_hot,ff_cold`, `--samples
0`). Widths are the four pulses' (ps at mid-swing), gap the worst of the
four adjacent pairs (its spread over the four in brackets), edges 10-90 %:

| Corner | Run | Widths (ps) | I less Q (ps) | Gap (ps) | Rise, fall (ps) | Supply (uA) |
|---|---|---|---|---|---|---|
| tt | schematic | 641.21 | -0.0003 | +5.08 (0.002) | 62.6, 43.3 | 112.5 |
| tt | extracted | 639.67 to 639.68 | +0.0044 | +3.56 (0.04) | 66.9, 48.2 | 138.1 |
| ss_cold | schematic | 643.10 | -0.0010 | +6.97 (0.005) | 84.6, 51.3 | 100.4 |
| ss_cold | extracted | 642.94 to 642.95 | +0.0040 | +6.83 (0.06) | 91.4, 57.9 | 123.5 |
| ss_hot | schematic | 637.39 | -0.0001 | +1.26 (0.001) | 81.4, 59.8 | 103.4 |
| ss_hot | extracted | 632.81 to 632.82 | +0.0024 | -3.35 (0.05) | 89.0, 67.2 | 126.5 |
| ff_cold | schematic | 643.40 | 0.0000 | +7.27 (0.002) | 51.5, 33.8 | 122.3 |
| ff_cold | extracted | 643.25 to 643.26 | +0.0058 | +7.13 (0.03) | 53.8, 37.4 | 150.3 |

I and Q stay equal (0.006 ps at most, aim 1 ps) and the slowest edge is
91.4 ps (DR-7's 120 ps), but at ss_hot the gap turns negative: 3.35 ps at
mid-swing with all four gates under it, against the aim of no such gap.
The generator's supply rises by 25.6 uA at tt (+46 uW at 1.8 V).

Cause: NY's wiring C, 5.25 fF a phase on ~ 14 fF of device C, slows the
opening edge (NY falls through the series pair) more than the closing one
(NY rises through one pfet), most at ss_hot where the pair is weakest. On
scratch copies of the extraction with one group of C taken out (the
schematic then given as `netlist`), the gap at ss_hot reads +1.34 ps
without NY's C, -2.49 without the outputs', -3.74 without the inputs',
-3.84 without X's; without NY's C the gap moves by only 0.33 ps at ss_cold
(7.16), 2.0 at tt (5.58), 1.0 at ff_cold (8.13). Of NY's 5.25 fF, 1.35 fF
are xpa's and xpb's drain stripes between their source stripes (the kit's
device geometry), ~ 1.9 fF the inverter's gate (poly bars, pads, the
metal1 connector and track), ~ 1.5 fF the metal2 riser and bar (0.34 fF
of it to B's line beside it, which delays the closing edge and so helps),
~ 0.8 fF the pair's NY stripe. The supply: 8.9 fF a phase switched once a
period (NY, Y, X) at 1.8 V and 393 MHz, 25 uA.

Not fixed: the drawing keeps the schematic's sizes. The extraction widens
the gap's spread over the corners (ss_cold less ss_hot) from 5.7 ps on the
schematic to 10.2 ps, so one width of the inverter's pfet cannot hold 0 to
10 ps at all four corners. Scratch trials, drawn and extracted (sizes in
the schematic and the script alike, LVS matched), gap at tt, ss_cold,
ss_hot, ff_cold: xpi 5.5 um +6.60, +11.31, +0.66, +9.70; xpa and xpb
3.5 um +10.60, +17.55, +6.66, +12.84; xna and xnb 2.5 um +15.36, +23.76,
+14.61, +15.94 (spread 9.2 ps: a stronger pair narrows it; that trial's
taller pair was not DRC clean). The sizes are to be re-tuned with the
extracted cell in the loop (layout/lo25.py takes them from its CELLS
table; the generator's w is per finger). At ss_hot, with the falling
gate at ~ 19 mV/ps and the rising one at ~ 15 mV/ps (the 10-90 % edges),
the two gates cross ~ 28 mV under mid-swing, near 0.78 V, well above a
switch's threshold, so D keeps a path; the aim is written at mid-swing,
and it stands missed there.
## 34. The front end drawn by one function, ramix_core's GDS unmoved

layout/core.py's drawing of the front end (the Mgm row with the replica,
Cex, Cc and the G bus, Rb, Cdec, the mirror, Rf and Cf, the VSS and VDD
trunks, the pins RFIN, SRC, IBIAS, NB, VDD and VSS) is now one function,
core.front_end(d, cells, switches, loads), which layout/core_iq.py calls
too (architecture, "The I/Q mixer drawn"). The core's own parts are drawn
through its two arguments, the switching devices under the replica and
the IF loads east of the VDD trunk, at the points where build() drew them,
so every shape and cell keeps its place in the GDS's order; the G bus, the
VSS, VDD and IREP trunks' coordinates are module constants (GB, VS, VD,
IR).

Check, run once: the GDS built from the parent commit (ca509cc) saved as
build/xor/ramix_core.before.gds, `make layout`'s core.py run again on the
change, then

    $PYTHON_EXE studies/gds_xor.py build/xor/ramix_core.before.gds build/layout/ramix_core.gds ramix_core

which flattens ramix_core in both files and XORs every layer/datatype with
KLayout's Region: 0 shapes and 0.000000 um2 on each of the 29 layers
(64/20 to 235/4), "xor: empty on every layer", exit 0. The two files are
also equal byte for byte (`cmp`, the GDS's fixed timestamp), and `signoff
extract signoff/core.toml ramix_core` writes the same netlist, device order
included (so the whole run's fixed seeds draw the same mismatch samples).
`signoff run signoff/core.toml` (whole, 2026-12-25): SIGNOFF PASS, DRC
(KLayout and Magic), LVS, pex, lock, core_s11 and the fault
replica_gate_on_g; ramix_core.area_um2 = 28258 and ramix_core.wiring_fF =
1628.5 (1629) in build/signoff/core/report.json, as before; core_s11
-10.643 dB worst (ss_cold), as design-notes 32.

Failures on the way:
- The XOR script's first run reported 84,194 shapes differing between two
  equal files: a Region made from a layout's shape iterator keeps a
  reference to that layout, and the script let the first layout go when
  it read the second. Fix: both layouts held for the XOR (a run on one
  file against itself gives 0 shapes).
- The planted fault source_resistor no longer applied with `patch -p1`
  (signoff's way): its last hunk's context (Cex and SRC) had moved from
  build() into front_end(), after the hunk that adds its function before
  build(). Fix: the patch regenerated against the new core.py with the
  same changes and one line of context; it and every other layout fault
  (replica_gate_on_g, lo_phase_copy, nb_branch_open) apply with `patch -p1`
  on a copy, and the patched core.py and core_iq.py build.

The XOR sees a change: the GDS built from core.py patched with
replica_gate_on_g against the unpatched one gives 2 shapes, 0.8715 um2, on
metal2 (69/20), the bar through the replica's unit, and exit 1.

## 35. ramix_iq_core drawn: the quad, the LO lines and the IF lines

layout/core_iq.py draws ramix_iq_core (ip/ramix_iq_core.spice) with the
front end of design-notes 34, 254 x 142 um (36,068 um2). In the pair's
place (XS, YS) the quad: 18 fingers of 2 um in one diffusion, stripes
VSS | D IFIP D IFIP D IFQP ... D IFQN D | VSS, a dummy finger at each end
(gate and outer stripe on the ring, VSS); D from the north as the pair's,
each gate's four fingers joined by a poly bar over the south pads
(cells.Dev.gate_bar, now given the fingers) and led south. LO lines:
metal2, 0.3 um, a VSS shield 0.3 um wide either side at 0.6 um, pins at
y = 0 at LO_PITCH = 12 um centred on XS; the outer phases run 15.12 um
sideways and the inner ones 5.04 um, so each inner line turns back on
itself (a U of 2 x 5.04 um): all four 28.81 um long (centre line), the
same layer, shields and kinds of corner. IF lines: one bundle of four
lines and five VSS shields (0.3 um at 0.7 um) from the quad to the east
edge, each on its own track, metal4 over the quad (D's column and the IF
risers under it), metal3 under the VDD trunk and north, metal2 along the
channel between the north (IFIP, IFQP) and south (IFIN, IFQN) CL arrays;
each track turns left and right by the same offset, so all are the same
length. The IF risers, the RL stubs and the array taps each span the same
tracks whatever line they meet, with a via to their own only.

Measured on `signoff extract` of a scratch configuration (build/iqcheck,
kind analog, ramix_iq_core with ip/ramix_iq_core.spice and its blocks'
schematics, core.limits.toml's corners; `signoff run ... --only drc,lvs`:
DRC clean in KLayout and Magic, LVS matched), read by `python -m
studies.net_caps build/extracted/ramix_iq_core.spice
build/extracted/ramix_core.spice` (the sum of the C elements on each net):

| Step | LO0, LO90, LO180, LO270 (fF) | IFIP, IFQP, IFIN, IFQN (fF) | IF spread |
|---|---|---|---|
| first cut | 6.698, 6.647, 6.648, 6.671 | 268.505, 267.871, 268.641, 267.652 | 0.989 |
| 1. Q column mirrored | as above | 268.734, 268.563, 268.870, 268.344 | 0.525 |
| 2. risers on stripes 2, 6, 12, 16 | 6.694, 6.643, 6.648, 6.666 | 268.670, 268.324, 268.746, 268.172 | 0.574 |
| 3. VSS shield between the columns, D 0.6 um | 6.694, 6.639, 6.642, 6.666 | 268.212, 267.772, 268.195, 267.708 | 0.504 |
| 4. bundle 1 um lower | 6.703, 6.646, 6.649, 6.674 | 268.065, 267.919, 268.384, 267.889 | 0.495 |
| 5. VSS strip beside each riser | 6.716, 6.660, 6.661, 6.686 | 268.477, 268.388, 268.861, 268.332 | 0.529 |
| 6. VSS strips by the three other arrays | as above | 268.962, 268.860, 269.023, 268.803 | 0.220 |
| 7. Q lines outer in the channel, D 0.5 um | 6.712, 6.655, 6.656, 6.682 | 268.770, 268.810, 268.765, 268.814 | 0.049 |

The LO lines hold within 0.06 fF of each other throughout (budget 0.5 fF).
The IF lines' first cut missed by 0.49 fF; causes and fixes:
1. The kit's MIM unit has its top plate 0.73 um west of its centre, so the
   Q column's VDD plates stood 1.6 um from the I column's bottom plates
   and the I plates 3.05 um from Q's: the I nets had 2.0 fF more to VDD.
   The Q column is now the I column's mirror image (units reflected, the
   links too): VDD 181.68 to 181.84 fF on all four.
2. D's column (1.2 um wide) ran 0.69 um from the inner switches' risers:
   D-IF 2.21 and 1.97 fF inner against 1.82 and 1.70 outer.
3. IFIP-IFQP and IFIN-IFQN, 5.3 fF between the columns' plates 1.2 um
   apart (I/Q crosstalk), fell to 2.1 fF with a VSS strip in a 2.7 um gap
   (each plate 1.2 um from it, the MIM rules' spacing).
4. The bundle's north line had run over the Mgm row's south ring rail
   (VSS); its north shield now does.
5. A VSS strip 0.39 um beside each riser, on its side towards the quad's
   axis: D-IF 1.607 to 1.644 fF on the four (the inner ones screened from
   D, the outer ones given the same neighbour).
6. IFIN alone had VSS beside its array, the bundle's shield running north
   1.35 um from the I-south plate; the same strip now runs by the outer
   side of the other three arrays (mirror images), tied to the channel's
   outer shields.
7. The bundle's outer tracks (1 and 7) and inner ones (3 and 5) see the
   bundle's ends differently (VDD trunk, channel's corner): with the Q
   lines outer (channel north to south IFQP, IFIP, axis, IFIN, IFQN) each
   column has one outer and one inner line, and the spread is 0.049 fF.

The front end's C against ramix_core's extraction: G 804.077 against
804.002 fF (+0.075), RFIN 808.630 both, SRC 122.677 against 122.588 fF
(+0.089): the same geometry, within 1 fF. D is 40.550 against 35.230 fF
(+5.32): the front end's share of it (the row's D line and the replica
column) is the same, the quad's is not, with four switches on D where the
pair has two: D-IF 6.61 fF against 3.65 (1.65 a switch against the pair's
1.83), D-LO 0.90 against 0.63, D-VSS 16.44 against 14.33 (the D band
twice as long, the end fingers' VSS stripes beside D's outer ones, the
risers' VSS strips by D's column). D is the switches' common source, a
low impedance; 5 fF there is a pole near 100 GHz with the switch's 1/gm.
The LO lines keep 10.35 um from Cex's SRC plate, 12.9 um from the SRC
wire and 11.5 um from G's wiring (the row's gate line); the gate joins
where they start are 8.8 um from Mgm's gate poly, as the pair's gates
were (the quad sits where the pair sat, under the replica).

Failures on the way (each fixed before the figures above):
- LVS: the first IFIN riser stood on stripe 10 + 0.24 um, over D's column,
  and shorted D to IFIN; risers now on each switch's outer IF stripe. The
  two end fingers (off nfets from D to VSS) were not in the schematic:
  ip/ramix_quad.spice gains them (xdw, xde), and its switches' junctions
  follow the drawn sharing (D outer: IF 2 x 0.58 um2, D 0.58 + 2 x 0.29).
- DRC: the bundle's north run 0.85 um from the I-south bottom plate
  (capm.2b_a and capm.11 ask 1.2 um to the plate, 1.34 um to capm): the
  arrays 0.5 um east. The LO shields' VSS strap 0.04 um from the west
  dummy's gate tie (m1.2): joined to it. The channel taps' via2 0.05 um
  from their strap's end (m3.4): straps 0.1 um longer. The riser strips'
  via3 0.25 um from D's column and its via landing (m3.2): D 0.5 um wide,
  strips from over the D band, tied to shield track 2.

## 36. The I/Q mixer's top: the followers' corner and the IF lines' balance

layout/top_iq.py places ramix_iq_core at the origin, ramix_lo25 under the
quad with its outputs on the LO pins' axes (each a straight metal2 line
across a 3 um gap, the four alike) and the four followers in the core's
empty north-east corner (x 181 to 219, y 111 to 139): P followers over N
followers mirrored about the block's axis, the I pair west of the Q pair
mirrored about its vertical axis, each follower's IN and NB facing the
block's centre. Beside the core, as the drawn single-balanced mixer has
them, the followers made the top 283 x 165 um, over the 45,000 um2 budget;
in the corner the top is 258 x 166 um, 42,931 um2 (`signoff run
signoff/iq_mixer.toml --only drc,lvs,lef`, ramix_iq.area_um2).

The IF lines leave the core's channel east, rise in an east margin and run
west along the block's axis into the gap between the columns. First cut:
the four lines alone in the margin, 0.7 um apart, each lane chosen so that
the four have the same length. Extracted (`signoff extract
signoff/iq_mixer.toml ramix_iq`, summed by studies.net_caps): IFIP 292.55,
IFQP 291.11, IFIN 292.62, IFQN 291.91 fF, a spread of 1.51 fF against the
0.5 fF budget. Cause: unshielded, the lines coupled to each other over the
73 um rise (IFIP-IFIN 10.5 fF, IFQP-IFQN 8.1 fF) and the outer lanes saw
more VSS than the inner ones (87.0 to 90.0 fF). Fix: VSS shields in every
other lane of the margin and on every other track of the block's channel,
as inside the core, tied to the core's VSS at their foot; with a shield
beside every line the lanes are 1.3 um apart, so equal lengths can no
longer come from the lanes alone: the lanes are dealt out for the least
spread and each shorter line carries the rest as a dead-end stub on its
rise in the gap (0, 0.8, 2.6 and 3.4 um). Extracted: IFIP 300.34, IFQP
300.40, IFIN 300.22, IFQN 300.32 fF (spread 0.17 fF); the lines' mutual C
1.8 to 2.1 fF between neighbours, NB to IFIP and IFIN 0.161 and 0.189 fF,
to IFQP and IFQN 0.105 and 0.141 fF (the I lines cross NB's column once
each). The four gate lines, lo25's output to the quad's gate: LO0 9.857,
LO90 9.803, LO180 9.802, LO270 9.841 fF (spread 0.055 fF).

The planted fault iq_q_swapped now exchanges LO90 and LO270 in
ip/ramix_iq.spice and in top_iq.py's LO_MAP alike; the top routes an
exchanged pair through the 3 um gap on metal3 and metal4, each with a
0.8 um metal2 step before its via stack. A first version stacked straight
up from the generator's output and its metal3 landing touched the other
line's metal3 rise: LVS merged LO90 with LO270 (found by `signoff run
signoff/iq_mixer.toml --only drc,lvs` on the patched copy); with the step
the patched layout passes DRC and LVS.

## 37. The extracted I/Q mixer's transients: parallel fingers merged

On signoff's extraction of the drawn I/Q mixer a transient took four times
the schematic's: iq_downconv at tt 86 s against 21 s (`signoff sim
signoff/ramix_iq.toml iq_downconv --corner tt --samples 0`, and
`--schematic`), irr 170 s. Magic writes every finger as a device of its own
(169 MOS instances where the schematic has about 50: Mgm's 20 units, the
quad's 16 switch fingers, the followers' 80 fingers), and BSIM4's
evaluation dominates. At that rate the I/Q rows (irr over 16 mismatch
samples, iq_blocker's three transients over 8 more, every corner) came to
about 190 core-minutes, more than CI's 30 minutes on 8 cores leave beside
ramix.toml. Fix: layout/merge_fingers.py merges each set of parallel
fingers of signoff's extraction (one model, length and finger width, the
same four nets, drain and source in either order) into one multi-finger
device, widths and junctions summed, every wiring C copied (169 MOS
instances to 44); `make iq-netlist` builds it after `signoff extract`
(apart from `make layout`, since the extraction runs LVS and a planted
layout fault must still build), and
signoff/ramix_iq.toml gives it as the cell's extracted netlist. At tt:
iq_downconv 30 s, gain 17.0319 against 17.0329 dB on the unmerged
extraction; irr 46 s, image rejection 73.8 against 72.8 dB (phase error
-0.0109 against -0.0098 degrees: both near the floor that the extraction's
asymmetry sets), gain ratio 0.0030 dB both. signoff/iq_mixer.toml's row,
image rejection at the four corners, keeps running on the unmerged
extraction.

## 38. The drawn I/Q mixer's quiescent power against its schematic

`make iq-budgets` (doc/iq_budgets.md): iq_power at tt, nominal, 1.0640 mW
on the I/Q mixer extracted against 0.9806 mW on the transistor schematics
with no wire at all, +8.5 % against the architecture's +5 %; the
specification's 1.2 mW holds (1.028 to 1.114 mW over 8 samples, whole run
of signoff/ramix_iq.toml). Cause: the LO path's wiring C, switched once a
LO period. From the extractions: inside ramix_lo25, NY 5.25, X 0.84 and the
output's own line 2.83 fF a phase (design-notes 33: +25.6 uA at tt on the
generator alone, 46 uW); the core's four gate lines, each 6.7 fF with its
VSS shields (design-notes 35), 4 x 6.7 fF x 1.8^2 V^2 x 393 MHz = 34 uW;
together about 80 uW of the 83 uW seen. Two scratch runs bound it
(iq_power at tt, nominal, on copies of build/layout/ramix_iq.merged.spice
with C elements taken out, through scratch configurations in build/pw,
not committed): without every wiring C on the four gate nets LO0 to LO270
(43 elements: each net's 9.80 to 9.86 fF, of which 7.36 fF to VSS, mostly
the shields on both sides of the core's 28.8 um lines, 1.33 fF to VDD, the
rest to NY, IF and D), 1.0053 mW, +2.5 %; without those and the
generator's inner nets (NY, X) too, 0.9803 mW, the schematic's figure. So
the gate lines' wiring costs 59 uW and the generator's inner wiring 25 uW;
within +5 % (1.0296 mW) the gate lines would have to lose about 60 % of
their C. They are as long as the 12 um phase pitch of ramix_lo25 fanning
into the quad's 2 um gate pitch makes them, each the same length (the
inner two fold back) between VSS shields 0.3 um away: that is what holds
the four gate lines' C within 0.05 fF (budget 0.5 fF) and their edges
within 0.2 ps of their quarter-period positions. Unshielded or unfolded
lines would trade that match for at most part of the 59 uW. Not fixed;
listed in signoff/pending (iq_power_budget).

## 39. The drawn I/Q mixer's quiescent power: three attempts on the LO path's wire C

Note 38's budget (architecture, "The I/Q mixer drawn": quiescent power of
the drawn I/Q mixer extracted at tt within the schematic's figure + 5 %)
stood missed by 3.5 points. Three design attempts took it from +8.5 % to
+6.0 %; it stays missed. Every figure below is nominal at tt unless a
corner is named, from `make layout iq-netlist` on the layout state named,
then `signoff sim signoff/ramix_iq.toml iq_power --corner tt --samples 0
-j 1` (the I/Q mixer extracted, fingers merged), the same with
`--schematic` (the transistor schematics, no wire), `signoff sim
signoff/ramix_iq.toml lo25 --corner tt,ss_cold,ss_hot,ff_cold --samples 0`
(the 25 % pulses at the switch gates, extracted) and `python -m
studies.net_caps build/layout/extracted/ramix_iq.spice` (each net's
wiring C, Magic's extraction). "Before" is e580eb1 as it stands, run again
on this machine (note 38's figures; its gap at ss_hot reads -2.49 ps here).

What the C costs: 1 fF switched once an LO period at 1.8 V and 393 MHz
takes 1.27 uW. C between two nodes that swing in opposite phase, each
charged from VDD, costs four times its value: Y (a phase's output, the
gate line) against NY (its NAND's output) is such a pair. Two adjacent
gate lines (LO0 and LO90: one falls as the other rises) cost three times,
NY against the opening input A twice.

| Step | LO0, LO90, LO180, LO270 (fF) | Spread | NY (fF) | Extracted (mW) | Schematic (mW) | Over schematic |
|---|---|---|---|---|---|---|
| before (e580eb1) | 9.857, 9.803, 9.802, 9.841 | 0.055 | 5.28 | 1.0640 | 0.98055 | +8.51 % |
| 1. lines unshielded, generator under the quad | 5.883, 5.667, 5.671, 5.899 | 0.232 | 5.28 | 1.0435 | 0.98055 | +6.42 % |
| 2. Y and NY off each other in the phase | 5.386, 5.142, 5.145, 5.394 | 0.252 | 5.30 | 1.0397 | 0.98055 | +6.03 % |
| 3. sizes for the lighter load, pitch 8.2 (060c760) | 5.113, 4.873, 4.875, 5.120 | 0.246 | 5.41 | 1.0407 | 0.98197 | +5.98 % |

The 25 % pulses (lo25 bench): the worst adjacent-pulse gap at each corner
(one pulse's fall less the next one's rise through mid-swing, +: overlap;
budget 0 to 10 ps), the worst I pulses' mean width less the Q pulses'
(budget 1 ps), the worst rising edge against its quarter-period position
(budget 2 ps), the slowest 10-90 % rise and fall:

| Step | Gap tt, ss_cold, ss_hot, ff_cold (ps) | I less Q (ps) | Edge position (ps) | Rise, fall (ps) |
|---|---|---|---|---|
| before | +4.29, +8.57, -2.49, +7.82 | 0.18 | 0.18 | 80.6, 60.4 |
| 1 | +5.02, **+10.65**, -2.43, +8.57 | 0.88 | 0.74 | 69.9, 51.2 |
| 2 | +5.08, **+10.90**, -2.40, +8.59 | 0.62 | 0.61 | 68.1, 49.7 |
| 3 | +4.35, +9.45, -1.94, +7.27 | 0.68 | 0.69 | 72.4, 47.2 |

1. layout/core_iq.py, layout/top_iq.py, layout/lo25.py (the layout of
   060c760 with LO_H0, LO_H1, LO_H1R, LO_Y = 12.0, 10.4, 9.2, 8.4, lo25's
   PITCH 9.0 and its phase, sizes and routes as before). The gate lines
   lose their VSS shields: on the old route a scratch build without them
   gave 3.88 to 4.08 fF a line in the core alone against 6.66 to 6.71 (the
   shields 0.3 um away either side over 28.8 um). And they lose half their
   length: ramix_lo25 moves from under the core into the core's own
   frame, in the strip between Cex and the VSS trunk under the quad that
   nothing of the core uses (x 33 to 97, y 0 to 13), its outputs 3 um
   under the LO pins, now at y = 8.4 under the quad; its phase pitch falls
   from 12 to 9 um, so the outer lines run 10.62 um sideways, not 15.12
   (the inner ones fold back as before to the same length). A line is
   15.9 um from the quad to its pin (28.8 before) plus the 3.3 um link.
   Power -20.5 uW. But the lighter gate load opens the pulses earlier
   than it closes them, most at ss_cold, where the inverter's pfet is the
   weakest: the gap there went over the 10 ps window. And the lines, no
   longer shielded, couple to their neighbours: LO0-LO90 0.346 fF and
   LO90-LO180 0.201 fF against 0.109 before, while LO270-LO0 (adjacent in
   time, not in place) stays near 0, so the pulses' widths differ by up to
   0.88 ps (I wider than Q; the width asymmetry follows LO0-LO90 +
   LO180-LO270 - LO90-LO180 - LO270-LO0, in fF).
2. layout/lo25.py, the phase (PITCH 9.0, sizes as before, lines at
   LO_H0, LO_H1, LO_H1R, LO_Y = 12.4, 10.0, 9.2, 8.4). Magic on a scratch
   copy of one phase with Y's metal2 taken away put 0.37 of Y-NY's
   0.53 fF on that metal2: it ran over the inverter's drains along both
   pfet fingers and the nfet's (NY), over its gate pads and beside the
   metal1 column that joined them. Now each drain has a via1 at its inner
   end, short 0.14 um metal2 stubs join them between the rows, the pfet's
   drain stripe carries Y to a via1 at its north end, and the output
   leaves from there; the inverter's gate pads are joined 0.225 um west of
   them. Y-NY 0.53 to 0.37 fF, Y inside the generator 2.82 to 2.34 fF. The
   outer lines' run sideways 2.4 um over the inner lines' U (1.6 before):
   LO0-LO90 0.275 fF. Power -3.8 uW; the gap at ss_cold still over 10 ps.
3. ip/ramix_lo25.spice and layout/lo25.py (060c760): the stack 2.4 um a
   device (was 2), the NAND pfets 4.5 um (was 4), the inverter's pfet
   4.2 um (was 5), each in the kit's 2 to 3 um finger bin; the phase pitch
   8.2 um (the phase's 6.83 um and the nwell spacing of 1.27 um), lines at
   12.45, 10.25, 9.65, 9.05 (14.06 um a line); NY's riser from a via1 at
   the north end of the stack's drain stripe, not its middle (NY 5.51 to
   5.37 fF in a scratch extraction of the generator alone). Scratch sizing
   trials on the layout of attempt 2 (finger widths of the stack, the
   inverter's nfet, the NAND pfets, the inverter's pfet; gap at tt,
   ss_cold, ss_hot, ff_cold; power extracted where run):

   | Trial | Widths (um) | Gap (ps) | Power (mW) |
   |---|---|---|---|
   | attempt 2 | 2, 2, 2, 2.5 | +5.08, +10.90, -2.40, +8.59 | 1.0397 |
   | inverter pfet 4 um | 2, 2, 2, 2 | -1.57, +2.35, -10.17, +3.59 | |
   | stack 2.5 | 2.5, 2, 2, 2.5 | +16.72, +27.65, +16.10, +17.27 | |
   | stack 2.5, inverter pfet 4 | 2.5, 2, 2, 2 | +10.59, +18.77, +8.01, +12.23 | |
   | stack 2.5, inverter pfet 4, its nfet 2.5 | 2.5, 2.5, 2, 2 | +4.86, +11.57, -1.18, +7.88 | |
   | stack 2.5, inverter pfet 4, NAND pfets 5 | 2.5, 2, 2.5, 2 | -0.44, +3.25, -7.42, +3.77 | |
   | stack 3, NAND pfets 6, inverter pfet 4.5 | 3, 2, 3, 2.25 | +4.06, +8.31, -1.69, +6.41 | 1.0643 (0.99952 schematic, +6.48 %) |
   | stack 2.75, NAND pfets 5.5, inverter pfet 4.5 | 2.75, 2, 2.75, 2.25 | +3.74, +8.06, -2.38, +6.46 | |
   | stack 3 alone | 3, 2, 2, 2.5 | | 1.0567 |
   | NAND pfets 6 alone | 2, 2, 3, 2.5 | | 1.0519 |
   | stack 2.38, NAND pfets 4.5, inverter pfet 4.26 | 2.375, 2, 2.25, 2.125 | +4.31, +9.43, -2.09, +7.26 | 1.0423 (0.98203, +6.14 %) |
   | stack 2.5, NAND pfets 4.75, inverter pfet 4.26 | 2.5, 2, 2.375, 2.125 | +4.15, +9.02, -2.10, +7.00 | 1.0461 |

   Each width moves every corner, the stack most at ss_hot (+0.5 um:
   +18.3 ps there, +8.6 at ff_cold), the NAND pfets and the inverter's
   pfet the other way; a stronger stack narrows the spread over the
   corners most, a stronger NAND pfet pulls every corner back with little
   change to it. Bigger devices cost supply current of their own (the
   stack at 3 um +17 uW, the NAND pfets at 6 um +12 uW): current through
   both halves of the NAND during the bench's 100 ps input edges, which
   the schematic draws too (the trial with the stack at 3 um: +19 uW on
   the schematic). So the kept sizes are the smallest found that keep
   every corner inside 0 to 10 ps but ss_hot, and ss_hot better than
   before. The generator rounds widths to 0.01 um (2.375 drawn as 2.38:
   LVS matched within its 1 %); the kept widths are on that grid. The
   budget's reference moves with them: the schematic draws 0.98197 mW.

Kept: attempt 3, which alone holds the other budgets. On 060c760:
`signoff run signoff/iq_mixer.toml -j 3` SIGNOFF PASS (DRC KLayout and
Magic, LVS, pex, LEF, the fault iq_nb_branch_open caught by LVS; image
rejection, unmerged extraction, 69.34, 78.65, 71.47, 66.64 dB at tt,
ss_cold, ss_hot, ff_cold, against 73.8, 70.6, 70.9, 71.4 in
doc/iq_budgets.md); area 260 x 156.07 um = 40,578 um2 (42,931 before:
the generator's upper part now lies inside the core's frame). `signoff
sim signoff/ramix_iq.toml irr --corner tt --samples 0` 69.13 dB on the
merged netlist (73.79 before), phase error -0.0095 degrees, gain ratio
0.0010 dB. The IF lines keep their spread (IFIP 300.332, IFQP 300.385,
IFIN 300.214, IFQN 300.308 fF: 0.171 fF). ramix_core's GDS is unmoved:
`studies/gds_xor.py` of e580eb1's build against this one, "xor: empty on
every layer", and the two files equal byte for byte. The planted faults'
patches apply without fuzz (iq_q_swapped's context and
iq_nb_branch_open's line numbers follow the moved generator); on a patched
copy iq_q_swapped builds and matches LVS (`make layout iq-netlist`) and
`signoff sim signoff/ramix_iq.toml irr --corner tt --samples 0` there
reads -69.64 dB, the image selected. The generator's nearest device is
10.7 um from Cex's plate, its VDD strap's end 5.5 um; its four
outputs agree within 22 aF, its four NY within 4 aF, in a scratch
extraction of ramix_lo25 alone (neighbouring phases 1.37 um apart), so no
dummy phase.

What is left, from bounding runs on 060c760 (copies of
build/layout/ramix_iq.merged.spice with C elements taken out, through
scratch copies of signoff/ramix_iq.toml, not committed): without every C
element on LO0 to LO270 (44), 1.0088 mW (-31.9 uW; -58.7 before);
without those on NY and X of the four phases (45), 1.0065 mW (-34.2 uW);
without both (82), 0.98086 mW, the schematic's figure within 1.1 uW. The
5 % allows 49.1 uW; 58.7 uW remain. Much of it is the kit devices' own
geometry, which Magic extracts as wiring C and no route removes (Magic on
the generated cells alone): the NAND pfets' drain stripes between their
source stripes, 0.69 fF each on NY; the stack's NY-X stripes 0.37 fF; the
inverter's gates over field, 0.37 fF each device; the inverter pfet's
drain stripe, 0.65 fF on Y, its nfet's 0.33 fF. Of the gate net's 5.1 fF,
about 2.2 fF are inside the generator (1.4 fF of it the devices'), 1.2 fF
at the quad's end (the switches' gate to IF and D, the gate bar, the pads'
metal1) and 1.7 fF the line and its 3.3 um link; of NY's 5.4 fF about
2.2 fF are routes. Tried and not kept: Y's drains joined by a metal1
column beside the gate pads (Y-NY 0.57 fF, its column 0.14 um from NY's);
NY's riser on metal3 (NY +0.02 fF: 0.18 fF less to B, 0.31 fF more to
VSS); the inverter's gate column 0.3 um west of its pads, not 0.225 (NY
+0.04 fF for -0.006 fF of Y-NY); Y's stubs taken east over the nfet's
ring (Y-NY -0.07 fF, Y's C to VSS and VDD +0.13 fF).
Further cuts would come from a phase drawn anew round a shorter NY, from
taking the 3 um link out (which the planted iq_q_swapped routes its
exchanged phases through), and from the quad's metal1 strip over its gate
pads, each a few uW.

Failures on the way:
- layout/lo25.py's check that a phase fits its pitch (cx1 < PITCH -
  MARGIN) stopped the build at 8.2 um though the phases clear each other;
  it now checks the row's edges and the nwell spacing between phases.
- DRC (signoff run signoff/iq_mixer.toml --only drc): 8 KLayout m1.2 and
  24 Magic met1.2 markers, the new gate column's joins to the inverter's
  pads drawn at the kit's pad size, leaving a 0.095 um notch beside the
  pads that Dev.place grows to the minimum area; fix: the joins cover the
  grown pads. Attempt 2's figures are from the fixed layout (identical to
  the notched one's).
- top_iq.py took the generator's height (19.12 um) and straps as
  constants: a resized pfet changed them and LVS found the gate lines
  open; they are now read from ramix_lo25's GDS.
- tests/faults/iq_q_swapped.patch applied to the new top_iq.py only with
  fuzz (its context held the generator's old placement); its hunk is
  regenerated on the same LO_MAP line with the new context.

signoff/pending: iq_power_budget rewritten with these figures (missed,
three recorded attempts); iq_pulse_gap with attempt 3's gaps (ss_hot
-1.94 ps, better than -2.49).
