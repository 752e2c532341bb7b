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
* Cex 1.57 pF MIM (27.8 x 27.8 um, one unit under the kit's 30 um) from G
* to SRC: Ct = Cgs (~ 0.13 pF) + Cex + the drawn G wiring and plates ~ 1.9 pF
* sets the loop Q ~ 2.5 and the real part gm Ls / Ct (DR-1). The extracted
* core adds ~ 0.2 pF to Ct (G to SRC 88 fF, G to VSS 36 fF, and RFIN's 125 fF
* to VSS pulls the same way): with the first 29.6 um (1.77 pF) its resonance
* fell from 402 to 382 MHz and S11 to -7.4 dB at ss_cold; 27.8 um re-centres
* it (401 MHz at tt, worst -11.8 dB at ss_cold, signoff/core.toml). Bottom
* plate (metal3) on SRC, which Ls holds near ground at RF
xcex G SRC sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8
* Cc 15 pF from RFIN to G: DC block and part of the match, ~ 8 Ct. The kit's
* MIM spreads +-11.5 % between its C corners and moves the loop's resonance
* by ~ 5.5 %; with the first 9.5 pF, S11 was -9.5 dB at ss_hot. 15 pF with
* Lg 74 nH, Ls 20 nH (loop Q ~ 2.3) keeps S11 <= -11 dB at every corner
* (benches/s11.sp); the gate swing 2 Q Cc / (Cc + Ct) is ~ 3.9 at tt and
* ~ 3.2 at the high-C corners (DR-1); Rb (Cc + Ct) ~ 0.37 us. Nine equal units
* of 28.7 x 28.7 um (the kit's MIM stops at 30 x 30 um): 9 x (2 fF/um2 x
* 823.7 um2 + 0.19 fF/um x 114.8 um) = 15.02 pF at tt, as one 86.5 um plate
* (15.03 pF; +0.5 % at the high-C corner, -0.8 % at low, from the extra
* perimeter). Top plate G first; bottom plate (metal3) on RFIN, where its
* shunt capacitance adds to the source side of the match
xcc G RFIN sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=9
.ends ramix_gm
