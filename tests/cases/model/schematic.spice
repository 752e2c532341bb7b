* A small whole mixer (model netlist tests): the top and its blocks as
* ip/ holds them, cut down to a few devices each; the top keeps one
* estimated wire load, a bare C that the drawn mixer does not have.
.subckt ramix RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS
xcore RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD VSS ramix_core
xlbp LOP LOPI VDD VSS ramix_lobuf
xlbn LON LONI VDD VSS ramix_lobuf
xbp IFP IFOUTP NB VDD VSS ramix_ifbuf
xbn IFN IFOUTN NB VDD VSS ramix_ifbuf
cwlp LOPI VSS 10f
.ends ramix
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
.subckt ramix_lobuf IN OUT VDD VSS
xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
xp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
.ends ramix_lobuf
.subckt ramix_ifbuf IN OUT NB VDD VSS
xmsf VDD IN OUT VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8
+ ad=5.8 as=7.25
xmsk OUT NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=12
.ends ramix_ifbuf
