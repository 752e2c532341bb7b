* ramix_core: the drawn core. Mirror, replica, transconductor, switching pair
* and IF loads. The C elements below are estimated wire loads of the first
* floorplan (architecture.md, Layout); they stand in for the wires until the
* core is drawn and extracted, and go with this file when the extracted core
* replaces it.
.subckt ramix_core RFIN SRC LOPI LONI IFP IFN IBIAS NB VDD VSS
xmir IBIAS NB IREP VDD VSS ramix_mirror
xrep IREP G VSS ramix_replica
xgm RFIN G SRC D VSS ramix_gm
xsw D LOPI LONI IFP IFN VSS ramix_switch
xld IFP IFN VDD ramix_ifload
* wire loads: D (Mgm to the pair, ~ 40 um of met1/met2), G (Rb and Cc to
* Mgm), IF nodes (pair to loads and pins), LO wires inside the core
cwd D VSS 15f
cwg G VSS 10f
cwp IFP VSS 12f
cwn IFN VSS 12f
cwlp LOPI VSS 8f
cwln LONI VSS 8f
.ends ramix_core
