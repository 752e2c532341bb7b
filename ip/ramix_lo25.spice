* ramix_lo25: the I/Q mode's 25 % LO from the four 50 % bench phases. Each
* pulse is the AND of two phases 90 degrees apart, a NAND2 and an inverter,
* so each edge follows one input phase's edge. Four identical phases, the
* opening phase on the same NAND input of every gate and the closing one on
* the other (DR-20); each bench phase drives one of each input.
.subckt ramix_lo25 LOIP LOQP LOIN LOQN LO0 LO90 LO180 LO270 VDD VSS
* LO0 = LOIP.LOQN (0 to 90 degrees), LO90 = LOQP.LOIP, LO180 = LOIN.LOQP,
* LO270 = LOQN.LOIN: opening phase first (input A), closing phase second (B)
xp0 LOIP LOQN LO0 VDD VSS ramix_lo25_phase
xp90 LOQP LOIP LO90 VDD VSS ramix_lo25_phase
xp180 LOIN LOQP LO180 VDD VSS ramix_lo25_phase
xp270 LOQN LOIN LO270 VDD VSS ramix_lo25_phase
.ends ramix_lo25

* One phase: Y = A.B, A the opening phase, B the closing one. Minimum L for
* speed; 2 um fingers, the gm/ID tables' finger at L = 0.15 (the kit bins
* by finger width).
* A on the inner nfet (drain on the NAND's output NY), B on the outer one
* (source on VSS). The opening edge goes through the series stack and the
* inverter's pfet, the slower path; with A inner, B has held the inner node X
* at VSS for the quarter period before A rises, so the opening edge pays no
* charge sharing. The closing edge (B falls: the NAND's pfet and the
* inverter's nfet, the faster path) charges X through A's nfet, which
* slows the faster path and so brings the two delays, and the pulse's width
* at mid-swing, towards the quarter period.
.subckt ramix_lo25_phase A B Y VDD VSS
* NAND2 nfets, 2 um each (one finger): at ss_cold 337 uA/um at VGS = vdd
* (gm/ID table nfet L = 0.15), the stack ~ 0.3 mA into the NAND's output
* (~ 14 fF: the inverter's input and the NAND's own drains)
xna NY A X VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xnb X B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* NAND2 pfets, 2 um each (one finger): 88 uA/um at ss_cold (table pfet
* L = 0.15), one alone pulls NY up on the closing edge
xpa NY A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpb NY B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* inverter into the switch gate (~ 20 fF with wire): as ramix_lobuf's
* output stage, pfet 6 um (3 fingers) for the slow pfet at 1.62 V, -20 C
* (a 4 um pfet gave ramix's buffer a 140 ps rise at ss_cold, design notes 4),
* nfet 2 um (one finger)
xni Y NY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi Y NY VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=3
+ ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.048 nrs=0.048
.ends ramix_lo25_phase
