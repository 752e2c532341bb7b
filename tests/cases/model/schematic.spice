* The schematic of the small core in cells.spice (model netlist tests).
.subckt ramix_core RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD VSS
xrep IREP G VSS ramix_replica
xgm RFIN G SRC D VSS ramix_gm
xsw D LOPI LONI IFP IFN VSS ramix_switch
.ends ramix_core
.subckt ramix_replica IREP G VSS
xmr IREP IREP VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1
xrb IREP G VSS sky130_fd_pr__res_high_po w=0.69 l=46
.ends ramix_replica
.subckt ramix_gm RFIN G SRC D VSS
xmgm D G SRC VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 nf=2
xcc G RFIN sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
.ends ramix_gm
.subckt ramix_switch D LOPI LONI IFP IFN VSS
xmsp IFP LOPI D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
xmsn IFN LONI D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
.ends ramix_switch
