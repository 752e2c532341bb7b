* ramix_ifload: res_high_po IF loads with MIM shunts to VDD.
* The resistors lie over an nwell tied to VDD, so their body is VDD.
.subckt ramix_ifload IFP IFN VDD
* RL ~ 2.1 kohm (res_high_po 1.41 x 8 um): IQ / 2 RL = 0.21 V of drop, so
* the IF nodes keep headroom at -15 dBm (DR-6); the gain budget takes 2 kohm
xrlp VDD IFP VDD sky130_fd_pr__res_high_po w=1.41 l=8
xrln VDD IFN VDD sky130_fd_pr__res_high_po w=1.41 l=8
* CL 1.3 pF MIM (25.3 x 25.3 um) each: with RL and the switch and follower
* capacitance, a pole near 50 MHz; LO feedthrough down, 10 MHz IF flat
xclp VDD IFP sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xcln VDD IFN sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
.ends ramix_ifload
