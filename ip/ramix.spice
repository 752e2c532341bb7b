* ramix: the whole mixer, drawn (layout/top.py): the core, one LO buffer for
* each LO phase (mirrored under the switch pair) and one IF follower for each
* IF output (mirrored beside the IF pins). No wire-load C elements: LVS
* refuses ideal elements, and the extraction of the drawn top gives the wires.
.subckt ramix RFIN SRC LOP LON IFOUTP IFOUTN IBIAS VDD VSS
xcore RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD VSS ramix_core
xlbp LOP LOPI VDD VSS ramix_lobuf
xlbn LON LONI VDD VSS ramix_lobuf
xbp IFP IFOUTP NB VDD VSS ramix_ifbuf
xbn IFN IFOUTN NB VDD VSS ramix_ifbuf
.ends ramix
