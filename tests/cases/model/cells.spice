* A small extracted core and its neighbours, written for the model's netlist
* tests: a swapped drain and source, a dummy, a wiring capacitor, a MIM and a
* res_high_po (not a real extraction).
.subckt ramix_core RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD VSS
X0 d g SRC VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5
X1 SRC g d VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5
X3 irep irep VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5
X4 IFP LOPI d VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 d LONI IFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6 g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X7 irep g VSS sky130_fd_pr__res_high_po_0p69 l=46
Cw0 RFIN g 6.8e-13
.ends ramix_core
.subckt ramix_lobuf IN OUT VDD VSS
xn1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
.ends ramix_lobuf
.subckt ramix_ifbuf IN OUT NB VDD VSS
xmsf VDD IN OUT VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8
+ ad=5.8 as=7.25
xmsk OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=12
.ends ramix_ifbuf
