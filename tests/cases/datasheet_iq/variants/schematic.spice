* The cells of bench irr
* ramix_gm
.subckt ramix_gm RFIN G SRC D VSS
.ends
* ramix_quad
.subckt ramix_quad D LO0 LO90 LO180 LO270 IFIP IFQP IFIN IFQN VSS
.ends
* ramix_lo25
.subckt ramix_lo25 LOIP LOQP LOIN LOQN LO0 LO90 LO180 LO270 VDD VSS
.ends
