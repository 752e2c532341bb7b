* The small mixer of schematic.spice as a flat extraction names it, written
* by hand for the model's netlist tests (not a real extraction): one
* subckt ramix, a block's inner net as INSTANCE_NET (xcore_g, xlbp_mid),
* one device a finger, a drain and source swapped, a dummy, a MIM, a
* res_high_po, wiring capacitors between flat nets and onto the LO
* buffers' nets.
* ramix, extracted by Magic
.subckt ramix RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS
X0 xcore_d xcore_g SRC VSS sky130_fd_pr__nfet_01v8 ad=0.696 pd=5.38 as=0.696 ps=5.38 w=2.4 l=0.5
X1 SRC xcore_g xcore_d VSS sky130_fd_pr__nfet_01v8 ad=0.696 pd=5.38 as=0.696 ps=5.38 w=2.4 l=0.5
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5
X3 xcore_irep xcore_irep VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5
X4 ifp lopi xcore_d VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 xcore_d loni ifn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6 xcore_g RFIN sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
X7 xcore_irep xcore_g VSS sky130_fd_pr__res_high_po_0p69 l=46
X8 xlbp_mid LOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X9 xlbp_mid LOP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X10 lopi xlbp_mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X11 VSS xlbp_mid lopi VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X12 xlbn_mid LON VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X13 xlbn_mid LON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X14 loni xlbn_mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X15 VDD ifp IFOUTP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3
X16 IFOUTP ifp VDD VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3
X17 IFOUTP nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X18 VDD ifn IFOUTN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3
X19 VSS nb IFOUTN VSS sky130_fd_pr__nfet_01v8 w=2 l=1
Cw0 RFIN xcore_g 6.8e-13
Cw1 ifp xcore_d 2.2e-15
Cw2 lopi xcore_d 3.3e-16
Cw3 LOP xlbp_mid 3.9e-16
Cw4 lopi xlbp_mid 4.8e-16
Cw5 VSS xlbn_mid 1.26e-15
Cw6 LON VDD 5.9e-16
.ends ramix
