* ramix_core: the drawn core (layout/core.py). Mirror, replica,
* transconductor, switching pair and IF loads. It carries no wire-load C
* elements: the extracted netlist (signoff/core.toml) holds the drawn wires'
* capacitance, and LVS refuses ideal elements. The wire loads between the core
* and its neighbours stay in ip/ramix.spice.
.subckt ramix_core RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD VSS
xmir IBIAS NB IREP VDD VSS ramix_mirror
xrep IREP G VSS ramix_replica
xgm RFIN G SRC D VSS ramix_gm
xsw D LOPI LONI IFP IFN VSS ramix_switch
xld IFP IFN VDD ramix_ifload
.ends ramix_core
