* The cells of bench irr
* ramix_iq, extracted by the project
* ramix_iq
.subckt ramix_iq RFIN SRC LOIP LOQP LOIN LOQN IFOUTIP IFOUTIN IFOUTQP IFOUTQN IBIAS VDD VSS
X0 xcore_irep xcore_irep VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1
X1 xcore_d lo0 ifip VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
C0 lo0 VSS 9.8f
.ends
