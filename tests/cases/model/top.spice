* The whole mixer around the small core (model netlist tests).
.subckt ramix RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS
xcore RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD VSS ramix_core
xlbp LOP LOPI VDD VSS ramix_lobuf
xlbn LON LONI VDD VSS ramix_lobuf
xbp IFP IFOUTP NB VDD VSS ramix_ifbuf
xbn IFN IFOUTN NB VDD VSS ramix_ifbuf
cwlp LOPI VSS 10f
.ends ramix
