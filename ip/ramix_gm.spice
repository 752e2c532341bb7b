* ramix_gm: the class-AB common-source transconductor with inductive
* degeneration (Ls on the board, at SRC). Gate DC held by the replica through
* Rb; nothing at gate or source gives DC feedback.
.subckt ramix_gm RFIN G SRC D VSS
* Mgm: W = 48 um (20 fingers of 2.4 um), L = 0.5 um, IQ = 200 uA. From the
* gm/ID tables (python -m ramix.gmid mgm): at 58 um the cubic term was
* expansive enough to miss the gate-referred IIP3 of 0.6 V at ff_cold
* (0.53 V, DR-2); 48 um raises Vov and gives >= 0.73 V at every corner while
* the class-AB ratio at -15 dBm from the kit's curve stays 2.14 at tt and
* >= 1.93 at every corner (DR-8: 2.0 and 1.7). Drawn as 20 units of one
* finger in one row with the replica's unit (layout/core.py)
xmgm D G SRC VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=20
+ ad=6.96 as=7.66 pd=55.8 ps=61.38 nrd=0.006 nrs=0.006
* Cex 1.61 pF MIM (28.14 x 28.14 um, one unit under the kit's 30 um) from G
* to SRC: Ct = Cgs (~ 0.13 pF) + Cex + the drawn G wiring and plates ~ 2.0 pF
* sets the loop Q ~ 2.3 and the real part gm Ls / Ct (DR-1). The extracted
* core adds ~ 0.2 pF to Ct (G to SRC 81 fF, G to VSS 36 fF, and RFIN's 125 fF
* to VSS pulls the same way); of G to SRC, 67 fF is metal4 over metal3 under
* the top plate, which the MIM model may hold already (DR-16). The size sits
* between the two netlists, with and without that overlap (design-notes 22):
* worst S11 -10.64 dB at ss_cold on signoff's extraction, -10.63 dB at ss_hot
* without the overlap; the MIM corners' spread (resonance 379 to 427 MHz over
* both) rules out -11 dB on both. Bottom plate (metal3) on SRC, which Ls
* holds near ground at RF
xcex G SRC sky130_fd_pr__cap_mim_m3_1 w=28.14 l=28.14
* Cc 15 pF from RFIN to G: DC block and part of the match, ~ 8 Ct. The kit's
* MIM spreads +-11.5 % between its C corners and moves the loop's resonance
* by ~ 5.5 %; with the first 9.5 pF, S11 was -9.5 dB at ss_hot. 15 pF with
* Lg 74 nH, Ls 20 nH (loop Q ~ 2.3) kept S11 <= -11 dB at every corner on
* the schematic (benches/s11.sp, design-notes 9); the gate swing
* 2 Q Cc / (Cc + Ct) is ~ 4.0 at tt and ~ 3.3 at the high-C corner (DR-1);
* Rb (Cc + Ct) ~ 0.37 us. A change of Cc moves the resonance about a sixth
* as much as the same fraction of Cex, and both spread alike, so Cc stays
* and Cex centres the loop (design-notes 22: units of 28.4 and 29.0 um,
* re-centred by Cex, gave the same S11). Nine equal units of 28.7 x 28.7 um
* (the kit's MIM stops at 30 x 30 um): 9 x (2 fF/um2 x 823.7 um2 + 0.19 fF/um
* x 114.8 um) = 15.02 pF at tt, as one 86.5 um plate (15.03 pF; +0.5 % at the
* high-C corner, -0.8 % at low, from the extra perimeter). Top plate G
* first; bottom plate (metal3) on RFIN, where its shunt capacitance adds to
* the source side of the match
xcc G RFIN sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=9
.ends ramix_gm
