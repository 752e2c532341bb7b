* ramix_lobuf: LO buffer, two tapered CMOS inverters (non-inverting); one
* identical chain for each LO phase. Minimum L for speed.
.subckt ramix_lobuf IN OUT VDD VSS
* first inverter: 0.5 / 1 um, ~ 3 fF of input load on the 100 ohm bench LO
xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* second inverter: 2 / 6 um, taper ~ 4; drives the switch gate (~ 20 fF with
* wire) with 10-90 % edges <= 120 ps at ss_cold (DR-7): a 4 um pfet gave a
* 140 ps rise there (benches/lobuf.sp); the pfet is 3 x the nfet for the
* slow pfet at 1.62 V, -20 C
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145
xp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=3
+ ad=0.87 as=1.16 pd=6.58 ps=8.74 nrd=0.048 nrs=0.048
.ends ramix_lobuf
