* ramix_gm: the class-AB common-source transconductor with inductive
* degeneration (Ls on the board, at SRC). Gate DC held by the replica through
* Rb; nothing at gate or source gives DC feedback.
.subckt ramix_gm RFIN G SRC D VSS
* Mgm: W = 48 um (20 fingers of 2.4 um), L = 0.5 um, IQ = 200 uA. From the
* gm/ID tables (python -m ramix.gmid mgm): at 58 um the cubic term was
* expansive enough to miss the gate-referred IIP3 of 0.6 V at ff_cold
* (0.53 V, DR-2); 48 um raises Vov and gives >= 0.69 V at every corner while
* the class-AB ratio at -15 dBm stays >= 2 (DR-8)
xmgm D G SRC VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=20
+ ad=6.96 as=7.66 pd=55.8 ps=61.38 nrd=0.006 nrs=0.006
* Cex 1.77 pF MIM (29.6 x 29.6 um) from G to SRC: Ct = Cgs (~ 0.13 pF) + Cex
* ~ 1.9 pF sets the loop Q ~ 2.5 and the real part gm Ls / Ct (DR-1)
xcex G SRC sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
* Cc 9.5 pF MIM (68.8 x 68.8 um) from RFIN to G: DC block, ~ 5 Ct so the
* gate swing is 2 Q Cc / (Cc + Ct) ~ 4 x the port voltage (DR-1)
xcc G RFIN sky130_fd_pr__cap_mim_m3_1 w=68.8 l=68.8
.ends ramix_gm
