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
* speed; fingers of 2 um (2.5 um for the inverter's pfet, the same bin of the
* kit, 2 to 3 um), the gm/ID tables' finger at L = 0.15 (the kit bins by
* finger width).
* A on the inner nfet (drain on the NAND's output NY), B on the outer one
* (source on VSS). The opening edge goes through the series stack and the
* inverter's pfet, the slower path; with A inner, B has held the inner node X
* at VSS for the quarter period before A rises, so the opening edge pays no
* charge sharing. The closing edge (B falls: the NAND's pfet and the
* inverter's nfet, the faster path) charges X through A's nfet, which slows
* the faster path. A on the outer nfet (inverter pfet 4 um) made the opening
* edge 8 to 16 ps slower (dead time of 6 to 24 ps between pulses,
* benches/lo25.sp at the four corners) for ~ 6 uA less.
* Each path has one nfet and one pfet stage, so the two delays follow the
* corners together: the widths below set the closing delay to the opening
* delay plus -1.9 to +9.4 ps at the four corners on the drawn I/Q mixer
* extracted (lo25 bench; ss_hot the low end, ss_cold the high one), a
* little overlap; the extraction's NY C spreads the corners wider than the
* 10 ps window (design-notes 33, 39).
.subckt ramix_lo25_phase A B Y VDD VSS
* NAND2 nfets, 2.4 um each (one finger): 337 uA/um at VGS = vdd at ss_cold
* (gm/ID table nfet L = 0.15, python -m ramix.gmid lo25), the stack
* ~ 0.40 mA into NY (~ 13 fF: the inverter's input and the NAND's own
* drains, ~ 5 fF more of drawn wire). The stack opens the pulse; a stronger
* one opens it earliest at ss_hot, where the stack is weakest (+0.5 um:
* +18 ps of overlap at ss_hot, +12 at tt, +8.6 at ff_cold on the lo25
* bench), which narrows the spread over the corners (design-notes 39). X is
* one shared diffusion when drawn; each side is given a whole one here
xna NY A X VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208
xnb X B VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1
+ ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.1208 nrs=0.1208
* NAND2 pfets, 4.5 um each (two fingers, NY in the middle): 88 uA/um at
* ss_cold (table pfet L = 0.15), 0.39 mA, about the stack's pull-down;
* one alone pulls NY up on the closing edge. At 2 um the closing edge lagged
* the opening one by 43 to 75 ps (design-notes 26); each 0.5 um closes
* 8 to 16 ps earlier (lo25 bench, design-notes 39)
xpa NY A VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2
+ ad=0.6525 as=1.305 pd=5.08 ps=10.16 nrd=0.0644 nrs=0.0644
xpb NY B VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2
+ ad=0.6525 as=1.305 pd=5.08 ps=10.16 nrd=0.0644 nrs=0.0644
* inverter into the switch gate (~ 20 fF of quad gate and its own drains,
* ~ 5 fF of drawn wire): pfet 4.2 um (two fingers, Y in the middle),
* 0.37 mA at ss_cold, 0.8 x 1.62 V x ~ 25 fF / 0.37 mA ~ 88 ps (python -m
* ramix.gmid lo25), against the 120 ps of DR-7. 5 um, sized with 10 fF of
* wire estimate, left 10.9 ps of overlap at ss_cold, over the 10 ps window,
* once the drawn gate lines came to ~ 5 fF (design-notes 39). nfet 2 um
* (one finger), 0.67 mA at ss_cold: fall ~ 48 ps estimated
xni Y NY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi Y NY VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2
+ ad=0.609 as=1.218 pd=4.78 ps=9.56 nrd=0.069 nrs=0.069
.ends ramix_lo25_phase
