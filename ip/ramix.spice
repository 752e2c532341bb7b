* ramix: the whole mixer. The drawn core, one LO buffer for each LO phase and
* one IF follower for each IF output. The C elements are estimated loads of
* the wires between the core and its neighbours; they stay after the core is
* extracted.
.subckt ramix RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS
xcore RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD VSS ramix_core
xlbp LOP LOPI VDD VSS ramix_lobuf
xlbn LON LONI VDD VSS ramix_lobuf
xbp IFP IFOUTP NB VDD VSS ramix_ifbuf
xbn IFN IFOUTN NB VDD VSS ramix_ifbuf
* wire loads: LO buffer to core (~ 50 um each), core to followers
cwlp LOPI VSS 10f
cwln LONI VSS 10f
cwip IFP VSS 8f
cwin IFN VSS 8f
.ends ramix
