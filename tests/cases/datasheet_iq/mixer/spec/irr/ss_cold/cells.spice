* The cells of bench irr
* ramix_iq, extracted by Magic
.subckt ramix_iq RFIN SRC LOIP LOQP LOIN LOQN IFOUTIP IFOUTIN IFOUTQP IFOUTQN IBIAS VDD VSS
X0 xcore_irep xcore_irep VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5
X1 xcore_d lo0 ifip VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 ifip lo0 xcore_d VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
